"""The EXCCII cell layout (architecture section 4), from the sizing record's device list.

Devices are the kit's PCells through the primitives (mos, hbt_pair). The plan:
- rows of devices of one kind: HBT pairs (each in its own substrate ring), nmos rows in a
  substrate ring tied to VSS, pmos rows in an NWell ring tied to VDD;
- in each MOS device, Metal2 bars join its source strips and its drain strips;
- every terminal rises on a Metal3 strap inside its device's width to a Metal4 track of its
  net in the channel above its row;
- nets in more than one channel, and every port, have a Metal3 trunk in a column right of
  the rows; each port is labelled on its trunk (Metal3 label purpose 30/25).
Metal3 runs vertical, Metal4 horizontal, so no two nets cross on one layer.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import pdk
from .primitives import LayoutError, guard_ring, hbt_pair, label, mos, via_stack

ROW_W_MAX_UM = 110.0     # a row is closed when the next device would pass this width
DEVICE_GAP_UM = 1.0      # between device boxes in a row (TGO.e: ThickGateOx space 0.86 um)
PAIR_GAP_UM = 1.0        # between HBT pair rings
STRAP_W_UM = 0.30        # Metal3 strap and trunk width (Mn.a 0.20; holds a 0.29 um via pad)
STRAP_PITCH_UM = 0.70    # between strap centres in one device (Mn.b 0.21 plus margin)
STRAP_EDGE_UM = 0.15     # strap centre to its device's box edge, at least
TRACK_W_UM = 0.30        # Metal4 track width
TRACK_PITCH_UM = 0.70
CHANNEL_MARGIN_UM = 1.0  # ring top to the first track, and last track to the next row
TRUNK_GAP_UM = 2.0       # rightmost ring to the first trunk
BAR_H_UM = 0.30          # Metal2 source and drain bar height
BAR_INSET_UM = 0.60      # bar centre from the strip's end
VIA_PAD_UM = 0.29        # one via with V1.c1 / Vn.c1 0.05 um on each side
RING_KIND = {"sg13_hv_nmos": "p", "sg13_hv_pmos": "n"}
RING_NET = {"p": "VSS", "n": "VDD"}


@dataclass
class Strap:
    net: str
    x: float
    y: float            # where the strap starts (its via pad's centre), um


@dataclass
class Row:
    kind: str           # 'hbt', 'n' or 'p'
    box: db.DBox = None
    straps: list = field(default_factory=list)


def _snap(x_um: float) -> float:
    return round(x_um / pdk.GRID_UM) * pdk.GRID_UM


def _pick_columns(groups: dict, lo: float, hi: float) -> dict:
    """One x per terminal from its candidates, STRAP_PITCH_UM apart, inside lo..hi."""
    chosen: dict = {}
    for name, candidates in groups.items():
        for x in candidates:
            if lo <= x <= hi and all(abs(x - y) >= STRAP_PITCH_UM - 1e-9 for y in chosen.values()):
                chosen[name] = x
                break
        else:
            raise LayoutError(f"no strap column for terminal {name} in {lo:.2f}..{hi:.2f} um")
    return chosen


class Builder:
    def __init__(self, record: dict):
        self.record = record
        self.layout = pdk.new_layout()
        self.top = self.layout.create_cell(record["cell"])
        self.devices = {d["name"]: d for d in record["devices"]}
        self._macros: dict = {}

    # ---- device macros: the primitive plus its bars and strap pads -------------------
    def mos_macro(self, model: str, w: float, l: float, ng: int):
        key = (model, w, l, ng)
        if key in self._macros:
            return self._macros[key]
        kind = "n" if model == "sg13_hv_nmos" else "p"
        dev, pins = mos(self.layout, kind, w, l, ng)
        cell = self.layout.create_cell(f"m{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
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
                c = s.center().x
                via_stack(self.layout, cell, db.DBox(c - 0.095, y - 0.095, c + 0.095, y + 0.095),
                          "Metal1", "Metal2")
            left = min(s.center().x for s in strips) - VIA_PAD_UM / 2
            right = max(s.center().x for s in strips) + VIA_PAD_UM / 2
            if right - left < 0.5:
                mid = (left + right) / 2
                left, right = mid - 0.25, mid + 0.25
            cell.shapes(m2).insert(db.DBox(_snap(left), _snap(y - BAR_H_UM / 2),
                                           _snap(right), _snap(y + BAR_H_UM / 2)))
        gate = pins["g"][0]
        y_g = gate.center().y
        gate_xs = [_snap((a.center().x + b.center().x) / 2)
                   for a, b in zip(sorted(s_strips + d_strips, key=lambda r: r.left)[:-1],
                                   sorted(s_strips + d_strips, key=lambda r: r.left)[1:])]
        cols = _pick_columns({"s": [_snap(s.center().x) for s in s_strips],
                              "d": [_snap(s.center().x) for s in d_strips],
                              "g": gate_xs},
                             box.left + STRAP_EDGE_UM, box.right - STRAP_EDGE_UM)
        half = 0.095
        for term, y, frm in (("s", y_s, "Metal2"), ("d", y_d, "Metal2"), ("g", y_g, "Metal1")):
            x = cols[term]
            via_stack(self.layout, cell, db.DBox(x - half, y - half, x + half, y + half), frm, "Metal3")
        pads = {"s": (cols["s"], y_s), "d": (cols["d"], y_d), "g": (cols["g"], y_g)}
        self._macros[key] = (cell, pads, box)
        return self._macros[key]

    def hbt_pair_macro(self, nx_a: int, nx_b: int):
        key = ("pair", nx_a, nx_b)
        if key in self._macros:
            return self._macros[key]
        cell, pins = hbt_pair(self.layout, nx_a, nx_b, net="VSS")
        pads = {}
        for dev in ("a", "b"):
            e = pins[f"{dev}.e"][0]
            c = pins[f"{dev}.c"][0]
            b = pins[f"{dev}.b"][0]
            mid = _snap(e.center().x)
            xs = {"b": mid - STRAP_PITCH_UM, "e": mid, "c": mid + STRAP_PITCH_UM}
            for term, box, frm in (("c", c, "Metal1"), ("b", b, "Metal1"), ("e", e, "Metal2")):
                x, y = _snap(xs[term]), _snap(box.center().y)
                via_stack(self.layout, cell, db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095),
                          frm, "Metal3")
                pads[f"{dev}.{term}"] = (x, y)
        ring = pins["ring"]
        upper, left = ring[1], ring[2]
        x, y = _snap(left.center().x), _snap(upper.center().y)
        via_stack(self.layout, cell, db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095),
                  "Metal1", "Metal3")
        pads["ring"] = (x, y)
        self._macros[key] = (cell, pads, cell.dbbox())
        return self._macros[key]

    # ---- rows -------------------------------------------------------------------------
    def plan_rows(self) -> list:
        """Device names grouped in rows: HBT pairs first, then nmos, then pmos."""
        hbts = [d for d in self.record["devices"] if d["model"] == "npn13G2"]
        if len(hbts) % 2:
            raise LayoutError(f"{len(hbts)} HBTs: the pairs need an even count")
        pairs = [(hbts[i]["name"], hbts[i + 1]["name"]) for i in range(0, len(hbts), 2)]
        rows = [("hbt", pairs)]
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            row, width = [], 0.0
            for d in self.record["devices"]:
                if d["model"] != model:
                    continue
                _, _, box = self.mos_macro(model, d["w_um"], d["l_um"], d["ng"])
                if row and width + box.width() > ROW_W_MAX_UM:
                    rows.append((RING_KIND[model], row))
                    row, width = [], 0.0
                row.append(d["name"])
                width += box.width() + DEVICE_GAP_UM
            if row:
                rows.append((RING_KIND[model], row))
        return rows

    def place_row(self, kind: str, members: list, y0: float) -> Row:
        row = Row(kind)
        x = 0.0
        if kind == "hbt":
            for a, b in members:
                da, dbv = self.devices[a], self.devices[b]
                cell, pads, box = self.hbt_pair_macro(da["nx"], dbv["nx"])
                dx, dy = x - box.left, y0 - box.bottom
                self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
                for tag, dev in (("a", da), ("b", dbv)):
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
            cell, pads, box = self.mos_macro(d["model"], d["w_um"], d["l_um"], d["ng"])
            dx, dy = x - box.left, y0 - box.bottom
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
            for term in ("s", "d", "g"):
                px, py = pads[term]
                row.straps.append(Strap(d["nets"][term], px + dx, py + dy))
            placed = box.moved(dx, dy)
            inner = placed if inner is None else inner + placed
            x = placed.right + DEVICE_GAP_UM
        sides = guard_ring(self.layout, self.top, inner, kind, net=RING_NET[kind])
        upper, left = sides[1], sides[2]
        px, py = _snap(left.center().x), _snap(upper.center().y)
        via_stack(self.layout, self.top, db.DBox(px - 0.095, py - 0.095, px + 0.095, py + 0.095),
                  "Metal1", "Metal3")
        row.straps.append(Strap(RING_NET[kind], px, py))
        ring_box = db.DBox()
        for s in sides:
            ring_box += s
        row.box = ring_box
        return row

    # ---- routing ----------------------------------------------------------------------
    def build(self) -> db.Cell:
        rows_plan = self.plan_rows()
        rows, channels = [], []
        y = 0.0
        for kind, members in rows_plan:
            row = self.place_row(kind, members, y)
            # Shift the row so its box starts at y (rings stand below the device boxes).
            rows.append(row)
            nets = sorted({s.net for s in row.straps})
            track_y0 = row.box.top + CHANNEL_MARGIN_UM
            tracks = {n: _snap(track_y0 + i * TRACK_PITCH_UM) for i, n in enumerate(nets)}
            channels.append(tracks)
            y = track_y0 + len(nets) * TRACK_PITCH_UM + CHANNEL_MARGIN_UM + 2.0
        ports = list(self.record["ports"])
        count = {}
        for tracks in channels:
            for n in tracks:
                count[n] = count.get(n, 0) + 1
        trunk_nets = [n for n in sorted(count) if count[n] > 1 or n in ports]
        missing = [p for p in ports if p not in count]
        if missing:
            raise LayoutError(f"ports with no device terminal: {missing}")
        x_right = max(r.box.right for r in rows)
        trunk_x = {n: _snap(x_right + TRUNK_GAP_UM + i * TRACK_PITCH_UM)
                   for i, n in enumerate(trunk_nets)}
        m3 = pdk.layer(self.layout, pdk.METAL3)
        m4 = pdk.layer(self.layout, pdk.METAL4)
        hw, tw = STRAP_W_UM / 2, TRACK_W_UM / 2
        span = {}
        for row, tracks in zip(rows, channels):
            xs = {}
            for s in row.straps:
                ty = tracks[s.net]
                self.top.shapes(m3).insert(db.DBox(_snap(s.x - hw), _snap(s.y - hw),
                                                   _snap(s.x + hw), _snap(ty + hw)))
                self._via3(s.x, ty)
                xs.setdefault(s.net, []).append(s.x)
            for net, ty in tracks.items():
                lo, hi = min(xs[net]), max(xs[net])
                if net in trunk_x:
                    hi = trunk_x[net]
                    self._via3(hi, ty)
                    span.setdefault(net, []).append(ty)
                if hi - lo < 0.6:
                    hi = lo + 0.6
                self.top.shapes(m4).insert(db.DBox(_snap(lo - tw), _snap(ty - tw),
                                                   _snap(hi + tw), _snap(ty + tw)))
        for net, x in trunk_x.items():
            lo, hi = min(span[net]), max(span[net])
            if hi - lo < 1.0:
                hi = lo + 1.0
            self.top.shapes(m3).insert(db.DBox(_snap(x - hw), _snap(lo - hw), _snap(x + hw),
                                               _snap(hi + hw)))
            if net in ports:
                label(self.top, "Metal3", net, x, _snap((lo + hi) / 2))
        return self.top

    def _via3(self, x: float, y: float) -> None:
        half = 0.095
        self.top.shapes(pdk.layer(self.layout, pdk.VIA3)).insert(
            db.DBox(_snap(x - half), _snap(y - half), _snap(x + half), _snap(y + half)))


def write(record: dict, root: Path = Path(".")) -> list[Path]:
    """build/gds/exccii.gds from the sizing record."""
    b = Builder(record)
    top = b.build()
    out = root / "build" / "gds" / f"{record['cell']}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    b.layout.write(str(out))
    area = top.dbbox().width() * top.dbbox().height()
    print(f"{record['cell']}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um "
          f"= {area:.0f} um2")
    return [out]
