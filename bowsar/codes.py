"""Codes, edges and code errors read from a converter run."""

import numpy as np

from .waves import WaveError

LSB = 2.0 / 512  # volts, differential
BITS = 9
CLOCK_PERIOD = 1 / 1.3e6


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def sample(time, value, when):
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveError("a sampling instant lies outside the run")
    return np.interp(when, time, value)


def word(waves, prefix, width, when, high):
    """Unsigned words from bit vectors prefix{width-1}..prefix0, sampled at the given times."""
    total = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for bit in range(width):
        level = sample(waves.time, waves[f"{prefix}{bit}"], when)
        total += (level > high / 2).astype(int) << bit
    return total


def signed(value, width=BITS):
    value = np.asarray(value)
    return np.where(value >= 1 << (width - 1), value - (1 << width), value)


def valid_codes(waves, high, prefix="dout", strobe="dout_valid"):
    """(time, code) of every DOUT_VALID pulse, read in the middle of the pulse."""
    time = waves.time
    rises = crossings(time, waves[strobe], high / 2, rising=True)
    falls = crossings(time, waves[strobe], high / 2, rising=False)
    middles = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            middles.append((rise + after[0]) / 2)
    middles = np.array(middles)
    if len(middles) == 0:
        raise WaveError("DOUT_VALID never pulsed")
    return middles, signed(word(waves, prefix, BITS, middles, high))


def calibrated_codes(waves, high):
    """(time, code) of every valid code after CAL_DONE's first rise."""
    calibrated = crossings(waves.time, waves["cal_done"], high / 2, rising=True)
    if not len(calibrated):
        raise WaveError("CAL_DONE never rose")
    times, values = valid_codes(waves, high)
    keep = times > calibrated[0]
    if not keep.any():
        raise WaveError("no valid code after CAL_DONE")
    return times[keep], values[keep], calibrated[0]


def sampled_inputs(waves, valid_times, high, track="dac_trk", positive="inp", negative="inn"):
    """The sampling instant of each valid code, the last track release before it, and the differential
    input there. The input is read on the last table row before the release, because the opening switches
    kick the pins and a row just after the release would weigh that kick in."""
    releases = crossings(waves.time, waves[track], high / 2, rising=False)
    instants = []
    for when in valid_times:
        before = releases[releases < when]
        if not len(before):
            raise WaveError(f"the code valid at {when * 1e6:.3f} us has no sampling instant before it")
        instants.append(before[-1])
    instants = np.array(instants)
    # a falling crossing lies after its first row, so every row found here lies inside the run
    rows = np.searchsorted(waves.time, instants, side="left") - 1
    volts = waves[positive][rows] - waves[negative][rows]
    return instants, volts


def worst_code_error(codes, expected):
    """Largest |code - expected| in LSB once the offset is removed.

    The offset is the mean of the errors' means at each expected code, so that a gain error does not lean on
    the level that has more conversions.
    """
    codes, expected = np.asarray(codes, float), np.asarray(expected, float)
    if codes.shape != expected.shape or codes.size == 0:
        raise ValueError("codes and expected codes must be equal, non-empty lists")
    error = codes - expected
    offset = np.mean([error[expected == level].mean() for level in np.unique(expected)])
    return float(np.max(np.abs(error - offset)))


SETTLED = 20e-9  # seconds before a switching edge at which a state is read


def loop_states(waves, valid_times, high):
    """r, u1, u2 and f of each conversion, one value for each DOUT_VALID pulse.

    r is TOPN - TOPP just before SEL1 rises (Cs1 takes it), u1 and u2 are OUTN - OUTP just before SEL1
    falls and just before HOLD_CON falls (the hold's release), and f is FP - FN in the middle of the
    DOUT_VALID pulse, after the flip, as the next conversion uses it.
    """
    time = waves.time
    sel_rises = crossings(time, waves["sel1"], high / 2, rising=True)
    sel_falls = crossings(time, waves["sel1"], high / 2, rising=False)
    releases = crossings(time, waves["hold_con"], high / 2, rising=False)
    instants = []
    for when in np.atleast_1d(valid_times):
        last = [edges[edges < when] for edges in (sel_rises, sel_falls, releases)]
        if not all(len(edges) for edges in last):
            raise WaveError(f"the conversion valid at {when * 1e6:.3f} us has no integration before it")
        rise, fall, release = (edges[-1] for edges in last)
        if not (when - 4 * CLOCK_PERIOD < rise < fall < release < when):
            raise WaveError(f"the conversion valid at {when * 1e6:.3f} us has its SEL1 and HOLD_CON edges out of order")
        instants.append((rise, fall, release))
    rise, fall, release = (np.array(column) - SETTLED for column in zip(*instants))
    residue = sample(time, waves["topn"] - waves["topp"], rise)
    output = waves["outn"] - waves["outp"]
    held = sample(time, waves["fp"] - waves["fn"], valid_times)
    return residue, sample(time, output, fall), sample(time, output, release), held
