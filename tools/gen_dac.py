#!/usr/bin/env python3
"""Write the unit capacitor lines of cells/sar_dac.sp."""

import argparse
import pathlib
import sys

BEGIN = "* UNIT CAPACITORS"
END = "* END OF UNIT CAPACITORS"
BITS = 9
UNIT = "cap_cmim w=5u l=5u"


def unit_lines():
    lines = [BEGIN,
             "* Written by tools/gen_dac.py, one kit instance a unit so that every unit",
             "* draws its own mismatch and area and perimeter scale together."]
    for side, top in (("P", "TOPP"), ("N", "TOPN")):
        for bit in reversed(range(BITS)):
            for unit in range(2 ** bit):
                lines.append(f"XC{side}{bit}_{unit} {top} bot{side.lower()}{bit} {UNIT}")
        lines.append(f"XC{side}D_0 {top} bot{side.lower()}d {UNIT}")
    lines.append(END)
    return lines


def splice(text, lines):
    head, begin, rest = text.partition(BEGIN + "\n")
    if not begin:
        raise ValueError(f"marker '{BEGIN}' not found")
    _, end, tail = rest.partition(END + "\n")
    if not end:
        raise ValueError(f"marker '{END}' not found")
    return head + "\n".join(lines) + "\n" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path, nargs="?",
                        default=pathlib.Path(__file__).resolve().parent.parent / "cells" / "sar_dac.sp")
    args = parser.parse_args(argv)
    text = args.netlist.read_text()
    args.netlist.write_text(splice(text, unit_lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
