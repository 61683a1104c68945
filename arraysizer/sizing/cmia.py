from __future__ import annotations

import json
import math
from pathlib import Path

from ..kit.runner import run_many
from ..kit.tables import TableError, operating_points
from ..model import amplifier, conveyor, mismatch, offset
from ..model.ports import Conveyor
from ..netlist import Cell, Instance
from . import buffer, exccii, trim
from .amplifier import CONVEYORS, RESET_CODE, RESISTORS, build
from .amplifier_targets import TEMP_NOMINAL_C, check, check_crossings, check_targets, load, ptat_ratio, row_min, supply_row  # noqa: F401
from .exccii import TargetError, check_corners, corners_of, supply_ua
from .replicas import (F_GAIN_HZ, SIGNAL_RESISTORS, alpha_poles, bias_deck, bias_runs, crossings, mismatch_record,
                       row_runs)
from .rppd import LEG_MAX_UM, body_ff, body_fraction, leg_ohm, resistor, wide_resistor  # noqa: F401

GENERATOR = "arraysizer.sizing.cmia (python -m arraysizer build targets/chip1.toml)"
TRIM_W_UM = 5.0               # the trim element: wide, so that its one leg is over 1 um long
# A divider unit. Y2 meets the tap's source resistance, up to 7.75 units at mid-range, and
# with 2 kohm units that bent the trim by half a step there; 500 ohm units bend it by about
# an eighth and load RT by 0.54 %.
DIVIDER_UNIT_OHM = 500.0
DIVIDER_W_UM = 2.0
# RS keeps capacitance on the VREF pin out of the buffer's loop: against the 2 pF inside, at
# most 1 / (2 w RS) of capacitance, 1.6 pF at 5 MHz, reaches the loop (design review DR28).
ISOLATION_OHM = 10e3

BIAS_PASSES = 4


# AMPLIFIER MODEL

def conveyor_of(pred: dict, extra_cy_ff: float = 0.0) -> Conveyor:
    """ports.Conveyor from conveyor.predict figures; an absent output's alpha is 1."""
    return Conveyor(rx_ohm=pred["rx_ohm"], beta=pred["beta_vv"],
                    alpha_p=pred.get("alpha_p") or 1.0, alpha_n=pred.get("alpha_n") or 1.0,
                    ry_ohm=pred["ry_ohm"], cy_f=(pred["cy_ff"] + extra_cy_ff) * 1e-15,
                    rz_ohm=pred.get("rz_p_ohm") or pred.get("rz_n_ohm"),
                    cz_f=(pred.get("cz_p_ff") or pred.get("cz_n_ff")) * 1e-15)


def response(conv: dict, r: dict, body: dict, f_hz: float) -> amplifier.Response:
    """The improved-CMRR amplifier with each resistor's body capacitance, half at each end:
    R1's at Y1, R3's at Y2, R5's at Y3 (the X ends are low impedance), and each conveyor's
    current-gain pole ("pole_hz" in conv) on the Z currents it gives."""
    c1 = conveyor_of(conv["C1"], body["R1"] / 2)
    c2 = conveyor_of(conv["C2"], body["R3"] / 2)
    c3 = conveyor_of(conv["C3"], body["R5"] / 2)
    out = amplifier.improved(c1, c2, c3, {k: r[k] for k in ("r1", "r3", "rc", "r5", "r6")},
                             f_hz)
    lag = {k: 1.0 / (1.0 + 1j * f_hz / conv[k]["pole_hz"]) if "pole_hz" in conv[k] else 1.0
           for k in CONVEYORS}
    first = (c1.alpha_n * lag["C1"] + c2.alpha_p * lag["C2"]) / (c1.alpha_n + c2.alpha_p)
    h = first * lag["C3"]
    return amplifier.Response(ad=out.ad * h, acm=out.acm * h, cmrr=out.cmrr)


