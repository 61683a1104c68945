"""The margins command bench (arraysizer.bench.margins): netlist reading, the names it
gives extracted fingers, and its worst picks; a missing or garbled input fails."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from arraysizer.bench import margins
from arraysizer.bench.post import PostError

SCHEMATIC = """* made-up schematic
.subckt cc Y X1 IB VDD VSS
XMA NA IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB NB NA VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XQ1 C1 Y E1 VSS npn13G2 Nx=1
.ends
"""
EXTRACTED = """* made-up extraction: MB in two fingers, one drawn drain and source swapped
.subckt cc Y X1 IB VDD VSS
X0 na__a1 IB__t3 VSS__l1 VSS sg13_hv_nmos ad=1p w=10u l=2u
X1 VSS__l2 na__a2 nb VSS sg13_hv_nmos ad=1p w=5u l=2u
X2 nb na__a2 VSS__l2 VSS sg13_hv_nmos ad=1p w=5u l=2u
XQ1 c1 Y e1 VSS npn13g2 nx=1
C0 nb VSS 1f
R0 na__a1 na__a2 3
.ends
"""


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_netlists_are_read_and_fingers_named_after_the_schematic(tmp_path):
    ports, devices = margins.read_netlist(_write(tmp_path, "x.spice", EXTRACTED), "cc")
    assert ports == ["Y", "X1", "IB", "VDD", "VSS"]
    assert [d[0] for d in devices] == ["X0", "X1", "X2", "XQ1"]
    _, reference = margins.read_netlist(_write(tmp_path, "s.spice", SCHEMATIC), "cc")
    names = margins.schematic_names(devices, reference)
    assert names == {"X0": "MA", "X1": "MB", "X2": "MB", "XQ1": "Q1"}


@pytest.mark.parametrize("text, says", [
    (EXTRACTED.replace("sg13_hv_nmos ad=1p w=10u", "sg13_lv_nmos ad=1p w=10u"), "no device the tool knows"),
    (EXTRACTED.replace("X0 na__a1 IB__t3 VSS__l1 VSS", "X0 na__a1 IB__t3 VSS"), "no net for terminal"),
    (EXTRACTED.replace(".subckt cc", ".subckt other"), "no subcircuit cc"),
    ("\n".join(line for line in EXTRACTED.splitlines() if "nmos" not in line), "no MOS")])
def test_a_garbled_netlist_fails(tmp_path, text, says):
    with pytest.raises(PostError, match=says):
        margins.read_netlist(_write(tmp_path, "x.spice", text), "cc")


def test_dummies_and_mos_capacitors_are_left_out(tmp_path):
    text = EXTRACTED.replace("XQ1 c1", "X3 VSS__l3 VSS VSS__l1 VSS sg13_hv_nmos ad=1p w=10u l=2u\n"
                             "X4 nb VSS nb VSS sg13_hv_nmos ad=1p w=10u l=2u\n"
                             "X5 nb nb VSS VSS sg13_hv_nmos ad=1p w=10u l=2u\nXQ1 c1")
    _, devices = margins.read_netlist(_write(tmp_path, "x.spice", text), "cc")
    kept, left_out = margins.conducting(devices)
    assert left_out == 2
    assert [d[0] for d in kept] == ["X0", "X1", "X2", "X5", "XQ1"]  # X5 is a diode: judged


def test_a_netlist_of_dummies_only_fails(tmp_path):
    devices = [("X0", "sg13_hv_nmos", ("VSS", "VSS", "VSS__l1", "VSS")),
               ("X1", "sg13_hv_pmos", ("VDD", "pbc", "VDD__2", "VDD")),
               ("XQ1", "npn13G2", ("c", "b", "e", "VSS"))]
    with pytest.raises(PostError, match="drain and source on one net"):
        margins.conducting(devices)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PostError, match="no netlist"):
        margins.read_netlist(tmp_path / "none.spice", "cc")


DEVICES = [("X0", "sg13_hv_nmos", ()), ("X1", "sg13_hv_nmos", ()), ("XQ1", "npn13G2", ()),
           ("XQ2", "npn13G2", ())]


def _printed(m0, m1, b1, b2):
    out = {}
    for ib in margins.IB_UA:
        out.update({f"m{ib}_0": 0.3, f"m{ib}_1": 0.3, f"b{ib}_2": -0.1, f"b{ib}_3": -0.1})
    out.update({"m40_0": m0, "m40_1": m1, "b80_2": b1, "b80_3": b2})
    return out


def test_the_worst_of_each_is_picked_in_both_orders():
    names = {"X0": "MA", "X1": "MB"}
    r = margins.judge(_printed(0.06, 0.05, 0.10, 0.19), DEVICES, names)
    assert r["least"] == (0.05, "MB", 40) and r["largest"] == (0.19, "XQ2", 80)
    r = margins.judge(_printed(0.05, 0.06, 0.19, 0.10), DEVICES, names)
    assert r["least"] == (0.05, "MA", 40) and r["largest"] == (0.19, "XQ1", 80)


def test_a_value_not_printed_or_not_finite_fails():
    printed = _printed(0.06, 0.05, 0.1, 0.1)
    del printed["m80_1"]
    with pytest.raises(PostError, match="printed no m80_1"):
        margins.judge(printed, DEVICES, {})
    with pytest.raises(PostError, match="nan"):
        margins.judge(_printed(math.nan, 0.05, 0.1, 0.1), DEVICES, {})


def test_the_bench_fails_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(Path("benches/margins.py").resolve()), "exccii"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 1 and "SIGNOFF_NETLIST" in p.stderr
