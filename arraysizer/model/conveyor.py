"""Conveyor port figures at device level, from the device tables.

References:
- the CCCII paper, section II, eq. 6: Rx = VT / (2 IB).
- the EXCCII thesis, section 2.1: Vxi = Vy + Rxi Ixi; section 3.4.1: Vx = beta Vy.
"""
from __future__ import annotations

BOLTZMANN_J_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
KELVIN_0C = 273.15


def vt_v(temp_c: float) -> float:
    """Thermal voltage kT/q at temp_c."""
    if temp_c <= -KELVIN_0C:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN_J_K * (temp_c + KELVIN_0C) / CHARGE_C


def rx_translinear_ohm(ib_a: float, temp_c: float) -> float:
    """Rx = VT / (2 IB): the CCCII paper, section II, eq. 6."""
    if ib_a <= 0:
        raise ValueError(f"IB must be positive, got {ib_a} A")
    return vt_v(temp_c) / (2.0 * ib_a)


def ib_for_rx_a(rx_ohm: float, temp_c: float) -> float:
    """IB that gives rx_ohm by eq. 6 of the CCCII paper."""
    if rx_ohm <= 0:
        raise ValueError(f"Rx must be positive, got {rx_ohm} ohm")
    return vt_v(temp_c) / (2.0 * rx_ohm)


def rx_ohm(t: dict) -> float:
    """X resistance of the npn-only loop (architecture section 3.1, design review DR7).

    re4: dVbe/dIe of Q4 at 2 IB from the kit's model; it holds VT / (2 IB), the emitter
    resistance and the base resistance over (beta + 1). The stack term: B4 is driven
    through Q3, Q2 and Q1's emitter, about 3 re1, seen through Q4's base as
    3 re1 / (beta4 + 1). The X sink's output conductance g_x is in parallel.
    """
    beta4_plus_1 = t["i_x"] / t["ib4"] if t["ib4"] > 0 else float("inf")
    series = t["re4"] + 3.0 * t["re1"] / beta4_plus_1
    return 1.0 / (1.0 / series + t["g_x"])


def beta_vv(t: dict) -> float:
    """Vx / Vy with X unloaded at AC (the EXCCII thesis, section 3.4.1, beta).

    Each follower loses its emitter resistance against the conductance that loads it:
    Q1 (re1) against the E1 sink (g_e1) and the stack source (g_ps), whose current
    change also crosses the two loop diodes Q2, Q3 (2 re1); Q4 (re4) against the X
    sink (g_x). Collectors follow Y through the cascodes, so the Early terms are left out.
    """
    loss = t["re1"] * (t["g_e1"] + t["g_ps"]) + 2.0 * t["re1"] * t["g_ps"] + t["re4"] * t["g_x"]
    return 1.0 - loss


def predict(t: dict, ib_a: float, temp_c: float) -> dict:
    """Every device-level figure for one corner and bias, with units in the names."""
    return {
        "rx_translinear_ohm": rx_translinear_ohm(ib_a, temp_c),
        "rx_ohm": rx_ohm(t),
        "beta_vv": beta_vv(t),
        "vbe_q1_v": t["vbe1"],
        "vb5_v": t["vb5"],
        "i_x_sink_ua": t["i_x"] * 1e6,
    }
