"""The ixiz, rx and yz post scripts: an error just past each limit, worst-of picks in both
orders (X1 or X2 worse; each Z output worst in turn), missing or garbled inputs fail."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
from arraysizer.stamps import write_stamp
from conftest import STAMP

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = ("z1p", "z1n", "z2p", "z2n")
PRED = {"alpha_p": 0.998, "alpha_n": 1.005, "rx_ohm": 350.0, "ry_ohm": 1.1e8, "cy_ff": 2.6,
        "rz_p_ohm": 3.1e5, "rz_n_ohm": 3.05e5, "cz_z1p_ff": 108.0, "cz_z1n_ff": 129.0,
        "cz_z2p_ff": 92.0, "cz_z2n_ff": 129.5}


def _sizing():
    per_ib = {ib: dict(PRED, rx_ohm=PRED["rx_ohm"] * 40 / float(ib)) for ib in ("10", "20", "40", "80")}
    return {"corners": {"tt": {"process": "tt", "vdd_v": 3.3, "temp_c": 27.0}},
            "post_layout": {"tt": per_ib}}


def _run(tmp_path, script, log, files=None, sizing=True):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "run.log").write_text(log)
    for name, text in (files or {}).items():
        (run / name).write_text(text)
    if sizing:
        write_stamp(tmp_path / "build" / "exccii", STAMP)
        (tmp_path / "build" / "exccii" / "sizing.json").write_text(json.dumps(_sizing()))
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_VDD="3.3")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    figs = {}
    if p.returncode == 0:
        figs = {k.strip(): float(v) for k, v in (line.split("=") for line in p.stdout.splitlines())}
    return p, figs


def _sweep(gain=1.0):
    return "\n".join(f"{i * 1e-6:.6e} {gain * i * 1e-6:.6e} {i * 1e-6:.6e} {-gain * i * 1e-6:.6e}"
                     for i in range(-79, 80))


def _ixiz_log(**alphas):
    a = {"z1p": PRED["alpha_p"], "z1n": PRED["alpha_n"], "z2p": PRED["alpha_p"], "z2n": PRED["alpha_n"]}
    a.update(alphas)
    return "ib_ua = 40\n" + "".join(f"alpha_{z} = {v:.9f}\n" for z, v in a.items())


def _zspan(lo=0.3, hi=2.5):
    """A two-source dc sweep: Z from 0 to 2.9 V in 0.1 V steps, at Ix of -1 uA, then +1 uA;
    the gain is 1 from lo to hi and 1.02 outside."""
    rows = []
    for ix in (-1, 1):
        for k in range(30):
            vz = k * 0.1
            gain = 1.0 if lo - 1e-9 <= vz <= hi + 1e-9 else 1.02
            rows.append(f"{vz:.6e} {gain * ix * 1e-6 + 2e-6:.9e}")
    return "\n".join(rows)


IXIZ_FILES = {"ixiz_dc_x1.txt": _sweep(), "ixiz_dc_x2.txt": _sweep(),
              **{f"ixiz_zspan_{z}.txt": _zspan() for z in OUTPUTS}}


def test_ixiz_error_just_past_the_limit(tmp_path):
    # alpha_err: at most 1 %. 1.0101 x the prediction is 1.01 % off.
    p, f = _run(tmp_path, "ixiz_post.py", _ixiz_log(z1p=PRED["alpha_p"] * 1.0101), IXIZ_FILES)
    assert p.returncode == 0, p.stderr
    assert f["alpha_err_pct"] == pytest.approx(1.01, abs=1e-4)
    p, f = _run(tmp_path, "ixiz_post.py", _ixiz_log(z1p=PRED["alpha_p"] * 1.0099), IXIZ_FILES)
    assert f["alpha_err_pct"] == pytest.approx(0.99, abs=1e-4)
    assert f["irange_ua"] == pytest.approx(158.0, abs=1e-6)


def test_ixiz_zspan_is_the_narrowest_output_in_both_orders(tmp_path):
    # zspan: at least 1.5 V. 0.3 to 2.5 V is 2.2 V; an output held from 0.5 to 1.9 V (1.4 V)
    # is the row's figure wherever it stands.
    p, f = _run(tmp_path, "ixiz_post.py", _ixiz_log(), IXIZ_FILES)
    assert p.returncode == 0, p.stderr
    assert f["zspan_v"] == pytest.approx(2.2, abs=1e-6)
    for narrow, other in (("z1p", "z2n"), ("z2n", "z1p")):
        files = dict(IXIZ_FILES, **{f"ixiz_zspan_{narrow}.txt": _zspan(0.5, 1.9),
                                    f"ixiz_zspan_{other}.txt": _zspan(0.4, 2.0)})
        p, f = _run(tmp_path, "ixiz_post.py", _ixiz_log(), files)
        assert f["zspan_v"] == pytest.approx(1.4, abs=1e-6), narrow
        assert f[f"zspan_{narrow}_v"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("worst", OUTPUTS)
def test_ixiz_each_output_worst_in_turn(tmp_path, worst):
    kind = "alpha_p" if worst.endswith("p") else "alpha_n"
    p, f = _run(tmp_path, "ixiz_post.py", _ixiz_log(**{worst: PRED[kind] * 0.99}), IXIZ_FILES)
    assert p.returncode == 0, p.stderr
    assert f["alpha_err_pct"] == pytest.approx(1.0, abs=1e-4)


def _rx_log(**over):
    lines = []
    for ib in (10, 20, 40, 80):
        for x in ("x1", "x2"):
            v = over.get(f"{x}_ib{ib}", PRED["rx_ohm"] * 40 / ib)
            lines.append(f"rx_{x}_ib{ib} = {v:.9g}")
    return "\n".join(lines) + "\n"


def test_rx_error_just_past_the_limit_and_worst_in_both_orders(tmp_path):
    # rx_err: at most 10 %. 350 ohm x 1.1001 at 40 uA is 10.01 % off.
    p, f = _run(tmp_path, "rx_post.py", _rx_log(x1_ib40=350 * 1.1001))
    assert p.returncode == 0, p.stderr
    assert f["rx_err_pct"] == pytest.approx(10.01, abs=1e-4)
    p, f = _run(tmp_path, "rx_post.py", _rx_log(x2_ib80=175 * 1.05, x1_ib10=1400 * 1.02))
    assert f["rx_err_pct"] == pytest.approx(5.0, abs=1e-4)
    p, f = _run(tmp_path, "rx_post.py", _rx_log(x2_ib80=175 * 1.02, x1_ib10=1400 * 1.05))
    assert f["rx_err_pct"] == pytest.approx(5.0, abs=1e-4)
    assert f["rx_pred_ib10"] == pytest.approx(1400.0)


def _yz_log(**over):
    v = {"ry_ohm": PRED["ry_ohm"], "cy_ff": PRED["cy_ff"]}
    for z in OUTPUTS:
        v[f"rz_{z}_ohm"] = PRED["rz_p_ohm"] if z.endswith("p") else PRED["rz_n_ohm"]
        v[f"cz_{z}_ff"] = PRED[f"cz_{z}_ff"]
    v.update(over)
    return "ib_ua = 40\n" + "".join(f"{k} = {x:.9g}\n" for k, x in v.items())


def test_yz_errors_just_past_the_limits(tmp_path):
    # ry, cy, rz, cz: at most 20 %. 1.2001 x the prediction is 20.01 % off.
    over = {"ry_ohm": 1.1e8 * 1.2001, "cy_ff": 2.6 * 0.7999, "rz_z2n_ohm": 3.05e5 * 1.2001,
            "cz_z1p_ff": 108.0 * 1.2001}
    p, f = _run(tmp_path, "yz_post.py", _yz_log(**over))
    assert p.returncode == 0, p.stderr
    for key in ("ry_err_pct", "cy_err_pct", "rz_err_pct", "cz_err_pct"):
        assert f[key] == pytest.approx(20.01, abs=1e-3), key


@pytest.mark.parametrize("worst", OUTPUTS)
def test_yz_each_z_output_worst_in_turn(tmp_path, worst):
    rz = PRED["rz_p_ohm"] if worst.endswith("p") else PRED["rz_n_ohm"]
    over = {f"rz_{worst}_ohm": rz * 1.07, f"cz_{worst}_ff": PRED[f"cz_{worst}_ff"] * 0.93}
    p, f = _run(tmp_path, "yz_post.py", _yz_log(**over))
    assert p.returncode == 0, p.stderr
    assert f["rz_err_pct"] == pytest.approx(7.0, abs=1e-4)
    assert f["cz_err_pct"] == pytest.approx(7.0, abs=1e-4)


@pytest.mark.parametrize("script, log, files", [
    ("ixiz_post.py", _ixiz_log(), IXIZ_FILES), ("rx_post.py", _rx_log(), None),
    ("yz_post.py", _yz_log(), None)])
def test_missing_sizing_fails(tmp_path, script, log, files):
    p, _ = _run(tmp_path, script, log, files, sizing=False)
    assert p.returncode == 1 and "sizing.json" in p.stderr


@pytest.mark.parametrize("script, log, files, says", [
    ("ixiz_post.py", _ixiz_log().replace("alpha_z2n", "alpha_zz"), IXIZ_FILES, "printed no alpha_z2n"),
    ("rx_post.py", _rx_log().replace("rx_x2_ib80", "rx_x3_ib80"), None, "printed no rx_x2_ib80"),
    ("yz_post.py", _yz_log().replace("cy_ff = ", "cy_ff = x"), None, "is not a number"),
    ("ixiz_post.py", _ixiz_log(), {"ixiz_dc_x1.txt": _sweep(), "ixiz_dc_x2.txt": "1 2 3\n"},
     "columns"),
    ("ixiz_post.py", _ixiz_log(), {"ixiz_dc_x1.txt": _sweep()}, "ixiz_dc_x2.txt"),
    ("ixiz_post.py", _ixiz_log(), {k: v for k, v in IXIZ_FILES.items() if "z2p" not in k},
     "ixiz_zspan_z2p.txt"),
    ("ixiz_post.py", _ixiz_log(), dict(IXIZ_FILES, **{"ixiz_zspan_z1n.txt": _zspan() + "\n0 0"}),
     "two whole sweeps")])
def test_missing_or_garbled_input_fails(tmp_path, script, log, files, says):
    p, _ = _run(tmp_path, script, log, files)
    assert p.returncode == 1 and says in p.stderr, p.stderr
