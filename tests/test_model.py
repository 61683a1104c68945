"""The conveyor's port model (arraysizer.model.conveyor) against hand calculations on a
made-up device table."""
import pytest

from arraysizer.model import conveyor


def _table(**changes):
    t = {"re1": 650.0, "re_d": 650.0, "g_e1": 5e-6, "g_ps": 1e-6, "re4": 340.0, "g_x": 3e-6,
         "beta1": 800.0, "beta4": 800.0, "cpi1_ff": 0.0, "cmu1_ff": 0.0, "a_c1_lf": 0.85,
         "a_c1_re": 0.85, "a_c1_im": 0.0, "cg_c1_ff": 0.0, "cd_ps_ff": 0.0, "cd_e1_ff": 0.0,
         "g_e1_hf": 5e-6, "g_ps_hf": 1e-6, "g_c1g_hf": 0.0, "yd_re": 1 / 650.0, "yd_im": 0.0,
         "csub_d_ff": 0.0}
    t.update(changes)
    return t


def test_beta_terms_by_hand():
    # First order: Q1's re1 against E1's sink (650 ohm x 5 uS) and against the stack source,
    # whose current change reaches Q1 (650 ohm x 1 uS) and drops over the two diodes
    # (2 x 650 ohm x 1 uS); then re4 against the X sink (340 ohm x 3 uS):
    # 0.00325 + 0.00065 + 0.0013 + 0.00102 = 0.00622.
    assert conveyor.beta_vv(_table()) == pytest.approx(1 - 0.00622, abs=1e-4)
    # Without the sinks the loss is gone: a swapped sense would show here.
    assert conveyor.beta_vv(_table(g_e1=0.0, g_ps=0.0, g_x=0.0)) == pytest.approx(1.0, abs=1e-9)


def test_rx_by_hand():
    # B4 seen with Y grounded: two diodes and Q1's emitter (650 ohm against 5 uS) in series,
    # 1947.9 ohm, against the stack source's 1 Mohm: 1944.1 ohm; through Q4's base / 801 is
    # 2.43 ohm; re4 + 2.43 = 342.43 ohm against the X sink's 333.3 kohm: 342.08 ohm.
    assert conveyor.rx_ohm(_table()) == pytest.approx(342.08, abs=0.05)
    # The translinear part alone, VT / (2 IB) at 40 uA and 27 C.
    assert conveyor.rx_translinear_ohm(40e-6, 27.0) == pytest.approx(323.3, rel=1e-3)


def test_ry_by_hand():
    # Ry = (beta1 + 1) / (g_e1 + g_ps + 2 g_x / (beta4 + 1)) = 801 / 6.0075 uS = 133.3 Mohm.
    assert conveyor.ry_ohm(_table()) == pytest.approx(801 / 6.0075e-6, rel=0.01)


def test_cy_from_the_junction_capacitances_by_hand():
    # E1 follows at about 1 and C1 at 0.85: Cy is about Cmu (1 - 0.85) = 2 fF x 0.15 = 0.30 fF,
    # with Cpi (1 - 0.9948) = 0.02 fF more.
    t = _table(cmu1_ff=2.0, cpi1_ff=4.0)
    assert conveyor.cy_ff(t) == pytest.approx(0.32, abs=0.03)
    # 400 fF on B4 makes E1 lag: gpi Im(1 - A_e) adds Cstack / (beta1 + 1), 0.5 fF.
    assert conveyor.cy_ff(_table(cmu1_ff=2.0, cpi1_ff=4.0, cd_ps_ff=400.0)) == pytest.approx(
        0.32 + 400.0 / 801, abs=0.08)


def test_alpha_by_hand():
    # Ix takes Q4's collector down by beta4/(beta4 + 1) (1 - g_x Rx) Ix; the fold passes it
    # to Z+ with the replica's gain (-1.002 per amp sunk at C4) and Rx Ix on the folded
    # cascode's gate costs 0.7 uS x Rx. Z- gets the pmos mirror's 1.003.
    t = _table(zp_per_ic4=-1.002, zp_per_vx=-7e-7, zn_per_ic4=1.003, zn_per_vx=7e-7)
    a4 = 800 / 801 * (1 - 3e-6 * 360.0)
    a_p, a_n = conveyor.alpha(t, 360.0)
    assert a_p == pytest.approx(a4 * 1.002 - 360.0 * 7e-7, rel=1e-12)
    assert a_n == pytest.approx(a4 * 1.003 - 360.0 * 7e-7, rel=1e-12)
    assert conveyor.alpha(_table(zp_per_ic4=-1.0, zp_per_vx=0.0), 360.0) == (
        pytest.approx(a4), None)


def test_vt_below_absolute_zero_fails():
    with pytest.raises(ValueError, match="absolute zero"):
        conveyor.vt_v(-300.0)
