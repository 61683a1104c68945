from __future__ import annotations

import math
from pathlib import Path

from ..kit import tables
from ..kit.density import DENSITY_LENGTHS_UM, DENSITY_UA_PER_UM, density_tables, lookup
from ..kit.runner import Corner, run_many
from ..model.conveyor import vt_v
from ..netlist import Device
from .topology import FOLD_CASCODE_UNITS

FINGER_W_UM = 10.0          # MOS finger width
# Cascode fingers by kind: the nmos ones and MC1 are wide, and fewer fingers keep the
# extracted netlist small; a pmos cascode of two 0.5 um fingers leaves its gate no strap column.
CASCODE_FINGER_W_UM = {"n": 20.0, "p": 10.0}
WIDTH_STEP_UM = 0.05        # bias-diode widths; the PCells want fingers in whole 10 nm
CASCODE_L_UM = 0.5          # every cascode, MC1 and the folded cascode: the shortest table length
BIAS_L_UM = 2.0             # the cascode-bias diodes: long, so their single finger is wide
VDS_MARGIN_MIN_V = 0.05     # the margin check's limits (architecture section 3.1)
VBC_MAX_V = 0.2             # onset of quasi-saturation in npn13G2
GUARD_V = 0.010             # sizing aims this far inside each margin
VBC_GUARD_V = 0.03
# Output-resistance budgets: the share of beta or alpha that one conductance may take.
BETA_LOSS_E1 = 0.01         # E1's sink: 2 VT / VA, its Vds near 0.45 V
BETA_LOSS_STACK = 0.002     # the stack source at B4: 3 VT / VA
ALPHA_LOSS_FOLD = 0.003     # the fold source at C4: about 4.8 VT / VA
# Candidates of the replica sweeps.
CASCODE_FINGERS = (2, 3, 4, 6, 8, 10, 12, 16, 24)
MAIN_FINGERS = tuple(range(2, 17))     # one finger leaves the gate no strap column at L = 1 um
BIAS_W_OVER_L_RANGE = (0.25, 16.0)     # the bias diodes' W/L, bisected
BISECTION_STEPS = 8
Q1_CASCODE_FINGERS = tuple(range(2, 51, 2))


class SizingError(ValueError):
    """No size meets the budgets or margins at every corner."""


def _mos(model: str, fingers: int, l_um: float, units: int = 1, w_um: float | None = None,
         name: str = "M", finger_w_um: float = FINGER_W_UM) -> Device:
    w = w_um if w_um is not None else fingers * finger_w_um
    return Device(name, model, {"d": "d", "g": "g", "s": "s", "b": "b"}, w_um=w * units,
                  l_um=l_um, ng=fingers * units)


def snap_w_um(w_um: float) -> float:
    """A single-finger width on the kit's PCell grid: whole 50 nm."""
    return max(0.3, round(w_um / WIDTH_STEP_UM) * WIDTH_STEP_UM)


def size_entry(fingers: int, l_um: float, w_um: float | None = None,
               finger_w_um: float = FINGER_W_UM) -> dict:
    return {"w_um": round(w_um if w_um is not None else fingers * finger_w_um, 3),
            "l_um": l_um, "ng": fingers}


# LENGTHS AND MAIN WIDTHS FROM THE DENSITY TABLES

def density_for_vdsat(rows: list, vdsat_v: float) -> float:
    """The largest current density (uA/um) whose Vdsat stays at or under vdsat_v."""
    best = None
    for density, _, vdss, _ in rows:
        if vdss <= vdsat_v:
            best = density
    if best is None:
        raise SizingError(f"no density of the table has a Vdsat under {vdsat_v * 1e3:.0f} mV")
    return best


def main_nmos(dens: dict, corners: list[Corner], ib_max_ua: float, vy_v: float) -> dict:
    """Length from E1's sink conductance (beta), width from E1's headroom at IB max: E1 =
    Y - Vbe1 leaves Vdsat of the 2-unit sink at most E1 - 50 mV - the guard (gm/ID lookup)."""
    notes = []
    for l_um in DENSITY_LENGTHS_UM:
        density = math.inf
        for c in corners:
            e1 = vy_v - dens[c.name]["vbe"][ib_max_ua]
            density = min(density, density_for_vdsat(dens[c.name]["n"][l_um],
                                                     e1 - VDS_MARGIN_MIN_V - GUARD_V))
        fingers = math.ceil(ib_max_ua / density / FINGER_W_UM - 1e-9)
        density = ib_max_ua / (fingers * FINGER_W_UM)
        va = min(lookup(dens[c.name]["n"][l_um], density, 3) for c in corners)
        loss = max(2 * vt_v(c.temp) / va for c in corners)
        notes.append(f"L = {l_um:g} um: {fingers} fingers, beta loss {loss * 100:.2f} %")
        if loss <= BETA_LOSS_E1:
            return {"size": size_entry(fingers, l_um), "beta_loss_e1": loss}
    raise SizingError("no nmos length keeps E1's sink within the beta budget: " + "; ".join(notes))


