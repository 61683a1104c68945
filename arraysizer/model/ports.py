"""EXCCII port model: ideal relations, tracking errors and parasitics.

References:
- the EXCCII thesis, section 2.1: Iy = 0, Vxi = Vy + Rxi Ixi, Izi = Pi Ixi.
- section 3.4.1, eqs. 12 and 13: Vxi = beta_i Vy + Rxi Ixi; Iz- = -alpha_n Ix, Iz+ = alpha_p Ix.
- section 3.4.2: Ry parallel to Cy at Y; Rz parallel to Cz at each Z.
- the CCCII paper, section II, eq. 6: Rx = VT / (2 IB); section IV, eq. 19: G = 2 IB / VT.

Currents are into the terminal, as in the port matrix of section 2.1.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

from .conveyor import rx_translinear_ohm, vt_v  # noqa: F401  (eq. 6 lives in conveyor)

INF = math.inf


class ModelError(ValueError):
    """A parameter the equations can't take."""


@dataclass(frozen=True)
class Conveyor:
    """One EXCCII: the port matrix with tracking errors and parasitics.

    beta: Vy to Vx gain; alpha_p, alpha_n: Ix to Iz+ and Iz- gains (magnitudes); rx_ohm;
    ry_ohm, cy_f at Y; rz_ohm, cz_f at each Z. The ideal conveyor has beta = alpha = 1,
    Rx = 0, Ry = Rz = infinity, Cy = Cz = 0.
    """
    rx_ohm: float = 0.0
    beta: float = 1.0
    alpha_p: float = 1.0
    alpha_n: float = 1.0
    ry_ohm: float = INF
    cy_f: float = 0.0
    rz_ohm: float = INF
    cz_f: float = 0.0

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v):
                raise ModelError(f"conveyor parameter {f.name} = {v!r} is not a number")
        if self.rx_ohm < 0 or self.cy_f < 0 or self.cz_f < 0:
            raise ModelError("Rx, Cy and Cz can't be negative")
        if self.ry_ohm <= 0 or self.rz_ohm <= 0:
            raise ModelError("Ry and Rz must be positive")
        for name in ("beta", "alpha_p", "alpha_n"):
            if not 0 < getattr(self, name) <= 2:
                raise ModelError(f"{name} = {getattr(self, name)} is outside 0..2")

    @classmethod
    def from_dict(cls, d: dict) -> "Conveyor":
        known = {f.name for f in fields(cls)}
        unknown = set(d) - known
        if unknown:
            raise ModelError(f"unknown conveyor parameter(s): {sorted(unknown)}")
        return cls(**d)

    def y_admittance(self, s: complex) -> complex:
        """1/Ry + s Cy (section 3.4.2)."""
        return (0.0 if math.isinf(self.ry_ohm) else 1.0 / self.ry_ohm) + s * self.cy_f

    def z_admittance(self, s: complex) -> complex:
        """1/Rz + s Cz (section 3.4.2)."""
        return (0.0 if math.isinf(self.rz_ohm) else 1.0 / self.rz_ohm) + s * self.cz_f


def g_translinear_s(ib_a: float, vt: float) -> float:
    """G = 2 IB / VT: the CCCII paper, section IV, eq. 19 (with VT given)."""
    if not ib_a > 0 or not vt > 0:
        raise ModelError(f"IB and VT must be positive, got {ib_a!r}, {vt!r}")
    return 2.0 * ib_a / vt


def x_voltage(c: Conveyor, vy: complex, ix: complex) -> complex:
    """Vx = beta Vy + Rx Ix (section 2.1; section 3.4.1, eq. 12)."""
    return c.beta * vy + c.rx_ohm * ix


def z_currents(c: Conveyor, ix: complex) -> tuple[complex, complex]:
    """(Iz+, Iz-) into the Z terminals: alpha_p Ix and -alpha_n Ix (section 3.4.1, eq. 13)."""
    return c.alpha_p * ix, -c.alpha_n * ix
