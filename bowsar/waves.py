"""Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A table that is missing, empty or not what a bench wrote."""


class Waves:
    def __init__(self, names, table):
        self.names = names
        self.table = table

    @property
    def time(self):
        return self.table[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        try:
            return self.table[:, self.names.index(name.lower())]
        except ValueError:
            raise WaveError(f"no vector {name!r}; the table has {', '.join(self.names)}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    names = [_bare(word) for word in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return Waves(names, table)


def _bare(word):
    """v(xdut.cal_done) and xdut.cal_done both name xdut.cal_done."""
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set, so the bench's run folder is unknown")
    return read(Path(folder) / name)