def pmos_length(dens: dict, corners: list[Corner], ib_max_ua: float, budget: float,
                vt_multiple: float, fingers_guess: int) -> float:
    """The shortest pmos length whose Early voltage keeps vt_multiple VT / VA within budget.
    Each length is read at one W/L, that of fingers_guess fingers of the shortest length a
    unit of IB max, so that every length runs at the same overdrive."""
    for l_um in DENSITY_LENGTHS_UM:
        density = ib_max_ua / (fingers_guess * FINGER_W_UM * l_um / DENSITY_LENGTHS_UM[0])
        density = min(max(density, DENSITY_UA_PER_UM[0]), DENSITY_UA_PER_UM[-1])
        va = min(lookup(dens[c.name]["p"][l_um], density, 3) for c in corners)
        if max(vt_multiple * vt_v(c.temp) for c in corners) / va <= budget:
            return l_um
    raise SizingError(f"no pmos length reaches the output resistance that a {budget * 100:g} % "
                      f"budget needs")


# REPLICA SWEEPS

def _window_deck(kind: str, corner: Corner, ib_a: float, main: dict, pairs,
                 bias_l: float) -> tables.Deck:
    """Wide-swing reference inputs (kind 'n': IB into a cascode over a main whose gate is on
    the cascode's drain, the cascode's gate on a bias diode at IB; 'p' the same in pmos), one
    for each (cascode fingers, bias-diode width) pair."""
    d = tables.Deck(f"* arraysizer {kind} cascode window", corner)
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    rail = "0" if kind == "n" else "vdd"
    for i, (cf, w) in enumerate(pairs):
        if kind == "n":
            d.add(f"Ia{i} 0 a{i} {ib_a:.6e}", f"Ib{i} 0 b{i} {ib_a:.6e}")
        else:
            d.add(f"Ia{i} a{i} 0 {ib_a:.6e}", f"Ib{i} b{i} 0 {ib_a:.6e}")
        d.put(_mos(model, 1, bias_l, w_um=w), f"bias{i}", d=f"b{i}", g=f"b{i}", s=rail)
        d.put(_mos(model, cf, CASCODE_L_UM, finger_w_um=CASCODE_FINGER_W_UM[kind]), f"casc{i}",
              d=f"a{i}", g=f"b{i}", s=f"m{i}")
        d.put(_mos(model, main["ng"], main["l_um"], w_um=main["w_um"]), f"main{i}",
              d=f"m{i}", g=f"a{i}", s=rail)
        d.mos_figures(f"casc{i}")
        d.mos_figures(f"main{i}")
    return d


def _fold_deck(corner: Corner, ib_a: float, vy_v: float, vbe_v: float, main_fingers, main_l,
               cascodes) -> tables.Deck:
    """The fold source (4 units, gate on a 1-unit diode at IB) into Q4's collector node, less
    Q4's 2 IB, through the folded cascode (gate at X = Y) to a 1 V drain."""
    d = tables.Deck("* arraysizer fold headroom", corner)
    model = "sg13_hv_pmos"
    d.add(f"Vx x 0 {vy_v}", "Vd4 d4 0 1.0")
    for i, pf in enumerate(main_fingers):
        for j, cf in enumerate(cascodes):
            t = f"{i}_{j}"
            d.add(f"Ig{t} g{t} 0 {ib_a:.6e}", f"Iq{t} c{t} 0 {2 * ib_a:.6e}")
            d.put(_mos(model, pf, main_l), f"dio{t}", d=f"g{t}", g=f"g{t}", s="vdd")
            d.put(_mos(model, pf, main_l, 4), f"pf{t}", d=f"c{t}", g=f"g{t}", s="vdd")
            d.put(_mos(model, cf, CASCODE_L_UM, FOLD_CASCODE_UNITS,
                       finger_w_um=CASCODE_FINGER_W_UM["p"]), f"fc{t}",
                  d="d4", g="x", s=f"c{t}")
            d.mos_figures(f"pf{t}")
            d.let(f"c4_{t}", f"v(c{t})")
    return d


