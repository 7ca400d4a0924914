"""Figures of the sine bench: the transistor codes against the model's codes for the same sampled inputs."""

import os
import resource
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import codes, cputime, report
from .waves import WaveError, run_file

TRIM_BITS = 5
HEADER_END = ".include cells.spice"
MODEL_FIGURES = ("p1", "b1", "p2", "b2a", "b2b", "alpha", "g", "static_gain")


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


def run_header(folder, into):
    """A header in 'into' for the model's block runs: the lines of the transistor run's deck ahead of its cells.

    sign-off writes no header file for a deck bench, so the block runs take the models, options,
    temperature and supply that the transistor run had.
    """
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise WaveError(f"{deck} is missing")
    lines = deck.read_text(errors="replace").splitlines()
    if HEADER_END not in lines:
        raise WaveError(f"{deck} has no '{HEADER_END}' line")
    header = Path(into) / "header.spice"
    header.write_text("\n".join(lines[1:lines.index(HEADER_END)]) + "\n")
    return header


def predicted(volts, code, folder, spent, spice=None):
    """The model's codes for the sampled inputs and its figures, with its blocks simulated at the trim code
    and no noise, as in the transient. spice is (header, netlist) for the block runs."""
    from model import sndr
    from model.converter import Noise, run

    converter, found = sndr.converter_at(folder, spent, code, spice=spice)
    return run(replace(converter, noise=Noise()), volts, np.random.default_rng(0)), found


def _child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measure():
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = report.logic_high()
    waves = run_file("sine.dat")
    times, measured, _ = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)
    code = trim_code(waves, times, high)
    found = {"conversions": len(measured), "trim_code": code,
             "cpu_seconds_per_conversion": cputime.per_conversion(folder / "run.log", len(measured))}

    # MODEL
    began = time.process_time() + _child_seconds()
    blocks = folder / "model"
    blocks.mkdir(exist_ok=True)
    spice = (str(run_header(folder, blocks)), os.environ["SIGNOFF_NETLIST"])
    spent = {}
    model, parameters = predicted(volts, code, blocks, spent, spice)
    found.update({f"model_{name}": parameters[name] for name in MODEL_FIGURES})
    found.update({f"cpu_{name}_seconds": value for name, value in spent.items()})
    found["cpu_model_seconds"] = time.process_time() + _child_seconds() - began

    print("inputs (LSB): " + " ".join(f"{value:.2f}" for value in volts / codes.LSB))
    print("transistor codes: " + " ".join(str(int(value)) for value in measured))
    print("model codes: " + " ".join(str(int(value)) for value in model))
    found.update(differences(measured, model))
    return found


if __name__ == "__main__":
    report.run("sine", measure)
