#!/usr/bin/env python3
# ==========================================================================
# extblock.py   EXTBlock over the poly resistors that Magic writes
# ==========================================================================
"""Magic's GDS of an rppd has no EXTBlock (111/0), without which the kit's LVS finds no resistor.
This adds it over each rppd cell's pSD, as the kit's own PCell draws it, and rewrites the file."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
    print(f"extblock.py: {len(resistors)} rppd cells in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
