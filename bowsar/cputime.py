"""CPU seconds that ngspice reports for a run."""

import re
from pathlib import Path

from .waves import WaveError

_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+) *$", re.M)


def analysis_seconds(log):
    """The last 'Total analysis time' of an ngspice log. The figure is cumulative, so the deck calls rusage once at its end."""
    path = Path(log)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    found = _ANALYSIS.findall(path.read_text(errors="replace"))
    if not found:
        raise WaveError(f"{path} reports no analysis time; the deck must call rusage after its analyses")
    try:
        return float(found[-1])
    except ValueError:
        raise WaveError(f"{path}: the analysis time {found[-1]!r} is not a number") from None


def per_conversion(log, conversions):
    if conversions <= 0:
        raise ValueError("a run with no conversion has no time per conversion")
    return analysis_seconds(log) / conversions
