"""Add the EXTBlock marker (111/0) around every rppd body of a GDS that Magic wrote.

Magic writes the resistor's heads on GatPoly and its body on PolyRes but writes no EXTBlock, and without
it the kit's decks see no resistor. The marker covers the resistor's whole poly, heads
included, and 0.18 um beyond, as the kit's own cells draw it.
"""
import sys

import klayout.db as kdb

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN_UM = 0.18


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    poly, marker, block = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    grow = round(MARGIN_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        body = kdb.Region(cell.shapes(marker))
        bodies = (kdb.Region(cell.shapes(poly)) + body).merged().interacting(body)
        if bodies.is_empty():
            continue
        cell.shapes(block).insert((bodies.sized(grow) + kdb.Region(cell.shapes(block))).merged())
        added += bodies.count()
    if not added:
        sys.exit(f"{path}: no rppd body found")
    layout.write(path)
    print(f"{path}: EXTBlock around {added} resistor bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
