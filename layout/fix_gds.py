"""Add the EXTBlock layer that Magic leaves out of rppd resistors, in place."""

import sys

import klayout.db as db

POLY_RES = (128, 0)
P_IMPLANT = (14, 0)
EXT_BLOCK = (111, 0)


def add_ext_block(path):
    layout = db.Layout()
    layout.read(path)
    body, implant, block = (layout.layer(*layer) for layer in (POLY_RES, P_IMPLANT, EXT_BLOCK))
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(body))
        if resistors.is_empty():
            continue
        # The kit's rppd cell draws EXTBlock over the resistor's own pSD.
        covered = db.Region(cell.shapes(implant)).interacting(resistors) - db.Region(cell.shapes(block))
        cell.shapes(block).insert(covered)
    layout.write(path)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_ext_block(path)
