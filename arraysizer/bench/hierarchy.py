from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import TERMINALS
from .post import PostError

HBT = "npn13G2"
PASSIVE_LINES = "RCLK"          # parasitics of an extracted netlist; no terminal of interest
TOP_PORTS = ("IN1", "IN2", "OUT", "VDD", "VSS")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)   # (line number, tokens)


@dataclass(frozen=True)
class Leaf:
    path: str                   # ngspice instance path, e.g. xdut.xc1.xq1
    collector: str
    emitter: str


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with '+' continuations joined and comments dropped, each with its first line's number."""
    out: list[list] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = line.split(" $ ", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise PostError(f"line {n}: a continuation with no line before it")
            out[-1][1] += " " + stripped[1:]
        else:
            out.append([n, stripped])
    return [(n, line) for n, line in out]


def read_cells(text: str) -> tuple[dict[str, Subckt], set[str]]:
    """Every subcircuit of a netlist, by lower-case name, and its .global nets."""
    cells: dict[str, Subckt] = {}
    global_nets: set[str] = set()
    open_cell = None
    for n, line in _logical_lines(text):
        p = line.split()
        word = p[0].lower()
        if word == ".subckt":
            if open_cell is not None:
                raise PostError(f"line {n}: .subckt inside {open_cell.name}, which has no .ends")
            if len(p) < 2:
                raise PostError(f"line {n}: .subckt with no name")
            ports = [t for t in p[2:] if "=" not in t and t.lower() != "params:"]
            open_cell = Subckt(p[1], ports)
            if p[1].lower() in cells:
                raise PostError(f"line {n}: a second subcircuit {p[1]}")
        elif word == ".ends":
            if open_cell is None:
                raise PostError(f"line {n}: .ends with no .subckt")
            cells[open_cell.name.lower()] = open_cell
            open_cell = None
        elif word == ".global":
            global_nets.update(t.lower() for t in p[1:])
        elif open_cell is not None:
            if word == ".end":
                break
            if word == ".param":
                continue
            if word.startswith("x") or (word[0] in PASSIVE_LINES.lower() and len(p) >= 4):
                open_cell.lines.append((n, p))
            else:
                raise PostError(f"line {n}: a line the bench can't read in "
                                f"{open_cell.name}: {line[:60]}")
    if open_cell is not None:
        raise PostError(f"{open_cell.name} has no .ends")
    return cells, global_nets


def hbts(cells: dict[str, Subckt], top: str, global_nets: set[str] = frozenset(),
         prefix: str = "xdut") -> list[Leaf]:
    """Every npn13G2 under top, with the ngspice names of its collector and emitter nodes;
    top's ports are the lower-case port names, as the deck places it."""
    if top.lower() not in cells:
        raise PostError(f"no subcircuit {top}")
    cell = cells[top.lower()]
    nodes = {port.lower(): port.lower() for port in cell.ports}
    found: list[Leaf] = []
    _expand(cells, cell, prefix, nodes, set(global_nets) | {"0"}, found, [cell.name.lower()])
    return found


def _expand(cells, cell, prefix, nodes, global_nets, found, stack):
    def node(net):
        net = net.lower()
        if net in nodes:
            return nodes[net]
        return net if net in global_nets else f"{prefix}.{net}"

    kit = {m.lower(): m for m in TERMINALS}
    for n, p in cell.lines:
        if not p[0].lower().startswith("x"):
            continue
        words = [t for t in p[1:] if "=" not in t]
        if not words:
            raise PostError(f"line {n}: {p[0]} names no subcircuit")
        model, nets = words[-1].lower(), words[:-1]
        path = f"{prefix}.{p[0].lower()}"
        if model in kit:
            terminals = TERMINALS[kit[model]]
            if len(nets) != len(terminals):
                raise PostError(f"line {n}: {p[0]} has {len(nets)} nets, {kit[model]} "
                                f"takes {len(terminals)}")
            if kit[model] == HBT:
                pins = dict(zip(terminals, nets))
                found.append(Leaf(path, node(pins["c"]), node(pins["e"])))
        elif model in cells:
            sub = cells[model]
            if model in stack:
                raise PostError(f"line {n}: {sub.name} instantiates itself")
            if len(nets) != len(sub.ports):
                raise PostError(f"line {n}: {p[0]} has {len(nets)} nets, {sub.name} "
                                f"has {len(sub.ports)} ports")
            inner = {port.lower(): node(net) for port, net in zip(sub.ports, nets)}
            _expand(cells, sub, path, inner, global_nets, found, stack + [model])
        else:
            raise PostError(f"line {n}: {p[0]} is an instance of an unknown subcircuit "
                            f"{words[-1]}")


def read_netlist(path: Path, cell: str, hbt_count: int) -> tuple[list[str], list[Leaf]]:
    """The ports of cell and its npn13G2 leaves, which must number hbt_count."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no netlist {path}")
    try:
        cells, global_nets = read_cells(path.read_text())
        leaves = hbts(cells, cell, global_nets)
    except PostError as exc:
        raise PostError(f"{path}: {exc}") from exc
    if not leaves:
        raise PostError(f"{path}: no {HBT} in {cell}")
    if len(leaves) != hbt_count:
        raise PostError(f"{path}: {len(leaves)} {HBT} in {cell}, sizing.json has "
                        f"hbt_count {hbt_count}")
    ports = cells[cell.lower()].ports
    missing = [p for p in TOP_PORTS if p.lower() not in (q.lower() for q in ports)]
    if missing:
        raise PostError(f"{path}: {cell} has no port {', '.join(missing)}")
    return ports, leaves
