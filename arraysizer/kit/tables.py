from __future__ import annotations

from pathlib import Path

from ..netlist import Cell, Device
from .runner import Corner, corner_lines, run_many

# The conveyor's operating point is read off replicas: each device of the cell, with its own
# sizes, alone or in the short chain it sits in, its terminals held at the levels that an
# earlier pass gave. Nothing here simulates the whole conveyor.

V_STEP = 0.05            # drain-voltage step of the DC conductance runs, V
F_LOW_HZ = 1e3           # the benches' low frequency: beta, alpha, Rx, Ry, Rz
F_CAP_HZ = 10e6          # the benches' capacitance frequency: Cy, Cz
VBC_Q4_V = -0.35         # Q4's base-collector bias in its replicas (the fold holds C4 near X + Vsg)
HOLD_F = "10n"           # a gate held still at 10 MHz: 1.6 ohm
PROBE = {"sg13_hv_nmos": "@n.{x}.nsg13_hv_nmos", "sg13_hv_pmos": "@n.{x}.nsg13_hv_pmos",
         "npn13G2": "@q.{x}.qnpn13g2"}

# DENSITY TABLES (gm/ID)


class TableError(RuntimeError):
    """A device table is missing a figure or can't be made."""


class Deck:
    """A replica deck: devices placed on named nodes, figures printed as 'name = value'."""

    def __init__(self, title: str, corner: Corner, pre_layout: int = 1):
        self.lines = [title] + corner_lines(corner) + [f"Vdd vdd 0 {corner.vdd}"]
        self.control: list[str] = []
        self.pre_layout = pre_layout
        self.placed: dict[str, Device] = {}

    def add(self, *lines: str) -> None:
        self.lines.extend(lines)

    def put(self, device: Device, tag: str, **nodes: str) -> str:
        """device on nodes (its terminals' names); returns its probe prefix."""
        full = dict(nodes)
        if device.is_mos:
            full.setdefault("b", "0" if device.model == "sg13_hv_nmos" else "vdd")
        else:
            full.setdefault("bn", "0")
        name = f"x{tag}"
        line = device.instance(name, full)
        if device.is_mos:
            line += f" pre_layout={self.pre_layout}"
        self.lines.append(line)
        self.placed[tag] = device
        return PROBE[device.model].format(x=name)

    def let(self, name: str, expr: str) -> None:
        self.control += [f"let {name} = {expr}", f"print {name}"]

    def mos_figures(self, tag: str) -> None:
        """Drain-source voltage, its saturation voltage and the drain current of a placed MOS."""
        p = PROBE[self.placed[tag].model].format(x=f"x{tag}")
        t = tag.lower()
        self.let(f"vds_{t}", f"abs({p}[vds])")
        self.let(f"vdss_{t}", f"abs({p}[vdss])")
        self.let(f"id_{t}", f"abs({p}[ids])")

    def text(self) -> str:
        # 1e12 ohm from every node to ground: 1 pS against the uS the tables read; without it
        # the operating point of this many current-driven replicas fails at some corners.
        return "\n".join(self.lines + [".options rshunt=1e12", ".control", "op"] + self.control
                         + [".endc", ".end"])


def _need(result: dict, names, where: str) -> None:
    missing = [n for n in names if n not in result]
    if missing:
        raise TableError(f"{where}: the deck printed no {', '.join(missing[:6])}")


# LEVELS, PASS 1: BIAS NETS AND BASE-EMITTER VOLTAGES FROM IDEAL CURRENTS

def bias_block(d: Deck, cell: Cell, ib_a: float) -> None:
    """The cell's bias devices as drawn, on the nets ib, vbn, vbp and pbc, from an ideal IB."""
    dev = cell.device
    d.add(f"Iib 0 ib {ib_a:.6e}")
    d.put(dev("MB0C"), "MB0C", d="ib", g="vbn", s="nb0")
    d.put(dev("MB0"), "MB0", d="nb0", g="ib", s="0")
    d.put(dev("MRV"), "MRV", d="vbp", g="ib", s="0")
    d.put(dev("MVBP"), "MVBP", d="vbp", g="vbp", s="vdd")
    d.put(dev("MPVN"), "MPVN", d="vbn", g="vbp", s="vdd")
    d.put(dev("MVBN"), "MVBN", d="vbn", g="vbn", s="0")
    d.put(dev("MRPC"), "MRPC", d="pbc", g="vbn", s="nrp")
    d.put(dev("MRP"), "MRP", d="nrp", g="ib", s="0")
    d.put(dev("MP0C"), "MP0C", d="pbc", g="vbp", s="pb0")
    d.put(dev("MP0"), "MP0", d="pb0", g="pbc", s="vdd")
    d.put(dev("MCP"), "MCP", d="vdd", g="pbc", s="vdd")


