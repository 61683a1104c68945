"""Sizing of the EXCCII conveyor cell (architecture sections 2 and 3.1).

IB comes from the Rx target by Rx = VT / (2 IB) (the CCCII paper, section II, eq. 6) at
27 C. Device sizes are set for the top of the IB range (design review DR15): widths
scale with ib_max_ua from a table drawn up for 80 uA, where every headroom below holds
at 2.97 V and 125 C. The headroom checks run on the device tables at every corner.
"""
from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

from ..kit.runner import Corner
from ..kit.tables import tables
from ..model import conveyor
from .topology import PORTS, build

GENERATOR = "arraysizer.sizing.exccii (python -m arraysizer build targets/chip1.toml)"
RX_TARGET_TEMP_C = 27.0
# The widest IB range the size table serves: the mirrors are drawn for 80 uA (DR15).
IB_DESIGN_MAX_UA = 80.0
IB_DESIGN_MIN_UA = 5.0
IB_STEP_UA = 0.1            # resolution of the bias current the tool sets
E1_MIN_V = 0.30             # E1 sink drain: above its saturation voltage at 2 IB
STACK_MIN_V = 0.30          # VDD - B5: the stack source's drain-source voltage
FINGER_W_UM = 10.0          # MOS finger width

# Sizes for 80 uA, one unit of IB; widths in um, ng fingers of FINGER_W_UM.
SIZES_80UA = {
    "nmos": {"w_um": 40.0, "l_um": 2.0},        # mirrors and sinks
    "pmos": {"w_um": 40.0, "l_um": 1.0},        # pmos mirror main devices
    "pmosc": {"w_um": 40.0, "l_um": 1.0},       # pmos mirror cascodes
    "pmosbias": {"w_um": 10.0, "l_um": 2.0},    # pmos cascode-bias diode (W/L 1/8 of a cascode)
    "casc1": {"w_um": 80.0, "l_um": 0.5},       # Q1 collector cascode, at IB
    "casc4": {"w_um": 160.0, "l_um": 0.5},      # Q4 collector cascodes, at 2 IB
    "pmos_stack": {"w_um": 160.0, "l_um": 2.0}, # stack source and its reference, at IB
}


class TargetError(ValueError):
    """The target file asks for what the tool can't give."""


