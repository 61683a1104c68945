from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

from ..kit.runner import KIT, Corner, kit_sections
from ..kit.tables import TableError, operating_tables
from ..model import conveyor
from . import solve
from .solve import VBC_MAX_V, VDS_MARGIN_MIN_V
from .topology import VARIANTS, build, replica_tag

GENERATOR = "arraysizer.sizing.exccii (python -m arraysizer build targets/chip1.toml)"
RX_TARGET_TEMP_C = 27.0
IB_RANGE_UA = (5.0, 80.0)    # the bias range the density tables cover
IB_STEP_UA = 0.1             # resolution of the bias current the tool sets
VY_RANGE_V = (1.0, 1.8)      # Y's bias: E1 above the sink's headroom, B4 under the low supply
VZ_V = 1.2                   # Z outputs held at their bias (the benches)
# Devices that draw from VDD: pmos sources and Q1's cascode.
SUPPLY_TERMINALS = {"sg13_hv_pmos": "s", "sg13_hv_nmos": "d"}


class TargetError(ValueError):
    """The target file asks for what the tool can't give."""


class MarginError(TargetError):
    """A device leaves its operating margin at some corner and bias."""


# The keys of each table a targets file may hold; [cmia]'s are the amplifier's (sizing/cmia.py).
CHIP_KEYS = {"name": str, "limits": str, "kit": str}
EXCCII_KEYS = {"rx_target_ohm": float, "ib_min_ua": float, "ib_max_ua": float, "vy_bias_v": float,
               "rx_points_ua": list}
TABLES = ("chip", "exccii", "cmia")


def check_table(path: Path, name: str, table, keys: dict, needed=None) -> None:
    """Every key of the table known and of its type, every needed key there; a bool is no number."""
    if not isinstance(table, dict):
        raise TargetError(f"{path}: {name} is not a table")
    for key, value in table.items():
        if key not in keys:
            raise TargetError(f"{path}: [{name}] {key} is no key the tool reads; it reads "
                              f"{', '.join(keys)}")
        _check_value(path, name, key, value, keys[key])
    for key in keys if needed is None else needed:
        if key not in table:
            raise TargetError(f"{path}: [{name}] has no {key}")


def _check_value(path, name, key, value, kind) -> None:
    number = not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
    if kind is float and not number:
        raise TargetError(f"{path}: [{name}] {key} = {value!r} is not a number")
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise TargetError(f"{path}: [{name}] {key} = {value!r} is not a whole number")
    if kind is str and not isinstance(value, str):
        raise TargetError(f"{path}: [{name}] {key} = {value!r} is not a text")
    if kind is list and not (isinstance(value, list) and value and all(
            not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v) for v in value)):
        raise TargetError(f"{path}: [{name}] {key} = {value!r} is not a list of numbers")


