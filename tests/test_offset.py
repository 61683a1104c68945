import copy
import math

import pytest

from arraysizer.model import offset
from arraysizer.model.conveyor import vt_v

IB = 20e-6
ALPHA4 = 0.995


def _table(**currents):
    """A conveyor at rest whose loop is exactly balanced: ME1 2 IB, MX 2 IB, MPS IB plus Q4's
    base current; the Z devices as given."""
    base4 = 2 * IB * (1 - ALPHA4)
    i = dict(ME1=2 * IB, MX=2 * IB, MPS=IB + base4, MPF=4 * IB, MND=2 * IB,
             MPK=4 * IB, MNO=2 * IB, MXK=2 * IB, MPO=2 * IB, MNK=2 * IB)
    i.update(currents)
    return {"mos": {tag: {"id_a": value} for tag, value in i.items()},
            "alpha4_dc": ALPHA4, "beta1": 499.0}


def _rest(table, polarity="P", temp=27.0):
    return offset.conveyor_rest(table, IB, temp, polarity)


# ONE CONVEYOR

def test_a_balanced_loop_has_no_offset_and_q1_draws_ib_over_beta():
    r = _rest(_table())
    assert r["vxy_v"] == pytest.approx(0.0, abs=1e-12)
    assert r["z_a"] == pytest.approx(0.0, abs=1e-15)
    assert r["base1_a"] == pytest.approx(IB / 500)


def test_a_stronger_stack_source_raises_x_by_three_vt_per_unit():
    # MPS 1 % high: Q2 and Q3 gain 1 %, Q1 loses 1 %, so X - Y = VT ln(1.01^2 / 0.99)
    r = _rest(_table(MPS=1.01 * IB + 2 * IB * (1 - ALPHA4)))
    assert r["vxy_v"] == pytest.approx(vt_v(27.0) * math.log(1.01 ** 2 / 0.99), rel=1e-9)
    assert r["vxy_v"] > 0


def test_a_stronger_e1_sink_lowers_x():
    assert _rest(_table(ME1=2.02 * IB))["vxy_v"] < 0


def test_the_zplus_residual_is_the_replica_source_against_the_copy_and_the_replica_sink():
    r = _rest(_table(MPK=4 * IB + 1e-6, MNO=2 * IB - 0.5e-6, MXK=2 * IB + 0.2e-6))
    assert r["z_a"] == pytest.approx(1.3e-6)


def test_a_strong_x_sink_carries_through_the_fold_with_opposite_signs():
    table = _table(MX=2 * IB + 1e-6)
    assert _rest(table, "P")["z_a"] == pytest.approx(ALPHA4 * 1e-6)
    assert _rest(table, "N")["z_a"] == pytest.approx(-ALPHA4 * 1e-6)


def test_the_zminus_residual_is_the_output_against_the_cancel_sink():
    r = _rest(_table(MPO=2 * IB + 0.2e-6, MNK=2 * IB), "N")
    assert r["z_a"] == pytest.approx(0.2e-6)


def test_a_hot_loop_scales_with_vt():
    table = _table(MPS=1.01 * IB + 2 * IB * (1 - ALPHA4))
    ratio = _rest(table, temp=125.0)["vxy_v"] / _rest(table, temp=27.0)["vxy_v"]
    assert ratio == pytest.approx(vt_v(125.0) / vt_v(27.0))


@pytest.mark.parametrize("tag", ["ME1", "MPS", "MX", "MPK", "MNO", "MXK"])
def test_a_missing_current_fails(tag):
    table = _table()
    del table["mos"][tag]
    with pytest.raises(offset.OffsetError, match=tag):
        _rest(table)


@pytest.mark.parametrize("value", ["1e-5", math.nan, -1e-6, 0.0, True, None])
def test_a_garbled_current_fails(value):
    table = _table()
    table["mos"]["MX"]["id_a"] = value
    with pytest.raises(offset.OffsetError):
        _rest(table)


@pytest.mark.parametrize("key,value", [("alpha4_dc", 1.2), ("alpha4_dc", "x"), ("beta1", -1.0),
                                       ("beta1", math.inf)])
def test_a_garbled_hbt_figure_fails(key, value):
    table = _table()
    table[key] = value
    with pytest.raises(offset.OffsetError):
        _rest(table)


def test_an_unknown_polarity_fails():
    with pytest.raises(offset.OffsetError, match="polarity"):
        _rest(_table(), "Q")


def test_a_loop_with_no_current_left_for_q1_fails():
    with pytest.raises(offset.OffsetError, match="not positive"):
        _rest(_table(ME1=0.9 * IB))


# THE AMPLIFIER

R = {"r5": 8000.0, "r6": 1500.0, "rc": 4700.0}
RX = {"C1": 700.0, "C2": 700.0, "C3": 700.0}
QUIET = {"z_a": 0.0, "vxy_v": 0.0, "base1_a": 0.0}


def _amp(**parts):
    rest = {k: dict(QUIET) for k in ("C1", "C2", "C3")}
    for key, value in parts.items():
        name, field = key.split("_", 1)
        rest[name][field] = value
    return rest


