"""Figures of the convert bench: the worst code error at the code-centre inputs, the behavioural model's
mean code against the transistors', and CPU time."""

import os
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import converter, sndr
from model.converter import Noise

from . import codes, cputime, report
from .waves import WaveError, run_file

CENTRE = 0.1  # LSB; inputs closer than this to a code centre are judged by their code error
MODEL = "model"  # folder of the model's block runs inside the run's own


def figures(waves, high):
    times, values, calibrated = codes.calibrated_codes(waves, high)
    _, volts = codes.sampled_inputs(waves, times, high)
    exact = volts / codes.LSB
    expected = np.round(exact)
    centred = np.abs(exact - expected) < CENTRE
    if not centred.any():
        raise ValueError("no conversion has its input at a code centre")
    return {
        "code_error_lsb": codes.worst_code_error(values[centred], expected[centred]),
        "conversions": len(values),
        "off_centre_conversions": int(np.count_nonzero(~centred)),
        "first_code_us": (times[0] - calibrated) * 1e6,
    }, times, values, expected


# MODEL AGAINST TRANSISTORS
def run_sources(deck):
    """The header that sign-off wrote at the top of a run's deck, and the trim word that the deck loads.

    The header is every line before the deck includes its cells. The trim word is the last value that
    a .param line gives trim_word, and the deck must load it through the bypass.
    """
    path = Path(deck)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    ends = [index for index, line in enumerate(lines) if re.fullmatch(r"\.include\s+\S*cells\.spice\s*", line, re.I)]
    if not ends or ends[0] == 0:
        raise WaveError(f"{path} has no header before it includes its cells")
    settings = {}
    for line in lines:
        if line.lower().startswith(".param"):
            settings.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    try:
        bypass, word = float(settings["bypass"]), float(settings["trim_word"])
    except KeyError as missing:
        raise WaveError(f"{path} sets no {missing.args[0]}") from None
    except ValueError:
        raise WaveError(f"{path}: bypass and trim_word must be numbers") from None
    if bypass != 1 or word != int(word) or not 0 <= word < 32:
        raise WaveError(f"{path} does not load a trim word of 0 to 31 through the bypass")
    return "\n".join(lines[:ends[0]]) + "\n", int(word)


def model_delta(model_codes, values, inputs):
    """|mean model code - mean transistor code| over the conversions at a positive input."""
    model_codes, values, inputs = (np.asarray(column, float) for column in (model_codes, values, inputs))
    if not model_codes.shape == values.shape == inputs.shape:
        raise ValueError("the model and the transistors need one code for each input")
    high = inputs > 0
    if not high.any():
        raise ValueError("no conversion has a positive input")
    return float(abs(model_codes[high].mean() - values[high].mean()))


def model_run(folder, inputs):
    """The model's codes for the sampled inputs, with parameters from block runs at this corner and the
    loaded trim word, and the CPU seconds of those runs.

    A deck bench's post sees SIGNOFF_HEADER, but sign-off writes that file only for command benches, so
    the header comes from the run's own deck and the cells from its cells.spice. The transient run is
    noiseless, so the model runs without its noise sources.
    """
    began = time.process_time()
    spent = {}
    header, word = run_sources(folder / "run.sp")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise WaveError(f"{netlist} is missing")
    blocks = folder / MODEL
    blocks.mkdir(exist_ok=True)
    (blocks / "header.spice").write_text(header)
    built, _ = sndr.converter_at(blocks, spent, code=word, spice=(blocks / "header.spice", netlist))
    found = converter.run(replace(built, noise=Noise()), inputs, np.random.default_rng(0))
    return found, word, time.process_time() - began + sum(spent.values())


def measure():
    waves = run_file("convert.dat")
    high = report.logic_high()
    found, times, values, expected = figures(waves, high)
    _, inputs = codes.sampled_inputs(waves, times, high)
    folder = Path(os.environ["SIGNOFF_DIR"])
    modelled, word, seconds = model_run(folder, inputs)
    print("codes: " + " ".join(str(int(value)) for value in values))
    print("expected: " + " ".join(str(int(value)) for value in expected))
    print("model codes: " + " ".join(str(int(value)) for value in modelled))
    found["model_delta_lsb"] = model_delta(modelled, values, inputs)
    found["model_trim_code"] = word
    found["cpu_model_seconds"] = seconds
    found["cpu_seconds_per_conversion"] = cputime.per_conversion(folder / "run.log", found["conversions"])
    return found


if __name__ == "__main__":
    report.run("convert", measure)
