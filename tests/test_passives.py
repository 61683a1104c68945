import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from arraysizer.layout import checks, cmim, pdk, rppd_array as ra
from arraysizer.layout.primitives import LayoutError

ROOT = Path(__file__).resolve().parents[1]
GRID = pdk.GRID_UM + 1e-9


@pytest.fixture
def layout():
    return pdk.new_layout()


def _kit_rules():
    return json.loads(pdk.kit_rule_file().read_text())["drc_rules"]


# CONNECTIVITY OF A DRAWN ARRAY

class _Nets:
    """Flat union of conductors: layer pairs joined through a via layer, each merged piece one node."""

    def __init__(self, cell, stack):
        self.pieces = {}
        for metal in {layer for below, _, above in stack for layer in (below, above)}:
            self.pieces[metal] = list(checks.metal_pieces(cell, metal).each())
        self.parent = {(metal, at): (metal, at) for metal, pieces in self.pieces.items() for at in range(len(pieces))}
        for below, via, above in stack:
            for square in checks.metal_pieces(cell, via).each():
                centre = square.bbox().center()
                self._join(self._find_piece(below, centre), self._find_piece(above, centre))

    def _find_piece(self, metal, point):
        for at, piece in enumerate(self.pieces[metal]):
            if piece.bbox().contains(point) and piece.inside(point):
                return metal, at
        raise AssertionError(f"no {metal} under {point}")

    def _root(self, node):
        while self.parent[node] != node:
            node = self.parent[node]
        return node

    def _join(self, first, second):
        self.parent[self._root(first)] = self._root(second)

    def at(self, metal, x_um, y_um):
        return self._root(self._find_piece(metal, db.Point(round(x_um / pdk.DBU_UM), round(y_um / pdk.DBU_UM))))


def _legs(cell):
    """Each rppd instance as (column, row, bottom head point, top head point), positions counted from 0."""
    layout = cell.layout()
    found = []
    for inst in cell.each_inst():
        leg = layout.cell(inst.cell_index)
        heads = sorted((p.bbox() for p in checks.metal_pieces(leg, pdk.METAL1).each()), key=lambda box: box.bottom)
        heads = [inst.dcplx_trans * box.to_dtype(pdk.DBU_UM).center() for box in heads]
        found.append((round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3), heads[0], heads[1]))
    xs = sorted({x for x, *_ in found})
    ys = sorted({y for _, y, *_ in found})
    return [(xs.index(x), ys.index(y), low, high) for x, y, low, high in found]


def _series_ok(cell, pins, footprint, dummy_net):
    nets = _Nets(cell, [(pdk.METAL1, pdk.VIA1, pdk.METAL2)])
    head = lambda point: nets.at(pdk.METAL1, point.x, point.y)  # noqa: E731
    pin = lambda box: nets.at(pdk.METAL2, box.center().x, box.center().y)  # noqa: E731
    legs = _legs(cell)
    dummy = nets.at(pdk.METAL1, pins[dummy_net][0].center().x, pins[dummy_net][0].center().y)
    rows, columns = footprint.rows, footprint.columns
    owner = {}
    for column, row, low, high in legs:
        inside = 1 <= column <= columns and 1 <= row <= rows
        name = footprint.arrangement[row - 1][column - 1] if inside else None
        if name is None:
            assert head(low) == dummy and head(high) == dummy, (column, row)
            continue
        owner.setdefault(name, []).append((head(low), head(high)))
    assert sorted(owner) == sorted({name for row in footprint.arrangement for name in row})
    used = {}
    for name, edges in owner.items():
        degree = {}
        for low, high in edges:
            assert low != high, f"{name}: a leg is shorted"
            for net in (low, high):
                degree[net] = degree.get(net, 0) + 1
                assert used.setdefault(net, name) == name, f"{name} shares a net with {used[net]}"
        ends = {net for net, count in degree.items() if count == 1}
        assert ends == {pin(pins[f"{name}.a"]), pin(pins[f"{name}.b"])}, name
        assert all(count <= 2 for count in degree.values()), name
        assert len(degree) == len(edges) + 1, f"{name}: its legs are not one chain"
        assert dummy not in degree
    return owner


def _centroid(arrangement, name):
    cells = [(c, r) for r, row in enumerate(arrangement) for c, held in enumerate(row) if held == name]
    return sum(c for c, _ in cells) / len(cells), sum(r for _, r in cells) / len(cells)


# RPPD ARRAY

