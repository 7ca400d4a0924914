"""Figures of the convert bench: the worst code error of every valid code after CAL_DONE."""

import os
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .waves import run_file


def figures(waves, high):
    times, values, calibrated = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)
    expected = np.round(volts / codes.LSB)
    return {
        "code_error_lsb": codes.worst_code_error(values, expected),
        "conversions": len(values),
        "first_code_us": (times[0] - calibrated) * 1e6,
    }, values, expected


def measure():
    found, values, expected = figures(run_file("convert.dat"), report.logic_high())
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("expected: " + " ".join(str(int(value)) for value in expected))
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log", found["conversions"])
    return found


if __name__ == "__main__":
    report.run("convert", measure)
