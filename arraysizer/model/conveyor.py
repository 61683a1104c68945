from __future__ import annotations

import math

import numpy as np

from .physics import BOLTZMANN_J_K, CHARGE_C, KELVIN_0C

F_LOW_HZ = 1e3        # the benches' low frequency: beta, alpha, Rx, Ry, Rz
F_CAP_HZ = 10e6       # the benches' capacitance frequency: Cy, Cz
STACK_NODES = ("E1", "N2", "B4")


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
    if not rx_ohm > 0:
        raise ValueError(f"Rx must be positive, got {rx_ohm} ohm")
    return vt_v(temp_c) / (2.0 * rx_ohm)


# INPUT STACK

def stack(t: dict, f_hz: float, wire_ff: dict | None = None, n_x: int = 2,
          drive: str = "Y") -> dict:
    """Small-signal voltages of E1, N2, B4 and C1 of the input loop, and the current into Y.

    drive "Y": per volt at Y. drive "B4": per amp into B4 with Y at AC ground (Rx's stack
    term). Q1 is re1 from Y to E1; the diodes Q2 and Q3 are re_d each from E1 to N2 and N2 to
    B4; E1 carries the sink ME1, B4 the stack source MPS, the gate of MC1 (a follower) and the
    bases of n_x X followers whose sinks draw g_x. wire_ff: wiring capacitance to AC ground.
    """
    w = 2 * math.pi * f_hz
    wire = {k: 0.0 for k in STACK_NODES}
    wire.update({k: v for k, v in (wire_ff or {}).items() if k in wire})
    g1 = 1.0 / t["re1"]
    # At 10 MHz the drain and gate admittances keep the real parts that the replicas read
    # there; MC1's, a follower's, is not its 1 kHz value.
    hf = f_hz >= F_CAP_HZ
    g_e1 = t["g_e1_hf"] if hf else t["g_e1"]
    g_b4 = t["g_ps_hf"] + t["g_c1g_hf"] if hf else t["g_ps"]
    # A diode's collector-substrate junction hangs on its top node: Q2's on N2, Q3's on B4.
    gd = complex(t["yd_re"], t["yd_im"]) if hf else 1.0 / t["re_d"]
    c_sub = t["csub_d_ff"] if hf else 0.0
    y_e1 = g_e1 + 1j * w * (t["cd_e1_ff"] + wire["E1"]) * 1e-15
    y_n2 = 1j * w * (c_sub + wire["N2"]) * 1e-15
    y_b4 = (g_b4 + n_x * t["g_x"] / (t["beta4"] + 1.0)
            + 1j * w * (t["cd_ps_ff"] + t["cg_c1_ff"] + c_sub + wire["B4"]) * 1e-15)
    a = np.array([[g1 + y_e1 + gd, -gd, 0],
                  [-gd, 2 * gd + y_n2, -gd],
                  [0, -gd, gd + y_b4]], complex)
    vy = 1.0 if drive == "Y" else 0.0
    b = np.array([g1 * vy, 0, 0 if drive == "Y" else 1.0], complex)
    e1, n2, b4 = np.linalg.solve(a, b)
    a_c1 = complex(t["a_c1_re"], t["a_c1_im"]) if hf else t["a_c1_lf"]
    c1 = b4 * a_c1
    gpi = 1.0 / ((t["beta1"] + 1.0) * t["re1"])
    i_y = (gpi + 1j * w * t["cpi1_ff"] * 1e-15) * (vy - e1) + \
        1j * w * t["cmu1_ff"] * 1e-15 * (vy - c1)
    return {"E1": e1, "N2": n2, "B4": b4, "C1": c1, "iy": i_y}


def rx_ohm(t: dict, n_x: int = 2, wire_ff: dict | None = None) -> float:
    """X resistance: Q4's re4 (with RE and RB/(beta + 1) of the model) plus B4's impedance
    through Q4's base, in parallel with the cascoded X sink (design review DR7)."""
    z_b4 = stack(t, F_LOW_HZ, wire_ff, n_x, drive="B4")["B4"].real
    series = t["re4"] + z_b4 / (t["beta4"] + 1.0)
    return 1.0 / (1.0 / series + t["g_x"])


