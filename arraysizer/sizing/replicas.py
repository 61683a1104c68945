from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

from ..kit.runner import Corner, models_dir, run_many, run_seeds
from ..kit.tables import Deck, TableError
from ..model import amplifier, conveyor, mismatch, statistics
from ..netlist import Cell, Instance
from .amplifier import CONVEYORS, RESISTORS, TRIM_DEVICES
from .rppd import body_fraction, resistor, width_um

F_GAIN_HZ = 10e3              # the ac row's gain frequency
IB_PIN_V = 0.8                # a conveyor's IB port, about one Vgs: the bias replica's load
Y3_HOLD_V = 1.2               # Y3, where the base-current mirror ends, sits at VREF
SIGNAL_RESISTORS = ("R1", "R3", "RT", "RC", "R5", "R6")


# BIAS REPLICA

def bias_deck(cell: Cell, corner, probes: dict) -> str:
    """The amplifier without its conveyors and signal resistors: PTAT loop, start-up, VREF
    buffer and the IB outputs into IB_PIN_V; every signal resistor string apart across
    0.1 V. Prints IB, VREF, Vbe of Q_A and the supply current at the corner's vdd."""
    node = lambda n: {"VSS": "0", "VDD": "vdd"}.get(n, n.lower())
    d = Deck("* arraysizer cmia bias replica", corner)
    for x in cell.devices:
        if isinstance(x, Instance) or x.name.split("_")[0] in SIGNAL_RESISTORS + ("RD", "RY") \
                or x.name.startswith(TRIM_DEVICES):
            continue
        d.add(x.instance(f"X{x.name}", {t: node(n) for t, n in x.nets.items()}))
    for k in range(1, len(CONVEYORS) + 1):
        d.add(f"Vib{k} ib{k} 0 {IB_PIN_V}")
    d.add(f"Vy3 y3 0 {Y3_HOLD_V}")
    for name, devices in probes.items():
        a, b = RESISTORS[name]
        for x in devices:
            nets = {t: "0" if (n == "VSS" and t == "bn") or n == b else f"t{name}_{n}".lower()
                    for t, n in x.nets.items()}
            d.add(x.instance(f"Xt{x.name}", nets))
        d.add(f"Vt{name} t{name}_{a}".lower() + " 0 0.1")
    for k in range(1, len(CONVEYORS) + 1):
        d.let(f"ib{k}_ua", f"i(vib{k}) * 1e6")
    d.let("vref_v", "v(vref)")
    d.let("vbe_a_v", "v(ba)")
    d.let("vce_b_v", "v(cb) - v(eb)")
    d.let("idd_ua", "-i(vdd) * 1e6")
    for name in probes:
        d.let(f"r_{name.lower()}_ohm", f"0.1 / (-i(vt{name}))")
    return d.text()


def bias_runs(cell: Cell, corners: list, probes: dict, supply_vdd: float, root: Path) -> dict:
    """{corner: figures} at the corner's vdd, with idd_ua_row at the supply row's vdd."""
    jobs = {}
    for c in corners:
        jobs[c.name] = bias_deck(cell, c, probes)
        jobs[f"{c.name}_row"] = bias_deck(cell, replace(c, vdd=supply_vdd), {})
    out = run_many(jobs, root)
    result = {}
    for c in corners:
        f, row = out[c.name], out[f"{c.name}_row"]
        need = ["ib1_ua", "ib2_ua", "ib3_ua", "vref_v", "vbe_a_v", "idd_ua"] + \
            [f"r_{n.lower()}_ohm" for n in probes]
        missing = [n for n in need if n not in f] + [n for n in ("idd_ua", "ib1_ua") if n not in row]
        if missing:
            raise TableError(f"bias replica at {c.name}: printed no {', '.join(missing)}")
        result[c.name] = dict(f, idd_row_ua=row["idd_ua"], ib_row_ua=row["ib1_ua"])
    return result


def crossings(corners: list, temp: float, vdds) -> list[Corner]:
    """Each process, res and hbt library of the corners, past the typical ones, at temp and
    each of vdds. The ranges allow these though the corners do not list them all: the
    supply is largest with res bcs at 125 C, and E1's headroom least with res wcs at -40 C."""
    pick = lambda what, typical: sorted({getattr(c, what) for c in corners} - {typical})
    return [Corner(name=f"{p}_res{r}_hbt{h}_{v:g}V_{temp:g}C", process=p, res=r,
                   cap=corners[0].cap, hbt=h, vdd=v, temp=temp)
            for p in pick("process", "tt") for r in pick("res", "typ")
            for h in pick("hbt", "typ") for v in vdds]


def row_runs(cell: Cell, corners: list, root: Path) -> dict:
    """{corner: figures} of the bias replica alone, at each corner as given."""
    out = run_many({c.name: bias_deck(cell, c, {}) for c in corners}, root)
    for c in corners:
        missing = [n for n in ("ib1_ua", "idd_ua", "vref_v", "vbe_a_v") if n not in out[c.name]]
        if missing:
            raise TableError(f"bias replica at {c.name}: printed no {', '.join(missing)}")
    return out


# CONVEYOR CURRENT GAIN AT 10 MHZ

