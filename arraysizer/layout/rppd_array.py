import math
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from arraysizer.layout import pdk
from arraysizer.layout.footprint import Footprint
from arraysizer.layout import rppd_chains
from arraysizer.layout.primitives import LayoutError, kit_cell, _count, _dbu, _down, _number, _on_grid, _si, _um, _up, label

POLYRES = (128, 0)  # PolyRes drawing, the rppd body; the kit's layer properties

# RULES: "SG13G2 Layout Rules" 5.8 GatPoly, 5.10 pSD, 5.12 EXTBlock, 5.13 SalBlock, 6.3 Rppd
RPPD_W_MIN_UM = 0.50  # Rppd.a: min. GatPoly width, the PCell's Wmin
RPPD_L_MIN_UM = 0.50  # Rppd.e: min. SalBlock length, the PCell's Lmin
RPPD_PSD_ENC_UM = 0.18  # Rppd.b: min. pSD enclosure of GatPoly
# Gat.b. Under 2 x Rppd.b = 0.36 um the neighbours' pSD, SalBlock and EXTBlock overlap and merge, so that
# pSD.b, Sal.b and EXTB.b do not apply between legs (the PCell's own bends keep ps = 0.18 um the same way).
LEG_SPACE_UM = pdk.GATPOLY_SPACE_UM
PAD_UM = pdk.VIA_UM + 2 * pdk.VIA_METAL_ENDCAP_UM  # 0.29 um: Via1 with V1.c1 on all sides; stubs and tracks
TRACK_PITCH_UM = PAD_UM + pdk.METALN_SPACE_UM  # Mn.b between Metal2 tracks
CHANNEL_MIN_UM = pdk.PSD_SPACE_UM + 2 * RPPD_PSD_ENC_UM  # pSD.b between the heads' pSD across a channel

PATTERNS = ("ABBA", "ABAB")
DUMMY_ROW_L_UM = 2.0  # body of a dummy row's legs
LEGS_MAX = 64  # bounds the search for the squarest box


@dataclass(frozen=True)
class _Leg:
    """The kit's rppd in dbu, from its body (PolyRes) edges: bbox overhang, head length and head Metal1."""

    side: int  # bbox beyond the body's long sides (SalBlock, EXTBlock)
    head: int  # bbox beyond the body's ends (pSD, EXTBlock)
    metal_inset: int  # head Metal1 inside the body's long sides
    metal_near: int  # head Metal1 from the body's end, near edge
    metal_far: int  # and far edge


@dataclass
class _Plan:
    names: tuple
    legs: int
    w: int
    l: int
    dummy_l: int
    pattern: str
    columns: int
    rows: int
    shape: _Leg
    arrangement: list
    channels: list  # channel j lies under active row j; channel rows lies above the last
    tracks: list = field(default_factory=list)  # per channel, {id(link): track}
    channel_h: int = 0
    column_x: list = field(default_factory=list)  # body left edge, dummy columns included
    row_y: list = field(default_factory=list)  # body bottom edge, dummy rows included
    box: db.Box = None
    two_stubs: bool = False


# KIT DEVICE

def _leg_cell(layout, w_um, l_um):
    return kit_cell(layout, "rppd", {"w": _si(w_um), "l": _si(l_um)})