def load_targets(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"no targets file: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise TargetError(f"{path}: not valid TOML: {exc}") from exc
    for name in data:
        if name not in TABLES:
            raise TargetError(f"{path}: [{name}] is no table the tool reads; it reads "
                              f"{', '.join(f'[{t}]' for t in TABLES)}")
    for name in ("chip", "exccii"):
        if name not in data:
            raise TargetError(f"{path}: no [{name}] table")
    check_table(path, "chip", data["chip"], CHIP_KEYS, ("limits",))
    check_table(path, "exccii", data["exccii"], EXCCII_KEYS)
    check_kit(data["chip"].get("kit", KIT), path)
    return data


def check_kit(kit, where) -> None:
    if kit != KIT:
        raise TargetError(f"{where}: kit {kit!r} is not served; the tool serves {KIT}")


def corners_of(limits_path: Path) -> list[Corner]:
    limits_path = Path(limits_path)
    if not limits_path.is_file():
        raise TargetError(f"no limits file: {limits_path}")
    try:
        data = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise TargetError(f"{limits_path}: not valid TOML: {exc}") from exc
    check_kit(data.get("kit", KIT), limits_path)
    rows = data.get("corner", [])
    if not rows:
        raise TargetError(f"{limits_path}: no [[corner]]")
    corners = []
    for row in rows:
        try:
            corners.append(Corner.from_table(row))
        except (TypeError, ValueError) as exc:
            raise TargetError(f"{limits_path}: {exc}") from exc
    return corners


def check_corners(corners: list[Corner]) -> None:
    """Every corner's process and res, cap and hbt libraries are sections of the kit's."""
    served = {what: kit_sections(what) for what in ("process", "res", "cap", "hbt")}
    for c in corners:
        for what, value in (("process", c.process), ("res", c.res), ("cap", c.cap),
                            ("hbt", c.hbt)):
            if value not in served[what]:
                raise TargetError(f"corner {c.name}: {what} {value!r} is not one of the kit's "
                                  f"({', '.join(sorted(served[what]))})")


def check_vy(t: dict) -> float:
    """Y's bias before any simulation: E1 = Y - Vbe must leave the E1 sink its headroom, and
    B4 = Y + Vbe must stay under the low supply."""
    vy = float(t["vy_bias_v"])
    if not VY_RANGE_V[0] <= vy <= VY_RANGE_V[1]:
        raise TargetError(f"vy_bias_v = {vy:g} V is outside {VY_RANGE_V[0]:g}.."
                          f"{VY_RANGE_V[1]:g} V, where the loop can be biased")
    return vy


def choose_ib_ua(t: dict) -> float:
    """IB from the Rx target (eq. 6 of the CCCII paper), checked against the range."""
    lo, hi = float(t["ib_min_ua"]), float(t["ib_max_ua"])
    rx = float(t["rx_target_ohm"])
    if not (math.isfinite(rx) and rx > 0):
        raise TargetError(f"rx_target_ohm = {t['rx_target_ohm']!r}: Rx must be a positive "
                          f"number of ohms")
    if lo >= hi:
        raise TargetError(f"IB range {lo}..{hi} uA is reversed or empty: ib_min_ua must be "
                          f"below ib_max_ua")
    if not IB_RANGE_UA[0] <= lo < hi <= IB_RANGE_UA[1]:
        raise TargetError(f"IB range {lo}..{hi} uA is outside {IB_RANGE_UA[0]}.."
                          f"{IB_RANGE_UA[1]} uA, the range the tool sizes for")
    ib = conveyor.ib_for_rx_a(float(t["rx_target_ohm"]), RX_TARGET_TEMP_C) * 1e6
    ib = round(ib / IB_STEP_UA) * IB_STEP_UA
    if not lo <= ib <= hi:
        raise TargetError(f"Rx target {t['rx_target_ohm']} ohm needs IB = {ib:.1f} uA, "
                          f"outside {lo}..{hi} uA")
    for p in t["rx_points_ua"]:
        if not lo <= p <= hi:
            raise TargetError(f"Rx point {p} uA is outside {lo}..{hi} uA")
    return round(ib, 1)


# MARGINS

def margins(t: dict, cell, outputs: dict) -> tuple[dict, dict]:
    """Vds - Vdsat of every MOS of the cell and VBC of every npn13G2, from one table.

    Q2 and Q3 are diodes, VBC = 0; Q1's VBC is Y - C1, Q4's B4 - C4. A MOS capacitor is
    not judged.
    """
    mos, vbc = {}, {}
    try:
        lv = t["levels"]
        for d in cell.devices:
            if d.is_mos_capacitor:
                continue
            if d.is_mos:
                value = t["mos"][replica_tag(d.name, outputs)]["margin_v"]
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise TableError(f"{d.name}: margin {value!r} is not a number")
                mos[d.name] = float(value)
            elif d.name == "Q1":
                vbc[d.name] = lv["Y"] - lv["C1"]
            elif d.name.startswith("Q4"):
                vbc[d.name] = lv["B4"] - lv["C4"]
            else:
                vbc[d.name] = 0.0
    except KeyError as exc:
        raise TableError(f"the operating table has no {exc.args[0]}") from exc
    return mos, vbc


def check_margins(tabs: dict, cell, outputs: dict) -> dict:
    """The least MOS margin and the largest VBC at every corner and bias; fails with the
    worst device past its limit, naming the corner, the IB and the device."""
    summary, worst_bad = {}, None
    for corner, per_ib in tabs.items():
        summary[corner] = {}
        for ib, t in per_ib.items():
            mos, vbc = margins(t, cell, outputs)
            m_name = min(mos, key=mos.get)
            b_name = max(vbc, key=vbc.get)
            summary[corner][f"{ib:g}"] = {"least_margin": [m_name, round(mos[m_name], 4)],
                                         "largest_vbc": [b_name, round(vbc[b_name], 4)]}
            for past, text in ((VDS_MARGIN_MIN_V - mos[m_name],
                                f"{m_name} Vds - Vdsat = {mos[m_name] * 1e3:.0f} mV, below "
                                f"{VDS_MARGIN_MIN_V * 1e3:.0f} mV"),
                               (vbc[b_name] - VBC_MAX_V,
                                f"{b_name} VBC = {vbc[b_name]:+.3f} V, above +{VBC_MAX_V:.1f} V")):
                if past > 0 and (worst_bad is None or past > worst_bad[0]):
                    worst_bad = (past, f"{corner}, IB = {ib:g} uA: {text}")
    if worst_bad:
        raise MarginError(worst_bad[1])
    return summary


def supply_ua(t: dict, cell, outputs: dict) -> float:
    """The cell's current from VDD at zero signal, the sum of its devices' replica currents."""
    total = 0.0
    for d in cell.devices:
        if d.is_mos and not d.is_mos_capacitor and d.nets[SUPPLY_TERMINALS[d.model]] == "VDD":
            total += t["mos"][replica_tag(d.name, outputs)]["id_a"]
    return total * 1e6


# SIZING

def check_targets(targets_path: Path, root: Path = Path(".")) -> tuple:
    """Every check of the conveyor's targets that needs no simulation: the file, IB, Y's bias
    and the corners. Returns the file's data, IB, Y's bias and the corners."""
    data = load_targets(targets_path)
    t = data["exccii"]
    ib_ua = choose_ib_ua(t)
    vy = check_vy(t)
    corners = corners_of(root / data["chip"]["limits"])
    check_corners(corners)
    return data, ib_ua, vy, corners


def size(targets_path: Path, root: Path = Path("."),
         work: Path | None = None) -> tuple[dict, dict]:
    """Sizes, checks and predictions for the conveyor; returns the sizing record and the
    cells (the full cell and its variants) by name. work: the replica runs' folder."""
    data, ib_ua, vy, corners = check_targets(targets_path, root)
    t = data["exccii"]
    lo, hi = float(t["ib_min_ua"]), float(t["ib_max_ua"])
    work = Path(work) if work is not None else root / "build" / "exccii" / "tables"
    try:
        sizes, basis = solve.solve(corners, lo, hi, vy, work)
    except solve.SizingError as exc:
        raise TargetError(str(exc)) from exc
    cells = {name: build(sizes, outputs, name) for name, outputs in VARIANTS.items()}
    cell, outputs = cells["exccii"], VARIANTS["exccii"]
    points = sorted({float(p) for p in t["rx_points_ua"]} | {ib_ua, lo, hi})
    tabs = operating_tables(cell, corners, points, vy, VZ_V, work, 1)
    tabs_bare = operating_tables(cell, corners, points, vy, VZ_V, work, 0)
    checked = check_margins(tabs, cell, outputs)
    predictions = {c.name: {f"{ib:g}": {k: round(v, 6) for k, v in
                                        conveyor.predict(tabs[c.name][ib], ib * 1e-6, c.temp,
                                                         None, outputs).items()}
                            for ib in points} for c in corners}
    supply = {name: {c.name: round(supply_ua(tabs[c.name][ib_ua], cells[name], VARIANTS[name]), 3)
                     for c in corners} for name in cells}
    return {
        "generator": GENERATOR,
        "cell": cell.name,
        "ports": cell.ports,
        "ib_ua": ib_ua,
        "rx_target_ohm": float(t["rx_target_ohm"]),
        "vy_bias_v": vy,
        "vz_bias_v": VZ_V,
        "ib_range_ua": [lo, hi],
        "rx_points_ua": [float(p) for p in t["rx_points_ua"]],
        "corners": {c.name: {"process": c.process, "vdd_v": c.vdd, "temp_c": c.temp}
                    for c in corners},
        "sizes": sizes,
        "sizing_basis": {k: round(v, 5) for k, v in basis.items()},
        "devices": [d.as_dict() for d in cell.devices],
        "hbt_count": sum(1 for d in cell.devices if d.model == "npn13G2"),
        "margins": checked,
        "variants": {name: {"ports": c.ports, "outputs": VARIANTS[name],
                            "devices": len(c.devices), "gate_area_um2": round(gate_area_um2(c), 1),
                            "supply_ua": supply[name]} for name, c in cells.items()},
        "units": dict(conveyor.UNITS, w_um="um", l_um="um", supply_ua="uA", gate_area_um2="um2"),
        "tables": _plain(tabs),
        # MOS without the kit's pre-layout estimate: the post-layout predictions add the
        # extracted wiring to these instead.
        "tables_bare": _plain(tabs_bare),
        "predictions": predictions,
    }, cells


def gate_area_um2(cell) -> float:
    return sum(d.w_um * d.l_um for d in cell.devices if d.is_mos)


def _plain(tabs: dict) -> dict:
    return {c: {f"{ib:g}": t for ib, t in per_ib.items()} for c, per_ib in tabs.items()}


def add_post_layout(record: dict, extracted: Path) -> dict:
    """Post-layout predictions (design review DR6) from the extracted netlist, for every
    corner and bias of the record; the device-level ones stay in "predictions"."""
    from ..model import postlayout
    nets = {n for d in record["devices"] for n in d["nets"].values()} | set(record["ports"])
    w = postlayout.wiring(postlayout.read(extracted, nets), postlayout.cascode_sources(record["devices"]),
                          postlayout.mirror_inputs(record["devices"]))
    outputs = record["variants"][record["cell"]]["outputs"]
    out = {}
    for corner, per_ib in record["tables_bare"].items():
        temp = record["corners"][corner]["temp_c"]
        out[corner] = {ib: {k: round(v, 6) for k, v in
                            postlayout.predict(t, float(ib) * 1e-6, temp, w, outputs).items()}
                       for ib, t in per_ib.items()}
    record["post_layout"] = out
    record["wiring"] = {"source": str(extracted), "rx_series_ohm": round(w["rx_series_ohm"], 4),
                        "c_ff": {k: round(v, 3) for k, v in sorted(w["c_ff"].items())},
                        "y_caps_ff": {k: round(v, 4) for k, v in sorted(w["y_caps_ff"].items())},
                        "cz_wire_ff": {k: round(v, 3) for k, v in sorted(w["cz_wire_ff"].items())}}
    return record


def spice_view(cell, record: dict) -> str:
    supply = record["variants"][cell.name]["supply_ua"]
    header = (f"* {cell.name}: EXCCII conveyor, the LVS reference.\n"
              f"* Generated by {GENERATOR}; do not edit.\n"
              f"* Sized for IB = {record['ib_range_ua'][0]:g} to {record['ib_range_ua'][1]:g} uA; "
              f"nominal IB {record['ib_ua']:g} uA; predicted supply at nominal IB "
              f"{supply['tt']:.1f} uA at tt.\n"
              f"* Ports: {' '.join(cell.ports)} (Z1P is Z1+, Z1N is Z1-, and so on).")
    return cell.subckt(header)


def write(record: dict, cells: dict, folder: Path) -> list[Path]:
    """folder/sizing.json and a netlist for each cell.

    cells/*.spice are the committed copies (make views); signoff's rebuilt check holds them
    equal to the ones just built.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out_json = folder / "sizing.json"
    out_json.write_text(json.dumps(record, indent=1) + "\n")
    paths = [out_json]
    for name, cell in cells.items():
        path = folder / f"{name}.spice"
        path.write_text(spice_view(cell, record))
        paths.append(path)
    return paths