F_POLE_HZ = 10e6
X_LOAD_OHM = 2e3              # X to VREF, about RC / 2 + Rx


def alpha_deck(cell: Cell, corner, ib_ua: float, vref_v: float) -> str:
    """The conveyor at the amplifier's IB with Y and Z at VREF and X loaded to VREF: the
    phase of Iz / Ix at 10 MHz gives the pole of its current gain."""
    d = Deck("* arraysizer conveyor current gain", corner)
    d.add(f"Iib vdd ib {ib_ua:.4f}u", f"Vy y 0 {vref_v:.5f}", f"Rx x1 xr {X_LOAD_OHM:g}",
          f"Vx xr 0 dc {vref_v:.5f} ac 1", f"Vz z 0 {vref_v:.5f}",
          f"X1 y x1 z ib vdd 0 {cell.name}", cell.subckt())
    d.control.append(f"ac lin 1 {F_POLE_HZ:g} {F_POLE_HZ:g}")
    d.let("a_phase", "cph(i(vz) / i(vx)) * 180 / pi")
    return d.text()


def alpha_poles(cells: dict, corners: list, bias: dict, root: Path) -> dict:
    """{corner: {cell: pole in Hz}} from the excess phase of Iz / Ix at 10 MHz, whose sign
    at low frequency is the output's (0 for Z+, 180 degrees for Z-)."""
    jobs = {f"{name}_{c.name}": alpha_deck(cell, c, bias[c.name]["ib1_ua"], bias[c.name]["vref_v"])
            for name, cell in cells.items() for c in corners}
    out = run_many(jobs, root)
    poles: dict = {c.name: {} for c in corners}
    for name in cells:
        for c in corners:
            f = out[f"{name}_{c.name}"]
            if "a_phase" not in f:
                raise TableError(f"current gain of {name} at {c.name}: printed no a_phase")
            lag = abs(f["a_phase"]) if abs(f["a_phase"]) < 90 else 180 - abs(f["a_phase"])
            if not 0 < lag < 80:
                raise TableError(f"current gain of {name} at {c.name}: phase lag {lag:.1f} "
                                 f"degrees at 10 MHz is outside one pole's reach")
            poles[c.name][name] = F_POLE_HZ / math.tan(math.radians(lag))
    return poles


# MISMATCH

BETA_SAMPLES = 20
MISMATCH_LIBRARY = "resistors_mod_mismatch.lib"


def beta_deck(cell: Cell, corner, ib_ua: float, vref_v: float) -> str:
    """Vx / Vy of one conveyor at 1 kHz, X unloaded, with the kit's mismatch libraries."""
    d = Deck("* arraysizer conveyor beta with mismatch", corner)
    d.add(f"Iib vdd ib {ib_ua:.4f}u", f"Vy y 0 dc {vref_v:.5f} ac 1", f"Vz z 0 {vref_v:.5f}",
          f"X1 y x1 z ib vdd 0 {cell.name}", cell.subckt())
    d.control.append(f"ac lin 1 {F_GAIN_HZ:g} {F_GAIN_HZ:g}")
    d.let("beta_vv", "real(v(x1) / v(y))")
    return d.text()


def beta_pair_sigma(cell: Cell, corner, ib_ua: float, vref_v: float, root: Path) -> float:
    """sqrt(2) times the sigma of beta over BETA_SAMPLES seeded mismatch draws of one
    conveyor: two conveyors draw apart."""
    drawn = replace(corner, name=f"{corner.name}_mismatch", process=f"{corner.process}_mismatch",
                    res=f"{corner.res}_mismatch", hbt=f"{corner.hbt}_mismatch")
    deck = beta_deck(cell, drawn, ib_ua, vref_v)
    out = run_seeds(deck, range(1, BETA_SAMPLES + 1), root)
    values = []
    for seed, f in out.items():
        if "beta_vv" not in f:
            raise TableError(f"conveyor beta, mismatch seed {seed}: printed no beta_vv")
        values.append(f["beta_vv"])
    return math.sqrt(2.0) * mismatch.sample_sigma(values)


def mismatch_record(r1: dict, conveyor_cell: Cell, corner, ib_ua: float, vref_v: float,
                    limit_db: float, root: Path) -> dict:
    """The tool's sigma of cm_ratio and what it predicts for the 40-sample statistic."""
    smm = mismatch.read_smm(models_dir() / MISMATCH_LIBRARY)
    r_pair = mismatch.pair_sigma(r1["legs"], width_um(r1["w_um"]), r1["l_um"], smm,
                                 body_fraction(r1))
    b_pair = beta_pair_sigma(conveyor_cell, corner, ib_ua, vref_v, root)
    sigma = mismatch.cm_sigma(r_pair, b_pair)
    q = statistics.statistic_quantiles_db(sigma)
    return {"rppd_pair_sigma": round(r_pair, 8), "beta_pair_sigma": round(b_pair, 8),
            "beta_samples": BETA_SAMPLES, "cm_ratio_sigma": round(sigma, 8),
            "statistic_db": {"p05": round(q[0], 2), "median": round(q[1], 2),
                             "p95": round(q[2], 2)},
            "limit_db": limit_db,
            "pass_probability": round(statistics.pass_probability(sigma, limit_db), 4)}
