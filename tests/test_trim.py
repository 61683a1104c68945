import math

import pytest

from arraysizer.sizing import trim
from arraysizer.sizing.trim import TrimError


def test_the_design_of_the_r1_geometry_by_hand():
    # sigma 4.71e-4: half-range 2.355e-3, step 2 x 2.355e-3 / 31 = 1.519e-4; one 5 % long
    # leg of 8 with 99.3 % body moves R1 6.206e-3, so the rule allows 0.7 x 6.206e-3 - 1.8e-3
    # = 2.544e-3; the element is 2 x 2.355e-3 x 17,770 ohm = 83.7 ohm.
    d = trim.design(4.71e-4, 17770.0, 8, 0.993)
    assert d["half_range"] == pytest.approx(2.355e-3)
    assert d["step"] == pytest.approx(1.519e-4, rel=1e-3)
    assert d["rule_limit"] == pytest.approx(2.544e-3, rel=1e-3)
    assert d["element_ohm"] == pytest.approx(83.7, rel=1e-3)


def test_the_leg_rule_at_its_edge():
    limit = trim.rule_limit(0.993, 8)
    just_under = limit / trim.COVER_SIGMAS * (1 - 1e-6)
    trim.design(just_under, 17770.0, 8, 0.993)
    with pytest.raises(TrimError, match="leg rule"):
        trim.design(limit / trim.COVER_SIGMAS * (1 + 1e-6), 17770.0, 8, 0.993)


def test_the_step_at_its_edge():
    # 6 legs allow a wider half-range, so the step bound speaks first.
    sigma = trim.STEP_MAX * (trim.TAPS - 1) / 2 / trim.COVER_SIGMAS
    assert trim.design(sigma * (1 - 1e-6), 17770.0, 6, 1.0)["step"] < trim.STEP_MAX
    with pytest.raises(TrimError, match="coarser"):
        trim.design(sigma * (1 + 1e-6), 17770.0, 6, 1.0)


def test_a_leg_five_percent_long_is_predicted_under_55_db_trimmed():
    d = trim.design(4.71e-4, 17770.0, 8, 0.993)
    left = trim.residual(-d["leg_shift"], d["step"])
    assert abs(left) == pytest.approx(d["leg_shift"] - d["half_range"], rel=1e-9)
    assert trim.cmrr_db(left) < 55.0
    assert trim.cmrr_db(trim.residual(d["leg_shift"], d["step"])) < 55.0


def ends(ratio: float, step: float) -> tuple[float, float]:
    """The ratios at codes 0 and 31 of a trim whose centre leaves ratio."""
    return ratio - trim.CENTRE * step, ratio + trim.CENTRE * step


def test_codes_at_both_ends_of_the_range():
    step = 1.5e-4
    assert trim.code_for(*ends(+1.0, step)) == 0
    assert trim.code_for(*ends(-1.0, step)) == trim.TAPS - 1
    assert trim.code_for(*ends(+15.5 * step, step)) == 0
    assert trim.code_for(*ends(-15.5 * step, step)) == trim.TAPS - 1


def test_a_ratio_just_past_a_step_boundary_in_both_signs():
    step, eps = 1.5e-4, 1e-9
    # Code 16 moves the ratio by +0.5 step, code 15 by -0.5 step: the boundary is at 0.
    assert trim.code_for(*ends(+eps, step)) == 15
    assert trim.code_for(*ends(-eps, step)) == 16
    # Between codes 14 and 15 the boundary is at +1 step.
    assert trim.code_for(*ends(step - eps, step)) == 15
    assert trim.code_for(*ends(step + eps, step)) == 14
    assert trim.code_for(*ends(-step + eps, step)) == 16
    assert trim.code_for(*ends(-step - eps, step)) == 17
    for ratio in (0.3e-4, -0.3e-4, 7e-4, -7e-4):
        assert abs(trim.residual(ratio, step)) <= step / 2 + 1e-15


def test_a_trim_of_the_other_sense_is_read_from_its_ends():
    # Falling with the code, the same ratio asks for the mirrored code.
    step = 1.5e-4
    low, high = ends(3.2 * step, step)
    assert trim.code_for(low, high) == 12
    assert trim.code_for(high, low) == 19


@pytest.mark.parametrize("low, high", [(float("nan"), 1e-3), (-1e-3, float("inf")),
                                       ("1e-4", 1e-3), (-1e-3, None), (True, 1e-3)])
def test_a_garbled_or_missing_measurement_fails(low, high):
    with pytest.raises(TrimError, match="not a number"):
        trim.code_for(low, high)


def test_a_trim_that_does_not_act_fails():
    with pytest.raises(TrimError, match="does not act"):
        trim.code_for(4e-4, 4e-4)


def test_bad_designs_fail():
    with pytest.raises(TrimError):
        trim.design(0.0, 17770.0, 8, 0.993)
    with pytest.raises(TrimError):
        trim.leg_shift(0.993, 0)
    assert math.isinf(trim.cmrr_db(0.0))
