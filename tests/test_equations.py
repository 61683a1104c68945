"""The tool's equations: conveyor port model, amplifier gain and CMRR (the EXCCII thesis,
sections 2.1, 3.3, 3.4 and 4.1; the CCCII paper, sections II and IV), and the 40-sample
CMRR statistic (design review DR4)."""
import math

import numpy as np
import pytest

from arraysizer.model import amplifier as amp
from arraysizer.model import hbt, statistics as st
from arraysizer.model.ports import Conveyor, ModelError, g_translinear_s, x_voltage, z_currents

THESIS = dict(r1=10e3, r2=1e3, r3=10e3, r4=1e3, r5=10e3, r6=1e3)
IMPROVED = dict(r1=10e3, r3=10e3, rc=1e3, r5=10e3, r6=1e3)


def test_ideal_conveyors_give_40_db_for_the_thesis_resistor_set():
    c = Conveyor()
    gain_db = amp.basic(c, c, c, THESIS).ad_db
    # By hand, eq. 10 with Rx = 0: (1/2)(10 + 10) x 10 = 100, 40 dB.
    assert gain_db == pytest.approx(40.0, abs=1e-9)
    print(f"ideal-conveyor gain {gain_db:.3f} dB; the thesis's Table 3 gives 39.119 dB "
          "(its conveyors have Rx), for comparison only")


def test_transconductance_of_the_cccii_paper():
    # The CCCII paper, section V: IB4 = 14 uA gives G4 = 1.08 mS with VT = 26 mV.
    assert g_translinear_s(14e-6, 0.026) * 1e3 == pytest.approx(1.08, abs=0.005)


def test_one_rx_explains_both_table_3_gains():
    c = Conveyor(rx_ohm=52.0)
    assert amp.basic(c, c, c, THESIS).ad_db == pytest.approx(39.119, abs=0.05)
    assert amp.improved(c, c, c, IMPROVED).ad_db == pytest.approx(44.73, abs=0.05)
    # The architecture's form of the improved gain gives the same figure.
    assert amp.db(amp.ideal_gain_improved(10e3, 1e3, 52.0, 10e3, 1e3)) == pytest.approx(
        amp.improved(c, c, c, IMPROVED).ad_db, abs=1e-9)
    # Eq. 10 as the thesis writes it.
    assert amp.db(amp.eq10_gain(THESIS, 52.0)) == pytest.approx(39.119, abs=0.05)
    assert amp.eq11_cmrr(THESIS, 52.0) == math.inf


@pytest.mark.parametrize("alpha1, alpha2, sign", [(0.99, 0.98, -1), (0.98, 0.99, +1)])
def test_eq22_with_unequal_alphas_in_both_orders(alpha1, alpha2, sign):
    a = b = 9.5057
    # By hand: (1/2)(0.98 + 0.99) / (+-0.01) = +-98.5, 39.87 dB.
    cmrr = amp.eq22_cmrr(alpha1, alpha2, a, b)
    assert cmrr == pytest.approx(sign * 98.5, rel=1e-9)
    # Eq. 21: (1/2) stage3 (alpha2 a + alpha1 b) = 0.5 x 9.5057 x 1.97 x 9.5057.
    assert amp.eq21_gain(alpha1, alpha2, a, b, 9.5057) == pytest.approx(0.5 * 9.5057 * 1.97 * 9.5057)


@pytest.mark.parametrize("beta1, beta2", [(0.995, 0.990), (0.990, 0.995)])
def test_unequal_betas_in_both_orders(beta1, beta2):
    c1, c2 = Conveyor(rx_ohm=52, beta=beta1), Conveyor(rx_ohm=52, beta=beta2)
    c3 = Conveyor(rx_ohm=52)
    r = amp.improved(c1, c2, c3, IMPROVED)
    # Section 4.1: the alphas cancel; by hand CMRR = (1/2)(b2 + b1) / (b2 - b1), and
    # Ad / Acm carries Ad's minus sign.
    assert r.cmrr == pytest.approx(-0.5 * (beta2 + beta1) / (beta2 - beta1), rel=1e-9)
    assert r.ad / r.acm == pytest.approx(r.cmrr, rel=1e-9)
    b = amp.basic(c1, c2, c3, THESIS)
    a_b = beta2 * 10e3 / 1052.0
    b_b = beta1 * 10e3 / 1052.0
    assert b.cmrr == pytest.approx(-0.5 * (a_b + b_b) / (a_b - b_b), rel=1e-9)