def _q1_cascode_deck(corner: Corner, ib_a: float, vy_v: float, vbe_v: float) -> tables.Deck:
    """MC1 as a follower, gate at B4 = Y + Vbe, its source on Q1's collector."""
    d = tables.Deck("* arraysizer Q1 cascode", corner)
    q1 = Device("Q1", "npn13G2", {"c": "c", "b": "b", "e": "e", "bn": "bn"})
    d.add(f"Vb4 b4 0 {vy_v + vbe_v:.6f}", f"Vy y 0 {vy_v}")
    for i, f in enumerate(Q1_CASCODE_FINGERS):
        d.add(f"Ie{i} e{i} 0 {ib_a:.6e}")
        d.put(_mos("sg13_hv_nmos", f, CASCODE_L_UM, finger_w_um=CASCODE_FINGER_W_UM["n"]), f"mc{i}",
              d="vdd", g="b4", s=f"c{i}")
        d.put(q1, f"q{i}", c=f"c{i}", b="y", e=f"e{i}")
        d.let(f"vbc_{i}", f"v(y) - v(c{i})")
    return d


def _run(decks: dict, root: Path, what: str) -> dict:
    res = run_many({k: d.text() for k, d in decks.items()}, root)
    for k, d in decks.items():
        names = [n.split()[1] for n in d.control if n.startswith("let ")]
        tables._need(res[k], names, f"{what} {k}")
    return res


def window(kind: str, corners, ib_points, main: dict, bias_l: float, root: Path,
           extra_ok=None) -> dict:
    """The narrowest cascode (fingers a unit) and its bias-diode width that keep both the
    main device and the cascode of a wide-swing input 50 mV + guard out of triode at every
    corner and at both ends of the IB range.

    A wider bias diode lowers the cascode's gate: the main loses Vds and the cascode gains
    it. For each cascode the diode's W/L is bisected to where the two worst margins meet.
    """
    cascodes = [cf for cf in CASCODE_FINGERS if extra_ok is None or extra_ok(cf)]
    lo = [BIAS_W_OVER_L_RANGE[0]] * len(cascodes)
    hi = [BIAS_W_OVER_L_RANGE[1]] * len(cascodes)
    slack = [None] * len(cascodes)
    for step in range(BISECTION_STEPS):
        ratio = [math.sqrt(a * b) for a, b in zip(lo, hi)]
        pairs = [(cf, snap_w_um(r * bias_l)) for cf, r in zip(cascodes, ratio)]
        decks = {f"{c.name}_ib{ib:g}": _window_deck(kind, c, ib * 1e-6, main, pairs, bias_l)
                 for c in corners for ib in ib_points}
        res = _run(decks, root / f"window_{kind}" / f"step{step}", f"{kind} window")
        for i in range(len(cascodes)):
            main_m = min(r[f"vds_main{i}"] - r[f"vdss_main{i}"] for r in res.values())
            casc_m = min(r[f"vds_casc{i}"] - r[f"vdss_casc{i}"] for r in res.values())
            slack[i] = (min(main_m, casc_m), pairs[i][1])
            if main_m < casc_m:
                hi[i] = ratio[i]
            else:
                lo[i] = ratio[i]
    target = VDS_MARGIN_MIN_V + GUARD_V
    for i, cf in enumerate(cascodes):
        if slack[i][0] >= target:
            return {"cascode": size_entry(cf, CASCODE_L_UM, finger_w_um=CASCODE_FINGER_W_UM[kind]),
                    "bias": size_entry(1, bias_l, slack[i][1]), "slack_v": slack[i][0]}
    raise SizingError(f"no {kind} cascode and bias diode keep the wide-swing inputs "
                      f"{target * 1e3:.0f} mV out of triode from {min(ib_points):g} to "
                      f"{max(ib_points):g} uA at every corner")


