from __future__ import annotations

from .netlist import Cell, Device, Instance
from .topology import nmos, npn, pmos

PORTS = ["IN1", "IN2", "OUT", "VREF", "VDD", "VSS"]
CONVEYORS = {                     # instance: (cell, Y, X, Z, IB)
    "C1": ("exccii_zminus", "IN1", "X1", "Y3", "IB1"),
    "C2": ("exccii_zplus", "IN2", "X2", "Y3", "IB2"),
    "C3": ("exccii_zplus", "Y3", "X3", "OUT", "IB3"),
}
RESISTORS = {                     # name: (from, to)
    "R1": ("IN1", "VREF"),
    "R3": ("IN2", "VREF"),
    "RC": ("X1", "X2"),
    "R5": ("Y3", "VREF"),
    "R6": ("X3", "VREF"),
    "RP": ("EB", "VSS"),          # PTAT: IB = VT ln N / RP
    "RR": ("VR0", "BA"),          # lifts VREF one IB x RR above Vbe
}

# Bias and buffer devices: w, l in um and fingers. Every bias leg is one pmos unit at IB.
PMOS_UNIT = {"w_um": 10.0, "l_um": 2.0, "ng": 1}
FIXED = {
    "cascode": {"w_um": 10.0, "l_um": 1.0, "ng": 1},        # Q_B's collector cascode
    "cascode_gate": {"w_um": 6.0, "l_um": 1.0, "ng": 1},    # diode under the cascode gate
    "start_pullup": {"w_um": 0.5, "l_um": 20.0, "ng": 1},   # always on, about 1 uA
    "start_sense": {"w_um": 2.0, "l_um": 1.0, "ng": 1},
    "start_kick": {"w_um": 1.0, "l_um": 1.0, "ng": 1},
    "pair": {"w_um": 20.0, "l_um": 1.0, "ng": 2},
    "load": {"w_um": 5.0, "l_um": 2.0, "ng": 1},
    "sink": {"w_um": 120.0, "l_um": 0.5, "ng": 12},         # output sink, weak inversion
}
OUTPUT_UNITS = 3                  # buffer output source, IB each
COMPENSATION_UM = 26.0            # cap_cmim side, about 1 pF
DECOUPLING_UM = 36.0              # cap_cmim side, about 2 pF


def _cmim(name, plus, minus, side_um, role):
    return Device(name, "cap_cmim", {"PLUS": plus, "MINUS": minus}, w_um=side_um, l_um=side_um,
                  role=role)


def series(name: str, a: str, b: str, legs: int, w_um: float, l_um: float, role: str) -> list:
    """legs equal rppd legs in series from a to b; inner nets NAME_1, NAME_2, ..."""
    nets = [a] + [f"{name}_{k}" for k in range(1, legs)] + [b]
    return [Device(f"{name}_{k + 1}", "rppd", {"1": nets[k], "2": nets[k + 1], "bn": "VSS"},
                   w_um=w_um, l_um=l_um, role=role) for k in range(legs)]


def build(resistors: dict, n_ratio: int, name: str = "cmia") -> Cell:
    """The amplifier: PTAT bias with start-up, the VREF buffer, three conveyors and the
    rppd resistors. resistors: {name: {"legs", "w_um", "l_um"}} for every RESISTORS entry."""
    missing = sorted(set(RESISTORS) - set(resistors))
    if missing:
        raise ValueError(f"{name}: no size for resistor(s) {missing}")
    if n_ratio < 2:
        raise ValueError(f"{name}: the PTAT area ratio must be 2 or more, got {n_ratio}")
    cell = Cell(name, list(PORTS))
    add = cell.add
    u = PMOS_UNIT

    # PTAT LOOP
    # Q_A and the N units of Q_B share a base; the pmos mirror forces equal currents, so
    # RP carries VT ln N. Q_B's collector reaches the mirror diode through an hv cascode
    # whose gate sits one Vbe and one Vgs above VSS, referenced to the emitter side.
    add(pmos("MPD", "VBP", "VBP", "VDD", u, 1, "loop mirror diode"),
        pmos("MPA", "VR0", "VBP", "VDD", u, 1, "loop mirror output into RR and Q_A"),
        npn("QA", "BA", "BA", "VSS", 1, "loop diode, area 1"))
    for k in range(1, n_ratio + 1):
        add(npn(f"QB{k}", "CB", "BA", "EB", 1, f"loop transistor, unit {k} of N"))
    add(nmos("MCB", "VBP", "CG", "CB", FIXED["cascode"], 1, "Q_B collector cascode"),
        pmos("MPG", "CG", "VBP", "VDD", u, 1, "cascode gate leg, IB"),
        nmos("MNG", "CG", "CG", "NG", FIXED["cascode_gate"], 1, "cascode gate diode"),
        npn("QG", "NG", "NG", "VSS", 1, "cascode gate Vbe"))

    # START-UP
    # With no loop current CG is low, the pull-up holds SU high and the kick device draws
    # current from the mirror diode; once CG rises the sense device pulls SU to VSS.
    add(pmos("MSP", "SU", "VSS", "VDD", FIXED["start_pullup"], 1, "start-up pull-up"),
        nmos("MSD", "SU", "CG", "VSS", FIXED["start_sense"], 1, "start-up sense"),
        nmos("MST", "VBP", "SU", "VSS", FIXED["start_kick"], 1, "start-up kick"))

    # IB OUTPUTS
    for k, (_, _, _, _, ib) in enumerate(CONVEYORS.values(), 1):
        add(pmos(f"MPI{k}", ib, "VBP", "VDD", u, 1, f"IB of conveyor {k}"))

    # VREF BUFFER
    # A two-stage amplifier in unity gain: pmos pair, nmos mirror, nmos sink against a pmos
    # source. The sink runs in weak inversion for the largest gm, which keeps VREF's
    # impedance low above the loop's bandwidth.
    add(pmos("MPT", "TL", "VBP", "VDD", u, 1, "buffer tail, IB"),
        pmos("MP1", "D1", "VREF", "TL", FIXED["pair"], 1, "buffer pair, feedback side"),
        pmos("MP2", "O1", "VR0", "TL", FIXED["pair"], 1, "buffer pair, reference side"),
        nmos("MN3", "D1", "D1", "VSS", FIXED["load"], 1, "buffer mirror diode"),
        nmos("MN4", "O1", "D1", "VSS", FIXED["load"], 1, "buffer mirror output"),
        nmos("MNO", "VREF", "O1", "VSS", FIXED["sink"], 1, "buffer output sink"),
        pmos("MPO", "VREF", "VBP", "VDD", u, OUTPUT_UNITS,
             f"buffer output source, {OUTPUT_UNITS} IB"),
        _cmim("CC", "VREF", "O1", COMPENSATION_UM, "buffer compensation"),
        _cmim("CD", "VREF", "VSS", DECOUPLING_UM, "VREF decoupling"))

    # CONVEYORS
    for inst, (sub, y, x, z, ib) in CONVEYORS.items():
        add(Instance(inst, sub, [y, x, z, ib, "VDD", "VSS"], f"conveyor {inst[1]}"))

    # RESISTORS
    for r, (a, b) in RESISTORS.items():
        s = resistors[r]
        add(*series(r, a, b, s["legs"], s["w_um"], s["l_um"], f"{r}, {s['legs']} legs"))
    return cell
