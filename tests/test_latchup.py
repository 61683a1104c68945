import json
import math
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from arraysizer.layout import pdk, primitives as prim
from rule_cases import check_rule, run_rule, write_boxes
from rules import latchup as rule

STEP_UM = pdk.GRID_UM
REACH_UM = pdk.LATCHUP_TIE_REACH_UM
TIE = (0.0, 0.0, 1.0, 1.0)  # the tie's Activ


# LAYOUTS
def _tie(box=TIE, cont=True):
    """P+ Activ in pSD (pSD.c1 over it), with a Cont under Metal1 at its centre."""
    left, bottom, right, top = box
    shapes = [(pdk.ACTIV, box), (pdk.PSD, (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03))]
    x, y = (left + right) / 2, (bottom + top) / 2
    if cont:
        shapes += [(pdk.CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
                   (pdk.METAL1, (x - 0.13, y - 0.13, x + 0.13, y + 0.13))]
    return shapes


def _write(path, shapes, top="TOP", dbu=pdk.DBU_UM):
    return write_boxes(path, shapes, top, dbu)


def _run(path, *args):
    return run_rule("latchup", path, *args)


def _check(path, capsys, *args):
    return check_rule(rule, path, capsys, *args)


def _reach(line):
    return float(line.split(" reaches ")[1].split()[0])


# KIT'S NUMBERS
def test_the_limit_is_the_kits():
    kit = json.loads(pdk.kit_rule_file().read_text())["drc_rules"]
    assert rule.REACH_UM == pdk.LATCHUP_TIE_REACH_UM == pytest.approx(kit["LU_b"])

    properties = (pdk.kit_root() / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    for name, layer in (("nSD.block", rule.NSD_BLOCK), ("PWell.block", rule.PWELL_BLOCK)):
        found = re.search(rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)</source>", properties)
        assert found and (int(found[1]), int(found[2])) == layer, name


# EACH LIMIT FROM BOTH SIDES
@pytest.mark.parametrize("steps, flagged", [(-1, False), (1, True)], ids=["5 nm under", "5 nm over"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_the_far_edge_of_nplus_at_the_limit(tmp_path, capsys, axis, steps, flagged):
    far_um = TIE[2] + REACH_UM + steps * STEP_UM
    nplus = (TIE[2] + 10.0, 0.0, far_um, 1.0)
    if axis == "y":
        nplus = (nplus[1], nplus[0], nplus[3], nplus[2])
    path = _write(tmp_path / "edge.gds", _tie() + [(pdk.ACTIV, nplus)])

    code, lines, _ = _check(path, capsys)

    if not flagged:
        assert code == 0 and len(lines) == 1 and " clean on LU.b at 20 um" in lines[0], lines
        return
    assert code == 1 and len(lines) == 1, lines
    strip = (TIE[2] + REACH_UM, 0, far_um, 1) if axis == "x" else (0, TIE[2] + REACH_UM, 1, far_um)
    assert lines[0].startswith(f"N+ Activ {db.DBox(*nplus)} LU.b: its part {db.DBox(*strip)} reaches "), lines[0]
    assert _reach(lines[0]) == pytest.approx(REACH_UM + STEP_UM, abs=1e-9), lines[0]


@pytest.mark.parametrize("diagonal_um, flagged", [(19.99, False), (20.01, True)])
def test_corners_grow_round(tmp_path, capsys, diagonal_um, flagged):
    corner = TIE[2] + round(diagonal_um / math.sqrt(2) / STEP_UM) * STEP_UM
    path = _write(tmp_path / "corner.gds", _tie() + [(pdk.ACTIV, (corner - 1.0, corner - 1.0, corner, corner))])

    code, lines, _ = _check(path, capsys)

    assert code == (1 if flagged else 0), lines
    if flagged:
        assert _reach(lines[0]) == pytest.approx(math.hypot(corner - TIE[2], corner - TIE[2]), abs=0.004)


# WHAT COUNTS
def test_pplus_activ_without_cont_is_no_tie(tmp_path, capsys):
    path = _write(tmp_path / "bare.gds", _tie(cont=False) + [(pdk.ACTIV, (2, 0, 3, 1))])
    code, lines, _ = _check(path, capsys)
    assert code == 1 and lines == ["N+ Activ (2,0;3,1) LU.b: no substrate tie in the layout"], lines


def test_a_tie_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = _tie() + [(pdk.NWELL, (-1, -1, 2, 2)), (pdk.ACTIV, (3, 0, 4, 1))]
    code, lines, _ = _check(_write(tmp_path / "nwell.gds", shapes), capsys)
    assert code == 1 and lines == ["N+ Activ (3,0;4,1) LU.b: no substrate tie in the layout"], lines


@pytest.mark.parametrize("cover", [pdk.NWELL, rule.NSD_BLOCK, rule.PWELL_BLOCK])
def test_activ_under_nwell_nsd_block_or_pwell_block_is_no_nplus(tmp_path, capsys, cover):
    shapes = _tie() + [(pdk.ACTIV, (2, 0, 3, 1)), (pdk.ACTIV, (30, 0, 31, 1)), (cover, (29, -1, 32, 2))]
    code, lines, _ = _check(_write(tmp_path / "covered.gds", shapes), capsys)
    assert code == 0 and lines[0].endswith("N+ Activ pieces checked: 1, substrate ties: 1"), lines


def test_nmos_in_a_guard_ring_passes(tmp_path, capsys):
    layout = pdk.new_layout()
    top = layout.create_cell("TOP")
    device, _ = prim.mos(layout, "n", 10.0, 0.45, 4)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    prim.guard_ring(layout, top, device.dbbox(), "p", net="VSS")
    layout.write(str(tmp_path / "ring.gds"))
    code, lines, _ = _check(tmp_path / "ring.gds", capsys)
    assert code == 0 and lines[0].endswith("N+ Activ pieces checked: 1, substrate ties: 1"), lines


# A CHECK THAT CAN'T RUN
def test_a_layout_with_no_npluscannot_check(tmp_path, cannot_check):
    shapes = _tie() + [(pdk.ACTIV, (3, 0, 4, 1)), (pdk.NWELL, (2, -1, 5, 2))]
    cannot_check(_run(_write(tmp_path / "ties.gds", shapes)), "no N+ Activ in PWell",
           "Activ (1/0) outside pSD (14/0), nSD block (7/21), NWell (31/0), PWell block (46/21)")


def test_another_database_unitcannot_check(tmp_path, cannot_check):
    path = _write(tmp_path / "dbu.gds", _tie() + [(pdk.ACTIV, (2, 0, 3, 1))], dbu=0.0005)
    cannot_check(_run(path), "database unit")


def test_a_clean_layout_passes_with_one_line(tmp_path):
    run = _run(_write(tmp_path / "clean.gds", _tie() + [(pdk.ACTIV, (2, 0, 3, 1))]))
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert run.stdout.count("\n") == 1 and "TOP" in run.stdout and "clean on LU.b" in run.stdout


# KIT'S DECK AS A SECOND OPINION
def test_the_kits_deck_flags_the_planted_violation_too(tmp_path):
    # Flat, so that the kit's report gives polygons in the top cell's coordinates.
    layout = pdk.new_layout()
    top = layout.create_cell("TOP")
    near, _ = prim.mos(layout, "n", 1.0, 0.45, 1)
    far, _ = prim.mos(layout, "n", 1.0, 0.45, 1)
    lone, _ = prim.hbt(layout, 1)
    top.insert(db.DCellInstArray(near.cell_index(), db.DTrans()))
    prim.guard_ring(layout, top, near.dbbox(), "p", net="VSS")
    top.insert(db.DCellInstArray(far.cell_index(), db.DTrans(40.0, 0.0)))
    top.shapes(pdk.layer(layout, pdk.ACTIV)).insert(db.DBox(0.0, 3.0, 0.3, 33.0))  # one end near the ring
    top.insert(db.DCellInstArray(lone.cell_index(), db.DTrans(0.0, 70.0)))  # its frame has no Cont
    top.flatten(True)
    path = tmp_path / "planted.gds"
    layout.write(str(path))

    run = _run(path)
    assert run.returncode == 1, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" LU.b")[0] for line in lines] == [
        "N+ Activ (40,0;41.13,1)", "N+ Activ (0,3;0.3,33)", "N+ Activ (-0.925,70.98;0.925,71.28)"], lines

    # the kit's main deck, every table it runs by default
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH: the kit's deck can't run"
    deck = pdk.kit_root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    report = tmp_path / "planted.lyrdb"
    kit = subprocess.run([klayout, "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}",
                          "-rd", f"log={tmp_path / 'planted.log'}", "-rd", "threads=1"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert kit.returncode == 0, kit.stdout[-2000:] + kit.stderr[-2000:]
    assert "completed in" in kit.stdout, kit.stdout[-2000:]
    assert report.is_file(), f"the kit's deck wrote no report {report}"

    # The kit passes the strip, one end of which touches its grown ties, and the lone npn13G2, whose
    # frame of P+ Activ it counts as a tie.
    database = ElementTree.parse(report).getroot()
    assert "LU.b" in [name.text.strip("'") for name in database.iterfind("categories/category/name")]
    flagged = {}
    for item in database.iterfind("items/item"):
        values = [value.text for value in item.iterfind("values/value")]
        flagged.setdefault(item.findtext("category").strip("'"), []).extend(values)
    assert list(flagged) == ["LU.b"], flagged
    polygons = [db.DPolygon.from_s(value.removeprefix("polygon: ")).bbox() for value in flagged["LU.b"]]
    assert [f"N+ Activ {box}" for box in polygons] == [line.split(" LU.b")[0] for line in lines[:1]]
