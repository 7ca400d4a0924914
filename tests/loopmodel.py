"""A SAR quantizer in the second-order error-feedback loop, for the shaping tests."""

import numpy as np

from model import loop

LSB = 2.0 / 512 * 0.95  # volts at the top plates

# Loop filter at trim code 12 (loop_filter bench, schematic, tt)
DESIGN = {"p1": 0.899588, "b1": 0.796725, "p2": 0.900977, "b2a": 0.436296, "b2b": 0.34696}
CAP_RATIO = {"first": 377 / 400, "second": 540 / (306 + 242)}  # Ci over the caps dumped into it


def at_gain(coefficients, factor):
    """The filter's coefficients with the amplifier gain scaled by factor, as the model scales them."""
    scaled = loop.at_gain(loop.Filter(**coefficients), factor, (CAP_RATIO["first"], CAP_RATIO["second"]))
    return {name: getattr(scaled, name) for name in coefficients}


def run(inputs, coefficients=DESIGN, alpha=0.87, g=2.98, offset=0.0):
    """States r, u1, u2, f of each conversion and its code, for inputs in LSB."""
    c = coefficients
    u1 = u2 = f = 0.0
    states = []
    codes = []
    for level in inputs:
        volts = level * LSB
        code = 0
        for bit in range(8, -1, -1):
            trial = code + (1 << bit)
            if volts - (trial - 256) * LSB + g * f + offset > 0:
                code = trial
        r = volts - (code - 256) * LSB
        u1 = c["p1"] * u1 + c["b1"] * r
        u2 = c["p2"] * u2 + c["b2a"] * u1 + c["b2b"] * r
        f = alpha * u2
        states.append((r, u1, u2, f))
        codes.append(code - 256)
    return tuple(np.array([state[index] for state in states]) for index in range(4)), np.array(codes)


def bench_inputs():
    """Inputs in LSB: eight at -1/4 FS, sixteen at +1/4 FS and eight 0.37 LSB above it."""
    return [-64.0] * 8 + [64.0] * 16 + [64.37] * 8
