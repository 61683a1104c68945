"""The EXCCII conveyor at device level (architecture section 3.1).

Input: npn13G2 translinear loop, npn only. Y drives the emitter follower Q1; the
diode-connected Q2 and Q3 lift E1 back to B4; each X is an emitter follower Q4 of
twice the emitter area at 2 IB. Around the loop Vx = Vy - Vbe1 + Vbe2 + Vbe3 - Vbe4,
zero when I1 I4 / A4 = I2 I3 (here I1 = I2 = I3 = IB, I4 = 2 IB, A4 = 2).
Rx = VT / (2 IB) (the CCCII paper, section II, eq. 6) plus the parasitic terms.

Q5, diode-connected above Q3, carries the stack current and sets B5 = Y + 2 Vbe.
HBT collector cascodes are sg13_hv_nmos (design review DR10) with gates on the
emitter side (DR2): Q1's cascode gate is B4 = Y + Vbe, so VCE1 = 2 Vbe - Vgs1;
each Q4's cascode gate is B5, so VCE4 = 2 Vbe - Vgs4. Both stay near one Vbe at
every supply, and neither gate sees VDD.

Z outputs: Q4's collector current enters a cascoded sg13_hv_pmos mirror; one copy
goes to Z+, one to an sg13_hv_nmos mirror that drives Z-. The DC 2 IB is cancelled
at Z+ by an nmos sink and at Z- by a cascoded pmos source, both at 2 IB.

Bias: the IB port takes the bias current into the nmos diode MB0. nmos mirrors are
simple (their drains sit near their gates' level or have no headroom for a cascode);
pmos mirrors are wide-swing cascodes whose cascode gate VBP comes from the pmos
diode MVBP.
"""
from __future__ import annotations

from .netlist import Cell, Device

PORTS = ["Y", "X1", "X2", "Z1P", "Z1N", "Z2P", "Z2N", "IB", "VDD", "VSS"]
# Port names as the specification spells them (Z1+ ...) against SPICE-safe net names.
PORT_TITLES = {"Z1P": "Z1+", "Z1N": "Z1-", "Z2P": "Z2+", "Z2N": "Z2-"}


def nmos(name, d, g, s, w, l, ng=1, role=""):
    return Device(name, "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": "VSS"}, w_um=w, l_um=l,
                  ng=ng, role=role)


def pmos(name, d, g, s, w, l, ng=1, role=""):
    return Device(name, "sg13_hv_pmos", {"d": d, "g": g, "s": s, "b": "VDD"}, w_um=w, l_um=l,
                  ng=ng, role=role)


def npn(name, c, b, e, nx=1, role=""):
    return Device(name, "npn13G2", {"c": c, "b": b, "e": e, "bn": "VSS"}, nx=nx, role=role)


