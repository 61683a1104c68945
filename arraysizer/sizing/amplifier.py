from __future__ import annotations

from ..netlist import Cell, Device, Instance
from .topology import nmos, npn, pmos
from .trim import TAPS

TRIM_BITS = 5                     # TRIM4 .. TRIM0 pick one of the 32 taps
TRIM_PORTS = [f"TRIM{k}" for k in range(TRIM_BITS)]
RESET_CODE = TAPS // 2            # TRIM4 high, the others low
PORTS = ["IN1", "IN2", "OUT", "VREF"] + TRIM_PORTS + ["VDD", "VSS"]
CONVEYORS = {                     # instance: (cell, Y, X, Z, IB)
    "C1": ("exccii_zminus", "Y1", "X1", "Y3", "IB1"),
    "C2": ("exccii_zplus", "Y2", "X2", "Y3", "IB2"),
    "C3": ("exccii_zplus", "Y3", "X3", "OUT", "IB3"),
}
# R3 is its main legs from TB to VREF and the trim element RT from IN2 to TB. The divider
# RD, TAPS - 1 equal units from TB to IN2, spans RT, and Y2 reads one of its taps.
RESISTORS = {                     # name: (from, to)
    "R1": ("IN1", "VBUF"),
    "R3": ("TB", "VBUF"),
    "RT": ("IN2", "TB"),
    "RD": ("TB", "IN2"),
    "RC": ("X1", "X2"),
    "R5": ("Y3", "VBUF"),
    "R6": ("X3", "VBUF"),
    "RP": ("EB", "VSS"),          # PTAT: IB = VT ln N / RP
    "RR": ("VR0", "BA"),          # lifts VREF one IB x RR above Vbe
    "RS": ("VBUF", "VREF"),       # the VREF pin, outside the buffer's loop
    "RY": ("Y1_2", "Y1"),         # Y1's copy of the reset tap's source resistance
}

# Bias and buffer devices: w, l in um and fingers. Every bias leg is one pmos unit at IB.
PMOS_UNIT = {"w_um": 10.0, "l_um": 2.0, "ng": 1}
SWITCH = {"w_um": 1.0, "l_um": 0.45, "ng": 1}               # the taps' and Y1's switches
LOGIC_N = {"w_um": 1.0, "l_um": 0.45, "ng": 1}
LOGIC_P = {"w_um": 2.0, "l_um": 0.45, "ng": 1}
PULL = {"w_um": 0.5, "l_um": 20.0, "ng": 1}                 # holds an open TRIM pin at reset
GROUP_TAPS = 4                                              # taps a group, picked by bits 1 and 0
TRIM_DEVICES = ("MSY", "MSW", "MBIT", "MTAP", "MGROUP", "MPULL")  # the trim's name prefixes
FIXED = {
    "cascode": {"w_um": 10.0, "l_um": 1.0, "ng": 1},        # Q_B's collector cascode
    "cascode_gate": {"w_um": 6.0, "l_um": 1.0, "ng": 1},    # diode under the cascode gate
    "start_pullup": {"w_um": 0.5, "l_um": 20.0, "ng": 1},   # always on, about 1 uA
    "start_sense": {"w_um": 2.0, "l_um": 1.0, "ng": 1},
    "start_kick": {"w_um": 1.0, "l_um": 1.0, "ng": 1},
    "pair": {"w_um": 20.0, "l_um": 1.0, "ng": 2},
    "load": {"w_um": 5.0, "l_um": 2.0, "ng": 1},
    "sink": {"w_um": 120.0, "l_um": 0.5, "ng": 12},         # output sink, weak inversion
    "float_n": {"w_um": 4.0, "l_um": 1.0, "ng": 1},         # the class AB floating pair
    "float_p": {"w_um": 8.0, "l_um": 1.0, "ng": 1},
}
SOURCE_UNIT = {"w_um": 10.0, "l_um": 0.5, "ng": 1}          # the buffer's output source
SOURCE_UNITS = 5
# The output devices carry 2 IB at rest against their gate stacks' replicas at IB: with one
# IB the buffer's output impedance took the bandwidth at slow_hot from 15.6 to 12.8 MHz.
SINK_REPLICA = {"w_um": 60.0, "l_um": 0.5, "ng": 6}         # half the sink
SOURCE_REPLICA = {"w_um": 5.0, "l_um": 0.5, "ng": 1}        # half a source unit
BASE_UNIT = {"w_um": 4.0, "l_um": 2.0, "ng": 1}             # the base-current mirror, weak inversion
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


def tap(k: int) -> str:
    """The net of tap k of the divider: TB at 0, IN2 at the top."""
    return "TB" if k == 0 else "IN2" if k == TAPS - 1 else f"RD_{k}"


