"""Conveyor sizing: IB from Rx = VT / (2 IB) (the CCCII paper, section II, eq. 6), the
limits the tool checks, and bad target files."""
import copy
import tomllib
from pathlib import Path

import pytest

from arraysizer.kit import density, tables
from arraysizer.kit.tables import TableError
from arraysizer.model import conveyor
from arraysizer.sizing import exccii, solve, topology

CASE = Path("tests/cases/targets_small.toml")


def _targets(**changes):
    t = tomllib.loads(CASE.read_text())["exccii"]
    t.update(changes)
    return t


def test_rx_is_vt_over_2ib_at_two_bias_currents():
    # By hand: VT at 27 C = 8.617333e-5 V/K x 300.15 K = 25.865 mV;
    # 40 uA gives 25.865 mV / 80 uA = 323.31 ohm, 10 uA gives 1293.2 ohm.
    assert conveyor.rx_translinear_ohm(40e-6, 27.0) == pytest.approx(323.31, rel=1e-4)
    assert conveyor.rx_translinear_ohm(10e-6, 27.0) == pytest.approx(1293.2, rel=1e-4)
    # At 125 C VT is 398.15 / 300.15 times larger.
    ratio = conveyor.rx_translinear_ohm(40e-6, 125.0) / conveyor.rx_translinear_ohm(40e-6, 27.0)
    assert ratio == pytest.approx(398.15 / 300.15, rel=1e-9)


def test_ib_from_rx_target():
    assert exccii.choose_ib_ua(_targets()) == pytest.approx(20.0, abs=0.05)
    assert exccii.choose_ib_ua(_targets(rx_target_ohm=323.3, ib_max_ua=80)) == 40.0


def test_rx_target_just_past_the_ib_range_fails():
    # 646.6 ohm is 20 uA. Just under 10 uA needs Rx just above 1293.2 ohm.
    assert exccii.choose_ib_ua(_targets(rx_target_ohm=1290.0)) == pytest.approx(10.0, abs=0.05)
    with pytest.raises(exccii.TargetError, match="outside 10.0..40.0"):
        exccii.choose_ib_ua(_targets(rx_target_ohm=1300.0))
    # Just over 40 uA.
    assert exccii.choose_ib_ua(_targets(rx_target_ohm=323.3)) == pytest.approx(40.0, abs=0.05)
    with pytest.raises(exccii.TargetError, match="outside 10.0..40.0"):
        exccii.choose_ib_ua(_targets(rx_target_ohm=320.0))


def test_ib_range_just_past_the_tool_range_fails():
    exccii.choose_ib_ua(_targets(ib_max_ua=80.0, rx_target_ohm=323.3))
    with pytest.raises(exccii.TargetError, match="the range the tool sizes for"):
        exccii.choose_ib_ua(_targets(ib_max_ua=80.1, rx_target_ohm=323.3))
    exccii.choose_ib_ua(_targets(ib_min_ua=5.0))
    with pytest.raises(exccii.TargetError, match="the range the tool sizes for"):
        exccii.choose_ib_ua(_targets(ib_min_ua=4.9))


def test_rx_point_just_past_the_range_fails():
    exccii.choose_ib_ua(_targets(rx_points_ua=[10, 40]))
    with pytest.raises(exccii.TargetError, match="Rx point 40.1"):
        exccii.choose_ib_ua(_targets(rx_points_ua=[10, 40.1]))


def test_missing_targets_file_fails(tmp_path):
    with pytest.raises(exccii.TargetError, match="no targets file"):
        exccii.load_targets(tmp_path / "none.toml")


