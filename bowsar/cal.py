"""Figures of the cal bench read from the search run: cycles to CAL_DONE, the code found and the comparator's inputs."""

import numpy as np

from . import codes, report
from .waves import WaveError, run_file


def done_cycles(waves, high):
    """Rising clock edges from reset release up to CAL_DONE's rise."""
    release = codes.crossings(waves.time, waves["rst_n"], high / 2, rising=True)
    done = codes.crossings(waves.time, waves["cal_done"], high / 2, rising=True)
    if not len(release):
        raise WaveError("RST_N never rose")
    done = done[done > release[0]]
    if not len(done):
        raise WaveError("CAL_DONE never rose after reset release")
    edges = codes.crossings(waves.time, waves["clk"], high / 2, rising=True)
    return int(np.count_nonzero((edges > release[0]) & (edges < done[0]))), done[0]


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


def figures(waves, high):
    cycles, done = done_cycles(waves, high)
    second, main = search_inputs(waves, high, done)
    trim = int(codes.word(waves, "trim_out", 5, [waves.time[-1]], high)[0])
    return {"done_cycles": cycles, "trim_code": trim, "second_pair_max_mv": second, "main_pair_reset_mv": main}


if __name__ == "__main__":
    report.run("cal", lambda: figures(run_file("cal.dat"), report.logic_high()))
