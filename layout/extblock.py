"""Add the EXTBlock layer over every rppd body in a GDS written by Magic."""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18
# half the EXTBlock space rule, so blocks closer than it merge
CLOSE_UM = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        print(f"extblock: {path} has no rppd")
        return 0

    # cover bodies and their poly heads in the top cell, gaps under the rule closed
    bodies = db.Region(top.begin_shapes_rec(polyres))
    if bodies.is_empty():
        print(f"extblock: {path} has no rppd")
        return 0
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    resistors = (bodies + poly.interacting(bodies)).merged()
    grow = round(MARGIN_UM / layout.dbu)
    close = round(CLOSE_UM / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    count = bodies.count()
    print(f"extblock: {count} rppd bodies covered in {path}")
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    add_extblock(sys.argv[1])
