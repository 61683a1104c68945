#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from arraysizer.bench import hierarchy, vce  # noqa: E402
from arraysizer.kit import runner  # noqa: E402

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "cmia.limits.toml"
SIZING = {"iin_diff_a": 1e-6, "iin_cm_a": 1e-6, "vout_bias_v": 1.2, "reset_code": 16}


def main() -> int:
    """vce_outage_sweep.py NETLIST CORNERS RETURNS_NS OUT_DIR, the lists comma-separated."""
    netlist, corners, returns, out = Path(sys.argv[1]).resolve(), sys.argv[2].split(","), \
        [float(x) * 1e-9 for x in sys.argv[3].split(",")], Path(sys.argv[4])
    cells, global_nets = hierarchy.read_cells(netlist.read_text())
    leaves = hierarchy.hbts(cells, "cmia", global_nets)
    rows = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    out.mkdir(parents=True, exist_ok=True)

    # DECKS
    jobs = {}
    for name in corners:
        corner = runner.Corner.from_table(rows[name])
        header = out / f"{name}.spice"
        header.write_text("\n".join(runner.corner_lines(corner)) + "\n.options rshunt=1e12\n")
        for return_s in returns:
            vce.RETURN_S = return_s
            jobs[f"{name}_{return_s * 1e9:g}ns"] = vce.deck(
                header, netlist, "cmia", cells["cmia"].ports, leaves, corner.vdd,
                {**SIZING, "hbt_count": len(leaves)}, vce.OUTAGE)

    # RUNS
    printed = runner.run_many(jobs, out)
    for job, figures in printed.items():
        values = [(figures[f"vce_{i}"], leaf.path) for i, leaf in enumerate(leaves)]
        worst = max(values)
        q41 = max(v for v, path in values if path.endswith(".xc3.xq41"))
        print(f"{job}: largest {worst[0]:.4f} V on {worst[1]}, conveyor 3's Q41 {q41:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
