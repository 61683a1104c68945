"""Samples of the passive primitives, one GDS per sample, for the kit's DRC and for signoff's LVS.

    python3 tests/cases/passive_samples.py OUT_DIR [SAMPLE ...]

writes OUT_DIR/SAMPLE.gds (top cell SAMPLE) and, for the labelled lvs_* samples, OUT_DIR/SAMPLE.spice
with the schematic lines that signoff's LVS matched. With no SAMPLE it writes all of them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from arraysizer.layout import pdk, primitives as prim  # noqa: E402
from arraysizer.layout.cmim import TOPMETAL1_LABEL, METAL5_LABEL, cmim_array  # noqa: E402
from arraysizer.layout.rppd_array import rppd_array  # noqa: E402
import primitive_samples  # noqa: E402


def _top(layout, name, child=None):
    top = layout.create_cell(name)
    if child is not None:
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    return top


def rppd_abba(layout):
    cell, _, _ = rppd_array(layout, ("RA", "RB"), 4, 2.0, 10.0, "ABBA", columns=4)
    return _top(layout, "rppd_abba", cell), None


def rppd_abab(layout):
    cell, _, _ = rppd_array(layout, ("RA", "RB"), 4, 2.0, 10.0, "ABAB", columns=4)
    return _top(layout, "rppd_abab", cell), None


def rppd_odd(layout):
    cell, _, _ = rppd_array(layout, ("RA", "RB"), 3, 2.0, 10.0, "ABBA", columns=6)
    return _top(layout, "rppd_odd", cell), None


def rppd_odd_rows(layout):
    cell, _, _ = rppd_array(layout, ("RA", "RB", "RC"), 3, 1.0, 4.0, "ABAB", columns=3)
    return _top(layout, "rppd_odd_rows", cell), None


def rppd_narrow(layout):
    cell, _, _ = rppd_array(layout, ("RA", "RB"), 4, 0.5, 2.0, "ABBA", columns=4)
    return _top(layout, "rppd_narrow", cell), None


def rppd_r3(layout):
    cell, _, _ = rppd_array(layout, ("R1", "R3"), 8, 6.05, 51.35, "ABBA", columns=8)
    return _top(layout, "rppd_r3", cell), None


def cmim_2x2(layout):
    cell, _, _ = cmim_array(layout, 2, 2, 5.0, 5.0)
    return _top(layout, "cmim_2x2", cell), None


def cmim_plain(layout):
    cell, _, _ = cmim_array(layout, 1, 3, 1.64, 2.5, dummies=False)
    return _top(layout, "cmim_plain", cell), None


def lvs_rppd(layout):
    """RA and RB, 4 legs each, ABBA in two rows, in a substrate ring tied to the dummies' VSS."""
    top = _top(layout, "lvs_rppd")
    cell, pins, _ = rppd_array(layout, ("RA", "RB"), 4, 2.0, 10.0, "ABBA", columns=4)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for name, net in (("RA.a", "a1"), ("RA.b", "a2"), ("RB.a", "b1"), ("RB.b", "b2")):
        box = pins[name]
        x = box.left + 0.15 if box.left <= cell.dbbox().left + 1e-6 else box.right - 0.15
        prim.label(top, "Metal2", net, x, box.center().y)
    ring = prim.guard_ring(layout, top, cell.dbbox(), "p", net="VSS")
    bar = pins["VSS"][0]
    join = db.DBox(bar.center().x - 0.5, ring[0].top - 0.1, bar.center().x + 0.5, bar.top)
    top.shapes(pdk.layer(layout, pdk.METAL1)).insert(join)
    return top, (".subckt lvs_rppd a1 a2 b1 b2 VSS\n" + _series("RA", "a1", "a2", 4, "w=2u l=10u")
                 + _series("RB", "b1", "b2", 4, "w=2u l=10u") + ".ends\n")


def _series(name, first, last, legs, size):
    nets = [first] + [f"{name.lower()}_{at}" for at in range(1, legs)] + [last]
    return "".join(f"X{name}_{at + 1} {nets[at]} {nets[at + 1]} VSS rppd {size} b=0 m=1\n" for at in range(legs))


def lvs_cmim(layout):
    top = _top(layout, "lvs_cmim")
    cell, pins, _ = cmim_array(layout, 2, 2, 5.0, 5.0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    ring = pins["VSS"][0]
    for net, layer, at in (("top", TOPMETAL1_LABEL, pins["top"].center()),
                           ("bottom", METAL5_LABEL, db.DPoint(pins["bottom"].left + 0.3, pins["bottom"].center().y)),
                           ("VSS", TOPMETAL1_LABEL, ring.center())):
        top.shapes(pdk.layer(layout, layer)).insert(db.DText(net, db.DTrans(at.x, at.y)))
    return top, ".subckt lvs_cmim top bottom VSS\nXC1 top bottom cap_cmim w=5u l=5u m=4\n.ends\n"


SAMPLES = {f.__name__: f for f in (rppd_abba, rppd_abab, rppd_odd, rppd_odd_rows, rppd_narrow, rppd_r3,
                                   cmim_2x2, cmim_plain, lvs_rppd, lvs_cmim)}


def write(out_dir, names=None):
    """Write the named samples (all by default) into out_dir; returns the GDS paths."""
    return primitive_samples.write(out_dir, names, SAMPLES)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for path in write(sys.argv[1], sys.argv[2:]):
        print(path)
