"""The 40-sample CMRR statistic (architecture section 9, design review DR4).

Each mismatch sample has a signed common-mode to differential ratio r, normal with mean 0
and standard deviation sigma. Its CMRR is -20 log10 |r| dB. With r = sigma z, z standard
normal, CMRR = -20 log10(sigma) + Y, Y = -20 log10 |z|, whose distribution does not depend
on sigma: Y = c ln(z^2), c = -10 / ln 10, and ln(z^2) has the cumulants of a log-chi-square
of one degree of freedom: psi(1/2) + ln 2 and psi'(1/2) = pi^2 / 2.
  mean(Y) = c (psi(1/2) + ln 2) = 5.517 dB;  sd(Y) = |c| pi / sqrt(2) = 9.648 dB.
The signoff statistic over n samples is S = mean - 3 sd (sd with n - 1). S also shifts by
-20 log10(sigma), so the tool draws the distribution of S for sigma = 1 once, with a fixed
seed, and shifts it.
"""
from __future__ import annotations

import math
from functools import lru_cache

import numpy as np
from scipy.special import digamma

from .ports import ModelError

C_DB = -10.0 / math.log(10.0)
SAMPLES = 40
TRIALS = 200_000
SEED = 20261225


def y_mean_db() -> float:
    """mean(Y) = c (psi(1/2) + ln 2)."""
    return C_DB * (digamma(0.5) + math.log(2.0))


def y_sd_db() -> float:
    """sd(Y) = |c| sqrt(psi'(1/2)) = |c| pi / sqrt(2)."""
    return abs(C_DB) * math.pi / math.sqrt(2.0)


def _check_sigma(sigma: float) -> float:
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 < sigma < 1:
        raise ModelError(f"sigma of cm_ratio = {sigma!r}: must lie in 0..1")
    return float(sigma)


def cmrr_mean_db(sigma: float) -> float:
    """Mean CMRR of one sample: -20 log10(sigma) + 5.517 dB."""
    return -20.0 * math.log10(_check_sigma(sigma)) + y_mean_db()


def asymptote_db(sigma: float) -> float:
    """Mean minus 3 sd of CMRR over infinitely many samples: -20 log10(sigma) - 23.43 dB."""
    return cmrr_mean_db(sigma) - 3.0 * y_sd_db()


def statistic(cmrr_db: np.ndarray, axis: int = -1) -> np.ndarray:
    """S = mean - 3 sd (sd with n - 1), the 3sigma statistic of the specification."""
    cmrr_db = np.asarray(cmrr_db, dtype=float)
    if cmrr_db.shape[axis] < 2:
        raise ModelError("the statistic needs two samples or more")
    return cmrr_db.mean(axis=axis) - 3.0 * cmrr_db.std(axis=axis, ddof=1)


@lru_cache(maxsize=4)
def _unit_draws(n: int) -> np.ndarray:
    """S for sigma = 1, TRIALS sets of n samples, fixed seed; sorted."""
    rng = np.random.default_rng(SEED)
    z = rng.standard_normal((TRIALS, n))
    s = statistic(-20.0 * np.log10(np.abs(z)), axis=1)
    s.sort()
    return s


def statistic_quantiles_db(sigma: float, probs=(0.05, 0.5, 0.95), n: int = SAMPLES) -> list:
    """Quantiles of the n-sample statistic for this sigma."""
    shift = -20.0 * math.log10(_check_sigma(sigma))
    return [float(np.quantile(_unit_draws(n), p)) + shift for p in probs]


def pass_probability(sigma: float, limit_db: float, n: int = SAMPLES) -> float:
    """P(S >= limit_db) for a fresh set of n samples."""
    shift = -20.0 * math.log10(_check_sigma(sigma))
    s = _unit_draws(n)
    return float(1.0 - np.searchsorted(s, limit_db - shift, side="left") / s.size)


def sigma_for_pass(limit_db: float, probability: float, n: int = SAMPLES) -> float:
    """The sigma of cm_ratio at which a set of n samples passes limit_db with this probability."""
    if not 0 < probability < 1:
        raise ModelError(f"probability {probability!r} must lie in 0..1")
    q = float(np.quantile(_unit_draws(n), 1.0 - probability))
    return 10.0 ** ((q - limit_db) / 20.0)