def fold(corners, ib_max_ua: float, vy_v: float, dens: dict, l_p: float, root: Path) -> dict:
    """Fingers a unit of the pmos mains and the worst fold-source margin for each pmos
    cascode width: the fold source's drain sits at C4 = X + Vsg of the folded cascode."""
    decks = {c.name: _fold_deck(c, ib_max_ua * 1e-6, vy_v, dens[c.name]["vbe"][ib_max_ua],
                                MAIN_FINGERS, l_p, CASCODE_FINGERS) for c in corners}
    res = _run(decks, root / "fold", "fold headroom")
    out = {}
    target = VDS_MARGIN_MIN_V + GUARD_V
    for j, cf in enumerate(CASCODE_FINGERS):
        for i, pf in enumerate(MAIN_FINGERS):
            t = f"{i}_{j}"
            worst = min(r[f"vds_pf{t}"] - r[f"vdss_pf{t}"] for r in res.values())
            if worst >= target:
                out[cf] = {"fingers": pf, "margin_v": worst}
                break
    if not out:
        raise SizingError("no pmos main keeps the fold source out of triode at IB max")
    return out


def q1_cascode(corners, ib_points, vy_v: float, dens: dict, root: Path) -> dict:
    """The narrowest MC1 whose Vgs, less Q1's Vbe, keeps Q1's VBC under the limit less its
    guard at every corner and at both ends of the IB range."""
    decks = {f"{c.name}_ib{ib:g}": _q1_cascode_deck(c, ib * 1e-6, vy_v, dens[c.name]["vbe"][ib])
             for c in corners for ib in ib_points}
    res = _run(decks, root / "q1_cascode", "Q1 cascode")
    for i, f in enumerate(Q1_CASCODE_FINGERS):
        worst = max(r[f"vbc_{i}"] for r in res.values())
        if worst <= VBC_MAX_V - VBC_GUARD_V:
            return {"size": size_entry(f, CASCODE_L_UM, finger_w_um=CASCODE_FINGER_W_UM["n"]),
                    "vbc_v": worst}
    raise SizingError(f"no Q1 cascode up to {Q1_CASCODE_FINGERS[-1]} fingers keeps Q1's VBC "
                      f"under {VBC_MAX_V - VBC_GUARD_V:.2f} V")


def solve(corners: list[Corner], ib_min_ua: float, ib_max_ua: float, vy_v: float,
          root: Path) -> tuple[dict, dict]:
    """Every size of the conveyor (topology.build's table) and the figures behind each."""
    root = Path(root)
    ib_points = [ib_min_ua, ib_max_ua]
    dens = density_tables(corners, ib_points, vy_v, root / "density")
    n = main_nmos(dens, corners, ib_max_ua, vy_v)
    nmos = n["size"]
    nwin = window("n", corners, ib_points, nmos, BIAS_L_UM, root)

    l_p = pmos_length(dens, corners, ib_max_ua, ALPHA_LOSS_FOLD, 4.8, 4)
    folds = fold(corners, ib_max_ua, vy_v, dens, l_p, root)
    # The pmos mains take the fewest fingers that any cascode width allows; the cascode is
    # then the narrowest that gives that and opens the pmos window.
    p_fingers = min(v["fingers"] for v in folds.values())
    pmos = size_entry(p_fingers, l_p)
    pwin = window("p", corners, ib_points, pmos, BIAS_L_UM, root,
                  extra_ok=lambda cf: cf in folds and folds[cf]["fingers"] <= p_fingers)

    l_ps = pmos_length(dens, corners, ib_max_ua, BETA_LOSS_STACK, 3.0, p_fingers)
    ps_fingers = max(1, round(p_fingers * l_ps / l_p))
    mc1 = q1_cascode(corners, ib_points, vy_v, dens, root)
    sizes = {"nmos": nmos, "nmos_cascode": nwin["cascode"], "nmos_bias": nwin["bias"],
             "pmos": pmos, "pmos_cascode": pwin["cascode"], "pmos_bias": pwin["bias"],
             "pmos_stack": size_entry(ps_fingers, l_ps), "q1_cascode": mc1["size"]}
    basis = {"beta_loss_e1": n["beta_loss_e1"], "nmos_window_slack_v": nwin["slack_v"],
             "pmos_window_slack_v": pwin["slack_v"],
             "fold_margin_v": folds[pwin["cascode"]["ng"]]["margin_v"], "q1_vbc_v": mc1["vbc_v"],
             "pmos_l_um": l_p, "stack_l_um": l_ps}
    return sizes, basis
