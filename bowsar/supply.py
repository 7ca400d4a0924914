"""Figures of the supply bench: the shift of the mean code across a step of the analog supply."""

import numpy as np

from . import codes, report
from .waves import WaveError, run_file

WARM_UP = 2
WINDOW = 8


def figures(waves, high, step_time):
    times, values, _ = codes.calibrated_codes(waves, high)
    instants, _ = codes.sampled_inputs(waves, times, high)
    before = values[(instants < step_time)][WARM_UP:]
    after = values[instants > step_time]
    if len(before) < WINDOW or len(after) < WINDOW:
        raise WaveError(f"{len(before)} conversions before the step and {len(after)} after it, where {WINDOW} of each are needed")
    before, after = before[-WINDOW:], after[:WINDOW]
    return {"code_shift_lsb": abs(float(np.mean(after) - np.mean(before))),
            "mean_before": float(np.mean(before)), "mean_after": float(np.mean(after))}


def measure():
    waves = run_file("supply.dat")
    step = codes.crossings(waves.time, np.abs(waves["vdda"] - waves["vdda"][0]), 0.03, rising=True)
    if not len(step):
        raise WaveError("the analog supply never stepped")
    return figures(waves, report.logic_high(), step[0])


if __name__ == "__main__":
    report.run("supply", measure)
