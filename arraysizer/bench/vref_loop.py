from __future__ import annotations

import math
import sys
from pathlib import Path

from .cmrr import cell_ports, corner_conditions, header_lines
from .post import PostError, command_environment

CELL = "cmia"
FEEDBACK = "XMP1"             # the buffer pair's feedback side, gate on VBUF
BUFFER_OUT = "VBUF"
BREAK_NODE = "LOOP_FEEDBACK"
LOADS_F = {"0": 0.0, "10p": 10e-12, "100p": 100e-12, "1n": 1e-9}
BANDWIDTH_LOADS = ("10p", "1n")
LOAD_V = 1.2
F_LOW_HZ = 1e3


# LOOP BREAK

def broken(text: str) -> str:
    """The netlist with the buffer's loop opened at the gate of FEEDBACK: a 1 GH choke keeps
    the DC path from VBUF and a 1 F capacitor brings in the AC test signal, so the operating
    point is the closed loop's."""
    lines = text.splitlines()
    inside, found, out = False, False, []
    for n, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif inside and words and words[0].lower() == ".ends":
            if not found:
                raise PostError(f"no {FEEDBACK} with its gate on {BUFFER_OUT} in subcircuit {CELL}")
            out += [f"LLOOP {BREAK_NODE} {BUFFER_OUT} 1e9", f"CLOOP {BREAK_NODE} LOOP_TEST 1",
                    "VLOOP LOOP_TEST 0 dc 0 ac 1"]
            inside = False
        elif inside and words and words[0] == FEEDBACK:
            if len(words) < 5 or words[2] != BUFFER_OUT:
                raise PostError(f"line {n}: {FEEDBACK}'s gate is not {BUFFER_OUT}")
            words[2] = BREAK_NODE
            line, found = " ".join(words), True
        out.append(line)
    if found is False:
        raise PostError(f"no subcircuit {CELL} with {FEEDBACK}")
    return "\n".join(out) + "\n"


# DECKS

def _top(ports: list[str], load_f: float) -> list[str]:
    nets = {"OUT": "out", "VREF": "vref", "VDD": "vdd", "VSS": "0", "IN1": "in1", "IN2": "in2",
            "TRIM4": "vdd"}
    pins = [nets.get(p, "0") for p in ports]
    lines = [f"XDUT {' '.join(pins)} {CELL}", "VDD vdd 0 {vdd}", f"VOUT out 0 {LOAD_V}"]
    if load_f:
        lines.append(f"CVREF vref 0 {load_f:g}")
    return lines


def loop_deck(header: list[str], netlist: Path, ports: list[str], load_f: float, vdd_v: float,
              temp_c: float) -> str:
    node = f"xdut.{BUFFER_OUT.lower()}"
    lines = ["* cmia vref_loop: the buffer's loop gain"] + header + [
        f".param vdd={vdd_v:g}", f".temp {temp_c:g}", f".include {netlist}",
        "I1 0 in1 dc 0", "I2 0 in2 dc 0"] + _top(ports, load_f) + [
        ".control", "set num_threads=1", "ac dec 50 1k 1g",
        f"let loop = -v({node}) / v(xdut.{BREAK_NODE.lower()})",
        "let loop_db = db(loop)", "let loop_deg = 180 * cph(loop) / pi",
        "meas ac crossing_hz when loop_db=0",
        "meas ac crossing_deg find loop_deg when loop_db=0",
        f"meas ac low_deg find loop_deg at={F_LOW_HZ:g}",
        f"meas ac low_db find loop_db at={F_LOW_HZ:g}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bandwidth_deck(header: list[str], netlist: Path, ports: list[str], load_f: float,
                   vdd_v: float, temp_c: float) -> str:
    lines = ["* cmia vref_loop: the gain's bandwidth with a load on VREF"] + header + [
        f".param vdd={vdd_v:g}", f".temp {temp_c:g}", f".include {netlist}",
        "I1 0 in1 dc 0 ac 0.5", "I2 0 in2 dc 0 ac 0.5 180"] + _top(ports, load_f) + [
        ".control", "set num_threads=1", "ac dec 40 1k 1g", "let gain = db(i(vout))",
        "meas ac gain_db find gain at=10k", "let edge = gain_db - 3",
        "meas ac f3db_hz when gain=edge", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# JUDGING

def phase_margin_deg(printed: dict, load: str) -> float:
    """180 degrees plus the loop's phase where its gain crosses 0 dB, the phase taken from
    its value at F_LOW_HZ, where a loop with gain has none."""
    for key in ("crossing_hz", "crossing_deg", "low_deg", "low_db"):
        value = printed.get(key)
        if value is None or not math.isfinite(value):
            raise PostError(f"the loop with {load}F on VREF printed no {key}")
    if printed["low_db"] <= 0:
        raise PostError(f"the loop with {load}F on VREF has {printed['low_db']:.1f} dB at "
                        f"{F_LOW_HZ:g} Hz: no loop gain to cross")
    return 180.0 + printed["crossing_deg"] - 360.0 * round(printed["low_deg"] / 360.0)


def judge(loops: dict[str, dict], bandwidths: dict[str, dict]) -> dict:
    if set(loops) != set(LOADS_F) or set(bandwidths) != set(BANDWIDTH_LOADS):
        raise PostError(f"runs {sorted(loops)} and {sorted(bandwidths)}; want {sorted(LOADS_F)} "
                        f"and {sorted(BANDWIDTH_LOADS)}")
    out = {}
    for load, printed in loops.items():
        out[f"pm_{load}_deg"] = phase_margin_deg(printed, load)
        out[f"crossing_{load}_mhz"] = printed["crossing_hz"] / 1e6
    out["pm_min_deg"] = min(out[f"pm_{load}_deg"] for load in LOADS_F)
    for load, printed in bandwidths.items():
        value = printed.get("f3db_hz")
        if value is None or not math.isfinite(value) or value <= 0:
            raise PostError(f"the gain with {load}F on VREF printed no f3db_hz")
        out[f"f3db_{load}_mhz"] = value / 1e6
    out["f3db_loaded_mhz"] = min(out[f"f3db_{load}_mhz"] for load in BANDWIDTH_LOADS)
    return out


def main() -> int:
    from ..kit import runner
    try:
        env = command_environment()
        temp_c, vdd_v, _ = corner_conditions()
        netlist, header_path = Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"])
        if not netlist.is_file() or not header_path.is_file():
            raise PostError(f"no netlist {netlist} or no header {header_path}")
        text = netlist.read_text()
        ports = cell_ports(text, CELL)
        header = header_lines(header_path.read_text())
        folder = Path(env["SIGNOFF_DIR"]) / "vref_loop"
        folder.mkdir(parents=True, exist_ok=True)
        opened = folder / "opened.spice"
        opened.write_text(broken(text))
        jobs = {f"loop_{k}": loop_deck(header, opened, ports, v, vdd_v, temp_c) for k, v in LOADS_F.items()}
        jobs |= {f"bandwidth_{k}": bandwidth_deck(header, netlist, ports, LOADS_F[k], vdd_v, temp_c)
                 for k in BANDWIDTH_LOADS}
        try:
            runs = runner.run_many(jobs, folder)
        except (runner.SimError, runner.KitError) as exc:
            raise PostError(str(exc)) from exc
        out = judge({k[5:]: v for k, v in runs.items() if k.startswith("loop_")},
                    {k[10:]: v for k, v in runs.items() if k.startswith("bandwidth_")})
    except PostError as exc:
        print(f"vref_loop: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


