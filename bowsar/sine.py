"""Figures of the sine bench: the transistor codes against the model's codes for the same sampled inputs."""

import os
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .convert import model_run
from .waves import WaveError, run_file

TRIM_BITS = 5


def trim_code(waves, when, high):
    """The trim word on TRIM_OUT at every valid code, which must be one word."""
    found = np.unique(codes.word(waves, "trim_out", TRIM_BITS, when, high))
    if len(found) != 1:
        raise WaveError(f"TRIM_OUT changes during the record ({', '.join(str(code) for code in found)})")
    return int(found[0])


def differences(measured, predicted):
    """Worst and rms code difference and the difference of the means, measured minus predicted, in LSB."""
    measured, predicted = np.asarray(measured, float), np.asarray(predicted, float)
    if measured.shape != predicted.shape or measured.size == 0:
        raise ValueError("the two records must be equal, non-empty lists of codes")
    delta = measured - predicted
    return {"worst_difference_lsb": float(np.max(np.abs(delta))),
            "rms_difference_lsb": float(np.sqrt(np.mean(delta**2))),
            "mean_difference_lsb": float(np.mean(delta))}


def measure():
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = report.logic_high()
    waves = run_file("sine.dat")
    times, measured, _ = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)

    # The model takes the trim word that the deck loads, which the sequencer must have put on TRIM_OUT
    code = trim_code(waves, times, high)
    model, word, seconds = model_run(folder, volts)
    if word != code:
        raise WaveError(f"the deck loads trim word {word}, and TRIM_OUT holds {code}")

    print("inputs (LSB): " + " ".join(f"{value:.2f}" for value in volts / codes.LSB))
    print("transistor codes: " + " ".join(str(int(value)) for value in measured))
    print("model codes: " + " ".join(str(int(value)) for value in model))
    found = {"conversions": len(measured), "trim_code": code, **differences(measured, model),
             "cpu_model_seconds": seconds,
             "cpu_seconds_per_conversion": cputime.per_conversion(folder / "run.log", len(measured))}
    return found


if __name__ == "__main__":
    report.run("sine", measure)
