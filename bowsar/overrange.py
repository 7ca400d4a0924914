"""Figures of the overrange bench: how many conversions the codes take to return after an input beyond full scale."""

import os
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .waves import run_file

FULL_SCALE = 1.0  # V, differential
CENTRE = 0.1  # LSB
WITHIN = 1.0  # LSB
SETTLED = 3  # conversions at the end of the record that must lie within WITHIN


def phases(volts):
    """Slices of the conversions before, beyond full scale and after the return, from the sampled inputs."""
    beyond = np.abs(np.asarray(volts)) > FULL_SCALE
    marked = np.flatnonzero(beyond)
    if not len(marked):
        raise ValueError("no conversion sampled an input beyond full scale")
    first, last = marked[0], marked[-1] + 1
    if not beyond[first:last].all():
        raise ValueError("the conversions beyond full scale are not one run")
    if first == 0:
        raise ValueError("no conversion comes before the input beyond full scale")
    if len(volts) - last < 2 * SETTLED:
        raise ValueError(f"fewer than {2 * SETTLED} conversions follow the return to the range")
    return slice(0, first), slice(first, last), slice(last, len(volts))


def recovery(errors, within=WITHIN):
    """Conversions from the return until every later code lies within 'within' LSB."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > within)
    return int(outside[-1] + 1) if len(outside) else 0


def level(exact, part, name):
    """The code of a stretch of conversions at one in-range input, which must be a code centre."""
    expected = np.round(exact[part])
    if np.any(np.abs(exact[part] - expected) > CENTRE) or len(np.unique(expected)) != 1:
        raise ValueError(f"the conversions {name} do not sample one code centre")
    return expected


def figures(waves, high):
    times, values, _ = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)
    before, beyond, after = phases(volts)
    exact = volts / codes.LSB
    start, back = level(exact, before, "before the overrange"), level(exact, after, "after the return")

    # OFFSET
    # As in the convert bench, the mean of the errors' means at each level. The return level takes
    # only its last SETTLED conversions, which the figure needs settled anyway, so that a slow
    # recovery does not lean on the offset.
    returned = values[after] - back
    offset = (np.mean(values[before] - start) + np.mean(returned[-SETTLED:])) / 2
    errors = returned - offset

    count = recovery(errors)
    if count > len(errors) - SETTLED:
        raise ValueError(f"the codes lie within {WITHIN:g} LSB in fewer than the last {SETTLED} conversions")
    return {
        "recovery_conversions": count,
        "first_error_lsb": float(errors[0]),
        "worst_error_lsb": float(np.max(np.abs(errors))),
        "beyond_code_min": int(np.min(values[beyond])),
        "beyond_code_max": int(np.max(values[beyond])),
        "offset_lsb": float(offset),
        "conversions": len(values),
    }, values, np.concatenate([start, np.round(exact[beyond]), back]), errors


def measure():
    waves = run_file("overrange.dat")
    found, values, expected, errors = figures(waves, report.logic_high())
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("inputs (LSB): " + " ".join(str(int(value)) for value in expected))
    print("error after the return (LSB): " + " ".join(f"{error:+.2f}" for error in errors))
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log",
                                                                  found["conversions"])
    return found


if __name__ == "__main__":
    report.run("overrange", measure)
