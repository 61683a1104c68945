"""The tool's predictions against hand calculations at one point, and the rx row at the top
of the IB sweep at 2.97 V and 125 C (design review DR15) on the schematic."""
import tomllib
from pathlib import Path

import pytest

from arraysizer.kit import runner
from arraysizer.kit.tables import tables
from arraysizer.model import conveyor
from arraysizer.sizing import exccii

LIMITS = Path("signoff/exccii.limits.toml")


def _corner(name):
    rows = tomllib.loads(LIMITS.read_text())["corner"]
    return runner.Corner.from_table(next(r for r in rows if r["name"] == name))


@pytest.fixture(scope="module")
def tt40(tmp_path_factory):
    return tables([_corner("tt")], [40.0], 1.2, exccii.sizes_for(80.0),
                  tmp_path_factory.mktemp("tt40"))["tt"][40.0]


def test_rx_at_40ua_27c_by_hand(tt40):
    # By hand, from the npn13G2 model (Nx = 2): NF VT / (2 IB) = 1.018 x 25.865 mV / 80 uA
    # = 329.1 ohm; RE = 7.13 x 4 / 2 = 14.26 ohm; RB / (beta + 1) = 56 / 815 = 0.07 ohm;
    # the stack, 3 x 1.018 x 25.865 mV / 40 uA / 815 = 2.4 ohm. Sum 345.8 ohm. The tool
    # reads re4 at AC from the model with the X sink's current (81.5 uA) and its VCE.
    assert conveyor.rx_ohm(tt40) == pytest.approx(345.8, rel=0.03)


def test_cmu_from_the_junction_capacitances_by_hand(tt40):
    # By hand, the npn13G2 model at Nx = 1 and zero bias across the base-collector junction:
    # CJC 1.53 fF x 0.25 + CJEP 3.56 fF x 0.25 + CBCO 2.36 fF x 0.25 = 1.8625 fF.
    assert tt40["cmu1_ff"] == pytest.approx(1.8625, rel=0.05)


def _rx_on_schematic(tmp_path, corner, ib_ua):
    deck = "\n".join(["* rx of the schematic"] + runner.corner_lines(corner) + [
        f".include {Path('cells/exccii.spice').resolve()}",
        "XDUT Y X1 X2 Z1P Z1N Z2P Z2N IB VDD 0 exccii", f"VDD VDD 0 {corner.vdd}",
        f"IIB 0 IB {ib_ua}u", "VY Y 0 1.2", "VZ1P Z1P 0 1.2", "VZ1N Z1N 0 1.2", "VZ2P Z2P 0 1.2",
        "VZ2N Z2N 0 1.2", "IX1 0 X1 dc 0 ac 1", ".control", "ac lin 1 1k 1k",
        "let rx = real(v(x1))", "print rx", ".endc", ".end"])
    return runner.run(deck, tmp_path / corner.name)["rx"]


@pytest.mark.parametrize("name", ["slow_hot", "cross_hot"])
def test_rx_at_80ua_at_2v97_125c_on_the_schematic(tmp_path, name):
    corner = _corner(name)
    assert (corner.vdd, corner.temp) == (2.97, 125.0)
    t = tables([corner], [80.0], 1.2, exccii.sizes_for(80.0), tmp_path / "t")[name][80.0]
    predicted = conveyor.rx_ohm(t)
    simulated = abs(_rx_on_schematic(tmp_path, corner, 80))
    # The rx row: at most 10 % from the prediction.
    assert abs(simulated - predicted) / predicted < 0.10, (simulated, predicted)


def test_wiring_from_a_hand_written_extracted_netlist():
    # Design review DR6. By hand from tests/cases/postlayout_extracted.spice:
    # Y: 1 fF to VSS, 2 fF to E1; Z1P: 10 fF to VSS and 5 fF to Z1N, 15 fF in all;
    # E1: 3 fF to VSS counts, 4 fF to B4 does not (both move with Y); B5: 6 fF to VDD;
    # X1's emitter lies 15 ohm from the port (10 + 5 against 20); X2's on the port, 0.
    from arraysizer.model import postlayout
    nets = {"Y", "X1", "X2", "Z1P", "Z1N", "VSS", "VDD", "E1", "B4", "B5", "C1", "C41", "C42"}
    w = postlayout.wiring(postlayout.read(Path("tests/cases/postlayout_extracted.spice"), nets))
    assert w["y_caps_ff"] == pytest.approx({"VSS": 1.0, "E1": 2.0})
    assert w["cz_wire_ff"]["Z1P"] == pytest.approx(15.0)
    assert w["c_ff"]["E1"] == pytest.approx(3.0)
    assert w["c_ff"]["B5"] == pytest.approx(6.0)
    assert "B4" not in w["c_ff"]
    assert w["rx_series_ohm"] == pytest.approx(15.0)


def test_missing_or_garbled_extracted_netlist_fails(tmp_path):
    from arraysizer.model import postlayout
    with pytest.raises(postlayout.ExtractError, match="no extracted netlist"):
        postlayout.read(tmp_path / "none.spice", {"Y"})
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 Y VSS onefF\n")
    with pytest.raises(postlayout.ExtractError, match="not a value"):
        postlayout.read(bad, {"Y"})
    bad.write_text("* nothing here\n")
    with pytest.raises(postlayout.ExtractError, match="no capacitor"):
        postlayout.read(bad, {"Y"})
