import re

import klayout.db as db
import pytest

from arraysizer.layout import hbt as hbt_layout, pdk, primitives as prim
from rule_cases import check_rule, run_rule
from rules import guard_rings as rule

MARKER = "(-2.45,-2.43;2.45,2.88)"  # TRANS of npn13G2 Nx=1 at the origin
FRAME = "(-3.35,-3.33;3.35,3.78)"  # its pSD frame
RING_LAYERS = (pdk.ACTIV, pdk.PSD, pdk.CONT, pdk.METAL1)


# LAYOUTS
def _layout():
    layout = pdk.new_layout()
    return layout, layout.create_cell("TOP")


def _place(top, cell, x_um=0.0, y_um=0.0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x_um, y_um)))


def _hbt_in_ring(net="VSS"):
    layout, top = _layout()
    device, _ = prim.hbt(layout, 1)
    _place(top, device)
    sides = prim.guard_ring(layout, top, device.dbbox(), "p", net=net)
    return layout, top, sides


def _cut(layout, top, box):
    """box cleared from the ring's layers in top."""
    for layer in RING_LAYERS:
        shapes = top.shapes(pdk.layer(layout, layer))
        kept = db.Region(shapes) - db.Region(box.to_itype(pdk.DBU_UM))
        shapes.clear()
        shapes.insert(kept)


def _write(layout, path):
    layout.write(str(path))
    return path


def _run(path, *args):
    return run_rule("guard_rings", path, *args)


def _check(path, capsys, *args):
    return check_rule(rule, path, capsys, *args)


def _flagged(path, capsys, reason):
    code, lines, _ = _check(path, capsys)
    assert code == 1 and len(lines) == 1, lines
    assert lines[0].startswith(f"HBT at TRANS {MARKER}, pSD frame {FRAME}: {reason}"), lines[0]
    return lines[0]


def _clean(path, capsys, hbts, rings):
    code, lines, _ = _check(path, capsys)
    assert code == 0 and len(lines) == 1, lines
    assert lines[0].endswith(f"clean; HBTs checked: {hbts}, closed p+ rings tied to VSS: {rings}"), lines[0]


# KIT'S LAYERS
def test_layers_are_the_kits():
    technology = pdk.kit_root() / "libs.tech/klayout/tech"
    drawn, labels = {}, {}
    for row in (technology / "sg13g2.map").read_text().splitlines():
        fields = row.split()
        if len(fields) == 4 and fields[1].startswith("NET,"):
            drawn[fields[0]] = (int(fields[2]), int(fields[3]))
        if len(fields) == 4 and fields[0] == "NAME":
            labels[fields[1].split("/")[0]] = (int(fields[2]), int(fields[3]))
        if len(fields) == 4 and fields[1] == "VIA":
            drawn[fields[0]] = (int(fields[2]), int(fields[3]))
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", None]
    for (name, metal, label, via), via_name in zip(rule.STACK, vias):
        assert drawn[name] == metal and labels[name] == label, name
        assert via == (drawn[via_name] if via_name else None), name

    properties = (technology / "sg13g2.lyp").read_text()
    found = re.search(r"<name>TRANS\.drawing</name>\s*<source>(\d+)/(\d+)</source>", properties)
    assert found and (int(found[1]), int(found[2])) == rule.TRANS


# RINGS
def test_a_closed_ring_tied_to_vss_passes(tmp_path, capsys):
    layout, _, _ = _hbt_in_ring()
    _clean(_write(layout, tmp_path / "closed.gds"), capsys, 1, 1)


def test_a_ring_with_one_side_missing_is_open(tmp_path, capsys):
    layout, top, sides = _hbt_in_ring()
    right = sides[3]
    _cut(layout, top, db.DBox(right.left, sides[0].top, right.right, sides[1].bottom))
    _flagged(_write(layout, tmp_path / "side.gds"), capsys, "ring open")


def test_a_ring_with_a_5_nm_gap_is_open(tmp_path, capsys):
    layout, top, sides = _hbt_in_ring()
    lower = sides[0]
    x = lower.left + 1.0
    _cut(layout, top, db.DBox(x, lower.bottom - 0.1, x + pdk.GRID_UM, lower.top + 0.1))
    _flagged(_write(layout, tmp_path / "gap.gds"), capsys, "ring open")


def test_a_closed_ring_with_no_label_is_not_tied(tmp_path, capsys):
    layout, _, _ = _hbt_in_ring(net=None)
    line = _flagged(_write(layout, tmp_path / "floating.gds"), capsys, "ring not tied to VSS")
    assert line.endswith("carries no label"), line


