from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from arraysizer.layout import pdk
from arraysizer.layout.footprint import Footprint
from arraysizer.layout.primitives import LayoutError, kit_cell, _count, _dbu, _down, _number, _on_grid, _si, _um

# LAYERS MISSING FROM PDK
MIM = (36, 0)  # MIM drawing, the kit's layer properties (sg13g2.lyp); the map has no MIM
VMIM = (129, 0)  # Vmim drawing, likewise
METAL5 = (67, 0)  # Metal5 drawing, the kit's layer map: the bottom plate
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)  # the top plate
METAL5_LABEL = (67, 25)  # the map's NAME Metal5/PIN
TOPMETAL1_LABEL = (126, 25)  # and NAME TopMetal1/PIN

# RULES: "SG13G2 Layout Rules" 6.11 MIM, 5.17 Metal(n), 5.21 TopVia1, 5.22 TopMetal1
MIM_W_MIN_UM = 1.14  # MIM.a: min. MIM width
METAL5_MIM_ENC_UM = 0.60  # MIM.c: min. Metal5 enclosure of MIM
TOPMETAL1_MIM_SPACE_UM = 0.60  # MIM.e: min. TopMetal1 space to MIM
MIM_AREA_MAX_UM2 = 5625.0  # MIM.g: max. MIM area per MIM device
MIM_CHIP_AREA_MAX_UM2 = 174800.0  # MIM.gR: max. recommended total MIM area per chip
METALN_WIDE_SPACE_UM = 0.60  # Mn.f: min. space beside a line wider than 10 um over a parallel run above 10 um
TOPVIA1_UM = 0.42  # TV1.a: min. and max. TopVia1 width
TOPVIA1_METAL5_ENC_UM = 0.10  # TV1.c: min. Metal5 enclosure of TopVia1
TOPVIA1_TOPMETAL1_ENC_UM = 0.42  # TV1.d: min. TopMetal1 enclosure of TopVia1
TOPMETAL1_W_UM = 1.64  # TM1.a: min. TopMetal1 width
TOPMETAL1_SPACE_UM = 1.64  # TM1.b: min. TopMetal1 space or notch
CMIM_W_MIN_UM = max(MIM_W_MIN_UM, TOPMETAL1_W_UM)  # a dummy's top plate is one unit wide
# MIM.c on both sides and Mn.f between the array's and the dummies' bottom plates; every unit keeps it, so
# that an inner unit sees the same neighbours as an outer one.
UNIT_SPACE_UM = 2 * METAL5_MIM_ENC_UM + METALN_WIDE_SPACE_UM

# CAPACITANCE: the kit's cap_cmim model, cmim_core CJ = cap_carea and CJSW (capacitors_mod.lib, cornerCAP.lib)
CMIM_AREA_FF_UM2 = 1.5  # cap_carea 1.5e-15 F per um2 at cap_typ
CMIM_EDGE_FF_UM = 0.04  # CJSW 40e-18 F per um of perimeter
CAP_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # cap_carea at cap_bcs and cap_wcs; CJSW is fixed


@dataclass(frozen=True)
class _Unit:
    """The kit's cmim in dbu from its MIM: Metal5 around it, and how far its TopMetal1 reaches past it."""

    metal5: int
    overhang: int  # TopMetal1 beyond the MIM edge, 0 where it lies inside


@dataclass
class _Plan:
    rows: int
    columns: int
    w: int
    l: int
    dummies: bool
    unit: _Unit
    space: int
    mims: dict  # (row, column) -> MIM box; row 0 and column 0 are dummies when dummies is set
    active: list


def cmim_capacitance_ff(units, w_um, l_um, corner="typ"):
    """units cap_cmim of w_um x l_um in parallel, as the kit's model gives them: area and perimeter terms."""
    units = _count(units, "units", 1, 10 ** 6)
    w_um, l_um = _number(w_um, "w_um"), _number(l_um, "l_um")
    if corner not in CAP_CORNERS:
        raise LayoutError(f"corner must be one of {', '.join(CAP_CORNERS)}, not {corner!r}")
    return units * (CMIM_AREA_FF_UM2 * CAP_CORNERS[corner] * w_um * l_um + CMIM_EDGE_FF_UM * 2 * (w_um + l_um))


