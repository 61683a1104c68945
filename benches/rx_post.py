"""rx post script: rx_err_pct (exccii row rx_err).

rx_err_pct: |Rx - predicted| / predicted in percent, worst over IB = 10, 20, 40, 80 uA and
X1, X2, against the tool's post-layout Rx (VT/(2 IB) with the model's parasitic terms and
the wiring) for this corner at each IB.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arraysizer.bench import post  # noqa: E402

IB_UA = (10, 20, 40, 80)


def body():
    env, _, log = post.bench_run()
    names = [f"rx_{x}_ib{ib}" for ib in IB_UA for x in ("x1", "x2")]
    f = post.figures(log, names)
    sizing = post.load_sizing()
    out, errors = {}, {}
    for ib in IB_UA:
        pred = post.predict_at(sizing, env, float(ib), "rx_ohm")
        out[f"rx_pred_ib{ib}"] = pred
        for x in ("x1", "x2"):
            errors[f"{x}_ib{ib}"] = post.err_pct(f[f"rx_{x}_ib{ib}"], pred)
    _, out["rx_err_pct"] = post.worst(errors)
    return out


if __name__ == "__main__":
    sys.exit(post.main(body))
