"""Figures of the block simulations that parameterise the model."""

import re
from pathlib import Path

import numpy as np

from bowsar.waves import WaveError, read

from .loop import Filter

CLOCK_PERIOD = 1 / 1.3e6
_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I | re.M)


def figures(log, names):
    """The last value printed as 'name = value' for each name in an ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    found = {}
    for name, value in _FIGURE.findall(path.read_text(errors="replace")):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise WaveError(f"{path} prints no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise WaveError(f"{path}: {name} = {found[name]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise WaveError(f"{path}: {name} is not finite")
    return values


# LOOP FILTER FRAMES
# After a clear cycle, three frames of four cycles from cycle 2: residues r1, none and r3 on the top
# plates, u1 read at the end of integrator 1, u2 at the end of integrator 2 and at the hold's release,
# and f after the flip. A second run repeats them with the residues reversed. Times are in clock periods.
SAMPLES = {
    "r1": 2.9, "r3": 10.9,
    "u1_1": 3.95, "u1_2": 7.95, "u1_3": 11.95,
    "u2_1": 4.95, "u2_2": 8.95, "u2_3": 12.95,
    "u2_release": 4.5, "f_1": 5.9,
}
LEAST_RESIDUE = 1e-4  # V
RECURSION_TOLERANCE = 0.02  # of u1 in the third frame


def _at(waves, name, cycles, period):
    when = cycles * period
    if not waves.time[0] <= when <= waves.time[-1]:
        raise WaveError(f"the frames end before cycle {cycles}")
    return float(np.interp(when, waves.time, waves[name]))


def _difference(runs, positive, negative, cycles, period):
    """Half the difference of positive - negative between the run and the reversed run."""
    first, second = (_at(waves, positive, cycles, period) - _at(waves, negative, cycles, period) for waves in runs)
    return (first - second) / 2


def loop_frames(path, reversed_path, period=CLOCK_PERIOD):
    """Filter coefficients from the two frames runs, each written with wrdata (time, topp, topn, outp,
    outn, fp, fn).

    u = OUTN - OUTP is positive for a positive residue TOPN - TOPP. Every state is half the difference
    of the two runs, which start from the same operating point, so offsets of the amplifier, the
    switches and the hold drop out. The second frame has no residue, so it gives p1 from u1 alone, and
    the third separates b2a from b2b and checks integrator 1's recursion.
    """
    runs = (read(path), read(reversed_path))
    state = {key: _difference(runs, "topn", "topp", cycles, period) if key.startswith("r")
             else _difference(runs, "outn", "outp", cycles, period) for key, cycles in SAMPLES.items() if key != "f_1"}
    held = _difference(runs, "fp", "fn", SAMPLES["f_1"], period)
    r1, r3 = state["r1"], state["r3"]
    u1, u2 = [state[f"u1_{k}"] for k in (1, 2, 3)], [state[f"u2_{k}"] for k in (1, 2, 3)]
    if min(abs(r1), abs(r3)) < LEAST_RESIDUE or abs(u1[0]) < LEAST_RESIDUE / 10 or abs(u2[0]) < LEAST_RESIDUE / 10:
        raise WaveError(f"{path}: the frames carry no residue through the filter")

    b1 = u1[0] / r1
    p1 = u1[1] / u1[0]
    miss = (p1 * u1[1] + b1 * r3) / u1[2] - 1
    if abs(miss) > RECURSION_TOLERANCE:
        raise WaveError(f"{path}: u1 of the third frame is {100 * miss:+.1f}% off the recursion of the first two")
    b2a = (u2[2] - u2[1] ** 2 / u2[0] - u2[0] * r3 / r1) / (u1[2] - u1[1] * u2[1] / u2[0] - u1[0] * r3 / r1)
    b2b = (u2[0] - b2a * u1[0]) / r1
    p2 = (u2[1] - b2a * u1[1]) / u2[0]
    alpha = held / state["u2_release"]
    if not all(np.isfinite([p1, b1, p2, b2a, b2b, alpha])):
        raise WaveError(f"{path}: the frames give a coefficient that is not finite")
    return Filter(p1=p1, b1=b1, p2=p2, b2a=b2a, b2b=b2b, alpha=alpha)
