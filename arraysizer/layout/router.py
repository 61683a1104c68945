from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import pdk
from .mirror import Pad
from .primitives import LayoutError, label, via_stack

STRAP_GAP_UM = 0.35      # between strap edges (Mn.b 0.21, Mn.e 0.24 beside a wide strap)
TRACK_GAP_UM = 0.35
TRUNK_GAP_UM = 0.50
TRACK_MARGIN_UM = 0.40   # row edge to its first and last track
# Wire resistance moves mirror ratios: 1 mV between two sources of a mirror at gm/Id near
# 15 /V is 1.5 % of its current. So the supplies run wide, with a pad every 10 um of each source
# rail, and the nets that carry a diode's current or the X current run 1 um wide.
POWER = {"VDD", "VSS"}
# Nets that carry a diode's current past the gates of its mirror, or the X current.
HEAVY = {"IB", "PBC", "VBP", "VBN", "D41", "D42", "PM1", "PM2", "X1", "X2", "E1", "B4",
         "C41", "C42"}



def strap_w_um(pad: Pad) -> float:
    """1 um on a supply pad with room for it; a ring tie or a one-finger device's bar takes 0.3 um."""
    return 1.0 if pad.net in POWER and pad.hi - pad.lo >= 0.5 else 0.30


def track_w_um(net: str, row_kind: str = "n") -> float:
    if net in POWER:
        return 1.5 if row_kind == "hbt" else 3.0  # the HBT row's supplies carry its cascodes' current only
    return 1.0 if net in HEAVY else 0.30


def trunk_w_um(net: str) -> float:
    return 4.0 if net in POWER else 1.0 if net in HEAVY else 0.30


def _snap(x_um: float) -> float:
    return round(x_um / pdk.GRID_UM) * pdk.GRID_UM


def _box(x: float, y: float, w: float, h: float) -> db.DBox:
    return db.DBox(_snap(x - w / 2), _snap(y - h / 2), _snap(x + w / 2), _snap(y + h / 2))


@dataclass
class Row:
    kind: str                    # 'n', 'p' (MOS rows, by device kind) or 'hbt'
    blocks: list
    box: db.DBox = None          # the ring's outer box, or the HBT groups' extent
    pads: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    loose: list = field(default_factory=list)  # blocks in rings of their own, right of the row's ring