@lru_cache(maxsize=64)
def _leg_shape(w_um, l_um):
    layout = pdk.new_layout()
    leg = _leg_cell(layout, w_um, l_um)
    body = db.Region(leg.begin_shapes_rec(pdk.layer(layout, POLYRES))).bbox()
    metals = sorted((polygon.bbox() for polygon in db.Region(leg.begin_shapes_rec(
        pdk.layer(layout, pdk.METAL1))).merged().each()), key=lambda box: box.bottom)
    box = leg.bbox()
    if body.empty() or len(metals) != 2 or body.width() != _dbu(w_um) or body.height() != _dbu(l_um):
        raise LayoutError(f"rppd w={w_um:g} l={l_um:g}: the PCell drew no {w_um:g} x {l_um:g} um body "
                          "between two Metal1 heads")
    low, high = metals
    shape = _Leg(side=body.left - box.left, head=body.bottom - box.bottom, metal_inset=low.left - body.left,
                 metal_near=body.bottom - low.top, metal_far=body.bottom - low.bottom)
    mirrored = _Leg(side=box.right - body.right, head=box.top - body.top, metal_inset=body.right - high.right,
                    metal_near=high.bottom - body.top, metal_far=high.top - body.top)
    if shape != mirrored:
        raise LayoutError(f"rppd w={w_um:g} l={l_um:g}: the PCell's heads differ at its two ends")
    return shape


# PLAN

