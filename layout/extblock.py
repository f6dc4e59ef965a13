# ----------------------------------------------------------------------
# extblock.py    Adds EXTBlock over every rppd of a GDS
# ----------------------------------------------------------------------

import sys

import klayout.db as db

# GDS layers of the kit
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic leaves EXTBlock out of its GDS, so it is drawn here as Magic's own
# output rules meant it: the resistor's poly with its heads, grown by 0.18 um.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
grow = round(0.18 / layout.dbu)
close = round(0.155 / layout.dbu)

body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
block = (body + poly.interacting(body)).merged().sized(grow).sized(close).sized(-close)
if body.is_empty():
    print(f"{path}: no rppd")
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
