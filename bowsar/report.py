"""Printing a bench's figures for sign-off."""

import os
import sys

from .waves import WaveError


def logic_high():
    """The sequencer's supply at this corner, from sign-off's environment."""
    return float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))


def run(bench, measure):
    """Print 'name = value' for each figure that measure() returns; exit non-zero when it cannot measure."""
    try:
        found = measure()
    except (WaveError, ValueError, KeyError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
