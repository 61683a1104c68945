#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import klayout.db as db  # noqa: E402

from arraysizer.layout import checks, pdk  # noqa: E402

# LAYERS MISSING FROM PDK
METAL5 = (67, 0)  # Metal5 drawing, the kit's layer map
TOPMETAL2 = (134, 0)  # TopMetal2 drawing, the kit's layer map
IND = (27, 0)  # IND drawing: the kit's layer properties and DRC layer list; the map has no IND


# RULES
@dataclass(frozen=True)
class Rule:
    name: str  # the kit's rule name
    space_um: float  # min. space beside a wide line
    width_um: float  # a line wider than this is wide
    run_um: float  # over a parallel run longer than this
    not_within: tuple | None = None  # no line counts as wide inside this layer


M1_E = Rule("M1.e", pdk.METAL1_WIDE_SPACE_UM, 0.3, 1.0)
M1_F = Rule("M1.f", 0.6, 10.0, 10.0)
MN_E = Rule("Mn.e", 0.24, 0.39, 1.0)
MN_F = Rule("Mn.f", 0.6, 10.0, 10.0)
TM2_BR = Rule("TM2.bR", 5.0, 5.0, 50.0, not_within=IND)  # a recommended rule; note 1: not checked within IND

LAYERS = (
    ("Metal1", pdk.METAL1, (M1_E, M1_F)),
    ("Metal2", pdk.METAL2, (MN_E, MN_F)),
    ("Metal3", pdk.METAL3, (MN_E, MN_F)),
    ("Metal4", pdk.METAL4, (MN_E, MN_F)),
    ("Metal5", METAL5, (MN_E, MN_F)),
    ("TopMetal2", TOPMETAL2, (TM2_BR,)),
)


class CannotCheck(RuntimeError):
    """The layout can't be checked: a missing or unreadable file, no top cell, nothing to check."""


# READING
def read_top(path, top_name=None):
    path = Path(path)
    if not path.exists():
        raise CannotCheck(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = (str(error).strip().splitlines() or ["no reason given"])[0]
        raise CannotCheck(f"{path} is no readable layout: {reason}") from None

    if abs(layout.dbu - pdk.DBU_UM) > 1e-9:
        raise CannotCheck(f"{path} has a database unit of {layout.dbu} um, the kit's is {pdk.DBU_UM} um")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotCheck(f"{path} has no cell {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CannotCheck(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotCheck(f"{path} has {len(tops)} top cells ({names}): name one with --top")
    return layout, tops[0]


# CHECKING
def _dbu(value_um):
    return round(value_um / pdk.DBU_UM)


def wide_parts(cell, metal, rule):
    """The parts of metal wider than the rule's width, opened by half that width as in the kit's deck.

    A line of exactly the width shrinks to nothing and does not come back: "wider than", as the rule says.
    """
    lines = metal - checks.metal_pieces(cell, rule.not_within) if rule.not_within else metal
    half = _dbu(rule.width_um) // 2
    return lines.sized(-half).sized(half)


def rule_violations(cell, metal, rule):
    """Edge pairs (in dbu) closer than the rule's space between metal and a facing wide part, over a long run.

    Measure without shielding. With it, as in the kit's deck, the metal edge that lies on a wide part's own edge
    shields that part, and two wide lines facing each other go unflagged.
    """
    space = _dbu(rule.space_um)
    past_run = _dbu(rule.run_um) + 1
    wide = wide_parts(cell, metal, rule)
    close = metal.separation_check(wide, space, metrics=db.Metrics.Projection, min_projection=past_run,
                                   shielded=False)

    # one pair per gap
    found = {}
    for pair in close.each():
        found.setdefault(tuple(sorted((str(pair.first), str(pair.second)))), pair)
    return sorted(found.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom, str(pair)))


def violation_line(name, layer, rule, pair):
    run_um = min(pair.first.length(), pair.second.length()) * pdk.DBU_UM
    return (f"{name} {layer[0]}/{layer[1]} {rule.name}: space {pair.distance() * pdk.DBU_UM:.3f} um "
            f"< {rule.space_um} um beside a line wider than {rule.width_um} um, run {run_um:.3f} um "
            f"> {rule.run_um} um, edges {pair.to_dtype(pdk.DBU_UM)}")


def check(cell):
    lines = []
    pieces = {}
    for name, layer, rules in LAYERS:
        metal = checks.metal_pieces(cell, layer)
        pieces[name] = metal.count()
        if metal.is_empty():
            continue
        for rule in rules:
            lines += [violation_line(name, layer, rule, pair) for pair in rule_violations(cell, metal, rule)]
    return lines, pieces


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="wide_spacing.py")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_top(args.layout, args.top)  # a cell dies with its layout: keep both
        lines, pieces = check(cell)
        if not any(pieces.values()):
            checked = ", ".join(f"{name} ({layer[0]}/{layer[1]})" for name, layer, _ in LAYERS)
            raise CannotCheck(f"cell {cell.name} of {args.layout} has no shapes on any checked layer: {checked}")
    except CannotCheck as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if lines:
        return 1

    counts = ", ".join(f"{name} {count}" for name, count in pieces.items())
    rules = " ".join(dict.fromkeys(rule.name for _, _, layer_rules in LAYERS for rule in layer_rules))
    print(f"wide_spacing: {cell.name} in {args.layout} clean on {rules}; merged pieces checked: {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
