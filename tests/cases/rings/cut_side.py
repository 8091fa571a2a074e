"""Copies a ringed cell's GDS with a gap cut through every top-cell layer on
one side of the inner cell, as if one segment of its ring had been deleted.

usage: cut_side.py IN.gds OUT.gds left|right|top|bottom
"""
import sys

import klayout.db as db


def main(source, target, side):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    inner = next(top.each_inst()).bbox()
    outer = top.bbox()
    gap = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }[side]
    cut = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        before = db.Region(shapes)
        after = before - db.Region(gap)
        if (before ^ after).is_empty():
            continue
        shapes.clear()
        shapes.insert(after)
        cut += 1
    if cut == 0:
        raise SystemExit(f"{source}: nothing on the {side} side to cut")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
