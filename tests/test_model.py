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


def test_beta_terms_by_hand():
    # By hand: re1 = 650 ohm against 5 uS + 1 uS, 2 x 650 ohm against 1 uS, re4 = 340 ohm
    # against 3 uS: loss = 0.0039 + 0.0013 + 0.00102 = 0.00622.
    t = {"re1": 650.0, "g_e1": 5e-6, "g_ps": 1e-6, "re4": 340.0, "g_x": 3e-6}
    assert conveyor.beta_vv(t) == pytest.approx(1 - 0.00622, abs=1e-9)


def test_vt_below_absolute_zero_fails():
    with pytest.raises(ValueError, match="absolute zero"):
        conveyor.vt_v(-300.0)
