from __future__ import annotations

import math
import sys
from pathlib import Path

from ..netlist import TERMINALS, read_subckt
from .post import PostError, command_environment

IB_UA = (10, 40, 80)
VY_V = 1.2
VZ_V = 1.2
MOS_MODELS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}


# NETLISTS

def read_netlist(path: Path, cell: str) -> tuple[list[str], list[tuple[str, str, tuple]]]:
    """The ports of subcircuit cell and its device instances (name, model, nets)."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no netlist {path}")
    try:
        found = read_subckt(path.read_text(), cell)
    except ValueError as exc:
        raise PostError(f"{path}: {exc}") from exc
    devices = [(f"X{d.name}", d.model, tuple(d.nets[t] for t in TERMINALS[d.model]))
               for d in found.devices]
    if not any(m != "npn13G2" for _, m, _ in devices):
        raise PostError(f"{path}: no MOS device in {cell}")
    return found.ports, devices


def conducting(devices: list) -> tuple[list, int]:
    """The devices less every MOS with its drain and source on one net (shorted dummies and MOS
    capacitors), which carries no drain current and has no margin to keep; and how many were
    left out."""
    kept = [d for d in devices if d[1] == "npn13G2" or net_of(d[2][0]) != net_of(d[2][2])]
    if not any(m != "npn13G2" for _, m, _ in kept):
        raise PostError("every MOS of the netlist has its drain and source on one net")
    return kept, len(devices) - len(kept)


def net_of(node: str) -> str:
    """The schematic net of an extracted node: the part before '__', any case."""
    return node.split("__")[0].upper()


def schematic_names(devices: list, schematic: list) -> dict[str, str]:
    """Each device's name in the schematic, matched by model and nets (drain and source in
    either order, as extraction may draw them); fingers of one device share its name."""
    keys: dict = {}
    for name, model, nets in schematic:
        keys.setdefault(_key(model, nets), []).append(name[1:])
    out = {}
    for name, model, nets in devices:
        found = keys.get(_key(model, nets))
        out[name] = "/".join(found) if found else name
    return out


def _key(model: str, nets: tuple) -> tuple:
    n = [net_of(x) for x in nets]
    if model == "npn13G2":
        return (model, *n[:3])
    return (model, n[1], frozenset((n[0], n[2])))


# THE DECK

def deck(header: str, netlist: Path, cell: str, ports: list[str], devices: list,
         vdd_v: float) -> str:
    """Operating points at each IB of IB_UA; Y and every Z held at 1.2 V, X open."""
    lines = ["* margins: Vds - Vdsat of every MOS, VBC of every npn13G2", header,
             f".include {Path(netlist).resolve()}"]
    sources = []
    for port in ports:
        up = port.upper()
        if up == "Y":
            sources.append(f"VY {port} 0 {VY_V}")
        elif up.startswith("Z"):
            sources.append(f"V{up} {port} 0 {VZ_V}")
        elif up == "VDD":
            sources.append(f"VDD {port} 0 {vdd_v}")
        elif up == "VSS":
            sources.append(f"VSS {port} 0 0")
        elif up == "IB":
            sources.append(f"IIB 0 {port} {IB_UA[0]}u")
    lines += [f"XDUT {' '.join(ports)} {cell}"] + sources + [".control", "set num_threads=1"]
    for ib in IB_UA:
        lines += [f"alter iib dc = {ib * 1e-6:g}", "op"]
        for i, (name, model, _) in enumerate(devices):
            x = f"xdut.{name.lower()}"
            if model == "npn13G2":
                lines.append(f"let b{ib}_{i} = @q.{x}.qnpn13g2[vbc]")
                lines.append(f"print b{ib}_{i}")
            else:
                probe = f"@n.{x}.{MOS_MODELS[model]}"
                lines.append(f"let m{ib}_{i} = abs({probe}[vds]) - abs({probe}[vdss])")
                lines.append(f"print m{ib}_{i}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# JUDGING

def judge(printed: dict, devices: list, names: dict) -> dict:
    """The least Vds - Vdsat over every MOS and IB, the largest VBC over every npn13G2 and
    IB, with the device and IB of each; a value not printed, or not finite, fails."""
    least = most = None
    for ib in IB_UA:
        for i, (name, model, _) in enumerate(devices):
            key = f"{'b' if model == 'npn13G2' else 'm'}{ib}_{i}"
            if key not in printed:
                raise PostError(f"the run printed no {key} ({name} at IB {ib} uA)")
            value = printed[key]
            if not math.isfinite(value):
                raise PostError(f"{key} ({name}) is {value}")
            item = (value, names.get(name, name), ib)
            if model == "npn13G2":
                most = item if most is None or value > most[0] else most
            else:
                least = item if least is None or value < least[0] else least
    if least is None or most is None:
        raise PostError("the netlist has no MOS or no npn13G2 to judge")
    return {"least": least, "largest": most}


def main() -> int:
    """The command bench: reads $SIGNOFF_NETLIST, runs in $SIGNOFF_DIR."""
    from ..kit import runner
    try:
        env = command_environment()
        cell = sys.argv[1] if len(sys.argv) > 1 else "exccii"
        schematic = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(f"cells/{cell}.spice")
        ports, devices = read_netlist(Path(env["SIGNOFF_NETLIST"]), cell)
        devices, dummies = conducting(devices)
        _, reference = read_netlist(schematic, cell)
        header_path = Path(env["SIGNOFF_HEADER"])
        header = header_path.read_text() if header_path.is_file() else env["SIGNOFF_HEADER"]
        text = deck(header, Path(env["SIGNOFF_NETLIST"]), cell, ports, devices,
                    float(env["SIGNOFF_VDD"]))
        try:
            printed = runner.run(text, Path(env["SIGNOFF_DIR"]) / "margins")
        except (runner.SimError, runner.KitError) as exc:
            raise PostError(str(exc)) from exc
        result = judge(printed, devices, schematic_names(devices, reference))
    except PostError as exc:
        print(f"margins: {exc}", file=sys.stderr)
        return 1
    (m, m_name, m_ib), (b, b_name, b_ib) = result["least"], result["largest"]
    print(f"least Vds - Vdsat: {m * 1e3:.1f} mV, {m_name} at IB {m_ib} uA")
    print(f"largest VBC: {b:+.4f} V, {b_name} at IB {b_ib} uA")
    print(f"MOS left out, drain and source on one net: {dummies}")
    print(f"vds_margin_min_v = {m:.6g}")
    print(f"vbc_max_v = {b:.6g}")
    return 0
