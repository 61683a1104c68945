from __future__ import annotations

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sizing.trim import TAPS
from .hierarchy import HBT, Leaf, read_netlist
from .post import PostError, command_environment, load_sizing

SIZING = Path("build/cmia/sizing.json")
SIZING_VARIABLE = "ARRAYSIZER_SIZING"
RAMPS_S = {"ramp10n": 10e-9, "ramp1u": 1e-6}  # supply ramp of each run from a dead supply
OUTAGE = "outage"
RUNS = (*RAMPS_S, OUTAGE)
TRIM_PORT = re.compile(r"TRIM(\d+)", re.I)
RUN_WORDS = {"ramp10n": "supply ramp of 10 ns", "ramp1u": "supply ramp of 1 us",
             OUTAGE: "supply outage"}
# The input steps run after the fast ramp only, and the slow ramp's run stops once it has
# settled: each time point costs about twice what it did before the trim's switches.
STEPPED = ("ramp10n",)
SETTLE_S = 2e-6                 # after the ramp, before the first step
HOLD_S = 0.5e-6                 # each input step
EDGE_S = 1e-9
# Cap the step at 0.2 ns: the start-up peak some 50 ns after the 10 ns ramp is narrow; on
# the prototype, 1 ns steps read it 15 mV below 0.05 ns steps, and 0.2 ns steps 4 mV below.
MAX_STEP_S = 0.2e-9
SETTLE_WINDOW_S = 0.5e-6
# Fail a run whose supply or output current still moves by more than this between the two
# windows before the steps: the steps would start from the start-up, not the operating point.
SETTLE_REL = 0.01
SETTLE_ABS_A = 1e-6
# The outage run starts at the operating point, so its first point holds every HBT's settled
# VCE. The supply falls in FALL_S, stays at 0 V for OFF_S and returns in RETURN_S, and the
# bias lines are still under ground when it returns.
OUTAGE_START_S = 0.5e-6
FALL_S = 2e-6
OFF_S = 10e-6
RETURN_S = 200e-9
AFTER_S = 2e-6
OUTAGE_MAX_STEP_S = 1e-9
# Run the outage with Gear integration and reltol = 1e-4, as the overload deck runs. With
# ngspice's defaults the time step collapsed on an HBT some 20 ns after the return at hot_low
# and at most 125 C crossings. A run whose step still collapses runs once more at half the step.
OUTAGE_OPTIONS = ".options method=gear reltol=1e-4"
TIMESTEP_TOO_SMALL = "Timestep too small"
RETRY_STEP_SCALE = 0.5


# SIZING

