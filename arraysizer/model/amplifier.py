"""The current-mode instrumentation amplifier of three EXCCII (architecture section 3.2).

References, the EXCCII thesis:
- section 3.3, eqs. 1 to 11: the basic circuit (Fig. 8): Iin1 into Y1 with R1, X1 of
  conveyor 1 to R2; Iin2 into Y2 with R3, X1 of conveyor 2 to R4; Z1- of conveyor 1 and
  Z1+ of conveyor 2 sum into Y3 with R5; X3 to R6; the output is Z+ of conveyor 3.
- section 3.4.1, eqs. 21 and 22: differential gain and CMRR with tracking errors.
- section 3.4.2, eqs. 25, 32 and 33: with Ry || Cy at Y and Rz || Cz at Z.
- section 4.1: the improved-CMRR circuit, one resistor RC between the X1 terminals of
  conveyors 1 and 2 in place of R2 and R4.

Both circuits reduce to Iout = G3 (a2 Iin2 - a1 Iin1). The differential gain is the
response to Iin1 = +D/2, Iin2 = -D/2 per unit D; the common-mode gain, to Iin1 = Iin2.
The thesis's signs are not consistent from one equation to the next; here every current
is into a terminal, and the output current is the one Z+ of conveyor 3 drives into a load
held at its bias voltage.
"""
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass

from .ports import Conveyor, ModelError

RESISTORS_BASIC = ("r1", "r2", "r3", "r4", "r5", "r6")
RESISTORS_IMPROVED = ("r1", "r3", "rc", "r5", "r6")


def db(x: complex) -> float:
    return 20.0 * math.log10(abs(x))


def _check_resistors(r: dict, names: tuple) -> dict:
    missing = [n for n in names if n not in r]
    if missing:
        raise ModelError(f"missing resistor(s): {missing}")
    extra = sorted(set(r) - set(names))
    if extra:
        raise ModelError(f"unknown resistor(s): {extra}")
    for n in names:
        v = r[n]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 or math.isinf(v):
            raise ModelError(f"{n} = {v!r} is not a positive finite resistance")
    return r


def eq10_gain(r: dict, rx_ohm: float) -> float:
    """Differential gain of the basic circuit, eq. 10 (ideal tracking, Rx at every X)."""
    r = _check_resistors(r, RESISTORS_BASIC)
    a = r["r3"] / ((1 + rx_ohm / r["r4"]) * r["r4"])
    b = r["r1"] / ((1 + rx_ohm / r["r2"]) * r["r2"])
    return 0.5 * (a + b) * r["r5"] / ((1 + rx_ohm / r["r6"]) * r["r6"])


def eq11_cmrr(r: dict, rx_ohm: float) -> float:
    """CMRR of the basic circuit, eq. 11; infinite for a matched pair."""
    r = _check_resistors(r, RESISTORS_BASIC)
    a = r["r3"] / ((1 + rx_ohm / r["r4"]) * r["r4"])
    b = r["r1"] / ((1 + rx_ohm / r["r2"]) * r["r2"])
    return math.inf if a == b else abs(0.5 * (a + b) / (a - b))


def eq21_gain(alpha1: float, alpha2: float, a: complex, b: complex, stage3: complex) -> complex:
    """Differential gain with tracking errors, eq. 21: (1/2) stage3 (alpha2 a + alpha1 b).

    a = beta R3 / ((1 + Rx/R4) R4) and b = beta R1 / ((1 + Rx/R2) R2) in the thesis; stage3
    is conveyor 3's beta R5 / ((1 + Rx/R6) R6). alpha1 is conveyor 1's Z1- gain, alpha2
    conveyor 2's Z1+ gain.
    """
    return 0.5 * stage3 * (alpha2 * a + alpha1 * b)


def eq22_cmrr(alpha1: float, alpha2: float, a: complex, b: complex) -> complex:
    """CMRR with tracking errors, eq. 22: (1/2) (alpha2 a + alpha1 b) / (alpha2 a - alpha1 b)."""
    den = alpha2 * a - alpha1 * b
    if den == 0:
        return complex(math.inf)
    return 0.5 * (alpha2 * a + alpha1 * b) / den