def test_rppd_limits_are_the_kits():
    kit = _kit_rules()
    assert ra.RPPD_W_MIN_UM == kit["Rppd_a"] and ra.RPPD_L_MIN_UM == kit["Rppd_e"]
    assert ra.LEG_SPACE_UM == kit["Gat_b"]
    assert 2 * kit["Rppd_b"] >= ra.LEG_SPACE_UM  # neighbours' pSD merge
    assert ra.CHANNEL_MIN_UM == pytest.approx(kit["pSD_b"] + 2 * kit["Rppd_b"])
    declaration = pdk.load_library().layout().pcell_declaration("rppd")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    assert (defaults["Wmin"], defaults["Lmin"], defaults["PSmin"]) == ("0.50u", "0.50u", "0.18u")


CASES = [(("RA", "RB"), 4, 2.0, 10.0, "ABBA", 4), (("RA", "RB"), 4, 2.0, 10.0, "ABAB", 4),
         (("RA", "RB"), 3, 2.0, 10.0, "ABBA", 6), (("RA", "RB"), 5, 1.0, 3.0, "ABAB", 10),
         (("RA", "RB", "RC"), 3, 1.0, 4.0, "ABAB", 3), (("RA", "RB"), 3, 2.0, 6.0, "ABBA", 2),
         (("RA", "RB"), 4, 0.5, 2.0, "ABBA", 4), (("R1", "R3"), 8, 6.05, 51.35, "ABBA", 8),
         (("RA", "RB"), 6, 1.5, 7.25, "ABBA", None)]


@pytest.mark.parametrize("names, legs, w_um, l_um, pattern, columns", CASES)
def test_rppd_footprint_is_the_drawn_box(layout, names, legs, w_um, l_um, pattern, columns):
    before = ra.rppd_footprint(names, legs, w_um, l_um, pattern, columns)
    cell, pins, footprint = ra.rppd_array(layout, names, legs, w_um, l_um, pattern, columns)
    assert footprint == before
    box = cell.dbbox()
    assert abs(box.width() - footprint.width_um) <= GRID and abs(box.height() - footprint.height_um) <= GRID
    assert footprint.area_um2 == pytest.approx(sum(footprint.parts_um2.values()))
    assert footprint.parts_um2["body_um2"] == pytest.approx(len(names) * legs * w_um * l_um)
    assert min(footprint.parts_um2.values()) > 0
    rows, columns = footprint.rows, footprint.columns
    assert cell.child_instances() == (rows + 2) * (columns + 2)
    assert sum(len(row) for row in footprint.arrangement) == len(names) * legs
    _series_ok(cell, pins, footprint, "VSS")
    for name in names:
        for end in "ab":
            metal = pins[f"{name}.{end}"]
            assert abs(metal.left - box.left) < GRID or abs(metal.right - box.right) < GRID


def test_the_r3_array_footprint():
    footprint = ra.rppd_footprint(("R1", "R3"), 8, 6.05, 51.35, "ABBA", 8)
    assert (footprint.rows, footprint.columns) == (2, 8)
    assert footprint.width_um == pytest.approx(10 * 6.05 + 9 * ra.LEG_SPACE_UM + 2 * 0.2)
    assert footprint.parts_um2["body_um2"] == pytest.approx(16 * 6.05 * 51.35)
    assert footprint.parts_um2["heads_um2"] == pytest.approx(16 * 6.05 * 2 * 0.61)
    assert footprint.parts_um2["dummy_legs_um2"] == pytest.approx(4 * 6.05 * (51.35 + 1.22))
    assert footprint.parts_um2["dummy_rows_um2"] == pytest.approx(2 * 10 * 6.05 * (ra.DUMMY_ROW_L_UM + 1.22))


@pytest.mark.parametrize("names, legs, pattern, columns", [(("A", "B"), 4, "ABBA", 4), (("A", "B"), 8, "ABBA", 8),
                                                           (("A", "B"), 4, "ABAB", 4), (("A", "B"), 2, "ABBA", 2),
                                                           (("A", "B", "C"), 4, "ABBA", 6)])
def test_rppd_rows_share_one_centroid(names, legs, pattern, columns):
    arrangement = ra.rppd_footprint(names, legs, 2.0, 5.0, pattern, columns).arrangement
    centroids = {_centroid(arrangement, name) for name in names}
    assert len(centroids) == 1, centroids


@pytest.mark.parametrize("columns, rows", [(6, (tuple("ABBAAB"),)), (2, (tuple("AB"), tuple("BA"), tuple("AB")))])
def test_rppd_odd_legs_miss_the_centroid_by_less_than_a_leg(columns, rows):
    arrangement = ra.rppd_footprint(("A", "B"), 3, 2.0, 5.0, "ABBA", columns).arrangement
    assert arrangement == rows
    (ax, ay), (bx, by) = _centroid(arrangement, "A"), _centroid(arrangement, "B")
    assert 0 < abs(ax - bx) < 1 and ay == by


