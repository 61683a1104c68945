from __future__ import annotations

import math

from .conveyor import vt_v

# Replica tags of an X branch's devices in a conveyor's operating table (kit.tables).
LOOP = ("ME1", "MPS", "MX")
MIRROR_INPUTS_MAX = 4         # the base-current mirror's diode, in units


class OffsetError(ValueError):
    """A table lacks a current the offset model reads, or holds one it can't use."""


def _current(table: dict, tag: str) -> float:
    try:
        value = table["mos"][tag]["id_a"]
    except (KeyError, TypeError) as exc:
        raise OffsetError(f"the operating table has no current of {tag}") from exc
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise OffsetError(f"{tag}: current {value!r} is not a positive number")
    return float(value)


def _number(table: dict, key: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OffsetError(f"the operating table's {key} is {value!r}, not a number")
    return float(value)


def conveyor_rest(table: dict, ib_a: float, temp_c: float, polarity: str) -> dict:
    """One conveyor at rest with X unloaded: the current its Z output gives (amperes, positive
    out of the pin), the voltage from Y to X (volts, X above Y) and Q1's base current.

    The replica deck sinks 2 IB alpha4 from C4; the real fold loses alpha4 times MX's own
    current, so MX's departure from 2 IB is carried through the Z mirror. Z+ is cancelled by
    the fold source's replica MPK and the X sink's replica MXK, Z- by MNK."""
    i = {tag: _current(table, tag) for tag in LOOP}
    alpha4 = _number(table, "alpha4_dc")
    beta1 = _number(table, "beta1")
    if not 0 < alpha4 < 1 or beta1 <= 0:
        raise OffsetError(f"alpha4_dc {alpha4} or beta1 {beta1} is out of range")
    sink_error = alpha4 * (i["MX"] - 2 * ib_a)
    if polarity == "P":
        z = _current(table, "MPK") - _current(table, "MNO") - _current(table, "MXK") + sink_error
    elif polarity == "N":
        z = _current(table, "MPO") - _current(table, "MNK") - sink_error
    else:
        raise OffsetError(f"polarity {polarity!r} is neither P nor N")

    # TRANSLINEAR LOOP
    # Q2 and Q3 carry MPS less Q4's base current, Q1 the rest of ME1; Q4 (two units) MX.
    base4 = i["MX"] * (1 - alpha4)
    stack = i["MPS"] - base4
    q1 = i["ME1"] - stack
    if stack <= 0 or q1 <= 0:
        raise OffsetError(f"the loop's currents are not positive (stack {stack}, Q1 {q1})")
    vxy = vt_v(temp_c) * math.log(stack * stack / (q1 * i["MX"] / 2))
    return {"z_a": z, "vxy_v": vxy, "base1_a": q1 / (beta1 + 1)}


def amplifier_offset(rest: dict, r: dict, rx: dict, tap_ohm: float, dummy_ohm: float = 0.0,
                     compensation_a: float = 0.0) -> dict:
    """The output current with no input (amperes, positive out of OUT), and its parts.

    rest: conveyor_rest of C1 (Z-), C2 (Z+) and C3 (Z+). r: r5, r6 and rc in ohms. rx: each
    conveyor's Rx. tap_ohm: the trim tap's source resistance in front of Y2, which Y2's base
    current crosses; dummy_ohm: its copy in front of Y1. compensation_a: the current that the
    base-current mirror puts into Y3."""
    for name in ("C1", "C2", "C3"):
        if name not in rest or name not in rx:
            raise OffsetError(f"no rest figures or Rx for {name}")
    for name in ("r5", "r6", "rc"):
        if not r.get(name, 0) > 0:
            raise OffsetError(f"resistor {name} is {r.get(name)!r}")
    c1, c2, c3 = rest["C1"], rest["C2"], rest["C3"]

    # RC: X1 against X2
    rc_a = (c2["base1_a"] * tap_ohm - c1["base1_a"] * dummy_ohm + c1["vxy_v"] - c2["vxy_v"]) / \
        (r["rc"] + rx["C1"] + rx["C2"])
    # Y3: both Z outputs carry RC's current with one sign, and Q1 of C3 draws its base current
    y3_a = c1["z_a"] + c2["z_a"] - 2 * rc_a - c3["base1_a"] + compensation_a
    x3_a = (y3_a * r["r5"] + c3["vxy_v"]) / (r["r6"] + rx["C3"])
    return {"offset_a": c3["z_a"] + x3_a, "y3_a": y3_a, "x3_a": x3_a, "rc_a": rc_a,
            "z3_a": c3["z_a"]}


def tap_ohm(divider_ohm: float, code: int, taps: int) -> float:
    """Source resistance of tap code of a divider of taps - 1 equal units, both ends held."""
    if not 0 <= code < taps or divider_ohm <= 0:
        raise OffsetError(f"code {code} of {taps} taps, divider {divider_ohm} ohm")
    share = code / (taps - 1)
    return divider_ohm * share * (1 - share)


def base_ratio(r5_ohm: float, r6_ohm: float, rx3_ohm: float) -> float:
    """The base-current mirror's gain that cancels, at OUT, the three base currents of
    conveyor 3 that reach it with one sign, each in units of Q1's base current Ib at IB:
    Q1's own at Y3, gained by R5 / (R6 + Rx); Q4's in Z+, 2 Ib; Q4's in the loop, which
    lowers X by 6 VT Ib / IB = 12 Rx Ib and drives R6. Into Y3 the mirror's k Ib is gained
    by R5 / (R6 + Rx) as well, so k = 1 + (2 R6 + 14 Rx) / R5."""
    if not all(math.isfinite(v) and v > 0 for v in (r5_ohm, r6_ohm, rx3_ohm)):
        raise OffsetError(f"R5 {r5_ohm}, R6 {r6_ohm} and Rx {rx3_ohm} must be positive")
    return 1 + (2 * r6_ohm + 14 * rx3_ohm) / r5_ohm


def mirror_units(ratio: float) -> tuple:
    """The diode and output units, the diode at most MIRROR_INPUTS_MAX, nearest to ratio; of
    equal errors, the fewer units."""
    if not ratio > 0 or not math.isfinite(ratio):
        raise OffsetError(f"mirror ratio {ratio!r}")
    best = None
    for inputs in range(1, MIRROR_INPUTS_MAX + 1):
        outputs = max(1, round(ratio * inputs))
        error = abs(outputs / inputs - ratio)
        if best is None or error < best[0] - 1e-12:
            best = (error, inputs, outputs)
    return best[1], best[2]
