import math

import klayout.db as db

from arraysizer.layout import pdk

# Coordinates are um; pins are klayout.db.DBox in the returned cell's own coordinates.
MOS_PCELLS = {"n": ("nmosHV", "sg13_hv_nmos", pdk.NMOSHV_L_MIN_UM), "p": ("pmosHV", "sg13_hv_pmos", pdk.PMOSHV_L_MIN_UM)}
MOS_FINGER_W_MIN_UM = pdk.CONT_UM + 2 * pdk.CONT_ACTIV_ENC_UM  # Cnt.a + 2 Cnt.c = 0.30 um, the PCells' Wmin
MOS_NG_MAX = 100  # the kit's techParams nmosHV_maxNG and pmosHV_maxNG
NPN_NX_MAX = 10  # npn13G2's parameter range of Nx
GATE_BAR_H_UM = pdk.CONT_UM + 2 * pdk.CONT_GATPOLY_ENC_UM  # Cnt.a + 2 Cnt.d = 0.30 um
RING_W_MIN_UM = pdk.CONT_UM + 2 * pdk.CONT_ACTIV_ENC_UM  # Cnt.a + 2 Cnt.c = 0.30 um
RING_W_UM = 0.36  # Cnt.a 0.16 um with 0.10 um of Activ and Metal1 on each side
# Ring Activ to the box that it encloses: pSD.b 0.31 + pSD.c1 0.03 from a PCell's pSD (npn13G2), which also
# keeps TGO.b 0.27 from a MOS PCell's ThickGateOx edge.
RING_GAP_UM = pdk.PSD_SPACE_UM + pdk.PSD_PACTIV_PWELL_ENC_UM
VIA_ENC_UM = pdk.VIA_METAL_ENDCAP_UM  # V1.c1 and Vn.c1 on all four sides


class LayoutError(ValueError):
    """An input that no DRC-clean primitive can be drawn from."""


def _dbu(x_um):
    return int(round(x_um / pdk.DBU_UM))


def _grid_dbu():
    return _dbu(pdk.GRID_UM)


def _on_grid(x_um):
    step = _grid_dbu()
    return abs(x_um / pdk.DBU_UM - _dbu(x_um)) < 1e-6 and _dbu(x_um) % step == 0


def _up(x_dbu):
    step = _grid_dbu()
    return -(-x_dbu // step) * step


def _down(x_dbu):
    step = _grid_dbu()
    return x_dbu // step * step


def _um(box):
    return box.to_dtype(pdk.DBU_UM)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name} must be a number, not {value!r}")
    return float(value)