def test_rppd_patterns():
    assert ra.rppd_footprint(("A", "B"), 4, 2.0, 5.0, "ABBA", 8).arrangement == (tuple("ABBAABBA"),)
    assert ra.rppd_footprint(("A", "B"), 4, 2.0, 5.0, "ABAB", 4).arrangement == (tuple("ABAB"), tuple("BABA"))
    assert ra.rppd_footprint(("A", "B", "C"), 2, 2.0, 5.0, "ABBA", 6).arrangement == (tuple("ABCCBA"),)


def test_rppd_default_columns_give_the_squarest_box():
    chosen = ra.rppd_footprint(("R1", "R3"), 8, 6.05, 51.35)
    others = [ra.rppd_footprint(("R1", "R3"), 8, 6.05, 51.35, "ABBA", 2 * k) for k in (1, 2, 4, 8)]
    aspect = lambda f: abs(math.log(f.width_um / f.height_um))  # noqa: E731
    assert aspect(chosen) == min(aspect(f) for f in others)


def test_rppd_dummies_carry_their_net(layout):
    cell, pins, _ = ra.rppd_array(layout, ("RA", "RB"), 2, 2.0, 4.0, "ABBA", 4, dummy_net="SUB")
    metal = checks.metal_pieces(cell, pdk.METAL1)
    assert checks.labels_on(cell, pins["SUB"]) == ["SUB"]
    assert len(pins["SUB"]) == 6
    dummy = metal.interacting(db.Region(pins["SUB"][0].to_itype(pdk.DBU_UM)))
    assert dummy.count() == 1
    for side in pins["SUB"]:
        assert not dummy.interacting(db.Region(side.to_itype(pdk.DBU_UM))).is_empty()


def test_rppd_wide_legs_take_two_stubs_and_narrow_ones_one():
    assert ra.rppd_footprint(("A", "B"), 4, 0.8, 2.0, "ABAB", 4).rows == 2
    with pytest.raises(LayoutError, match="too narrow"):
        ra.rppd_footprint(("A", "B"), 4, 0.795, 2.0, "ABAB", 4)


@pytest.mark.parametrize("args, says", [
    ((("RA", "RB"), 0, 2.0, 10.0), "legs"),
    ((("RA", "RB"), ra.LEGS_MAX + 1, 2.0, 10.0), "legs"),
    ((("RA", "RB"), 2.5, 2.0, 10.0), "legs"),
    ((("RA", "RB"), 4, 0.495, 10.0), "Rppd.a"),
    ((("RA", "RB"), 4, 2.0, 0.495), "Rppd.e"),
    ((("RA", "RB"), 4, 2.002, 10.0), "grid"),
    ((("RA", "RB"), 4, float("nan"), 10.0), "number"),
    ((("RA",), 4, 2.0, 10.0), "two or more"),
    (("RA", 4, 2.0, 10.0), "list of names"),
    ((("RA", "RA"), 4, 2.0, 10.0), "repeat"),
    ((("RA", "R.B"), 4, 2.0, 10.0), "plain word"),
    ((("RA", ""), 4, 2.0, 10.0), "plain word"),
])
def test_rppd_refuses_what_it_cannot_draw(args, says):
    with pytest.raises(LayoutError, match=says):
        ra.rppd_footprint(*args)


@pytest.mark.parametrize("pattern, columns, says", [("AABB", None, "pattern"), ("abba", None, "pattern"),
                                                    ("", None, "pattern"), ("ABBA", 3, "columns"),
                                                    ("ABBA", 6, "columns"), ("ABBA", 1, "columns"),
                                                    ("ABBA", 10, "columns")])
def test_rppd_refuses_other_patterns_and_row_lengths(pattern, columns, says):
    with pytest.raises(LayoutError, match=says):
        ra.rppd_footprint(("RA", "RB"), 4, 2.0, 10.0, pattern, columns)


def test_rppd_refuses_a_bad_dummy(layout):
    with pytest.raises(LayoutError, match="dummy_l_um"):
        ra.rppd_footprint(("RA", "RB"), 4, 2.0, 10.0, dummy_l_um=0.495)
    for net in ("", None, "RA", "RB.a"):
        with pytest.raises(LayoutError, match="dummy_net"):
            ra.rppd_array(layout, ("RA", "RB"), 4, 2.0, 10.0, dummy_net=net)


# CMIM ARRAY

