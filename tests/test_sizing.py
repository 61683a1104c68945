"""Conveyor sizing: IB from Rx = VT / (2 IB) (the CCCII paper, section II, eq. 6), the
limits the tool checks, and bad target files."""
import copy
import tomllib
from pathlib import Path

import pytest

from arraysizer.kit.runner import Corner
from arraysizer.model import conveyor
from arraysizer.sizing import exccii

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


def test_ib_range_just_past_the_size_table_fails():
    exccii.choose_ib_ua(_targets(ib_max_ua=80.0, rx_target_ohm=323.3))
    with pytest.raises(exccii.TargetError, match="range the size table serves"):
        exccii.choose_ib_ua(_targets(ib_max_ua=80.1, rx_target_ohm=323.3))
    exccii.choose_ib_ua(_targets(ib_min_ua=5.0))
    with pytest.raises(exccii.TargetError, match="range the size table serves"):
        exccii.choose_ib_ua(_targets(ib_min_ua=4.9))


def test_rx_point_just_past_the_range_fails():
    exccii.choose_ib_ua(_targets(rx_points_ua=[10, 40]))
    with pytest.raises(exccii.TargetError, match="Rx point 40.1"):
        exccii.choose_ib_ua(_targets(rx_points_ua=[10, 40.1]))


def _tables(e1_v, stack_v, vy=1.2, vdd=2.97):
    return {"slow_hot": {40.0: {"vbe1": vy - e1_v, "vb5": vdd - stack_v}}}


def test_headroom_just_past_each_limit_fails():
    corners = [Corner("slow_hot", "ss", "wcs", "wcs", "wcs", 2.97, 125)]
    exccii.check_headroom(_tables(0.301, 0.5), corners, 1.2, 40.0)
    with pytest.raises(exccii.TargetError, match="E1 = 0.299"):
        exccii.check_headroom(_tables(0.299, 0.5), corners, 1.2, 40.0)
    exccii.check_headroom(_tables(0.5, 0.301), corners, 1.2, 40.0)
    with pytest.raises(exccii.TargetError, match="VDD - B5 = 0.299"):
        exccii.check_headroom(_tables(0.5, 0.299), corners, 1.2, 40.0)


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
    with pytest.raises(exccii.TargetError, match="rx_target_ohm is not a number"):
        exccii.load_targets(bad)
    text = CASE.read_text().replace("ib_max_ua = 40\n", "")
    bad.write_text(text)
    with pytest.raises(exccii.TargetError, match="has no ib_max_ua"):
        exccii.load_targets(bad)


def test_sizes_scale_with_the_top_of_the_range():
    full, half = exccii.sizes_for(80.0), exccii.sizes_for(40.0)
    assert full["nmos"]["w_um"] == 40.0 and full["nmos"]["ng"] == 4
    assert half["nmos"]["w_um"] == 20.0 and half["nmos"]["ng"] == 2
    assert half["casc4"]["w_um"] == 80.0 and half["nmos"]["l_um"] == full["nmos"]["l_um"]
