from __future__ import annotations

import math
from pathlib import Path

from ..kit.runner import corner_lines, run_many
from ..kit.tables import TableError
from ..netlist import Cell
from .amplifier import SOURCE_UNIT
from .exccii import TargetError

OVERLOAD = 20           # the inputs at 20 times full scale (design review DR27)
UNIT_VSG_V = 1.2        # one source unit's current at this Vsg and Vsd, the least over
UNIT_VSD_V = 0.6        # the corners, sizes the buffer's output source


def terminal_ratio(conveyor: Cell) -> float:
    """The largest current of a conveyor's X or Z terminal in IB: its C4 source MPF1 against
    the PBC reference leg MP0, which carries IB at the same length."""
    source, reference = conveyor.device("MPF1"), conveyor.device("MP0")
    if source.l_um != reference.l_um:
        raise TargetError(f"{conveyor.name}: MPF1 and MP0 differ in length; no current ratio")
    return source.w_um / reference.w_um


def current_max_ua(iin_cm_ua: float, iin_diff_ua: float, ib_max_ua: float, ratio: float) -> float:
    """The most that R1, R3, R5 and R6 carry into or out of VBUF with the inputs at OVERLOAD
    times full scale: R1 and R3 their input currents, R5 the Z outputs of conveyors 1 and 2,
    R6 the X terminal of conveyor 3, each at ratio x IB at the largest IB."""
    inputs = 2 * OVERLOAD * (iin_cm_ua + iin_diff_ua / 2)
    return inputs + 3 * ratio * ib_max_ua


def unit_deck(corner) -> str:
    vdd = corner.vdd
    lines = ["* arraysizer buffer source unit"] + corner_lines(corner) + [
        f"Vs s 0 {vdd}", f"Vg g 0 {vdd - UNIT_VSG_V:.4f}", f"Vd d 0 {vdd - UNIT_VSD_V:.4f}",
        f"XM d g s s sg13_hv_pmos w={SOURCE_UNIT['w_um']}u l={SOURCE_UNIT['l_um']}u "
        f"ng={SOURCE_UNIT['ng']} m=1",
        ".control", "op", "let unit_ua = i(vd) * 1e6", "print unit_ua", ".endc", ".end"]
    return "\n".join(lines)


def unit_current_ua(corners: list, work: Path) -> dict:
    """{corner: one source unit's current} at UNIT_VSG_V and UNIT_VSD_V."""
    runs = run_many({c.name: unit_deck(c) for c in corners}, Path(work))
    out = {}
    for c in corners:
        value = runs[c.name].get("unit_ua")
        if value is None or not value > 0:
            raise TableError(f"buffer source unit at {c.name}: printed no positive unit_ua")
        out[c.name] = value
    return out


def source_units(current_ua: float, unit_ua: dict) -> int:
    """Source units enough for current_ua at the corner where a unit carries least."""
    least = min(unit_ua.values())
    if not current_ua > 0 or not least > 0:
        raise TargetError(f"no buffer source for {current_ua:g} uA with units of {least:g} uA")
    return math.ceil(current_ua / least - 1e-9)
