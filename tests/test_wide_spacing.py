import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from arraysizer.layout import pdk
from rule_cases import check_rule, run_rule, write_boxes
from rules import wide_spacing as rule

STEP_UM = pdk.GRID_UM
TOPMETAL2_W_UM = 2.0  # TM2.a: min. TopMetal2 width

# rule, layer, the neighbour's width
RULE_CASES = [
    (rule.M1_E, "Metal1", pdk.METAL1, pdk.METAL1_W_UM),
    (rule.M1_F, "Metal1", pdk.METAL1, pdk.METAL1_W_UM),
    (rule.MN_E, "Metal2", pdk.METAL2, pdk.METALN_W_UM),
    (rule.MN_E, "Metal3", pdk.METAL3, pdk.METALN_W_UM),
    (rule.MN_E, "Metal4", pdk.METAL4, pdk.METALN_W_UM),
    (rule.MN_E, "Metal5", rule.METAL5, pdk.METALN_W_UM),
    (rule.MN_F, "Metal2", pdk.METAL2, pdk.METALN_W_UM),
    (rule.MN_F, "Metal5", rule.METAL5, pdk.METALN_W_UM),
    (rule.TM2_BR, "TopMetal2", rule.TOPMETAL2, TOPMETAL2_W_UM),
]

# name, space, width and run as steps from the rule's limits, flagged
EDGES = [
    ("space 5 nm under", -1, 1, 1, True),
    ("space at the limit", 0, 1, 1, False),
    ("width at the threshold", -1, 0, 1, False),
    ("width 5 nm over", -1, 1, 1, True),
    ("run at the threshold", -1, 1, 0, False),
    ("run 5 nm past", -1, 1, 1, True),
]


# LAYOUTS
def _write(path, shapes, top="TOP", dbu=pdk.DBU_UM):
    return write_boxes(path, shapes, top, dbu)


def _pair(layer, wide_um, space_um, run_um, neighbour_um):
    """A wide line and a narrow neighbour beside it over run_um; the wide line runs 1 um further at each end."""
    wide = (0.0, -1.0, wide_um, run_um + 1.0)
    neighbour = (wide_um + space_um, 0.0, wide_um + space_um + neighbour_um, run_um)
    return [(layer, wide), (layer, neighbour)]


def _run(path, *args):
    return run_rule("wide_spacing", path, *args)


def _edges(line):
    pair = db.DEdgePair.from_s(line.split(" edges ")[1])
    return {str(pair.first), str(pair.second)}


def _check(path, capsys, *args):
    return check_rule(rule, path, capsys, *args)


# KIT'S NUMBERS
def test_rule_values_are_the_kits():
    kit = json.loads(pdk.kit_rule_file().read_text())["drc_rules"]
    for checked in (rule.M1_E, rule.M1_F, rule.MN_E, rule.MN_F, rule.TM2_BR):
        key = checked.name.replace(".", "_")
        assert (kit[key], kit[f"{key}_w"], kit[f"{key}_cr"]) == pytest.approx(
            (checked.space_um, checked.width_um, checked.run_um)), checked.name


def test_layers_are_the_kits():
    technology = pdk.kit_root() / "libs.tech/klayout/tech"
    drawn = {}
    for row in (technology / "sg13g2.map").read_text().splitlines():
        fields = row.split()
        if len(fields) == 4 and fields[1].startswith("NET,"):
            drawn[fields[0]] = (int(fields[2]), int(fields[3]))
    for name, layer, _ in rule.LAYERS:
        assert drawn[name] == layer, name

    properties = (technology / "sg13g2.lyp").read_text()
    found = re.search(r"<name>IND\.drawing</name>\s*<source>(\d+)/(\d+)</source>", properties)
    assert found and (int(found[1]), int(found[2])) == rule.IND


# EACH LIMIT FROM BOTH SIDES
@pytest.mark.parametrize("checked, name, layer, neighbour_um", RULE_CASES,
                         ids=[f"{case[0].name}-{case[1]}" for case in RULE_CASES])
@pytest.mark.parametrize("edge, space_steps, width_steps, run_steps, flagged", EDGES,
                         ids=[case[0] for case in EDGES])
def test_each_limit_from_both_sides(tmp_path, capsys, checked, name, layer, neighbour_um,
                                    edge, space_steps, width_steps, run_steps, flagged):
    space_um = checked.space_um + space_steps * STEP_UM
    wide_um = checked.width_um + width_steps * STEP_UM
    run_um = checked.run_um + run_steps * STEP_UM
    path = _write(tmp_path / "case.gds", _pair(layer, wide_um, space_um, run_um, neighbour_um))

    code, lines, _ = _check(path, capsys)

    if not flagged:
        assert code == 0 and len(lines) == 1 and " clean " in lines[0], lines
        return
    assert code == 1 and len(lines) == 1, lines
    assert lines[0].startswith(f"{name} {layer[0]}/{layer[1]} {checked.name}: space {space_um:.3f} um"), lines[0]
    assert f"run {run_um:.3f} um" in lines[0], lines[0]
    right = round(wide_um, 3)
    left = round(wide_um + space_um, 3)
    assert _edges(lines[0]) == {f"({right:g},{run_um:g};{right:g},0)", f"({left:g},0;{left:g},{run_um:g})"}


