from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import pdk
from .mirror import Block, Main, Pad, mirror_row, mos_block
from .hbt import hbt_group
from .primitives import RING_GAP_UM, RING_W_UM, LayoutError, guard_ring
from .router import POWER, Row, Router, _snap

BLOCK_GAP_UM = 0.9       # between blocks in a row (TGO.e 0.86 um), and between HBT groups
ROW_FILLS = (1.1, 1.3, 1.6, 2.0, 2.5)  # row widths tried, as shares of the widest block
LOOSE_GAP_UM = 1.0       # ring to ring beside a row (NW.d, NW.e)
ROW_GAP_UM = {True: 0.6, False: 1.0}  # ring to ring: rings of one kind, of two kinds (NW.d, NW.e)
# ring to ring where both rows hold an NWell ring, so that the two NWells keep NW.b
NWELL_ROW_GAP_UM = round(2 * pdk.NWELL_TIE_ENC_UM + pdk.NWELL_SPACE_UM, 3)
RING_RISE_UM = RING_GAP_UM + RING_W_UM + pdk.GRID_UM  # a MOS row's ring outer edge to its blocks
HBT_PAD_PITCH_UM = 0.65  # b, e and c pads of an npn13G2 side by side, clear of its emitter Metal2
RING_KIND = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RING_OF = {"n": "p", "p": "n"}
RING_NET = {"p": "VSS", "n": "VDD"}


def _span(blocks: list, loose: list, ringed: bool) -> float:
    """The width of a row: its blocks side by side in one ring (or none), then each loose block in
    a ring of its own."""
    width = sum(b.box.width() for b in blocks) + BLOCK_GAP_UM * max(len(blocks) - 1, 0)
    if ringed and blocks:
        width += 2 * RING_RISE_UM
    for b in loose:
        width += (LOOSE_GAP_UM if width else 0.0) + b.box.width() + 2 * RING_RISE_UM
    return width


def _has_nwell(row) -> bool:
    return row.kind == "p" or any(b.kind == "p" for b in row.loose)


def row_gap(lower, upper) -> float:
    if _has_nwell(lower) and _has_nwell(upper):
        return NWELL_ROW_GAP_UM
    return ROW_GAP_UM[lower.kind == upper.kind and upper.kind != "hbt"]


def _area(rows: list) -> float:
    """A plan's area before routing: its widest row times the rows' heights and gaps."""
    width = max(_span(r.blocks, r.loose, r.kind != "hbt") for r in rows)
    height = 0.0
    for at, row in enumerate(rows):
        parts = row.blocks + row.loose
        ring = 2 * RING_RISE_UM if row.kind != "hbt" or row.loose else 0.0
        height += max(b.box.height() for b in parts) + ring
        if at:
            height += row_gap(rows[at - 1], row)
    return width * height


def cascode_of(devices: dict, main: dict):
    """The MOS whose source is main's drain, of main's model: its cascode, or None."""
    if main["nets"]["d"] in POWER:  # a MOS capacitor
        return None
    for d in devices.values():
        if d is not main and d["model"] == main["model"] and d["nets"]["s"] == main["nets"]["d"]:
            return d
    return None


