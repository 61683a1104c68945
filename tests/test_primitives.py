"""Layout primitives: kit rules, guard rings, mos(), hbt_pair(), via_stack() and the kit's PCell library."""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from arraysizer.layout import checks, hbt as hbt_layout, pdk, primitives as prim

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def layout():
    return pdk.new_layout()


def test_rule_numbers_are_the_kits():
    kit = json.loads(pdk.kit_rule_file().read_text())["drc_rules"]
    for rule, value in pdk.RULES_UM.items():
        assert kit[rule.replace(".", "_")] == pytest.approx(value), rule


def test_maximal_deck_rules_are_the_kits():
    deck = (pdk.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    assert "NAct.ext_separation(subst_tie_trans, 1.21.um)" in deck
    assert "NWell.ext_separation(subst_tie_trans, 1.21.um)" in deck
    assert "Cont.ext_separation(subst_tie_trans, 0.27.um)" in deck
    assert set(pdk.MAXIMAL_DECK_RULES_UM.values()) == {1.21, 0.27}


@pytest.mark.parametrize("value, says", [(None, "PDK_ROOT is not set"), ("/tmp/nokit", "kit folder")])
def test_a_missing_kit_fails_clearly(value, says):
    env = {key: text for key, text in os.environ.items() if key not in ("PDK_ROOT", "KLAYOUT_PATH")}
    if value:
        env["PDK_ROOT"] = value
    run = subprocess.run([sys.executable, "-c", "from arraysizer.layout import pdk; pdk.load_library()"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "KitMissing" in run.stderr and says in run.stderr


def test_p_ring_is_closed_and_carries_its_net(layout):
    cell = layout.create_cell("ring")
    inner = db.DBox(0, 0, 3, 2)
    sides = prim.guard_ring(layout, cell, inner, "p", net="VSS")
    metal = checks.metal_pieces(cell, pdk.METAL1)
    assert metal.count() == 1
    assert checks.ring_is_closed(metal, inner)
    assert checks.ring_is_closed(sides, inner)
    assert checks.ring_is_closed(checks.metal_pieces(cell, pdk.ACTIV), inner)
    assert checks.labels_on(cell, metal) == ["VSS"]
    assert not checks.metal_pieces(cell, pdk.PSD).is_empty()
    assert checks.metal_pieces(cell, pdk.NWELL).is_empty()
    contacts = list(checks.metal_pieces(cell, pdk.CONT).each())
    for side in sides:
        assert any(side.contains(c.bbox().to_dtype(pdk.DBU_UM).center()) for c in contacts)


def test_n_ring_sits_in_an_nwell_that_covers_its_inside(layout):
    cell = layout.create_cell("ring")
    inner = db.DBox(0, 0, 3, 2)
    prim.guard_ring(layout, cell, inner, "n", net="VDD")
    well = checks.metal_pieces(cell, pdk.NWELL)
    assert (checks.metal_pieces(cell, pdk.ACTIV) - well).is_empty()
    assert (db.Region(inner.to_itype(pdk.DBU_UM)) - well).is_empty()
    assert checks.metal_pieces(cell, pdk.PSD).is_empty()
    assert checks.labels_on(cell, checks.metal_pieces(cell)) == ["VDD"]


def test_a_ring_with_a_side_left_out_is_open(layout):
    cell = layout.create_cell("ring")
    inner = db.DBox(0, 0, 3, 2)
    lower, upper, left, right = prim.guard_ring(layout, cell, inner, "p")
    assert checks.ring_is_closed([lower, upper, left, right], inner)
    assert not checks.ring_is_closed([lower, upper, left], inner)
    assert not checks.ring_is_closed([lower, upper, left, right], db.DBox(-5, -5, 8, 7))


@pytest.mark.parametrize("inner, kind, says", [(None, "p", "inner_box"), (db.DBox(), "p", "empty"),
                                               (db.DBox(0, 0, 1, 1), "x", "kind"),
                                               (db.DBox(0, 0, 1, 1), None, "kind")])
def test_a_ring_without_a_box_or_kind_fails(layout, inner, kind, says):
    with pytest.raises(prim.LayoutError, match=says):
        prim.guard_ring(layout, layout.create_cell("ring"), inner, kind)


def test_a_ring_too_narrow_for_contacts_fails(layout):
    with pytest.raises(prim.LayoutError, match="Cnt.a"):
        prim.guard_ring(layout, layout.create_cell("ring"), db.DBox(0, 0, 1, 1), "p", ring_width_um=0.25)


@pytest.mark.parametrize("kind, ng, sources, drains", [("n", 1, 1, 1), ("n", 2, 2, 1), ("n", 3, 2, 2),
                                                       ("p", 1, 1, 1), ("p", 2, 2, 1), ("p", 3, 2, 2)])
def test_mos_terminals(layout, kind, ng, sources, drains):
    cell, pins = prim.mos(layout, kind, 2.0 * ng, 0.5, ng)
    assert (len(pins["s"]), len(pins["d"]), len(pins["g"])) == (sources, drains, 1)
    strips = sorted(pins["s"] + pins["d"], key=lambda box: box.left)
    assert [box in pins["s"] for box in strips] == [at % 2 == 0 for at in range(ng + 1)]
    assert checks.metal_pieces(cell, pdk.GATPOLY).count() == 1  # the bar joins every finger
    gate = pins["g"][0]
    assert all(gate.bottom - strip.top >= pdk.METAL1_SPACE_UM - 1e-9 for strip in strips)
    assert cell.child_cells() == 1
    device = layout.cell(next(cell.each_child_cell()))
    assert device.basic_name() == {"n": "nmosHV", "p": "pmosHV"}[kind]
    assert checks.metal_pieces(cell, pdk.NWELL).is_empty() == (kind == "n")


def test_mos_strips_meet_the_metal1_area(layout):
    _, pins = prim.mos(layout, "n", 0.3, 0.45, 1)
    assert all(box.area() >= pdk.METAL1_AREA_UM2 - 1e-9 for box in pins["s"] + pins["d"] + pins["g"])


@pytest.mark.parametrize("kind, w_um, l_um, ng, says", [("n", 0.25, 0.45, 1, "minimum finger width"),
                                                        ("n", 1.0, 0.45, 4, "minimum finger width"),
                                                        ("n", 1.0, 0.40, 1, "Gat.a3"),
                                                        ("p", 1.0, 0.35, 1, "Gat.a4"),
                                                        ("n", 1.0, 0.45, 0, "ng"),
                                                        ("n", 1.0, 0.45, 1.5, "ng"),
                                                        ("n", 1.001, 0.45, 1, "grid"),
                                                        ("x", 1.0, 0.45, 1, "kind")])
def test_mos_refuses_what_the_kit_cannot_draw(layout, kind, w_um, l_um, ng, says):
    with pytest.raises(prim.LayoutError, match=says):
        prim.mos(layout, kind, w_um, l_um, ng)


def test_hbt_pins(layout):
    _, pins = prim.hbt(layout, 2)
    assert pins["c"][0].bottom > pins["e"][0].top > pins["e"][0].bottom > pins["b"][0].top
    with pytest.raises(prim.LayoutError, match="nx"):
        prim.hbt(layout, 0)


def test_hbt_pair_sits_in_one_closed_ring(layout):
    cell, pins = hbt_layout.hbt_pair(layout, 1, 2)
    devices = [inst for inst in cell.each_inst()]
    npn = [layout.cell(next(layout.cell(inst.cell_index).each_child_cell())) for inst in devices]
    assert [device.basic_name() for device in npn] == ["npn13G2", "npn13G2"]
    boxes = [inst.dbbox() for inst in devices]
    assert boxes[0].right + pdk.PSD_SPACE_UM == pytest.approx(boxes[1].left)
    both = boxes[0] + boxes[1]
    assert checks.ring_is_closed(pins["ring"], both)
    assert checks.ring_is_closed(checks.metal_pieces(cell, pdk.ACTIV), both)
    assert checks.labels_on(cell, pins["ring"]) == ["VSS"]
    for name in ("a.c", "a.b", "a.e", "b.c", "b.b", "b.e"):
        assert len(pins[name]) == 1 and both.contains(pins[name][0].center())
    assert pins["a.e"][0].right < pins["b.e"][0].left


@pytest.mark.parametrize("kind", ["n", "p"])
def test_hbt_pair_has_its_collector_cascode_beside_it(layout, kind):
    cascode, _ = prim.mos(layout, kind, 40, 0.5, 4)
    cell, pins = hbt_layout.hbt_pair(layout, 1, None, cascode=(cascode, kind))
    npn = [inst.dbbox() for inst in cell.each_inst() if inst.cell_index != cascode.cell_index()]
    placed = cascode.dbbox().transformed(pins["cascode"])
    assert len(npn) == 1 and placed.left > npn[0].right
    assert checks.ring_is_closed(pins["ring"], npn[0])
    if kind == "n":
        assert checks.ring_is_closed(pins["ring"], placed)
        assert "cascode.ring" not in pins
    else:
        assert not checks.ring_is_closed(pins["ring"], placed)
        assert checks.ring_is_closed(pins["cascode.ring"], placed)
        assert checks.labels_on(cell, pins["cascode.ring"]) == ["VDD"]


@pytest.mark.parametrize("cascode", [(None, "n"), ("cell", "x"), ("cell",)])
def test_hbt_pair_refuses_a_bad_cascode(layout, cascode):
    cascode = tuple(prim.mos(layout, "n", 4, 0.5, 2)[0] if part == "cell" else part for part in cascode)
    with pytest.raises(prim.LayoutError, match="cascode must be"):
        hbt_layout.hbt_pair(layout, 1, 1, cascode=cascode)


def test_via_stack(layout):
    cell = layout.create_cell("vias")
    drawn = prim.via_stack(layout, cell, db.DBox(0, 0, 2, 2), "Metal1", "Metal4")
    assert list(drawn) == ["Metal1", "Metal2", "Metal3", "Metal4"]
    for via in (pdk.VIA1, pdk.VIA2, pdk.VIA3):
        squares = list(checks.metal_pieces(cell, via).each())
        assert len(squares) > 9
        assert all(s.bbox().width() == s.bbox().height() == round(pdk.VIA_UM / pdk.DBU_UM) for s in squares)
    small = prim.via_stack(layout, cell, db.DBox(5, 0, 5.16, 0.16), "Metal1", "Metal2")
    assert small["Metal2"].area() >= pdk.METALN_AREA_UM2 - 1e-9
    for box, low, high, says in [(db.DBox(), "Metal1", "Metal2", "empty"), (None, "Metal1", "Metal2", "empty"),
                                 (db.DBox(0, 0, 1, 1), "Metal3", "Metal2", "below"),
                                 (db.DBox(0, 0, 1, 1), "Metal1", "Metal9", "layers")]:
        with pytest.raises(prim.LayoutError, match=says):
            prim.via_stack(layout, cell, box, low, high)


def test_samples_write_their_gds(tmp_path):
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    try:
        import primitive_samples
    finally:
        sys.path.pop(0)
    written = primitive_samples.write(tmp_path)
    assert {path.stem for path in written} == set(primitive_samples.SAMPLES)
    for path in written:
        top = db.Layout()
        top.read(str(path))
        assert top.top_cell().name == path.stem


def test_samples_are_clean_in_the_kits_deck(tmp_path):
    """All samples side by side in one layout, run once through the kit's main and maximal decks."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    try:
        import primitive_samples
    finally:
        sys.path.pop(0)
    layout = pdk.new_layout()
    top = layout.create_cell("samples")
    x = 0.0
    for make in primitive_samples.SAMPLES.values():
        cell, _ = make(layout)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0
    path = tmp_path / "samples.gds"
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)

    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH: the kit's deck can't run"
    decks = pdk.kit_root() / "libs.tech/klayout/tech/drc"
    for deck in (decks / "ihp-sg13g2.drc", decks / "rule_decks/sg13g2_maximal.drc"):
        report = tmp_path / f"{deck.stem}.lyrdb"
        run = subprocess.run([klayout, "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}",
                              "-rd", f"log={tmp_path / 'drc.log'}", "-rd", "threads=1"],
                             cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        root = ElementTree.parse(report).getroot()
        assert len(list(root.iter("category"))) > 10, f"no rules in the report of {deck.name}"
        items = [item.find("category").text for item in root.iter("item")]
        assert items == [], f"{deck.name}: {len(items)} DRC items: {sorted(set(items))}"


def test_primitives_run_inside_klayout(tmp_path):
    """`klayout -zz -r` with KLAYOUT_PATH at the kit, where SG13_dev is registered before the script runs."""
    script = tmp_path / "inside.py"
    script.write_text(f"import sys\nsys.path.insert(0, {str(ROOT)!r})\n"
                      "from arraysizer.layout import pdk, primitives as prim\n"
                      "cell, pins = prim.mos(pdk.new_layout(), 'p', 4, 0.4, 2)\n"
                      "print('pins', len(pins['s']), len(pins['d']), len(pins['g']))\n")
    env = dict(os.environ, KLAYOUT_PATH=str(pdk.kit_root() / "libs.tech/klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "pins 2 1 1" in run.stdout