def test_cmim_rules_are_the_kits():
    kit = _kit_rules()
    for ours, key in ((cmim.MIM_W_MIN_UM, "Mim_a"), (cmim.METAL5_MIM_ENC_UM, "Mim_c"),
                      (cmim.TOPMETAL1_MIM_SPACE_UM, "Mim_e"), (cmim.MIM_AREA_MAX_UM2, "Mim_g"),
                      (cmim.MIM_CHIP_AREA_MAX_UM2, "Mim_gR"), (cmim.METALN_WIDE_SPACE_UM, "Mn_f"),
                      (cmim.TOPVIA1_UM, "TV1_a"), (cmim.TOPVIA1_METAL5_ENC_UM, "TV1_c"),
                      (cmim.TOPVIA1_TOPMETAL1_ENC_UM, "TV1_d"), (cmim.TOPMETAL1_W_UM, "TM1_a"),
                      (cmim.TOPMETAL1_SPACE_UM, "TM1_b")):
        assert ours == pytest.approx(kit[key]), key


def test_cmim_capacitance_is_the_kits_model():
    models = pdk.kit_root() / "libs.tech/ngspice/models"
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (models / "capacitors_mod.lib").read_text())
    assert core, "no cmim_core model in the kit's capacitors_mod.lib"
    assert "CJ=cap_carea" in core.group(1)
    assert float(re.search(r"CJSW=([0-9.Ee+-]+)", core.group(1)).group(1)) == pytest.approx(
        cmim.CMIM_EDGE_FF_UM * 1e-15)
    corners = (models / "cornerCAP.lib").read_text()
    for corner, scale in cmim.CAP_CORNERS.items():
        block = re.search(rf"\.LIB cap_{corner}\n(.*?)\.ENDL", corners, re.S)
        assert block, f"no cap_{corner} in the kit's cornerCAP.lib"
        value = re.search(r"cap_carea\s*=\s*(?:([0-9.]+)\*)?([0-9.Ee+-]+)", block.group(1))
        assert float(value.group(1) or 1) * float(value.group(2)) == pytest.approx(
            cmim.CMIM_AREA_FF_UM2 * scale * 1e-15)


def test_cmim_capacitance_against_a_hand_calculation():
    # 10 x 10 um: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF a unit
    assert cmim.cmim_capacitance_ff(4, 10.0, 10.0) == pytest.approx(606.4)
    assert cmim.cmim_capacitance_ff(4, 10.0, 10.0, "bcs") == pytest.approx(4 * (135.0 + 1.6))
    assert cmim.cmim_capacitance_ff(1, 5.0, 2.5, "wcs") == pytest.approx(1.65 * 12.5 + 0.04 * 15)
    with pytest.raises(LayoutError, match="corner"):
        cmim.cmim_capacitance_ff(1, 5.0, 5.0, "tt")
    with pytest.raises(LayoutError, match="units"):
        cmim.cmim_capacitance_ff(0, 5.0, 5.0)


@pytest.mark.parametrize("rows, columns, w_um, l_um, dummies", [(2, 2, 5.0, 5.0, True), (1, 3, 1.64, 2.5, False),
                                                                (3, 1, 7.2, 3.3, True), (1, 1, 1.64, 1.64, True),
                                                                (2, 3, 6.99, 6.99, False)])
def test_cmim_footprint_is_the_drawn_box(layout, rows, columns, w_um, l_um, dummies):
    before = cmim.cmim_footprint(rows, columns, w_um, l_um, dummies)
    cell, pins, footprint = cmim.cmim_array(layout, rows, columns, w_um, l_um, dummies)
    assert footprint == before
    box = cell.dbbox()
    assert abs(box.width() - footprint.width_um) <= GRID and abs(box.height() - footprint.height_um) <= GRID
    assert footprint.area_um2 == pytest.approx(sum(footprint.parts_um2.values()))
    assert footprint.parts_um2["capacitor_um2"] == pytest.approx(rows * columns * w_um * l_um)
    ring = 2 if dummies else 0
    assert cell.child_instances() == (rows + ring) * (columns + ring)
    assert box.width() == pytest.approx((columns + ring) * (w_um + cmim.UNIT_SPACE_UM) - cmim.UNIT_SPACE_UM + 1.2)


