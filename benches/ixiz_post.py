"""ixiz post script: alpha_err_pct and irange_ua (exccii rows alpha_err, irange).

alpha_err_pct: |alpha - predicted| / predicted in percent, worst of Z1+, Z1-, Z2+, Z2-,
against the tool's post-layout alpha for this corner at the bench's IB.
irange_ua: span of Ix over which every dIz/dIx stays within 1 % of its value at Ix = 0,
the narrowest of the four outputs.
zspan_v: span of Z voltage over which dIz/dIx stays within 1 % of its value at 1.2 V, the
narrowest of the four outputs (a project row of signoff/exccii.toml).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arraysizer.bench import post  # noqa: E402

GAIN_TOL = 0.01
OUTPUTS = ("z1p", "z1n", "z2p", "z2n")
ZSPAN_AT_V = 1.2
ZSPAN_IX_STEP_A = 2e-6      # Ix of -1 and +1 uA


def body():
    env, run, log = post.bench_run()
    f = post.figures(log, ["ib_ua"] + [f"alpha_{z}" for z in OUTPUTS])
    sizing = post.load_sizing()
    pred = {k: post.predict_at(sizing, env, f["ib_ua"], f"alpha_{k}") for k in ("p", "n")}
    errors = {z: post.err_pct(f[f"alpha_{z}"], pred[z[-1]]) for z in OUTPUTS}
    _, alpha_err = post.worst(errors)
    spans = []
    for x in ("x1", "x2"):
        rows = post.read_table(run / f"ixiz_dc_{x}.txt", 4)
        ix = [r[0] * 1e6 for r in rows]
        for col in (1, 3):
            spans.append(post.follow_span_v(ix, [r[col] for r in rows], 0.0, GAIN_TOL))
    zspans = {}
    for z in OUTPUTS:
        rows = post.read_table(run / f"ixiz_zspan_{z}.txt", 2)
        zspans[z] = post.sweep_span_v(rows, ZSPAN_IX_STEP_A, ZSPAN_AT_V, GAIN_TOL)
    return {"alpha_p_pred": pred["p"], "alpha_n_pred": pred["n"], "alpha_err_pct": alpha_err,
            "irange_ua": min(spans), **{f"zspan_{z}_v": v for z, v in zspans.items()},
            "zspan_v": min(zspans.values())}


if __name__ == "__main__":
    sys.exit(post.main(body))
