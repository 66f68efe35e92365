"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves it out."""
import sys

import klayout.db as db

# EXTBlock reaches this far past the resistor's poly, as the kit's rppd PCell draws it (Rppd_b).
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    block = layout.layer(111, 0)
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "pa_rcas")):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        if region.is_empty():
            continue
        grow = int(round(MARGIN_UM / layout.dbu))
        cell.shapes(block).insert(db.Region(region.bbox()).sized(grow))
        found += 1
    if not found:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)


if __name__ == "__main__":
    add_extblock(sys.argv[1])