def test_cmim_plates_join_the_units_and_the_dummies_apart(layout):
    cell, pins, _ = cmim.cmim_array(layout, 2, 3, 5.0, 5.0, dummy_net="VSS")
    nets = _Nets(cell, [(cmim.METAL5, cmim.TOPVIA1, cmim.TOPMETAL1)])
    top = nets.at(cmim.TOPMETAL1, pins["top"].center().x, pins["top"].center().y)
    bottom = nets.at(cmim.METAL5, pins["bottom"].left + 0.1, pins["bottom"].center().y)
    dummy = nets.at(cmim.TOPMETAL1, pins["VSS"][0].center().x, pins["VSS"][0].center().y)
    assert len({top, bottom, dummy}) == 3
    assert checks.metal_pieces(cell, cmim.TOPMETAL1).count() == 2
    assert checks.metal_pieces(cell, cmim.METAL5).count() == 2
    active = db.Region(pins["top"].to_itype(pdk.DBU_UM))
    mims = checks.metal_pieces(cell, cmim.MIM)
    assert mims.count() == 20
    assert mims.inside(active).count() == 6
    for mim in mims.each():
        centre = mim.bbox().center()
        point = centre.to_dtype(pdk.DBU_UM)
        over = nets.at(cmim.TOPMETAL1, point.x, point.y)
        under = nets.at(cmim.METAL5, point.x, point.y)
        assert (over, under) in ((top, bottom), (dummy, dummy))
    assert checks.labels_on(cell, pins["VSS"], label_layer=cmim.TOPMETAL1_LABEL) == ["VSS"]
    assert checks.ring_is_closed(pins["VSS"], pins["bottom"])


@pytest.mark.parametrize("args, says", [((0, 2, 5.0, 5.0), "rows"), ((2, 0, 5.0, 5.0), "columns"),
                                        ((2, 2, 1.635, 5.0), "TM1.a"), ((2, 2, 5.0, 1.635), "TM1.a"),
                                        ((1, 1, 75.005, 75.0), "MIM.g"), ((1, 1, 5.002, 5.0), "grid"),
                                        ((9, 9, 38.01, 38.01), "MIM.gR"), ((2, 2, 5.0, 5.0, "yes"), "dummies")])
def test_cmim_refuses_what_it_cannot_draw(args, says):
    with pytest.raises(LayoutError, match=says):
        cmim.cmim_footprint(*args)


def test_cmim_limits_themselves_are_drawn():
    assert cmim.cmim_footprint(1, 1, 75.0, 75.0, dummies=False).parts_um2["capacitor_um2"] == pytest.approx(5625)
    assert cmim.cmim_footprint(9, 9, 38.005, 38.005).parts_um2["capacitor_um2"] == pytest.approx(81 * 38.005 ** 2)


def test_cmim_refuses_a_dummy_net_named_like_a_plate(layout):
    for net in ("top", "", None):
        with pytest.raises(LayoutError, match="dummy_net"):
            cmim.cmim_array(layout, 2, 2, 5.0, 5.0, dummy_net=net)


# SAMPLES AND THE KIT'S DECK

def _samples():
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    try:
        import passive_samples
    finally:
        sys.path.pop(0)
    return passive_samples


def _drc(gds):
    deck = pdk.kit_root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    report, log = gds.with_suffix(".lyrdb"), gds.with_suffix(".log")
    run = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", f"log={log}", "-rd", "threads=1"], capture_output=True, text=True, timeout=50)
    return gds.stem, run, report, log


def test_every_sample_is_clean_in_the_kits_deck(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH: the kit's DRC can't run"
    samples = _samples()
    written = samples.write(tmp_path)
    assert {path.stem for path in written} == set(samples.SAMPLES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(_drc, written))
    for name, run, report, log in results:
        assert run.returncode == 0, f"{name}: klayout exited {run.returncode}\n{run.stderr[-2000:]}"
        assert report.is_file(), f"{name}: the deck wrote no report"
        assert log.is_file() and "completed in" in log.read_text(), f"{name}: the deck did not finish"
        text = report.read_text()
        assert f"<top-cell>{name}</top-cell>" in text and "<categories>" in text, f"{name}: report unread"
        items = text.count("<item>")
        assert items == 0, f"{name}: {items} DRC items, " + ", ".join(
            sorted(set(re.findall(r"<category>'?([^<']+)'?</category>", text))))


def test_lvs_samples_carry_their_schematic(tmp_path):
    samples = _samples()
    for path in samples.write(tmp_path, ["lvs_rppd", "lvs_cmim"]):
        spice = path.with_suffix(".spice").read_text()
        ports = spice.splitlines()[0].split()[2:]
        labels = set()
        top = db.Layout()
        top.read(str(path))
        for layer in top.layer_indexes():
            for shape in top.top_cell().shapes(layer).each():
                if shape.is_text():
                    labels.add(shape.text_string)
        assert set(ports) <= labels, (path.stem, ports, labels)
