"""Adds the nSD and EXTBlock layers that Magic leaves off rhigh resistors."""
import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    marker = layout.find_layer(*POLY_RESISTOR)
    psd = layout.find_layer(*PSD)
    if marker is None or psd is None:
        sys.exit(f"{source}: no rhigh resistor found")
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        # The kit's rule deck wants pSD and nSD identical over the resistor, and Magic
        # draws pSD there alone, so both new layers copy it.
        implant = db.Region(cell.shapes(psd))
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(implant)
        count += 1
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added in {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rhigh_layers.py RAW_GDS GDS")
    main(sys.argv[1], sys.argv[2])
