from __future__ import annotations

from ..netlist import Cell, Device

# Port names as the specification spells them (Z1+ ...) against SPICE-safe net names.
PORT_TITLES = {"Z1P": "Z1+", "Z1N": "Z1-", "Z2P": "Z2+", "Z2N": "Z2-"}

# The cells the generator writes: outputs by X, "P" for Z+ and "N" for Z-.
VARIANTS = {
    "exccii": {"1": "PN", "2": "PN"},
    "exccii_zplus": {"1": "P"},      # conveyors 2 and 3 of the amplifier
    "exccii_zminus": {"1": "N"},     # conveyor 1 of the amplifier
}


# The folded cascode carries the whole fold current while the bias starts, and its Vsg then
# sets Q4's VCE. In the amplifier at ss, 3.63 V, -40 C, 8 units kept the start-up peak at
# 1.30 V where 2 gave 1.50 V.
FOLD_CASCODE_UNITS = 8

# After a supply outage PBC is left under ground. On the supply's return it lagged VDD by
# 0.8 V while IB was still absent, so the fold source lifted C4 with VDD and Q4's VCE reached
# 1.7 V in the amplifier at sf, 3.63 V, -40 C. A MOS capacitor to VDD of 10 pmos units
# makes PBC follow VDD.
DECOUPLING_UNITS = 10

# Devices of each X branch: the name is the base and the X's index.
X_DEVICES = ("Q4", "MXC", "MX", "MPF", "MFC", "MNDC", "MND",
             "MNOC", "MNO", "MPKC", "MPK", "MXKC", "MXK",
             "MNMC", "MNM", "MPMC", "MPM", "MPOC", "MPO", "MNKC", "MNK",
             "MPR", "MPRC", "MXR", "MXRC", "MNR", "MNRC")


def replica_tag(name: str, outputs: dict) -> str:
    """The name a device has in the replica decks (kit.tables): its X branch's index goes."""
    for k in outputs:
        if name.endswith(k) and name[:-len(k)] in X_DEVICES:
            return name[:-len(k)]
    return name


def ports(outputs: dict) -> list[str]:
    xs = [f"X{k}" for k in outputs]
    zs = [f"Z{k}{z}" for k, polarities in outputs.items() for z in polarities]
    return ["Y"] + xs + zs + ["IB", "VDD", "VSS"]


def nmos(name, d, g, s, size, units=1, role=""):
    return Device(name, "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": "VSS"},
                  w_um=round(size["w_um"] * units, 3), l_um=size["l_um"],
                  ng=size["ng"] * units, role=role)


def pmos(name, d, g, s, size, units=1, role=""):
    return Device(name, "sg13_hv_pmos", {"d": d, "g": g, "s": s, "b": "VDD"},
                  w_um=round(size["w_um"] * units, 3), l_um=size["l_um"],
                  ng=size["ng"] * units, role=role)


def npn(name, c, b, e, nx=1, role=""):
    return Device(name, "npn13G2", {"c": c, "b": b, "e": e, "bn": "VSS"}, nx=nx, role=role)


