"""Add the layers that Magic leaves out of the kit's resistors"""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{source} has no top cell")

    # Cover each rppd's pSD with EXTBlock, as the kit's own resistor cells do
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        covers = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(extblock).insert(covers)
        added += covers.count()
    print(f"EXTBlock over {added} rppd pSD areas")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py SOURCE TARGET")
    main(sys.argv[1], sys.argv[2])
