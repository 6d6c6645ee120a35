#!/usr/bin/env python3
# EXTBlock over rppd bodies

import os
import re
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# EXTBlock enclosure of the poly (Rppd.d) and half its minimum space (EXTB.b)
ENCLOSURE_UM = 0.18
CLOSE_UM = 0.155

# Magic's resistor tiles. Magic writes an rhigh's GDS as it writes an rppd's,
# so only the tiles tell them apart, and it writes EXTBlock for rsil itself.
RPPD = "ppolyres"
REFUSED = {"xpolyres": "rhigh"}


class Refused(Exception):
    pass


# Read the tiles of a flat Magic cell, in nm
def tiles(path):
    if not os.path.isfile(path):
        raise Refused("%s: no such file" % path)
    with open(path) as channel:
        lines = channel.read().splitlines()
    if not lines or lines[0] != "magic":
        raise Refused("%s: no Magic cell, its first line is not 'magic'" % path)
    scale = 10.0
    layer = None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale" and len(words) == 3 and all(w.isdigit() for w in words[1:]):
            scale = 10.0 * int(words[1]) / int(words[2])
        elif words[0] == "use":
            raise Refused("%s line %d: the cell holds subcells; the step reads flat cells only"
                          % (path, number))
        elif words[0] == "<<" and len(words) == 3 and words[2] == ">>":
            layer = words[1]
        elif words[0] == "rect" and layer is not None:
            if len(words) != 5 or not all(re.fullmatch(r"-?\d+", w) for w in words[1:]):
                raise Refused("%s line %d: garbled rectangle '%s'" % (path, number, line))
            found.setdefault(layer, []).append([int(w) * scale for w in words[1:]])
    if lines[-1].strip() != "<< end >>":
        raise Refused("%s: the cell does not end in '<< end >>'" % path)
    return found


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    return "(%.3f, %.3f)" % (box.left * dbu, box.bottom * dbu)


# Add EXTBlock to one GDS file after the rppd tiles of its Magic cell
def extblock(gds, mag):
    found = tiles(mag)
    for kind, name in REFUSED.items():
        if kind in found:
            x1, y1 = found[kind][0][:2]
            raise Refused("%s: an %s body at (%.3f, %.3f) um; only rppd takes EXTBlock here"
                          % (mag, name, x1 / 1000.0, y1 / 1000.0))

    if not os.path.isfile(gds):
        raise Refused("%s: no such file" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Refused("%s: cannot read it as GDS: %s" % (gds, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused("%s holds %d top cells, not one" % (gds, len(tops)))
    top = tops[0]
    cell = os.path.splitext(os.path.basename(mag))[0]
    if top.name != cell:
        raise Refused("%s holds cell %s, not %s of %s" % (gds, top.name, cell, mag))

    if RPPD not in found:
        print("extblock: %s: no rppd body, left unchanged" % gds)
        return 0

    # Check every rppd tile against poly under pSD and salicide block
    dbu = layout.dbu
    rppd = db.Region()
    for x1, y1, x2, y2 in found[RPPD]:
        rppd.insert(db.Box(*[int(round(v / 1000.0 / dbu)) for v in (x1, y1, x2, y2)]))
    rppd.merge()
    poly = region(layout, top, GATPOLY) + region(layout, top, POLYRES)
    poly.merge()
    bodies = poly & region(layout, top, PSD) & region(layout, top, SALBLOCK)
    stray = rppd - bodies
    if not stray.is_empty():
        raise Refused("%s: the rppd tile at %s um of %s is no poly under pSD and salicide block"
                      % (gds, place(stray.bbox(), dbu), mag))

    # Grow each resistor's poly, heads included, and close narrow gaps
    enclosure = int(round(ENCLOSURE_UM / dbu))
    close = int(round(CLOSE_UM / dbu))
    block = poly.interacting(rppd).sized(enclosure) + region(layout, top, EXTBLOCK)
    block = block.sized(close).sized(-close)
    block.merge()

    index = layout.layer(*EXTBLOCK)
    top.shapes(index).clear()
    top.shapes(index).insert(block)
    temporary = gds + ".extblock"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(temporary, options)
        os.replace(temporary, gds)
    except (RuntimeError, OSError) as error:
        raise Refused("%s: cannot write it: %s" % (gds, error))
    print("extblock: %s: %d rppd bodies, %d EXTBlock polygons" % (gds, rppd.count(), block.count()))
    return rppd.count()


def main(arguments):
    if len(arguments) != 2:
        print("usage: extblock.py CELL.gds CELL.mag", file=sys.stderr)
        return 2
    try:
        extblock(*arguments)
    except Refused as error:
        print("extblock: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
