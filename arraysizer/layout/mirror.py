from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import pdk
from .primitives import LayoutError, mos, via_stack

STRIP_EDGE_UM = 0.15     # strip centre to its Activ edge in the kit's PCells
UNIT_GAP_UM = 0.40       # Activ to Activ where two units share no strip (Act.b 0.21, Metal1 patches 0.29)
DEVICE_GAP_UM = 0.60     # Activ to Activ between single devices (their Metal2 bars keep Mn.b)
CASCODE_GAP_UM = 0.85    # main Activ top to cascode Activ bottom: gate bar 0.48, Gat.b 0.18, endcap 0.18
RAIL_GAP_UM = 0.45       # source rail top below the Activ (M1.b from the drain strip ends)
RAIL_H_UM = 1.00
LINE_H_UM = 0.30         # Metal2 drain line of one device across the array
LINE_PITCH_UM = 0.60
LINE_START_UM = 0.60     # first drain line above the Activ bottom
BAR_H_UM = 0.80
BAR_INSET_UM = 0.80
POWER_PAD_EVERY_UM = 10.0
PAD_MARGIN_UM = 0.20


@dataclass
class Pad:
    net: str
    layer: str          # 'Metal1' or 'Metal2', where the via stack starts
    y: float
    lo: float           # the pad's centre may lie anywhere in lo..hi
    hi: float

    def moved(self, dx: float, dy: float) -> "Pad":
        return Pad(self.net, self.layer, self.y + dy, self.lo + dx, self.hi + dx)


@dataclass
class Block:
    cell: db.Cell
    box: db.DBox        # the devices' extent, for the ring and the placement
    pads: list = field(default_factory=list)
    kind: str = "n"     # 'n', 'p' or 'hbt'
    order: list = field(default_factory=list)


@dataclass
class Main:
    name: str
    ng: int
    drain: str


def _snap(x_um: float) -> float:
    return round(x_um / pdk.GRID_UM) * pdk.GRID_UM


def _rect(cell, layer_datatype, left, bottom, right, top):
    cell.shapes(pdk.layer(cell.layout(), layer_datatype)).insert(
        db.DBox(_snap(left), _snap(bottom), _snap(right), _snap(top)))


def _via(cell, x, y, frm, to, w=pdk.VIA_UM, h=pdk.VIA_UM):
    return via_stack(cell.layout(), cell, db.DBox(_snap(x - w / 2), _snap(y - h / 2), _snap(x + w / 2),
                                                  _snap(y + h / 2)), frm, to)


