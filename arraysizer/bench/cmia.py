from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from . import post
from ..model.physics import BOLTZMANN_J_K, KELVIN_0C

SIZING = Path("build/cmia/sizing.json")
BENCHES = {
    "ac": {"simulated": ["gain_db", "f3db_mhz"], "predicted": ["gain_db", "f3db_mhz"]},
    "op": {"simulated": ["idd_ma", "e1_zero_v", "e1_plus_v", "e1_minus_v", "offset_ua"],
           "predicted": ["idd_ma", "e1_headroom_v", "offset_ua"]},
    "noise": {"simulated": ["in_pa_rthz"], "predicted": ["resistors_ohm", "ib_ua"]},
    "swing": {"simulated": [], "predicted": ["ib_ua"]},
    "overload": {"simulated": ["beyond_plus_ua", "beyond_minus_ua"], "predicted": []},
}
THD_LIMIT_PCT = 1.0
_FOURIER = re.compile(r"THD:\s*(\S+)\s*%.*?^\s*1\s+\S+\s+(\S+).*?^swing_run = (\S+)",
                      re.M | re.S)


def swing_runs(log: str) -> list[tuple[float, float]]:
    """(fundamental amplitude in A, THD in %) of each run of the swing deck, in order."""
    runs = []
    for thd, mag, _ in _FOURIER.findall(log):
        try:
            runs.append((abs(float(mag)), float(thd)))
        except ValueError as exc:
            raise post.PostError(f"a fourier line is garbled: {thd!r}, {mag!r}") from exc
    if len(runs) < 2 or len(runs) != log.count("swing_run = "):
        raise post.PostError(f"the run printed {len(runs)} fourier results for "
                             f"{log.count('swing_run = ')} amplitudes")
    return runs


def swing_ua(runs: list[tuple[float, float]]) -> float:
    """The output amplitude where THD reaches 1 %, between the last run under it and the first
    over it (THD of a class A stage grows about as the amplitude); the largest run if none is
    over, and a failure if the smallest already is."""
    runs = sorted(runs)
    if runs[0][1] >= THD_LIMIT_PCT:
        raise post.PostError(f"THD is {runs[0][1]:.2f} % at the smallest amplitude, "
                             f"{runs[0][0] * 1e6:.2f} uA")
    for (a0, d0), (a1, d1) in zip(runs, runs[1:]):
        if d1 >= THD_LIMIT_PCT:
            f = math.log(THD_LIMIT_PCT / d0) / math.log(d1 / d0)
            return math.exp(math.log(a0) + f * math.log(a1 / a0)) * 1e6
    return runs[-1][0] * 1e6


def overload(beyond_plus_ua: float, beyond_minus_ua: float, sizing: dict) -> float:
    """The least of sign(Iin) x Iout over the inputs beyond full scale, in full-scale outputs:
    1 or more when an overload never reads as an in-range output (design review DR27)."""
    scale = sizing.get("full_scale", {}).get("iout_ua") if isinstance(sizing, dict) else None
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
        raise post.PostError(f"build/cmia/sizing.json: full_scale.iout_ua = {scale!r} is not a "
                             f"positive number")
    return min(beyond_plus_ua, beyond_minus_ua) / scale


def predicted(sizing: dict, env: dict, names: list[str]) -> dict:
    """The tool's figures for this run's corner. idd_ma is predicted at the corner's supply
    (idd_at_corner_ma) and at the supply row's, which a run at another supply is."""
    corner = env["SIGNOFF_CORNER"]
    c = sizing.get("corners", {}).get(corner)
    figures = sizing.get("predictions", {}).get(corner)
    if c is None or figures is None:
        raise post.PostError(f"build/cmia/sizing.json has no corner {corner}")
    if abs(c["temp_c"] - float(env["SIGNOFF_TEMP"])) > 1e-6:
        raise post.PostError(f"corner {corner}: run at {env['SIGNOFF_TEMP']} C, predicted "
                             f"for {c['temp_c']} C")
    at_corner = abs(c["vdd_v"] - float(env["SIGNOFF_VDD"])) < 1e-6
    out = {}
    for name in names:
        key = "idd_at_corner_ma" if name == "idd_ma" and at_corner else name
        if key not in figures:
            raise post.PostError(f"build/cmia/sizing.json predicts no {key} at {corner}")
        value = figures[key]
        out[name] = value if isinstance(value, dict) else float(value)
    return out


def judge(bench: str, log: str, sizing: dict, env: dict) -> dict:
    """The run's figures, each beside the tool's prediction."""
    spec = BENCHES[bench]
    f = post.figures(log, spec["simulated"])
    p = predicted(sizing, env, spec["predicted"])
    out = {f"{k}_predicted": v for k, v in p.items()}
    if bench == "ac":
        out["gain_error_db"] = f["gain_db"] - p["gain_db"]
        out["f3db_ratio"] = f["f3db_mhz"] / p["f3db_mhz"]
    elif bench == "noise":
        r = p["resistors_ohm"]
        kt = BOLTZMANN_J_K * (float(env["SIGNOFF_TEMP"]) + KELVIN_0C)
        hand = math.sqrt(4 * kt * (1 / r["r1"] + 1 / r["r3"])) * 1e12
        out = {"in_r1_pa_rthz": hand, "in_over_r1": f["in_pa_rthz"] / hand}
    elif bench == "overload":
        out = {"overload": overload(f["beyond_plus_ua"], f["beyond_minus_ua"], sizing)}
    elif bench == "swing":
        out = {"iout_pk_ua": swing_ua(swing_runs(log)),
               "class_a_limit_ua": 2 * p["ib_ua"]}
    else:
        out["e1_headroom_v"] = min(f["e1_zero_v"], f["e1_plus_v"], f["e1_minus_v"])
        out["idd_ratio"] = f["idd_ma"] / p["idd_ma"]
    return out


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: cmia_post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        env, _, log = post.bench_run()
        out = judge(argv[0], log, post.load_sizing(SIZING), env)
    except post.PostError as exc:
        print(f"cmia_post: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0
