"""Figures of the convert bench: the worst code error at the code-centre inputs, and the noise shaping that
the loop's states show over every valid code after CAL_DONE."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, cputime, report, shaping
from .waves import WaveError, run_file

CENTRE = 0.1  # LSB; inputs closer than this to a code centre are judged by their code error

# Second pair's weight g on the hold network with the comparator firing, from the second_pair bench
# (schematic, make corner-second_pair CORNER=...)
SECOND_PAIR_WEIGHT = {"tt": 2.928, "slow_cold": 3.208, "fast_hot": 2.912}


def figures(waves, high):
    times, values, calibrated = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)
    exact = volts / codes.LSB
    expected = np.round(exact)
    centred = np.abs(exact - expected) < CENTRE
    if not centred.any():
        raise ValueError("no conversion has its input at a code centre")
    return {
        "code_error_lsb": codes.worst_code_error(values[centred], expected[centred]),
        "conversions": len(values),
        "off_centre_conversions": int(np.count_nonzero(~centred)),
        "first_code_us": (times[0] - calibrated) * 1e6,
    }, times, values, expected


def shaping_figures(waves, high, times, weight):
    """In-band NTF from the coefficients fitted to the loop's states and the second pair's weight g."""
    states = codes.loop_states(waves, times, high)
    fitted = shaping.fit(*states)
    loop = weight * fitted["alpha"]
    found = {"shaping_ntf_db": shaping.inband_db(fitted, loop), "shaping_fit_residual_pct": shaping.worst_residual(fitted),
             "shaping_g": weight, "shaping_g_alpha": loop}
    found.update({f"shaping_{name}": fitted[name] for name in ("p1", "b1", "p2", "b2a", "b2b", "alpha")})
    return found, states


def second_pair_weight(corner):
    if corner not in SECOND_PAIR_WEIGHT:
        raise ValueError(f"no second-pair weight is known for corner {corner!r}")
    return SECOND_PAIR_WEIGHT[corner]


def measure():
    waves = run_file("convert.dat")
    high = report.logic_high()
    found, times, values, expected = figures(waves, high)
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("expected: " + " ".join(str(int(value)) for value in expected))
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log", found["conversions"])

    # A run whose loop cannot be read still reports its codes, and the shaping figures are missing.
    try:
        weight = second_pair_weight(os.environ.get("SIGNOFF_CORNER", ""))
        shaped, states = shaping_figures(waves, high, times, weight)
    except (WaveError, ValueError) as error:
        print(f"shaping: {error}", file=sys.stderr)
        return found
    for name, column in zip(("r", "u1", "u2", "f"), states):
        print(f"{name}_mv: " + " ".join(f"{1e3 * value:.3f}" for value in column))
    found.update(shaped)
    return found


if __name__ == "__main__":
    report.run("convert", measure)
