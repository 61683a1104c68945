"""vyvx post script: beta_err_pct and vrange_v (exccii rows beta_err, vrange).

beta_err_pct: |beta - predicted| / predicted in percent, worst of X1 and X2, against the
tool's device-level beta for this corner at the bench's IB (build/exccii/sizing.json).
vrange_v: span of Vy over which dVx/dVy stays within 1 % of its value at Vy = 1.2 V,
the narrower of X1 and X2, X loaded by 10 kohm.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arraysizer.bench import post  # noqa: E402

VY_BIAS_V = 1.2
GAIN_TOL = 0.01


def body():
    env, run, log = post.bench_run()
    f = post.figures(log, ["ib_ua", "beta_x1", "beta_x2"])
    sizing = post.load_sizing()
    pred = post.predict_at(sizing, env, f["ib_ua"], "beta_vv")
    errors = {x: post.err_pct(f[f"beta_{x}"], pred) for x in ("x1", "x2")}
    _, beta_err = post.worst(errors)
    rows = post.read_table(run / "vyvx_dc.txt", 4)
    vy = [r[0] for r in rows]
    spans = [post.follow_span_v(vy, [r[c] for r in rows], VY_BIAS_V, GAIN_TOL) for c in (1, 3)]
    return {"beta_pred": pred, "beta_err_pct": beta_err, "vrange_v": min(spans)}


if __name__ == "__main__":
    sys.exit(post.main(body))
