"""The tool's predictions against simulations of the committed schematic at one point
(tt, 40 uA), the rx row at the top of the IB sweep at 2.97 V and 125 C (design review DR15),
the margins against the margins bench, and each variant's supply against an operating point."""
import tomllib
from pathlib import Path

import pytest

from arraysizer.bench import margins
from arraysizer.kit import runner
from arraysizer.kit.tables import operating_tables
from arraysizer.model import conveyor
from arraysizer.sizing import exccii, topology
from arraysizer.netlist import read_subckt

LIMITS = Path("signoff/exccii.limits.toml")
FULL = "exccii"


def _corner(name):
    rows = tomllib.loads(LIMITS.read_text())["corner"]
    return runner.Corner.from_table(next(r for r in rows if r["name"] == name))


def _cell(name=FULL):
    return read_subckt(Path(f"cells/{name}.spice").read_text(), name)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return operating_tables(_cell(), [_corner("tt")], [10.0, 40.0, 80.0], 1.2, 1.2,
                            tmp_path_factory.mktemp("tt"))["tt"]


def _simulate(folder, corner, ib_ua, control, name=FULL):
    cell = _cell(name)
    sources = [f"VDD VDD 0 {corner.vdd}", f"IIB 0 IB {ib_ua}u", "VY Y 0 1.2 ac 0"]
    sources += [f"V{p} {p} 0 1.2 ac 0" for p in cell.ports if p.startswith("Z")]
    sources += [f"I{p} 0 {p} dc 0 ac 0" for p in cell.ports if p.startswith("X")]
    deck = "\n".join(["* the committed schematic"] + runner.corner_lines(corner) + [
        f".include {Path(f'cells/{name}.spice').resolve()}",
        f"XDUT {' '.join(cell.ports)} {name}".replace(" VSS " + name, " 0 " + name)]
        + sources + [".control"] + control + [".endc", ".end"])
    return runner.run(deck, folder)


def test_port_figures_at_one_point_against_the_schematic(tt, tmp_path):
    p = conveyor.predict(tt[40.0], 40e-6, 27.0)
    s = _simulate(tmp_path, _corner("tt"), 40, [
        "op", "alter vy ac = 1", "ac lin 3 1k 10meg", "let vx = v(x1)",
        "let beta = real(vx[0])", "print beta", "let yy = -i(vy)",
        "let cy_ff = imag(yy[2]) / (2 * pi * 1e7) * 1e15", "print cy_ff", "alter vy ac = 0",
        "alter ix1 ac = 1", "ac lin 1 1k 1k", "let rx = real(v(x1))", "print rx",
        "let alpha_p = -real(i(vz1p))", "print alpha_p", "let alpha_n = real(i(vz1n))",
        "print alpha_n", "alter ix1 ac = 0", "alter vz1p ac = 1", "ac lin 3 1k 10meg",
        "let yz = -i(vz1p)", "let rz_p = 1 / real(yz[0])", "print rz_p",
        "let cz_p = imag(yz[2]) / (2 * pi * 1e7) * 1e15", "print cz_p"])
    # Tight enough that a factor of 2 or a swapped sense in any term shows: beta and alpha
    # within 0.1 %, Rx within 2 %, Rz and Cz within 10 %, Cy within 15 % (the model leaves
    # out Q1's collector current through MC1, about 5 % of Cy).
    assert s["beta"] == pytest.approx(p["beta_vv"], abs=1e-3)
    assert s["alpha_p"] == pytest.approx(p["alpha_p"], abs=1e-3)
    assert s["alpha_n"] == pytest.approx(p["alpha_n"], abs=1e-3)
    assert s["rx"] == pytest.approx(p["rx_ohm"], rel=0.02)
    assert s["rz_p"] == pytest.approx(p["rz_p_ohm"], rel=0.10)
    assert s["cz_p"] == pytest.approx(p["cz_p_ff"], rel=0.10)
    assert s["cy_ff"] == pytest.approx(p["cy_ff"], rel=0.15)


