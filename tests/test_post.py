"""The prediction-error post scripts (architecture section 6): errors just past a limit,
worst-of picks in both orders, missing or garbled inputs."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from arraysizer.bench import post
from arraysizer.stamps import write_stamp
from conftest import STAMP

ROOT = Path(__file__).resolve().parent.parent
VYVX_POST = ROOT / "benches" / "vyvx_post.py"


def _sizing(beta=0.99, corner="tt", temp=27.0, vdd=3.3, ib="40"):
    return {"corners": {corner: {"process": "tt", "vdd_v": vdd, "temp_c": temp}},
            "post_layout": {corner: {ib: {"beta_vv": beta}}}}


def _dc_rows(n=300, step=0.01, slope=0.99):
    return "\n".join(f"{i * step:.4f} {slope * i * step:.6e} {i * step:.4f} {slope * i * step:.6e}"
                     for i in range(n))


def _run(tmp_path, log, sizing=None, dc=None, env_extra=None):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "run.log").write_text(log)
    if dc is not None:
        (run / "vyvx_dc.txt").write_text(dc)
    if sizing is not None:
        write_stamp(tmp_path / "build" / "exccii", STAMP)
        (tmp_path / "build" / "exccii" / "sizing.json").write_text(json.dumps(sizing))
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_VDD="3.3")
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(VYVX_POST)], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def _figs(stdout):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in stdout.splitlines())}


def test_error_just_past_the_limit_is_printed_as_such(tmp_path):
    # beta_err row: at most 0.5 %. 0.99 x 1.00501 is 0.501 % off.
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = %.8f\nbeta_x2 = 0.99\n" % (0.99 * 1.00501),
             _sizing(), _dc_rows())
    assert p.returncode == 0, p.stderr
    assert _figs(p.stdout)["beta_err_pct"] == pytest.approx(0.501, abs=1e-4)
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = %.8f\nbeta_x2 = 0.99\n" % (0.99 * 1.00499),
             _sizing(), _dc_rows())
    assert _figs(p.stdout)["beta_err_pct"] == pytest.approx(0.499, abs=1e-4)


@pytest.mark.parametrize("b1,b2,worst", [(0.98, 0.989, 1.0101), (0.989, 0.98, 1.0101)])
def test_worst_of_x1_and_x2_in_both_orders(tmp_path, b1, b2, worst):
    p = _run(tmp_path, f"ib_ua = 40\nbeta_x1 = {b1}\nbeta_x2 = {b2}\n", _sizing(), _dc_rows())
    assert p.returncode == 0, p.stderr
    assert _figs(p.stdout)["beta_err_pct"] == pytest.approx(worst, abs=1e-3)


def test_worst_picks_the_larger_in_both_orders():
    assert post.worst({"x1": 0.2, "x2": 0.3}) == ("x2", 0.3)
    assert post.worst({"x1": 0.3, "x2": 0.2}) == ("x1", 0.3)
    with pytest.raises(post.PostError):
        post.worst({})


def test_missing_sizing_fails(tmp_path):
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\nbeta_x2 = 0.99\n", None, _dc_rows())
    assert p.returncode == 1 and "no build/exccii/sizing.json" in p.stderr


def test_a_sizing_record_without_its_stamp_fails(tmp_path):
    _run(tmp_path, "", _sizing())
    (tmp_path / "build" / "exccii" / "stamp.json").unlink()
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\nbeta_x2 = 0.99\n", None, _dc_rows())
    assert p.returncode == 1 and "no build/exccii/stamp.json" in p.stderr, p.stderr


@pytest.mark.parametrize("other", ["gds", "cmia"])
def test_a_sizing_record_beside_another_builds_folder_fails_naming_both(tmp_path, other):
    write_stamp(tmp_path / "build" / other, {**STAMP, "commit": "older"})
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\nbeta_x2 = 0.99\n", _sizing(), _dc_rows())
    assert p.returncode == 1, p.stderr
    assert f"build/exccii and build/{other} come from two builds" in p.stderr, p.stderr
    assert "commit c" in p.stderr and "commit older" in p.stderr, p.stderr


def test_missing_figure_fails(tmp_path):
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\n", _sizing(), _dc_rows())
    assert p.returncode == 1 and "printed no beta_x2" in p.stderr


def test_garbled_line_fails(tmp_path):
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.9.9\nbeta_x2 = 0.99\n", _sizing(), _dc_rows())
    assert p.returncode == 1 and "is not a number" in p.stderr
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\nbeta_x2 = 0.99\n", _sizing(),
             _dc_rows() + "\n1.0 garbage 1.0 2.0\n")
    assert p.returncode == 1 and "not numbers" in p.stderr


def test_missing_corner_environment_fails(tmp_path):
    p = _run(tmp_path, "ib_ua = 40\nbeta_x1 = 0.99\nbeta_x2 = 0.99\n", _sizing(), _dc_rows(),
             {"SIGNOFF_CORNER": ""})
    assert p.returncode == 1 and "SIGNOFF_CORNER is not set" in p.stderr


def test_prediction_for_another_corner_or_bias_fails():
    s = _sizing()
    assert post.prediction(s, "tt", 27.0, 3.3, 40.0, "beta_vv") == 0.99
    with pytest.raises(post.PostError, match="no corner slow_hot"):
        post.prediction(s, "slow_hot", 125.0, 2.97, 40.0, "beta_vv")
    with pytest.raises(post.PostError, match="predicted for 27.0 C"):
        post.prediction(s, "tt", 125.0, 3.3, 40.0, "beta_vv")
    with pytest.raises(post.PostError, match="IB = 20.0 uA"):
        post.prediction(s, "tt", 27.0, 3.3, 20.0, "beta_vv")


def test_follow_span_against_a_hand_count():
    # Slope 1.0 from 0.6 V to 1.8 V, 0.98 outside: by hand the span is 1.8 - 0.6 = 1.2 V.
    vy = [i * 0.01 for i in range(301)]
    vx, v = [], 0.0
    for i, y in enumerate(vy):
        if i:
            mid = (y + vy[i - 1]) / 2
            v += (1.0 if 0.6 < mid < 1.8 else 0.98) * 0.01
        vx.append(v)
    assert post.follow_span_v(vy, vx, 1.2, 0.01) == pytest.approx(1.2, abs=1e-9)


def test_follow_span_tolerance_just_past_the_limit():
    vy = [i * 0.01 for i in range(201)]
    # Past 1.5 V the slope is 0.9901 (in the span to 2.0 V) or 0.9899 (the span ends at 1.5 V).
    for slope, span in ((0.9901, 2.0), (0.9899, 1.5)):
        vx, v = [], 0.0
        for i, y in enumerate(vy):
            if i:
                v += (slope if (y + vy[i - 1]) / 2 > 1.5 else 1.0) * 0.01
            vx.append(v)
        # Bias at 1.0 V; the slope changes at 1.5 V.
        got = post.follow_span_v(vy, vx, 1.0, 0.01)
        assert got == pytest.approx(span, abs=1e-9)


def _two_source(gains):
    """Z from 0 to 2.9 V in 0.1 V steps at Ix of -1 uA, then +1 uA; dIz/dIx = gain."""
    volts = [k * 0.1 for k in range(len(gains))]
    return [[v, -g * 1e-6] for v, g in zip(volts, gains)] + \
        [[v, g * 1e-6] for v, g in zip(volts, gains)]


def test_sweep_span_just_past_the_tolerance():
    # 1.2 V is point 12. A gain 1.0099 away from the 1.2 V value stays in the span, 1.0101
    # ends it.
    gains = [1.0101] * 5 + [1.0099] * 2 + [1.0] * 10 + [1.0101] * 13
    assert post.sweep_span_v(_two_source(gains), 2e-6, 1.2, 0.01) == pytest.approx(1.1)
    assert post.sweep_span_v(_two_source([1.0] * 30), 2e-6, 1.2, 0.01) == pytest.approx(2.9)


def test_sweep_span_fails_on_a_garbled_sweep():
    with pytest.raises(post.PostError, match="two whole sweeps"):
        post.sweep_span_v(_two_source([1.0] * 30)[:-1], 2e-6, 1.2, 0.01)
    rows = _two_source([1.0] * 30)
    rows[40][0] += 0.05
    with pytest.raises(post.PostError, match="do not share"):
        post.sweep_span_v(rows, 2e-6, 1.2, 0.01)
    with pytest.raises(post.PostError, match="does not reach"):
        post.sweep_span_v(_two_source([1.0] * 5), 2e-6, 1.2, 0.01)
    with pytest.raises(post.PostError, match="zero slope"):
        post.sweep_span_v(_two_source([0.0] * 30), 2e-6, 1.2, 0.01)