def _validate(resistors, legs, w_um, l_um, pattern, columns, dummy_l_um):
    if isinstance(resistors, (str, bytes)) or not hasattr(resistors, "__iter__"):
        raise LayoutError(f"resistors must be a list of names, not {resistors!r}")
    names = tuple(resistors)
    if len(names) < 2:
        raise LayoutError(f"an rppd array holds two or more resistors, not {len(names)}")
    for name in names:
        if not isinstance(name, str) or not name or "." in name or name != name.strip():
            raise LayoutError(f"a resistor name must be a plain word, not {name!r}")
    if len(set(names)) != len(names):
        raise LayoutError(f"resistor names repeat: {', '.join(names)}")
    legs = _count(legs, "legs", 1, LEGS_MAX)
    w_um, l_um = _number(w_um, "w_um"), _number(l_um, "l_um")
    if w_um < RPPD_W_MIN_UM - 1e-9:
        raise LayoutError(f"rppd w = {w_um:g} um is below the kit's minimum {RPPD_W_MIN_UM:g} um (Rppd.a)")
    if l_um < RPPD_L_MIN_UM - 1e-9:
        raise LayoutError(f"rppd l = {l_um:g} um is below the kit's minimum {RPPD_L_MIN_UM:g} um (Rppd.e)")
    for value, what in ((w_um, "w"), (l_um, "l")):
        if not _on_grid(value):
            raise LayoutError(f"rppd {what} = {value:g} um is not on the {pdk.GRID_UM:g} um grid")
    if pattern not in PATTERNS:
        raise LayoutError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    if columns is not None:
        columns = _count(columns, "columns", len(names), len(names) * legs)
        if columns % len(names) or legs % (columns // len(names)):
            raise LayoutError(f"columns = {columns}: each row must hold the same number of legs of every "
                              f"resistor, so columns is {len(names)} x a divisor of legs = {legs}")
    if dummy_l_um is None:
        dummy_l_um = min(DUMMY_ROW_L_UM, l_um)
    dummy_l_um = _number(dummy_l_um, "dummy_l_um")
    if dummy_l_um < RPPD_L_MIN_UM - 1e-9 or not _on_grid(dummy_l_um):
        raise LayoutError(f"dummy_l_um = {dummy_l_um:g} um: at least {RPPD_L_MIN_UM:g} um (Rppd.e), "
                          f"on the {pdk.GRID_UM:g} um grid")
    return names, legs, w_um, l_um, columns, dummy_l_um


def _tracks(plan, channel):
    """Metal2 tracks of one channel, lowest first; a 'below' stub must end under an 'above' one in its column."""
    links = [link for link in channel if not _straight(link)]
    spans = {id(link): _span(plan, link) for link in links}
    after = {id(link): set() for link in links}
    if not plan.two_stubs:
        below, above = {}, {}
        for link in links:
            for column, side in link.ends:
                (below if side == "below" else above)[column] = link
        for column, low in below.items():
            if column in above and above[column] is not low:
                after[id(above[column])].add(id(low))
    placed, tracks = {}, []
    waiting = list(links)
    space = _dbu(pdk.METALN_SPACE_UM)
    while waiting:
        ready = [link for link in waiting if after[id(link)] <= placed.keys()]
        if not ready:
            raise LayoutError(f"rppd array {'/'.join(plan.names)}: no order of Metal2 tracks joins the legs "
                              f"at w = {plan.w * pdk.DBU_UM:g} um; choose other columns or wider legs")
        link = min(ready, key=lambda item: spans[id(item)])
        floor = max((placed[other] + 1 for other in after[id(link)]), default=0)
        left, right = spans[id(link)]
        track = floor
        while track < len(tracks) and any(left < r + space and l < right + space for l, r in tracks[track]):
            track += 1
        if track == len(tracks):
            tracks.append([])
        tracks[track].append((left, right))
        placed[id(link)] = track
        waiting.remove(link)
    return placed, len(tracks)


def _straight(link):
    return len(link.ends) == 2 and link.ends[0][0] == link.ends[1][0]


def _centre_x(plan, column):
    return plan.column_x[column] + _down(plan.w // 2) - _dbu(PAD_UM) // 2


def _stub_x(plan, column, side):
    """The left edge (dbu) of the stub that a head sends into a channel: both ends of a wide leg's column
    have one each, the lower head's at the left."""
    if not plan.two_stubs:
        return _centre_x(plan, column)
    if side == "below":
        return plan.column_x[column] + plan.shape.metal_inset
    return plan.column_x[column] + plan.w - plan.shape.metal_inset - _dbu(PAD_UM)


def _span(plan, link):
    pad = _dbu(PAD_UM)
    xs = [_stub_x(plan, column, side) for column, side in link.ends]
    left, right = min(xs), max(xs) + pad
    if link.edge == "left":
        left = plan.box.left
    elif link.edge == "right":
        right = plan.box.right
    return left, right


def _plan(resistors, legs, w_um, l_um, pattern, columns, dummy_l_um):
    names, legs, w_um, l_um, columns, dummy_l_um = _validate(resistors, legs, w_um, l_um, pattern, columns,
                                                             dummy_l_um)
    if columns is None:
        return _squarest(names, legs, w_um, l_um, pattern, dummy_l_um)
    shape = _leg_shape(w_um, l_um)
    if _leg_shape(w_um, dummy_l_um) != shape:
        raise LayoutError(f"rppd w={w_um:g}: the PCell's heads differ between l = {l_um:g} and {dummy_l_um:g} um")
    per_row = columns // len(names)
    rows = legs // per_row
    w, pad, space = _dbu(w_um), _dbu(PAD_UM), _dbu(pdk.METAL1_SPACE_UM)
    two_stubs = w - 2 * shape.metal_inset >= 2 * pad + space
    arrangement = rppd_chains.arrangement(names, pattern, per_row, rows)
    plan = _Plan(names, legs, w, _dbu(l_um), _dbu(dummy_l_um), pattern, columns, rows, shape, arrangement, [],
                 two_stubs=two_stubs)

    chains = None
    for mirrored in (False, True):
        found = {}
        for name in names:
            by_row = [[c for c, held in enumerate(row) if held == name] for row in arrangement]
            if mirrored:
                by_row = [sorted(columns - 1 - c for c in row) for row in by_row]
            chain = rppd_chains.chain(by_row, per_row, 0 if two_stubs else 1)
            if chain is None:
                break
            found[name] = [(row, columns - 1 - c if mirrored else c, side) for row, c, side in chain]
        if len(found) == len(names):
            chains = found
            break
    if chains is None:
        raise LayoutError(f"rppd array {'/'.join(names)} {pattern} in {columns} columns: the legs of "
                          f"w = {w_um:g} um are too narrow for two stubs, and no series order keeps the "
                          "Metal2 tracks in one order; choose other columns or wider legs")
    plan.channels = rppd_chains.links(names, chains, rows)

    # x extent first: the pins' Metal2 reaches it
    pitch = w + _dbu(LEG_SPACE_UM)
    plan.column_x = [column * pitch for column in range(columns + 2)]
    plan.box = db.Box(-shape.side, 0, plan.column_x[-1] + w + shape.side, 0)
    middle = (plan.column_x[1] + plan.column_x[-2] + w) / 2
    for channel in plan.channels:
        for link in channel:
            if link.pin:
                x = plan.column_x[link.ends[0][0]]
                link.edge = "left" if x + w / 2 <= middle else "right"

    counts = []
    for channel in plan.channels:
        placed, count = _tracks(plan, channel)
        plan.tracks.append(placed)
        counts.append(count)
    most = max(counts)
    needed = 2 * space + most * pad + (most - 1) * _dbu(pdk.METALN_SPACE_UM) if most else 0
    plan.channel_h = _up(max(needed, _dbu(CHANNEL_MIN_UM)))

    y, plan.row_y = 0, []
    for row in range(rows + 2):
        plan.row_y.append(y)
        length = plan.dummy_l if row in (0, rows + 1) else plan.l
        y += length + 2 * shape.metal_far + plan.channel_h
    top = plan.row_y[-1] + plan.dummy_l + shape.head
    plan.box = db.Box(-shape.side, -shape.head, plan.column_x[-1] + w + shape.side, top)
    return plan


def _footprint(plan):
    um, um2 = pdk.DBU_UM, pdk.DBU_UM ** 2
    legs = plan.legs * len(plan.names)
    leg_box = lambda length: plan.w * (length + 2 * plan.shape.head)  # noqa: E731
    parts = {"body_um2": legs * plan.w * plan.l * um2,
             "heads_um2": legs * plan.w * 2 * plan.shape.head * um2,
             "dummy_legs_um2": 2 * plan.rows * leg_box(plan.l) * um2,
             "dummy_rows_um2": 2 * (plan.columns + 2) * leg_box(plan.dummy_l) * um2}
    width, height = plan.box.width() * um, plan.box.height() * um
    parts["spacing_um2"] = width * height - sum(parts.values())
    return Footprint(width, height, parts, rows=plan.rows, columns=plan.columns,
                     arrangement=tuple(tuple(row) for row in plan.arrangement))


def _squarest(names, legs, w_um, l_um, pattern, dummy_l_um):
    """The plan whose bounding box is nearest a square, over every row length that divides the legs."""
    best = None
    for per_row in range(1, legs + 1):
        if legs % per_row:
            continue
        try:
            plan = _plan(names, legs, w_um, l_um, pattern, per_row * len(names), dummy_l_um)
        except LayoutError:
            continue
        key = (abs(math.log(plan.box.width() / plan.box.height())), plan.rows)
        if best is None or key < best[0]:
            best = (key, plan)
    if best is None:
        raise LayoutError(f"rppd array {'/'.join(names)}: no row length routes {legs} legs of w = {w_um:g} um")
    return best[1]


def rppd_footprint(resistors, legs, w_um, l_um, pattern="ABBA", columns=None, dummy_l_um=None):
    """The Footprint that rppd_array() draws for the same arguments, without drawing it."""
    return _footprint(_plan(resistors, legs, w_um, l_um, pattern, columns, dummy_l_um))


# DRAWING

def rppd_array(layout, resistors, legs, w_um, l_um, pattern="ABBA", columns=None, dummy_net="VSS",
               dummy_l_um=None):
    """Equal rppd legs of two or more resistors in common centroid, each resistor's legs in series.

    resistors names the resistors (A, B, ... of the pattern), each of legs legs of w_um x l_um body. A row
    holds columns legs (the same number of each resistor; by default the count nearest a square box), with
    a dummy leg at each end; a dummy row of dummy_l_um (2 um) bodies lies above and below. Series links run
    in channels between the rows: Metal1 stubs from the heads, Metal2 tracks across. The dummies' heads
    are joined in Metal1 along the outer columns and the dummy rows, labelled dummy_net.
    Returns (cell, pins, footprint): pins 'NAME.a' and 'NAME.b' are each resistor's two ends, as Metal2 DBox
    that reach the array's left or right edge; pins[dummy_net] lists the dummies' Metal1.
    """
    if not isinstance(dummy_net, str) or not dummy_net.strip():
        raise LayoutError(f"dummy_net must name a net, not {dummy_net!r}")
    plan = _plan(resistors, legs, w_um, l_um, pattern, columns, dummy_l_um)
    if dummy_net in plan.names or any(dummy_net == f"{name}.{end}" for name in plan.names for end in "ab"):
        raise LayoutError(f"dummy_net {dummy_net!r} is also a resistor's name")
    cell = layout.create_cell(f"rppd_{'_'.join(plan.names)}_{plan.legs}_w{_si(w_um)}_l{_si(l_um)}_"
                              f"{plan.pattern}_c{plan.columns}".replace(".", "p"))
    leg = _leg_cell(layout, plan.w * pdk.DBU_UM, plan.l * pdk.DBU_UM)
    dummy_leg = _leg_cell(layout, plan.w * pdk.DBU_UM, plan.dummy_l * pdk.DBU_UM)
    for row, y in enumerate(plan.row_y):
        device = dummy_leg if row in (0, plan.rows + 1) else leg
        for x in plan.column_x:
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    metal1 = cell.shapes(pdk.layer(layout, pdk.METAL1))
    metal2 = cell.shapes(pdk.layer(layout, pdk.METAL2))
    via1 = cell.shapes(pdk.layer(layout, pdk.VIA1))
    shape, pad, via = plan.shape, _dbu(PAD_UM), _dbu(pdk.VIA_UM)
    head_metal = shape.metal_far - shape.metal_near
    pins = {}
    for channel, links in enumerate(plan.channels):
        low = plan.row_y[channel] + (plan.dummy_l if channel == 0 else plan.l) + shape.metal_far
        high = low + plan.channel_h
        for link in links:
            if _straight(link):
                x = _centre_x(plan, link.ends[0][0])
                metal1.insert(db.Box(x, low - head_metal, x + pad, high + head_metal))
                continue
            bottom = low + _dbu(pdk.METAL1_SPACE_UM) + plan.tracks[channel][id(link)] * _dbu(TRACK_PITCH_UM)
            for column, side in link.ends:
                x = _stub_x(plan, column, side)
                if side == "below":
                    metal1.insert(db.Box(x, low - head_metal, x + pad, bottom + pad))
                else:
                    metal1.insert(db.Box(x, bottom, x + pad, high + head_metal))
                enc = (pad - via) // 2
                via1.insert(db.Box(x + enc, bottom + enc, x + enc + via, bottom + enc + via))
            left, right = _span(plan, link)
            track = db.Box(left, bottom, right, bottom + pad)
            metal2.insert(track)
            if link.pin:
                pins[link.pin] = _um(track)

    inset = shape.metal_inset
    dummy = []
    for row in (0, plan.rows + 1):
        for end in (plan.row_y[row] - shape.metal_far, plan.row_y[row] + plan.dummy_l + shape.metal_near):
            dummy.append(db.Box(plan.column_x[0] + inset, end, plan.column_x[-1] + plan.w - inset, end + head_metal))
    bottom, top = dummy[0].bottom, dummy[-1].top
    dummy.append(db.Box(plan.column_x[0] + inset, bottom, plan.column_x[0] + inset + pad, top))
    dummy.append(db.Box(plan.column_x[-1] + plan.w - inset - pad, bottom, plan.column_x[-1] + plan.w - inset, top))
    for box in dummy:
        metal1.insert(box)
    pins[dummy_net] = [_um(box) for box in dummy]
    centre = _um(dummy[0]).center()
    label(cell, "Metal1", dummy_net, centre.x, centre.y)
    return cell, pins, _footprint(plan)
