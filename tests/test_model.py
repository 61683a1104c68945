"""The tool's device-level Rx and beta against a second simulation at one point."""
import pytest

from arraysizer.kit.runner import Corner
from arraysizer.kit.tables import tables
from arraysizer.model import conveyor
from arraysizer.sizing import exccii


def test_rx_of_the_npn_only_loop_against_the_probe(tmp_path):
    # Architecture section 3.1: a probe of the npn-only loop at 27 C, IB = 40 uA, ideal
    # bias, gave Rx = 347 ohm in ngspice (VT / (2 IB) = 323 ohm). Design review DR7.
    t = tables([Corner("tt")], [40.0], 1.2, exccii.sizes_for(80.0), tmp_path)["tt"][40.0]
    assert conveyor.rx_ohm(t) == pytest.approx(347.0, rel=0.015)
    # The translinear part alone is 7 % lower: a factor of 2 or a lost term shows.
    assert conveyor.rx_translinear_ohm(40e-6, 27.0) == pytest.approx(323.3, rel=1e-3)


def _table(**changes):
    t = {"re1": 650.0, "g_e1": 5e-6, "g_ps": 1e-6, "re4": 340.0, "g_x": 3e-6, "beta1": 800.0,
         "beta4": 800.0, "cpi1_ff": 0.0, "cmu1_ff": 0.0, "a_c1_re": 0.85, "a_c1_im": 0.0,
         "cg_c1_ff": 0.0, "cg_c4_ff": 0.0, "cd_ps_ff": 0.0, "cd_e1_ff": 0.0}
    t.update(changes)
    return t


def test_beta_terms_by_hand():
    # By hand, first order: re1 = 650 ohm against 5 uS + 1 uS, 2 x 650 ohm against 1 uS,
    # re4 = 340 ohm against 3 uS: loss = 0.0039 + 0.0013 + 0.00102 = 0.00622. The stack
    # solve adds second-order terms (products of these) and the Q4 base currents
    # (2 x 3 uS / 801 through 3 diodes): within 1e-4 of the hand figure.
    assert conveyor.beta_vv(_table()) == pytest.approx(1 - 0.00622, abs=1e-4)


def test_ry_by_hand():
    # Ry = (beta1 + 1) / (g_e1 + g_ps + 2 g_x / (beta4 + 1)) = 801 / 6.0075 uS = 133.3 Mohm.
    assert conveyor.ry_ohm(_table()) == pytest.approx(801 / 6.0075e-6, rel=0.01)


def test_cy_from_the_junction_capacitances_by_hand():
    # With E1 following at ~1 and C1 at 0.85 (a_c1 with B4 near 1), Cy is about
    # Cmu (1 - 0.85) = 2 fF x 0.15 = 0.30 fF when the stack carries no capacitance.
    t = _table(cmu1_ff=2.0, cpi1_ff=4.0)
    assert conveyor.cy_ff(t) == pytest.approx(0.30, abs=0.03)
    # 400 fF on B5 makes E1 lag: gpi Im(1 - A_e) adds Cstack / (beta1 + 1), 0.5 fF.
    assert conveyor.cy_ff(_table(cmu1_ff=2.0, cpi1_ff=4.0, cd_ps_ff=400.0)) == pytest.approx(
        0.30 + 400.0 / 801, abs=0.08)


def test_vt_below_absolute_zero_fails():
    with pytest.raises(ValueError, match="absolute zero"):
        conveyor.vt_v(-300.0)


def test_alpha_rz_cz_by_hand():
    # alpha+ = beta4/(beta4 + 1) / (1 + re4 g_x) = 800/801 / (1 + 340 x 3 uS) = 0.99773;
    # alpha- = alpha+ x k_nmos (1.008) = 1.00571.
    t = _table(k_nmos=1.008)
    a_p, a_n = conveyor.alpha(t)
    assert a_p == pytest.approx(800 / 801 / (1 + 340 * 3e-6), rel=1e-12)
    assert a_n == pytest.approx(a_p * 1.008, rel=1e-12)
    # Rz+ = 1 / (g_pz + g_x) = 1 / (5 nS + 3 uS) = 332.8 kohm; Rz- with g_no = 2 uS: 498.8 kohm.
    rz_p, rz_n = conveyor.rz_ohm(dict(t, g_pz=5e-9, g_no=2e-6))
    assert rz_p == pytest.approx(1 / 3.005e-6, rel=1e-9)
    assert rz_n == pytest.approx(1 / 2.005e-6, rel=1e-9)
    # Cz+ = Cd(nmos sink) + Cd(pmos stack) = 30 + 14 = 44 fF. Cz- adds the Miller path of
    # the ND gate net: Cgd (gm_out / gm_d2) / (1 + x^2), x = w Cnd / gm_d2 with
    # Cnd = 4 x 240 + 14 = 974 fF: x = 2 pi 10 MHz x 974 fF / 0.7 mS = 0.0874;
    # 17 fF x 1.008 / 1.00764 = 17.0 fF; Cz- = 61.0 fF.
    c = dict(t, cd_nz_ff=30.0, cd_pz_ff=14.0, cgg_n1_ff=240.0, cgd_n2_ff=17.0, gm_d2=0.7e-3)
    cz_p, cz_n = conveyor.cz_ff(c)
    assert cz_p == pytest.approx(44.0)
    assert cz_n == pytest.approx(61.0, abs=0.05)
