# ------------------------------------------------------------------------------
# extblock.py    add EXTBlock over rppd bodies of a Magic GDS
# ------------------------------------------------------------------------------
"""Magic writes the kit's rppd without EXTBlock (111/0), which the kit's DRC and LVS need."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path, top_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f'{path}: no cell {top_name}')
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))
    if bodies.is_empty():
        sys.exit(f'{path}: no rppd body on {POLY_RESISTOR}')
    grown = bodies.sized(round(GROW_UM / layout.dbu)).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    layout.write(path)
    print(f'{path}: EXTBlock over {bodies.count()} resistor bodies')


if __name__ == '__main__':
    main(*sys.argv[1:])
