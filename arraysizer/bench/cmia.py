from __future__ import annotations

import sys
from pathlib import Path

from . import post

SIZING = Path("build/cmia/sizing.json")
BENCHES = {
    "ac": {"simulated": ["gain_db", "f3db_mhz"], "predicted": ["gain_db", "f3db_mhz"]},
    "op": {"simulated": ["idd_ma", "e1_zero_v", "e1_plus_v", "e1_minus_v"],
           "predicted": ["idd_ma", "e1_headroom_v"]},
}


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
        out[name] = float(figures[key])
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
