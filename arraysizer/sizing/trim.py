from __future__ import annotations

import math

TAPS = 32
CENTRE = (TAPS - 1) / 2       # the reset code sits between taps 15 and 16
STEP_MAX = 2.0e-4             # of R3: a 95 % chance of passing 55 dB (DR17)
COVER_SIGMAS = 5.0            # the half-range covers five sigma of the untrimmed ratio
LEG_LONG = 0.05               # the rppd_leg_long fault: one leg's body 5 % long
ROW_ERROR = 0.0018            # the common-mode ratio that 55 dB allows, 1.78e-3
RULE_FACTOR = 0.7


class TrimError(ValueError):
    """The trim can't be sized, or a measurement can't be trimmed."""


def leg_shift(body_fraction: float, legs: int) -> float:
    """How far one R1 leg drawn 5 % long moves R1: only its body grows."""
    if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
        raise TrimError(f"{legs!r} legs")
    if not 0 < body_fraction <= 1:
        raise TrimError(f"body fraction {body_fraction!r} is outside 0..1")
    return LEG_LONG * body_fraction / legs


def rule_limit(body_fraction: float, legs: int) -> float:
    """The largest half-range that still leaves a 5 % long leg failing 55 dB with margin:
    0.7 x (5 % x Rbody / R / legs) - 0.18 % (DR18)."""
    return RULE_FACTOR * leg_shift(body_fraction, legs) - ROW_ERROR


def design(sigma: float, r3_ohm: float, legs: int, body_fraction: float) -> dict:
    """The half-range that covers COVER_SIGMAS of the untrimmed ratio, its step over TAPS,
    and the trim element's resistance; fails when the step or the leg rule is broken."""
    if not (math.isfinite(sigma) and sigma > 0 and r3_ohm > 0):
        raise TrimError(f"sigma {sigma!r} and R3 {r3_ohm!r} must be positive")
    half = COVER_SIGMAS * sigma
    step = 2 * half / (TAPS - 1)
    limit = rule_limit(body_fraction, legs)
    if step > STEP_MAX:
        raise TrimError(f"a step of {step:.3g} of R3 is coarser than {STEP_MAX:g}: "
                        f"sigma {sigma:.3g} needs more taps")
    if half >= limit:
        raise TrimError(f"a half-range of {half:.3g} breaks the leg rule's {limit:.3g} for "
                        f"{legs} legs: a 5 % long leg could be trimmed out")
    return {"taps": TAPS, "half_range": half, "step": step, "rule_limit": limit,
            "element_ohm": 2 * half * r3_ohm, "leg_shift": leg_shift(body_fraction, legs)}


def code_for(low: float, high: float) -> int:
    """The code nearest the zero of the common-mode ratio, from the ratios measured at the
    two end codes: the ratio moves in equal steps between them. Held to the taps."""
    for name, value in (("code 0", low), (f"code {TAPS - 1}", high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TrimError(f"the ratio measured at {name}, {value!r}, is not a number")
    slope = (high - low) / (TAPS - 1)
    if slope == 0:
        raise TrimError(f"the ratio is {low!r} at both end codes: the trim does not act")
    return int(min(TAPS - 1, max(0, math.floor(-low / slope + 0.5))))


def residual(ratio: float, step: float) -> float:
    """The ratio left after the trim is set, for a ratio at the centre of the range and
    steps of step per code."""
    if not (math.isfinite(step) and step > 0):
        raise TrimError(f"step {step!r} must be positive")
    code = code_for(ratio - CENTRE * step, ratio + CENTRE * step)
    return ratio + (code - CENTRE) * step


def cmrr_db(ratio: float) -> float:
    return math.inf if ratio == 0 else -20.0 * math.log10(abs(ratio))
