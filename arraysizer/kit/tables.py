"""Device tables: single-device and mirror replicas in ngspice, one run a corner and bias.

Each figure is read off the kit's own models (npn13G2, sg13_hv_nmos, sg13_hv_pmos) with
the device at the bias the conveyor gives it. The HBTs' emitter resistance and current
gain come from an AC run at 1 kHz, where the benches measure (a DC step 1 % apart read
re4 at 339.5 ohm against 348.0 ohm at AC, at 27 C and 40 uA; the model's self-heating
network is the likely cause, not checked further); the MOS
output conductances and mirror ratios from two operating points 1 % apart in current or
50 mV apart in voltage; capacitances from an AC run at 10 MHz. Pass 1 finds Vbe1, which
sets the levels of pass 2. Each replica stands alone on its own nodes, so the figures
hold whatever the models' internal node names are. Nothing here simulates the conveyor
itself.
"""
from __future__ import annotations

from pathlib import Path

from .runner import Corner, corner_lines, run_many

REL_STEP = 0.01     # current step for the small-signal terms
V_STEP = 0.05       # drain-voltage step for the output conductances, V
F_CAP_HZ = 10e6     # frequency of the capacitance runs (the specification's yz rows)
VZ_V = 1.2          # Z outputs held at their bias (the benches)
VD4_BELOW_VDD_V = 1.0   # the pmos mirror input sits one Vsg below VDD

NEEDS = ("vbe1", "re1", "beta1", "re4", "beta4", "i_x", "g_x", "i_e1", "g_e1", "i_ps",
         "g_ps", "vb5", "k_nmos", "g_no", "g_pz", "cpi1_ff", "cmu1_ff", "a_c1_re", "a_c1_im",
         "cg_c1_ff", "cg_c4_ff", "cd_ps_ff", "cd_e1_ff", "cd_nz_ff", "cd_pz_ff", "gm_n1",
         "gm_d2", "cgd_n2_ff", "cgg_n1_ff")


def _n(name, d, g, s, sz, units=1):
    return (f"X{name} {d} {g} {s} 0 sg13_hv_nmos w={sz['w_um'] * units:g}u l={sz['l_um']:g}u "
            f"ng={sz['ng'] * units} m=1")


def _p(name, d, g, s, sz, units=1):
    return (f"X{name} {d} {g} {s} vdd sg13_hv_pmos w={sz['w_um'] * units:g}u l={sz['l_um']:g}u "
            f"ng={sz['ng'] * units} m=1")


def vbe_deck(corner: Corner, ib_a: float, vy_v: float) -> str:
    """Pass 1: Vbe of Q1 at IB, which sets the levels E1, B4 and B5 of pass 2."""
    return "\n".join(["* arraysizer device table, pass 1"] + corner_lines(corner) + [
        f"Vq1b q1b 0 {vy_v}", "Xq1 q1b q1b q1e 0 npn13G2 Nx=1", f"Iq1 q1e 0 {ib_a:.6e}",
        ".control", "op", "let vbe1 = v(q1b) - v(q1e)", "print vbe1", ".endc", ".end"])


