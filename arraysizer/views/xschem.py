"""xschem views of a cell: a schematic (.sch) and a symbol (.sym), from its device list.

The file format is xschem's own (the XSCHEM manual, "Developer info", section "XSCHEM
file format specification"). The header "v {xschem version=... file_version=1.2" runs on
over free text up to "}": here the generator, in the kit's symbols their licence. Objects
follow the G, K, V, S, E blocks:
  C {library/symbol.sym} x y rotation flip {attributes}   an instance
  B 5 x1 y1 x2 y2 {name=... dir=... sim_pinnumber=...}    a pin box
  L layer x1 y1 x2 y2 {}                                  a line
  T {text} x y rotation flip hsize vsize {}               a text

Kit devices are placed as sg13g2_pr/<model>.sym, under $PDK_ROOT/ihp-sg13g2/libs.tech/
xschem, as the kit's own schematics name them. Every pin carries a net label at the pin's point,
read from the symbol's pin box, so the schematic has no wires. A subcell (netlist.Instance)
is placed as <cell>.sym, written beside the schematic. xschem looks for symbols on its
library path only, so open such a schematic with XSCHEM_USER_LIBRARY_PATH naming its
folder; the kit's xschemrc appends that variable to the path.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from ..netlist import TERMINALS, Cell, Instance

KIT = "ihp-sg13g2"
XSCHEM_VERSION_LINE = "xschem version=3.4.7 file_version=1.2"
SYMBOL_LIBRARY = "sg13g2_pr"
# The kit symbol's pin for each Device terminal (netlist.TERMINALS), in SPICE order.
PIN_OF_TERMINAL = {
    "npn13G2": {"c": "C", "b": "B", "e": "E", "bn": "S"},
    "sg13_hv_nmos": {"d": "D", "g": "G", "s": "S", "b": "B"},
    "sg13_hv_pmos": {"d": "D", "g": "G", "s": "S", "b": "B"},
    "rppd": {"1": "P", "2": "M"},
    # c0 is PLUS: the kit's models read "cap_cmim PLUS MINUS" and the symbol lists c0 first;
    # the kit's testbenches (sg13g2_tests/tran_mim_cap.sch) drive c0 as the plus side.
    "cap_cmim": {"PLUS": "c0", "MINUS": "c1"},
}
# Terminals a kit symbol takes as an attribute, not a pin: rppd's format has @body.
ATTRIBUTE_OF_TERMINAL = {"rppd": {"bn": "body"}}
# Port directions of the conveyors (exccii and its halves) and of cmia; any other port is
# inout.
PORT_DIRECTION = {"Y": "in", "IB": "in", "X1": "inout", "X2": "inout",
                  "Z1P": "out", "Z1N": "out", "Z2P": "out", "Z2N": "out",
                  "VDD": "inout", "VSS": "inout",
                  "IN1": "in", "IN2": "in", "OUT": "out", "VREF": "inout",
                  **{f"TRIM{k}": "in" for k in range(5)}}
PIN_SYMBOL = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
SUPPLIES = ("VDD", "VSS")

# Schematic grid, in xschem units (a transistor symbol is 40 x 60).
COLUMNS = 6              # transistors a row
COLUMN_PITCH = 200       # a transistor with its labels and size texts spans -45 .. 107
ROW_PITCH = 140          # and -46 .. 46
# Net labels of more than LABEL_CHARS characters widen the columns on both sides.
LABEL_CHARS = 4
LABEL_CHAR_W = 12
PORT_X = -400            # the port column, left of the devices
PORT_PITCH = 40
# Passives go in blocks below the transistors: (columns, column pitch, first column x).
# The pitches leave room for kit texts that xschem leaves unevaluated: cap_cmim's
# capacitance, for sizes written in u, reaches 310 left of the symbol, and rppd's
# R=@value reaches 670 right of it in a batch run.
PASSIVE_GRID = {"cap_cmim": (4, 480, 320), "rppd": (4, 760, 80)}
INSTANCE_PITCH = 560     # a subcell symbol with its pin labels spans about -200 .. 200

# Symbol geometry.
SYMBOL_PIN_PITCH = 40
SYMBOL_HALF_W = 120
SYMBOL_PIN_STUB = 20

_PIN_BOX = re.compile(r"^B\s+5\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{([^}]*)\}", re.M)


class XschemError(RuntimeError):
    """A kit symbol, the xschem program or its netlist is missing or wrong."""


# KIT SYMBOLS

def symbol_folder() -> Path:
    """$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/sg13g2_pr; raises XschemError when missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise XschemError("PDK_ROOT is not set: the kit's xschem symbols can't be found")
    folder = Path(root) / KIT / "libs.tech" / "xschem" / SYMBOL_LIBRARY
    if not folder.is_dir():
        raise XschemError(f"the kit's xschem symbol folder {folder} is missing "
                          f"(PDK_ROOT={root})")
    return folder