def test_garbled_targets_file_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[exccii\nrx_target_ohm = \n")
    with pytest.raises(exccii.TargetError, match="not valid TOML"):
        exccii.load_targets(bad)
    text = CASE.read_text().replace("rx_target_ohm = 646.6", 'rx_target_ohm = "big"')
    bad.write_text(text)
    with pytest.raises(exccii.TargetError, match="rx_target_ohm = .big. is not a number"):
        exccii.load_targets(bad)
    text = CASE.read_text().replace("ib_max_ua = 40\n", "")
    bad.write_text(text)
    with pytest.raises(exccii.TargetError, match="has no ib_max_ua"):
        exccii.load_targets(bad)


# MARGIN CHECK

def _table(margins=None, c1=1.15, c4=2.3, ids=None):
    """An operating table of the full cell: every replica MOS 0.2 V out of triode."""
    cell = _full()
    tags = {topology.replica_tag(d.name, topology.VARIANTS["exccii"]) for d in cell.devices
            if d.is_mos}
    mos = {t: {"margin_v": 0.2, "id_a": 1e-6} for t in tags}
    for tag, value in (margins or {}).items():
        mos[tag]["margin_v"] = value
    for tag, value in (ids or {}).items():
        mos[tag]["id_a"] = value
    levels = {"Y": 1.2, "B4": 2.0, "C1": c1, "C4": c4}
    return {"levels": levels, "mos": mos}


def _full():
    from tests.test_topology import SIZES
    return topology.build(SIZES)


def _check(t, corner="slow_hot", ib=40.0):
    return exccii.check_margins({corner: {ib: t}}, _full(), topology.VARIANTS["exccii"])


def test_a_margin_just_past_each_limit_fails():
    _check(_table({"MX": 0.051}))
    with pytest.raises(exccii.MarginError, match=r"slow_hot, IB = 40 uA: MX1 Vds - Vdsat = 49 mV"):
        _check(_table({"MX": 0.049}))
    # VBC of Q1 is Y - C1: 1.2 - 1.01 = +0.19 V passes, 1.2 - 0.99 = +0.21 V fails.
    _check(_table(c1=1.01))
    with pytest.raises(exccii.MarginError, match=r"IB = 40 uA: Q1 VBC = \+0.210 V"):
        _check(_table(c1=0.99))
    # Q4's VBC is B4 - C4.
    _check(_table(c4=1.81))
    with pytest.raises(exccii.MarginError, match=r"Q41 VBC = \+0.210 V"):
        _check(_table(c4=1.79))


def test_the_mos_capacitor_is_not_judged():
    summary = _check(_table({"MCP": -0.4}))
    assert summary["slow_hot"]["40"]["least_margin"] == ["MB0C", 0.2]
    with pytest.raises(exccii.MarginError, match="MX1 Vds - Vdsat = 49 mV"):
        _check(_table({"MCP": -0.4, "MX": 0.049}))


def test_the_worst_device_is_named_in_both_orders():
    with pytest.raises(exccii.MarginError, match="MNK1 Vds - Vdsat = 30 mV"):
        _check(_table({"MX": 0.045, "MNK": 0.030}))
    with pytest.raises(exccii.MarginError, match="MX1 Vds - Vdsat = 30 mV"):
        _check(_table({"MX": 0.030, "MNK": 0.045}))
    # A VBC further past its limit than a margin is named first, and the other way round.
    with pytest.raises(exccii.MarginError, match="Q1 VBC"):
        _check(_table({"MX": 0.045}, c1=0.95))
    with pytest.raises(exccii.MarginError, match="MX1 Vds"):
        _check(_table({"MX": 0.010}, c1=0.99))
    summary = _check(_table({"MX": 0.06, "MNK": 0.07}))
    assert summary["slow_hot"]["40"]["least_margin"] == ["MX1", 0.06]
    summary = _check(_table({"MX": 0.07, "MNK": 0.06}))
    assert summary["slow_hot"]["40"]["least_margin"] == ["MNK1", 0.06]


def test_a_missing_or_garbled_table_fails():
    t = _table()
    del t["mos"]["MPF"]
    with pytest.raises(TableError, match="MPF"):
        _check(t)
    t = _table()
    t["mos"]["MPF"]["margin_v"] = "wide"
    with pytest.raises(TableError, match="not a number"):
        _check(t)
    t = _table()
    del t["levels"]["C1"]
    with pytest.raises(TableError, match="C1"):
        _check(t)


def test_supply_is_the_sum_of_the_vdd_branches_by_hand():
    # exccii_zplus draws from VDD through MVBP, MPVN, MP0, MPS, MC1 (Q1's collector),
    # MPF1 and MPK1. With each at 1 uA but MPF1 at 4 uA and MPK1 at 2 uA: 5 + 4 + 2 = 11 uA,
    # the 11 IB of the plan (architecture section 3.1).
    from tests.test_topology import SIZES
    cell = topology.build(SIZES, topology.VARIANTS["exccii_zplus"], "exccii_zplus")
    t = _table(ids={"MPF": 4e-6, "MPK": 2e-6})
    assert exccii.supply_ua(t, cell, topology.VARIANTS["exccii_zplus"]) == pytest.approx(11.0)


# DENSITY LOOKUPS

ROWS = [(1.0, 0.7, 0.20, 30.0), (2.0, 0.75, 0.25, 25.0), (4.0, 0.82, 0.30, 20.0)]


def test_density_for_a_vdsat_just_past_a_row():
    assert solve.density_for_vdsat(ROWS, 0.25) == 2.0
    assert solve.density_for_vdsat(ROWS, 0.2499) == 1.0
    with pytest.raises(solve.SizingError, match="no density"):
        solve.density_for_vdsat(ROWS, 0.1999)


def test_lookup_interpolates_in_log_density_and_fails_outside():
    # Half-way in log between 1 and 4 uA/um is 2: the middle row.
    assert density.lookup([ROWS[0], ROWS[2]], 2.0, 2) == pytest.approx(0.25)
    with pytest.raises(tables.TableError, match="outside the table"):
        density.lookup(ROWS, 4.01, 2)