def read_sizing(path: Path) -> dict:
    """hbt_count, the full-scale input currents in A and the output bias in V."""
    data = load_sizing(Path(path))

    def number(value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise PostError(f"{path}: {key} = {value!r} is not a positive number")
        return float(value)

    if not isinstance(data, dict):
        raise PostError(f"{path}: not a JSON object")
    for key in ("hbt_count", "full_scale", "vout_bias_v"):
        if key not in data:
            raise PostError(f"{path}: no {key}")
    count = data["hbt_count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PostError(f"{path}: hbt_count = {count!r} is not a whole number of 1 or more")
    scale = data["full_scale"]
    if not isinstance(scale, dict):
        raise PostError(f"{path}: full_scale is not a table")
    for key in ("iin_diff_ua", "iin_cm_ua"):
        if key not in scale:
            raise PostError(f"{path}: no full_scale.{key}")
    reset = data.get("trim", {}).get("reset_code")
    if reset is not None and (isinstance(reset, bool) or not isinstance(reset, int)
                              or not 0 <= reset < TAPS):
        raise PostError(f"{path}: trim.reset_code = {reset!r} is not a code")
    return {"hbt_count": count,
            "iin_diff_a": number(scale["iin_diff_ua"], "full_scale.iin_diff_ua") * 1e-6,
            "iin_cm_a": number(scale["iin_cm_ua"], "full_scale.iin_cm_ua") * 1e-6,
            "vout_bias_v": number(data["vout_bias_v"], "vout_bias_v"), "reset_code": reset}


def port_nets(ports: list[str], reset_code: int | None) -> list[str]:
    """The deck's net of each port: TRIMk on vdd or vss by bit k of the trim's reset code."""
    out = []
    for p in ports:
        m = TRIM_PORT.fullmatch(p)
        if m is None:
            out.append(p.lower())
        elif reset_code is None:
            raise PostError(f"port {p}: sizing.json gives no trim.reset_code")
        else:
            out.append("vdd" if reset_code >> int(m.group(1)) & 1 else "vss")
    return out


# THE DECKS

def steps_start_s(ramp_s: float) -> float:
    return ramp_s + SETTLE_S


def return_end_s() -> float:
    return OUTAGE_START_S + FALL_S + OFF_S + RETURN_S


def stop_s(run: str) -> float:
    if run == OUTAGE:
        return return_end_s() + AFTER_S
    return steps_start_s(RAMPS_S[run]) + (4 * HOLD_S if run in STEPPED else 0.0)


def settle_end_s(run: str) -> float:
    """The end of the two windows in which the supply and output currents must be steady."""
    return stop_s(run) if run == OUTAGE else steps_start_s(RAMPS_S[run])


def supply_points(run: str, vdd_v: float) -> list[tuple[float, float]]:
    if run == OUTAGE:
        fall = OUTAGE_START_S + FALL_S
        return [(0.0, vdd_v), (OUTAGE_START_S, vdd_v), (fall, 0.0), (fall + OFF_S, 0.0),
                (return_end_s(), vdd_v)]
    return [(0.0, 0.0), (RAMPS_S[run], vdd_v)]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def out_source(run: str, supply: list, vdd_v: float, vout_v: float) -> list[str]:
    if run == OUTAGE:
        return ["* OUT stays at its bias through the outage, as a following stage on its own",
                "* supply holds it: for conveyor 3's Q41 a harder case than OUT following VDD.",
                f"VOUT out 0 {vout_v:g}"]
    return ["* OUT ramps with the supply: a fixed bias on OUT at VDD = 0 would feed VDD",
            "* through the drain junctions of the output pmos.",
            f"VOUT out 0 {_pwl([(t, v * vout_v / vdd_v) for t, v in supply])}"]


def input_waves(start_s: float, diff_a: float, cm_a: float) -> tuple[list, list]:
    """PWL points of IN1 and IN2: +diff, -diff, +cm, -cm, each held HOLD_S."""
    levels = [(diff_a / 2, -diff_a / 2), (-diff_a / 2, diff_a / 2), (cm_a, cm_a), (-cm_a, -cm_a)]
    one, two = [(0.0, 0.0), (start_s, 0.0)], [(0.0, 0.0), (start_s, 0.0)]
    t = start_s
    for a, b in levels:
        one += [(t + EDGE_S, a), (t + HOLD_S, a)]
        two += [(t + EDGE_S, b), (t + HOLD_S, b)]
        t += HOLD_S
    return one, two


def _voltage(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


def deck(header: Path, netlist: Path, cell: str, ports: list[str], leaves: list[Leaf],
         vdd_v: float, sizing: dict, run: str, step_scale: float = 1.0) -> str:
    stop, settle = stop_s(run), settle_end_s(run)
    supply = supply_points(run, vdd_v)
    if run in STEPPED:
        one, two = input_waves(settle, sizing["iin_diff_a"], sizing["iin_cm_a"])
    else:
        one = two = [(0.0, 0.0), (stop, 0.0)]
    step = (OUTAGE_MAX_STEP_S if run == OUTAGE else MAX_STEP_S) * step_scale
    title = (f"supply outage of {OFF_S:g} s, falling in {FALL_S:g} s, returning in "
             f"{RETURN_S:g} s" if run == OUTAGE else f"supply ramp of {RAMPS_S[run]:g} s")
    lines = [f"* vce: VCE of every {HBT}, {title}" +
             (", then full-scale steps" if run in STEPPED else ""),
             *([OUTAGE_OPTIONS] if run == OUTAGE else []),
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(port_nets(ports, sizing['reset_code']))} {cell}",
             "VSS vss 0 0",
             f"VDD vdd 0 {_pwl(supply)}",
             *out_source(run, supply, vdd_v, sizing["vout_bias_v"]),
             f"IIN1 vss in1 {_pwl(one)}",
             f"IIN2 vss in2 {_pwl(two)}",
             ".control",
             f"tran {step / 2:g} {stop:g} 0 {step:g}",
             "let t_end = time[length(time) - 1]",
             "print t_end"]

    # settling
    for name, vector in (("idd", "i(vdd)"), ("iout", "i(vout)")):
        for k, (a, b) in enumerate(((settle - 2 * SETTLE_WINDOW_S, settle - SETTLE_WINDOW_S),
                                    (settle - SETTLE_WINDOW_S, settle))):
            lines += [f"meas tran {name}_{k} avg {vector} from={a:g} to={b:g}",
                      f"print {name}_{k}"]

    # largest VCE of each HBT
    for i, leaf in enumerate(leaves):
        lines += [f"let vce_wave_{i} = {_voltage(leaf.collector)} - {_voltage(leaf.emitter)}",
                  f"let vce_{i} = vecmax(vce_wave_{i})",
                  f"print vce_{i}"]
        if run == OUTAGE:
            lines += [f"let vce_op_{i} = vce_wave_{i}[0]", f"print vce_op_{i}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# RUNNING

def simulate(decks: dict, folder: Path, finer) -> dict[str, dict]:
    """Every run's figures. A run whose time step collapsed runs once more with finer(run),
    its deck at RETRY_STEP_SCALE of the step, and its first log stays as run_first.log."""
    from ..kit import runner

    def one(run: str) -> dict:
        try:
            return runner.run(decks[run], folder / run)
        except runner.SimError:
            log = folder / run / "run.log"
            if not log.is_file() or TIMESTEP_TOO_SMALL not in log.read_text():
                raise
            (folder / run / "run_first.log").write_text(log.read_text())
            return runner.run(finer(run), folder / run)

    with ThreadPoolExecutor(max_workers=max(1, min(len(decks), runner.default_workers()))) as pool:
        futures = {run: pool.submit(one, run) for run in decks}
        return {run: f.result() for run, f in futures.items()}


# JUDGING

def _value(printed: dict, key: str, run: str) -> float:
    if key not in printed:
        raise PostError(f"the {RUN_WORDS.get(run, run)} printed no {key}")
    value = printed[key]
    if not math.isfinite(value):
        raise PostError(f"{key} of the {RUN_WORDS.get(run, run)} is {value}")
    return value


def settled(printed: dict, run: str) -> float:
    """The run's settled supply current (before the steps, or at the end of the outage run),
    once the run has reached its end and the supply and output currents have stopped moving."""
    stop = stop_s(run)
    end = _value(printed, "t_end", run)
    if end < stop * (1 - 1e-6):
        raise PostError(f"the {RUN_WORDS.get(run, run)} stopped at {end:g} s of {stop:g} s")
    for name in ("idd", "iout"):
        a, b = _value(printed, f"{name}_0", run), _value(printed, f"{name}_1", run)
        if abs(a - b) > SETTLE_REL * abs(b) + SETTLE_ABS_A:
            raise PostError(f"the {RUN_WORDS.get(run, run)} has not settled: "
                            f"{name} {a:.4g} A, then {b:.4g} A")
    return -_value(printed, "idd_1", run)


def judge(runs: dict[str, dict], leaves: list[Leaf]) -> tuple[float, str, str]:
    """The largest VCE over every HBT and run, with its HBT and run."""
    worst = None
    for run, printed in runs.items():
        for i, leaf in enumerate(leaves):
            value = _value(printed, f"vce_{i}", run)
            if worst is None or value > worst[0]:
                worst = (value, leaf.path, run)
    if worst is None:
        raise PostError(f"no {HBT} and no run to judge")
    return worst


def operating_point(printed: dict, leaves: list[Leaf]) -> tuple[float, str]:
    """The largest settled VCE, from the first point of the outage run, with its HBT."""
    worst = None
    for i, leaf in enumerate(leaves):
        value = _value(printed, f"vce_op_{i}", OUTAGE)
        if worst is None or value > worst[0]:
            worst = (value, leaf.path)
    if worst is None:
        raise PostError(f"no {HBT} to judge")
    return worst


def main() -> int:
    """The command bench: reads sizing.json and $SIGNOFF_NETLIST, runs in $SIGNOFF_DIR."""
    from ..kit import runner
    try:
        env = command_environment()
        if len(sys.argv) < 2:
            raise PostError("name the top cell: benches/vce.py CELL")
        cell = sys.argv[1]
        try:
            vdd_v = float(env["SIGNOFF_VDD"])
        except ValueError as exc:
            raise PostError(f"SIGNOFF_VDD = {env['SIGNOFF_VDD']!r} is not a number") from exc
        sizing = read_sizing(Path(os.environ.get(SIZING_VARIABLE) or SIZING))
        netlist, header = Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"])
        ports, leaves = read_netlist(netlist, cell, sizing["hbt_count"])
        if not header.is_file():
            raise PostError(f"no header {header}")
        jobs = {run: deck(header, netlist, cell, ports, leaves, vdd_v, sizing, run)
                for run in RUNS}
        try:
            runs = simulate(jobs, Path(env["SIGNOFF_DIR"]) / "vce",
                            lambda run: deck(header, netlist, cell, ports, leaves, vdd_v, sizing,
                                             run, RETRY_STEP_SCALE))
        except (runner.SimError, runner.KitError) as exc:
            raise PostError(str(exc)) from exc
        idd = {run: settled(runs[run], run) for run in RUNS}
        value, path, run = judge(runs, leaves)
        settled_vce, settled_path = operating_point(runs[OUTAGE], leaves)
    except PostError as exc:
        print(f"vce: {exc}", file=sys.stderr)
        return 1
    print(f"largest VCE: {value:.4f} V, {path} in the {RUN_WORDS[run]}")
    print(f"largest VCE at the operating point: {settled_vce:.4f} V, {settled_path}")
    print("settled supply current: " + ", ".join(
        f"{i * 1e3:.4f} mA after the {RUN_WORDS[r]}" for r, i in idd.items()))
    print(f"vce_max_v = {value:.6g}")
    print(f"vce_settled_v = {settled_vce:.6g}")
    print(f"hbt_count = {len(leaves)}")
    return 0
