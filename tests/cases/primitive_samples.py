"""Samples of each layout primitive, one GDS per sample, for the kit's DRC and for signoff's LVS.

    python3 tests/cases/primitive_samples.py OUT_DIR [SAMPLE ...]

writes OUT_DIR/SAMPLE.gds (top cell SAMPLE) and, for the labelled lvs_* samples, OUT_DIR/SAMPLE.spice
with the schematic line that the LVS probes found to match. With no SAMPLE it writes all of them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from arraysizer.layout import hbt as hbt_layout, mirror, pdk, primitives as prim  # noqa: E402


def _top(layout, name, child=None):
    top = layout.create_cell(name)
    if child is not None:
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    return top


def _ringed_mos(layout, name, kind, w_um, l_um, ng):
    """A mos() in the guard ring that ties its body (LU.a, LU.b want a tie within 20 um)."""
    cell, _ = prim.mos(layout, kind, w_um, l_um, ng)
    top = _top(layout, name, cell)
    prim.guard_ring(layout, top, cell.dbbox(), "p" if kind == "n" else "n", net="VSS" if kind == "n" else "VDD")
    return top, None


def mos_n1(layout):
    return _ringed_mos(layout, "mos_n1", "n", 0.3, 0.45, 1)


def mos_n2(layout):
    return _ringed_mos(layout, "mos_n2", "n", 20, 2, 2)


def mos_n3(layout):
    return _ringed_mos(layout, "mos_n3", "n", 1.5, 0.45, 3)


def mos_p3(layout):
    return _ringed_mos(layout, "mos_p3", "p", 6, 0.4, 3)


def hbt_nx2(layout):
    cell, _ = prim.hbt(layout, 2)
    return _top(layout, "hbt_nx2", cell), None


def hbt_pair(layout):
    cell, _ = hbt_layout.hbt_pair(layout, 1, 2)
    return _top(layout, "hbt_pair", cell), None


def ring_p(layout):
    top = _top(layout, "ring_p")
    prim.guard_ring(layout, top, db.DBox(0, 0, 3, 2), "p", net="VSS")
    return top, None


def ring_n(layout):
    top = _top(layout, "ring_n")
    prim.guard_ring(layout, top, db.DBox(0, 0, 3, 2), "n", net="VDD")
    return top, None


def vias(layout):
    top = _top(layout, "vias")
    prim.via_stack(layout, top, db.DBox(0, 0, 0.16, 0.16), "Metal1", "Metal4")
    prim.via_stack(layout, top, db.DBox(2, 0, 4, 2), "Metal1", "Metal4")
    prim.via_stack(layout, top, db.DBox(5, 0, 6, 0.5), "Metal2", "Metal3")
    return top, None


def _join_strips(layout, top, strips, metal_y_um):
    """Metal1 strips joined by a Metal2 bar through one Via1 stack on each strip at height metal_y_um."""
    drawn = [prim.via_stack(layout, top, db.DBox(s.left, metal_y_um, s.right, metal_y_um + 0.3), "Metal1", "Metal2")
             for s in strips]
    bar = db.DBox(drawn[0]["Metal2"].left, metal_y_um - 0.05, drawn[-1]["Metal2"].right, metal_y_um + 0.35)
    top.shapes(pdk.layer(layout, pdk.METAL2)).insert(bar)
    return bar


def _lvs_mos(layout, name, kind, w_um, l_um, ng, body):
    top = _top(layout, name)
    cell, pins = prim.mos(layout, kind, w_um, l_um, ng)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    s_bar = _join_strips(layout, top, pins["s"], pins["s"][0].bottom + 0.1)
    y_d = pins["s"][0].bottom + 0.1 + 0.7
    d_bar = _join_strips(layout, top, pins["d"], y_d) if len(pins["d"]) > 1 else None
    for net, box, metal in (("s", s_bar, "Metal2"), ("g", pins["g"][0], "Metal1"),
                            ("d", d_bar or pins["d"][0], "Metal2" if d_bar else "Metal1")):
        prim.label(top, metal, net, box.center().x, box.center().y)
    prim.guard_ring(layout, top, cell.dbbox(), "p" if kind == "n" else "n", net=body)
    return top


def lvs_nmos(layout):
    top = _lvs_mos(layout, "lvs_nmos", "n", 20, 2, 2, "VSS")
    return top, ".subckt lvs_nmos d g s VSS\nXM1 d g s VSS sg13_hv_nmos w=20u l=2u ng=2 m=1\n.ends\n"


def lvs_pmos(layout):
    top = _lvs_mos(layout, "lvs_pmos", "p", 6, 0.4, 3, "VDD")
    return top, ".subckt lvs_pmos d g s VDD\nXM1 d g s VDD sg13_hv_pmos w=6u l=0.4u ng=3 m=1\n.ends\n"


def lvs_npn(layout):
    top = _top(layout, "lvs_npn")
    cell, pins = prim.hbt(layout, 2)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for net, metal in (("c", "Metal1"), ("b", "Metal1"), ("e", "Metal2")):
        box = pins[net][0]
        prim.label(top, metal, net, box.center().x, box.center().y)
    prim.guard_ring(layout, top, cell.dbbox(), "p", net="VSS")
    return top, ".subckt lvs_npn c b e VSS\nXQ1 c b e VSS npn13G2 Nx=2\n.ends\n"


def lvs_pair(layout):
    top = _top(layout, "lvs_pair")
    cell, pins = hbt_layout.hbt_pair(layout, 1, 2)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for device in ("a", "b"):
        for terminal, metal in (("c", "Metal1"), ("b", "Metal1"), ("e", "Metal2")):
            box = pins[f"{device}.{terminal}"][0]
            prim.label(top, metal, f"{terminal}{device}", box.center().x, box.center().y)
    ring = pins["ring"][0]
    prim.label(top, "Metal1", "VSS", ring.center().x, ring.center().y)
    return top, (".subckt lvs_pair ca ba ea cb bb eb VSS\nXQ1 ca ba ea VSS npn13G2 Nx=1\n"
                 "XQ2 cb bb eb VSS npn13G2 Nx=2\n.ends\n")


def _ringed(layout, name, block, kind):
    top = _top(layout, name, block.cell)
    prim.guard_ring(layout, top, block.box, "p" if kind == "n" else "n", net="VSS" if kind == "n" else "VDD")
    return top, None


def mirror_n(layout):
    cascodes = {"MB0": mirror.mos_block(layout, "MB0C", "n", 80, 0.5, 4, {"d": "IB", "g": "VBN", "s": "NB0"}),
                "MX1": mirror.mos_block(layout, "MXC1", "n", 160, 0.5, 8, {"d": "X1", "g": "VBN", "s": "NX1"})}
    block = mirror.mirror_row(layout, "sample_n", "n", 10, 2, [mirror.Main("MB0", 3, "NB0"), mirror.Main("MRV", 3, "VBP"),
                              mirror.Main("ME1", 6, "E1"), mirror.Main("MX1", 6, "NX1")], "MB0", "IB", "VSS", cascodes)
    return _ringed(layout, "mirror_n", block, "n")


def mirror_p(layout):
    cascodes = {"MP0": mirror.mos_block(layout, "MP0C", "p", 30, 0.5, 3, {"d": "PBC", "g": "VBP", "s": "PB0"})}
    block = mirror.mirror_row(layout, "sample_p", "p", 10, 1, [mirror.Main("MP0", 2, "PB0"), mirror.Main("MPS", 2, "B4"),
                              mirror.Main("MPF1", 8, "C41"), mirror.Main("MPV", 1, "V")], "MP0", "PBC", "VDD", cascodes)
    return _ringed(layout, "mirror_p", block, "p")


def hbt_cascode_n(layout):
    cascode = mirror.mos_block(layout, "MC1", "n", 160, 0.5, 8, {"d": "VDD", "g": "B4", "s": "C1"})
    cell, _ = hbt_layout.hbt_pair(layout, 1, 1, cascode=(cascode.cell, "n"))
    return _top(layout, "hbt_cascode_n", cell), None


def hbt_cascode_p(layout):
    cascode = mirror.mos_block(layout, "MFC1", "p", 240, 0.5, 24, {"d": "D41", "g": "X1", "s": "C41"})
    cell, _ = hbt_layout.hbt_pair(layout, 2, None, cascode=(cascode.cell, "p"))
    return _top(layout, "hbt_cascode_p", cell), None


SAMPLES = {f.__name__: f for f in (mos_n1, mos_n2, mos_n3, mos_p3, hbt_nx2, hbt_pair, ring_p, ring_n, vias,
                                   lvs_nmos, lvs_pmos, lvs_npn, lvs_pair, mirror_n, mirror_p, hbt_cascode_n,
                                   hbt_cascode_p)}


def write(out_dir, names=None, samples=None):
    """Write the named samples (all by default) of samples (these by default) into out_dir; returns the
    GDS paths."""
    samples = SAMPLES if samples is None else samples
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    unknown = set(names or ()) - set(samples)
    if unknown:
        raise SystemExit(f"no sample {', '.join(sorted(unknown))}; samples: {', '.join(samples)}")
    written = []
    for name in names or samples:
        layout = pdk.new_layout()
        top, schematic = samples[name](layout)
        path = out_dir / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
        if schematic:
            (out_dir / f"{name}.spice").write_text(schematic)
        written.append(path)
    return written


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for path in write(sys.argv[1], sys.argv[2:]):
        print(path)
