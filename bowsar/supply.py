"""Figures of the supply bench: the shift of the mean code across a step of the analog supply, and the
loop amplifier's gain across the same step."""

import os
from pathlib import Path

import numpy as np

from . import cal, codes, report
from .waves import WaveError, read, run_file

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


def supply_step(waves):
    step = codes.crossings(waves.time, np.abs(waves["vdda"] - waves["vdda"][0]), 0.03, rising=True)
    if not len(step):
        raise WaveError("the analog supply never stepped")
    return step[0]


def gain_figures(waves, high):
    """Open-loop gain before and after the supply step, at the same trim code."""
    step = supply_step(waves)
    before, code = cal.open_loop_gain(waves, high, (waves.time[0], step))
    after, code_after = cal.open_loop_gain(waves, high, (step, waves.time[-1]))
    if code_after != code:
        raise WaveError("the trim code changed across the supply step")
    return {"gain_code": code, "gain_before": before, "gain_after": after,
            "gain_step_pct": 100 * (after / before - 1)}


def measure():
    waves = run_file("supply.dat")
    high = report.logic_high()
    found = figures(waves, high, supply_step(waves))
    found.update(gain_figures(read(Path(os.environ["SIGNOFF_DIR"]) / "supply_gain.dat"), high))
    return found


if __name__ == "__main__":
    report.run("supply", measure)
