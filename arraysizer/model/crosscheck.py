"""Cross-check of the amplifier's closed forms against a second simulation (make check-tool).

A controlled-source macromodel of the EXCCII (the EXCCII thesis, section 2.1, with the
tracking errors of section 3.4.1 and the parasitics of section 3.4.2) is simulated in
ngspice; three of them make the basic circuit (section 3.3) or the improved-CMRR circuit
(section 4.1). The differential and common-mode gains and the CMRR that ngspice gives are
compared with arraysizer.model.amplifier. This is a check of the equations, never a
signed-off block.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from ..kit.runner import run_many
from . import amplifier
from .ports import Conveyor

REL_TOL = 1e-5

MACROMODEL = """\
* EXCCII macromodel: Vx1 = beta Vy + Rx Ix1; Iz1+ = alpha_p Ix1, Iz1- = -alpha_n Ix1
* (currents into the terminals); Ry || Cy at Y, Rz || Cz at each Z.
.subckt exccii_mm Y X1 Z1P Z1N beta=1 alpha_p=1 alpha_n=1 rx=1e-6 ry=1e15 cy=0 rz=1e15 cz=0
RY Y 0 {ry}
CY Y 0 {cy}
EX xi 0 Y 0 {beta}
VIX xi xs 0
RX xs X1 {rx}
* i(VIX) flows out of X1's source side: the current into X1 is -i(VIX).
FZP Z1P 0 VIX {-alpha_p}
FZN Z1N 0 VIX {alpha_n}
RZP Z1P 0 {rz}
CZP Z1P 0 {cz}
RZN Z1N 0 {rz}
CZN Z1N 0 {cz}
.ends
"""

BIG = 1e15  # stands for an open Ry or Rz in the deck


def _inst(name: str, nodes: str, c: Conveyor) -> str:
    ry = BIG if math.isinf(c.ry_ohm) else c.ry_ohm
    rz = BIG if math.isinf(c.rz_ohm) else c.rz_ohm
    rx = c.rx_ohm if c.rx_ohm > 0 else 1e-6
    return (f"X{name} {nodes} exccii_mm beta={c.beta!r} alpha_p={c.alpha_p!r} "
            f"alpha_n={c.alpha_n!r} rx={rx!r} ry={ry!r} cy={c.cy_f!r} rz={rz!r} cz={c.cz_f!r}")


def deck(circuit: str, c1: Conveyor, c2: Conveyor, c3: Conveyor, r: dict, f_hz: float,
         i1: float, i2: float) -> str:
    """One AC run: Iin1 = i1, Iin2 = i2 into Y1, Y2; prints the output current's parts."""
    lines = [f"* cross-check: {circuit} circuit of three EXCCII macromodels", MACROMODEL,
             f"IIN1 0 Y1 dc 0 ac {i1!r}", f"R1 Y1 0 {r['r1']!r}",
             f"IIN2 0 Y2 dc 0 ac {i2!r}", f"R3 Y2 0 {r['r3']!r}",
             _inst("C1", "Y1 X11 0 Y3", c1), _inst("C2", "Y2 X21 Y3 0", c2)]
    if circuit == "basic":
        lines += [f"R2 X11 0 {r['r2']!r}", f"R4 X21 0 {r['r4']!r}"]
    else:
        lines += [f"RC X11 X21 {r['rc']!r}"]
    lines += [f"R5 Y3 0 {r['r5']!r}", _inst("C3", "Y3 X31 ZOUT 0", c3), f"R6 X31 0 {r['r6']!r}",
              "* The load holds Z3+ at its bias: i(VOUT) is the current Z3+ drives into it.",
              "VOUT ZOUT 0 0",
              ".control", "set numdgt=15", f"ac lin 1 {f_hz!r} {f_hz!r}",
              "let iout_re = real(i(vout))", "let iout_im = imag(i(vout))",
              "print iout_re", "print iout_im", ".endc", ".end"]
    return "\n".join(lines)