def test_conveyor_3s_own_residual_reaches_out_unchanged():
    out = offset.amplifier_offset(_amp(C3_z_a=-1e-6), R, RX, 0.0)
    assert out["offset_a"] == pytest.approx(-1e-6)


def test_a_residual_into_y3_is_gained_by_r5_over_r6_and_rx():
    out = offset.amplifier_offset(_amp(C1_z_a=0.1e-6), R, RX, 0.0)
    assert out["offset_a"] == pytest.approx(0.1e-6 * 8000 / 2200)


def test_conveyor_3s_loop_offset_drives_r6():
    out = offset.amplifier_offset(_amp(C3_vxy_v=1e-3), R, RX, 0.0)
    assert out["offset_a"] == pytest.approx(1e-3 / 2200)


def test_q1_of_conveyor_3_pulls_y3_down():
    out = offset.amplifier_offset(_amp(C3_base1_a=0.05e-6), R, RX, 0.0)
    assert out["offset_a"] == pytest.approx(-0.05e-6 * 8000 / 2200)


def test_the_tap_resistance_sends_rc_current_that_both_z_outputs_take_from_y3():
    # Y2 sits Ib R_tap below Y1: RC carries it from X1 to X2, and Z1- and Z2+ each lose it.
    out = offset.amplifier_offset(_amp(C2_base1_a=0.1e-6), R, RX, 3000.0)
    rc = 0.1e-6 * 3000 / (4700 + 1400)
    assert out["rc_a"] == pytest.approx(rc)
    assert out["y3_a"] == pytest.approx(-2 * rc)


def test_equal_loop_offsets_in_conveyors_1_and_2_cancel_in_rc():
    out = offset.amplifier_offset(_amp(C1_vxy_v=1e-3, C2_vxy_v=1e-3), R, RX, 0.0)
    assert out["rc_a"] == pytest.approx(0.0, abs=1e-18)


def test_a_missing_conveyor_or_resistor_fails():
    rest = _amp()
    del rest["C2"]
    with pytest.raises(offset.OffsetError, match="C2"):
        offset.amplifier_offset(rest, R, RX, 0.0)
    bad = copy.deepcopy(R)
    bad["r6"] = 0.0
    with pytest.raises(offset.OffsetError, match="r6"):
        offset.amplifier_offset(_amp(), bad, RX, 0.0)


def test_the_tap_resistance_is_greatest_mid_divider_and_zero_at_the_ends():
    assert offset.tap_ohm(15500.0, 0, 32) == 0.0
    assert offset.tap_ohm(15500.0, 31, 32) == pytest.approx(0.0, abs=1e-9)
    assert offset.tap_ohm(15500.0, 16, 32) == pytest.approx(15500 * 16 * 15 / 31 ** 2)
    assert offset.tap_ohm(15500.0, 15, 32) == pytest.approx(offset.tap_ohm(15500.0, 16, 32))
    with pytest.raises(offset.OffsetError):
        offset.tap_ohm(15500.0, 32, 32)



# THE BASE-CURRENT MIRROR

def test_the_base_ratio_adds_the_z_and_loop_terms_to_q1s_own():
    # 1 + (2 R6 + 14 Rx) / R5: 1 + (3000 + 9800) / 8000
    assert offset.base_ratio(8000.0, 1500.0, 700.0) == pytest.approx(2.6)


def test_the_base_ratio_cancels_the_base_currents_at_out():
    ib = 0.1e-6
    k = offset.base_ratio(R["r5"], R["r6"], RX["C3"])
    # Q1's base current at Y3, Q4's in Z+ (2 Ib) and Q4's in the loop (X lower by 12 Rx Ib)
    rest = _amp(C3_base1_a=ib, C3_z_a=-2 * ib, C3_vxy_v=-12 * RX["C3"] * ib)
    out = offset.amplifier_offset(rest, R, RX, 0.0, compensation_a=k * ib)
    assert out["offset_a"] == pytest.approx(0.0, abs=1e-15)
    assert offset.amplifier_offset(rest, R, RX, 0.0)["offset_a"] < 0


@pytest.mark.parametrize("ratio,units", [(2.72, (4, 11)), (2.67, (3, 8)), (3.0, (1, 3)),
                                         (0.5, (2, 1)), (1.26, (4, 5))])
def test_the_mirror_takes_the_nearest_ratio_with_the_fewest_units(ratio, units):
    assert offset.mirror_units(ratio) == units


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
def test_a_bad_mirror_ratio_fails(bad):
    with pytest.raises(offset.OffsetError):
        offset.mirror_units(bad)


@pytest.mark.parametrize("r5,r6,rx", [(0.0, 1500.0, 700.0), (8000.0, -1.0, 700.0), (8000.0, 1500.0, 0.0),
                                      (math.nan, 1500.0, 700.0)])
def test_a_resistance_that_is_not_positive_fails(r5, r6, rx):
    with pytest.raises(offset.OffsetError):
        offset.base_ratio(r5, r6, rx)


def test_y1s_copy_of_the_tap_resistance_cancels_it():
    out = offset.amplifier_offset(_amp(C1_base1_a=0.1e-6, C2_base1_a=0.1e-6), R, RX, 3000.0,
                                  dummy_ohm=3000.0)
    assert out["rc_a"] == pytest.approx(0.0, abs=1e-18)