def beta_vv(t: dict, wire_ff: dict | None = None, n_x: int = 2) -> float:
    """Vx / Vy with X unloaded at 1 kHz (the EXCCII thesis, section 3.4.1, beta): B4's gain,
    then Q4's re4 against the X sink's conductance."""
    b4 = stack(t, F_LOW_HZ, wire_ff, n_x)["B4"]
    return float((b4 / (1.0 + t["re4"] * t["g_x"])).real)


# OUTPUTS

def alpha(t: dict, rx: float) -> tuple[float | None, float | None]:
    """(alpha to Z+, alpha to Z-) at 1 kHz (section 3.4.1, eq. 13), magnitudes.

    Ix into X takes Q4's collector current down by alpha4 (1 - g_x Rx) Ix, which the fold
    passes to the outputs (the replica's response per amp sunk at C4), and lifts X, the
    folded cascode's gate, by Rx Ix (its response per volt). None where the cell has no such
    output.
    """
    a4 = t["beta4"] / (t["beta4"] + 1.0) * (1.0 - t["g_x"] * rx)
    a_p = -a4 * t["zp_per_ic4"] + rx * t["zp_per_vx"] if "zp_per_ic4" in t else None
    a_n = a4 * t["zn_per_ic4"] - rx * t["zn_per_vx"] if "zn_per_ic4" in t else None
    return a_p, a_n


def ry_ohm(t: dict, wire_ff: dict | None = None, n_x: int = 2) -> float:
    """1 / Re(Y admittance) at 1 kHz."""
    return 1.0 / stack(t, F_LOW_HZ, wire_ff, n_x)["iy"].real


def cy_ff(t: dict, wire_ff: dict | None = None, n_x: int = 2) -> float:
    """Im(Y admittance) / (2 pi f) at 10 MHz, devices only (wiring on Y is added apart)."""
    i_y = stack(t, F_CAP_HZ, wire_ff, n_x)["iy"]
    return i_y.imag / (2 * math.pi * F_CAP_HZ) * 1e15


def predict(t: dict, ib_a: float, temp_c: float, wire: dict | None = None,
            outputs: dict | None = None) -> dict:
    """Every figure for one corner and bias, with units in the names.

    wire: post-layout wiring from the extracted netlist (arraysizer.model.postlayout):
    {"c_ff": {net: fF to AC ground}, "cy_wire_ff", "cz_wire_ff": {port: fF},
    "rx_series_ohm"}; None gives the device-level figures. outputs: the cell's X and Z
    outputs (sizing.topology.VARIANTS).
    """
    outputs = outputs or {"1": "PN", "2": "PN"}
    n_x = len(outputs)
    wire = wire or {}
    wc = wire.get("c_ff", {})
    rx = rx_ohm(t, n_x, wc) + wire.get("rx_series_ohm", 0.0)
    a_p, a_n = alpha(t, rx)
    out = {
        "rx_translinear_ohm": rx_translinear_ohm(ib_a, temp_c),
        "rx_ohm": rx,
        "beta_vv": beta_vv(t, wc, n_x),
        "ry_ohm": ry_ohm(t, wc, n_x),
        "cy_ff": cy_ff(t, wc, n_x) + wire.get("cy_wire_ff", 0.0),
        "vbe_q1_v": t["vbe1"],
        "i_x_sink_ua": t["mos"]["MX"]["id_a"] * 1e6,
    }
    cz_w = wire.get("cz_wire_ff", {})
    for k, polarities in outputs.items():
        for z in polarities:
            port = f"Z{k}{z}"
            key = "p" if z == "P" else "n"
            out[f"alpha_{key}"] = a_p if z == "P" else a_n
            out[f"rz_{key}_ohm"] = 1.0 / t[f"g_z{key}"]
            out[f"cz_{key}_ff"] = t[f"c_z{key}_ff"]
            out[f"cz_{port.lower()}_ff"] = t[f"c_z{key}_ff"] + cz_w.get(port, 0.0)
    return out


UNITS = {"rx_translinear_ohm": "ohm", "rx_ohm": "ohm", "beta_vv": "V/V", "alpha_p": "A/A",
         "alpha_n": "A/A", "ry_ohm": "ohm", "cy_ff": "fF", "rz_p_ohm": "ohm", "rz_n_ohm": "ohm",
         "cz_p_ff": "fF", "cz_n_ff": "fF", "cz_z1p_ff": "fF", "cz_z1n_ff": "fF",
         "cz_z2p_ff": "fF", "cz_z2n_ff": "fF", "vbe_q1_v": "V", "i_x_sink_ua": "uA"}
