"""Writes the kit's device PCells that loop_core needs, one cell each (run in KLayout)."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plan  # noqa: E402

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def um(value):
    return "%gu" % value


def place(name, kind, **params):
    # The kit's PCells come out as variants; each is copied into a plain cell of our own name.
    variant = layout.create_cell(kind, "SG13_dev", {key: value for key, value in params.items()})
    if variant is None:
        raise SystemExit("no PCell %s" % kind)
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    return cell


for model, width, length, fingers in plan.mos_cells():
    place(plan.cell_name(model, width, length, fingers), model, w=um(width * fingers), l=um(length), ng=str(fingers))

for width, length in plan.rppd_cells():
    place("rppd_w%g_l%g" % (width, length), "rppd", w=um(width), l=um(length), b="0")

for side in plan.cap_cells():
    place("cmim_%g" % side, "cmim", w=um(side), l=um(side))

keep = {cell.cell_index() for cell in layout.each_cell() if "_" in cell.name}
for cell in list(layout.each_cell()):
    if cell.cell_index() not in keep:
        layout.delete_cell(cell.cell_index())
layout.write(out)  # noqa: F821 (given with -rd out=PATH)
