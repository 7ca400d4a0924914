"""The 9-bit binary SAR quantizer on the DAC's own bit weights."""

import numpy as np

BITS = 9
VREF = 1.0  # VREFP - VREFN
LSB = 2 * VREF / 2**BITS  # volts at the input, differential
NOMINAL = 2.0 ** np.arange(BITS - 1, -1, -1)  # MSB first


def check_weights(weights):
    weights = np.asarray(weights, float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)):
        raise ValueError(f"a DAC needs {BITS} finite bit weights, MSB first")
    if np.any(np.abs(weights / NOMINAL - 1) > 0.25):
        raise ValueError(f"bit weights {np.round(weights, 3).tolist()} are not those of a binary array")
    return weights


def drawn_weights(rng, sigma, count=1):
    """Bit weights, MSB first, of arrays whose every unit cap draws its own mismatch (relative sigma).

    Each bit is the sum of its units and the weights are scaled to the array's span, as the weight
    bench scales the simulated ones. The dummy unit draws too, and only moves the span.
    """
    units = np.append(NOMINAL, 1.0).astype(int)
    drawn = np.empty((count, BITS))
    for index in range(count):
        caps = [np.sum(1 + sigma * rng.standard_normal(size)) for size in units]
        drawn[index] = np.array(caps[:BITS]) * (2**BITS - 1) / np.sum(caps[:BITS])
    return drawn


class Sar:
    """Successive approximation on y = x + g*f, with the comparator's noise drawn at every decision.

    Levels are top-plate volts: the DAC and the input reach the main pair through the attenuation beta,
    and the held filter output reaches the second pair already weighted.
    """

    def __init__(self, weights, beta=1.0):
        self.weights = check_weights(weights)
        self.beta = beta
        self.step = beta * LSB
        self._weights = [float(weight) for weight in self.weights]

    def level(self, code):
        """DAC level of an unsigned code against midscale, in top-plate volts."""
        bits = (np.asarray(code)[..., None] >> np.arange(BITS - 1, -1, -1)) & 1
        return (bits @ self.weights - 2 ** (BITS - 1)) * self.step

    def convert(self, top, noise):
        """Unsigned code for the top-plate input 'top' (beta*x plus g*f and offsets), with one noise
        value for each decision, MSB first."""
        code = 0
        kept = 0.0
        for bit, weight in enumerate(self._weights):
            trial = kept + weight
            if top - (trial - 2 ** (BITS - 1)) * self.step + noise[bit] > 0:
                kept = trial
                code |= 1 << (BITS - 1 - bit)
        return code, (kept - 2 ** (BITS - 1)) * self.step