@pytest.mark.parametrize("name", ["slow_hot", "cross_hot"])
def test_rx_at_80ua_at_2v97_125c_on_the_schematic(tmp_path, name):
    corner = _corner(name)
    assert (corner.vdd, corner.temp) == (2.97, 125.0)
    t = operating_tables(_cell(), [corner], [80.0], 1.2, 1.2, tmp_path / "t")[name][80.0]
    predicted = conveyor.rx_ohm(t)
    s = _simulate(tmp_path / "sim", corner, 80, ["alter ix1 ac = 1", "ac lin 1 1k 1k",
                                                  "let rx = real(v(x1))", "print rx"])
    # The rx row: at most 10 % from the prediction.
    assert abs(s["rx"] - predicted) / predicted < 0.10, (s["rx"], predicted)


def test_margins_against_the_margins_bench_on_the_schematic(tt, tmp_path):
    # Architecture section 3.1: the tool checks Vds - Vdsat and VBC from its replicas; the
    # margins bench simulates the whole cell. At each IB the least margin and the largest
    # VBC agree within 15 mV.
    cell = _cell()
    corner = _corner("tt")
    ports, devices = margins.read_netlist(Path("cells/exccii.spice"), FULL)
    devices, _ = margins.conducting(devices)
    deck = margins.deck("\n".join(runner.corner_lines(corner)), Path("cells/exccii.spice"),
                        FULL, ports, devices, corner.vdd)
    printed = runner.run(deck, tmp_path)
    for ib in margins.IB_UA:
        mos, vbc = exccii.margins(tt[float(ib)], cell, topology.VARIANTS[FULL])
        least = min(printed[f"m{ib}_{i}"] for i, d in enumerate(devices) if d[1] != "npn13G2")
        largest = max(printed[f"b{ib}_{i}"] for i, d in enumerate(devices) if d[1] == "npn13G2")
        assert least == pytest.approx(min(mos.values()), abs=0.015), ib
        assert largest == pytest.approx(max(vbc.values()), abs=0.015), ib


@pytest.mark.parametrize("name", list(topology.VARIANTS))
def test_supply_of_each_variant_against_an_operating_point(tmp_path, name):
    # Issue 8, item 5: the predicted supply of each cell against an op run at tt, 40 uA.
    cell = _cell(name)
    t = operating_tables(cell, [_corner("tt")], [40.0], 1.2, 1.2, tmp_path / "t")["tt"][40.0]
    predicted = exccii.supply_ua(t, cell, topology.VARIANTS[name])
    s = _simulate(tmp_path / "sim", _corner("tt"), 40, ["op", "let idd = -i(vdd) * 1e6",
                                                        "print idd"], name)
    assert s["idd"] == pytest.approx(predicted, rel=0.02)


def test_wiring_from_a_hand_written_extracted_netlist():
    # Design review DR6. By hand from tests/cases/postlayout_extracted.spice:
    # Y: 1 fF to VSS, 2 fF to E1; Z1P: 10 fF to VSS, 5 fF to Z1N, 4 fF to NO1, 3 fF to D41, 22 fF;
    # E1: 3 fF to VSS counts, 4 fF to B4 does not (both move with Y); N2: 6 fF to VDD;
    # X1's emitter lies 15 ohm from the port (10 + 5 against 20); X2's on the port, 0.
    from arraysizer.model import postlayout
    nets = {"Y", "X1", "X2", "Z1P", "Z1N", "VSS", "VDD", "E1", "N2", "B4", "C1", "C41", "C42"}
    w = postlayout.wiring(postlayout.read(Path("tests/cases/postlayout_extracted.spice"), nets))
    assert w["y_caps_ff"] == pytest.approx({"VSS": 1.0, "E1": 2.0})
    assert w["cz_wire_ff"]["Z1P"] == pytest.approx(22.0)
    assert w["c_ff"]["E1"] == pytest.approx(3.0)
    assert w["c_ff"]["N2"] == pytest.approx(6.0)
    assert "B4" not in w["c_ff"]
    assert w["rx_series_ohm"] == pytest.approx(15.0)


