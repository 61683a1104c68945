from __future__ import annotations

import dataclasses
import functools
import re
from pathlib import Path

from .runner import KitError, models_dir

MODEL_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"
TYPICAL = "res_typ"
_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclasses.dataclass(frozen=True)
class RppdModel:
    """The kit's rppd at its typical corner, in um, ohm and fF."""
    sheet_ohm: float          # rsh_rppd of res_typ
    width_offset_um: float    # the subcircuit's weff - w plus the model's xw
    head_ohm_um: float        # rzspec: each head is rzspec / w
    head_um: float            # lhead, which carries body capacitance beyond the drawn length
    area_ff_um2: float        # cax
    edge_ff_um: float         # cpx


def _block(text: str, start: str, end: str, path: Path) -> str:
    match = re.search(rf"^{start}\b.*?^{end}\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no {start!r} ... {end!r} block")
    return match.group(0)


def _value(block: str, pattern: str, path: Path, name: str) -> float:
    match = re.search(pattern, block, re.M | re.I)
    if not match:
        raise KitError(f"{path}: no {name} for rppd")
    return float(match.group(1))


def read_model(folder: Path) -> RppdModel:
    models = Path(folder) / MODEL_FILE
    corners = Path(folder) / CORNER_FILE
    for path in (models, corners):
        if not path.is_file():
            raise KitError(f"missing model file: {path}")
    subckt = _block(models.read_text(), r"\.subckt\s+rppd", r"\.ends\s+rppd", models)
    model = _block(subckt, r"\.model\s+res_rppd", r"\.ends", models)
    typical = _block(corners.read_text(), rf"\.lib\s+{TYPICAL}", r"\.endl", corners)

    def parameter(block, name, path=models):
        return _value(block, rf"^\+?\s*{name}\s*=\s*{_NUMBER}\s*(?:;.*)?$", path, name)

    # The subcircuit widens the drawn width, and the r3_cmc model widens it again by xw (in
    # um); a resistance from the drawn width needs both, 0.3 % of a 2 um leg.
    weff = _value(subckt, rf"^\+?\s*weff\s*=\s*w\s*\+\s*{_NUMBER}\s*$", models, "weff = w + offset")
    figures = (_value(typical, rf"\.param\s+rsh_rppd\s*=\s*{_NUMBER}", corners, f"rsh_rppd in {TYPICAL}"),
               weff * 1e6 + parameter(model, "xw"), parameter(subckt, "rzspec") * 1e6,
               parameter(subckt, "lhead") * 1e6, parameter(subckt, "cax") * 1e15,
               parameter(subckt, "cpx") * 1e15)
    return RppdModel(*(round(x, 12) for x in figures))


@functools.cache
def model() -> RppdModel:
    return read_model(models_dir())