def xschemrc() -> Path:
    """The kit's xschemrc; it puts sg13g2_pr and xschem's devices on the library path."""
    rc = symbol_folder().parent / "xschemrc"
    if not rc.is_file():
        raise XschemError(f"the kit's xschemrc {rc} is missing")
    return rc


def pin_points(symbol: Path) -> list[tuple[str, float, float]]:
    """(pin name, x, y) of each pin of an xschem symbol, in netlist order.

    The point is the centre of the pin's box (a "B 5" line). The order is sim_pinnumber
    where every pin has one, else the order of the boxes in the file.
    """
    if not symbol.is_file():
        raise XschemError(f"the xschem symbol {symbol} is missing")
    return _pin_points(symbol.read_text(), str(symbol))


def _pin_points(text: str, where: str) -> list[tuple[str, float, float]]:
    pins = []
    for x1, y1, x2, y2, attrs in _PIN_BOX.findall(text):
        name = re.search(r"\bname=(\S+)", attrs)
        number = re.search(r"\bsim_pinnumber=(\d+)", attrs)
        if not name:
            continue
        pins.append((int(number.group(1)) if number else None, name.group(1),
                     (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2))
    if not pins:
        raise XschemError(f"{where}: no pin boxes")
    if all(p[0] is not None for p in pins):
        pins.sort(key=lambda p: p[0])
    return [(name, x, y) for _, name, x, y in pins]


def _device_pins(folder: Path, model: str) -> dict[str, tuple[float, float]]:
    """Terminal -> pin point of the kit symbol of model; checks the pin order."""
    pins = pin_points(folder / f"{model}.sym")
    terminals = [t for t in TERMINALS[model] if t in PIN_OF_TERMINAL[model]]
    want = [PIN_OF_TERMINAL[model][t] for t in terminals]
    if [p[0] for p in pins] != want:
        raise XschemError(f"{folder / f'{model}.sym'}: pins {[p[0] for p in pins]}, "
                          f"expected {want} in SPICE order")
    at = {name: (x, y) for name, x, y in pins}
    return {t: at[PIN_OF_TERMINAL[model][t]] for t in terminals}


# VIEWS

def _num(v: float) -> str:
    return f"{v:g}"


def _escape(text: str) -> str:
    """Text inside an xschem {...} field: braces and backslashes escaped."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _header(cell: Cell, view: str, generator: str) -> list[str]:
    return [f"v {{{XSCHEM_VERSION_LINE}",
            f"* {cell.name}: {view} of the {cell.name} cell.",
            f"* Generated by {_escape(generator)}; do not edit.",
            f"* Ports: {' '.join(cell.ports)}.",
            "}"]


def _parameters(device) -> list[str]:
    """key=value of the Device's SPICE line, in its order (w l ng m, Nx, or w l b m)."""
    return [tok for tok in device.spice().split() if "=" in tok]


def _label(number: int, x: float, y: float, px: float, net: str) -> str:
    """Net label l<number> at the pin point x, y; px is the pin's x in its symbol."""
    flip = 1 if px > 0 else 0   # the label's text away from the symbol
    return (f"C {{devices/lab_pin.sym}} {_num(x)} {_num(y)} 0 {flip} "
            f"{{name=l{number} sig_type=std_logic lab={net}}}")


def schematic(cell: Cell, generator: str, subcells: dict[str, Cell] | None = None) -> str:
    """The xschem schematic of cell: kit symbols, net labels at every pin, port pins.

    Each Instance is placed under its SPICE name (X<name>) as <its cell>.sym, the symbol
    that subcell_symbols() makes from subcells[its cell], in a row below the devices.
    """
    devices = [d for d in cell.devices if not isinstance(d, Instance)]
    instances = [d for d in cell.devices if isinstance(d, Instance)]
    folder = symbol_folder()
    pins = {model: _device_pins(folder, model) for model in sorted({d.model for d in devices})}
    sub_pins = _subcell_pins(cell, instances, subcells or {}, generator)
    lines = _header(cell, "schematic", generator) + ["G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, port in enumerate(cell.ports):
        direction = PORT_DIRECTION.get(port, "inout")
        lines.append(f"C {{{PIN_SYMBOL[direction]}}} {PORT_X} {i * PORT_PITCH} 0 0 "
                     f"{{name=p{i + 1} lab={port}}}")

    # DEVICES
    label = 0
    places, below = _device_places(devices)
    for d, x0, y0 in places:
        attributes = [f"{key}={d.nets[terminal]}"
                      for terminal, key in ATTRIBUTE_OF_TERMINAL.get(d.model, {}).items()]
        attrs = "\n".join([f"name={d.name}"] + _parameters(d) + [f"model={d.model}"] +
                          attributes + ["spiceprefix=X"])
        lines.append(f"C {{{SYMBOL_LIBRARY}/{d.model}.sym}} {x0} {y0} 0 0 {{{attrs}\n}}")
        for terminal, (px, py) in pins[d.model].items():
            label += 1
            lines.append(_label(label, x0 + px, y0 + py, px, d.nets[terminal]))

    # SUBCELLS
    reach = max((abs(y) for p in sub_pins.values() for _, _, y in p), default=0)
    y0 = below + reach + 2 * SYMBOL_PIN_PITCH
    for k, inst in enumerate(instances):
        x0 = k * INSTANCE_PITCH
        name = inst.spice().split()[0]
        lines.append(f"C {{{inst.cell}.sym}} {x0} {y0} 0 0 {{name={name}}}")
        for (_, px, py), net in zip(sub_pins[inst.cell], inst.nets):
            label += 1
            lines.append(_label(label, x0 + px, y0 + py, px, net))
    return "\n".join(lines) + "\n"


def _device_places(devices: list) -> tuple[list[tuple], int]:
    """(device, x, y) of each kit device, and the y below them all.

    Transistors fill the grid in their order; each passive model then fills a block of
    its own (PASSIVE_GRID) below.
    """
    active = [d for d in devices if d.model not in PASSIVE_GRID]
    longest = max((len(n) for d in active for n in d.nets.values()), default=0)
    pitch = COLUMN_PITCH + 2 * LABEL_CHAR_W * max(0, longest - LABEL_CHARS)
    blocks = [(active, (COLUMNS, pitch, 0))]
    blocks += [([d for d in devices if d.model == model], grid)
               for model, grid in PASSIVE_GRID.items()]
    places, top = [], 0
    for members, (columns, pitch, x_first) in blocks:
        for i, d in enumerate(members):
            places.append((d, x_first + (i % columns) * pitch, top + (i // columns) * ROW_PITCH))
        top += -(-len(members) // columns) * ROW_PITCH
    return places, top


def _subcell_pins(cell: Cell, instances: list, subcells: dict[str, Cell],
                  generator: str) -> dict[str, list[tuple[str, float, float]]]:
    """Pin points of the symbol of each subcell that cell's instances call."""
    out = {}
    for inst in instances:
        if inst.cell not in subcells:
            raise XschemError(f"{cell.name}: instance {inst.name} calls {inst.cell}, "
                              f"which is not among the subcells given")
        if inst.cell not in out:
            text = symbol(subcells[inst.cell], generator, "primitive")
            out[inst.cell] = _pin_points(text, f"{inst.cell}.sym")
        if len(inst.nets) != len(out[inst.cell]):
            raise XschemError(f"{cell.name}: instance {inst.name} has {len(inst.nets)} nets, "
                              f"{inst.cell} has {len(out[inst.cell])} ports")
    return out


def symbol(cell: Cell, generator: str, symbol_type: str = "subcircuit") -> str:
    """The xschem symbol of cell: a box, one pin a port, sim_pinnumber in port order.

    Inputs and supplies are on the left, the other ports on the right. symbol_type is the
    xschem type: "subcircuit" for a cell whose schematic is written with it, "primitive"
    for a subcell (subcell_symbols).
    """
    left = [p for p in cell.ports if PORT_DIRECTION.get(p, "inout") == "in" or p in SUPPLIES]
    right = [p for p in cell.ports if p not in left]
    rows = max(len(left), len(right))
    half_h = (rows + 1) * SYMBOL_PIN_PITCH // 2
    w = SYMBOL_HALF_W
    lines = _header(cell, "symbol", generator) + [
        "G {}",
        f"K {{type={symbol_type}",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"L 4 {-w} {-half_h} {w} {-half_h} {{}}",
        f"L 4 {w} {-half_h} {w} {half_h} {{}}",
        f"L 4 {w} {half_h} {-w} {half_h} {{}}",
        f"L 4 {-w} {half_h} {-w} {-half_h} {{}}",
    ]
    side_of = {p: (left, -1) for p in left} | {p: (right, 1) for p in right}
    for number, port in enumerate(cell.ports, start=1):
        ports, side = side_of[port]
        y = -half_h + (ports.index(port) + 1) * SYMBOL_PIN_PITCH
        x = side * (w + SYMBOL_PIN_STUB)
        direction = PORT_DIRECTION.get(port, "inout")
        lines.append(f"L 7 {x} {y} {side * w} {y} {{}}")
        lines.append(f"B 5 {_num(x - 2.5)} {_num(y - 2.5)} {_num(x + 2.5)} {_num(y + 2.5)} "
                     f"{{name={port} dir={direction} sim_pinnumber={number}}}")
        # Text inside the box: left pins left-aligned, right pins right-aligned (flip 1).
        lines.append(f"T {{{port}}} {side * (w - 5)} {y - 6} 0 {1 if side > 0 else 0} "
                     f"0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-w} {-half_h - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {w} {-half_h - 25} 0 1 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def subcell_symbols(subcells: dict[str, Cell], generator: str) -> dict[str, str]:
    """{file name: text} of the symbol of each subcell.

    Type primitive: xschem netlists an instance as its format line, one "X... nets... cell"
    call, and does not descend. A subcircuit symbol makes xschem open <cell>.sch, and where
    that is missing it writes an empty .subckt <cell>, which would shadow the real one.
    """
    return {f"{name}.sym": symbol(sub, generator, "primitive")
            for name, sub in sorted(subcells.items())}


def write(cell: Cell, out_dir: Path, generator: str,
          subcells: dict[str, Cell] | None = None) -> list[Path]:
    """out_dir/<cell>.sch, out_dir/<cell>.sym and, for a cell with instances, the symbol of
    each subcell they call (subcells: {cell name: Cell})."""
    out_dir = Path(out_dir)
    called = {d.cell for d in cell.devices if isinstance(d, Instance)}
    texts = {f"{cell.name}.sch": schematic(cell, generator, subcells),
             f"{cell.name}.sym": symbol(cell, generator)}
    texts |= subcell_symbols({n: c for n, c in (subcells or {}).items() if n in called},
                             generator)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        paths.append(out_dir / name)
        paths[-1].write_text(text)
    return paths