def build(sizes: dict, outputs: dict | None = None, name: str = "exccii") -> Cell:
    """The conveyor from a size table (sizing.exccii), one unit of IB per size entry."""
    outputs = VARIANTS["exccii"] if outputs is None else outputs
    if not outputs or any(not set(z) <= {"P", "N"} or not z for z in outputs.values()):
        raise ValueError(f"{name}: outputs must give each X a Z+ (P), a Z- (N) or both")
    cell = Cell(name, ports(outputs))
    n, nc, p, pc = sizes["nmos"], sizes["nmos_cascode"], sizes["pmos"], sizes["pmos_cascode"]
    add = cell.add

    # BIAS
    # VBP comes from an uncascoded sink and feeds the VBN diode, so that no loop of cascodes
    # can rest at zero current.
    add(nmos("MB0C", "IB", "VBN", "NB0", nc, 1, "IB port, cascode"),
        nmos("MB0", "NB0", "IB", "VSS", n, 1, "IB port, diode (wide-swing: gate on the cascode's drain)"),
        nmos("MRV", "VBP", "IB", "VSS", n, 1, "sinks IB from the pmos cascode-bias diode"),
        pmos("MVBP", "VBP", "VBP", "VDD", sizes["pmos_bias"], 1, "pmos cascode-bias diode"),
        pmos("MPVN", "VBN", "VBP", "VDD", sizes["pmos_bias"], 1, "sources IB into the nmos cascode-bias diode"),
        nmos("MVBN", "VBN", "VBN", "VSS", sizes["nmos_bias"], 1, "nmos cascode-bias diode"),
        nmos("MRPC", "PBC", "VBN", "NRP", nc, 1, "sinks IB from the pmos reference, cascode"),
        nmos("MRP", "NRP", "IB", "VSS", n, 1, "sinks IB from the pmos reference, main"),
        pmos("MP0C", "PBC", "VBP", "PB0", pc, 1, "pmos reference, cascode"),
        pmos("MP0", "PB0", "PBC", "VDD", p, 1, "pmos reference, main (wide-swing)"),
        pmos("MCP", "VDD", "PBC", "VDD", p, DECOUPLING_UNITS, "pmos reference, decoupling to VDD"))

    # INPUT LOOP
    # The stack source has a cascode, so that it sits at the pmos reference's Vsd and its
    # current does not move with VDD (design review DR31). The E1 sink has none: E1 is only
    # 0.3 V at the top of the IB range.
    add(npn("Q1", "C1", "Y", "E1", 1, "emitter follower from Y"),
        npn("Q2", "N2", "N2", "E1", 1, "stack diode"),
        npn("Q3", "B4", "B4", "N2", 1, "stack diode, the loop top B4 = Y + Vbe"),
        nmos("MC1", "VDD", "B4", "C1", sizes["q1_cascode"], 1, "Q1 collector cascode, gate at B4"),
        nmos("ME1", "E1", "IB", "VSS", n, 2, "E1 sink: Q1 and the stack, 2 IB"),
        pmos("MPS", "PST", "PBC", "VDD", sizes["pmos_stack"], 1, "stack source, IB"),
        pmos("MPSC", "B4", "VBP", "PST", pc, 1, "stack source, cascode"))

    for k, polarities in outputs.items():
        x, c4, d4 = f"X{k}", f"C4{k}", f"D4{k}"

        # X FOLLOWER AND FOLD
        add(npn(f"Q4{k}", c4, "B4", x, 2, f"X{k} emitter follower, 2 IB"),
            nmos(f"MXC{k}", x, "VBN", f"NX{k}", nc, 2, f"X{k} sink, cascode"),
            nmos(f"MX{k}", f"NX{k}", "IB", "VSS", n, 2, f"X{k} sink, 2 IB"),
            pmos(f"MPF{k}", c4, "PBC", "VDD", p, 4, f"fold source into Q4{k}'s collector, 4 IB"),
            pmos(f"MFC{k}", d4, x, c4, pc, FOLD_CASCODE_UNITS, f"folded cascode, gate at X{k}"),
            nmos(f"MNDC{k}", d4, "VBN", f"ND{k}", nc, 2, "fold mirror input, cascode"),
            nmos(f"MND{k}", f"ND{k}", d4, "VSS", n, 2, "fold mirror input, main (wide-swing)"))

        # Z+: THE NMOS MIRROR SINKS, REPLICAS OF THE FOLD SOURCE AND THE X SINK CANCEL
        # The fold carries 4 IB of pmos less 2 IB of nmos at rest; the cancellation is built
        # of the same two, so that the pmos and nmos units' ratio drops out (DR29, DR31). The
        # fold source's replica has its cascode's gate on X, so that its drain sits near C4 as
        # the fold source's does. At twice the folded cascode's density it sits a little lower
        # and loads X half as much as at equal density.
        if "P" in polarities:
            z = f"Z{k}P"
            add(nmos(f"MNOC{k}", z, "VBN", f"NO{k}", nc, 2, f"Z{k}+ output, cascode"),
                nmos(f"MNO{k}", f"NO{k}", d4, "VSS", n, 2, f"Z{k}+ output, main"),
                pmos(f"MPKC{k}", z, x, f"PK{k}", pc, FOLD_CASCODE_UNITS,
                     f"Z{k}+ fold source replica, cascode"),
                pmos(f"MPK{k}", f"PK{k}", "PBC", "VDD", p, 4, f"Z{k}+ fold source replica, 4 IB"),
                nmos(f"MXKC{k}", z, "VBN", f"XK{k}", nc, 2, f"Z{k}+ X sink replica, cascode"),
                nmos(f"MXK{k}", f"XK{k}", "IB", "VSS", n, 2, f"Z{k}+ X sink replica, 2 IB"))

        # Z-: AN NMOS COPY INTO A PMOS MIRROR, A COPY OF A REPLICA FOLD CANCELS
        # The replica fold runs at half scale, one IB, and the cancel sink doubles it.
        if "N" in polarities:
            z, pm, dr = f"Z{k}N", f"PM{k}", f"DR{k}"
            add(nmos(f"MNMC{k}", pm, "VBN", f"NM{k}", nc, 2, f"Z{k}- nmos copy, cascode"),
                nmos(f"MNM{k}", f"NM{k}", d4, "VSS", n, 2, f"Z{k}- nmos copy, main"),
                pmos(f"MPMC{k}", pm, "VBP", f"PS{k}", pc, 2, f"Z{k}- pmos mirror input, cascode"),
                pmos(f"MPM{k}", f"PS{k}", pm, "VDD", p, 2, f"Z{k}- pmos mirror input, main (wide-swing)"),
                pmos(f"MPOC{k}", z, "VBP", f"PO{k}", pc, 2, f"Z{k}- output, cascode"),
                pmos(f"MPO{k}", f"PO{k}", pm, "VDD", p, 2, f"Z{k}- output, main"),
                pmos(f"MPR{k}", f"PR{k}", "PBC", "VDD", p, 2, f"Z{k}- fold source replica, 2 IB"),
                pmos(f"MPRC{k}", dr, x, f"PR{k}", pc, FOLD_CASCODE_UNITS // 2,
                     f"Z{k}- fold source replica, cascode"),
                nmos(f"MXRC{k}", dr, "VBN", f"NXR{k}", nc, 1, f"Z{k}- X sink replica, cascode"),
                nmos(f"MXR{k}", f"NXR{k}", "IB", "VSS", n, 1, f"Z{k}- X sink replica, IB"),
                nmos(f"MNRC{k}", dr, "VBN", f"NR{k}", nc, 1, f"Z{k}- replica fold mirror input, cascode"),
                nmos(f"MNR{k}", f"NR{k}", dr, "VSS", n, 1, f"Z{k}- replica fold mirror input (wide-swing)"),
                nmos(f"MNKC{k}", z, "VBN", f"NK{k}", nc, 2, f"Z{k}- cancel sink, cascode"),
                nmos(f"MNK{k}", f"NK{k}", dr, "VSS", n, 2, f"Z{k}- cancel sink, copy of the replica fold"))
    return cell
