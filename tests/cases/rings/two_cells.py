"""Places two cells' GDS side by side under one top cell, in the order given.

usage: two_cells.py OUT.gds FIRST.gds SECOND.gds
"""
import sys

import klayout.db as db


def main(target, *sources):
    layout = db.Layout()
    tops = []
    for source in sources:
        # a cell of the same name in both files is read once, so the top
        # cell is found by its name in the file alone
        alone = db.Layout()
        alone.read(source)
        layout.read(source)
        tops.append(layout.cell(alone.top_cell().name))
    top = layout.create_cell("two_cells")
    x = 0
    for cell in tops:
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(5 / layout.dbu)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
