"""Add the EXTBlock layer over every rppd body in a GDS written by Magic."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        print(f"extblock: {path} has no rppd")
        return 0
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # cover each resistor array as one block, gaps between segments included
        cell.shapes(extblock).insert(db.Region(bodies.bbox()).sized(margin))
        count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells covered in {path}")
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    add_extblock(sys.argv[1])