def _unit_cell(layout, w_um, l_um):
    return kit_cell(layout, "cmim", {"w": _si(w_um), "l": _si(l_um)})


@lru_cache(maxsize=64)
def _unit_shape(w_um, l_um):
    layout = pdk.new_layout()
    unit = _unit_cell(layout, w_um, l_um)
    box = lambda layer: db.Region(unit.begin_shapes_rec(pdk.layer(layout, layer))).bbox()  # noqa: E731
    mim, metal5, top = box(MIM), box(METAL5), box(TOPMETAL1)
    if mim.empty() or mim.width() != _dbu(w_um) or mim.height() != _dbu(l_um) or mim.left or mim.bottom:
        raise LayoutError(f"cmim w={w_um:g} l={l_um:g}: the PCell drew no {w_um:g} x {l_um:g} um MIM at its origin")
    enclosure = {mim.left - metal5.left, mim.bottom - metal5.bottom, metal5.right - mim.right, metal5.top - mim.top}
    if enclosure != {_dbu(METAL5_MIM_ENC_UM)}:
        raise LayoutError(f"cmim w={w_um:g} l={l_um:g}: the PCell's Metal5 does not enclose the MIM by MIM.c")
    overhang = max(0, mim.left - top.left, mim.bottom - top.bottom, top.right - mim.right, top.top - mim.top)
    return _Unit(metal5=_dbu(METAL5_MIM_ENC_UM), overhang=overhang)


def _plan(rows, columns, w_um, l_um, dummies):
    rows, columns = _count(rows, "rows", 1, 100), _count(columns, "columns", 1, 100)
    w_um, l_um = _number(w_um, "w_um"), _number(l_um, "l_um")
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies must be True or False, not {dummies!r}")
    for value, what in ((w_um, "w"), (l_um, "l")):
        if value < CMIM_W_MIN_UM - 1e-9:
            raise LayoutError(f"cmim {what} = {value:g} um is below {CMIM_W_MIN_UM:g} um: a unit's TopMetal1 "
                              f"keeps TM1.a (the kit's MIM.a is {MIM_W_MIN_UM:g} um)")
        if not _on_grid(value):
            raise LayoutError(f"cmim {what} = {value:g} um is not on the {pdk.GRID_UM:g} um grid")
    if w_um * l_um > MIM_AREA_MAX_UM2 + 1e-9:
        raise LayoutError(f"cmim {w_um:g} x {l_um:g} um = {w_um * l_um:g} um2 passes MIM.g "
                          f"({MIM_AREA_MAX_UM2:g} um2 per device)")
    ring = 2 if dummies else 0
    total = (rows + ring) * (columns + ring) * w_um * l_um
    if total > MIM_CHIP_AREA_MAX_UM2 + 1e-9:
        raise LayoutError(f"the array's MIM, {total:g} um2 with its dummies, passes MIM.gR "
                          f"({MIM_CHIP_AREA_MAX_UM2:g} um2 for a whole chip)")
    unit = _unit_shape(w_um, l_um)
    space = _dbu(UNIT_SPACE_UM)
    if space - 2 * unit.overhang < _dbu(TOPMETAL1_SPACE_UM):
        raise LayoutError(f"cmim w={w_um:g} l={l_um:g}: the PCell's TopMetal1 reaches {unit.overhang} nm past "
                          "the MIM, too far for TM1.b between units")
    w, l = _dbu(w_um), _dbu(l_um)
    mims, active = {}, []
    first = 1 if dummies else 0
    for row in range(rows + ring):
        for column in range(columns + ring):
            x, y = column * (w + space), row * (l + space)
            mims[row, column] = db.Box(x, y, x + w, y + l)
            if first <= row < first + rows and first <= column < first + columns:
                active.append((row, column))
    return _Plan(rows, columns, w, l, dummies, unit, space, mims, active)


def _extent(boxes):
    out = db.Box()
    for box in boxes:
        out += box
    return out