LEVEL_NAMES = ("vbe1", "vbe4", "alpha4_dc", "v_ib", "v_nb0", "v_vbn", "v_vbp", "v_pbc", "v_pb0")


def pass1_deck(cell: Cell, corner: Corner, ib_a: float, vy_v: float, pre_layout: int = 1) -> Deck:
    d = Deck("* arraysizer levels, pass 1", corner, pre_layout)
    dev = cell.device
    q4 = next(x for x in cell.devices if x.name.startswith("Q4"))
    d.add(f"Vq1 q1b 0 {vy_v}", f"Iq1 q1e 0 {ib_a:.6e}")
    d.put(dev("Q1"), "q1", c="q1b", b="q1b", e="q1e")
    d.add(f"Vq4b q4b 0 {vy_v + 0.8}", f"Vq4c q4c 0 {vy_v + 0.8 - VBC_Q4_V}",
          f"Iq4 q4e 0 {2 * ib_a:.6e}")
    d.put(q4, "q4", c="q4c", b="q4b", e="q4e")
    bias_block(d, cell, ib_a)
    d.let("vbe1", "v(q1b) - v(q1e)")
    d.let("vbe4", "v(q4b) - v(q4e)")
    d.let("alpha4_dc", f"-i(vq4c) / {2 * ib_a:.6e}")
    for name, node in (("v_ib", "ib"), ("v_nb0", "nb0"), ("v_vbn", "vbn"), ("v_vbp", "vbp"),
                       ("v_pbc", "pbc"), ("v_pb0", "pb0")):
        d.let(name, f"v({node})")
    return d


# LEVELS, PASS 2: EVERY DEVICE AT ITS LEVELS, WITH ITS SMALL-SIGNAL TERMS

def levels(p1: dict, vy_v: float) -> dict:
    """The conveyor's node levels from pass 1 (architecture section 3.1): E1 = Y - Vbe1,
    B4 = Y + Vbe1 (Q2 and Q3 at IB as Q1), X = B4 - Vbe4."""
    b4 = vy_v + p1["vbe1"]
    return {"Y": vy_v, "E1": vy_v - p1["vbe1"], "N2": vy_v, "B4": b4, "X": b4 - p1["vbe4"],
            "IB": p1["v_ib"], "NB0": p1["v_nb0"], "VBN": p1["v_vbn"], "VBP": p1["v_vbp"],
            "PBC": p1["v_pbc"], "PB0": p1["v_pb0"]}


