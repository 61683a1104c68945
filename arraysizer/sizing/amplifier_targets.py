from __future__ import annotations

import math
import tomllib
from pathlib import Path

from ..model import conveyor
from . import exccii
from .exccii import TargetError, check_corners, check_table, corners_of, load_targets

TEMP_NOMINAL_C = 27.0
# Square arrays of Q_B units around one Q_A: N = k^2 - 1.
PTAT_RATIOS = (8, 24, 48)
NEED = {"limits": str, "gain_db": float, "gain_band_db": float, "bandwidth_mhz": float,
        "supply_ma": float, "ib_max_ua": float, "vref_v": float, "e1_headroom_v": float,
        "iout_full_scale_ua": float, "iin_cm_full_scale_ua": float, "load_bias_v": float,
        "r1_legs": int, "r1_body_um2": float, "rc_over_2rx": float, "r6_over_rx": float,
        "ptat_dvbe_min_mv": float}
POSITIVE = ("gain_band_db", "bandwidth_mhz", "supply_ma", "ib_max_ua", "e1_headroom_v",
            "iout_full_scale_ua", "r1_body_um2", "rc_over_2rx", "r6_over_rx",
            "ptat_dvbe_min_mv")
R1_LEGS = (6, 8)              # architecture section 3.3
VREF_RANGE_V = exccii.VY_RANGE_V
GAIN_RANGE_DB = (6.0, 46.0)


def load(path: Path) -> dict:
    """The [cmia] table of the targets file, checked before any simulation."""
    data = load_targets(path)
    if "cmia" not in data:
        raise TargetError(f"{path}: no [cmia] table")
    t = data["cmia"]
    check_table(path, "cmia", t, NEED)
    for key in POSITIVE:
        if not t[key] > 0:
            raise TargetError(f"{path}: [cmia] {key} = {t[key]!r} must be above zero")
    if t["iin_cm_full_scale_ua"] < 0:
        raise TargetError(f"{path}: [cmia] iin_cm_full_scale_ua can't be negative")
    if not GAIN_RANGE_DB[0] <= t["gain_db"] <= GAIN_RANGE_DB[1]:
        raise TargetError(f"{path}: [cmia] gain_db = {t['gain_db']:g} is outside "
                          f"{GAIN_RANGE_DB[0]:g}..{GAIN_RANGE_DB[1]:g} dB, which three "
                          f"conveyors and rppd resistors can give")
    if not R1_LEGS[0] <= t["r1_legs"] <= R1_LEGS[1]:
        raise TargetError(f"{path}: [cmia] r1_legs = {t['r1_legs']} is outside "
                          f"{R1_LEGS[0]}..{R1_LEGS[1]} (architecture section 3.3)")
    for key in ("vref_v", "load_bias_v"):
        if not VREF_RANGE_V[0] <= t[key] <= VREF_RANGE_V[1]:
            raise TargetError(f"{path}: [cmia] {key} = {t[key]:g} V is outside "
                              f"{VREF_RANGE_V[0]:g}..{VREF_RANGE_V[1]:g} V, where the "
                              f"conveyors' Y and Z can sit")
    return data


def spec_row(limits: Path, name: str) -> dict:
    """The specification's row name."""
    data = tomllib.loads(Path(limits).read_text())
    for row in data.get("spec", []):
        if row.get("name") == name:
            return row
    raise TargetError(f"{limits}: no {name} row")


def supply_row(limits: Path) -> tuple[float, float]:
    """(limit in mA, vdd in V) of the specification's supply row."""
    row = spec_row(limits, "supply")
    vdd = row.get("at", {}).get("vdd")
    if not isinstance(vdd, (int, float)) or not isinstance(row.get("max"), (int, float)):
        raise TargetError(f"{limits}: the supply row has no max or no vdd")
    return float(row["max"]), float(vdd)


def row_min(limits: Path, name: str) -> float:
    """The min of the specification's row name."""
    low = spec_row(limits, name).get("min")
    if not isinstance(low, (int, float)):
        raise TargetError(f"{limits}: the {name} row has no min")
    return float(low)


def ptat_ratio(dvbe_min_mv: float) -> int:
    """The smallest centred array whose VT ln N at 27 C reaches dvbe_min_mv."""
    vt_mv = conveyor.vt_v(TEMP_NOMINAL_C) * 1e3
    for n in PTAT_RATIOS:
        if vt_mv * math.log(n) >= dvbe_min_mv:
            return n
    raise TargetError(f"ptat_dvbe_min_mv = {dvbe_min_mv:g} mV needs N above {PTAT_RATIOS[-1]}")


def check_targets(targets_path: Path, root: Path) -> tuple:
    """Every check of the amplifier's targets that needs no simulation. Returns the [cmia]
    table, its limits file, the corners, the supply row's vdd and the PTAT ratio."""
    data = load(targets_path)
    t = data["cmia"]
    limits = root / t["limits"]
    corners = corners_of(limits)
    check_corners(corners)
    row_ma, row_vdd = supply_row(limits)
    if t["supply_ma"] > row_ma:
        raise TargetError(f"supply_ma = {t['supply_ma']:g} mA is above the supply row's "
                          f"{row_ma:g} mA")
    n_ratio = ptat_ratio(t["ptat_dvbe_min_mv"])
    if not any(c.name == "tt" for c in corners):
        raise TargetError(f"{limits}: no tt corner, where the tool sets IB and VREF")
    return t, limits, corners, row_vdd, n_ratio


def check(predictions: dict, t: dict, corners: list, full_out: float) -> None:
    """Each corner's gain within the band, the worst bandwidth, the supply, E1's headroom and
    the class A limit |Ix| < 2 IB at full scale."""
    for c in corners:
        p = predictions[c.name]
        if abs(p["gain_db"] - t["gain_db"]) > t["gain_band_db"]:
            raise TargetError(f"gain {p['gain_db']:.2f} dB at {c.name} is outside "
                              f"{t['gain_db']:g} +- {t['gain_band_db']:g} dB")
        if p["f3db_mhz"] < t["bandwidth_mhz"]:
            raise TargetError(f"bandwidth {p['f3db_mhz']:.1f} MHz at {c.name} is under "
                              f"{t['bandwidth_mhz']:g} MHz")
        if p["idd_ma"] > t["supply_ma"] * 1.001:
            raise TargetError(f"supply {p['idd_ma']:.3f} mA at {c.name} is above "
                              f"{t['supply_ma']:g} mA")
        if p["e1_headroom_v"] < t["e1_headroom_v"]:
            raise TargetError(f"E1 headroom {p['e1_headroom_v']:.3f} V at {c.name} is under "
                              f"{t['e1_headroom_v']:g} V at full scale")
        if full_out > 2 * p["ib_ua"] * 1e-6:
            raise TargetError(f"full-scale output {full_out * 1e6:g} uA at {c.name} passes "
                              f"the class A limit 2 IB = {2 * p['ib_ua']:.1f} uA")


def check_crossings(supply_ma: dict, e1_headroom_v: dict, t: dict) -> None:
    """The supply at the hot crossings and E1's headroom at the cold ones."""
    for x, v in supply_ma.items():
        if v > t["supply_ma"] * 1.001:
            raise TargetError(f"supply {v:.3f} mA at the crossing {x} is above "
                              f"{t['supply_ma']:g} mA")
    for x, v in e1_headroom_v.items():
        if v < t["e1_headroom_v"]:
            raise TargetError(f"E1 headroom {v:.3f} V at the crossing {x} is under "
                              f"{t['e1_headroom_v']:g} V at full scale")