# WIDE PARTS
def test_two_wide_lines_facing_each_other_are_flagged_once(tmp_path, capsys):
    path = _write(tmp_path / "wide.gds", [(pdk.METAL2, (0, 0, 0.5, 5)), (pdk.METAL2, (0.72, 0, 1.22, 5))])

    code, lines, _ = _check(path, capsys)

    assert code == 1 and len(lines) == 1, lines
    assert lines[0].startswith("Metal2 10/0 Mn.e: space 0.220 um")
    assert _edges(lines[0]) == {"(0.5,5;0.5,0)", "(0.72,0;0.72,5)"}


@pytest.mark.parametrize("stretch_um, flagged", [(1.0, False), (1.005, True)])
def test_the_run_is_taken_along_the_wide_part_only(tmp_path, capsys, stretch_um, flagged):
    line = (pdk.METAL2, (0.3, 0, 0.5, 5))
    stretch = (pdk.METAL2, (0.0, 2.0, 0.5, 2.0 + stretch_um))
    neighbour = (pdk.METAL2, (0.72, 0, 0.92, 5))
    path = _write(tmp_path / "stretch.gds", [line, stretch, neighbour])

    code, lines, _ = _check(path, capsys)

    assert code == (1 if flagged else 0), lines
    if flagged:
        assert len(lines) == 1 and f"run {stretch_um:.3f} um" in lines[0], lines


def test_a_wide_topmetal2_line_within_ind_is_not_wide(tmp_path, capsys):
    shapes = _pair(rule.TOPMETAL2, 6.0, 4.0, 60.0, TOPMETAL2_W_UM)
    path = _write(tmp_path / "open.gds", shapes)
    assert _check(path, capsys)[0] == 1

    path = _write(tmp_path / "ind.gds", shapes + [(rule.IND, (-1, -2, 7, 62))])
    code, lines, _ = _check(path, capsys)
    assert code == 0, lines


# A CHECK THAT CAN'T RUN
def test_a_missing_or_unnamed_top_cellcannot_check(tmp_path, cannot_check):
    path = _write(tmp_path / "one.gds", _pair(pdk.METAL2, 0.5, 0.3, 5, 0.2))
    cannot_check(_run(path, "--top", "OTHER"), "no cell OTHER")

    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("SECOND").shapes(layout.layer(*pdk.METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    cannot_check(_run(tmp_path / "two.gds"), "2 top cells", "SECOND, TOP", "--top")
    assert _run(tmp_path / "two.gds", "--top", "SECOND").returncode == 0


def test_no_shape_on_any_checked_layercannot_check(tmp_path, cannot_check):
    path = _write(tmp_path / "activ.gds", [(pdk.ACTIV, (0, 0, 1, 1)), (pdk.METAL1_LABEL, (0, 0, 1, 1))])
    cannot_check(_run(path), "no shapes on any checked layer",
           "Metal1 (8/0), Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5 (67/0), TopMetal2 (134/0)")


def test_another_database_unitcannot_check(tmp_path, cannot_check):
    path = _write(tmp_path / "dbu.gds", _pair(pdk.METAL2, 0.5, 0.3, 5, 0.2), dbu=0.0005)
    cannot_check(_run(path), "database unit")


def test_a_clean_layout_passes_with_one_line(tmp_path):
    run = _run(_write(tmp_path / "clean.gds", _pair(pdk.METAL2, 0.5, 0.24, 5, 0.2)))
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert run.stdout.count("\n") == 1 and "TOP" in run.stdout and "clean on M1.e M1.f Mn.e Mn.f TM2.bR" in run.stdout


# KIT'S DECK AS A SECOND OPINION
def test_the_kits_deck_flags_the_planted_violation_too(tmp_path):
    # Lines of one length: the kit's deck measures euclidian, and its edge pairs then end where the rule's do.
    path = _write(tmp_path / "planted.gds", [(pdk.METAL2, (0, 0, 0.5, 5)), (pdk.METAL2, (0.72, 0, 0.92, 5))])
    run = _run(path)
    assert run.returncode == 1, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("Metal2 10/0 Mn.e: space 0.220 um"), lines

    # the kit's main deck, every table it runs by default
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH: the kit's deck can't run"
    deck = pdk.kit_root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    report = tmp_path / "planted.lyrdb"
    kit = subprocess.run([klayout, "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}",
                          "-rd", f"log={tmp_path / 'planted.log'}", "-rd", f"threads={len(os.sched_getaffinity(0))}"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert kit.returncode == 0, kit.stdout[-2000:] + kit.stderr[-2000:]
    assert "completed in" in kit.stdout, kit.stdout[-2000:]
    assert report.is_file(), f"the kit's deck wrote no report {report}"

    database = ElementTree.parse(report).getroot()
    assert "M2.e" in [name.text for name in database.iterfind("categories/category/name")]
    flagged = {}
    for item in database.iterfind("items/item"):
        values = [value.text for value in item.iterfind("values/value")]
        flagged.setdefault(item.findtext("category").strip("'"), []).extend(values)
    assert list(flagged) == ["M2.e"], flagged
    assert [_edges(" edges " + value.removeprefix("edge-pair: ")) for value in flagged["M2.e"]] == [_edges(lines[0])]
