"""Conveyor port figures from the device tables (arraysizer.kit.tables).

References:
- the CCCII paper, section II, eq. 6: Rx = VT / (2 IB).
- the EXCCII thesis, section 2.1: Vxi = Vy + Rxi Ixi, Izi = Pi Ixi; section 3.4.1, eqs. 12
  and 13: beta and alpha; section 3.4.2: Ry || Cy at Y, Rz || Cz at Z.

The input stage is solved as a small-signal network of five nodes (architecture section
3.1): Y drives Q1 (re1, gpi1, Cpi1, Cmu1) onto E1; the stack current from the source MPS
at B5 falls through Q5, Q3 and Q2 (each re1) to E1, where the sink ME1 takes both. Each
node carries the capacitance of the devices on it (the tables) and, after layout, its
wiring (arraysizer.model.postlayout). The X followers and Q1's collector, through its
hv nmos cascode, follow B4.
"""
from __future__ import annotations

import math

import numpy as np

BOLTZMANN_J_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
KELVIN_0C = 273.15
F_LOW_HZ = 1e3        # the benches' low frequency: beta, alpha, Rx, Ry, Rz
F_CAP_HZ = 10e6       # the benches' capacitance frequency: Cy, Cz
ND_GATE_UNITS = 4     # 1-unit nmos gates on an ND net: 2 MND, 2 MNO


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

    re4: Q4's small-signal emitter resistance at its bias from the kit's model; it holds
    VT / (2 IB), the emitter resistance and the base resistance over (beta + 1). The stack
    term: B4 is driven through Q3, Q2 and Q1's emitter, about 3 re1, seen through Q4's base
    as 3 re1 / (beta4 + 1). The X sink's output conductance g_x is in parallel.
    """
    series = t["re4"] + 3.0 * t["re1"] / (t["beta4"] + 1.0)
    return 1.0 / (1.0 / series + t["g_x"])


def stack(t: dict, f_hz: float, wire_ff: dict | None = None) -> dict:
    """Node gains E1, N2, B4, B5, C1 per volt at Y, and the current into Y, at f_hz.

    Unknowns: vE1, vN2, vB4, vB5 and iQ2 (the stack current change reaching E1).
    wire_ff: wiring capacitance of E1, N2, B4 and B5 to AC ground, fF (other nets ignored).
    """
    w = 2 * math.pi * f_hz
    wire = {k: 0.0 for k in ("E1", "N2", "B4", "B5")}
    wire.update({k: v for k, v in (wire_ff or {}).items() if k in wire})
    re_d = t["re1"]                                  # each diode at IB, as Q1
    y_e1 = t["g_e1"] + 1j * w * (t["cd_e1_ff"] + wire["E1"]) * 1e-15
    y_b5 = t["g_ps"] + 1j * w * (t["cd_ps_ff"] + 2 * t["cg_c4_ff"] + wire["B5"]) * 1e-15
    y_b4 = 1j * w * (t["cg_c1_ff"] + wire["B4"]) * 1e-15 + 2 * t["g_x"] / (t["beta4"] + 1)
    y_n2 = 1j * w * wire["N2"] * 1e-15
    # Rows: (1) Q1: vY - vE1 = re1 iQ1, iQ1 = yE1 vE1 - iQ2;
    #       (2) Q2: vN2 - vE1 = re_d iQ2;  iQ3 = iQ2 + yN2 vN2
    #       (3) Q3: vB4 - vN2 = re_d iQ3;  iQ5 = iQ3 + yB4 vB4
    #       (4) Q5: vB5 - vB4 = re_d iQ5;  iQ5 = -yB5 vB5 (the source's change)
    a = np.zeros((5, 5), complex)
    b = np.zeros(5, complex)
    e1, n2, b4, b5, i2 = range(5)
    a[0, e1] = 1 + t["re1"] * y_e1
    a[0, i2] = -t["re1"]
    b[0] = 1.0
    a[1, n2], a[1, e1], a[1, i2] = 1, -1, -re_d
    a[2, b4], a[2, n2], a[2, i2] = 1, -1 - re_d * y_n2, -re_d
    a[3, b5], a[3, b4] = 1, -1 - re_d * y_b4
    a[3, i2], a[3, n2] = -re_d, -re_d * y_n2
    a[4, b5] = y_b5
    a[4, i2], a[4, n2], a[4, b4] = 1, y_n2, y_b4
    v = np.linalg.solve(a, b)
    a_c1 = complex(t["a_c1_re"], t["a_c1_im"])
    v_c1 = v[b4] * a_c1
    gpi = 1.0 / ((t["beta1"] + 1.0) * t["re1"])
    i_y = (gpi + 1j * w * t["cpi1_ff"] * 1e-15) * (1 - v[e1]) + \
        1j * w * t["cmu1_ff"] * 1e-15 * (1 - v_c1)
    return {"E1": v[e1], "N2": v[n2], "B4": v[b4], "B5": v[b5], "C1": v_c1, "iy": i_y}


def beta_vv(t: dict, wire_ff: dict | None = None) -> float:
    """Vx / Vy with X unloaded at 1 kHz (the EXCCII thesis, section 3.4.1, beta).

    X follows B4 through Q4 (re4) against the X sink's conductance g_x.
    """
    vb4 = stack(t, F_LOW_HZ, wire_ff)["B4"]
    return float((vb4 * (1.0 - t["re4"] * t["g_x"])).real)


def alpha(t: dict) -> tuple[float, float]:
    """(alpha to Z+, alpha to Z-) at 1 kHz (section 3.4.1, eq. 13).

    Ix splits between Q4's emitter (re4) and the X sink (g_x); Q4 passes beta4/(beta4 + 1)
    of it to its collector; the cascoded pmos mirror copies it at 1:1 (same devices, same
    drain voltages); Z- passes the nmos mirror's ratio k_nmos (diode at Vgs, output at Z).
    """
    a_p = t["beta4"] / (t["beta4"] + 1.0) / (1.0 + t["re4"] * t["g_x"])
    return a_p, a_p * t["k_nmos"]


def ry_ohm(t: dict, wire_ff: dict | None = None) -> float:
    """1 / Re(Y admittance) at 1 kHz."""
    return 1.0 / stack(t, F_LOW_HZ, wire_ff)["iy"].real


def cy_ff(t: dict, wire_ff: dict | None = None) -> float:
    """Im(Y admittance) / (2 pi f) at 10 MHz, devices only (wiring on Y is added apart)."""
    i_y = stack(t, F_CAP_HZ, wire_ff)["iy"]
    return i_y.imag / (2 * math.pi * F_CAP_HZ) * 1e15


def rz_ohm(t: dict) -> tuple[float, float]:
    """(Rz+, Rz-): the pmos output stack against the nmos sink (Z+) or mirror output (Z-)."""
    return 1.0 / (t["g_pz"] + t["g_x"]), 1.0 / (t["g_pz"] + t["g_no"])


def _miller_ff(t: dict, gm_out: float, gm_gate: float, c_gate_ff: float) -> float:
    """Extra drain capacitance of an nmos whose gate net is a diode (gm_gate, c_gate).

    The drain moves the gate through Cgd; the gate moves the drain current by gm_out:
    Cgd (gm_out / gm_gate) Re(1 / (1 + j w Cgate / gm_gate)).
    """
    x = 2 * math.pi * F_CAP_HZ * c_gate_ff * 1e-15 / gm_gate
    return t["cgd_n2_ff"] * gm_out / gm_gate / (1 + x * x)


def cz_ff(t: dict, wire_nd_ff: float = 0.0) -> tuple[float, float]:
    """(Cz+, Cz-) at 10 MHz, devices only: drain capacitances with the gates held, plus the
    Miller path through the nmos gate net of Z-.

    Z+: the drain moves the IB net through the sink's Cgd; the IB net moves the Z+ sink and,
    through the X sink, Q4 and the pmos mirror, the Z+ copy by the same gm: the two changes
    cancel, as the DC 2 IB does. Z-: its nmos output's gate is the ND diode net, which no
    other path on Z- answers.
    """
    c_nd = ND_GATE_UNITS * t["cgg_n1_ff"] + t["cd_pz_ff"] + wire_nd_ff
    held = t["cd_nz_ff"] + t["cd_pz_ff"]
    return held, held + _miller_ff(t, t["gm_d2"] * t["k_nmos"], t["gm_d2"], c_nd)


def predict(t: dict, ib_a: float, temp_c: float, wire: dict | None = None) -> dict:
    """Every figure for one corner and bias, with units in the names.

    wire: post-layout wiring from the extracted netlist (arraysizer.model.postlayout):
    {"c_ff": {net: fF to AC ground}, "cy_wire_ff", "cz_wire_ff": {port: fF}}; None gives
    the device-level figures.
    """
    wc = (wire or {}).get("c_ff", {})
    a_p, a_n = alpha(t)
    rz_p, rz_n = rz_ohm(t)
    cz_p, cz_n = cz_ff(t, max(wc.get("ND1", 0.0), wc.get("ND2", 0.0)))
    out = {
        "rx_translinear_ohm": rx_translinear_ohm(ib_a, temp_c),
        "rx_ohm": rx_ohm(t) + (wire or {}).get("rx_series_ohm", 0.0),
        "beta_vv": beta_vv(t, wc),
        "alpha_p": a_p,
        "alpha_n": a_n,
        "ry_ohm": ry_ohm(t, wc),
        "cy_ff": cy_ff(t, wc) + (wire or {}).get("cy_wire_ff", 0.0),
        "rz_p_ohm": rz_p,
        "rz_n_ohm": rz_n,
        "cz_p_ff": cz_p,
        "cz_n_ff": cz_n,
        "vbe_q1_v": t["vbe1"],
        "vb5_v": t["vb5"],
        "i_x_sink_ua": t["i_x"] * 1e6,
    }
    cz_w = (wire or {}).get("cz_wire_ff", {})
    for z in ("Z1P", "Z2P", "Z1N", "Z2N"):
        base = cz_p if z.endswith("P") else cz_n
        out[f"cz_{z.lower()}_ff"] = base + cz_w.get(z, 0.0)
    return out


UNITS = {"rx_translinear_ohm": "ohm", "rx_ohm": "ohm", "beta_vv": "V/V", "alpha_p": "A/A",
         "alpha_n": "A/A", "ry_ohm": "ohm", "cy_ff": "fF", "rz_p_ohm": "ohm", "rz_n_ohm": "ohm",
         "cz_p_ff": "fF", "cz_n_ff": "fF", "cz_z1p_ff": "fF", "cz_z1n_ff": "fF",
         "cz_z2p_ff": "fF", "cz_z2n_ff": "fF", "vbe_q1_v": "V", "vb5_v": "V", "i_x_sink_ua": "uA"}