def gain_db(conv: dict, r: dict, body: dict) -> float:
    return response(conv, r, body, F_GAIN_HZ).ad_db


def f3db_hz(conv: dict, r: dict, body: dict) -> float:
    """Where |Ad| falls 3 dB under its 10 kHz value, by bisection in log f."""
    target = gain_db(conv, r, body) - 20 * math.log10(math.sqrt(2))
    lo, hi = math.log10(F_GAIN_HZ), 10.0
    if response(conv, r, body, 10 ** hi).ad_db > target:
        raise TargetError("the modelled gain has not fallen 3 dB by 10 GHz")
    for _ in range(60):
        mid = (lo + hi) / 2
        if response(conv, r, body, 10 ** mid).ad_db > target:
            lo = mid
        else:
            hi = mid
    return 10 ** ((lo + hi) / 2)


def at_corner(base: dict, scale: float) -> dict:
    return {k: v * scale for k, v in base.items()}


# SIZING

def size(targets_path: Path, root: Path, work: Path, conveyor_cells: dict,
         conveyor_record: dict) -> tuple[dict, Cell]:
    """Resistors, PTAT ratio and IB of the amplifier, checked at every corner; returns the
    sizing record and the cell. conveyor_cells: the exccii variants by name."""
    t, limits, corners, row_vdd, n_ratio = check_targets(targets_path, root)
    work = Path(work)

    # IB, RP AND RR
    # IB scales as 1/RP and VREF - Vbe as IB RR; each pass rescales both from the last.
    per_ib = {c.name: sum(conveyor_record["variants"][sub]["supply_ua"][c.name]
                          for sub, *_rest in CONVEYORS.values()) / conveyor_record["ib_ua"]
              for c in corners}
    hot = crossings(corners, max(c.temp for c in corners), [row_vdd])
    # First guesses: 20 uA, and Vbe of Q_A 0.75 V.
    rp = conveyor.vt_v(TEMP_NOMINAL_C) * math.log(n_ratio) / 20e-6
    rr = (t["vref_v"] - 0.75) / 20e-6
    placeholder = {k: resistor(10e3) for k in RESISTORS}
    placeholder["RD"] = resistor(DIVIDER_UNIT_OHM * (trim.TAPS - 1), trim.TAPS - 1, DIVIDER_W_UM)
    for n in range(BIAS_PASSES):
        sized = dict(placeholder, RP=resistor(rp), RR=resistor(rr))
        cell = build(sized, n_ratio)
        bias = bias_runs(cell, corners, {}, row_vdd, work / f"bias{n}")
        idd = {c: (b["idd_row_ua"] + per_ib[c] * b["ib_row_ua"]) / 1e3 for c, b in bias.items()}
        hot_runs = row_runs(cell, hot, work / f"hot{n}")
        idd.update({x: (b["idd_ua"] + max(per_ib.values()) * b["ib1_ua"]) / 1e3
                    for x, b in hot_runs.items()})
        worst = max(idd, key=idd.get)
        ib_tt = bias["tt"]["ib1_ua"]
        # Aim a little under the budget: the drawn RP snaps to 10 nm.
        scale = min(0.995 * t["supply_ma"] / idd[worst],
                    t["ib_max_ua"] / max(b["ib1_ua"] for b in bias.values()))
        rp = sized["RP"]["r_ohm"] / scale
        rr = sized["RR"]["r_ohm"] / scale + \
            (t["vref_v"] - bias["tt"]["vref_v"]) / (ib_tt * scale * 1e-6)
    sized = dict(placeholder, RP=resistor(rp), RR=resistor(rr))

    # CONVEYORS AT EACH CORNER'S IB AND VREF
    cell = build(sized, n_ratio)
    bias = bias_runs(cell, corners, {"RP": [d for d in cell.devices
                                            if d.name.split("_")[0] == "RP"]},
                     row_vdd, work / "bias")
    tables = {}
    for sub in sorted({s for s, *_rest in CONVEYORS.values()}):
        points = [(c, round(bias[c.name]["ib1_ua"], 3), bias[c.name]["vref_v"],
                   bias[c.name]["vref_v"]) for c in corners]
        tables[sub] = operating_points(conveyor_cells[sub], points, work / sub)
    poles = alpha_poles({s: conveyor_cells[s] for s in tables}, corners, bias, work / "alpha")
    conv = {c.name: {} for c in corners}
    vbe1 = {c.name: {} for c in corners}
    for inst, (sub, *_rest) in CONVEYORS.items():
        outputs = exccii.VARIANTS[sub]
        for c in corners:
            ib_c = round(bias[c.name]["ib1_ua"], 3)
            tab = tables[sub][c.name][ib_c]
            conv[c.name][inst] = dict(conveyor.predict(tab, ib_c * 1e-6, c.temp, None, outputs),
                                      pole_hz=poles[c.name][sub])
            vbe1[c.name][inst] = tab["vbe1"]
    res_scale = {c.name: bias[c.name]["r_rp_ohm"] / bias["tt"]["r_rp_ohm"] for c in corners}

    # SIGNAL RESISTORS
    rx1 = (conv["tt"]["C1"]["rx_ohm"] + conv["tt"]["C2"]["rx_ohm"]) / 2
    rx3 = conv["tt"]["C3"]["rx_ohm"]
    full_out = t["iout_full_scale_ua"] * 1e-6
    i_diff = full_out / 10 ** (t["gain_db"] / 20)
    i_y = t["iin_cm_full_scale_ua"] * 1e-6 + i_diff / 2
    # E1 at the cold crossings: Q1's Vbe is Q_A's of the bias replica plus the largest
    # difference between them at a corner of the same temperature.
    cold_temp = min(c.temp for c in corners)
    cold = crossings(corners, cold_temp, sorted({c.vdd for c in corners}))
    rp_probe = {"RP": [d for d in cell.devices if d.name.split("_")[0] == "RP"]}
    cold_runs = run_many({x.name: bias_deck(cell, x, rp_probe) for x in cold}, work / "cold")
    vbe_spread = max(max(vbe1[c.name]["C1"], vbe1[c.name]["C2"]) - bias[c.name]["vbe_a_v"]
                 for c in corners if c.temp == cold_temp)
    room = {c.name: (bias[c.name]["vref_v"] - max(vbe1[c.name]["C1"], vbe1[c.name]["C2"])
                     - t["e1_headroom_v"], res_scale[c.name]) for c in corners}
    for x in cold:
        b = cold_runs[x.name]
        if "r_rp_ohm" not in b or "vbe_a_v" not in b:
            raise TableError(f"bias replica at {x.name}: printed no r_rp_ohm or vbe_a_v")
        room[x.name] = (b["vref_v"] - b["vbe_a_v"] - vbe_spread - t["e1_headroom_v"],
                        b["r_rp_ohm"] / bias["tt"]["r_rp_ohm"])
    r1_bound = {name: v / (i_y * s) for name, (v, s) in room.items()}
    tightest = min(r1_bound, key=r1_bound.get)
    r1_max = r1_bound[tightest]
    if r1_max <= 0:
        raise TargetError(f"VREF leaves the E1 sinks under {t['e1_headroom_v']:g} V at "
                          f"{tightest}: raise vref_v")
    r1 = wide_resistor(r1_max * 0.98, t["r1_legs"], t["r1_body_um2"])
    rc = resistor(t["rc_over_2rx"] * 2 * rx1)
    # R6 and Rx carry the full-scale output current, which moves Y3 and so E1 of conveyor 3.
    # Rx at a crossing scales with the resistors, from a corner at the same temperature.
    rx_per_scale = {c.temp: max(conv[d.name]["C3"]["rx_ohm"] / res_scale[d.name]
                                for d in corners if d.temp == c.temp) for c in corners}
    temps = {c.name: c.temp for c in corners} | {x.name: x.temp for x in cold}
    r6_bound = {name: v / (full_out * s) - rx_per_scale[temps[name]]
                for name, (v, s) in room.items()}
    r6 = resistor(min(t["r6_over_rx"] * rx3, 0.98 * min(r6_bound.values())))
    nominal = {"r1": r1["r_ohm"], "r3": r1["r_ohm"], "rc": rc["r_ohm"], "r6": r6["r_ohm"]}

    # COMMON-MODE SPREAD AND TRIM
    # R3 is R1 less half the trim element, in legs as wide as R1's, so that the taps span
    # R1 plus and minus the half-range.
    tt = next(c for c in corners if c.name == "tt")
    spread = mismatch_record(r1, conveyor_cells["exccii_zplus"], tt, bias["tt"]["ib1_ua"],
                             bias["tt"]["vref_v"], row_min(limits, "cmrr"), work / "mismatch")
    try:
        trimmed = trim.design(spread["cm_ratio_sigma"], r1["r_ohm"], r1["legs"],
                              body_fraction(r1))
    except trim.TrimError as exc:
        raise TargetError(str(exc)) from exc
    trimmed["leg_long_cmrr_db"] = trim.cmrr_db(trim.residual(-trimmed["leg_shift"],
                                                             trimmed["step"]))
    # RT is drawn so that with the divider across it the element is the design's.
    rd = resistor(DIVIDER_UNIT_OHM * (trim.TAPS - 1), trim.TAPS - 1, DIVIDER_W_UM)
    element = trimmed["element_ohm"]
    rt = resistor(element * rd["r_ohm"] / (rd["r_ohm"] - element), 1, TRIM_W_UM)
    r3 = resistor(r1["r_ohm"] - element / 2, r1["legs"], r1["w_um"])
    # A higher code lengthens R3 and so lowers the ratio.
    loaded = rt["r_ohm"] * rd["r_ohm"] / (rt["r_ohm"] + rd["r_ohm"])
    trimmed.update(reset_code=RESET_CODE, element=rt, divider=rd,
                   ratio_per_code=-loaded / (trim.TAPS - 1) / r1["r_ohm"])

    def gains(r5_ohm: float) -> dict:
        r = dict(nominal, r5=r5_ohm)
        return {c.name: gain_db(conv[c.name], at_corner(r, res_scale[c.name]),
                                body_of(r1, r3, resistor(r5_ohm)))
                for c in corners}

    lo, hi = 1e3, 1e6
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        g = gains(mid)
        if sum(g.values()) / len(g) < t["gain_db"]:
            lo = mid
        else:
            hi = mid
    r5 = resistor(math.sqrt(lo * hi))
    sized = dict(sized, R1=r1, R3=r3, RT=rt, RD=rd, RC=rc, R5=r5, R6=r6, RS=resistor(ISOLATION_OHM))

    # BUFFER OUTPUT SOURCE
    ratio = buffer.terminal_ratio(conveyor_cells["exccii_zplus"])
    current = buffer.current_max_ua(t["iin_cm_full_scale_ua"], i_diff * 1e6,
                                    max(b["ib1_ua"] for b in bias.values()), ratio)
    unit = buffer.unit_current_ua(corners, work / "source_unit")
    units = buffer.source_units(current, unit)
    vref_buffer = {"terminal_ratio": ratio, "current_max_ua": round(current, 2),
                   "unit_ua": {k: round(v, 2) for k, v in unit.items()}, "source_units": units}

    # OFFSET: Y1'S TAP COPY AND THE BASE-CURRENT MIRROR
    sized["RY"] = resistor(offset.tap_ohm(rd["r_ohm"], RESET_CODE, trim.TAPS), 1, DIVIDER_W_UM)
    compensation = offset.base_ratio(r5["r_ohm"], r6["r_ohm"], rx3)
    mirror = offset.mirror_units(compensation)
    base_mirror = {"ratio": round(compensation, 4), "units": list(mirror)}

    # FINAL CELL AT EVERY CORNER
    cell = build(sized, n_ratio, source_units=units, base_mirror=mirror)
    probes = {name: [d for d in cell.devices if d.name.split("_")[0] == name]
              for name in SIGNAL_RESISTORS + ("RP",)}
    final = bias_runs(cell, corners, probes, row_vdd, work / "final")
    body = body_of(r1, r3, r5)
    predictions = {}
    for c in corners:
        b = final[c.name]
        r = {k.lower(): b[f"r_{k.lower()}_ohm"] for k in SIGNAL_RESISTORS}
        r["r3"] += r.pop("rt") * RESET_CODE / (trim.TAPS - 1)
        g = gain_db(conv[c.name], r, body)
        f3 = f3db_hz(conv[c.name], r, body)
        conv_ua = sum(supply_ua(tables[sub][c.name][round(bias[c.name]["ib1_ua"], 3)],
                                conveyor_cells[sub], exccii.VARIANTS[sub])
                      for sub, *_rest in CONVEYORS.values())
        ib_c = bias[c.name]["ib1_ua"]
        rx3_c = conv[c.name]["C3"]["rx_ohm"]
        rest = {inst: offset.conveyor_rest(tables[sub][c.name][round(ib_c, 3)], ib_c * 1e-6, c.temp,
                                           exccii.VARIANTS[sub]["1"])
                for inst, (sub, *_rest) in CONVEYORS.items()}
        tap = offset.tap_ohm(rd["r_ohm"] * res_scale[c.name], RESET_CODE, trim.TAPS)
        rest_out = offset.amplifier_offset(
            rest, r, {k: v["rx_ohm"] for k, v in conv[c.name].items()}, tap,
            dummy_ohm=sized["RY"]["r_ohm"] * res_scale[c.name],
            compensation_a=mirror[1] / mirror[0] * rest["C3"]["base1_a"])
        e1 = {inst: b["vref_v"] - vbe1[c.name][inst] - (i_y * r["r1"] if inst != "C3" else
                                                          full_out * (r["r6"] + rx3_c))
              for inst in CONVEYORS}
        predictions[c.name] = {
            "gain_db": round(g, 4), "f3db_mhz": round(f3 / 1e6, 3),
            "idd_ma": round((b["idd_row_ua"] + conv_ua * b["ib_row_ua"] / ib_c) / 1e3, 4),
            "idd_at_corner_ma": round((b["idd_ua"] + conv_ua) / 1e3, 4),
            "ib_ua": round(b["ib1_ua"], 3), "vref_v": round(b["vref_v"], 4),
            "vce_b_v": round(b["vce_b_v"], 4),
            "e1_headroom_v": round(float(min(e1.values())), 4),
            "offset_ua": round(rest_out["offset_a"] * 1e6, 4),
            "offset_parts_ua": {k[:-2]: round(v * 1e6, 4) for k, v in rest_out.items()
                                if k != "offset_a"},
            "rx_ohm": {k: round(float(v["rx_ohm"]), 2) for k, v in conv[c.name].items()},
            "resistors_ohm": {k: round(v, 2) for k, v in r.items()},
        }
    check(predictions, t, corners, full_out)

    # SUPPLY AND E1 AT THE CROSSINGS
    hot_runs = row_runs(cell, hot, work / "hot")
    conv_per_ib = max(per_ib.values())
    budget = {x: round((b["idd_ua"] + conv_per_ib * b["ib1_ua"]) / 1e3, 4)
              for x, b in hot_runs.items()}
    e1_cross = {}
    for x in cold:
        v, s = room[x.name]
        drop = max(i_y * r1["r_ohm"], full_out * (r6["r_ohm"] + rx_per_scale[x.temp])) * s
        e1_cross[x.name] = round(float(v + t["e1_headroom_v"] - drop), 4)
    check_crossings(budget, e1_cross, t)

    hbts = count_hbts(cell, conveyor_cells)
    return {
        "generator": GENERATOR,
        "cell": cell.name,
        "ports": cell.ports,
        "ptat_ratio": n_ratio,
        "ib_tt_ua": round(final["tt"]["ib1_ua"], 3),
        "resistors": sized,
        "full_scale": {"iout_ua": t["iout_full_scale_ua"], "iin_diff_ua": round(i_diff * 1e6, 4),
                       "iin_cm_ua": t["iin_cm_full_scale_ua"]},
        "vout_bias_v": t["load_bias_v"],
        "targets": {k: t[k] for k in ("gain_db", "gain_band_db", "bandwidth_mhz", "supply_ma",
                                      "vref_v", "e1_headroom_v")},
        "corners": {c.name: {"process": c.process, "vdd_v": c.vdd, "temp_c": c.temp}
                    for c in corners},
        "hbt_count": hbts,
        "crossings": {"supply_ma": budget, "e1_headroom_v": e1_cross},
        "mismatch": spread,
        "vref_buffer": vref_buffer,
        "base_mirror": base_mirror,
        "trim": {k: (round(v, 8) if isinstance(v, float) else v) for k, v in trimmed.items()},
        "devices": [d.as_dict() for d in cell.devices],
        "conveyors": {c: {k: {n: (round(v, 6) if isinstance(v, float) else v)
                              for n, v in p.items()} for k, p in conv[c].items()}
                      for c in conv},
        "predictions": predictions,
        "units": {"gain_db": "dB", "f3db_mhz": "MHz", "idd_ma": "mA", "ib_ua": "uA",
                  "vref_v": "V", "e1_headroom_v": "V", "r_ohm": "ohm", "body_um2": "um2",
                  "body_ff": "fF"},
    }, cell


