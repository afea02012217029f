"""Add the resistor markers that Magic leaves out to a GDS that Magic wrote.

Magic writes a resistor's heads on GatPoly and its body on PolyRes but writes no EXTBlock (111/0),
and without it the kit's decks see no resistor. The marker covers the resistor's whole poly, heads
included, and 0.18 um beyond, as the kit's own cells draw it. Magic also writes rhigh without nSD
(7/0), so the kit's decks would read it as rppd: in every cell that Magic drew for rhigh (its name
starts with "rhigh_") nSD is added over the pSD, which the kit requires to be identical (Rhi.b).
"""
import sys

import klayout.db as kdb

POLY, POLYRES, EXTBLOCK, PSD, NSD = (5, 0), (128, 0), (111, 0), (14, 0), (7, 0)
MARGIN_UM = 0.18


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    poly, marker, block, psd, nsd = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK, PSD, NSD))
    grow = round(MARGIN_UM / layout.dbu)
    added = 0
    high = 0
    for cell in layout.each_cell():
        body = kdb.Region(cell.shapes(marker))
        bodies = (kdb.Region(cell.shapes(poly)) + body).merged().interacting(body)
        if bodies.is_empty():
            continue
        cell.shapes(block).insert((bodies.sized(grow) + kdb.Region(cell.shapes(block))).merged())
        added += bodies.count()
        if cell.name.startswith("rhigh_"):
            implant = kdb.Region(cell.shapes(psd))
            if implant.is_empty():
                sys.exit(f"{path}: rhigh cell {cell.name} has no pSD")
            cell.shapes(nsd).insert(implant.merged())
            high += 1
    if not added:
        sys.exit(f"{path}: no resistor body found")
    layout.write(path)
    print(f"{path}: EXTBlock around {added} resistor bodies, nSD in {high} rhigh cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
