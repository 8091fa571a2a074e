"""Proves that a closed guard ring of its own tap kind encloses every diffpair.

usage: $PYTHON_EXE checks/rings.py CELL.gds [...]
"""
import re
import sys

import klayout.db as db

TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
LICON = (66, 44)

PAIR = re.compile(r"^diffpair_(pfet|nfet)_")
KIND_NAME = {"n": "an n+ ring in an n-well", "p": "a p+ ring in the substrate"}
OWN_KIND = {"pfet": "n", "nfet": "p"}
ARTICLE = {"pfet": "a", "nfet": "an"}


class Unreadable(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rings(layout, top):
    """Merged tap of each kind, contacted, as {kind: [polygons]}."""
    tap = region(layout, top, TAP)
    nwell = region(layout, top, NWELL)
    licon = region(layout, top, LICON)
    found = {
        "n": (tap & region(layout, top, NSDM) & nwell).merged(),
        "p": ((tap & region(layout, top, PSDM)) - nwell).merged(),
    }
    return {kind: [polygon for polygon in taps.each() if not (db.Region(polygon) & licon).is_empty()]
            for kind, taps in found.items()}


def encloses(polygon, box):
    """True when box lies inside one hole of polygon."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (db.Region(box) - hole).is_empty():
            return True
    return False


def pairs(layout, top):
    """Every diffpair cell placed under top (top itself included), with its box."""
    found = []
    match = PAIR.match(top.name)
    if match:
        found.append((top.name, match.group(1), top.bbox()))
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        match = PAIR.match(cell.name)
        if match:
            trans = iterator.trans() * iterator.inst_trans()
            found.append((cell.name, match.group(1), cell.bbox().transformed(trans)))
        iterator.next()
    return found


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def check(path):
    """Lines of the verdict for one file and the number of pairs not enclosed."""
    layout, top = read(path)
    found = pairs(layout, top)
    if not found:
        raise Unreadable(f"{path}: no diffpair cell found, nothing to prove")
    loops = rings(layout, top)
    lines = []
    missing = 0
    dbu = layout.dbu
    for name, device, box in found:
        where = f"{path}: {name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
        kind = OWN_KIND[device]
        if any(encloses(polygon, box) for polygon in loops[kind]):
            lines.append(f"ok   {where}: inside {KIND_NAME[kind]}")
            continue
        missing += 1
        other = "p" if kind == "n" else "n"
        if any(encloses(polygon, box) for polygon in loops[other]):
            lines.append(f"FAIL {where}: only {KIND_NAME[other]} encloses it, {ARTICLE[device]} {device} pair needs {KIND_NAME[kind]}")
        else:
            lines.append(f"FAIL {where}: no closed ring encloses it, {ARTICLE[device]} {device} pair needs {KIND_NAME[kind]}")
    return lines, missing


def main(paths):
    if not paths:
        print("usage: rings.py CELL.gds [...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            lines, missing = check(path)
        except Unreadable as error:
            print(f"ERROR {error}")
            status = 2
            continue
        print("\n".join(lines))
        if missing and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
