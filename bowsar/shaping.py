"""The error-feedback loop read from the shaping bench: fitted coefficients, recursion residuals, the second
pair's weight and the in-band NTF."""

import os
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .waves import run_file

RATE = 1.3e6 / 13  # conversions per second
BAND = 2e3  # Hz
LEAST_ROWS = 8
WORST_CONDITION = 1e6
LEAST_HELD_STEP = 10e-3  # volts of f between the two signs of the weight run


def _regress(target, columns, name):
    """Least squares of target on columns plus a constant: (coefficients, constant, residual in % of target's spread)."""
    target = np.asarray(target, float)
    matrix = np.column_stack([np.asarray(column, float) for column in columns] + [np.ones_like(target)])
    if len(target) < max(LEAST_ROWS, 2 * matrix.shape[1]):
        raise ValueError(f"{len(target)} conversions are too few to fit {name}")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise ValueError(f"a value that is not finite in the states of {name}")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or np.linalg.cond(matrix / scale) > WORST_CONDITION:
        raise ValueError(f"the states do not vary enough to fit {name}")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    spread = np.std(target)
    if spread == 0:
        raise ValueError(f"{name} does not move")
    residual = target - matrix @ solution
    return solution[:-1], solution[-1], float(100 * np.sqrt(np.mean(residual**2)) / spread)


def fit(r, u1, u2, f):
    """Coefficients of u1[n] = p1*u1[n-1] + b1*r[n], u2[n] = p2*u2[n-1] + b2a*u1[n] + b2b*r[n] and
    f[n] = alpha*u2[n], each with a constant for offsets, from the states of successive conversions.

    r is the residue on the top plates after conversion n, u1 and u2 the integrator outputs that it
    leaves, and f the held value that conversion n + 1 uses.
    """
    r, u1, u2, f = (np.asarray(value, float) for value in (r, u1, u2, f))
    if not (len(r) == len(u1) == len(u2) == len(f)):
        raise ValueError("r, u1, u2 and f must have one value per conversion")
    (p1, b1), _, first = _regress(u1[1:], [u1[:-1], r[1:]], "u1")
    (p2, b2a, b2b), _, second = _regress(u2[1:], [u2[:-1], u1[1:], r[1:]], "u2")
    (alpha,), _, held = _regress(f, [u2], "f")
    return {"p1": p1, "b1": b1, "p2": p2, "b2a": b2a, "b2b": b2b, "alpha": alpha,
            "u1_residual_pct": first, "u2_residual_pct": second, "f_residual_pct": held}


def ntf(coefficients, weight, frequencies, rate=RATE):
    """NTF of the loop at the given frequencies, with weight = g*alpha from the held u2 to the top plates."""
    c = coefficients
    z = np.exp(-2j * np.pi * np.asarray(frequencies, float) / rate)  # z^-1
    zeros = (1 - c["p1"] * z) * (1 - c["p2"] * z)
    return zeros / _denominator(c, weight, z)


def _denominator(c, weight, z):
    first = weight * (c["b1"] * c["b2a"] + c["b2b"]) - c["p1"] - c["p2"]
    second = c["p1"] * c["p2"] - weight * c["b2b"] * c["p1"]
    return 1 + first * z + second * z**2


def poles(coefficients, weight):
    c = coefficients
    first = weight * (c["b1"] * c["b2a"] + c["b2b"]) - c["p1"] - c["p2"]
    second = c["p1"] * c["p2"] - weight * c["b2b"] * c["p1"]
    return np.roots([1, first, second])


def inband_db(coefficients, weight, band=BAND, rate=RATE, points=401):
    """Largest |NTF| from DC to band, in dB. An unstable loop has no NTF to judge."""
    if not np.isfinite(weight):
        raise ValueError("the loop weight is not finite")
    largest = np.max(np.abs(poles(coefficients, weight)))
    if largest >= 1:
        raise ValueError(f"the fitted loop is unstable, with a pole at |z| = {largest:.3f}")
    response = np.abs(ntf(coefficients, weight, np.linspace(0, band, points), rate))
    return float(20 * np.log10(np.max(response)))


def worst_residual(fitted):
    """The largest of the three recursions' residuals, in % of the spread of what each fits."""
    return max(fitted["u1_residual_pct"], fitted["u2_residual_pct"], fitted["f_residual_pct"])


# BENCH FIGURES
def figures(waves, high, times, weight):
    """In-band NTF from the coefficients fitted to the loop's states and the second pair's weight g."""
    states = codes.loop_states(waves, times, high)
    fitted = fit(*states)
    loop = weight * fitted["alpha"]
    found = {"ntf_db": inband_db(fitted, loop), "fit_residual_pct": worst_residual(fitted), "g": weight, "g_alpha": loop}
    found.update({name: fitted[name] for name in ("p1", "b1", "p2", "b2a", "b2b", "alpha")})
    return found, states


def second_pair_weight(waves, high):
    """g of the run in which the amplifier outputs were driven, so that the hold carried f of both signs.

    Each conversion ends with its top-plate residue r balancing g*f within one decision, so
    g = -(mean r at f > 0 - mean r at f < 0)/(mean f at f > 0 - mean f at f < 0).
    """
    times, _, _ = codes.calibrated_codes(waves, high)
    residue = codes.loop_states(waves, times, high)[0]
    instants, _ = codes.sampled_inputs(waves, times, high)
    held = codes.sample(waves.time, waves["fp"] - waves["fn"], instants)
    high_side, low_side = held > 0, held < 0
    if not high_side.any() or not low_side.any():
        raise ValueError("the weight run holds f of one sign only")
    step = held[high_side].mean() - held[low_side].mean()
    if step < LEAST_HELD_STEP:
        raise ValueError(f"the weight run moved f by {1e3 * step:.1f} mV only")
    return float(-(residue[high_side].mean() - residue[low_side].mean()) / step)


def measure():
    high = report.logic_high()
    waves = run_file("shaping.dat")
    times, values, _ = codes.calibrated_codes(waves, high)
    weighed = run_file("weight.dat")
    weight = second_pair_weight(weighed, high)
    found, states = figures(waves, high, times, weight)
    print("codes: " + " ".join(str(int(value)) for value in values))
    for name, column in zip(("r", "u1", "u2", "f"), states):
        print(f"{name}_mv: " + " ".join(f"{1e3 * value:.3f}" for value in column))

    # The analysis time covers the weight run too, so its conversions are counted.
    _, extra, _ = codes.calibrated_codes(weighed, high)
    found["conversions"] = len(values)
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(Path(os.environ["SIGNOFF_DIR"]) / "run.log",
                                                                  len(values) + len(extra))
    return found


if __name__ == "__main__":
    report.run("shaping", measure)
