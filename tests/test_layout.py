"""The exccii layout generator: every device drawn, every npn13G2 in a closed ring,
every port labelled in the top cell."""
from pathlib import Path

import klayout.db as db
import pytest

from arraysizer.layout import checks, exccii as layout, pdk
from arraysizer.netlist import read_subckt


CELLS = ["exccii", "exccii_zplus", "exccii_zminus"]


@pytest.fixture(scope="module", params=CELLS)
def built(request):
    cell = read_subckt(Path(f"cells/{request.param}.spice").read_text(), request.param)
    record = {"cell": cell.name, "ports": cell.ports,
              "devices": [d.as_dict() for d in cell.devices]}
    b = layout.Builder(record)
    return b, b.build(), cell


def _pcells(layout_, top, name):
    found = []
    for it in top.begin_instances_rec():
        c = it.inst_cell()
        if c.is_pcell_variant() and c.pcell_declaration().name() == name:
            found.append(c.dbbox().transformed(it.dtrans() * it.inst_dtrans()))
    return found


def test_every_device_is_drawn(built):
    b, top, cell = built
    n_hbt = sum(1 for d in cell.devices if d.model == "npn13G2")
    n_nmos = sum(1 for d in cell.devices if d.model == "sg13_hv_nmos")
    n_pmos = sum(1 for d in cell.devices if d.model == "sg13_hv_pmos")
    assert len(_pcells(b.layout, top, "npn13G2")) == n_hbt == (5 if cell.name == "exccii" else 4)
    widths = {}
    for model, pcell in (("sg13_hv_nmos", "nmosHV"), ("sg13_hv_pmos", "pmosHV")):
        drawn = sum(box.width() > 0 for box in _pcells(b.layout, top, pcell))
        fingers = sum(d.ng for d in cell.devices if d.model == model)
        widths[model] = drawn
        assert drawn >= sum(1 for d in cell.devices if d.model == model)
        assert drawn <= fingers + 2 * sum(1 for d in cell.devices if d.model == model)
    assert n_nmos and n_pmos and all(widths.values())


def test_every_npn_lies_in_a_closed_ring(built):
    b, top, _ = built
    metal1 = checks.metal_pieces(top, pdk.METAL1)
    for box in _pcells(b.layout, top, "npn13G2"):
        assert checks.ring_is_closed(metal1, box), f"npn13G2 at {box} has no closed ring"


def test_every_port_is_labelled_in_the_top_cell(built):
    b, top, cell = built
    texts = set()
    for purpose in (pdk.METAL3_LABEL, pdk.METAL4_LABEL):
        index = b.layout.find_layer(*purpose)
        if index is not None:
            texts |= {s.text_string for s in top.shapes(index).each() if s.is_text()}
    assert set(cell.ports) <= texts


def test_every_mos_lies_in_a_closed_ring(built):
    b, top, _ = built
    metal1 = checks.metal_pieces(top, pdk.METAL1)
    for pcell in ("nmosHV", "pmosHV"):
        for box in _pcells(b.layout, top, pcell):
            assert checks.ring_is_closed(metal1, box), f"{pcell} at {box} has no closed ring"


def test_the_full_cell_is_denser_than_release_1():
    cell = read_subckt(Path("cells/exccii.spice").read_text(), "exccii")
    record = {"cell": cell.name, "ports": cell.ports, "devices": [d.as_dict() for d in cell.devices]}
    builder = layout.Builder(record)  # the cell dies with its layout: keep the builder
    box = builder.build().dbbox()
    gate = layout.gate_area_um2(record["devices"])
    assert gate / (box.width() * box.height()) > 0.30  # release 1 drew 10.8 %, the version 2 cell 8.7 %


def test_a_port_with_no_device_fails():
    cell = read_subckt(Path("cells/exccii.spice").read_text(), "exccii")
    record = {"cell": cell.name, "ports": cell.ports + ["NC"],
              "devices": [d.as_dict() for d in cell.devices]}
    with pytest.raises(layout.LayoutError, match="ports with no device terminal"):
        layout.Builder(record).build()


def test_two_drawings_of_one_netlist_give_one_file(tmp_path):
    # Separate processes with other hash seeds, so that no set or dict order can slip in.
    import hashlib
    import os
    import subprocess
    import sys
    script = ("import sys\nfrom pathlib import Path\nfrom arraysizer.netlist import read_subckt\n"
              "from arraysizer.layout import exccii\n"
              "cells = {n: read_subckt(Path(f'cells/{n}.spice').read_text(), n) "
              "for n in ('exccii', 'exccii_zplus', 'exccii_zminus')}\n"
              "exccii.write(cells, Path(sys.argv[1]))\n")
    digests = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        env = dict(os.environ, PYTHONHASHSEED=seed)
        run = subprocess.run([sys.executable, "-c", script, str(out)], env=env, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        digests.append({p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(out.glob("*.gds"))})
    assert len(digests[0]) == 3 and digests[0] == digests[1]


def test_rows_that_both_hold_an_nwell_keep_nw_b():
    from arraysizer.layout.router import Row

    class Loose:
        kind = "p"

    pmos, nmos, hbt = Row("p", []), Row("n", []), Row("hbt", [])
    nmos_with_pmos = Row("n", [], loose=[Loose()])
    gap = layout.row_gap(pmos, pmos)
    assert gap - 2 * 0.24 >= 0.62 and gap - 2 * 0.24 < 0.63
    assert layout.row_gap(nmos_with_pmos, pmos) == gap
    assert layout.row_gap(pmos, nmos_with_pmos) == gap
    assert layout.row_gap(nmos, nmos) == 0.6
    assert layout.row_gap(nmos, pmos) == 1.0
    assert layout.row_gap(hbt, hbt) == 1.0
