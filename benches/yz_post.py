"""yz post script: ry_err_pct, cy_err_pct, rz_err_pct, cz_err_pct (exccii rows ry_err,
cy_err, rz_err, cz_err), each |simulated - predicted| / predicted in percent against the
tool's post-layout figure for this corner at the bench's IB; Rz and Cz the worst of the
four Z outputs (Rz of Z+ against the Z+ prediction, Z- against the Z- one; Cz of each
output against its own, which carries that output's wiring).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arraysizer.bench import post  # noqa: E402

OUTPUTS = ("z1p", "z1n", "z2p", "z2n")


def body():
    env, _, log = post.bench_run()
    names = ["ib_ua", "ry_ohm", "cy_ff"] + [f"rz_{z}_ohm" for z in OUTPUTS] + \
        [f"cz_{z}_ff" for z in OUTPUTS]
    f = post.figures(log, names)
    sizing = post.load_sizing()
    pred = {k: post.predict_at(sizing, env, f["ib_ua"], k) for k in
            ("ry_ohm", "cy_ff", "rz_p_ohm", "rz_n_ohm") + tuple(f"cz_{z}_ff" for z in OUTPUTS)}
    rz = {z: post.err_pct(f[f"rz_{z}_ohm"], pred[f"rz_{z[-1]}_ohm"]) for z in OUTPUTS}
    cz = {z: post.err_pct(f[f"cz_{z}_ff"], pred[f"cz_{z}_ff"]) for z in OUTPUTS}
    return {"ry_pred_ohm": pred["ry_ohm"], "cy_pred_ff": pred["cy_ff"],
            "rz_p_pred_ohm": pred["rz_p_ohm"], "rz_n_pred_ohm": pred["rz_n_ohm"],
            **{f"cz_{z}_pred_ff": pred[f"cz_{z}_ff"] for z in OUTPUTS},
            "ry_err_pct": post.err_pct(f["ry_ohm"], pred["ry_ohm"]),
            "cy_err_pct": post.err_pct(f["cy_ff"], pred["cy_ff"]),
            "rz_err_pct": post.worst(rz)[1], "cz_err_pct": post.worst(cz)[1]}


if __name__ == "__main__":
    sys.exit(post.main(body))