def cases() -> list:
    """Parameter sets: ideal, unequal alpha in both orders, unequal beta in both orders,
    with and without parasitics, both circuits."""
    thesis = dict(r1=10e3, r2=1e3, r3=10e3, r4=1e3, r5=10e3, r6=1e3)
    improved = dict(r1=10e3, r3=10e3, rc=1e3, r5=10e3, r6=1e3)
    par = dict(ry_ohm=2e6, cy_f=50e-15, rz_ohm=5e6, cz_f=80e-15)
    ideal = Conveyor()
    a = Conveyor(rx_ohm=52, beta=0.995, alpha_n=0.99, alpha_p=0.98, **par)
    b = Conveyor(rx_ohm=55, beta=0.993, alpha_n=0.98, alpha_p=0.99, **par)
    return [
        ("basic_ideal", "basic", ideal, ideal, ideal, thesis, 1e3),
        ("basic_alpha_n1_gt_p2", "basic", a, a, a, thesis, 1e3),
        ("basic_alpha_n1_lt_p2", "basic", b, b, b, thesis, 1e3),
        ("basic_parasitic_1mhz", "basic", a, b, a, thesis, 1e6),
        ("improved_beta1_gt_beta2", "improved", a, b, a, improved, 1e3),
        ("improved_beta1_lt_beta2", "improved", b, a, b, improved, 1e3),
        ("improved_parasitic_1mhz", "improved", a, b, b, improved, 1e6),
    ]


def _rel(x: complex, ref: complex) -> float:
    return abs(x - ref) / abs(ref)


def run(root: Path) -> tuple[float, list]:
    """Simulates every case; returns the worst relative error and a line per figure."""
    jobs, closed = {}, {}
    for name, circuit, c1, c2, c3, r, f in cases():
        jobs[f"{name}_dm"] = deck(circuit, c1, c2, c3, r, f, 0.5, -0.5)
        jobs[f"{name}_cm"] = deck(circuit, c1, c2, c3, r, f, 1.0, 1.0)
        closed[name] = getattr(amplifier, circuit)(c1, c2, c3, r, f)
    res = run_many(jobs, root)
    worst, lines = 0.0, []
    for name, resp in closed.items():
        sim = {}
        for mode in ("dm", "cm"):
            r = res[f"{name}_{mode}"]
            if "iout_re" not in r or "iout_im" not in r:
                raise RuntimeError(f"{name}_{mode}: ngspice printed no output current")
            sim[mode] = complex(r["iout_re"], r["iout_im"])
        err_ad = _rel(sim["dm"], resp.ad)
        lines.append(f"{name}: ad_db = {amplifier.db(sim['dm']):.6f} (closed form "
                     f"{resp.ad_db:.6f}), relative error {err_ad:.2e}")
        worst = max(worst, err_ad)
        if name == "basic_ideal":
            lines.append(f"{name}: the thesis's Table 3 gives 39.119 dB for this resistor set "
                         "with its conveyors' Rx; printed for comparison only")
        if resp.acm == 0:
            # Matched inputs: Acm is 0, so ngspice's must be nil against Ad, and eq. 22
            # must give an infinite CMRR.
            ratio = abs(sim["cm"]) / abs(sim["dm"])
            lines.append(f"{name}: |acm / ad| = {ratio:.2e} (closed form 0); "
                         f"eq. 22 gives {abs(resp.cmrr):.6g}")
            worst = max(worst, ratio, 0.0 if math.isinf(abs(resp.cmrr)) else math.inf)
            continue
        err_cm = _rel(sim["cm"], resp.acm)
        if sim["cm"] == 0:
            lines.append(f"{name}: ngspice gives acm = 0 where the closed form does not")
            worst = math.inf
            continue
        cmrr_sim = sim["dm"] / sim["cm"]
        err_cmrr = _rel(cmrr_sim, resp.cmrr) if not math.isinf(abs(resp.cmrr)) else math.inf
        lines.append(f"{name}: cmrr_db = {amplifier.db(cmrr_sim):.6f} (closed form eq. 22 "
                     f"{resp.cmrr_db:.6f}), relative error {err_cmrr:.2e}; acm {err_cm:.2e}")
        worst = max(worst, err_cm, err_cmrr)
    return worst, lines


def main() -> int:
    worst, lines = run(Path("build") / "crosscheck")
    for line in lines:
        print(line)
    print(f"worst relative error = {worst:.3e} (limit {REL_TOL:g})")
    if worst > REL_TOL:
        print("cross-check failed: the closed forms and the macromodel disagree")
        return 1
    print("cross-check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
