"""Spread of the amplifier's common-mode ratio from the kit's mismatch data (architecture
section 3.3, design review DR4).

In the improved circuit the common-mode current reaches Y1 and Y2 through R1 and R3, and
Ix = (beta2 Vy2 - beta1 Vy1) / (RC + Rx1 + Rx2), so the ratio Acm / Ad is
(R3 - R1) / R + (beta2 - beta1): the alphas and the Rx are common to both inputs. Its sigma
is the root sum of the rppd pair term and the conveyor beta term.

The pair term follows the kit's r3_cmc model (libs.tech/verilog-a/r3_cmc, with sw_mman = 1):
a leg of drawn w and l (um) moves its sheet resistance by smm_rsh / sqrt(w l) percent, its
width by smm_w / sqrt(l) and its length by smm_l / sqrt(w) (um), each times a draw of mean
one and sigma one (resistors_mod_mismatch.lib). The heads (rzspec / w) do not move.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .ports import ModelError

SMM_KEYS = ("smm_rsh", "smm_w", "smm_l")


def rppd_smm(lib_text: str) -> dict:
    """smm_rsh (%um), smm_w and smm_l (um^1.5) of rppd's model in resistors_mod_mismatch.lib."""
    m = re.search(r"^\.model\s+res_rppd\s+r3_cmc(.*?)(?=^\.ends|^\.model|\Z)", lib_text,
                  re.M | re.S | re.I)
    if not m:
        raise ModelError("no rppd model (res_rppd r3_cmc) in the mismatch library")
    out = {}
    for key in SMM_KEYS:
        found = re.search(rf"^\+\s*{key}\s*=\s*([-+\d.eE]+)", m.group(1), re.M)
        if not found:
            raise ModelError(f"the rppd model gives no {key}")
        out[key] = float(found.group(1))
        if not out[key] >= 0:
            raise ModelError(f"{key} = {out[key]} is negative")
    return out


def read_smm(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no mismatch library {path}")
    return rppd_smm(path.read_text(encoding="latin-1"))


def leg_sigma(w_um: float, l_um: float, smm: dict, body_fraction: float = 1.0) -> float:
    """Relative sigma of one leg's resistance: its body's part of the three terms."""
    if not (w_um > 0 and l_um > 0 and 0 < body_fraction <= 1):
        raise ModelError(f"a leg of {w_um} x {l_um} um, body fraction {body_fraction}")
    rsh = 0.01 * smm["smm_rsh"] / math.sqrt(w_um * l_um)
    width = smm["smm_w"] / math.sqrt(l_um) / w_um
    length = smm["smm_l"] / math.sqrt(w_um) / l_um
    return body_fraction * math.sqrt(rsh ** 2 + width ** 2 + length ** 2)


def pair_sigma(legs: int, w_um: float, l_um: float, smm: dict,
               body_fraction: float = 1.0) -> float:
    """Sigma of (R3 - R1) / R for two equal resistors of legs series legs each."""
    if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
        raise ModelError(f"{legs!r} legs")
    return math.sqrt(2.0) * leg_sigma(w_um, l_um, smm, body_fraction) / math.sqrt(legs)


def cm_sigma(resistor_pair: float, beta_pair: float) -> float:
    """Sigma of the common-mode ratio: the two terms are independent."""
    if resistor_pair < 0 or beta_pair < 0:
        raise ModelError("a sigma can't be negative")
    return math.hypot(resistor_pair, beta_pair)


def sample_sigma(values: list) -> float:
    """Standard deviation of samples (n - 1); fewer than three fail."""
    v = [float(x) for x in values]
    if len(v) < 3 or not all(math.isfinite(x) for x in v):
        raise ModelError(f"{len(v)} samples, or one not finite: no sigma")
    mean = sum(v) / len(v)
    return math.sqrt(sum((x - mean) ** 2 for x in v) / (len(v) - 1))
