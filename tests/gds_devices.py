"""Counts the transistors (poly over diffusion) and MiM capacitors (capm) drawn in GDS files.

Prints one line per cell, device kind and size: CELL MODEL W L COUNT (um).
"""
import collections
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
CAPM = (89, 44)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def devices(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    gates = (region(layout, top, DIFF) & region(layout, top, POLY)).merged()
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)
    lvtn = region(layout, top, LVTN)
    counts = collections.Counter()
    for polygon in gates.each():
        gate = db.Region(polygon)
        if not polygon.is_box():
            raise SystemExit(f"{path}: a gate that is not a rectangle at {polygon.bbox()}")
        if not (gate & nsdm).is_empty():
            kind = "nfet"
        elif not (gate & psdm).is_empty():
            kind = "pfet"
        else:
            raise SystemExit(f"{path}: a gate with no source/drain implant at {polygon.bbox()}")
        threshold = "01v8_lvt" if (gate - lvtn).is_empty() else "01v8"
        box = polygon.bbox()
        width = round(box.height() * dbu, 3)
        length = round(box.width() * dbu, 3)
        counts[(f"sky130_fd_pr__{kind}_{threshold}", width, length)] += 1

    # Magic's extraction calls the x side of a MiM unit w and the y side l
    for polygon in region(layout, top, CAPM).merged().each():
        if not polygon.is_box():
            raise SystemExit(f"{path}: a MiM capacitor that is not a rectangle at {polygon.bbox()}")
        box = polygon.bbox()
        width = round(box.width() * dbu, 3)
        length = round(box.height() * dbu, 3)
        counts[("sky130_fd_pr__cap_mim_m3_1", width, length)] += 1
    return top.name, counts


def main(paths):
    if not paths:
        raise SystemExit("usage: gds_devices.py CELL.gds ...")
    for path in paths:
        name, counts = devices(path)
        if not counts:
            raise SystemExit(f"{path}: no transistor or MiM capacitor found")
        for (model, width, length), count in sorted(counts.items()):
            print(f"{name} {model} {width:g} {length:g} {count}")


if __name__ == "__main__":
    main(sys.argv[1:])