def _footprint(plan):
    um2 = pdk.DBU_UM ** 2
    outer = _extent(plan.mims.values()).enlarged(plan.unit.metal5, plan.unit.metal5)
    width, height = outer.width() * pdk.DBU_UM, outer.height() * pdk.DBU_UM
    dummies = len(plan.mims) - len(plan.active)
    parts = {"capacitor_um2": len(plan.active) * plan.w * plan.l * um2,
             "dummy_units_um2": dummies * plan.w * plan.l * um2}
    parts["spacing_um2"] = width * height - sum(parts.values())
    return Footprint(width, height, parts, rows=plan.rows, columns=plan.columns)


def cmim_footprint(rows, columns, w_um, l_um, dummies=True):
    """The Footprint that cmim_array() draws for the same arguments, without drawing it."""
    return _footprint(_plan(rows, columns, w_um, l_um, dummies))


def cmim_array(layout, rows, columns, w_um, l_um, dummies=True, dummy_net="VSS"):
    """rows x columns kit cmim units of w_um x l_um in parallel, in a ring of dummy units (dummies).

    The top plates are joined by one TopMetal1 plate over the units, the bottom plates by one Metal5 plate
    under them. The dummies' TopMetal1 and Metal5 form two rings, tied by TopVia1 in the gaps of the lower
    and upper dummy rows and labelled dummy_net on TopMetal1.
    Returns (cell, pins, footprint): pins 'top' (TopMetal1) and 'bottom' (Metal5) are DBox; pins[dummy_net]
    lists the dummy ring's TopMetal1 sides (lower, upper, left, right).
    """
    if dummies and (not isinstance(dummy_net, str) or not dummy_net.strip() or dummy_net in ("top", "bottom")):
        raise LayoutError(f"dummy_net must name a net other than top and bottom, not {dummy_net!r}")
    plan = _plan(rows, columns, w_um, l_um, dummies)
    cell = layout.create_cell(f"cmim_{rows}x{columns}_w{_si(w_um)}_l{_si(l_um)}{'_dummies' if dummies else ''}"
                              .replace(".", "p"))
    unit = _unit_cell(layout, w_um, l_um)
    for box in plan.mims.values():
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(box.left, box.bottom)))

    shapes = lambda layer: cell.shapes(pdk.layer(layout, layer))  # noqa: E731
    enclosure, overhang = plan.unit.metal5, plan.unit.overhang
    inner = _extent(plan.mims[at] for at in plan.active)
    bottom = inner.enlarged(enclosure, enclosure)
    top = inner.enlarged(overhang, overhang)
    shapes(METAL5).insert(bottom)
    shapes(TOPMETAL1).insert(top)
    pins = {"top": _um(top), "bottom": _um(bottom)}
    if not dummies:
        return cell, pins, _footprint(plan)

    outer = _extent(plan.mims.values())
    gap5 = plan.space - 2 * enclosure
    ring5 = db.Region(outer.enlarged(enclosure, enclosure)) - db.Region(bottom.enlarged(gap5, gap5))
    gap_top = plan.space - 2 * overhang
    ring_outer = outer.enlarged(overhang, overhang)
    ring_inner = top.enlarged(gap_top, gap_top)
    shapes(METAL5).insert(ring5)
    shapes(TOPMETAL1).insert(db.Region(ring_outer) - db.Region(ring_inner))

    via, half = _dbu(TOPVIA1_UM), _dbu(TOPVIA1_UM) // 2
    last_row = plan.rows + 1
    for row in (0, last_row):
        for column in range(plan.columns + 1):
            left, right = plan.mims[row, column], plan.mims[row, column + 1]
            x = _down((left.right + right.left) // 2) - half
            y = _down((left.bottom + left.top) // 2) - half
            shapes(TOPVIA1).insert(db.Box(x, y, x + via, y + via))

    sides = [db.Box(ring_outer.left, ring_outer.bottom, ring_outer.right, ring_inner.bottom),
             db.Box(ring_outer.left, ring_inner.top, ring_outer.right, ring_outer.top),
             db.Box(ring_outer.left, ring_inner.bottom, ring_inner.left, ring_inner.top),
             db.Box(ring_inner.right, ring_inner.bottom, ring_outer.right, ring_inner.top)]
    pins[dummy_net] = [_um(side) for side in sides]
    centre = pins[dummy_net][0].center()
    cell.shapes(pdk.layer(layout, TOPMETAL1_LABEL)).insert(db.DText(dummy_net, db.DTrans(centre.x, centre.y)))
    return cell, pins, _footprint(plan)
