from __future__ import annotations

import heapq
import re
from pathlib import Path

from . import conveyor

# `signoff extract` writes the flat cell with the schematic's port order and net names,
# a net's pieces named NET__*.
# Nets that move with Y in the vyvx and yz benches (gain near 1, or near 0.85 for Q1's
# collector and the fold nodes): wiring between them and the stack nodes is left out of the
# stack's load.
MOVING = {"Y", "E1", "N2", "B4", "X1", "X2", "C1", "C41", "C42"}
_VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6}


class ExtractError(RuntimeError):
    """The extracted netlist can't be read."""


def _value(text: str) -> float:
    m = _VALUE.match(text)
    if not m or m.group(2).lower() not in _SCALE:
        raise ExtractError(f"not a value: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def net_of(node: str, nets: dict) -> str:
    """The schematic net of an extracted node: the part before '__', any case."""
    base = node.split("__")[0].lower()
    return nets.get(base, base.upper())


def read(path: Path, schematic_nets: set) -> dict:
    """Capacitors, resistors and npn13G2 terminals of the extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"no extracted netlist {path}: run signoff extract first")
    nets = {n.lower(): n for n in schematic_nets}
    caps, res, npn = [], [], []
    lines = path.read_text().splitlines()
    ends = [n for n, line in enumerate(lines, 1) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise ExtractError(f"{path}:{len(lines)}: the netlist stops without .ends: cut off?")
    for n, line in enumerate(lines, 1):
        p = line.split()
        if not p or p[0].startswith("*") or p[0].startswith("."):
            continue
        if n > ends[-1]:
            raise ExtractError(f"{path}:{n}: a line after the last .ends")
        head = p[0][0].upper()
        if head in "CR" and len(p) < 4:
            raise ExtractError(f"{path}:{n}: {line.strip()!r} has no value: cut off?")
        if head in "CR":
            try:
                val = _value(p[3])
            except ExtractError as exc:
                raise ExtractError(f"{path}:{n}: {exc}") from exc
            (caps if head == "C" else res).append((p[1], p[2], val))
        elif head == "X" and any(t.lower() == "npn13g2" for t in p):
            npn.append(p[1:5])
    if not caps:
        raise ExtractError(f"{path}: no capacitor: not an extracted netlist")
    return {"caps": caps, "res": res, "npn": npn, "nets": nets}


def cascode_sources(devices: list[dict]) -> dict[str, set]:
    """For each Z port, the source nets of the cascodes whose drains are on it."""
    out: dict = {}
    for d in devices:
        drain = d["nets"].get("d", "")
        if drain.startswith("Z") and "s" in d["nets"]:
            out.setdefault(drain, set()).add(d["nets"]["s"])
    return out


def mirror_inputs(devices: list[dict]) -> dict[str, dict]:
    """For each Z port, the gate nets of the mirror outputs behind its cascodes, with each
    output's width over its mirror's input width."""
    by_drain: dict = {}
    by_source: dict = {}
    for d in devices:
        by_drain.setdefault(d["nets"].get("d", ""), []).append(d)
        by_source.setdefault(d["nets"].get("s", ""), []).append(d)
    out: dict = {}
    for port, sources in cascode_sources(devices).items():
        for source in sources:
            for main in by_drain.get(source, []):
                gate = main["nets"].get("g", "")
                ratio = main["w_um"] / _input_width(devices, by_source, gate, main)
                out.setdefault(port, {})[gate] = out.get(port, {}).get(gate, 0.0) + ratio
    return out


def _input_width(devices: list, by_source: dict, gate: str, main: dict) -> float:
    """The width of the mirror's input: the device on gate whose drain, or whose cascode's drain,
    is gate; main's own width where there is none."""
    for d in devices:
        if d is main or d["nets"].get("g") != gate or d.get("model") != main.get("model"):
            continue
        drain = d["nets"].get("d", "")
        if drain == gate or any(c["nets"].get("d") == gate for c in by_source.get(drain, [])):
            return d["w_um"]
    return main["w_um"]


def wiring(ex: dict, returning: dict | None = None, repeating: dict | None = None) -> dict:
    """Per-net wiring capacitance (fF) and the X port's series resistance (ohm).

    returning: for each Z port, the nets whose coupling to it does not load it. A cascode
    passes the current coupled into its source back to its drain, so Z's wiring to its own
    cascodes' sources is left out of Cz. repeating: for each Z port, the input nets of the
    mirrors that feed it, with their ratios. A mirror repeats the current coupled into its
    input at its output, so that coupling counts 1 + ratio times.
    """
    nets = ex["nets"]
    returning = returning or {}
    repeating = repeating or {}
    c_ground: dict = {}
    y_caps: dict = {}
    z_caps: dict = {}
    for a, b, c in ex["caps"]:
        na, nb = net_of(a, nets), net_of(b, nets)
        if na == nb:
            continue
        ff = c * 1e15
        for x, other in ((na, nb), (nb, na)):
            if x == "Y":
                y_caps[other] = y_caps.get(other, 0.0) + ff
            if x in ("Z1P", "Z1N", "Z2P", "Z2N") and other not in returning.get(x, ()):
                z_caps[x] = z_caps.get(x, 0.0) + ff * (1.0 + repeating.get(x, {}).get(other, 0.0))
            if not (x in MOVING and other in MOVING):
                c_ground[x] = c_ground.get(x, 0.0) + ff
    return {"c_ff": c_ground, "y_caps_ff": y_caps, "cz_wire_ff": z_caps,
            "rx_series_ohm": x_series_ohm(ex)}


def x_series_ohm(ex: dict) -> float:
    """Resistance from an X port to the emitter of the npn13G2 behind it, the larger of X1
    and X2: the least sum of resistors along a path (a series estimate, not the effective
    resistance of a meshed net)."""
    graph: dict = {}
    for a, b, r in ex["res"]:
        graph.setdefault(a, []).append((b, r))
        graph.setdefault(b, []).append((a, r))
    worst = 0.0
    for port in ("X1", "X2"):
        emitters = [t[2] for t in ex["npn"] if net_of(t[2], ex["nets"]) == port]
        if not emitters:
            raise ExtractError(f"no npn13G2 emitter on {port} in the extracted netlist")
        start = port
        dist = {start: 0.0}
        heap = [(0.0, start)]
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist.get(n, float("inf")):
                continue
            for m, r in graph.get(n, []):
                if d + r < dist.get(m, float("inf")):
                    dist[m] = d + r
                    heapq.heappush(heap, (d + r, m))
        for e in emitters:
            if e not in dist and e != start:
                raise ExtractError(f"{port}: no resistive path to the emitter node {e}")
            worst = max(worst, dist.get(e, 0.0))
    return worst


def predict(t: dict, ib_a: float, temp_c: float, w: dict, outputs: dict | None = None) -> dict:
    """The post-layout figures: device tables with the wiring of w."""
    n_x = len(outputs) if outputs else 2
    gains = conveyor.stack(t, conveyor.F_CAP_HZ, w["c_ff"], n_x)
    gains.update(X1=gains["B4"], X2=gains["B4"], C41=gains["B4"], C42=gains["B4"])
    cy_wire = sum(c * (1 - gains.get(n, 0.0)).real for n, c in w["y_caps_ff"].items())
    wire = dict(w, cy_wire_ff=cy_wire)
    return conveyor.predict(t, ib_a, temp_c, wire, outputs)