def inverter(name: str, out: str, inp: str) -> list:
    return [nmos(f"{name}N", out, inp, "VSS", LOGIC_N, 1, "inverter"),
            pmos(f"{name}P", out, inp, "VDD", LOGIC_P, 1, "inverter")]


def nor(name: str, out: str, inputs: list) -> list:
    """Parallel nmos from out to VSS, series pmos from VDD to out."""
    chain = ["VDD"] + [f"{name}_{k}" for k in range(1, len(inputs))] + [out]
    devices = [nmos(f"{name}N{k}", out, g, "VSS", LOGIC_N, 1, "nor")
               for k, g in enumerate(inputs)]
    devices += [pmos(f"{name}P{k}", chain[k + 1], g, chain[k], LOGIC_P, 1, "nor")
                for k, g in enumerate(inputs)]
    return devices


def matching(bits: list, value: int) -> list:
    """The nets that are all low when bits hold value: BITHIGH for a 0, BITLOW for a 1."""
    return [f"BITLOW{b}" if value >> k & 1 else f"BITHIGH{b}" for k, b in enumerate(bits)]


def multiplexer() -> list:
    """Y2 to tap k of the divider through two switches: tap k joins GROUP(k div 4) when
    TAPSELECT(k mod 4) is high, and that group joins Y2 when GROUPSELECT(k div 4) is high."""
    out = []
    for b in range(TRIM_BITS):
        # Two inverters a bit drive the decoder from the cell's own supply, whatever the
        # pin's level.
        out += inverter(f"MBITLOW{b}", f"BITLOW{b}", f"TRIM{b}")
        out += inverter(f"MBITHIGH{b}", f"BITHIGH{b}", f"BITLOW{b}")
        # An open pin reads the reset code.
        if RESET_CODE >> b & 1:
            out.append(pmos(f"MPULL{b}", f"TRIM{b}", "VSS", "VDD", PULL, 1, f"TRIM{b} pull-up"))
        else:
            out.append(nmos(f"MPULL{b}", f"TRIM{b}", "VDD", "VSS", PULL, 1, f"TRIM{b} pull-down"))
    low_bits = list(range(GROUP_TAPS.bit_length() - 1))
    high_bits = list(range(len(low_bits), TRIM_BITS))
    for j in range(GROUP_TAPS):
        out += nor(f"MTAP{j}", f"TAPSELECT{j}", matching(low_bits, j))
    for m in range(TAPS // GROUP_TAPS):
        out += nor(f"MGROUP{m}", f"GROUPSELECT{m}", matching(high_bits, m))
        out.append(nmos(f"MSWG{m}", "Y2", f"GROUPSELECT{m}", f"GROUP{m}", SWITCH, 1,
                        f"group {m} switch"))
        for j in range(GROUP_TAPS):
            k = m * GROUP_TAPS + j
            out.append(nmos(f"MSWT{k}", f"GROUP{m}", f"TAPSELECT{j}", tap(k), SWITCH, 1,
                            f"tap {k} switch"))
    return out


def build(resistors: dict, n_ratio: int, name: str = "cmia", source_units: int = SOURCE_UNITS,
          base_mirror: tuple = (3, 8)) -> Cell:
    """The amplifier: PTAT bias with start-up, the VREF buffer, three conveyors and the
    rppd resistors. resistors: {name: {"legs", "w_um", "l_um"}} for every RESISTORS entry;
    source_units: the buffer's output source in SOURCE_UNIT devices; base_mirror: the
    base-current mirror's input and output in BASE_UNIT devices."""
    missing = sorted(set(RESISTORS) - set(resistors))
    if missing:
        raise ValueError(f"{name}: no size for resistor(s) {missing}")
    if n_ratio < 2:
        raise ValueError(f"{name}: the PTAT area ratio must be 2 or more, got {n_ratio}")
    if source_units < 1:
        raise ValueError(f"{name}: the buffer's output source needs a unit, got {source_units}")
    if len(base_mirror) != 2 or min(base_mirror) < 1:
        raise ValueError(f"{name}: the base-current mirror needs its input and output units, "
                         f"got {base_mirror}")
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
    # A two-stage amplifier in unity gain: pmos pair and nmos mirror, then a class AB output
    # on VBUF. The floating pair MFN and MFP carries one IB from PG to O1. Their gates sit two
    # diodes from each rail, replicas of the output devices and of the pair, so the sink MNO
    # and the source MPO each carry 2 IB at rest and either can carry the resistors' current
    # at 20 times full scale (design review DR27). The VREF pin sits behind RS, outside the
    # loop, so that capacitance on it leaves the loop stable (design review DR28).
    fn, fp = FIXED["float_n"], FIXED["float_p"]
    add(pmos("MPT", "TL", "VBP", "VDD", u, 1, "buffer tail, IB"),
        pmos("MP1", "D1", "VBUF", "TL", FIXED["pair"], 1, "buffer pair, feedback side"),
        pmos("MP2", "O1", "VR0", "TL", FIXED["pair"], 1, "buffer pair, reference side"),
        nmos("MN3", "D1", "D1", "VSS", FIXED["load"], 1, "buffer mirror diode"),
        nmos("MN4", "O1", "D1", "VSS", FIXED["load"], 1, "buffer mirror output"),
        pmos("MPB", "NB", "VBP", "VDD", u, 1, "buffer nmos bias, IB"),
        nmos("MNB", "NB", "NB", "VSS", FIXED["load"], 1, "buffer nmos bias diode"),
        pmos("MPF", "PG", "VBP", "VDD", u, 1, "floating pair source, IB"),
        nmos("MNF", "O1", "NB", "VSS", FIXED["load"], 1, "floating pair sink, IB"),
        nmos("MFN", "PG", "GN", "O1", fn, 1, "floating pair, nmos"),
        pmos("MFP", "O1", "GP", "PG", fp, 1, "floating pair, pmos"),
        pmos("MPGN", "GN", "VBP", "VDD", u, 1, "nmos gate stack, IB"),
        nmos("MGN2", "GN", "GN", "GN1", fn, 2, "nmos gate stack, floating pair replica"),
        nmos("MGN1", "GN1", "GN1", "VSS", SINK_REPLICA, 1, "nmos gate stack, sink replica"),
        pmos("MGP1", "GP1", "GP1", "VDD", SOURCE_REPLICA, source_units,
             "pmos gate stack, source replica"),
        pmos("MGP2", "GP", "GP", "GP1", fp, 2, "pmos gate stack, floating pair replica"),
        nmos("MNGP", "GP", "NB", "VSS", FIXED["load"], 1, "pmos gate stack, IB"),
        nmos("MNO", "VBUF", "O1", "VSS", FIXED["sink"], 1, "buffer output sink"),
        pmos("MPO", "VBUF", "PG", "VDD", SOURCE_UNIT, source_units,
             f"buffer output source, {source_units} units"),
        _cmim("CC", "VBUF", "O1", COMPENSATION_UM, "buffer compensation"),
        _cmim("CD", "VBUF", "VSS", DECOUPLING_UM, "VREF decoupling"))

    # BASE-CURRENT COMPENSATION
    # A replica of Q1 at IB draws its base current from a pmos diode, and the mirror puts
    # base_mirror[1] / base_mirror[0] times that current into Y3. It cancels Q1's base current
    # at Y3, Q4's in conveyor 3's Z+ and Q4's in conveyor 3's loop, which all reach OUT with
    # one sign (design review DR31).
    inputs, outputs = base_mirror
    add(pmos("MPI4", "NQ", "VBP", "VDD", u, 1, "IB of the base-current replica"),
        nmos("MNQD", "NQ", "NQ", "VSS", FIXED["load"], 1, "base-current replica, sink diode"),
        nmos("MNQ", "EQ", "NQ", "VSS", FIXED["load"], 1, "base-current replica, emitter sink"),
        npn("QR", "VDD", "BQ", "EQ", 1, "base-current replica of Q1"),
        pmos("MPQD", "BQ", "BQ", "VDD", BASE_UNIT, inputs, "base-current mirror, diode"),
        pmos("MPQ", "Y3", "BQ", "VDD", BASE_UNIT, outputs, "base-current mirror, into Y3"))

    # INPUT SWITCHES AND TRIM MULTIPLEXER
    # Y2 meets two switches in series for every code, so Y1 reads IN1 through two always-on
    # switches of the same size: Q1's base current meets the same on-resistance on both
    # sides (design review DR19). RY copies the reset tap's source resistance, about a
    # quarter of the divider.
    chain = ["IN1", "Y1_1", "Y1_2"]
    for k in range(len(chain) - 1):
        add(nmos(f"MSY{k + 1}", chain[k + 1], "VDD", chain[k], SWITCH, 1,
                 f"Y1 switch {k + 1}, always on"))
    add(*multiplexer())

    # CONVEYORS
    for inst, (sub, y, x, z, ib) in CONVEYORS.items():
        add(Instance(inst, sub, [y, x, z, ib, "VDD", "VSS"], f"conveyor {inst[1]}"))

    # RESISTORS
    if resistors["RD"]["legs"] != TAPS - 1:
        raise ValueError(f"{name}: the divider takes {TAPS - 1} units")
    for r, (a, b) in RESISTORS.items():
        s = resistors[r]
        add(*series(r, a, b, s["legs"], s["w_um"], s["l_um"], f"{r}, {s['legs']} legs"))
    return cell