def deck(corner: Corner, ib_a: float, vy_v: float, sizes: dict, vbe1_v: float,
         pre_layout: int = 1) -> str:
    """Pass 2: every replica of the conveyor's small-signal model, for one corner and bias.

    Levels: E1 = Y - Vbe1, B4 = Y + Vbe1, B5 = Y + 2 Vbe1 (architecture section 3.1).
    pre_layout: the kit's MOS switch; 1 adds its own estimate of the fringe and wiring
    capacitance (for the schematic), 0 leaves it to the extracted wiring (as the extracted
    netlist does).
    """
    v_e1, v_b4, v_b5 = vy_v - vbe1_v, vy_v + vbe1_v, vy_v + 2 * vbe1_v
    n, p, pc, pb = sizes["nmos"], sizes["pmos"], sizes["pmosc"], sizes["pmosbias"]
    ps, c1, c4 = sizes["pmos_stack"], sizes["casc1"], sizes["casc4"]
    ib, d = ib_a, REL_STEP
    L = ["* arraysizer device table"] + corner_lines(corner)
    L.append(f"Vdd vdd 0 {corner.vdd}")
    # Q1 (Nx = 1) at IB and IB (1 + d): base and collector at Y (VBC = 0).
    for k, f in (("a", 1.0), ("b", 1.0 + d)):
        L += [f"Vq1{k}b q1{k}b 0 {vy_v}", f"Vq1{k}c q1{k}c 0 {vy_v}",
              f"Xq1{k} q1{k}c q1{k}b q1{k}e 0 npn13G2 Nx=1", f"Iq1{k} q1{k}e 0 {ib * f:.6e}"]
    # The nmos diode at IB that the sinks mirror.
    L += [f"Iref 0 nb {ib:.6e}", _n("MB0", "nb", "nb", "0", n)]
    # E1 sink (2 units) with its drain at E1 = Y - Vbe1; X sink (2 units) at X = Y.
    for tag, vd in (("e1", v_e1), ("x", vy_v)):
        for k, dv in (("a", 0.0), ("b", V_STEP)):
            L += [f"V{tag}{k} {tag}{k}d 0 {vd + dv:.6f}", f"V{tag}{k}s {tag}{k}d {tag}{k}m 0",
                  _n(f"M{tag}{k}", f"{tag}{k}m", "nb", "0", n, 2)]
    # Q4 (Nx = 2) carrying the X sink's current, and 1 % more; base at Y + Vbe1; collector
    # through its hv nmos cascode, gate at B5 = Y + 2 Vbe1, drain one Vsg below VDD.
    for k, f in (("a", 1.0), ("b", 1.0 + d)):
        L += [f"Vq4{k}b q4{k}b 0 {v_b4:.6f}",
              f"Xq4{k} q4{k}c q4{k}b q4{k}e 0 npn13G2 Nx=2",
              f"Fq4{k} q4{k}e 0 vxas {f}",
              f"Vq4{k}gx q4{k}gx 0 {v_b5:.6f}",
              f"Vq4{k}gac q4{k}g q4{k}gx dc 0 ac {1 if k == 'b' else 0}",
              f"Vq4{k}d q4{k}d 0 {corner.vdd - VD4_BELOW_VDD_V}",
              f"X{'MC4' + k} q4{k}d q4{k}g q4{k}c 0 sg13_hv_nmos w={c4['w_um']:g}u "
              f"l={c4['l_um']:g}u ng={c4['ng']} m=1"]
    # Stack source (its own diode at IB); drain at B5 = E1 + 3 Vbe1.
    L += [f"Irs ps 0 {ib:.6e}", _p("MPSD", "ps", "ps", "vdd", ps)]
    for k, dv in (("a", 0.0), ("b", V_STEP)):
        L += [f"Vps{k} ps{k}d 0 {v_b5 + dv:.6f}", _p(f"MPS{k}", f"ps{k}d", "ps",
                                                                        "vdd", ps)]
    # Z- nmos mirror: diode at 2 IB (and 1 % more), output at Z = 1.2 V (and 50 mV more).
    for k, f, dv in (("a", 1.0, 0.0), ("b", 1.0 + d, 0.0), ("c", 1.0, V_STEP)):
        L += [f"Ind{k} 0 nd{k} {2 * ib * f:.6e}", _n(f"MND{k}", f"nd{k}", f"nd{k}", "0", n, 2),
              f"Vno{k} no{k} 0 {VZ_V + dv}", _n(f"MNO{k}", f"no{k}", f"nd{k}", "0", n, 2)]
    # pmos wide-swing bias (MP0 + MP0C, MVBP) and one output stack (2 units) at Z.
    L += ["Irp pbc 0 {:.6e}".format(ib), _p("MP0C", "pbc", "vbp", "pb0", pc), _p("MP0", "pb0", "pbc", "vdd", p),
          "Irv vbp 0 {:.6e}".format(ib), _p("MVBP", "vbp", "vbp", "vdd", pb)]
    for k, dv in (("a", 0.0), ("b", V_STEP)):
        L += [f"Vpz{k} pz{k} 0 {VZ_V + dv}", _p(f"MPZC{k}", f"pz{k}", "vbp", f"pm{k}", pc, 2),
              _p(f"MPZ{k}", f"pm{k}", "pbc", "vdd", p, 2)]
    # AC replicas, each on its own bias. re and beta at 1 kHz: the benches measure at AC,
    # where the model's self-heating does not lower dVbe/dIe as a DC step does.
    L += [f"Vq1xb q1xb 0 {vy_v}", f"Vq1xc q1xc 0 {vy_v}", "Xq1x q1xc q1xb q1xe 0 npn13G2 Nx=1",
          f"Iq1x q1xe 0 {ib:.6e}", "Iacq1 0 q1xe dc 0 ac 1", "Iacq4 0 q4ae dc 0 ac 1"]
    # Q1 at IB: emitter AC-grounded (1 F) for Cpi + Cmu, or left to follow for Cmu.
    for k in ("g", "f"):
        L += [f"Vyc{k} yc{k} 0 dc {vy_v} ac 1",
              f"Vcc{k} cc{k} 0 {vy_v}", f"Xqc{k} cc{k} yc{k} ec{k} 0 npn13G2 Nx=1",
              f"Iec{k} ec{k} 0 {ib:.6e}"]
    L += ["Cecg ecg 0 10n"]  # 1.6 ohm at 10 MHz against re1 of several hundred ohm
    # Q1's cascode as a follower: gate at B4 = Y + Vbe1 with AC, source loaded by a Q1.
    L += [f"Vg1 g1 0 dc {v_b4:.6f} ac 1",
          f"Vq1yb q1yb 0 {vy_v}", "Xq1y s1 q1yb q1ye 0 npn13G2 Nx=1", f"Iq1y q1ye 0 {ib:.6e}",
          f"XMC1f vdd g1 s1 0 sg13_hv_nmos w={c1['w_um']:g}u l={c1['l_um']:g}u ng={c1['ng']} m=1"]
    # Q4's cascode as seen from its gate: the 'b' replica above, its gate driven at AC.
    # Drain capacitance of the stack source at B5 and of the E1 sink at E1.
    L += [f"Irsc psc 0 {ib:.6e}", _p("MPSDac", "psc", "psc", "vdd", ps),
          f"Vcps cps 0 dc {v_b5:.6f} ac 1",
          _p("MPSac", "cps", "psc", "vdd", ps),
          f"Irefe 0 nbe {ib:.6e}", _n("MB0ace", "nbe", "nbe", "0", n),
          f"Vce1 ce1 0 dc {v_e1:.6f} ac 1", _n("ME1ac", "ce1", "nbe", "0", n, 2)]
    # Drain capacitance of a 2-unit nmos sink and of a 2-unit pmos output stack at Z, their
    # gates held still at 10 MHz (10 nF); and the sink's gate current, its Cgd.
    L += [f"Irefc 0 nbc {ib:.6e}", _n("MB0ac", "nbc", "nbc", "0", n), "Cnbc nbc 0 10n",
          "Vgm nbc gmn 0", f"Vcz czn 0 dc {VZ_V} ac 1", _n("MNZac", "czn", "gmn", "0", n, 2),
          "Irpc pbcc 0 {:.6e}".format(ib), _p("MP0Cac", "pbcc", "vbpc", "pb0c", pc),
          _p("MP0ac", "pb0c", "pbcc", "vdd", p), "Irvc vbpc 0 {:.6e}".format(ib),
          _p("MVBPac", "vbpc", "vbpc", "vdd", pb), "Cpbcc pbcc vdd 10n", "Cvbpc vbpc vdd 10n",
          f"Vczp czp 0 dc {VZ_V} ac 1", _p("MPZCac", "czp", "vbpc", "pmc", pc, 2),
          _p("MPZac", "pmc", "pbcc", "vdd", p, 2)]
    # Gate capacitance of a 1-unit nmos in saturation (drain at Z), gate driven at AC.
    L += [f"Irefg 0 nbg {ib:.6e}", _n("MB0acg", "nbg", "nbg", "0", n), "Cnbg nbg 0 10n",
          "Vgg gg nbg dc 0 ac 1", f"Vdg dg 0 {VZ_V}", _n("MGG", "dg", "gg", "0", n)]
    # The 1-unit diode at IB (1 + d): its transconductance.
    L += [f"Irefb 0 nbb {ib * (1 + d):.6e}", _n("MB0b", "nbb", "nbb", "0", n)]
    w = f"(2*pi*{F_CAP_HZ:g})"
    # 1e12 ohm from every node to ground: 1 pS against the uS the tables read; without it
    # the operating point of this many current-driven replicas fails at some corners.
    L += [".options rshunt=1e12", ".control", "op",
          "let vbe1 = v(q1ab) - v(q1ae)", "print vbe1",
          f"let beta1_dc = {ib:.6e} / -i(vq1ab) - 1", "print beta1_dc",
          "let i_x = i(vxas)", "print i_x",
          "let g_x = (i(vxbs) - i(vxas)) / %g" % V_STEP, "print g_x",
          "let beta4_dc = i(vxas) / -i(vq4ab) - 1", "print beta4_dc",
          "let i_e1 = i(ve1as)", "print i_e1",
          "let g_e1 = (i(ve1bs) - i(ve1as)) / %g" % V_STEP, "print g_e1",
          "let i_ps = i(vpsa)", "print i_ps",
          "let g_ps = (i(vpsa) - i(vpsb)) / %g" % V_STEP, "print g_ps",
          "let vb5 = v(psad)", "print vb5",
          f"let k_nmos = (i(vnoa) - i(vnob)) / {2 * ib * d:.6e}", "print k_nmos",
          "let g_no = (i(vnoa) - i(vnoc)) / %g" % V_STEP, "print g_no",
          "let g_pz = (i(vpza) - i(vpzb)) / %g" % V_STEP, "print g_pz",
          f"let gm_n1 = {ib * d:.6e} / (v(nbb) - v(nb))", "print gm_n1",
          f"let gm_d2 = {2 * ib * d:.6e} / (v(ndb) - v(nda))", "print gm_d2",
          "ac lin 1 1k 1k",
          "let re1 = real(v(q1xe))", "print re1",
          "let beta1 = 1 / real(i(vq1xb)) - 1", "print beta1",
          "let re4 = real(v(q4ae))", "print re4",
          "let beta4 = 1 / real(i(vq4ab)) - 1", "print beta4",
          f"ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}",
          f"let cmu1_ff = imag(-i(vycf)) / {w} * 1e15", "print cmu1_ff",
          f"let cpi1_ff = imag(-i(vycg)) / {w} * 1e15 - cmu1_ff", "print cpi1_ff",
          "let a_c1_re = real(v(s1))", "print a_c1_re",
          "let a_c1_im = imag(v(s1))", "print a_c1_im",
          f"let cg_c1_ff = imag(-i(vg1)) / {w} * 1e15", "print cg_c1_ff",
          f"let cg_c4_ff = imag(-i(vq4bgac)) / {w} * 1e15", "print cg_c4_ff",
          f"let cd_ps_ff = imag(-i(vcps)) / {w} * 1e15", "print cd_ps_ff",
          f"let cd_e1_ff = imag(-i(vce1)) / {w} * 1e15", "print cd_e1_ff",
          f"let cd_nz_ff = imag(-i(vcz)) / {w} * 1e15", "print cd_nz_ff",
          f"let cd_pz_ff = imag(-i(vczp)) / {w} * 1e15", "print cd_pz_ff",
          f"let cgd_n2_ff = -imag(i(vgm)) / {w} * 1e15", "print cgd_n2_ff",
          f"let cgg_n1_ff = imag(-i(vgg)) / {w} * 1e15", "print cgg_n1_ff",
          ".endc", ".end"]
    return "\n".join(f"{x} pre_layout={pre_layout}" if "sg13_hv_" in x else x for x in L)


def tables(corners: list[Corner], ib_list: list[float], vy_v: float, sizes: dict,
           root: Path, pre_layout: int = 1) -> dict:
    """Device tables for every corner and bias: {corner: {ib_ua: figures}}."""
    first = run_many({f"{c.name}_ib{ib:g}": vbe_deck(c, ib * 1e-6, vy_v)
                      for c in corners for ib in ib_list}, Path(root) / "vbe")
    jobs = {}
    for c in corners:
        for ib in ib_list:
            key = f"{c.name}_ib{ib:g}"
            if "vbe1" not in first[key]:
                raise RuntimeError(f"device table {key}: pass 1 printed no vbe1")
            jobs[key] = deck(c, ib * 1e-6, vy_v, sizes, first[key]["vbe1"], pre_layout)
    res = run_many(jobs, Path(root) / f"pre_layout{pre_layout}")
    out: dict = {}
    for c in corners:
        out[c.name] = {}
        for ib in ib_list:
            r = res[f"{c.name}_ib{ib:g}"]
            missing = [k for k in NEEDS if k not in r]
            if missing:
                raise RuntimeError(f"device table {c.name} IB={ib} uA: no {missing}")
            out[c.name][ib] = {k: r[k] for k in NEEDS}
    return out