def build(s: dict, outputs=("1", "2"), name="exccii") -> Cell:
    """The conveyor from a size table s (see sizing.exccii.SIZES for its keys).

    Widths are totals in um for one unit of IB; fingers ng split them.
    """
    cell = Cell(name, list(PORTS))
    n, p = s["nmos"], s["pmos"]

    def N(name, d, g, src, units, role):
        cell.add(nmos(name, d, g, src, n["w_um"] * units, n["l_um"], n["ng"] * units, role))

    def P(name, d, g, src, units, role, kind="pmos"):
        q = s[kind]
        cell.add(pmos(name, d, g, src, q["w_um"] * units, q["l_um"], q["ng"] * units, role))

    # Bias: IB port -> nmos diode; pmos reference; pmos cascode bias.
    N("MB0", "IB", "IB", "VSS", 1, "bias diode: the IB port")
    N("MRP", "PBC", "IB", "VSS", 1, "sinks IB from the pmos reference")
    P("MP0C", "PBC", "VBP", "PB0", 1, "pmos reference, cascode", "pmosc")
    P("MP0", "PB0", "PBC", "VDD", 1, "pmos reference, main (wide-swing: gate on the cascode's drain)")
    N("MRV", "VBP", "IB", "VSS", 1, "sinks IB from the cascode-bias diode")
    P("MVBP", "VBP", "VBP", "VDD", 1, "pmos cascode-bias diode", "pmosbias")

    # Input loop.
    cell.add(npn("Q1", "C1", "Y", "E1", 1, "emitter follower from Y"))
    cell.add(npn("Q2", "N2", "N2", "E1", 1, "stack diode"))
    cell.add(npn("Q3", "B4", "B4", "N2", 1, "stack diode"))
    cell.add(npn("Q5", "B5", "B5", "B4", 1, "stack diode above the loop: cascode gate B5"))
    c = s["casc1"]
    cell.add(nmos("MC1", "VDD", "B4", "C1", c["w_um"], c["l_um"], c["ng"], "Q1 collector cascode"))
    N("ME1", "E1", "IB", "VSS", 2, "E1 sink: Q1 and the stack, 2 IB")
    # The stack source has its own reference of the same geometry: a long device for a high
    # output resistance, since B5 moves with Y and the stack current must not.
    q = s["pmos_stack"]
    N("MRS", "PS", "IB", "VSS", 1, "sinks IB from the stack reference")
    cell.add(pmos("MPSD", "PS", "PS", "VDD", q["w_um"], q["l_um"], q["ng"], "stack reference diode"))
    cell.add(pmos("MPS", "B5", "PS", "VDD", q["w_um"], q["l_um"], q["ng"], "stack source, IB"))

    for k in outputs:
        x, zp, zn = f"X{k}", f"Z{k}P", f"Z{k}N"
        cell.add(npn(f"Q4{k}", f"C4{k}", "B4", x, 2, f"X{k} emitter follower, 2 IB"))
        c = s["casc4"]
        cell.add(nmos(f"MC4{k}", f"D4{k}", "B5", f"C4{k}", c["w_um"], c["l_um"], c["ng"],
                      f"Q4{k} collector cascode"))
        N(f"MX{k}", x, "IB", "VSS", 2, f"X{k} sink, 2 IB")
        # pmos mirror input (wide-swing cascode): gate of the main device on the input node.
        P(f"MPI{k}", f"PI{k}", f"D4{k}", "VDD", 2, "pmos mirror input, main")
        P(f"MPIC{k}", f"D4{k}", "VBP", f"PI{k}", 2, "pmos mirror input, cascode", "pmosc")
        # Z+ : pmos copy out, nmos sink cancels 2 IB.
        P(f"MPZ{k}", f"PZ{k}", f"D4{k}", "VDD", 2, f"Z{k}+ copy, main")
        P(f"MPZC{k}", zp, "VBP", f"PZ{k}", 2, f"Z{k}+ copy, cascode", "pmosc")
        N(f"MNZ{k}", zp, "IB", "VSS", 2, f"Z{k}+ 2 IB cancel sink")
        # Z- : pmos copy into an nmos mirror; the nmos output sinks from Z-, a pmos source cancels.
        P(f"MPN{k}", f"PN{k}", f"D4{k}", "VDD", 2, f"Z{k}- copy, main")
        P(f"MPNC{k}", f"ND{k}", "VBP", f"PN{k}", 2, f"Z{k}- copy, cascode", "pmosc")
        N(f"MND{k}", f"ND{k}", f"ND{k}", "VSS", 2, f"Z{k}- nmos mirror diode")
        N(f"MNO{k}", zn, f"ND{k}", "VSS", 2, f"Z{k}- nmos mirror output")
        P(f"MPK{k}", f"PK{k}", "PBC", "VDD", 2, f"Z{k}- 2 IB cancel source, main")
        P(f"MPKC{k}", zn, "VBP", f"PK{k}", 2, f"Z{k}- 2 IB cancel source, cascode", "pmosc")
    return cell
