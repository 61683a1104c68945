from __future__ import annotations

import math
from pathlib import Path

from .runner import Corner, corner_lines, run_many
from .tables import PROBE, V_STEP, TableError, _need

DENSITY_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
DENSITY_UA_PER_UM = tuple(round(0.02 * 10 ** (k / 8), 5) for k in range(28))   # 0.02 to 55
DENSITY_W_UM = 10.0
DENSITY_VDS_V = {"n": 0.45, "p": 0.9}   # near E1's sink, and the pmos sources' drains


def density_deck(corner: Corner, ib_list: list[float], vy_v: float) -> str:
    """Every hv MOS length of DENSITY_LENGTHS_UM at every density, diode-connected (Vgs,
    Vdsat) with a mirror output at DENSITY_VDS_V and 50 mV more (Early voltage); and Vbe of
    an npn13G2 (Nx = 1) at each IB of ib_list."""
    lines = ["* arraysizer density tables"] + corner_lines(corner) + [f"Vdd vdd 0 {corner.vdd}"]
    ctl = []
    for kind, model in (("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")):
        sign = 1 if kind == "n" else -1
        body = "0" if kind == "n" else "vdd"
        for i, l_um in enumerate(DENSITY_LENGTHS_UM):
            for j, density in enumerate(DENSITY_UA_PER_UM):
                t = f"{kind}{i}_{j}"
                i_a = density * DENSITY_W_UM * 1e-6
                size = f"w={DENSITY_W_UM:g}u l={l_um:g}u ng=1 m=1"
                if kind == "n":
                    lines += [f"I{t} 0 g{t} {i_a:.6e}", f"Xd{t} g{t} g{t} 0 0 {model} {size}"]
                    drains = [f"V{t}a d{t}a 0 {DENSITY_VDS_V[kind]}",
                              f"V{t}b d{t}b 0 {DENSITY_VDS_V[kind] + V_STEP}"]
                else:
                    lines += [f"I{t} g{t} 0 {i_a:.6e}", f"Xd{t} g{t} g{t} vdd vdd {model} {size}"]
                    drains = [f"V{t}a d{t}a vdd {-DENSITY_VDS_V[kind]}",
                              f"V{t}b d{t}b vdd {-DENSITY_VDS_V[kind] - V_STEP}"]
                lines += drains + [f"Xo{t}a d{t}a g{t} {'0' if kind == 'n' else 'vdd'} {body} "
                                   f"{model} {size}",
                                   f"Xo{t}b d{t}b g{t} {'0' if kind == 'n' else 'vdd'} {body} "
                                   f"{model} {size}"]
                probe = PROBE[model].format(x=f"xd{t}")
                ctl += [f"let vgs_{t} = {sign} * v(g{t}) + {0 if kind == 'n' else corner.vdd}",
                        f"let vdss_{t} = abs({probe}[vdss])",
                        f"let ida_{t} = abs(i(v{t}a))",
                        f"let gds_{t} = (abs(i(v{t}b)) - abs(i(v{t}a))) / {V_STEP}",
                        f"print vgs_{t} vdss_{t} ida_{t} gds_{t}"]
    for k, ib in enumerate(ib_list):
        lines += [f"Vqb{k} qb{k} 0 {vy_v}", f"Xq{k} qb{k} qb{k} qe{k} 0 npn13G2 Nx=1",
                  f"Iq{k} qe{k} 0 {ib * 1e-6:.6e}"]
        ctl += [f"let vbe_{k} = v(qb{k}) - v(qe{k})", f"print vbe_{k}"]
    return "\n".join(lines + [".options rshunt=1e12", ".control", "op"] + ctl +
                     [".endc", ".end"])


def density_tables(corners: list[Corner], ib_list: list[float], vy_v: float, root: Path) -> dict:
    """{corner: {"n"|"p": {l_um: [(density uA/um, vgs, vdss, va), ...]}, "vbe": {ib: V}}}."""
    res = run_many({c.name: density_deck(c, ib_list, vy_v) for c in corners}, Path(root))
    out = {}
    for c in corners:
        r = res[c.name]
        table = {"n": {}, "p": {}, "vbe": {}}
        for kind in ("n", "p"):
            for i, l_um in enumerate(DENSITY_LENGTHS_UM):
                rows = []
                for j, density in enumerate(DENSITY_UA_PER_UM):
                    t = f"{kind}{i}_{j}"
                    names = [f"vgs_{t}", f"vdss_{t}", f"ida_{t}", f"gds_{t}"]
                    _need(r, names, f"density table {c.name}")
                    gds = r[f"gds_{t}"]
                    va = r[f"ida_{t}"] / gds if gds > 0 else math.inf
                    rows.append((density, r[f"vgs_{t}"], r[f"vdss_{t}"], va))
                table[kind][l_um] = rows
        for k, ib in enumerate(ib_list):
            _need(r, [f"vbe_{k}"], f"density table {c.name}")
            table["vbe"][ib] = r[f"vbe_{k}"]
        out[c.name] = table
    return out


def lookup(rows: list, density: float, column: int) -> float:
    """A column of a density table at density (uA/um), interpolated in log density."""
    if not rows:
        raise TableError("empty density table")
    xs = [math.log(r[0]) for r in rows]
    x = math.log(density)
    if not xs[0] <= x <= xs[-1]:
        raise TableError(f"density {density:.4g} uA/um is outside the table "
                         f"({rows[0][0]:g} to {rows[-1][0]:g})")
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            f = (x - xs[k]) / (xs[k + 1] - xs[k])
            return rows[k][column] + f * (rows[k + 1][column] - rows[k][column])
    return rows[-1][column]
