"""Figures of the startup bench: every valid code after the start-up search, judged as the convert bench
judges its codes."""

import os
from pathlib import Path

from . import cal, codes, convert, cputime, report, sine
from .waves import WaveError, run_file

CONVERSIONS = 6
SETTLED = 0.1  # of a clock period, before the first decision, at which f is read


def figures(waves, high):
    found, times, values, _ = convert.figures(waves, high)
    if found["conversions"] < CONVERSIONS:
        raise WaveError(f"{found['conversions']} valid codes after CAL_DONE, where {CONVERSIONS} are needed")
    cycles, done = cal.done_cycles(waves, high)
    before_decision = done + (1 - SETTLED) * codes.CLOCK_PERIOD
    held = codes.sample(waves.time, waves["fp"] - waves["fn"], before_decision)[0]
    found.update({
        "done_cycles": cycles,
        "trim_code": sine.trim_code(waves, [waves.time[-1]], high),
        "first_f_mv": held * 1e3,
    })
    return found, values


def measure():
    found, values = figures(run_file("startup.dat"), report.logic_high())
    print("codes: " + " ".join(str(int(value)) for value in values))
    found["cpu_seconds"] = cputime.analysis_seconds(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    return found


if __name__ == "__main__":
    report.run("startup", measure)
