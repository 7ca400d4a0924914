"""The loop filter's coefficients and their dependence on the amplifier's gain."""

from dataclasses import dataclass, replace

import numpy as np

RATE = 1.3e6 / 13  # conversions per second
BAND = 2e3  # Hz


@dataclass(frozen=True)
class Filter:
    """u1[n] = p1*u1[n-1] + b1*r[n], u2[n] = p2*u2[n-1] + b2a*u1[n] + b2b*r[n], f[n] = alpha*u2[n]."""

    p1: float
    b1: float
    p2: float
    b2a: float
    b2b: float
    alpha: float = 1.0

    def weight(self, g):
        """g*alpha, the held u2 referred to the top plates at the comparator."""
        return g * self.alpha


def ideal(weight):
    """Lossless integrators whose NTF is exactly (1 - z^-1)^2 with the given g*alpha."""
    return Filter(p1=1.0, b1=1.0, p2=1.0, b2a=1 / weight, b2b=1 / weight)


def designed(p, weight):
    """The FIR loop (1 - p z^-1)^2 for the given g*alpha, with b1 = b2a + b2b as the circuit ties them."""
    b2b = p / weight

    # g*b1*b2a = p and b1 = b2a + b2b give b1^2 - b2b*b1 - p/weight = 0
    b1 = (b2b + np.sqrt(b2b**2 + 4 * p / weight)) / 2
    return Filter(p1=p, b1=b1, p2=p, b2a=b1 - b2b, b2b=b2b)


def at_gain(loop, factor, ratios):
    """The filter with the amplifier gain scaled by factor.

    A finite-gain integrator has 1 - p = 1/(A*Ci/Cs + k), where Cs is the capacitance dumped into it
    and k gathers Ci, Cs and the virtual ground's own capacitance. Its input weights add up to
    A*(1 - p) in the ratio of their sampling caps. ratios = (Ci1/Cs1, Ci2/(Cs2a + Cs2b)).
    """
    first, second = ratios
    gain1 = loop.b1 / (1 - loop.p1)
    rest1 = 1 / (1 - loop.p1) - gain1 * first
    total2 = loop.b2a + loop.b2b
    gain2 = total2 / (1 - loop.p2)
    rest2 = 1 / (1 - loop.p2) - gain2 * second
    p1 = 1 - 1 / (factor * gain1 * first + rest1)
    p2 = 1 - 1 / (factor * gain2 * second + rest2)
    share = factor * gain2 * (1 - p2) / total2
    return replace(loop, p1=p1, b1=factor * gain1 * (1 - p1), p2=p2, b2a=share * loop.b2a, b2b=share * loop.b2b)


def _terms(loop, weight):
    first = weight * (loop.b1 * loop.b2a + loop.b2b) - loop.p1 - loop.p2
    second = loop.p1 * loop.p2 - weight * loop.b2b * loop.p1
    return first, second


def ntf(loop, weight, frequencies, rate=RATE):
    z = np.exp(-2j * np.pi * np.asarray(frequencies, float) / rate)  # z^-1
    first, second = _terms(loop, weight)
    return (1 - loop.p1 * z) * (1 - loop.p2 * z) / (1 + first * z + second * z**2)


def poles(loop, weight):
    first, second = _terms(loop, weight)
    return np.roots([1, first, second])


def stable(loop, weight):
    return bool(np.max(np.abs(poles(loop, weight))) < 1)
