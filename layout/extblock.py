"""Adds the EXTBlock (111/0) that Magic leaves out of an rppd, over its poly and heads."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
GATE_POLY = (5, 0)
EXT_BLOCK = (111, 0)
MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
marker = layout.find_layer(*POLY_RESISTOR)
poly = layout.layer(*GATE_POLY)
block = layout.layer(*EXT_BLOCK)
margin = round(MARGIN_UM / layout.dbu)
for cell in layout.each_cell():
    if marker is None or cell.shapes(marker).is_empty():
        continue
    cell.shapes(block).insert(db.Region(cell.shapes(poly)).bbox().enlarged(margin, margin))
layout.write(path)
