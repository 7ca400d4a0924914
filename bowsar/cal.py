"""Figures of the cal bench: the search run, and the open-loop gain of the same amplifier at fixed codes."""

import os
from pathlib import Path

import numpy as np

from . import codes, report
from .waves import WaveError, read, run_file

TARGET_GAIN = 8.0
NOMINAL_CODE = 12
LAST_CODE = 31
DRIVE_MV = 0.5  # X1 drive that marks a plateau of the gain analyses, differential


def done_cycles(waves, high):
    """Rising clock edges from reset release up to CAL_DONE's rise, the edge that raises it included.
    CAL_DONE follows its edge within a nanosecond, which a 10 ns table cannot always resolve."""
    release = codes.crossings(waves.time, waves["rst_n"], high / 2, rising=True)
    done = codes.crossings(waves.time, waves["cal_done"], high / 2, rising=True)
    if not len(release):
        raise WaveError("RST_N never rose")
    done = done[done > release[0]]
    if not len(done):
        raise WaveError("CAL_DONE never rose after reset release")
    edges = codes.crossings(waves.time, waves["clk"], high / 2, rising=True)
    period = np.median(np.diff(edges))
    return int(np.count_nonzero((edges > release[0]) & (edges < done[0] + period / 4))), done[0]


def search_inputs(waves, high, until):
    """Largest second-pair input at any decision of the search, and largest main-pair input at the first
    decision of each full conversion (the top plates were reset at midcode, so the step must not show there)."""
    edges = codes.crossings(waves.time, waves["clk"], high / 2, rising=True)
    edges = edges[edges < until]
    enabled = codes.sample(waves.time, waves["cmp_en"], edges) > high / 2
    decisions = edges[enabled]
    if not len(decisions):
        raise WaveError("the comparator never fired during the search")
    second = np.abs(codes.sample(waves.time, waves["fp"] - waves["fn"], decisions))
    starts = [index for index in range(len(edges) - 8) if enabled[index] and (index == 0 or not enabled[index - 1]) and enabled[index:index + 9].all()]
    if not starts:
        raise WaveError("the search made no full conversion")
    main = np.abs(codes.sample(waves.time, waves["topp"] - waves["topn"], edges[starts]))
    return float(second.max()) * 1e3, float(main.max()) * 1e3


def measurements(waves, high, until):
    """(polarity, reference, decision) of every measurement of the search: the hold takes its reference
    when hold_trk falls, and the first comparator decision after it reads the response."""
    references = codes.crossings(waves.time, waves["hold_trk"], high / 2, rising=False)
    references = references[references < until]
    edges = codes.crossings(waves.time, waves["clk"], high / 2, rising=True)
    edges = edges[edges < until]
    enabled = codes.sample(waves.time, waves["cmp_en"], edges) > high / 2
    found = []
    for reference in references:
        later = edges[(edges > reference) & enabled]
        if not len(later):
            continue
        minus = codes.sample(waves.time, waves["tgt_neg"], reference)[0] > high / 2
        found.append((-1 if minus else 1, reference, later[0]))
    return found


def search_response(waves, high, until):
    """Differential gain that the last -delta and +delta measurements of the search saw, from their
    references to their decisions, and the trim code they ran at."""
    found = measurements(waves, high, until)
    plus = [entry for entry in found if entry[0] > 0]
    minus = [entry for entry in found if entry[0] < 0]
    if not plus or not minus:
        raise WaveError("the search has no -delta and +delta measurement")
    swing = {}
    for sign, reference, decision in (minus[-1], plus[-1]):
        period = decision - reference
        when = [reference + 0.1 * period, decision - 0.02 * period]
        out = codes.sample(waves.time, waves["outp"] - waves["outn"], when)
        x1 = codes.sample(waves.time, waves["x1p"] - waves["x1n"], when)
        swing[sign] = (out[1] - out[0], x1[1] - x1[0])
    step = swing[1][1] - swing[-1][1]
    if abs(step) < 1e-4:
        raise WaveError("X1 did not step between the -delta and +delta measurements")
    trial = int(codes.word(waves, "trim", 5, [plus[-1][2]], high)[0])
    return (swing[1][0] - swing[-1][0]) / step, trial


def open_loop_gain(waves, high, window=None):
    """(gain, trim code) from a gain analysis: X1 held at +1 mV and then -1 mV differential, each read at
    the end of its plateau with the amplifier on in integrator 1. window = (start, stop) limits the
    plateaus to part of the run."""
    drive = (waves["x1p"] - waves["x1n"]) * 1e3
    inside = np.ones(len(waves.time), bool)
    if window is not None:
        inside = (waves.time > window[0]) & (waves.time < window[1])
    instants = []
    for plateau in (drive > DRIVE_MV, drive < -DRIVE_MV):
        where = np.flatnonzero(plateau & inside)
        if not len(where):
            raise WaveError("X1 was never driven in the gain analysis")
        instants.append(waves.time[where[-1]] - 20e-9)
    for name, level in (("amp_en", True), ("sel1", True), ("sel2", False)):
        if np.any((codes.sample(waves.time, waves[name], instants) > high / 2) != level):
            raise WaveError(f"{name} is {'low' if level else 'high'} while the gain is read")
    used = codes.word(waves, "trim", 5, instants, high)
    if used[0] != used[1]:
        raise WaveError("the trim code changed between the two plateaus")
    out = codes.sample(waves.time, waves["outp"] - waves["outn"], instants)
    x1 = codes.sample(waves.time, waves["x1p"] - waves["x1n"], instants)
    return float((out[0] - out[1]) / (x1[0] - x1[1])), int(used[0])


def coded_gain(waves, high, code):
    gain, used = open_loop_gain(waves, high)
    if used != code:
        raise WaveError(f"the gain analysis for code {code} ran at code {used}")
    return gain


def figures(waves, high, gain_table):
    """gain_table(code) gives the waves of the gain analysis at that code."""
    cycles, done = done_cycles(waves, high)
    second, main = search_inputs(waves, high, done)
    found = int(codes.word(waves, "trim_out", 5, [waves.time[-1]], high)[0])
    seen, trial = search_response(waves, high, done)
    gain = {code: coded_gain(gain_table(code), high, code) for code in sorted({found, trial, NOMINAL_CODE, 0, LAST_CODE})}
    return {
        "done_cycles": cycles,
        "trim_code": found,
        "gain_error_pct": 100 * abs(gain[found] / TARGET_GAIN - 1),
        "untrimmed_error_pct": 100 * (gain[NOMINAL_CODE] / TARGET_GAIN - 1),
        "found_gain": gain[found],
        "gain_code_0": gain[0],
        "gain_code_31": gain[LAST_CODE],
        "search_trial_code": trial,
        "search_gain": seen,
        "search_response_pct": 100 * (seen / gain[trial] - 1),
        "second_pair_max_mv": second,
        "main_pair_reset_mv": main,
    }


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    return figures(run_file("cal.dat"), report.logic_high(), lambda code: read(folder / f"gain_{code}.dat"))


if __name__ == "__main__":
    report.run("cal", measure)