def load_targets(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"no targets file: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise TargetError(f"{path}: not valid TOML: {exc}") from exc
    if "exccii" not in data:
        raise TargetError(f"{path}: no [exccii] table")
    t = data["exccii"]
    need = {"rx_target_ohm": float, "ib_min_ua": float, "ib_max_ua": float,
            "vy_bias_v": float, "rx_points_ua": list}
    for key, kind in need.items():
        if key not in t:
            raise TargetError(f"{path}: [exccii] has no {key}")
        if kind is float and not isinstance(t[key], (int, float)):
            raise TargetError(f"{path}: [exccii] {key} is not a number")
        if kind is list and not (isinstance(t[key], list) and t[key]
                                 and all(isinstance(v, (int, float)) for v in t[key])):
            raise TargetError(f"{path}: [exccii] {key} is not a list of numbers")
    if "limits" not in data.get("chip", {}):
        raise TargetError(f"{path}: [chip] names no limits file")
    return data


def corners_of(limits_path: Path) -> list[Corner]:
    limits_path = Path(limits_path)
    if not limits_path.is_file():
        raise TargetError(f"no limits file: {limits_path}")
    rows = tomllib.loads(limits_path.read_text()).get("corner", [])
    if not rows:
        raise TargetError(f"{limits_path}: no [[corner]]")
    return [Corner.from_table(r) for r in rows]


def choose_ib_ua(t: dict) -> float:
    """IB from the Rx target (eq. 6 of the CCCII paper), checked against the range."""
    lo, hi = float(t["ib_min_ua"]), float(t["ib_max_ua"])
    if not IB_DESIGN_MIN_UA <= lo < hi <= IB_DESIGN_MAX_UA:
        raise TargetError(f"IB range {lo}..{hi} uA is outside {IB_DESIGN_MIN_UA}.."
                          f"{IB_DESIGN_MAX_UA} uA, the range the size table serves")
    ib = conveyor.ib_for_rx_a(float(t["rx_target_ohm"]), RX_TARGET_TEMP_C) * 1e6
    ib = round(ib / IB_STEP_UA) * IB_STEP_UA
    if not lo <= ib <= hi:
        raise TargetError(f"Rx target {t['rx_target_ohm']} ohm needs IB = {ib:.1f} uA, "
                          f"outside {lo}..{hi} uA")
    for p in t["rx_points_ua"]:
        if not lo <= p <= hi:
            raise TargetError(f"Rx point {p} uA is outside {lo}..{hi} uA")
    return round(ib, 1)


def sizes_for(ib_max_ua: float) -> dict:
    """The 80 uA table scaled to ib_max_ua, widths rounded up to whole fingers."""
    scale = ib_max_ua / IB_DESIGN_MAX_UA
    out = {}
    for key, s in SIZES_80UA.items():
        w = s["w_um"] * scale
        ng = max(1, math.ceil(w / FINGER_W_UM - 1e-9))
        w = ng * FINGER_W_UM if w > FINGER_W_UM else max(w, 1.0)
        out[key] = {"w_um": round(w, 3), "l_um": s["l_um"], "ng": ng}
    return out


def check_headroom(tabs: dict, corners: list[Corner], vy_v: float, ib_max_ua: float) -> dict:
    """E1 and stack headroom at ib_max_ua at every corner; fails below the limits."""
    out = {}
    for c in corners:
        t = tabs[c.name][ib_max_ua]
        e1 = vy_v - t["vbe1"]
        stack = c.vdd - t["vb5"]
        out[c.name] = {"e1_v": round(e1, 4), "vdd_minus_b5_v": round(stack, 4)}
        if e1 < E1_MIN_V:
            raise TargetError(f"{c.name}: E1 = {e1:.3f} V at IB = {ib_max_ua} uA, below "
                              f"{E1_MIN_V} V: raise vy_bias_v")
        if stack < STACK_MIN_V:
            raise TargetError(f"{c.name}: VDD - B5 = {stack:.3f} V at IB = {ib_max_ua} uA, "
                              f"below {STACK_MIN_V} V: lower vy_bias_v or ib_max_ua")
    return out


def size(targets_path: Path, root: Path = Path(".")) -> dict:
    """Sizes, checks and predictions for the conveyor; returns the sizing record."""
    data = load_targets(targets_path)
    t = data["exccii"]
    ib_ua = choose_ib_ua(t)
    corners = corners_of(root / data["chip"]["limits"])
    sizes = sizes_for(float(t["ib_max_ua"]))
    cell = build(sizes)
    vy = float(t["vy_bias_v"])
    points = sorted({float(p) for p in t["rx_points_ua"]} | {ib_ua, float(t["ib_max_ua"])})
    tabs = tables(corners, points, vy, sizes, root / "build" / "exccii" / "tables")
    tabs_bare = tables(corners, points, vy, sizes, root / "build" / "exccii" / "tables", 0)
    headroom = check_headroom(tabs, corners, vy, float(t["ib_max_ua"]))
    predictions = {}
    for c in corners:
        predictions[c.name] = {
            f"{ib:g}": {k: round(v, 6) for k, v in
                        conveyor.predict(tabs[c.name][ib], ib * 1e-6, c.temp).items()}
            for ib in points
        }
    return {
        "generator": GENERATOR,
        "cell": cell.name,
        "ports": PORTS,
        "ib_ua": ib_ua,
        "rx_target_ohm": float(t["rx_target_ohm"]),
        "vy_bias_v": vy,
        "ib_range_ua": [float(t["ib_min_ua"]), float(t["ib_max_ua"])],
        "rx_points_ua": [float(p) for p in t["rx_points_ua"]],
        "corners": {c.name: {"process": c.process, "vdd_v": c.vdd, "temp_c": c.temp}
                    for c in corners},
        "sizes": sizes,
        "devices": [d.as_dict() for d in cell.devices],
        "hbt_count": sum(1 for d in cell.devices if d.model == "npn13G2"),
        "headroom_at_ib_max": headroom,
        "units": dict(conveyor.UNITS, e1_v="V", vdd_minus_b5_v="V", w_um="um", l_um="um"),
        "tables": {c.name: {f"{ib:g}": tabs[c.name][ib] for ib in points} for c in corners},
        # MOS without the kit's pre-layout estimate: the post-layout predictions add the
        # extracted wiring to these instead.
        "tables_bare": {c.name: {f"{ib:g}": tabs_bare[c.name][ib] for ib in points}
                        for c in corners},
        "predictions": predictions,
    }, cell


def add_post_layout(record: dict, extracted: Path) -> dict:
    """Post-layout predictions (design review DR6) from the extracted netlist, for every
    corner and bias of the record; the device-level ones stay in "predictions"."""
    from ..model import postlayout
    nets = {n for d in record["devices"] for n in d["nets"].values()} | set(record["ports"])
    w = postlayout.wiring(postlayout.read(extracted, nets))
    out = {}
    for corner, per_ib in record["tables_bare"].items():
        temp = record["corners"][corner]["temp_c"]
        out[corner] = {ib: {k: round(v, 6) for k, v in
                            postlayout.predict(t, float(ib) * 1e-6, temp, w).items()}
                       for ib, t in per_ib.items()}
    record["post_layout"] = out
    record["wiring"] = {"source": str(extracted), "rx_series_ohm": round(w["rx_series_ohm"], 4),
                        "c_ff": {k: round(v, 3) for k, v in sorted(w["c_ff"].items())},
                        "y_caps_ff": {k: round(v, 4) for k, v in sorted(w["y_caps_ff"].items())},
                        "cz_wire_ff": {k: round(v, 3) for k, v in sorted(w["cz_wire_ff"].items())}}
    return record


def spice_view(cell, record: dict) -> str:
    header = (f"* {cell.name}: EXCCII conveyor cell, the LVS reference.\n"
              f"* Generated by {GENERATOR}; do not edit.\n"
              f"* Sized for IB up to {record['ib_range_ua'][1]:g} uA; nominal IB "
              f"{record['ib_ua']:g} uA.\n"
              f"* Ports: {' '.join(record['ports'])} (Z1P is Z1+, Z1N is Z1-, and so on).")
    return cell.subckt(header)


def write(record: dict, cell, root: Path = Path(".")) -> list[Path]:
    """build/exccii/sizing.json and build/exccii/exccii.spice.

    cells/exccii.spice is the committed copy (make views); signoff's rebuilt check holds
    it equal to the one just built.
    """
    out_json = root / "build" / "exccii" / "sizing.json"
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(record, indent=1) + "\n")
    out_spice = root / "build" / "exccii" / "exccii.spice"
    out_spice.write_text(spice_view(cell, record))
    return [out_json, out_spice]
