"""Device tables: single-device ngspice operating points, one run a corner.

Each figure is read off the kit's own models (npn13G2, sg13_hv_nmos, sg13_hv_pmos) at
the bias the conveyor gives the device. Small-signal terms come from two operating
points 1 % apart in current (or 50 mV apart in voltage), so they hold whatever the
model's internal node names are.
"""
from __future__ import annotations

from pathlib import Path

from .runner import Corner, corner_lines, run_many

REL_STEP = 0.01     # current step for the small-signal terms
V_STEP = 0.05       # drain-voltage step for the output conductances, V


def deck(corner: Corner, ib_a: float, vy_v: float, sizes: dict, vdd_v: float | None = None) -> str:
    """One deck: every device of the conveyor's small-signal model, each on its own nodes.

    Node voltages that depend on Vbe come from the HBTs of the same deck (B-sources).
    """
    vdd = corner.vdd if vdd_v is None else vdd_v
    n, ps = sizes["nmos"], sizes["pmos_stack"]
    lines = ["* arraysizer device table"] + corner_lines(corner)
    lines.append(f".param ib={ib_a:.6e} vy={vy_v} vdd={vdd}")
    # HBTs: emitter current forced, base and collector at Y (VBC = 0).
    for tag, nx, mult in (("q1", 1, 1), ("q4", 2, 2)):
        for k, f in (("a", 1.0), ("b", 1.0 + REL_STEP)):
            lines += [f"V{tag}{k}b {tag}{k}b 0 {{vy}}",
                      f"V{tag}{k}c {tag}{k}c 0 {{vy}}",
                      f"X{tag}{k} {tag}{k}c {tag}{k}b {tag}{k}e 0 npn13G2 Nx={nx}",
                      f"I{tag}{k} {tag}{k}e 0 {{{mult}*ib*{f}}}"]
    # nmos sinks (ME1 and MX are 2 units, mirrored from the 1-unit diode at IB).
    lines += ["Iref 0 nb {ib}",
              f"XMB0 nb nb 0 0 sg13_hv_nmos w={n['w_um']:g}u l={n['l_um']:g}u ng={n['ng']} m=1"]
    for tag, vds in (("e1", "v(q1ae)"), ("x", "vy")):
        for k, dv in (("a", 0.0), ("b", V_STEP)):
            lines += [f"B{tag}{k} {tag}{k}d 0 V={vds}+{dv}",
                      f"XM{tag}{k} {tag}{k}d nb 0 0 sg13_hv_nmos w={2 * n['w_um']:g}u "
                      f"l={n['l_um']:g}u ng={2 * n['ng']} m=1"]
    # pmos stack source, mirrored from its own diode at IB; drain at B5 = E1 + 3 Vbe.
    lines += ["Irs ps 0 {ib}",
              f"XMPSD ps ps vdd vdd sg13_hv_pmos w={ps['w_um']:g}u l={ps['l_um']:g}u ng={ps['ng']} m=1",
              "Vdd vdd 0 {vdd}"]
    for k, dv in (("a", 0.0), ("b", V_STEP)):
        lines += [f"Bps{k} ps{k}d 0 V=v(q1ae)+3*(v(q1ab)-v(q1ae))+{dv}",
                  f"XMPS{k} ps{k}d ps vdd vdd sg13_hv_pmos w={ps['w_um']:g}u l={ps['l_um']:g}u "
                  f"ng={ps['ng']} m=1"]
    lines += [".control", "op",
              "let vbe1 = v(q1ab) - v(q1ae)", "print vbe1",
              "let re1 = (v(q1bb)-v(q1be)-v(q1ab)+v(q1ae)) / %.6e" % (ib_a * REL_STEP),
              "let vbe4 = v(q4ab) - v(q4ae)", "print vbe4",
              "let re4 = (v(q4bb)-v(q4be)-v(q4ab)+v(q4ae)) / %.6e" % (2 * ib_a * REL_STEP),
              "let ib4 = -i(vq4ab)", "print ib4",
              "let i_e1 = -i(be1a)", "print i_e1",
              "let g_e1 = (-i(be1b) + i(be1a)) / %g" % V_STEP, "print g_e1",
              "let i_x = -i(bxa)", "print i_x",
              "let g_x = (-i(bxb) + i(bxa)) / %g" % V_STEP, "print g_x",
              "let i_ps = i(bpsa)", "print i_ps",
              "let g_ps = (i(bpsa) - i(bpsb)) / %g" % V_STEP, "print g_ps",
              "let vb5 = v(psad)", "print vb5",
              "print re1", "print re4",
              ".endc", ".end"]
    return "\n".join(lines)


def tables(corners: list[Corner], ib_list: list[float], vy_v: float, sizes: dict,
           root: Path) -> dict:
    """Device tables for every corner and bias: {corner: {ib_ua: figures}}."""
    jobs = {}
    for c in corners:
        for ib in ib_list:
            jobs[f"{c.name}_ib{ib:g}"] = deck(c, ib * 1e-6, vy_v, sizes)
    res = run_many(jobs, root)
    out: dict = {}
    for c in corners:
        out[c.name] = {}
        for ib in ib_list:
            r = res[f"{c.name}_ib{ib:g}"]
            need = ("vbe1", "re1", "vbe4", "re4", "ib4", "i_e1", "g_e1", "i_x", "g_x", "i_ps",
                    "g_ps", "vb5")
            missing = [k for k in need if k not in r]
            if missing:
                raise RuntimeError(f"device table {c.name} IB={ib} uA: no {missing}")
            out[c.name][ib] = {k: r[k] for k in need}
    return out