def _count(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{name} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise LayoutError(f"{name} = {value} is outside {low}..{high}")
    return value


def _si(x_um):
    return f"{round(x_um, 4):g}u"


def _row(low, high, size, space):
    """Lower edges (dbu) of the most squares of size that fit in [low, high] at a pitch of size + space, centred."""
    pitch = size + space
    if high - low < size:
        return []
    n = (high - low - size) // pitch + 1
    start = low + _down((high - low - size - (n - 1) * pitch) // 2)
    return [start + i * pitch for i in range(n)]


def _boxes(cell, layer_datatype):
    """The bounding boxes (dbu) of the merged pieces of one layer in cell and below it."""
    index = cell.layout().find_layer(*layer_datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return [polygon.bbox() for polygon in region.merged().each()]


def kit_cell(layout, pcell, params):
    """A variant of the kit's PCell pcell in SG13_dev, parameters as the kit wants them (strings with units)."""
    pdk.load_library()
    cell = layout.create_cell(pcell, pdk.LIBRARY, params)
    if cell is None:
        raise LayoutError(f"the kit's library {pdk.LIBRARY} made no {pcell}")
    return cell


def label(cell, metal, text, x_um, y_um):
    """A net label: text on the metal's label purpose (Metal1 8/25 ... Metal4 50/25, the kit's NAME .../PIN)."""
    if metal not in pdk.LABELS:
        raise LayoutError(f"no label layer for {metal!r}; one of {', '.join(pdk.LABELS)}")
    if not text:
        raise LayoutError("a label needs a net name")
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, pdk.LABELS[metal])).insert(db.DText(text, db.DTrans(x_um, y_um)))


def mos(layout, kind, w_um, l_um, ng):
    """A kit nmosHV (kind 'n', sg13_hv_nmos) or pmosHV (kind 'p', sg13_hv_pmos) with its gates joined.

    w_um is the total width (w/ng for each finger, on the 5 nm grid, at least Cnt.a + 2 Cnt.c = 0.30 um).
    l_um is at least Gat.a3 0.45 um (nmosHV) or Gat.a4 0.40 um (pmosHV).
    Above the Activ a GatPoly bar joins all fingers where their Gat.c end caps end; its Cont row keeps
    Cnt.d 0.07 um inside the bar and Cnt.e 0.14 um from Activ, and its Metal1 keeps M1.c1 0.05 um over
    the Cont and M1.b 0.18 um from the source and drain strips. A strip below M1.d 0.09 um2 (a finger under
    0.565 um) is lengthened downwards. pmosHV keeps the PCell's NWell; the body tie is a guard ring's.
    Returns (cell, pins): pins 's', 'd', 'g' are lists of Metal1 DBox. The source/drain strips alternate
    S D S D ... from the left, starting with S; 'g' is the gate bar's Metal1.
    """
    if kind not in MOS_PCELLS:
        raise LayoutError(f"kind must be 'n' (nmosHV) or 'p' (pmosHV), not {kind!r}")
    pcell, _model, l_min_um = MOS_PCELLS[kind]
    w_um, l_um = _number(w_um, "w_um"), _number(l_um, "l_um")
    ng = _count(ng, "ng", 1, MOS_NG_MAX)
    finger_um = w_um / ng
    if finger_um < MOS_FINGER_W_MIN_UM - 1e-9:
        raise LayoutError(f"{pcell}: w/ng = {finger_um:g} um is below the minimum finger width "
                          f"{MOS_FINGER_W_MIN_UM:g} um (Cnt.a + 2 Cnt.c)")
    if not _on_grid(finger_um):
        raise LayoutError(f"{pcell}: w/ng = {finger_um:g} um is not on the {pdk.GRID_UM:g} um grid")
    if l_um < l_min_um - 1e-9:
        raise LayoutError(f"{pcell}: l = {l_um:g} um is below {l_min_um:g} um "
                          f"({'Gat.a3' if kind == 'n' else 'Gat.a4'})")
    if not _on_grid(l_um):
        raise LayoutError(f"{pcell}: l = {l_um:g} um is not on the {pdk.GRID_UM:g} um grid")
    device = kit_cell(layout, pcell, {"w": _si(w_um), "l": _si(l_um), "ng": ng})
    cell = layout.create_cell(f"{pcell}_w{_si(w_um)}_l{_si(l_um)}_ng{ng}".replace(".", "p"))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    strips = sorted(_boxes(device, pdk.METAL1), key=lambda box: box.left)
    gates = sorted(_boxes(device, pdk.GATPOLY), key=lambda box: box.left)
    activ = db.Region(device.begin_shapes_rec(layout.find_layer(*pdk.ACTIV))).bbox()
    if len(strips) != ng + 1 or len(gates) != ng:
        raise LayoutError(f"{pcell} w={w_um:g} l={l_um:g} ng={ng}: the PCell drew {len(strips)} Metal1 strips and "
                          f"{len(gates)} gates, not {ng + 1} and {ng}")

    area_min = pdk.METAL1_AREA_UM2 / pdk.DBU_UM ** 2
    for at, strip in enumerate(strips):
        if strip.width() * strip.height() < area_min:  # a narrow finger's strip is below M1.d: lengthen it down
            strip = db.Box(strip.left, strip.top - _up(math.ceil(area_min / strip.width())), strip.right, strip.top)
            cell.shapes(pdk.layer(layout, pdk.METAL1)).insert(strip)
            strips[at] = strip

    bar = db.Box(gates[0].left, max(gate.top for gate in gates), gates[-1].right,
                 max(gate.top for gate in gates) + _dbu(GATE_BAR_H_UM))
    cont, cont_enc = _dbu(pdk.CONT_UM), _dbu(pdk.CONT_GATPOLY_ENC_UM)
    y0 = bar.bottom + cont_enc
    if y0 - activ.top < _dbu(pdk.CONT_GATPOLY_ACTIV_SPACE_UM):
        raise LayoutError(f"{pcell}: the gate contacts would lie closer than Cnt.e to Activ")
    xs = _row(bar.left + cont_enc, bar.right - cont_enc, cont, _dbu(pdk.CONT_SPACE_UM))
    if not xs:
        raise LayoutError(f"{pcell}: no gate contact fits on l = {l_um:g} um")
    endcap = _dbu(pdk.METAL1_CONT_ENDCAP_UM)
    metal = db.Box(xs[0] - endcap, y0 - endcap, xs[-1] + cont + endcap, y0 + cont + endcap)
    if metal.width() * metal.height() < area_min:
        grow = _up(math.ceil(area_min / metal.height()) - metal.width())
        metal = db.Box(metal.left - _up(grow // 2), metal.bottom, metal.right + _up(grow // 2), metal.top)
    if metal.bottom - max(strip.top for strip in strips) < _dbu(pdk.METAL1_SPACE_UM):
        raise LayoutError(f"{pcell}: the gate Metal1 would lie closer than M1.b to the source and drain strips")
    cell.shapes(pdk.layer(layout, pdk.GATPOLY)).insert(bar)
    for x in xs:
        cell.shapes(pdk.layer(layout, pdk.CONT)).insert(db.Box(x, y0, x + cont, y0 + cont))
    cell.shapes(pdk.layer(layout, pdk.METAL1)).insert(metal)

    pins = {"s": [_um(box) for box in strips[0::2]], "d": [_um(box) for box in strips[1::2]], "g": [_um(metal)]}
    return cell, pins


def hbt(layout, nx):
    """The kit's npn13G2 with nx emitters (Nx), in a cell of its own at the PCell's origin.

    Returns (cell, pins): 'c' the Metal1 strip above the emitters, 'b' the Metal1 strip below them,
    'e' the Metal2 over the emitters, each a list of one DBox. The cell's extent is the PCell's pSD.
    """
    nx = _count(nx, "nx", 1, NPN_NX_MAX)
    device = kit_cell(layout, "npn13G2", {"Nx": nx})
    cell = layout.create_cell(f"npn13G2_nx{nx}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    strips = sorted(_boxes(device, (8, 2)), key=lambda box: box.center().y)  # Metal1.pin: the B and C strips
    emitter = _boxes(device, pdk.METAL2)
    if len(strips) != 2 or len(emitter) != 1:
        raise LayoutError(f"npn13G2 Nx={nx}: the PCell drew {len(strips)} Metal1 pins and {len(emitter)} Metal2 "
                          "shapes, not 2 and 1")
    texts, text_layer = {}, layout.find_layer(63, 0)  # TEXT.drawing
    for shape in device.shapes(text_layer).each() if text_layer is not None else []:
        if shape.is_text():
            texts[shape.text_string] = shape.text.trans.disp
    base, collector = strips
    if "C" in texts and not collector.contains(texts["C"]) or "B" in texts and not base.contains(texts["B"]):
        raise LayoutError(f"npn13G2 Nx={nx}: the PCell's C and B texts are not on the strips above and below")
    return cell, {"c": [_um(collector)], "b": [_um(base)], "e": [_um(emitter[0])]}


def guard_ring(layout, cell, inner_box, kind, ring_width_um=RING_W_UM, gap_um=RING_GAP_UM, net=None):
    """A closed tie ring drawn into cell around inner_box (a DBox in um); its Activ starts gap_um outside the box.

    kind 'p': substrate tie for VSS: Activ, pSD over it by pSD.c1 0.03 um (so Cnt.g2 0.09 um), Cont, Metal1.
    kind 'n': NWell tie for VDD: Activ without pSD (N+Activ), Cont, Metal1, in an NWell that covers the
    ring by NW.e 0.24 um and all of its inside (for a pmosHV group; NW.c1 is the PCell's own NWell).
    Cont squares (Cnt.a 0.16 um) at Cnt.b 0.18 um spacing run along all four sides, Cnt.c 0.07 um or more
    inside the Activ. ring_width_um is at least Cnt.a + 2 Cnt.c = 0.30 um. net, if given, labels the ring's
    Metal1 (8/25) at the middle of its lower side.
    Returns the ring's Metal1 as four DBox: lower, upper, left, right (the corners in lower and upper).
    """
    if inner_box is None or not isinstance(inner_box, db.DBox):
        raise LayoutError(f"guard_ring needs inner_box as a klayout.db.DBox in um, not {inner_box!r}")
    if inner_box.empty() or inner_box.width() <= 0 or inner_box.height() <= 0:
        raise LayoutError(f"guard_ring: inner_box {inner_box} is empty")
    if kind not in ("p", "n"):
        raise LayoutError(f"guard_ring: kind must be 'p' (substrate, VSS) or 'n' (NWell, VDD), not {kind!r}")
    if cell is None:
        raise LayoutError("guard_ring needs a cell to draw into")
    ring_width_um, gap_um = _number(ring_width_um, "ring_width_um"), _number(gap_um, "gap_um")
    if ring_width_um < RING_W_MIN_UM - 1e-9 or not _on_grid(ring_width_um):
        raise LayoutError(f"guard_ring: ring_width_um = {ring_width_um:g} um; it must be at least "
                          f"{RING_W_MIN_UM:g} um (Cnt.a + 2 Cnt.c) and on the {pdk.GRID_UM:g} um grid")
    if gap_um < 0:
        raise LayoutError(f"guard_ring: gap_um = {gap_um:g} um is negative")
    box = inner_box.to_itype(pdk.DBU_UM)
    gap = _dbu(gap_um)
    inner = db.Box(_down(box.left - gap), _down(box.bottom - gap), _up(box.right + gap), _up(box.top + gap))
    width = _dbu(ring_width_um)
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)

    cont, space = _dbu(pdk.CONT_UM), _dbu(pdk.CONT_SPACE_UM)
    offset = _down((width - cont) // 2)
    squares = []
    for y in (outer.bottom + offset, inner.top + offset):
        squares += [db.Box(x, y, x + cont, y + cont) for x in _row(outer.left + offset, outer.right - offset, cont, space)]
    low, high = outer.bottom + offset + cont + space, inner.top + offset - space
    for x in (outer.left + offset, inner.right + offset):
        squares += [db.Box(x, y, x + cont, y + cont) for y in _row(low, high, cont, space)]

    shapes = lambda layer_datatype: cell.shapes(pdk.layer(layout, layer_datatype))  # noqa: E731
    shapes(pdk.ACTIV).insert(ring)
    shapes(pdk.METAL1).insert(ring)
    for square in squares:
        shapes(pdk.CONT).insert(square)
    if kind == "p":
        enc = _dbu(pdk.PSD_PACTIV_PWELL_ENC_UM)
        shapes(pdk.PSD).insert(db.Region(outer.enlarged(enc, enc)) - db.Region(inner.enlarged(-enc, -enc)))
    else:
        enc = _dbu(pdk.NWELL_TIE_ENC_UM)
        shapes(pdk.NWELL).insert(outer.enlarged(enc, enc))
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    sides = [_um(side) for side in sides]
    if net:
        label(cell, "Metal1", net, sides[0].center().x, sides[0].center().y)
    return sides


def via_stack(layout, cell, box, from_layer, to_layer, joined=()):
    """Vias from from_layer up to to_layer ('Metal1' .. 'Metal4') over box (a DBox in um), drawn into cell.

    Each via is V1.a/Vn.a 0.19 um square at V1.b/Vn.b 0.22 um spacing; past 3 x 3 (V1.b1_nr) the rows keep
    V1.b1/Vn.b1 0.29 um. Every metal encloses its vias by V1.c1/Vn.c1 0.05 um on all sides. A box too small
    for one via is grown about its centre to 0.29 um; a metal below M1.d 0.09 um2 or Mn.d 0.144 um2 is
    lengthened, except the metals named in joined, which the caller joins to a larger shape.
    Returns {metal name: DBox} of the metal rectangles drawn.
    """
    names = list(pdk.METALS)
    if from_layer not in names or to_layer not in names:
        raise LayoutError(f"via_stack: layers must be among {', '.join(names)}, not {from_layer!r} and {to_layer!r}")
    if names.index(from_layer) >= names.index(to_layer):
        raise LayoutError(f"via_stack: {from_layer} must lie below {to_layer}")
    if box is None or not isinstance(box, db.DBox) or box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"via_stack: box {box!r} is empty or no klayout.db.DBox")
    if cell is None:
        raise LayoutError("via_stack needs a cell to draw into")
    via, enc = _dbu(pdk.VIA_UM), _dbu(VIA_ENC_UM)
    space, array_space = _dbu(pdk.VIA_SPACE_UM), _dbu(pdk.VIA_ARRAY_SPACE_UM)
    area = box.to_itype(pdk.DBU_UM)
    area = db.Box(_down(area.left), _down(area.bottom), _up(area.right), _up(area.top))
    least = via + 2 * enc
    if area.width() < least:
        grow = _up((least - area.width() + 1) // 2)
        area = db.Box(area.left - grow, area.bottom, area.right + grow, area.top)
    if area.height() < least:
        grow = _up((least - area.height() + 1) // 2)
        area = db.Box(area.left, area.bottom - grow, area.right, area.top + grow)
    xs = _row(area.left + enc, area.right - enc, via, space)
    ys = _row(area.bottom + enc, area.top - enc, via, space)
    if len(xs) > pdk.VIA_ARRAY_MIN_N and len(ys) > pdk.VIA_ARRAY_MIN_N:
        ys = _row(area.bottom + enc, area.top - enc, via, array_space)
    stack = names[names.index(from_layer):names.index(to_layer) + 1]
    drawn = {}
    for at, metal in enumerate(stack):
        least_area = (pdk.METAL1_AREA_UM2 if metal == "Metal1" else pdk.METALN_AREA_UM2) / pdk.DBU_UM ** 2
        rect = area
        if rect.width() * rect.height() < least_area and metal not in joined:
            if rect.width() >= rect.height():
                grow = _up(math.ceil((least_area / rect.height() - rect.width()) / 2))
                rect = db.Box(rect.left - grow, rect.bottom, rect.right + grow, rect.top)
            else:
                grow = _up(math.ceil((least_area / rect.width() - rect.height()) / 2))
                rect = db.Box(rect.left, rect.bottom - grow, rect.right, rect.top + grow)
        cell.shapes(pdk.layer(layout, pdk.METALS[metal])).insert(rect)
        drawn[metal] = _um(rect)
        if at < len(stack) - 1:
            vias = cell.shapes(pdk.layer(layout, pdk.VIAS_ABOVE[metal]))
            for x in xs:
                for y in ys:
                    vias.insert(db.Box(x, y, x + via, y + via))
    return drawn
