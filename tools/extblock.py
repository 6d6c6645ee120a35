#!/usr/bin/env python3
# EXTBlock over rppd bodies
#
# usage: $PYTHON_EXE tools/extblock.py FILE.gds ...
#
# Magic writes rppd without EXTBlock (111/0), and KLayout's deck and the
# extraction then see no resistor. The file is rewritten in place with
# EXTBlock around every poly shape that holds an rppd body. A file without
# one is left as it was, byte for byte.

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
ACTIV = (1, 0)
RES = (24, 0)
EXTBLOCK = (111, 0)

# EXTBlock enclosure of the poly (Rppd.d) and half its minimum space (EXTB.b)
ENCLOSURE_UM = 0.18
CLOSE_UM = 0.155


class Refused(Exception):
    pass


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(layout, box):
    return "(%.3f, %.3f)" % (box.left * layout.dbu, box.bottom * layout.dbu)


def extblock(path):
    if not os.path.isfile(path):
        raise Refused("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused("%s: cannot read it as GDS: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused("%s holds %d top cells, not one" % (path, len(tops)))
    top = tops[0]

    # Bodies as the kit's deck finds them: poly under pSD and salicide block
    poly = region(layout, top, GATPOLY) + region(layout, top, POLYRES)
    poly.merge()
    blocked = poly & region(layout, top, SALBLOCK)
    bodies = blocked & region(layout, top, PSD)
    rppd = bodies.not_interacting(region(layout, top, ACTIV) + region(layout, top, NSD))

    # Refuse the other poly resistors, which need more than EXTBlock
    for polygon in blocked.interacting(region(layout, top, NSD)).each():
        raise Refused("%s: an rhigh body at %s um; only rppd takes EXTBlock here"
                      % (path, place(layout, polygon.bbox())))
    for polygon in (poly & region(layout, top, RES)).each():
        raise Refused("%s: an rsil body at %s um; only rppd takes EXTBlock here"
                      % (path, place(layout, polygon.bbox())))

    if rppd.is_empty():
        print("extblock: %s: no rppd body, left unchanged" % path)
        return 0

    # Grow each resistor's poly, heads included, and close narrow gaps
    enclosure = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    heads = poly.interacting(rppd)
    block = heads.sized(enclosure) + region(layout, top, EXTBLOCK)
    block = block.sized(close).sized(-close)
    block.merge()

    index = layout.layer(*EXTBLOCK)
    top.shapes(index).clear()
    top.shapes(index).insert(block)
    temporary = path + ".extblock"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    except (RuntimeError, OSError) as error:
        raise Refused("%s: cannot write it: %s" % (path, error))
    print("extblock: %s: %d rppd bodies, %d EXTBlock polygons"
          % (path, rppd.count(), block.count()))
    return rppd.count()


def main(paths):
    if not paths:
        print("usage: extblock.py FILE.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            extblock(path)
        except Refused as error:
            print("extblock: %s" % error, file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