def test_z_wiring_to_its_own_cascode_source_is_left_out():
    # Z1P's 4 fF to NO1, the source of its nmos cascode, returns through the cascode: Cz+
    # wiring is 18 fF, not 22 fF. Z1P's 5 fF to Z1N still counts (the bench holds Z1N).
    from arraysizer.model import postlayout
    nets = {"Y", "X1", "X2", "Z1P", "Z1N", "VSS", "VDD", "E1", "N2", "B4", "NO1"}
    devices = [{"name": "MNOC1", "nets": {"d": "Z1P", "g": "VBN", "s": "NO1", "b": "VSS"}},
               {"name": "MNO1", "nets": {"d": "NO1", "g": "D41", "s": "VSS", "b": "VSS"}}]
    assert postlayout.cascode_sources(devices) == {"Z1P": {"NO1"}}
    ex = postlayout.read(Path("tests/cases/postlayout_extracted.spice"), nets)
    w = postlayout.wiring(ex, postlayout.cascode_sources(devices))
    assert w["cz_wire_ff"]["Z1P"] == pytest.approx(18.0)


MIRROR = [{"name": "MNOC1", "model": "n", "w_um": 320, "nets": {"d": "Z1P", "g": "VBN", "s": "NO1"}},
          {"name": "MNO1", "model": "n", "w_um": 60, "nets": {"d": "NO1", "g": "D41", "s": "VSS"}},
          {"name": "MNDC1", "model": "n", "w_um": 320, "nets": {"d": "D41", "g": "VBN", "s": "ND1"}},
          {"name": "MND1", "model": "n", "w_um": 30, "nets": {"d": "ND1", "g": "D41", "s": "VSS"}}]


@pytest.mark.parametrize("devices", [MIRROR, MIRROR[::-1]])
def test_a_mirror_input_beside_z_counts_one_plus_its_ratio(devices):
    # Z1P's 3 fF to D41, the input of the 2:1 mirror that feeds it, counts 3 times: 10 + 5 + 9 = 24 fF.
    # The second simulation: at hot_low the yz bench read Z1- 169.1 fF, against 156.2 fF with such
    # coupling counted once and 164.3 fF with it counted 1 + ratio times (doc/exccii_notes.md).
    from arraysizer.model import postlayout
    assert postlayout.mirror_inputs(devices) == {"Z1P": {"D41": pytest.approx(2.0)}}
    nets = {"Y", "X1", "X2", "Z1P", "Z1N", "VSS", "VDD", "E1", "N2", "B4", "NO1", "D41"}
    ex = postlayout.read(Path("tests/cases/postlayout_extracted.spice"), nets)
    w = postlayout.wiring(ex, postlayout.cascode_sources(devices), postlayout.mirror_inputs(devices))
    assert w["cz_wire_ff"]["Z1P"] == pytest.approx(24.0)


def test_a_mirror_with_no_input_device_counts_a_ratio_of_one():
    from arraysizer.model import postlayout
    assert postlayout.mirror_inputs(MIRROR[:2]) == {"Z1P": {"D41": pytest.approx(1.0)}}


def test_missing_or_garbled_extracted_netlist_fails(tmp_path):
    from arraysizer.model import postlayout
    with pytest.raises(postlayout.ExtractError, match="no extracted netlist"):
        postlayout.read(tmp_path / "none.spice", {"Y"})
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 Y VSS onefF\n.ends\n")
    with pytest.raises(postlayout.ExtractError, match="not a value"):
        postlayout.read(bad, {"Y"})
    bad.write_text("* nothing here\n.ends\n")
    with pytest.raises(postlayout.ExtractError, match="no capacitor"):
        postlayout.read(bad, {"Y"})


@pytest.mark.parametrize("cut, says", [
    (lambda text: text[:text.index("Cw3 Z1P") + len("Cw3 Z1P Z1N__t0")], r"postlayout_cut.spice:13: .* has no value"),
    (lambda text: text.replace(".ends\n", ""), r"postlayout_cut.spice:\d+: the netlist stops without .ends"),
    (lambda text: text[:text.index("Cw7")] + "Cw7 Z1P no1__s0 4", r"postlayout_cut.spice:\d+: the netlist stops without .ends"),
])
def test_a_cut_extracted_netlist_fails_naming_its_line(tmp_path, cut, says):
    from arraysizer.model import postlayout
    text = Path("tests/cases/postlayout_extracted.spice").read_text()
    path = tmp_path / "postlayout_cut.spice"
    path.write_text(cut(text) + ("\n.ends\n" if "has no value" in says else "\n"))
    with pytest.raises(postlayout.ExtractError, match=says):
        postlayout.read(path, {"Y"})
