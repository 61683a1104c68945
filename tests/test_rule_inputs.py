import klayout.db as db
import pytest

from arraysizer.layout import pdk
from rule_cases import run_rule

RULES = ["wide_spacing", "guard_rings", "latchup"]


def _run(rule, path):
    return run_rule(rule, path)


@pytest.mark.parametrize("rule", RULES)
def test_a_missing_file_fails(tmp_path, rule, cannot_check):
    cannot_check(_run(rule, tmp_path / "none.gds"), "none.gds", "no such file")


@pytest.mark.parametrize("rule", RULES)
def test_a_garbled_or_cut_file_fails(tmp_path, rule, cannot_check):
    (tmp_path / "text.gds").write_text("no stream at all\n")
    cannot_check(_run(rule, tmp_path / "text.gds"), "text.gds", "no readable layout")

    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    cell = layout.create_cell("TOP")
    for k in range(20):
        cell.shapes(layout.layer(*pdk.METAL1)).insert(db.DBox(k, 0, k + 0.5, 5))
    layout.write(str(tmp_path / "whole.gds"))
    whole = (tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    cannot_check(_run(rule, tmp_path / "cut.gds"), "cut.gds", "no readable layout")


@pytest.mark.parametrize("rule", RULES)
def test_a_layout_with_no_top_cell_fails(tmp_path, rule, cannot_check):
    db.Layout().write(str(tmp_path / "empty.gds"))
    cannot_check(_run(rule, tmp_path / "empty.gds"), "no top cell")
