"""Add EXTBlock over the rppd resistors of a GDS written by Magic"""
import sys

import klayout.db as db

RESISTOR = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    resistor = layout.find_layer(*RESISTOR)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        # Magic draws each resistor cell with its own pSD, which is the area the kit's cells block
        if resistor is None or cell.shapes(resistor).is_empty():
            continue
        bodies = db.Region(cell.shapes(resistor))
        block = db.Region(cell.shapes(psd)).interacting(bodies) if psd is not None else db.Region()
        if block.is_empty():
            raise SystemExit(f"extblock: {cell.name} has rppd bodies but no pSD around them")
        cell.shapes(extblock).insert(block)
        marked += 1
    layout.write(path)
    print(f"extblock: marked {marked} resistor cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