def pass2_deck(cell: Cell, corner: Corner, ib_a: float, vy_v: float, vz_v: float, p1: dict,
               pre_layout: int = 1) -> Deck:
    """Every device at its levels. The bias nets IB, VBN, VBP and PBC are live, made by the
    cell's bias block from an ideal IB and loaded by every gate of the cell, so that a drain
    that moves them at 10 MHz (through its Cgd) sees the cell's own Miller paths. Each X
    branch is placed; the figures are read off the first. One AC stimulus a run."""
    lv = levels(p1, vy_v)
    d = Deck("* arraysizer levels, pass 2", corner, pre_layout)
    dev = cell.device
    w = f"(2*pi*{F_CAP_HZ:g})"

    bias_block(d, cell, ib_a)

    # INPUT LOOP
    # Q1's cascode as a follower, gate at B4, its source on a Q1 at IB: Q1's
    # collector-substrate capacitance slows C1 at 10 MHz.
    d.add(f"Vc1g c1g 0 dc {lv['B4']:.6f} ac 0", f"Vq1yb q1yb 0 {vy_v}", f"Iq1y q1ye 0 {ib_a:.6e}")
    d.put(dev("MC1"), "MC1", d="vdd", g="c1g", s="c1")
    d.put(dev("Q1"), "q1y", c="c1", b="q1yb", e="q1ye")
    d.add(f"Ve1 e1 0 dc {lv['E1']:.6f} ac 0", f"Vb4 b4 0 dc {lv['B4']:.6f} ac 0")
    d.put(dev("ME1"), "ME1", d="e1", g="ib", s="0")
    d.put(dev("MPS"), "MPS", d="pst", g="pbc", s="vdd")
    d.put(dev("MPSC"), "MPSC", d="b4", g="vbp", s="pst")

    # X BRANCHES: Q4 is an ideal sink of its collector current
    xs = [x.name[2:] for x in cell.devices if x.name.startswith("Q4")]
    has = {x.name for x in cell.devices}
    first = xs[0]
    for k in xs:
        t = "" if k == first else f"_{k}"    # the first branch's tags carry no index
        d.add(f"Vxs{t} xs{t} 0 dc {lv['X']:.6f} ac 0", f"Vgx{t} gx{t} 0 dc {lv['X']:.6f} ac 0",
              f"Ic4{t} c4{t} 0 dc {p1['alpha4_dc'] * 2 * ib_a:.6e} ac 0",
              f"Vzp{t} zp{t} 0 dc {vz_v} ac 0", f"Vzn{t} zn{t} 0 dc {vz_v} ac 0")
        d.put(dev(f"MXC{k}"), f"MXC{t}", d=f"xs{t}", g="vbn", s=f"nx{t}")
        d.put(dev(f"MX{k}"), f"MX{t}", d=f"nx{t}", g="ib", s="0")
        d.put(dev(f"MPF{k}"), f"MPF{t}", d=f"c4{t}", g="pbc", s="vdd")
        d.put(dev(f"MFC{k}"), f"MFC{t}", d=f"d4{t}", g=f"gx{t}", s=f"c4{t}")
        d.put(dev(f"MNDC{k}"), f"MNDC{t}", d=f"d4{t}", g="vbn", s=f"nd{t}")
        d.put(dev(f"MND{k}"), f"MND{t}", d=f"nd{t}", g=f"d4{t}", s="0")
        if f"MNO{k}" in has:
            d.put(dev(f"MNOC{k}"), f"MNOC{t}", d=f"zp{t}", g="vbn", s=f"no{t}")
            d.put(dev(f"MNO{k}"), f"MNO{t}", d=f"no{t}", g=f"d4{t}", s="0")
            d.put(dev(f"MPKC{k}"), f"MPKC{t}", d=f"zp{t}", g=f"gx{t}", s=f"pk{t}")
            d.put(dev(f"MPK{k}"), f"MPK{t}", d=f"pk{t}", g="pbc", s="vdd")
            d.put(dev(f"MXKC{k}"), f"MXKC{t}", d=f"zp{t}", g="vbn", s=f"xk{t}")
            d.put(dev(f"MXK{k}"), f"MXK{t}", d=f"xk{t}", g="ib", s="0")
        if f"MPO{k}" in has:
            d.put(dev(f"MNMC{k}"), f"MNMC{t}", d=f"pm{t}", g="vbn", s=f"nm{t}")
            d.put(dev(f"MNM{k}"), f"MNM{t}", d=f"nm{t}", g=f"d4{t}", s="0")
            d.put(dev(f"MPMC{k}"), f"MPMC{t}", d=f"pm{t}", g="vbp", s=f"ps{t}")
            d.put(dev(f"MPM{k}"), f"MPM{t}", d=f"ps{t}", g=f"pm{t}", s="vdd")
            d.put(dev(f"MPOC{k}"), f"MPOC{t}", d=f"zn{t}", g="vbp", s=f"po{t}")
            d.put(dev(f"MPO{k}"), f"MPO{t}", d=f"po{t}", g=f"pm{t}", s="vdd")
            d.put(dev(f"MPR{k}"), f"MPR{t}", d=f"pr{t}", g="pbc", s="vdd")
            d.put(dev(f"MPRC{k}"), f"MPRC{t}", d=f"dr{t}", g=f"gx{t}", s=f"pr{t}")
            d.put(dev(f"MXRC{k}"), f"MXRC{t}", d=f"dr{t}", g="vbn", s=f"nxr{t}")
            d.put(dev(f"MXR{k}"), f"MXR{t}", d=f"nxr{t}", g="ib", s="0")
            d.put(dev(f"MNRC{k}"), f"MNRC{t}", d=f"dr{t}", g="vbn", s=f"nr{t}")
            d.put(dev(f"MNR{k}"), f"MNR{t}", d=f"nr{t}", g=f"dr{t}", s="0")
            d.put(dev(f"MNKC{k}"), f"MNKC{t}", d=f"zn{t}", g="vbn", s=f"nk{t}")
            d.put(dev(f"MNK{k}"), f"MNK{t}", d=f"nk{t}", g=f"dr{t}", s="0")
    plus, minus = f"MNO{first}" in has, f"MPO{first}" in has

    # HBT small signal: Q1 and a stack diode at IB, Q4 at 2 IB; re and beta at 1 kHz, where
    # the benches measure (the model's self-heating lowers dVbe/dIe in a DC step).
    d.add(f"Vq1b q1b 0 {vy_v}", f"Vq1c q1c 0 {vy_v}", f"Iq1 q1e 0 {ib_a:.6e}",
          "Iacq1 0 q1e dc 0 ac 1")
    d.put(dev("Q1"), "q1", c="q1c", b="q1b", e="q1e")
    d.add(f"Iqd 0 qd dc {ib_a:.6e} ac 1", "Vqde qde 0 0")
    d.put(dev("Q2"), "qd", c="qd", b="qd", e="qde")
    d.add(f"Vq4b q4b 0 {lv['B4']:.6f}", f"Vq4c q4c 0 {lv['B4'] - VBC_Q4_V:.6f}",
          f"Iq4 q4e 0 {2 * ib_a:.6e}", "Iacq4 0 q4e dc 0 ac 1")
    d.put(dev(f"Q4{first}"), "q4", c="q4c", b="q4b", e="q4e")
    # Q1's Cpi + Cmu (emitter AC-grounded) and Cmu (emitter left to follow), base driven.
    for t in ("g", "f"):
        d.add(f"Vyc{t} yc{t} 0 dc {vy_v} ac 1", f"Vcc{t} cc{t} 0 {vy_v}", f"Iec{t} ec{t} 0 {ib_a:.6e}")
        d.put(dev("Q1"), f"qc{t}", c=f"cc{t}", b=f"yc{t}", e=f"ec{t}")
    d.add("Cecg ecg 0 10n")

    for name, node in (("c1", "c1"), ("c4", "c4"), ("d4", "d4")):
        d.let(f"v_{name}", f"v({node})")
    if minus:
        d.let("v_pm", "v(pm)")
    for tag, dv in d.placed.items():
        if dv.is_mos and "_" not in tag:
            d.mos_figures(tag)

    # HBT TERMS AT 1 KHZ (their replicas stand alone)
    lo, hi = f"ac lin 1 {F_LOW_HZ:g} {F_LOW_HZ:g}", f"ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}"
    d.control.append(lo)
    d.let("re1", "real(v(q1e))")
    d.let("beta1", "1 / real(i(vq1b)) - 1")
    d.let("re_d", "real(v(qd))")
    d.let("re4", "real(v(q4e))")
    d.let("beta4", "1 / real(i(vq4b)) - 1")
    d.control.append(hi)
    d.let("cmu1_ff", f"imag(-i(vycf)) / {w} * 1e15")
    d.let("cpi1_ff", f"imag(-i(vycg)) / {w} * 1e15 - cmu1_ff")
    # a stack diode at 10 MHz: its admittance top to emitter, and the rest of its top
    # node's (the collector-substrate junction)
    d.let("yd_re", "real(i(vqde) / v(qd))")
    d.let("yd_im", "imag(i(vqde) / v(qd))")
    d.let("csub_d_ff", f"imag(1 / v(qd) - i(vqde) / v(qd)) / {w} * 1e15")

    def stimulus(source: str, low: list, high: list) -> None:
        d.control += [f"alter {source} ac = 1", lo]
        for name, expr in low:
            d.let(name, expr)
        if high:
            d.control.append(hi)
            for name, expr in high:
                d.let(name, expr)
        d.control.append(f"alter {source} ac = 0")

    # ONE STIMULUS A RUN: drains of the stack nodes, the fold, the Z outputs
    stimulus("vc1g", [("a_c1_lf", "real(v(c1))")],
             [("a_c1_re", "real(v(c1))"), ("a_c1_im", "imag(v(c1))"),
              ("cg_c1_ff", f"imag(-i(vc1g)) / {w} * 1e15"), ("g_c1g_hf", "real(-i(vc1g))")])
    stimulus("ve1", [("g_e1", "real(-i(ve1))")],
             [("cd_e1_ff", f"imag(-i(ve1)) / {w} * 1e15"), ("g_e1_hf", "real(-i(ve1))")])
    stimulus("vb4", [("g_ps", "real(-i(vb4))")],
             [("cd_ps_ff", f"imag(-i(vb4)) / {w} * 1e15"), ("g_ps_hf", "real(-i(vb4))")])
    stimulus("vxs", [("g_x", "real(-i(vxs))")], [("cd_x_ff", f"imag(-i(vxs)) / {w} * 1e15")])
    fold_i = ([("zp_per_ic4", "real(-i(vzp))")] if plus else []) + \
        ([("zn_per_ic4", "real(-i(vzn))")] if minus else [])
    fold_v = ([("zp_per_vx", "real(-i(vzp))")] if plus else []) + \
        ([("zn_per_vx", "real(-i(vzn))")] if minus else [])
    stimulus("ic4", fold_i, [])
    stimulus("vgx", fold_v, [])
    for z, on in (("zp", plus), ("zn", minus)):
        if on:
            stimulus(f"v{z}", [(f"g_{z}", f"real(-i(v{z}))")],
                     [(f"c_{z}_ff", f"imag(-i(v{z})) / {w} * 1e15")])
    return d


