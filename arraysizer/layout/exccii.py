"""The EXCCII cell layout (architecture section 4), from the sizing record's device list.

Devices are the kit's PCells through the primitives (mos, hbt_pair). The plan:
- rows of devices of one kind: HBT pairs (each in its own substrate ring), nmos rows in a
  substrate ring tied to VSS, pmos rows in an NWell ring tied to VDD;
- in each MOS device, Metal2 bars join its source strips and its drain strips;
- every terminal rises on a Metal3 strap inside its device's width to a Metal4 track of its
  net in the channel above its row;
- nets in more than one channel have a Metal3 trunk in a column right of the rows; a port
  is labelled on its trunk (Metal3 label purpose 30/25), or, in one channel only, on its
  track at its first strap (Metal4 label purpose 50/25), so that Y, a high-impedance input,
  carries no more wire than it needs.
Metal3 runs vertical, Metal4 horizontal, so no two nets cross on one layer.

Wire resistance moves mirror ratios: 1 mV between two sources of a mirror at gm/Id near
15 /V is 1.5 % of its current. So the supplies run on wide tracks and trunks, their straps
are 1 um wide, and the nets that carry a diode's current to the gates of a mirror, or the
X current, run 1 um wide.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import pdk
from .primitives import LayoutError, guard_ring, hbt, hbt_pair, label, mos, via_stack

ROW_W_MAX_UM = 110.0     # a row is closed when the next device would pass this width
DEVICE_GAP_UM = 1.0      # between device boxes in a row (TGO.e: ThickGateOx space 0.86 um)
PAIR_GAP_UM = 1.0        # between HBT pair rings
STRAP_GAP_UM = 0.35     # between strap edges in one device (Mn.b 0.21; wide-line spacing 0.24)
STRAP_EDGE_UM = 0.15     # strap centre to its device's box edge, at least
WIRE_GAP_UM = 0.60       # between tracks, and between trunks (Mn.b, and Mn.f for wide lines)
CHANNEL_MARGIN_UM = 1.0  # ring top to the first track, and last track to the next row
TRUNK_GAP_UM = 2.0       # rightmost ring to the first trunk
BAR_H_UM = 0.80          # Metal2 source and drain bar height
BAR_INSET_UM = 0.80      # bar centre from the strip's end
VIA_UM = 0.19
RING_KIND = {"sg13_hv_nmos": "p", "sg13_hv_pmos": "n"}
RING_NET = {"p": "VSS", "n": "VDD"}

# Rows of the conveyor: each mirror's main devices in one row, its reference in the middle.
ROW_PLAN = [
    ("p", ["ME1", "MX1", "MNK1", "MRV", "MB0", "MRP", "MNK2", "MX2"]),
    ("p", ["MNO1", "MND1", "MNM1", "MNO2", "MND2", "MNM2"]),
    ("n", ["MPF1", "MPK1", "MPS", "MP0", "MPK2", "MPF2"]),
    ("n", ["MPO1", "MPM1", "MPO2", "MPM2"]),
]
POWER = {"VDD", "VSS"}
# Nets that carry a diode's current past the gates of its mirror, or the X current.
HEAVY = {"IB", "PBC", "VBP", "VBN", "D41", "D42", "PM1", "PM2", "X1", "X2", "E1", "B4",
         "C41", "C42"}


def strap_w_um(net: str) -> float:
    return 1.0 if net in POWER else 0.30


def track_w_um(net: str) -> float:
    return 4.0 if net in POWER else 1.0 if net in HEAVY else 0.30


def trunk_w_um(net: str) -> float:
    return 6.0 if net in POWER else 1.0 if net in HEAVY else 0.30


@dataclass
class Strap:
    net: str
    x: float
    y: float            # where the strap starts (its via pad's centre), um
    w: float = 0.30


@dataclass
class Row:
    kind: str           # 'hbt', 'n' or 'p'
    box: db.DBox = None
    straps: list = field(default_factory=list)


def _snap(x_um: float) -> float:
    return round(x_um / pdk.GRID_UM) * pdk.GRID_UM


def _box(x: float, y: float, w: float, h: float) -> db.DBox:
    return db.DBox(_snap(x - w / 2), _snap(y - h / 2), _snap(x + w / 2), _snap(y + h / 2))


def _pick_columns(groups: dict, widths: dict, lo: float, hi: float) -> dict:
    """One x per terminal from its candidates, their straps STRAP_GAP_UM apart, in lo..hi;
    the candidates are tried in order, and every combination before none is taken."""
    names = list(groups)

    def fits(name, x, chosen):
        w = widths[name]
        if not lo + w / 2 - STRAP_EDGE_UM <= x <= hi - w / 2 + STRAP_EDGE_UM:
            return False
        return all(abs(x - y) >= (w + widths[n]) / 2 + STRAP_GAP_UM - 1e-9
                   for n, y in chosen.items())

    def search(k, chosen):
        if k == len(names):
            return chosen
        for x in groups[names[k]]:
            if fits(names[k], x, chosen):
                found = search(k + 1, dict(chosen, **{names[k]: x}))
                if found:
                    return found
        return None

    found = search(0, {})
    if found is None:
        raise LayoutError(f"no strap columns for terminals {', '.join(names)} in "
                          f"{lo:.2f}..{hi:.2f} um")
    return found


class Builder:
    def __init__(self, record: dict):
        self.record = record
        self.layout = pdk.new_layout()
        self.top = self.layout.create_cell(record["cell"])
        self.devices = {d["name"]: d for d in record["devices"]}
        self._macros: dict = {}

    # ---- device macros: the primitive plus its bars and strap pads -------------------
    def mos_macro(self, model: str, w: float, l: float, ng: int, wide: frozenset = frozenset()):
        """A MOS with its source and drain bars and a strap pad for s, d and g.

        wide: the terminals ('s', 'd') on a supply net, whose straps are 1 um wide and sit
        on the middle strip, halving the bar's path.
        """
        key = (model, w, l, ng, wide)
        if key in self._macros:
            return self._macros[key]
        kind = "n" if model == "sg13_hv_nmos" else "p"
        dev, pins = mos(self.layout, kind, w, l, ng)
        tag = "".join(sorted(wide))
        cell = self.layout.create_cell(f"m{kind}_w{w:g}_l{l:g}_ng{ng}_{tag}".replace(".", "p"))
        cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
        box = dev.dbbox()
        s_strips, d_strips = pins["s"], pins["d"]
        strip = s_strips[0]
        if strip.height() < 2 * BAR_INSET_UM + BAR_H_UM + pdk.METALN_SPACE_UM:
            raise LayoutError(f"{model} finger {w / ng:g} um is too short for two Metal2 bars")
        y_s = _snap(strip.bottom + BAR_INSET_UM)
        y_d = _snap(strip.top - BAR_INSET_UM)
        m2 = pdk.layer(self.layout, pdk.METAL2)
        for strips, y in ((s_strips, y_s), (d_strips, y_d)):
            for s in strips:
                via_stack(self.layout, cell, _box(s.center().x, y, VIA_UM, BAR_H_UM - 0.1),
                          "Metal1", "Metal2")
            left = min(s.center().x for s in strips) - 0.25
            right = max(s.center().x for s in strips) + 0.25
            cell.shapes(m2).insert(db.DBox(_snap(left), _snap(y - BAR_H_UM / 2),
                                           _snap(right), _snap(y + BAR_H_UM / 2)))
        gate = pins["g"][0]
        y_g = gate.center().y
        strips = sorted(s_strips + d_strips, key=lambda r: r.left)
        gate_xs = [_snap((a.center().x + b.center().x) / 2) for a, b in zip(strips[:-1], strips[1:])]
        mid = box.center().x

        def candidates(rects, term):
            xs = [_snap(r.center().x) for r in rects]
            return sorted(xs, key=lambda x: abs(x - mid)) if term in wide else xs

        widths = {t: (1.0 if t in wide else 0.30) for t in ("s", "d", "g")}
        order = sorted(("s", "d"), key=lambda t: t not in wide)  # wide straps choose first
        groups = {t: candidates(s_strips if t == "s" else d_strips, t) for t in order}
        groups["g"] = gate_xs
        try:
            cols = _pick_columns(groups, widths, box.left + STRAP_EDGE_UM, box.right - STRAP_EDGE_UM)
        except LayoutError:
            # A device of one or two fingers has no room for a 1 um supply strap: its bar
            # carries the current to a narrow one.
            widths = {t: 0.30 for t in widths}
            groups = {t: candidates(s_strips if t == "s" else d_strips, "") for t in ("s", "d")}
            groups["g"] = gate_xs
            cols = _pick_columns(groups, widths, box.left + STRAP_EDGE_UM, box.right - STRAP_EDGE_UM)
        for term, y, frm in (("s", y_s, "Metal2"), ("d", y_d, "Metal2"), ("g", y_g, "Metal1")):
            h = BAR_H_UM - 0.1 if frm == "Metal2" else VIA_UM
            via_stack(self.layout, cell, _box(cols[term], y, widths[term] - 0.1 if widths[term] > 0.5
                                              else VIA_UM, h), frm, "Metal3")
        pads = {"s": (cols["s"], y_s, widths["s"]), "d": (cols["d"], y_d, widths["d"]),
                "g": (cols["g"], y_g, widths["g"])}
        self._macros[key] = (cell, pads, box)
        return self._macros[key]

    def _hbt_pads(self, cell, pins: dict, tags, ring: list) -> dict:
        """Metal3 pads on the c, b and e of each HBT of pins (keys 'tag.c' ...) and on the ring."""
        pads = {}
        pitch = 0.30 + STRAP_GAP_UM
        for tag in tags:
            e, c, b = pins[f"{tag}.e"][0], pins[f"{tag}.c"][0], pins[f"{tag}.b"][0]
            mid = _snap(e.center().x)
            xs = {"b": mid - pitch, "e": mid, "c": mid + pitch}
            for term, box, frm in (("c", c, "Metal1"), ("b", b, "Metal1"), ("e", e, "Metal2")):
                x, y = _snap(xs[term]), _snap(box.center().y)
                via_stack(self.layout, cell, _box(x, y, VIA_UM, VIA_UM), frm, "Metal3")
                pads[f"{tag}.{term}"] = (x, y)
        upper, left = ring[1], ring[2]
        x, y = _snap(left.center().x), _snap(upper.center().y)
        via_stack(self.layout, cell, _box(x, y, VIA_UM, VIA_UM), "Metal1", "Metal3")
        pads["ring"] = (x, y)
        return pads

    def hbt_pair_macro(self, nx_a: int, nx_b: int):
        key = ("pair", nx_a, nx_b)
        if key not in self._macros:
            cell, pins = hbt_pair(self.layout, nx_a, nx_b, net="VSS")
            pads = self._hbt_pads(cell, pins, ("a", "b"), pins["ring"])
            self._macros[key] = (cell, pads, cell.dbbox())
        return self._macros[key]

    def hbt_single_macro(self, nx: int):
        """A lone npn13G2 in its own substrate ring, pads as hbt_pair_macro's 'a' device."""
        key = ("single", nx)
        if key not in self._macros:
            dev, pins = hbt(self.layout, nx)
            cell = self.layout.create_cell(f"npn13G2_single_{nx}")
            cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
            ring = guard_ring(self.layout, cell, dev.dbbox(), "p", net="VSS")
            pads = self._hbt_pads(cell, {f"a.{t}": v for t, v in pins.items()}, ("a",), ring)
            self._macros[key] = (cell, pads, cell.dbbox())
        return self._macros[key]

    # ---- rows -------------------------------------------------------------------------
    def _wide(self, d: dict) -> frozenset:
        return frozenset(t for t in ("s", "d") if d["nets"][t] in POWER)

    def plan_rows(self) -> list:
        """Device names grouped in rows: HBT pairs, then nmos, then pmos rows.

        Each mirror sits in one row with its reference in the middle (ROW_PLAN), so that no
        supply drop between rows falls between a mirror's input and its outputs. Devices
        the plan does not name fill further rows in device order.
        """
        hbts = [d for d in self.record["devices"] if d["model"] == "npn13G2"]
        # The X followers pair with each other; an odd one out stands in its own ring.
        xs = [d["name"] for d in hbts if d["name"].startswith("Q4")]
        rest = [d["name"] for d in hbts if not d["name"].startswith("Q4")]
        pairs = [(rest[i], rest[i + 1]) for i in range(0, len(rest) - 1, 2)]
        pairs += [(xs[i], xs[i + 1]) for i in range(0, len(xs) - 1, 2)]
        pairs += [(n, None) for n in (rest[-1:] if len(rest) % 2 else [])]
        pairs += [(n, None) for n in (xs[-1:] if len(xs) % 2 else [])]
        rows = [("hbt", pairs)]
        placed = set()
        for kind, names in ROW_PLAN:
            present = [n for n in names if n in self.devices]
            if present:
                rows.append((kind, present))
                placed.update(present)
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            row, width = [], 0.0
            for d in self.record["devices"]:
                if d["model"] != model or d["name"] in placed:
                    continue
                _, _, box = self.mos_macro(model, d["w_um"], d["l_um"], d["ng"], self._wide(d))
                if row and width + box.width() > ROW_W_MAX_UM:
                    rows.append((RING_KIND[model], row))
                    row, width = [], 0.0
                row.append(d["name"])
                width += box.width() + DEVICE_GAP_UM
            if row:
                rows.append((RING_KIND[model], row))
        for kind, names in rows[1:]:
            for n in names:
                if RING_KIND[self.devices[n]["model"]] != kind:
                    raise LayoutError(f"{n} is not a {kind}-ring device")
        return rows

    def place_row(self, kind: str, members: list, y0: float) -> Row:
        row = Row(kind)
        x = 0.0
        if kind == "hbt":
            for a, b in members:
                da = self.devices[a]
                dbv = self.devices[b] if b else None
                if dbv:
                    cell, pads, box = self.hbt_pair_macro(da["nx"], dbv["nx"])
                else:
                    cell, pads, box = self.hbt_single_macro(da["nx"])
                dx, dy = x - box.left, y0 - box.bottom
                self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
                for tag, dev in (("a", da), ("b", dbv)) if dbv else (("a", da),):
                    for term in ("c", "b", "e"):
                        px, py = pads[f"{tag}.{term}"]
                        row.straps.append(Strap(dev["nets"][term], px + dx, py + dy))
                px, py = pads["ring"]
                row.straps.append(Strap("VSS", px + dx, py + dy))
                placed = box.moved(dx, dy)
                row.box = placed if row.box is None else row.box + placed
                x = placed.right + PAIR_GAP_UM
            return row
        inner = None
        for name in members:
            d = self.devices[name]
            wide = self._wide(d)
            cell, pads, box = self.mos_macro(d["model"], d["w_um"], d["l_um"], d["ng"], wide)
            dx, dy = x - box.left, y0 - box.bottom
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
            for term in ("s", "d", "g"):
                px, py, w = pads[term]
                row.straps.append(Strap(d["nets"][term], px + dx, py + dy, w))
            placed = box.moved(dx, dy)
            inner = placed if inner is None else inner + placed
            x = placed.right + DEVICE_GAP_UM
        sides = guard_ring(self.layout, self.top, inner, kind, net=RING_NET[kind])
        upper, left = sides[1], sides[2]
        px, py = _snap(left.center().x), _snap(upper.center().y)
        via_stack(self.layout, self.top, _box(px, py, VIA_UM, VIA_UM), "Metal1", "Metal3")
        row.straps.append(Strap(RING_NET[kind], px, py))
        ring_box = db.DBox()
        for s in sides:
            ring_box += s
        row.box = ring_box
        return row

    # ---- routing ----------------------------------------------------------------------
    def build(self) -> db.Cell:
        rows, channels = [], []
        y = 0.0
        for kind, members in self.plan_rows():
            row = self.place_row(kind, members, y)
            rows.append(row)
            nets = sorted({s.net for s in row.straps})
            tracks, edge = {}, row.box.top + CHANNEL_MARGIN_UM
            for n in nets:
                w = track_w_um(n)
                tracks[n] = _snap(edge + w / 2)
                edge += w + WIRE_GAP_UM
            channels.append(tracks)
            y = edge + CHANNEL_MARGIN_UM + 2.0
        ports = list(self.record["ports"])
        count = {}
        for tracks in channels:
            for n in tracks:
                count[n] = count.get(n, 0) + 1
        missing = [p for p in ports if p not in count]
        if missing:
            raise LayoutError(f"ports with no device terminal: {missing}")
        trunk_nets = [n for n in sorted(count) if count[n] > 1]
        x_edge = max(r.box.right for r in rows) + TRUNK_GAP_UM
        trunk_x = {}
        for n in trunk_nets:
            w = trunk_w_um(n)
            trunk_x[n] = _snap(x_edge + w / 2)
            x_edge += w + WIRE_GAP_UM
        m3 = pdk.layer(self.layout, pdk.METAL3)
        m4 = pdk.layer(self.layout, pdk.METAL4)
        span = {}
        for row, tracks in zip(rows, channels):
            xs = {}
            for s in row.straps:
                ty, tw = tracks[s.net], track_w_um(s.net)
                self.top.shapes(m3).insert(db.DBox(_snap(s.x - s.w / 2), _snap(s.y - 0.15),
                                                   _snap(s.x + s.w / 2), _snap(ty + tw / 2)))
                self._via3(s.x, ty, s.w, tw)
                xs.setdefault(s.net, []).append(s)
            for net, ty in tracks.items():
                tw = track_w_um(net)
                lo = min(s.x - s.w / 2 for s in xs[net])
                hi = max(s.x + s.w / 2 for s in xs[net])
                if net in trunk_x:
                    bw = trunk_w_um(net)
                    hi = trunk_x[net] + bw / 2
                    self._via3(trunk_x[net], ty, bw, tw)
                    span.setdefault(net, []).append((ty, tw))
                if hi - lo < 0.6:
                    hi = lo + 0.6
                if net in ports and net not in trunk_x:
                    label(self.top, "Metal4", net, xs[net][0].x, ty)
                self.top.shapes(m4).insert(db.DBox(_snap(lo), _snap(ty - tw / 2),
                                                   _snap(hi), _snap(ty + tw / 2)))
        for net, x in trunk_x.items():
            bw = trunk_w_um(net)
            lo = min(ty - tw / 2 for ty, tw in span[net])
            hi = max(ty + tw / 2 for ty, tw in span[net])
            self.top.shapes(m3).insert(db.DBox(_snap(x - bw / 2), _snap(lo), _snap(x + bw / 2),
                                               _snap(hi)))
            if net in ports:
                label(self.top, "Metal3", net, x, _snap((lo + hi) / 2))
        return self.top

    def _via3(self, x: float, y: float, w: float, h: float) -> None:
        """Vias from a Metal3 strap or trunk w wide to a Metal4 track h high."""
        via_stack(self.layout, self.top, _box(x, y, max(w - 0.1, VIA_UM), max(h - 0.1, VIA_UM)),
                  "Metal3", "Metal4")


def write(record: dict, out_dir: Path) -> list[Path]:
    """out_dir/<cell>.gds from the sizing record."""
    b = Builder(record)
    top = b.build()
    out = Path(out_dir) / f"{record['cell']}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    b.layout.write(str(out))
    area = top.dbbox().width() * top.dbbox().height()
    print(f"{record['cell']}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um "
          f"= {area:.0f} um2")
    return [out]
