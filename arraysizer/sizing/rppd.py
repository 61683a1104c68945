from __future__ import annotations

import math

from .exccii import TargetError

# rppd (the kit's resistors_mod.lib): sheet resistance at res_typ, the head resistance
# rzspec / w, the width offset and the head length that carry body capacitance.
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_DW_UM = 0.006
RPPD_HEAD_UM = 0.86
RPPD_AREA_FF_UM2 = 0.090      # body capacitance, about 90 aF/um2 (design review DR12)
RPPD_EDGE_FF_UM = 0.025       # and 25 aF/um of edge
LEG_MAX_UM = 40.0             # longest leg of the plain 2 um resistors
PLAIN_W_UM = 2.0
SNAP_UM = 0.01


def snap(x: float) -> float:
    return round(round(x / SNAP_UM) * SNAP_UM, 3)


def leg_ohm(w_um: float, l_um: float) -> float:
    """One rppd leg at res_typ and 27 C: body plus two heads."""
    return RPPD_SHEET_OHM * l_um / (w_um + RPPD_DW_UM) + 2 * RPPD_HEAD_OHM_UM / w_um


def body_ff(w_um: float, l_um: float) -> float:
    """One leg's body capacitance to the substrate, both halves."""
    length = l_um + RPPD_HEAD_UM
    return RPPD_AREA_FF_UM2 * length * w_um + 2 * RPPD_EDGE_FF_UM * (length + w_um)


def resistor(r_ohm: float, legs: int | None = None, w_um: float = PLAIN_W_UM) -> dict:
    """Equal series legs of width w_um for r_ohm; legs enough for LEG_MAX_UM if not given."""
    if not r_ohm > 0:
        raise TargetError(f"a resistor of {r_ohm:.1f} ohm can't be drawn")
    body_sq = lambda n: (r_ohm / n - 2 * RPPD_HEAD_OHM_UM / w_um) / RPPD_SHEET_OHM
    if legs is None:
        legs = max(1, math.ceil(body_sq(1) * (w_um + RPPD_DW_UM) / LEG_MAX_UM))
    sq = body_sq(legs)
    if sq * (w_um + RPPD_DW_UM) < 1.0:
        raise TargetError(f"{r_ohm:.1f} ohm in {legs} legs of {w_um:g} um leaves a leg under "
                          f"1 um long")
    l_um = snap(sq * (w_um + RPPD_DW_UM))
    return {"legs": legs, "w_um": w_um, "l_um": l_um,
            "r_ohm": round(legs * leg_ohm(w_um, l_um), 2),
            "body_um2": round(legs * w_um * l_um, 1),
            "body_ff": round(legs * body_ff(w_um, l_um), 2)}


def body_fraction(r: dict) -> float:
    """The share of a leg's resistance in its body; the heads take the rest."""
    return 1.0 - 2 * RPPD_HEAD_OHM_UM / r["w_um"] / leg_ohm(r["w_um"], r["l_um"])


def wide_resistor(r_ohm: float, legs: int, body_um2: float) -> dict:
    """r_ohm in legs whose bodies add up to about body_um2 (R1 and R3: matching by area)."""
    w = snap(math.sqrt(body_um2 * RPPD_SHEET_OHM / r_ohm))
    return resistor(r_ohm, legs, max(w, PLAIN_W_UM))
