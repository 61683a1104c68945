"""Prediction-error post scripts for the exccii benches (architecture section 6).

A post script runs after each run of a bench deck, in the project's root, with
SIGNOFF_DIR (the run's folder), SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD set. It
reads the figures the deck printed (run.log), the tool's predictions
(build/exccii/sizing.json) and prints "name = number". Anything missing or garbled
fails the run (exit 1): a check that can't run is never a pass.

Standard library only: signoff runs it with the python3 on PATH.
"""
from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

from ..stamps import StampError, check_record

SIZING = Path("build/exccii/sizing.json")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class PostError(RuntimeError):
    """The post script can't judge this run."""


def figures(log_text: str, names: list[str]) -> dict[str, float]:
    """The last value printed under each name; a missing or garbled one fails."""
    found: dict[str, str] = {}
    for line in log_text.splitlines():
        m = _LINE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise PostError(f"the run printed no {name}")
        if not re.fullmatch(_NUMBER, found[name]):
            raise PostError(f"{name} = {found[name]!r} is not a number")
        value = float(found[name])
        if not math.isfinite(value):
            raise PostError(f"{name} = {value} is not finite")
        out[name] = value
    return out


def corner_env() -> dict:
    """SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD; a missing one fails."""
    out = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise PostError(f"{key} is not set")
        out[key] = os.environ[key]
    return out


def command_environment() -> dict:
    """SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD of a command bench; a
    missing one fails."""
    env = {k: os.environ.get(k, "") for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER",
                                               "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise PostError(f"{', '.join(missing)} not set")
    return env


def bench_run() -> tuple[dict, Path, str]:
    """The corner environment, the run's folder and the text of its run.log."""
    env = corner_env()
    run = Path(env["SIGNOFF_DIR"])
    log = run / "run.log"
    if not log.is_file():
        raise PostError(f"no {log}")
    return env, run, log.read_text()


def predict_at(sizing: dict, env: dict, ib_ua: float, key: str) -> float:
    """prediction() for the corner, temperature and supply of this run."""
    return prediction(sizing, env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]),
                      float(env["SIGNOFF_VDD"]), ib_ua, key)


def load_sizing(path: Path = SIZING) -> dict:
    if not Path(path).is_file():
        raise PostError(f"no {path}: run the tool's build first")
    try:
        check_record(Path(path))
        return json.loads(Path(path).read_text())
    except StampError as exc:
        raise PostError(str(exc)) from exc
    except json.JSONDecodeError as exc:
        raise PostError(f"{path}: not valid JSON: {exc}") from exc


def prediction(sizing: dict, corner: str, temp_c: float, vdd_v: float, ib_ua: float,
               key: str, kind: str = "post_layout") -> float:
    """The tool's prediction of key for this corner and bias.

    kind: "post_layout" (device tables plus the extracted wiring, design review DR6), which
    the rows hold, or "predictions" (device level). The corner's temperature and supply must
    be the ones the tool predicted for.
    """
    corners = sizing.get("corners", {})
    if corner not in corners:
        raise PostError(f"sizing.json has no corner {corner}")
    c = corners[corner]
    if abs(c["temp_c"] - temp_c) > 1e-6 or abs(c["vdd_v"] - vdd_v) > 1e-6:
        raise PostError(f"corner {corner}: run at {temp_c} C, {vdd_v} V; predicted for "
                        f"{c['temp_c']} C, {c['vdd_v']} V")
    if kind not in sizing:
        raise PostError(f"sizing.json has no {kind} predictions: run the post-layout step")
    per_ib = sizing[kind].get(corner, {})
    for ib_key, figs in per_ib.items():
        if abs(float(ib_key) - ib_ua) <= 1e-3 * ib_ua:
            if key not in figs:
                raise PostError(f"sizing.json predicts no {key} at {corner}, IB = {ib_ua} uA")
            return float(figs[key])
    raise PostError(f"sizing.json has no prediction at {corner}, IB = {ib_ua} uA")


def err_pct(simulated: float, predicted: float) -> float:
    """|simulated - predicted| / |predicted| in percent (the exccii specification)."""
    if predicted == 0:
        raise PostError("the prediction is zero: no relative error")
    return abs(simulated - predicted) / abs(predicted) * 100.0


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The terminal with the largest error, and that error."""
    if not errors:
        raise PostError("no terminal to judge")
    name = max(errors, key=lambda k: errors[k])
    return name, errors[name]


def read_table(path: Path, columns: int) -> list[list[float]]:
    """An ngspice wrdata file: pairs of (sweep, value) columns; every line parsed."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != columns:
            raise PostError(f"{path}:{n}: {len(parts)} columns, expected {columns}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise PostError(f"{path}:{n}: not numbers: {line!r}") from exc
    if len(rows) < 3:
        raise PostError(f"{path}: {len(rows)} rows, too few for a slope")
    return rows


def follow_span_v(sweep: list[float], out: list[float], at_v: float, tol: float) -> float:
    """Width of the sweep span around at_v where dout/dsweep stays within tol of its value
    at at_v. The span is the contiguous run of points through at_v."""
    if len(sweep) != len(out) or len(sweep) < 3:
        raise PostError("sweep and output differ in length or are too short")
    slopes = [(out[i + 1] - out[i]) / (sweep[i + 1] - sweep[i]) for i in range(len(sweep) - 1)]
    mids = [(sweep[i + 1] + sweep[i]) / 2 for i in range(len(sweep) - 1)]
    k = min(range(len(mids)), key=lambda i: abs(mids[i] - at_v))
    ref = slopes[k]
    if ref == 0:
        raise PostError("zero slope at the bias point")
    ok = [abs(s / ref - 1.0) <= tol for s in slopes]
    lo = hi = k
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return sweep[hi + 1] - sweep[lo]


def sweep_span_v(rows: list[list[float]], outer_step: float, at_v: float, tol: float) -> float:
    """Width of the span of an inner voltage sweep around at_v where the output's change
    between the two outer steps stays within tol of its change at at_v.

    rows: an ngspice wrdata file of a two-source dc sweep, the voltage inner, two outer
    steps outer_step apart: column 0 the voltage, column 1 the output.
    """
    if len(rows) % 2 or len(rows) < 6:
        raise PostError(f"{len(rows)} rows are not two whole sweeps")
    half = len(rows) // 2
    low, high = rows[:half], rows[half:]
    if any(abs(a[0] - b[0]) > 1e-9 for a, b in zip(low, high)):
        raise PostError("the two sweeps do not share their voltages")
    volts = [r[0] for r in low]
    slopes = [(b[1] - a[1]) / outer_step for a, b in zip(low, high)]
    k = min(range(half), key=lambda i: abs(volts[i] - at_v))
    step = abs(volts[1] - volts[0])
    if abs(volts[k] - at_v) > step / 2 + 1e-12:
        raise PostError(f"the sweep does not reach {at_v} V")
    ref = slopes[k]
    if ref == 0:
        raise PostError(f"zero slope at {at_v} V")
    ok = [abs(s / ref - 1.0) <= tol for s in slopes]
    lo = hi = k
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < half - 1 and ok[hi + 1]:
        hi += 1
    return volts[hi] - volts[lo]


def main(body) -> int:
    """Runs a post script body; prints its figures, or the reason it fails."""
    try:
        for name, value in body().items():
            print(f"{name} = {value:.6g}")
    except PostError as exc:
        print(f"post: {exc}", file=sys.stderr)
        return 1
    return 0