def _margins(result: dict, tags, where: str) -> dict:
    out = {}
    for tag in tags:
        t = tag.lower()
        _need(result, [f"vds_{t}", f"vdss_{t}", f"id_{t}"], where)
        out[tag] = {"vds_v": result[f"vds_{t}"], "vdsat_v": result[f"vdss_{t}"],
                    "margin_v": result[f"vds_{t}"] - result[f"vdss_{t}"],
                    "id_a": result[f"id_{t}"]}
    return out


SMALL_SIGNAL = ("re1", "beta1", "re_d", "re4", "beta4", "g_e1", "g_ps", "g_x", "a_c1_lf",
                "cmu1_ff", "cpi1_ff", "a_c1_re", "a_c1_im", "cg_c1_ff", "cd_e1_ff",
                "cd_ps_ff", "cd_x_ff", "g_c1g_hf", "g_e1_hf", "g_ps_hf", "yd_re", "yd_im", "csub_d_ff", "v_c1", "v_c4", "v_d4")


def operating_tables(cell: Cell, corners: list[Corner], ib_list: list[float], vy_v: float,
                     vz_v: float, root: Path, pre_layout: int = 1) -> dict:
    """{corner: {ib_ua: table}} for the cell, from the two passes of replicas.

    A table holds the levels (V), every replica MOS's vds, vdsat, margin and current, and
    the small-signal terms that arraysizer.model.conveyor reads.
    """
    points = [(c, ib, vy_v, vz_v) for c in corners for ib in ib_list]
    return operating_points(cell, points, root, pre_layout)