def body_of(r1: dict, r3: dict, r5: dict) -> dict:
    return {"R1": r1["body_ff"], "R3": r3["body_ff"], "R5": r5["body_ff"]}


def count_hbts(cell: Cell, conveyor_cells: dict) -> int:
    n = 0
    for d in cell.devices:
        if isinstance(d, Instance):
            n += sum(1 for x in conveyor_cells[d.cell].devices if x.model == "npn13G2")
        elif d.model == "npn13G2":
            n += 1
    return n


# VIEWS

def subcells(cell: Cell) -> list[str]:
    return sorted({d.cell for d in cell.devices if isinstance(d, Instance)})


def spice_view(cell: Cell, record: dict, conveyor_cells: dict, conveyor_record: dict) -> str:
    """The LVS reference: the conveyor variants the cell instantiates, then the cell."""
    p = record["predictions"]["tt"]
    header = (f"* {cell.name}: current-mode instrumentation amplifier, the LVS reference.\n"
              f"* Generated by {GENERATOR}; do not edit.\n"
              f"* PTAT IB {p['ib_ua']:.1f} uA, VREF {p['vref_v']:.3f} V, predicted gain "
              f"{p['gain_db']:.2f} dB and supply {p['idd_ma']:.3f} mA at tt.\n"
              f"* Ports: {' '.join(cell.ports)}.")
    text = "\n".join(exccii.spice_view(conveyor_cells[s], conveyor_record)
                     for s in subcells(cell))
    return text + "\n" + cell.subckt(header)


def write(record: dict, cell: Cell, conveyor_cells: dict, conveyor_record: dict,
          folder: Path) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out_json = folder / "sizing.json"
    out_json.write_text(json.dumps(record, indent=1) + "\n")
    spice = folder / f"{cell.name}.spice"
    spice.write_text(spice_view(cell, record, conveyor_cells, conveyor_record))
    return [out_json, spice]