@dataclass(frozen=True)
class Response:
    """Differential and common-mode current gains at one frequency, complex."""
    ad: complex
    acm: complex
    cmrr: complex        # Ad / Acm = -(eq. 22); eq. 33 with parasitics. The minus is Ad's
                         # own (eq. 10 carries it); the thesis quotes the magnitude.

    @property
    def ad_db(self) -> float:
        return db(self.ad)

    @property
    def cmrr_db(self) -> float:
        return math.inf if math.isinf(abs(self.cmrr)) else db(self.cmrr)


def _zy(c: Conveyor, r: float, s: complex) -> complex:
    """Y-node impedance R || Ry || 1/(s Cy): eq. 25."""
    return 1.0 / (1.0 / r + c.y_admittance(s))


def _stage3(c1: Conveyor, c2: Conveyor, c3: Conveyor, r5: float, r6: float, s: complex) -> complex:
    """Conveyor 3: Y3 node (R5, Ry3 || Cy3 and the Z outputs' Rz || Cz) to Z3+ current.

    Eq. 32's divider Zz/(Zz + R) is this node equation written for one Z output.
    """
    z_y3 = 1.0 / (1.0 / r5 + c3.y_admittance(s) + c1.z_admittance(s) + c2.z_admittance(s))
    return c3.alpha_p * c3.beta * z_y3 / (r6 + c3.rx_ohm)


def basic(c1: Conveyor, c2: Conveyor, c3: Conveyor, r: dict, f_hz: float = 0.0) -> Response:
    """The basic circuit (section 3.3) with tracking errors and parasitics."""
    r = _check_resistors(r, RESISTORS_BASIC)
    s = 2j * math.pi * f_hz
    # Input stages: Ix = -beta Vy / (Rload + Rx), eqs. 16 and 17; Vy = Iin Zy, eq. 25.
    b = c1.beta * _zy(c1, r["r1"], s) / (r["r2"] + c1.rx_ohm)
    a = c2.beta * _zy(c2, r["r3"], s) / (r["r4"] + c2.rx_ohm)
    g3 = _stage3(c1, c2, c3, r["r5"], r["r6"], s)
    alpha1, alpha2 = c1.alpha_n, c2.alpha_p
    # Iout = g3 (alpha2 a Iin2 - alpha1 b Iin1).
    ad = -eq21_gain(alpha1, alpha2, a, b, g3)
    acm = g3 * (alpha2 * a - alpha1 * b)
    return Response(ad=ad, acm=acm, cmrr=-eq22_cmrr(alpha1, alpha2, a, b))


def improved(c1: Conveyor, c2: Conveyor, c3: Conveyor, r: dict, f_hz: float = 0.0) -> Response:
    """The improved-CMRR circuit (section 4.1): RC between X1 of conveyors 1 and 2.

    One current crosses RC: Ix1 = (beta2 Vy2 - beta1 Vy1) / (RC + Rx1 + Rx2) = -Ix2. Z1- of
    conveyor 1 gives alpha_n1 Ix1 and Z1+ of conveyor 2 gives alpha_p2 Ix1 to the Y3 node.
    """
    r = _check_resistors(r, RESISTORS_IMPROVED)
    s = 2j * math.pi * f_hz
    d = r["rc"] + c1.rx_ohm + c2.rx_ohm
    k = c1.alpha_n + c2.alpha_p
    b = k * c1.beta * _zy(c1, r["r1"], s) / d
    a = k * c2.beta * _zy(c2, r["r3"], s) / d
    g3 = _stage3(c1, c2, c3, r["r5"], r["r6"], s)
    # The alphas are common to both inputs here: eq. 22 with alpha1 = alpha2 = 1.
    ad = -eq21_gain(1.0, 1.0, a, b, g3)
    acm = g3 * (a - b)
    return Response(ad=ad, acm=acm, cmrr=-eq22_cmrr(1.0, 1.0, a, b))


def ideal_gain_improved(r1: float, rc: float, rx_ohm: float, r5: float, r6: float) -> float:
    """Ad = 2 R1 / (RC + 2 Rx) * R5 / (R6 + Rx) (architecture section 3.2)."""
    return 2 * r1 / (rc + 2 * rx_ohm) * r5 / (r6 + rx_ohm)


def phase_deg(x: complex) -> float:
    return math.degrees(cmath.phase(x))
