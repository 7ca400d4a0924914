"""The start-up search of the 5-bit gain trim, with the frozen noise of its compares."""

from dataclasses import dataclass
from itertools import product

import numpy as np
from scipy.stats import norm

TRIM_BITS = 5
TARGET_GAIN = 8.0


@dataclass(frozen=True)
class Trim:
    """Static gain at every trim code, the gain at which a compare balances, and the rms of one
    compare's frozen noise as a fraction of the gain."""

    gains: tuple
    null: float
    sigma: float

    def __post_init__(self):
        gains = np.asarray(self.gains, float)
        if gains.shape != (2**TRIM_BITS,) or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
            raise ValueError(f"the trim needs {2**TRIM_BITS} positive gains, one a code")
        if not (self.null > 0 and self.sigma >= 0):
            raise ValueError("the null must be positive and the compare noise not negative")


def search(trim, rng, resets=1):
    """Codes found after 'resets' power-on resets. Each trial keeps its bit when the compare says that
    the gain is low, MSB first, and every compare draws its own noise."""
    gains = np.asarray(trim.gains, float)
    found = np.zeros(resets, dtype=int)
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = found | (1 << bit)
        seen = gains[trial] * (1 + trim.sigma * rng.standard_normal(resets))
        found = np.where(seen < trim.null, trial, found)
    return found


def code_odds(trim):
    """Probability of each code after one reset, from every path through the five compares."""
    gains = np.asarray(trim.gains, float)
    odds = np.zeros(2**TRIM_BITS)
    for decisions in product((0, 1), repeat=TRIM_BITS):
        code, chance = 0, 1.0
        for bit, low in zip(range(TRIM_BITS - 1, -1, -1), decisions):
            trial = code | (1 << bit)
            if trim.sigma > 0:
                keep = norm.cdf((trim.null / gains[trial] - 1) / trim.sigma)
            else:
                keep = float(gains[trial] < trim.null)
            chance *= keep if low else 1 - keep
            code = trial if low else code
        odds[code] += chance
    return odds


def gain_error(trim, codes, target=TARGET_GAIN):
    return np.asarray(trim.gains, float)[codes] / target - 1


def share_outside(trim, rng, resets, limit=0.05, target=TARGET_GAIN):
    """Share of resets whose gain after the search lies more than 'limit' from target."""
    return float(np.mean(np.abs(gain_error(trim, search(trim, rng, resets), target)) > limit))


def expected_share_outside(trim, limit=0.05, target=TARGET_GAIN):
    odds = code_odds(trim)
    return float(np.sum(odds[np.abs(gain_error(trim, np.arange(2**TRIM_BITS), target)) > limit]))
