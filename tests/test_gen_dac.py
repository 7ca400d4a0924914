import collections
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_dac  # noqa: E402


def unit_counts(lines):
    counts = collections.Counter()
    for line in lines:
        if line.startswith("XC"):
            name, top, bottom, model, width, length = line.split()
            assert (model, width, length) == ("cap_cmim", "w=5u", "l=5u")
            counts[(top, bottom)] += 1
    return counts


def test_binary_units_per_side():
    counts = unit_counts(gen_dac.unit_lines())
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        for bit in range(9):
            assert counts[(top, f"bot{side}{bit}")] == 2 ** bit
        assert counts[(top, f"bot{side}d")] == 1
    assert sum(counts.values()) == 1024


def test_instance_names_unique():
    names = [line.split()[0] for line in gen_dac.unit_lines() if line.startswith("XC")]
    assert len(names) == len(set(names))


def test_netlist_matches_generator():
    text = (ROOT / "cells" / "sar_dac.sp").read_text()
    assert gen_dac.splice(text, gen_dac.unit_lines()) == text


def test_missing_marker_fails():
    with pytest.raises(ValueError):
        gen_dac.splice(".subckt sar_dac\n.ends\n", gen_dac.unit_lines())
    with pytest.raises(ValueError):
        gen_dac.splice(gen_dac.BEGIN + "\n.ends\n", gen_dac.unit_lines())