def _strip_pads(net, layer, y, lo, hi, power):
    """One pad over lo..hi, or one for each POWER_PAD_EVERY_UM of it on a supply net."""
    lo, hi = lo + PAD_MARGIN_UM, hi - PAD_MARGIN_UM
    if hi < lo:
        lo = hi = (lo + hi) / 2
    if not power or hi - lo < 2 * POWER_PAD_EVERY_UM:
        return [Pad(net, layer, y, lo, hi)]
    count = int((hi - lo) // POWER_PAD_EVERY_UM)
    step = (hi - lo) / count
    return [Pad(net, layer, y, lo + k * step, lo + (k + 1) * step) for k in range(count)]


def _covers(cell, kind):
    """One ThickGateOx box over the block (and NWell and pSD for pmos), so that no gap between devices
    leaves a notch or a space under TGO.e 0.86, NW.b 0.62 or pSD.b 0.31 um."""
    layout = cell.layout()
    layers = [pdk.THICKGATEOX] + ([pdk.NWELL, pdk.PSD] if kind == "p" else [])
    for layer_datatype in layers:
        index = layout.find_layer(*layer_datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            cell.shapes(pdk.layer(layout, layer_datatype)).insert(region.bbox())


# SINGLE DEVICES
def mos_block(layout, name, kind, w_um, l_um, ng, nets, power=("VDD", "VSS")):
    """One kit MOS with Metal2 bars over its source and drain strips and pads on s, d and g."""
    device, pins = mos(layout, kind, w_um, l_um, ng)
    cell = layout.create_cell(f"block_{name}")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    strip = pins["s"][0]
    if strip.height() < 2 * BAR_INSET_UM + BAR_H_UM + pdk.METALN_SPACE_UM:
        raise LayoutError(f"{name}: a finger of {w_um / ng:g} um is too short for two Metal2 bars")

    pads = []
    for term, y in (("s", strip.bottom + BAR_INSET_UM), ("d", strip.top - BAR_INSET_UM)):
        strips = pins[term]
        for s in strips:
            _via(cell, s.center().x, y, "Metal1", "Metal2", h=BAR_H_UM - 0.1)
        left = min(s.center().x for s in strips) - 0.25
        right = max(s.center().x for s in strips) + 0.25
        _rect(cell, pdk.METAL2, left, y - BAR_H_UM / 2, right, y + BAR_H_UM / 2)
        pads += _strip_pads(nets[term], "Metal2", _snap(y), left, right, nets[term] in power)
    gate = pins["g"][0]
    pads.append(Pad(nets["g"], "Metal1", _snap(gate.center().y), gate.left + 0.15, gate.right - 0.15))
    _covers(cell, kind)
    return Block(cell, device.dbbox(), pads, kind, [name])


# MIRROR ROW
def centroid_order(counts: dict, reference: str) -> list:
    """Unit names in a common-centroid order: the left half spread by remaining share, the right half its
    mirror image, and the odd units in the middle, the reference's first."""
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"{name}: a unit count must be a whole number of 1 or more, not {count!r}")
    if reference not in counts:
        raise LayoutError(f"the reference {reference} is not among {', '.join(counts)}")

    half = {name: count // 2 for name, count in counts.items()}
    left, placed = [], {name: 0 for name in counts}
    total = sum(half.values())
    for _ in range(total):
        name = max((n for n in counts if placed[n] < half[n]),
                   key=lambda n: ((half[n] - placed[n]) / half[n], n == reference, -list(counts).index(n)))
        left.append(name)
        placed[name] += 1

    odd = [name for name, count in counts.items() if count % 2]
    middle = [reference] if reference in odd else []
    for name in odd:
        if name != reference:
            middle = [name] + middle if len(middle) % 2 else middle + [name]
    return left + middle + left[::-1]


def _unit(layout, kind, finger_w_um, l_um, ng):
    device, pins = mos(layout, kind, finger_w_um * ng, l_um, ng)
    activ = db.Region(device.begin_shapes_rec(layout.find_layer(*pdk.ACTIV))).bbox().to_dtype(pdk.DBU_UM)
    return device, pins, activ


def mirror_row(layout, name, kind, finger_w_um, l_um, mains, reference, gate, source, cascodes=None,
               power=("VDD", "VSS")):
    """A cascoded mirror in one row: the main devices interdigitated in common centroid with a shorted dummy
    finger at each end, their cascodes above in the same order.

    mains: Main(name, ng, drain) of one finger width, length, gate and source net; an even ng splits into
    units of two fingers (S D S) that share their source strips, an odd ng stays one unit. cascodes: the
    mos_block of each cascoded main, by the main's name; they are placed in the order of their mains' centroids.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"{name}: kind must be 'n' or 'p', not {kind!r}")
    if not mains:
        raise LayoutError(f"{name}: a mirror row needs main devices")
    by_name = {m.name: m for m in mains}
    if len(by_name) != len(mains):
        raise LayoutError(f"{name}: two main devices share a name")
    lines_um = LINE_START_UM + len(mains) * LINE_PITCH_UM
    if lines_um > finger_w_um - 0.3:
        raise LayoutError(f"{name}: {len(mains)} drain lines need fingers of {lines_um + 0.3:g} um, "
                          f"not {finger_w_um:g} um")

    counts = {m.name: (m.ng // 2 if m.ng % 2 == 0 else 1) for m in mains}
    order = centroid_order(counts, reference)
    cell = layout.create_cell(f"mirror_{name}")

    # UNITS
    units = [("dummy", 1)] + [(n, 2 if by_name[n].ng % 2 == 0 else by_name[n].ng) for n in order] + [("dummy", 1)]
    placed, x, last_right = [], 0.0, None
    for at, (unit_name, ng) in enumerate(units):
        device, pins, activ = _unit(layout, kind, finger_w_um, l_um, ng)
        pitch = (pins["s"][1].center().x - pins["s"][0].center().x) / 2 if ng >= 2 else (
            pins["d"][0].center().x - pins["s"][0].center().x)
        count = ng + 1
        roles = ["s" if j % 2 == 0 else "d" for j in range(count)]
        # an odd unit shares its source on the left where it can, else on the right
        flip = at == 0 if unit_name == "dummy" else False
        if ng % 2 and at > 0:
            flip = placed[-1]["roles"][-1] != "s"
        if flip:
            roles = roles[::-1]
        if last_right is None:
            left = 0.0
        elif placed[-1]["roles"][-1] == "s" and roles[0] == "s":
            left = last_right - 2 * STRIP_EDGE_UM
        else:
            left = last_right + UNIT_GAP_UM
        left = _snap(left)
        width = activ.width()
        trans = db.DTrans(db.DTrans.M90, db.DVector(left + width + activ.left, 0)) if flip else \
            db.DTrans(db.DVector(left - activ.left, 0))
        cell.insert(db.DCellInstArray(device.cell_index(), trans))
        strips = [left + STRIP_EDGE_UM + j * pitch for j in range(count)]
        gate_metal = pins["g"][0].transformed(trans)
        placed.append({"name": unit_name, "roles": roles, "strips": strips, "gate": gate_metal,
                       "left": left, "right": left + width})
        last_right = left + width

    activ_bottom, activ_top = 0.0, finger_w_um
    strip_w = pdk.CONT_UM
    rail_top = activ_bottom - RAIL_GAP_UM
    rail_bottom = rail_top - RAIL_H_UM

    # SOURCE RAIL
    first, last = placed[0]["strips"][0], placed[-1]["strips"][-1]
    _rect(cell, pdk.METAL1, first - strip_w / 2, rail_bottom, last + strip_w / 2, rail_top)
    _rect(cell, pdk.METAL2, first - strip_w / 2, rail_bottom, last + strip_w / 2, rail_top)
    via_stack(layout, cell, db.DBox(_snap(first), _snap(rail_bottom), _snap(last), _snap(rail_top)),
              "Metal1", "Metal2")
    for unit in placed:
        for role, x_strip in zip(unit["roles"], unit["strips"]):
            if role == "s" or unit["name"] == "dummy":
                _rect(cell, pdk.METAL1, x_strip - strip_w / 2, rail_top - 0.01, x_strip + strip_w / 2, activ_bottom)

    # DUMMY GATES
    for unit in (placed[0], placed[-1]):
        outer = unit["strips"][0] if unit is placed[0] else unit["strips"][-1]
        g = unit["gate"]
        _rect(cell, pdk.METAL1, min(outer - strip_w / 2, g.left), g.bottom, max(outer + strip_w / 2, g.right), g.top)
        _rect(cell, pdk.METAL1, outer - strip_w / 2, activ_top - 0.01, outer + strip_w / 2, g.bottom + 0.01)

    # DRAIN LINES
    line_y = {m.name: _snap(activ_bottom + LINE_START_UM + at * LINE_PITCH_UM + LINE_H_UM / 2)
              for at, m in enumerate(mains)}
    pads = []
    for m in mains:
        xs = [x_strip for unit in placed if unit["name"] == m.name
              for role, x_strip in zip(unit["roles"], unit["strips"]) if role == "d"]
        y = line_y[m.name]
        for x_strip in xs:
            _via(cell, x_strip, y, "Metal1", "Metal2", h=LINE_H_UM - 0.01 if LINE_H_UM >= 0.29 else 0.29)
        left, right = min(xs) - 0.15, max(xs) + 0.15
        _rect(cell, pdk.METAL2, left, y - LINE_H_UM / 2, right, y + LINE_H_UM / 2)
        pads.append(Pad(m.drain, "Metal2", y, left + 0.15, right - 0.15))

    # GATE RAIL
    real = [unit for unit in placed if unit["name"] != "dummy"]
    g0, g1 = real[0]["gate"], real[-1]["gate"]
    _rect(cell, pdk.METAL1, g0.left, g0.bottom, g1.right, g0.top)
    pads.append(Pad(gate, "Metal1", _snap(g0.center().y), g0.left + 0.15, g1.right - 0.15))
    pads += _strip_pads(source, "Metal2", _snap((rail_bottom + rail_top) / 2), first, last, source in power)

    box = db.DBox()
    for inst in cell.each_inst():
        box += inst.dbbox()
    box += db.DBox(_snap(first - strip_w / 2), _snap(rail_bottom), _snap(last + strip_w / 2), _snap(rail_top))

    # CASCODES
    main_x = {m.name: [] for m in mains}
    for unit in real:
        main_x[unit["name"]].append((unit["left"] + unit["right"]) / 2)
    if cascodes:
        unknown = set(cascodes) - set(by_name)
        if unknown:
            raise LayoutError(f"{name}: cascodes of {', '.join(sorted(unknown))}, which are no main devices")
        activs = {main: _activ(c) for main, c in cascodes.items()}
        widths = sum(a.width() for a in activs.values()) + DEVICE_GAP_UM * (len(cascodes) - 1)
        ordered = sorted(cascodes, key=lambda n: sum(main_x[n]) / len(main_x[n]))
        x = _snap((first + last) / 2 - widths / 2)
        y = _snap(activ_top + CASCODE_GAP_UM)
        for main in ordered:
            c, activ = cascodes[main], activs[main]
            dx, dy = _snap(x - activ.left), _snap(y - activ.bottom)
            cell.insert(db.DCellInstArray(c.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
            pads += [p.moved(dx, dy) for p in c.pads]
            box += c.box.moved(dx, dy)
            x += activ.width() + DEVICE_GAP_UM
    _covers(cell, kind)
    return Block(cell, box, pads, kind, order)


def _activ(block):
    layout = block.cell.layout()
    return db.Region(block.cell.begin_shapes_rec(layout.find_layer(*pdk.ACTIV))).bbox().to_dtype(pdk.DBU_UM)