class Router:
    """Straps, tracks and trunks over placed rows; the builder holds layout and top."""

    def assign_tracks(self, row: Row) -> float:
        """Tracks over the row, nets ordered by the mean height of their pads; returns the height
        that they need beyond the row's top."""
        ys: dict = {}
        for pad in row.pads:
            ys.setdefault(pad.net, []).append(pad.y)
        nets = sorted(ys, key=lambda n: sum(ys[n]) / len(ys[n]))
        edge = row.box.bottom + TRACK_MARGIN_UM
        for net in nets:
            w = track_w_um(net, row.kind)
            row.tracks[net] = _snap(edge + w / 2)
            edge += w + TRACK_GAP_UM
        return max(0.0, edge - TRACK_GAP_UM + TRACK_MARGIN_UM - row.box.top)

    def columns(self, row: Row) -> list:
        """One x for every pad of the row, earliest deadline first, each strap STRAP_GAP_UM from every
        strap that it passes. Straps of one net keep the gap too: two via arrays that overlap are no
        legal via (V3.a)."""
        placed = []
        for pad in sorted(row.pads, key=lambda p: (p.hi, p.lo)):
            w = strap_w_um(pad)
            low, high = self.strap_span(row, pad)
            x = _snap(pad.lo)
            moved = True
            while moved:
                moved = False
                for px, pw, other, (plow, phigh) in placed:
                    if low > phigh + STRAP_GAP_UM or high < plow - STRAP_GAP_UM:
                        continue
                    need = (w + pw) / 2 + STRAP_GAP_UM
                    if abs(x - px) < need - 1e-6:
                        x = _snap(px + need + pdk.GRID_UM / 2)
                        moved = True
            if x > pad.hi + 1e-6:
                raise LayoutError(f"no strap column for {pad.net} at y = {pad.y:.2f} um in "
                                  f"{pad.lo:.2f}..{pad.hi:.2f} um")
            placed.append((x, w, pad, (low, high)))
        return [(x, w, pad) for x, w, pad, _ in placed]

    def strap_span(self, row: Row, pad: Pad) -> tuple:
        ty, tw = row.tracks[pad.net], track_w_um(pad.net, row.kind)
        low, high = min(pad.y - 0.15, ty - tw / 2), max(pad.y + 0.15, ty + tw / 2)
        if (high - low) * strap_w_um(pad) < pdk.METALN_AREA_UM2 + 0.01:  # Mn.d: a pad on its own track
            middle = (low + high) / 2
            low, high = middle - 0.3, middle + 0.3
        return low, high

    def route(self, placed: list, ports: list, width: float) -> db.Cell:
        """Straps, tracks and trunks for rows placed with their columns."""
        count: dict = {}
        for row, _ in placed:
            for net in row.tracks:
                count[net] = count.get(net, 0) + 1
        missing = [p for p in ports if p not in count]
        if missing:
            raise LayoutError(f"ports with no device terminal: {missing}")
        trunks = self.trunks(placed, [n for n in count if count[n] > 1], width)

        m3, m4, m5 = (pdk.layer(self.layout, m) for m in (pdk.METAL3, pdk.METAL4, pdk.METAL5))
        labelled = set()
        for row, columns in placed:
            reach: dict = {}
            for x, w, pad in columns:
                ty, tw = row.tracks[pad.net], track_w_um(pad.net, row.kind)
                via_stack(self.layout, self.top, _box(x, pad.y, max(w - 0.1, pdk.VIA_UM), pdk.VIA_UM),
                          pad.layer, "Metal3", joined=("Metal3",))
                low, high = self.strap_span(row, pad)
                self.top.shapes(m3).insert(_box(x, (low + high) / 2, w, high - low))
                self._via(x, ty, w, tw, "Metal3")
                reach.setdefault(pad.net, []).append((x, w))
            for net, ty in row.tracks.items():
                tw = track_w_um(net, row.kind)
                xs = reach[net] + ([(trunks[net], trunk_w_um(net))] if net in trunks else [])
                lo = min(x - w / 2 for x, w in xs)
                hi = max(x + w / 2 for x, w in xs)
                if hi - lo < 0.6:
                    hi = lo + 0.6
                self.top.shapes(m4).insert(db.DBox(_snap(lo), _snap(ty - tw / 2), _snap(hi), _snap(ty + tw / 2)))
                if net in trunks:
                    self._via(trunks[net], ty, trunk_w_um(net), tw, "Metal4")
                if net in ports and net not in labelled:
                    label(self.top, "Metal4", net, _snap(reach[net][0][0]), ty)
                    labelled.add(net)
        for net, x in trunks.items():
            ys = [(row.tracks[net], track_w_um(net, row.kind)) for row, _ in placed if net in row.tracks]
            bw = trunk_w_um(net)
            self.top.shapes(m5).insert(db.DBox(_snap(x - bw / 2), _snap(min(y - w / 2 for y, w in ys)),
                                               _snap(x + bw / 2), _snap(max(y + w / 2 for y, w in ys))))
        return self.top

    def trunks(self, placed: list, nets: list, width: float) -> dict:
        """A Metal5 x for each net in more than one row, near the middle of its pads, TRUNK_GAP_UM apart."""
        want = {}
        for net in nets:
            xs = sorted(x for _, columns in placed for x, _, pad in columns if pad.net == net)
            want[net] = xs[len(xs) // 2]
        order = sorted(nets, key=lambda n: want[n])
        xs = {}
        last = None
        for net in order:
            w = trunk_w_um(net)
            x = want[net] if last is None else max(want[net], last[0] + (last[1] + w) / 2 + TRUNK_GAP_UM)
            xs[net] = _snap(x)
            last = (xs[net], w)
        right = width
        for net in reversed(order):
            w = trunk_w_um(net)
            xs[net] = _snap(min(xs[net], right - w / 2))
            right = xs[net] - w / 2 - TRUNK_GAP_UM
        if order and xs[order[0]] - trunk_w_um(order[0]) / 2 < 0:
            raise LayoutError(f"{len(order)} trunks do not fit in {width:.1f} um")
        return xs

    def _via(self, x: float, y: float, w: float, h: float, frm: str) -> None:
        to = "Metal4" if frm == "Metal3" else "Metal5"
        via_stack(self.layout, self.top, _box(x, y, max(w - 0.1, pdk.VIA_UM), max(h - 0.1, pdk.VIA_UM)), frm, to,
                  joined=(frm, to))
