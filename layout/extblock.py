# EXTBlock over rppd resistors

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{path}: expected one top cell, found {len(tops)}")
top = tops[0]

# Magic leaves the block out; the kit's extraction needs it to see rppd
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if bodies.is_empty():
    sys.exit(f"{path}: no rppd bodies")
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
resistors = (bodies + poly.interacting(bodies)).merged()
grow = round(0.18 / layout.dbu)
close = round(0.155 / layout.dbu)
block = resistors.sized(grow).sized(close).sized(-close)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {bodies.count()} rppd bodies")
