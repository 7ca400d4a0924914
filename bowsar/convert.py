"""Figures of the convert bench: the worst code error at the code-centre inputs, and CPU time."""

import os
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .waves import run_file

CENTRE = 0.1  # LSB; inputs closer than this to a code centre are judged by their code error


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


def measure():
    waves = run_file("convert.dat")
    high = report.logic_high()
    found, _, values, expected = figures(waves, high)
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("expected: " + " ".join(str(int(value)) for value in expected))
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log",
                                                                  found["conversions"])
    return found


if __name__ == "__main__":
    report.run("convert", measure)