def operating_points(cell: Cell, points: list, root: Path, pre_layout: int = 1) -> dict:
    """{corner: {ib_ua: table}} for (corner, ib_ua, vy_v, vz_v) points, each corner with
    its own bias and levels (the amplifier's conveyors run at a PTAT IB and Y at VREF)."""
    root = Path(root)
    keyed = {f"{c.name}_ib{ib:g}": (c, ib, vy, vz) for c, ib, vy, vz in points}
    first = run_many({k: pass1_deck(cell, c, ib * 1e-6, vy, pre_layout).text()
                      for k, (c, ib, vy, vz) in keyed.items()}, root / f"pass1_pre{pre_layout}")
    decks = {}
    for key, (c, ib, vy, vz) in keyed.items():
        _need(first[key], LEVEL_NAMES, f"levels {key}")
        decks[key] = pass2_deck(cell, c, ib * 1e-6, vy, vz, first[key], pre_layout)
    second = run_many({k: d.text() for k, d in decks.items()}, root / f"pass2_pre{pre_layout}")
    has = {x.name for x in cell.devices}
    out: dict = {}
    for key, (c, ib, vy, vz) in keyed.items():
        p1, p2 = first[key], second[key]
        names = list(SMALL_SIGNAL)
        if any(n.startswith("MNO") for n in has):
            names += ["zp_per_ic4", "zp_per_vx", "g_zp", "c_zp_ff"]
        if any(n.startswith("MPO") for n in has):
            names += ["zn_per_ic4", "zn_per_vx", "g_zn", "c_zn_ff", "v_pm"]
        _need(p2, names, f"levels {key}")
        tags2 = [t for t, dv in decks[key].placed.items() if dv.is_mos and "_" not in t]
        mos = _margins(p2, tags2, f"levels {key}")
        t = {k: p2[k] for k in names}
        t.update({k: p1[k] for k in LEVEL_NAMES})
        t["levels"] = dict(levels(p1, vy), C1=p2["v_c1"], C4=p2["v_c4"], D4=p2["v_d4"],
                           **({"PM": p2["v_pm"]} if "v_pm" in p2 else {}))
        t["mos"] = mos
        out.setdefault(c.name, {})[ib] = t
    return out