def test_a_ring_on_vdd_is_not_tied(tmp_path, capsys):
    layout, _, _ = _hbt_in_ring(net="VDD")
    line = _flagged(_write(layout, tmp_path / "vdd.gds"), capsys, "ring not tied to VSS")
    assert line.endswith("carries VDD"), line


@pytest.mark.parametrize("on_stack, tied", [(True, True), (False, False)], ids=["on the stack", "beside it"])
def test_a_vss_label_on_metal3_ties_the_ring_through_the_via_stack(tmp_path, capsys, on_stack, tied):
    layout, top, sides = _hbt_in_ring(net=None)
    lower = sides[0]
    stack = prim.via_stack(layout, top, db.DBox(lower.left, lower.bottom, lower.left + 1.0, lower.top),
                           "Metal1", "Metal3")
    metal3 = stack["Metal3"] if on_stack else stack["Metal3"].moved(3.0, -2.0)
    if not on_stack:
        top.shapes(pdk.layer(layout, pdk.METAL3)).insert(metal3)
    prim.label(top, "Metal3", "VSS", metal3.center().x, metal3.center().y)
    path = _write(layout, tmp_path / "stack.gds")
    if tied:
        _clean(path, capsys, 1, 1)
    else:
        _flagged(path, capsys, "ring not tied to VSS")


# DEVICES
def test_a_device_with_only_its_own_frame_has_no_ring(tmp_path, capsys):
    # the PCell's Activ frame in pSD carries no Cont: it is no ring
    layout, top = _layout()
    _place(top, prim.hbt(layout, 1)[0])
    _flagged(_write(layout, tmp_path / "lone.gds"), capsys, "no ring")


def test_a_device_in_an_nwell_ring_has_no_ring(tmp_path, capsys):
    layout, top = _layout()
    device, _ = prim.hbt(layout, 1)
    _place(top, device)
    prim.guard_ring(layout, top, device.dbbox(), "n", net="VSS")
    _flagged(_write(layout, tmp_path / "nwell.gds"), capsys, "no ring")


def test_a_device_just_outside_a_ring_has_no_ring(tmp_path, capsys):
    layout, top = _layout()
    device, _ = prim.hbt(layout, 1)
    _place(top, device)
    frame = device.dbbox()
    beside = frame.moved(-(frame.width() + 2 * prim.RING_GAP_UM + 2 * prim.RING_W_UM + pdk.PSD_SPACE_UM), 0)
    sides = prim.guard_ring(layout, top, beside, "p", net="VSS")
    assert sides[3].right < frame.left
    _flagged(_write(layout, tmp_path / "outside.gds"), capsys, "no ring")


def test_one_ring_around_two_devices_passes(tmp_path, capsys):
    layout, top = _layout()
    _place(top, hbt_layout.hbt_pair(layout, 1, 2)[0])
    _clean(_write(layout, tmp_path / "pair.gds"), capsys, 2, 1)


def test_each_device_has_its_own_line(tmp_path, capsys):
    layout, top, _ = _hbt_in_ring()
    _place(top, prim.hbt(layout, 1)[0], 20.0, 0.0)
    code, lines, _ = _check(_write(layout, tmp_path / "two.gds"), capsys)
    assert code == 1 and len(lines) == 1, lines
    assert lines[0].startswith("HBT at TRANS (17.55,-2.43;22.45,2.88)") and ": no ring" in lines[0], lines


# A CHECK THAT CAN'T RUN
def test_a_layout_with_no_hbtcannot_check(tmp_path, cannot_check):
    layout, top = _layout()
    prim.guard_ring(layout, top, db.DBox(0, 0, 5, 5), "p", net="VSS")
    cannot_check(_run(_write(layout, tmp_path / "ring.gds")), "has no HBT", "TRANS (26/0)")


def test_another_database_unitcannot_check(tmp_path, cannot_check):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell("TOP").shapes(layout.layer(*rule.TRANS)).insert(db.DBox(0, 0, 5, 5))
    cannot_check(_run(_write(layout, tmp_path / "dbu.gds")), "database unit")


def test_a_clean_layout_passes_with_one_line(tmp_path):
    layout, _, _ = _hbt_in_ring()
    run = _run(_write(layout, tmp_path / "clean.gds"))
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert run.stdout.count("\n") == 1 and "TOP" in run.stdout and " clean; " in run.stdout
