"""Figures of the convert bench: the worst code error at the code-centre inputs, and the noise shaping that
the loop's states show over every valid code after CAL_DONE."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, cputime, report, shaping
from .waves import WaveError, run_file

CENTRE = 0.1  # LSB; inputs closer than this to a code centre are judged by their code error
LEAST_HELD_STEP = 10e-3  # volts of f between the two signs of the weight run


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


def second_pair_weight(waves, high):
    """g of the run in which the amplifier outputs were driven, so that the hold carried f of both signs.

    Each conversion ends with its top-plate residue r balancing g*f within one decision, so
    g = -(mean r at f > 0 - mean r at f < 0)/(mean f at f > 0 - mean f at f < 0).
    """
    times, _, _ = codes.calibrated_codes(waves, high)
    residue = codes.loop_states(waves, times, high)[0]
    instants, _ = codes.sampled_inputs(waves, times, high)
    held = codes.sample(waves.time, waves["fp"] - waves["fn"], instants)
    high_side, low_side = held > 0, held < 0
    if not high_side.any() or not low_side.any():
        raise ValueError("the weight run holds f of one sign only")
    step = held[high_side].mean() - held[low_side].mean()
    if step < LEAST_HELD_STEP:
        raise ValueError(f"the weight run moved f by {1e3 * step:.1f} mV only")
    return float(-(residue[high_side].mean() - residue[low_side].mean()) / step)


def measure():
    waves = run_file("convert.dat")
    high = report.logic_high()
    found, times, values, expected = figures(waves, high)
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("expected: " + " ".join(str(int(value)) for value in expected))

    # The analysis time covers the weight run too, so its conversions are counted.
    weighed = run_file("weight.dat")
    _, extra, _ = codes.calibrated_codes(weighed, high)
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log",
                                                                  found["conversions"] + len(extra))

    # A run whose loop cannot be read still reports its codes, and the shaping figures are missing.
    try:
        weight = second_pair_weight(weighed, high)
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
