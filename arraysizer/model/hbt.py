"""npn13G2 model values read from the kit, and the closed-form Rx they give.

Rx of the npn-only loop (architecture section 3.1, design review DR7):
  Rx = NF VT / (2 IB) + RE + RB / (beta + 1) + 3 NF VT / (IB (beta + 1))
The first term is the CCCII paper's eq. 6 (section II) with the model's ideality NF;
RE and RB = RBX + RBI are the VBIC resistances of Q4 (Nx = 2) at the temperature, scaled
by the corner's vbic_re and vbic_rbx; the last term is B4's impedance (the diodes Q2, Q3
and Q1's emitter, each NF VT / IB) seen through Q4's base.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..kit.runner import models_dir
from .conveyor import KELVIN_0C, vt_v
from .ports import ModelError

_PARAM = re.compile(r"^\+\s*(\w+)\s*=\s*'?([^'\s]+)'?", re.M)


@lru_cache(maxsize=None)
def _model_text() -> str:
    path = models_dir() / "sg13g2_hbt_mod.lib"
    if not path.is_file():
        raise ModelError(f"no npn13G2 model file: {path}")
    return path.read_text(encoding="latin-1")


def model_params(nx: int = 2, corner: str = "typ") -> dict:
    """NF, RE, RBX, RBI, XRE, XRB, TNOM of the npn13G2 VBIC model for Nx emitters."""
    text = _model_text()
    start = text.find(".model npn13G2_NX_vbic")
    if start < 0:
        raise ModelError("the kit's model file has no npn13G2_NX_vbic")
    block = text[start:text.find(".ends", start)]
    raw = {k: v for k, v in _PARAM.findall(block)}
    factors = corner_factors(corner)
    env = {"Nx": float(nx), **factors}
    out = {}
    for key in ("nf", "re", "rbx", "rbi", "xre", "xrb", "tnom"):
        if key not in raw:
            raise ModelError(f"the npn13G2 model has no {key}")
        try:
            out[key] = float(eval(raw[key], {"__builtins__": {}}, env))  # kit expressions
        except Exception as exc:
            raise ModelError(f"npn13G2 {key} = {raw[key]!r} does not evaluate") from exc
    return out


def corner_factors(corner: str) -> dict:
    """The .param lines of cornerHBT.lib's hbt_<corner> section."""
    path = models_dir() / "cornerHBT.lib"
    if not path.is_file():
        raise ModelError(f"no {path}")
    text = path.read_text(encoding="latin-1")
    m = re.search(rf"^\.LIB hbt_{re.escape(corner)}\s*$(.*?)^\.ENDL", text, re.M | re.S)
    if not m:
        raise ModelError(f"cornerHBT.lib has no section hbt_{corner}")
    return {k: float(v) for k, v in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+\d.eE]+)", m.group(1),
                                                re.M)}


def rx_closed_form_ohm(ib_a: float, temp_c: float, beta: float, corner: str = "typ",
                       nx: int = 2) -> float:
    """Rx of the loop from the model's values; see the module text."""
    if not ib_a > 0 or not beta > 0:
        raise ModelError(f"IB and beta must be positive, got {ib_a!r}, {beta!r}")
    p = model_params(nx, corner)
    t_ratio = (temp_c + KELVIN_0C) / (p["tnom"] + KELVIN_0C)
    re_ohm = p["re"] * t_ratio ** p["xre"]
    rb_ohm = (p["rbx"] + p["rbi"]) * t_ratio ** p["xrb"]
    nvt = p["nf"] * vt_v(temp_c)
    return nvt / (2 * ib_a) + re_ohm + rb_ohm / (beta + 1) + 3 * nvt / (ib_a * (beta + 1))
