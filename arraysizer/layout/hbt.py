import klayout.db as db

from arraysizer.layout import pdk
from arraysizer.layout.primitives import RING_GAP_UM, RING_W_UM, LayoutError, _number, _on_grid, guard_ring, hbt

CASCODE_GAP_UM = 0.90  # npn13G2 pSD to a cascode's box (npnG2.d 1.21 um from TRANS), and box to box (TGO.e 0.86)
RING_PAIR_GAP_UM = 1.00  # p ring to n ring: NW.e 0.24 um and NW.d 0.31 um


def hbt_group(layout, nxs, cascodes=(), gap_um=pdk.PSD_SPACE_UM, ring_width_um=RING_W_UM, ring_gap_um=RING_GAP_UM,
              net="VSS"):
    """npn13G2 side by side, the first at the left, in one substrate guard ring (guard_ring kind 'p'), with
    their collector cascodes beside them.

    nxs: the emitter count of each npn13G2. The PCells' pSD edges lie gap_um apart (pSD.b 0.31 um; 0 abuts
    them). cascodes: (cell, kind) of drawn MOS, right of the npn13G2; the nmos ('n') CASCODE_GAP_UM beyond
    their pSD and inside the ring, the pmos ('p') in one NWell ring of their own RING_PAIR_GAP_UM beyond it.
    Returns (cell, pins): 'k.c', 'k.b', 'k.e' for the k-th npn13G2 as in hbt(), 'ring', the ring's Metal1
    boxes, 'cascode.k' the DTrans that places the k-th cascode, and with a pmos 'cascode.ring'.
    """
    gap_um = _number(gap_um, "gap_um")
    if not (gap_um == 0 or gap_um >= pdk.PSD_SPACE_UM - 1e-9) or not _on_grid(gap_um):
        raise LayoutError(f"gap_um = {gap_um:g} um: the pSD edges must abut (0) or keep pSD.b "
                          f"{pdk.PSD_SPACE_UM:g} um, on the {pdk.GRID_UM:g} um grid")
    if not nxs:
        raise LayoutError("an HBT group needs at least one npn13G2")
    for cascode in cascodes:
        if cascode is None or len(cascode) != 2 or cascode[1] not in ("n", "p") or cascode[0] is None:
            raise LayoutError(f"cascode must be (cell, 'n' or 'p'), not {cascode!r}")
    parts = [hbt(layout, nx) for nx in nxs]
    tag = "_".join(str(nx) for nx in nxs) + "".join("_" + c.name for c, _ in cascodes)
    cell = layout.create_cell(f"npn13G2_group_{tag}")
    pins, inner, x = {}, db.DBox(), None
    for k, (device, found) in enumerate(parts):
        box = device.dbbox()
        dx = 0 if x is None else x + gap_um - box.left
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(dx, 0)))
        for terminal in ("c", "b", "e"):
            pins[f"{k}.{terminal}"] = [b.moved(dx, 0) for b in found[terminal]]
        inner += box.moved(dx, 0)
        x = box.right + dx
    centre = inner.center().y

    def place(k, device, left):
        box = device.dbbox()
        trans = db.DTrans(_snap_um(left - box.left), _snap_um(centre - box.center().y))
        cell.insert(db.DCellInstArray(device.cell_index(), trans))
        pins[f"cascode.{k}"] = trans
        return box.transformed(trans)

    left = inner.right + CASCODE_GAP_UM
    for k, (device, kind) in enumerate(cascodes):
        if kind == "n":
            placed = place(k, device, left)
            inner += placed
            left = placed.right + CASCODE_GAP_UM
    left = inner.right + ring_gap_um + ring_width_um + RING_PAIR_GAP_UM + ring_width_um + ring_gap_um
    wells = db.DBox()
    for k, (device, kind) in enumerate(cascodes):
        if kind == "p":
            placed = place(k, device, left)
            wells += placed
            left = placed.right + CASCODE_GAP_UM
    if not wells.empty():
        pins["cascode.ring"] = guard_ring(layout, cell, wells, "n", ring_width_um=ring_width_um, gap_um=ring_gap_um,
                                          net="VDD")
    pins["ring"] = guard_ring(layout, cell, inner, "p", ring_width_um=ring_width_um, gap_um=ring_gap_um, net=net)
    return cell, pins


def hbt_pair(layout, nx_a, nx_b=None, gap_um=pdk.PSD_SPACE_UM, ring_width_um=RING_W_UM, ring_gap_um=RING_GAP_UM,
             net="VSS", cascode=None):
    """Two npn13G2 (one with nx_b None) as hbt_group draws them, with one collector cascode (cell, kind).

    Returns (cell, pins): 'a.c', 'a.b', 'a.e', 'b.c', 'b.b', 'b.e', 'ring', and with a cascode 'cascode' (its
    DTrans) and for a pmos 'cascode.ring'.
    """
    nxs = [nx_a] + ([nx_b] if nx_b is not None else [])
    cascodes = [cascode] if cascode is not None else []
    cell, found = hbt_group(layout, nxs, cascodes, gap_um, ring_width_um, ring_gap_um, net)
    names = {"0": "a", "1": "b", "cascode.0": "cascode"}
    pins = {}
    for key, value in found.items():
        head, _, terminal = key.partition(".")
        if key in names:
            pins[names[key]] = value
        elif head in names and terminal in ("c", "b", "e"):
            pins[f"{names[head]}.{terminal}"] = value
        else:
            pins[key] = value
    return cell, pins


def _snap_um(x_um):
    return round(x_um / pdk.GRID_UM) * pdk.GRID_UM
