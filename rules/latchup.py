#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import klayout.db as db  # noqa: E402

from arraysizer.layout import checks, pdk  # noqa: E402
from rules.wide_spacing import CannotCheck, read_top  # noqa: E402

# LAYERS MISSING FROM PDK
NSD_BLOCK = (7, 21)  # nSD block, the kit's layer properties
PWELL_BLOCK = (46, 21)  # PWell block, the kit's layer properties

RULE = "LU.b"
REACH_UM = pdk.LATCHUP_TIE_REACH_UM
CIRCLE_SIDES = 256  # short of the circle by at most 1.5 nm at 20 um, and 1.4 nm more from rounding inwards


# LAYERS
def flat(cell, layer_datatype):
    return checks.metal_pieces(cell, layer_datatype)


def nplus_and_ties(cell):
    """N+ Activ in PWell (the kit's nact_fet) and the substrate ties (P+ Activ in PWell with a Cont)."""
    activ = flat(cell, pdk.ACTIV)
    psd = flat(cell, pdk.PSD)
    pwell_out = flat(cell, pdk.NWELL) + flat(cell, PWELL_BLOCK)
    nplus = (activ - psd - flat(cell, NSD_BLOCK) - pwell_out).merged()
    ties = ((activ & psd) - pwell_out).merged().interacting(flat(cell, pdk.CONT))
    return nplus, ties


# REACH
def _circle(radius):
    """A polygon of CIRCLE_SIDES with its corners on the circle, rounded towards the centre.

    Corners at 0, 90, 180 and 270 degrees: a straight edge grows by exactly the radius.
    """
    points = []
    for at in range(CIRCLE_SIDES):
        angle = 2 * math.pi * at / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    """region grown by radius (dbu): the Minkowski sum with _circle, so that corners grow round."""
    return region.minkowski_sum(_circle(radius)).merged()


def farthest(part, ties, lower):
    """The distance (dbu, to 1 dbu) from ties of the point of part farthest from them, found by halving.

    lower is a radius (dbu) that leaves some of part bare.
    """
    span = part.bbox() + ties.bbox()
    upper = math.ceil(math.hypot(span.width(), span.height()))
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if (part - grown(ties, middle)).is_empty():
            upper = middle
        else:
            lower = middle
    return upper


# CHECKING
def check(cell):
    reach = round(REACH_UM / pdk.DBU_UM)
    nplus, ties = nplus_and_ties(cell)
    if ties.is_empty():
        lines = [f"N+ Activ {piece.bbox().to_dtype(pdk.DBU_UM)} {RULE}: no substrate tie in the layout"
                 for piece in nplus.each()]
        return lines, nplus.count(), 0

    bare = nplus - grown(ties, reach)
    lines = []
    for piece in nplus.overlapping(bare).each():
        part = bare & db.Region(piece)
        distance_um = farthest(part, ties, reach) * pdk.DBU_UM
        lines.append(f"N+ Activ {piece.bbox().to_dtype(pdk.DBU_UM)} {RULE}: its part "
                     f"{part.bbox().to_dtype(pdk.DBU_UM)} reaches {distance_um:.3f} um from the nearest "
                     f"substrate tie, over {REACH_UM:g} um")
    return lines, nplus.count(), ties.count()


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="latchup.py")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_top(args.layout, args.top)  # a cell dies with its layout: keep both
        lines, pieces, ties = check(cell)
        if not pieces:
            covers = ", ".join(f"{name} ({layer[0]}/{layer[1]})" for name, layer in
                               (("pSD", pdk.PSD), ("nSD block", NSD_BLOCK), ("NWell", pdk.NWELL),
                                ("PWell block", PWELL_BLOCK)))
            raise CannotCheck(f"cell {cell.name} of {args.layout} has no N+ Activ in PWell: no Activ "
                              f"({pdk.ACTIV[0]}/{pdk.ACTIV[1]}) outside {covers}")
    except CannotCheck as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if lines:
        return 1

    print(f"latchup: {cell.name} in {args.layout} clean on {RULE} at {REACH_UM:g} um; N+ Activ pieces checked: "
          f"{pieces}, substrate ties: {ties}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