class Builder(Router):
    def __init__(self, record: dict):
        self.record = record
        self.layout = pdk.new_layout()
        self.top = self.layout.create_cell(record["cell"])
        self.devices = {d["name"]: d for d in record["devices"]}
        self.drawn: set = set()

    # BLOCKS
    def block(self, d: dict) -> Block:
        self.drawn.add(d["name"])
        kind = RING_KIND[d["model"]]
        return mos_block(self.layout, d["name"], kind, d["w_um"], d["l_um"], d["ng"], d["nets"])

    def hbt_groups(self) -> list:
        """Two HBT groups, each in one ring with its collector cascodes beside it: the input stack
        (Q1, Q2, Q3) and the X followers."""
        hbts = [d for d in self.record["devices"] if d["model"] == "npn13G2"]
        ports = set(self.record["ports"])
        groups = [[d for d in hbts if d["nets"]["e"] not in ports], [d for d in hbts if d["nets"]["e"] in ports]]
        return [self.hbt_group(members) for members in groups if members]

    def hbt_group(self, members: list) -> Block:
        cascodes = []
        for q in members:
            self.drawn.add(q["name"])
            for m in self.devices.values():
                if m["model"] != "npn13G2" and m["nets"]["s"] == q["nets"]["c"] and m["name"] not in self.drawn:
                    cascodes.append(self.block(m))
                    break
        kinds = [RING_KIND[self.devices[c.order[0]]["model"]] for c in cascodes]
        cell, pins = hbt_group(self.layout, [q["nx"] for q in members],
                               [(c.cell, kind) for c, kind in zip(cascodes, kinds)])
        pads = []
        for k, q in enumerate(members):
            mid = _snap(pins[f"{k}.e"][0].center().x)
            for term, dx in (("b", -HBT_PAD_PITCH_UM), ("e", 0.0), ("c", HBT_PAD_PITCH_UM)):
                strip = pins[f"{k}.{term}"][0]
                x, y = _snap(mid + dx), _snap(strip.center().y)
                pads.append(Pad(q["nets"][term], "Metal2" if term == "e" else "Metal1", y, x, x))
        rings = [("p", pins["ring"])] + ([("n", pins["cascode.ring"])] if "cascode.ring" in pins else [])
        for ring_kind, sides in rings:
            upper = sides[1]
            pads.append(Pad(RING_NET[ring_kind], "Metal1", _snap(upper.center().y), upper.left + 1.0,
                            upper.right - 1.0))
        for k, c in enumerate(cascodes):
            t = pins[f"cascode.{k}"]
            pads += [p.moved(t.disp.x, t.disp.y) for p in c.pads]
        return Block(cell, cell.dbbox(), pads, "hbt", [q["name"] for q in members])

    def mirrors(self, model: str) -> list:
        """Every mirror of one model (the devices of one gate, source, length and finger width, two or
        more, with their cascodes), and the devices left over, each a block of its own."""
        kind = RING_KIND[model]
        free = [d for d in self.record["devices"] if d["model"] == model and d["name"] not in self.drawn]
        cascodes = {}
        for d in free:
            c = cascode_of(self.devices, d)
            if c is not None and c["name"] not in self.drawn and d["nets"]["s"] in POWER:
                cascodes[d["name"]] = c
        mains = [d for d in free if d["nets"]["s"] in POWER]
        groups: dict = {}
        for d in mains:
            key = (d["nets"]["g"], d["nets"]["s"], d["l_um"], round(d["w_um"] / d["ng"], 4))
            groups.setdefault(key, []).append(d)
        blocks = []
        for (gate, source, l_um, finger_um), members in groups.items():
            if len(members) < 2:
                continue
            reference = _reference(members, cascodes, gate)
            built = {m["name"]: self.block(cascodes[m["name"]]) for m in members if m["name"] in cascodes}
            for m in members:
                self.drawn.add(m["name"])
            blocks.append(mirror_row(self.layout, reference["name"], kind, finger_um, l_um,
                                     [Main(m["name"], m["ng"], m["nets"]["d"]) for m in members],
                                     reference["name"], gate, source, built))
        return blocks, [self.block(d) for d in free if d["name"] not in self.drawn]

    # ROWS
    def plan_rows(self) -> list:
        """Rows from the bottom: nmos mirrors, HBT groups, pmos mirrors; the packing of the least
        estimated area among ROW_FILLS."""
        hbt = self.hbt_groups()
        mirrors, singles = {}, []
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found, left = self.mirrors(model)
            mirrors[model] = sorted(found, key=lambda b: -b.box.width())
            singles += left
        missing = set(self.devices) - self.drawn
        if missing:
            raise LayoutError(f"devices that no row holds: {', '.join(sorted(missing))}")
        widest = max([_span([b], [], True) for found in mirrors.values() for b in found] + [_span(hbt, [], False)])
        plans = [self.pack(mirrors, singles, hbt, fill * widest) for fill in ROW_FILLS]
        return min(plans, key=_area)

    def pack(self, mirrors: dict, singles: list, hbt: list, limit: float) -> list:
        """The mirrors of one kind packed widest first, each into the row that it leaves narrowest,
        up to limit; then each single device in a row of its kind, or in a ring of its own beside
        any row, wherever the row stays narrowest."""
        rows = []
        for model, found in mirrors.items():
            packed = []
            for b in found:
                widths = [_span(row + [b], [], True) for row in packed]
                fits = [at for at, width in enumerate(widths) if width <= limit + 1e-6]
                if fits:
                    packed[min(fits, key=lambda at: widths[at])].append(b)
                else:
                    packed.append([b])
            if model == "sg13_hv_nmos":
                # the row that sinks the HBTs' emitters lies next to them
                emitters = {d["nets"]["e"] for d in self.devices.values() if d["model"] == "npn13G2"}
                packed.sort(key=lambda row: sum(p.net in emitters for b in row for p in b.pads))
            rows += [Row(RING_KIND[model], row) for row in packed]
            if model == "sg13_hv_nmos":
                rows.append(Row("hbt", list(hbt)))

        for b in sorted(singles, key=lambda b: -b.box.width()):
            options = []
            for row in rows:
                ringed = row.kind != "hbt"
                if row.kind == b.kind:
                    options.append((_span(row.blocks + [b], row.loose, ringed), row, False))
                options.append((_span(row.blocks, row.loose + [b], ringed), row, True))
            width, row, loose = min(options, key=lambda option: option[0])
            if width > limit + 1e-6:
                rows.append(Row(b.kind, [b]))
            elif loose:
                row.loose.append(b)
            else:
                row.blocks.append(b)
        return rows

    def place_row(self, row: Row, y0: float, width: float) -> None:
        ringed = row.kind != "hbt"
        x = _snap((width - _span(row.blocks, row.loose, ringed)) / 2 + (RING_RISE_UM if ringed else 0.0))
        inner = db.DBox()
        for b in row.blocks:
            inner += self._place(row, b, x, y0)
            x += b.box.width() + BLOCK_GAP_UM
        row.box = self._ring(row, inner, RING_OF[row.kind]) if ringed else inner
        x = row.box.right + LOOSE_GAP_UM + RING_RISE_UM
        for b in row.loose:
            placed = self._place(row, b, x, y0)
            row.box += self._ring(row, placed, RING_OF[b.kind])
            x = row.box.right + LOOSE_GAP_UM + RING_RISE_UM

    def _place(self, row: Row, b: Block, x: float, y0: float) -> db.DBox:
        dx, dy = _snap(x - b.box.left), _snap(y0 - b.box.bottom)
        self.top.insert(db.DCellInstArray(b.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        row.pads += [p.moved(dx, dy) for p in b.pads]
        return b.box.moved(dx, dy)

    def _ring(self, row: Row, inner: db.DBox, ring: str) -> db.DBox:
        sides = guard_ring(self.layout, self.top, inner, ring, net=RING_NET[ring])
        left = sides[2]  # outside every block's columns
        row.pads.append(Pad(RING_NET[ring], "Metal1", _snap(left.center().y), _snap(left.center().x),
                            _snap(left.center().x)))
        box = db.DBox()
        for side in sides:
            box += side
        return box

    def build(self) -> db.Cell:
        ports = list(self.record["ports"])
        rows = self.plan_rows()
        width = max(_span(r.blocks, r.loose, r.kind != "hbt") for r in rows)
        y, previous = 0.0, None
        placed = []
        for row in rows:
            if previous is not None:
                y += row_gap(previous, row)
            # An HBT row has no ring of its own, but a loose block's ring reaches below it.
            ringed = row.kind != "hbt" or row.loose
            self.place_row(row, y + (RING_RISE_UM if ringed else 0.0), width)
            extra = self.assign_tracks(row)
            columns = self.columns(row)
            placed.append((row, columns))
            y = row.box.top + extra
            row.box = db.DBox(row.box.left, row.box.bottom, row.box.right, row.box.top + extra)
            previous = row
        return self.route(placed, ports, width)


def _reference(members: list, cascodes: dict, gate: str) -> dict:
    """The mirror's input: the main whose drain, or whose cascode's drain, is the gate net."""
    for m in members:
        c = cascodes.get(m["name"])
        if m["nets"]["d"] == gate or (c is not None and c["nets"]["d"] == gate):
            return m
    # no diode in this group (its gate comes from another row): the widest main stands in the middle
    return max(members, key=lambda m: (m["ng"], m["name"]))


def gate_area_um2(devices: list) -> float:
    return sum(d["w_um"] * d["l_um"] for d in devices if d["model"] != "npn13G2")


def write(cells: dict, out_dir: Path) -> list[Path]:
    """out_dir/<cell>.gds for each cell (the full cell and its variants), with its area and density."""
    written = []
    for name, cell in cells.items():
        record = {"cell": name, "ports": cell.ports, "devices": [d.as_dict() for d in cell.devices]}
        b = Builder(record)
        top = b.build()
        out = Path(out_dir) / f"{name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        options.gds2_write_timestamps = False  # two builds of one commit give one file
        b.layout.write(str(out), options)
        box = top.dbbox()
        area = box.width() * box.height()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um = {area:.0f} um2, gate density "
              f"{100 * gate_area_um2(record['devices']) / area:.1f} %")
        written.append(out)
    return written