def test_port_relations():
    c = Conveyor(rx_ohm=100.0, beta=0.99, alpha_p=0.98, alpha_n=0.97)
    assert x_voltage(c, 1.0, 1e-3) == pytest.approx(0.99 + 0.1)
    assert z_currents(c, 1e-3) == pytest.approx((0.98e-3, -0.97e-3))


def test_parasitics_set_the_y_pole():
    # Eq. 25: Vy = Iin (R1 || Ry || 1/(s Cy)). R1 = 10 kohm, Cy = 1.59 pF: pole at 10 MHz, so
    # the input stage is 3 dB down there.
    c = Conveyor(cy_f=1.0 / (2 * math.pi * 10e3 * 10e6))
    lo = amp.basic(c, c, Conveyor(), THESIS, f_hz=1.0).ad
    hi = amp.basic(c, c, Conveyor(), THESIS, f_hz=10e6).ad
    assert abs(hi) / abs(lo) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("bad", [{"beta": "x"}, {"beta": 0.0}, {"rx_ohm": -1.0},
                                 {"ry_ohm": 0.0}, {"alpha_p": float("nan")}, {"betta": 1.0}])
def test_missing_or_garbled_parameter_fails(bad):
    with pytest.raises(ModelError):
        Conveyor.from_dict(bad)


def test_missing_or_garbled_resistor_fails():
    c = Conveyor()
    r = dict(THESIS)
    del r["r6"]
    with pytest.raises(ModelError, match="missing resistor"):
        amp.basic(c, c, c, r)
    with pytest.raises(ModelError, match="not a positive"):
        amp.basic(c, c, c, dict(THESIS, r2="1k"))
    with pytest.raises(ModelError, match="unknown resistor"):
        amp.improved(c, c, c, dict(IMPROVED, r2=1e3))


def test_rx_closed_form_from_the_kit_model_against_the_probe():
    # Architecture section 3.1: 347 ohm in ngspice at 27 C, IB = 40 uA, ideal bias.
    # beta of Q4 near 790 at 80 uA (device table); the beta terms are about 3 ohm.
    assert hbt.rx_closed_form_ohm(40e-6, 27.0, 790.0) == pytest.approx(347.0, rel=0.015)
    assert hbt.model_params(2)["re"] == pytest.approx(14.26)


def test_statistic_closed_forms():
    assert st.y_mean_db() == pytest.approx(5.517, abs=1e-3)
    assert st.y_sd_db() == pytest.approx(9.648, abs=1e-3)
    # Architecture section 9: 55 dB asymptote at sigma near 1.2e-4.
    assert st.asymptote_db(1.2e-4) == pytest.approx(55.0, abs=0.1)


def test_40_sample_statistic_against_a_seeded_numpy_draw():
    sigma, limit = 1.2e-4, 55.0
    rng = np.random.default_rng(7)
    ratio = sigma * rng.standard_normal((2000, 40))
    cmrr = -20 * np.log10(np.abs(ratio))
    s = cmrr.mean(axis=1) - 3 * cmrr.std(axis=1, ddof=1)
    q05, q50, q95 = st.statistic_quantiles_db(sigma)
    assert np.quantile(s, 0.5) == pytest.approx(q50, abs=0.4)
    assert np.quantile(s, 0.05) == pytest.approx(q05, abs=1.0)
    assert np.quantile(s, 0.95) == pytest.approx(q95, abs=1.0)
    # 2,000 draws: the pass fraction's standard error is 1.1 %.
    assert (s >= limit).mean() == pytest.approx(st.pass_probability(sigma, limit), abs=0.035)
    # A factor of 2 in sigma moves the statistic by 6 dB: far outside these bounds.
    assert st.statistic_quantiles_db(2 * sigma)[1] == pytest.approx(q50 - 6.02, abs=0.01)


def test_sigma_for_a_95_percent_pass():
    sigma = st.sigma_for_pass(55.0, 0.95)
    assert st.pass_probability(sigma, 55.0) == pytest.approx(0.95, abs=0.002)
    assert 4e-5 < sigma < 6e-5  # architecture section 9: near 5.3e-5


def test_bad_sigma_fails():
    for bad in (0.0, -1e-4, 1.5, "x"):
        with pytest.raises(ModelError):
            st.pass_probability(bad, 55.0)
