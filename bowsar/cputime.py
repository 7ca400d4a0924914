"""CPU seconds that ngspice reports for a run."""

import re
from pathlib import Path

from .waves import WaveError

_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+) *$", re.M)


def analysis_seconds(log):
    """The sum of the 'Total analysis time' reports of an ngspice log.

    ngspice restarts the count at every reset, so a deck calls rusage once after each analysis
    that follows the start or a reset.
    """
    path = Path(log)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    found = _ANALYSIS.findall(path.read_text(errors="replace"))
    if not found:
        raise WaveError(f"{path} reports no analysis time; the deck must call rusage after its analyses")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise WaveError(f"{path}: an analysis time in {found!r} is not a number") from None


def per_conversion(log, conversions):
    if conversions <= 0:
        raise ValueError("a run with no conversion has no time per conversion")
    return analysis_seconds(log) / conversions
