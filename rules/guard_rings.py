#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import klayout.db as db  # noqa: E402

from arraysizer.layout import checks, pdk  # noqa: E402
from rules.wide_spacing import CannotCheck, read_top  # noqa: E402

# LAYERS MISSING FROM PDK
TRANS = (26, 0)  # TRANS drawing, the kit's layer properties: the marker of npn13G2, npn13G2L and npn13G2V

# The stack from Metal1 up, with the via above each metal: the kit's layer map.
STACK = (
    ("Metal1", pdk.METAL1, pdk.METAL1_LABEL, pdk.VIA1),
    ("Metal2", pdk.METAL2, pdk.METAL2_LABEL, pdk.VIA2),
    ("Metal3", pdk.METAL3, pdk.METAL3_LABEL, pdk.VIA3),
    ("Metal4", pdk.METAL4, pdk.METAL4_LABEL, (66, 0)),
    ("Metal5", (67, 0), (67, 25), (125, 0)),
    ("TopMetal1", (126, 0), (126, 25), (133, 0)),
    ("TopMetal2", (134, 0), (134, 25), None),
)
GROUND = "VSS"


# LAYERS
def flat(cell, layer_datatype):
    return checks.metal_pieces(cell, layer_datatype)


def flat_texts(cell, layer_datatype):
    index = cell.layout().find_layer(*layer_datatype)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


class Conductors:
    """The flattened metals, vias and labels of one cell.

    We trace nets with Region connectivity on the flat layout, not with LayoutToNetlist: a flood fill from
    the ring's Metal1 through the vias, so that a label in any cell of the hierarchy names the net it lies on.
    """

    def __init__(self, cell):
        self.metals = [flat(cell, metal) for _, metal, _, _ in STACK]
        self.vias = [flat(cell, via) for _, _, _, via in STACK[:-1]]
        self.labels = [flat_texts(cell, label) for _, _, label, _ in STACK]

    def net(self, seed):
        """The pieces of each metal connected to the Metal1 pieces that seed touches."""
        net = [self.metals[0].interacting(seed)] + [db.Region() for _ in self.metals[1:]]
        counts = None
        while counts != [part.count() for part in net]:
            counts = [part.count() for part in net]
            for at, via in enumerate(self.vias):
                net[at + 1] = self.metals[at + 1].interacting(via.interacting(net[at]) + net[at + 1])
                net[at] = self.metals[at].interacting(via.interacting(net[at + 1]) + net[at])
        return net

    def names(self, seed):
        found = set()
        for labels, part in zip(self.labels, self.net(seed)):
            found.update(text.string for text in labels.interacting(part).each())
        return found


# DEVICES AND RINGS
def devices(cell):
    """Each HBT as (TRANS box, extent): the extent is the bounding box of the pSD frame that touches TRANS."""
    psd = flat(cell, pdk.PSD)
    found = []
    for marker in flat(cell, TRANS).each():
        marker = db.Region(marker)
        extent = (psd.interacting(marker).hulls() + marker).bbox()
        found.append((marker.bbox(), extent))
    return sorted(found, key=lambda device: (device[0].left, device[0].bottom))


def contacted_pplus(cell):
    """The merged pieces of p+ Activ (Activ in pSD, outside NWell) with a Cont under Metal1, and those Conts."""
    pplus = ((flat(cell, pdk.ACTIV) & flat(cell, pdk.PSD)) - flat(cell, pdk.NWELL)).merged()
    contacts = flat(cell, pdk.CONT).interacting(flat(cell, pdk.METAL1)) & pplus
    return pplus.interacting(contacts), contacts


def check(cell):
    conductors = Conductors(cell)
    pieces, contacts = contacted_pplus(cell)
    names = {}
    lines = []
    rings = set()
    found = devices(cell)
    for marker, extent in found:
        where = f"HBT at TRANS {marker.to_dtype(pdk.DBU_UM)}, pSD frame {extent.to_dtype(pdk.DBU_UM)}"
        around = [piece for piece in pieces.each() if extent.inside(piece.bbox())]
        closed = [piece for piece in around if checks.ring_is_closed(db.Region(piece), extent)]
        for piece in closed:
            if piece not in names:
                names[piece] = conductors.names(contacts & db.Region(piece))
        tied = [piece for piece in closed if GROUND in names[piece]]

        if tied:
            rings.update(tied)
        elif closed:
            ring = closed[0]
            carried = ", ".join(sorted(names[ring])) or "no label"
            lines.append(f"{where}: ring not tied to {GROUND}; the ring {ring.bbox().to_dtype(pdk.DBU_UM)} "
                         f"carries {carried}")
        elif around:
            lines.append(f"{where}: ring open; the contacted p+ Activ {around[0].bbox().to_dtype(pdk.DBU_UM)} "
                         "around it has no hole that holds the frame")
        else:
            lines.append(f"{where}: no ring; no contacted p+ Activ lies around the frame")
    return lines, len(found), len(rings)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_rings.py")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_top(args.layout, args.top)  # a cell dies with its layout: keep both
        if flat(cell, TRANS).is_empty():
            raise CannotCheck(f"cell {cell.name} of {args.layout} has no HBT: no shape on TRANS "
                              f"({TRANS[0]}/{TRANS[1]})")
        lines, hbts, rings = check(cell)
    except CannotCheck as error:
        print(f"guard_rings: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if lines:
        return 1

    print(f"guard_rings: {cell.name} in {args.layout} clean; HBTs checked: {hbts}, closed p+ rings tied to "
          f"{GROUND}: {rings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
