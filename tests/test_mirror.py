import klayout.db as db
import pytest

from arraysizer.layout import checks, pdk
from arraysizer.layout.mirror import Main, centroid_order, mirror_row, mos_block
from arraysizer.layout.primitives import LayoutError


@pytest.fixture
def layout():
    return pdk.new_layout()


def _centroid(order, name):
    places = [at for at, unit in enumerate(order) if unit == name]
    return sum(places) / len(places)


# CENTROID ORDER
@pytest.mark.parametrize("counts", [{"A": 2, "B": 4}, {"B": 4, "A": 2}, {"A": 2, "B": 2, "C": 6}])
def test_even_counts_share_one_centroid(counts):
    order = centroid_order(counts, "A")
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    for name, count in counts.items():
        assert order.count(name) == count
        assert _centroid(order, name) == pytest.approx(middle)


@pytest.mark.parametrize("counts", [{"R": 1, "A": 3, "B": 3}, {"A": 3, "B": 3, "R": 1}])
def test_the_reference_sits_in_the_middle(counts):
    order = centroid_order(counts, "R")
    assert order[len(order) // 2] == "R"
    assert [order.count(name) for name in counts] == list(counts.values())


def test_units_are_spread_not_grouped():
    order = centroid_order({"A": 8, "B": 8}, "A")
    assert "AAA" not in "".join(order) and "BBB" not in "".join(order)


@pytest.mark.parametrize("counts, reference, says", [
    ({"A": 0, "B": 2}, "A", "whole number of 1 or more"),
    ({"A": True, "B": 2}, "A", "whole number of 1 or more"),
    ({"A": 2.0, "B": 2}, "A", "whole number of 1 or more"),
    ({"A": 2, "B": 2}, "C", "is not among"),
])
def test_bad_counts_fail(counts, reference, says):
    with pytest.raises(LayoutError, match=says):
        centroid_order(counts, reference)


# MIRROR ROW
def _row(layout, mains=None, cascodes=True, finger_um=10.0, reference="MB0"):
    mains = mains or [Main("MB0", 3, "NB0"), Main("ME1", 6, "E1"), Main("MX1", 6, "NX1")]
    blocks = None
    if cascodes:
        blocks = {"MB0": mos_block(layout, "MB0C", "n", 80, 0.5, 4, {"d": "IB", "g": "VBN", "s": "NB0"}),
                  "MX1": mos_block(layout, "MXC1", "n", 160, 0.5, 8, {"d": "X1", "g": "VBN", "s": "NX1"})}
    return mirror_row(layout, "test", "n", finger_um, 2.0, mains, reference, "IB", "VSS", blocks)


def _pcells(cell, name):
    found = []
    for it in cell.begin_instances_rec():
        child = it.inst_cell()
        if child.is_pcell_variant() and child.pcell_declaration().name() == name:
            found.append(child.dbbox().transformed(it.dtrans() * it.inst_dtrans()))
    return sorted(found, key=lambda box: (box.bottom, box.left))


def test_mirror_row_has_a_shorted_dummy_at_each_end(layout):
    block = _row(layout, cascodes=False)
    units = sorted(_pcells(block.cell, "nmosHV"), key=lambda box: box.left)
    assert len(units) == 1 + 3 + 3 + 2  # MB0 whole, ME1 and MX1 in three units each, two dummies
    metal1 = checks.metal_pieces(block.cell, pdk.METAL1)
    rail = [p for p in block.pads if p.net == "VSS"]
    assert rail
    rail_point = db.DPoint((rail[0].lo + rail[0].hi) / 2, rail[0].y).to_itype(pdk.DBU_UM)
    rail_piece = [poly for poly in metal1.each() if poly.inside(rail_point)]
    assert len(rail_piece) == 1
    for dummy in (units[0], units[-1]):
        gate = db.Box(dummy.to_itype(pdk.DBU_UM).left, dummy.to_itype(pdk.DBU_UM).top - 400,
                      dummy.to_itype(pdk.DBU_UM).right, dummy.to_itype(pdk.DBU_UM).top)
        assert db.Region(rail_piece[0]).interacting(db.Region(gate)).count() == 1


def test_mirror_row_puts_the_reference_in_the_middle_and_its_cascode_above_it(layout):
    block = _row(layout)
    assert block.order[len(block.order) // 2] == "MB0"
    units = sorted(_pcells(block.cell, "nmosHV"), key=lambda box: box.bottom)
    mains = [box for box in units if box.height() < 12]
    cascodes = sorted([box for box in units if box.height() > 12], key=lambda box: box.left)
    assert len(cascodes) == 2 and all(c.bottom > max(m.top for m in mains) - 1.0 for c in cascodes)
    nets = {p.net for p in block.pads}
    assert {"NB0", "E1", "NX1", "IB", "VSS", "X1", "VBN"} <= nets
    drains = [p for p in block.pads if p.layer == "Metal2" and p.net in ("NB0", "E1", "NX1") and p.y < 10]
    assert sorted(p.net for p in drains) == ["E1", "NB0", "NX1"]


def test_mirror_row_is_symmetric_for_even_units(layout):
    block = _row(layout, mains=[Main("MA", 4, "A"), Main("MB", 8, "B")], cascodes=False, reference="MA")
    units = sorted(_pcells(block.cell, "nmosHV"), key=lambda box: box.left)
    left, right = units[0].left, units[-1].right
    middle = (left + right) / 2
    assert block.order == block.order[::-1]
    assert abs(sum(box.center().x for box in units) / len(units) - middle) < 0.01


@pytest.mark.parametrize("count, fails", [(3, False), (4, True)])
def test_drain_lines_must_fit_the_finger(layout, count, fails):
    mains = [Main(f"M{k}", 2, f"D{k}") for k in range(count)]
    if fails:
        with pytest.raises(LayoutError, match="drain lines need fingers"):
            mirror_row(layout, "lines", "n", 3.0, 2.0, mains, "M0", "G", "VSS")
    else:
        mirror_row(layout, "lines", "n", 3.0, 2.0, mains, "M0", "G", "VSS")


@pytest.mark.parametrize("kwargs, says", [
    ({"kind": "x"}, "kind must be"),
    ({"mains": []}, "needs main devices"),
    ({"mains": [Main("A", 2, "D"), Main("A", 2, "E")]}, "share a name"),
    ({"cascodes": {"Z": None}}, "no main devices"),
])
def test_bad_mirror_rows_fail(layout, kwargs, says):
    args = {"kind": "n", "mains": [Main("A", 2, "D"), Main("B", 2, "E")], "cascodes": None}
    args.update(kwargs)
    with pytest.raises(LayoutError, match=says):
        mirror_row(layout, "bad", args["kind"], 10.0, 2.0, args["mains"], "A", "G", "VSS", args["cascodes"])


# SINGLE DEVICE
def test_mos_block_pads_sit_on_their_bars(layout):
    block = mos_block(layout, "M", "p", 60, 0.5, 6, {"s": "VDD", "d": "Z", "g": "VBP"})
    by_net = {p.net: p for p in block.pads}
    assert set(by_net) == {"VDD", "Z", "VBP"}
    metal2 = checks.metal_pieces(block.cell, pdk.METAL2)
    for net in ("VDD", "Z"):
        pad = by_net[net]
        for x in (pad.lo, pad.hi):
            point = db.DPoint(x, pad.y).to_itype(pdk.DBU_UM)
            assert any(poly.inside(point) for poly in metal2.each()), net


def test_a_finger_too_short_for_two_bars_fails(layout):
    with pytest.raises(LayoutError, match="too short for two Metal2 bars"):
        mos_block(layout, "M", "n", 2.0, 0.5, 1, {"s": "S", "d": "D", "g": "G"})
