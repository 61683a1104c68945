from __future__ import annotations

import math

from ..kit.rppd import model
from .exccii import TargetError

LEG_MAX_UM = 40.0             # longest leg of the plain 2 um resistors
PLAIN_W_UM = 2.0
SNAP_UM = 0.01


def snap(x: float) -> float:
    return round(round(x / SNAP_UM) * SNAP_UM, 3)


def width_um(w_um: float) -> float:
    """The width that carries the body's current: the drawn one and the kit's offsets."""
    return w_um + model().width_offset_um


def leg_ohm(w_um: float, l_um: float) -> float:
    """One rppd leg at res_typ and 27 C: body plus two heads."""
    kit = model()
    return kit.sheet_ohm * l_um / width_um(w_um) + 2 * kit.head_ohm_um / w_um


def body_ff(w_um: float, l_um: float) -> float:
    """One leg's body capacitance to the substrate, both halves (design review DR12)."""
    kit = model()
    length = l_um + kit.head_um
    return kit.area_ff_um2 * length * w_um + 2 * kit.edge_ff_um * (length + w_um)


def resistor(r_ohm: float, legs: int | None = None, w_um: float = PLAIN_W_UM) -> dict:
    """Equal series legs of width w_um for r_ohm; legs enough for LEG_MAX_UM if not given."""
    if not r_ohm > 0:
        raise TargetError(f"a resistor of {r_ohm:.1f} ohm can't be drawn")
    kit = model()
    body_sq = lambda n: (r_ohm / n - 2 * kit.head_ohm_um / w_um) / kit.sheet_ohm
    if legs is None:
        legs = max(1, math.ceil(body_sq(1) * width_um(w_um) / LEG_MAX_UM))
    sq = body_sq(legs)
    if sq * width_um(w_um) < 1.0:
        raise TargetError(f"{r_ohm:.1f} ohm in {legs} legs of {w_um:g} um leaves a leg under "
                          f"1 um long")
    l_um = snap(sq * width_um(w_um))
    return {"legs": legs, "w_um": w_um, "l_um": l_um,
            "r_ohm": round(legs * leg_ohm(w_um, l_um), 2),
            "body_um2": round(legs * w_um * l_um, 1),
            "body_ff": round(legs * body_ff(w_um, l_um), 2)}


def body_fraction(r: dict) -> float:
    """The share of a leg's resistance in its body; the heads take the rest."""
    return 1.0 - 2 * model().head_ohm_um / r["w_um"] / leg_ohm(r["w_um"], r["l_um"])


def wide_resistor(r_ohm: float, legs: int, body_um2: float) -> dict:
    """r_ohm in legs whose bodies add up to about body_um2 (R1 and R3: matching by area)."""
    w = snap(math.sqrt(body_um2 * model().sheet_ohm / r_ohm))
    return resistor(r_ohm, legs, max(w, PLAIN_W_UM))
