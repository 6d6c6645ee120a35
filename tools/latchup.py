#!/usr/bin/env python3
# Latch-up tie distances, rules LU.a and LU.b

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy

LIMIT_UM = 20.0

# Measured layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

# Layers that change what is a well or an implant and that are not modelled
UNMODELLED = {
    (7, 21): "nSD.block turns P+ into N+ active",
    (46, 21): "PWell.block removes the p-well",
    (60, 0): "DigiSub isolates the substrate",
    (32, 0): "nBuLay isolates the p-well above it",
}

# Branch-and-bound step, nm
TOLERANCE = 1.0
CHUNK = 1 << 21


class Refused(Exception):
    pass


# Read the kit's layer table
def kit_layers():
    root = os.environ.get("PDK_ROOT", "")
    kit = os.environ.get("PDK", "")
    if not root or not kit:
        raise Refused("PDK_ROOT and PDK must name the kit")
    if kit != "ihp-sg13g2":
        raise Refused("no layer table for kit %s: the rules measured here are those of ihp-sg13g2" % kit)
    path = os.path.join(root, kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise Refused("no layer table for kit %s (%s)" % (kit, path))
    names = {}
    for props in ElementTree.parse(path).getroot().iter("properties"):
        source = props.findtext("source") or ""
        name = props.findtext("name") or ""
        pair = source.split("@")[0].strip().split("/")
        if len(pair) == 2 and pair[0].isdigit() and pair[1].isdigit():
            names[(int(pair[0]), int(pair[1]))] = name
    if ACTIV not in names or NWELL not in names:
        raise Refused("%s holds no Activ or NWell layer" % path)
    return names


# Split a layer into rectangles, nm
def rectangles(region, what):
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise Refused("%s is not Manhattan near (%.3f, %.3f) um"
                          % (what, polygon.bbox().left / 1000.0, polygon.bbox().bottom / 1000.0))
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise Refused("%s splits into a shape that is not a rectangle" % what)
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return numpy.array(boxes, dtype=float).reshape(-1, 4)


# Distance of each point to the nearest tie rectangle
def distance(xs, ys, ties):
    best = numpy.full(xs.shape, numpy.inf)
    step = max(1, CHUNK // max(1, len(ties)))
    for start in range(0, len(xs), step):
        x = xs[start:start + step, None]
        y = ys[start:start + step, None]
        dx = numpy.maximum(numpy.maximum(ties[:, 0] - x, x - ties[:, 2]), 0.0)
        dy = numpy.maximum(numpy.maximum(ties[:, 1] - y, y - ties[:, 3]), 0.0)
        best[start:start + step] = numpy.hypot(dx, dy).min(axis=1)
    return best


# Largest distance from any point of the areas to the ties
# Each cell's distance is at most its centre's plus half its diagonal, so
# cells that cannot beat the best centre found so far are dropped.
def farthest(areas, ties):
    cells = areas.copy()
    best = -1.0
    where = (0.0, 0.0)
    while len(cells):
        xs = (cells[:, 0] + cells[:, 2]) / 2.0
        ys = (cells[:, 1] + cells[:, 3]) / 2.0
        values = distance(xs, ys, ties)
        top = int(numpy.argmax(values))
        if values[top] > best:
            best = float(values[top])
            where = (float(xs[top]), float(ys[top]))
        half = numpy.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2.0
        keep = values + half > best + TOLERANCE
        cells = cells[keep]

        # Halve each kept cell across its longer side
        wide = (cells[:, 2] - cells[:, 0]) >= (cells[:, 3] - cells[:, 1])
        first = cells.copy()
        second = cells.copy()
        xm = (cells[:, 0] + cells[:, 2]) / 2.0
        ym = (cells[:, 1] + cells[:, 3]) / 2.0
        first[wide, 2] = xm[wide]
        second[wide, 0] = xm[wide]
        first[~wide, 3] = ym[~wide]
        second[~wide, 1] = ym[~wide]
        cells = numpy.concatenate([first, second])
    return best, where


# Report one rule's largest distance
def report(cell, name, result):
    value, (x, y) = result
    um = value / 1000.0
    verdict = "ok" if um <= LIMIT_UM + 1e-9 else "FAIL"
    return ("%s %s distance_um = %.3f at (%.3f, %.3f) limit %.1f %s"
            % (cell, name, um, x / 1000.0, y / 1000.0, LIMIT_UM, verdict)), verdict == "ok"


# Measure every top cell of one file
def measure(path, names):
    if not os.path.isfile(path):
        raise Refused("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused("%s: cannot read it as GDS (%s)" % (path, str(error).splitlines()[0]))
    if not layout.top_cells():
        raise Refused("%s: no top cell" % path)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        used = any(not layout.cell(top.cell_index()).bbox_per_layer(index).empty()
                   for top in layout.top_cells())
        if not used:
            continue
        if pair not in names:
            raise Refused("%s: layer %d/%d is not a layer of the kit" % (path, pair[0], pair[1]))
        if pair in UNMODELLED:
            raise Refused("%s: layer %s %d/%d is not modelled (%s)"
                          % (path, names[pair], pair[0], pair[1], UNMODELLED[pair]))

    lines = []
    good = True
    for top in sorted(layout.top_cells(), key=lambda cell: cell.name):
        def region(pair):
            index = layout.find_layer(*pair)
            if index is None:
                return db.Region()
            return db.Region(layout.begin_shapes(top.cell_index(), index))
        activ = region(ACTIV)
        psd = region(PSD)
        well = region(NWELL)
        cont = region(CONT)
        pplus = activ & psd
        nplus = activ - psd
        where = "%s: %s:" % (path, top.name)

        # LU.b over the one substrate
        areas = rectangles(nplus - well, where + " N+ active (Activ, pSD, NWell)")
        ties = rectangles((pplus - well).overlapping(cont - well), where + " substrate ties (Activ, pSD, NWell, Cont)")
        if not len(areas):
            lines.append("%s LU.b none (no N+ active outside an n-well)" % top.name)
        elif not len(ties):
            lines.append("%s LU.b FAIL: N+ active outside an n-well but no p+ substrate tie with a contact" % top.name)
            good = False
        else:
            line, ok = report(top.name, "LU.b", farthest(areas, ties))
            lines.append(line)
            good = good and ok

        # LU.a within each n-well
        worst = None
        bare = False
        for polygon in well.merged().each():
            inside = db.Region(polygon)
            areas = rectangles(pplus & inside, where + " P+ active (Activ, pSD, NWell)")
            ties = rectangles((nplus & inside).overlapping(cont & inside), where + " well ties (Activ, pSD, NWell, Cont)")
            if not len(areas):
                continue
            box = polygon.bbox()
            if not len(ties):
                lines.append("%s LU.a FAIL: P+ active in the n-well at (%.3f, %.3f) um but no n+ well tie with a contact"
                             % (top.name, box.left / 1000.0, box.bottom / 1000.0))
                bare = True
                continue
            value, point = farthest(areas, ties)
            if worst is None or value > worst[0]:
                worst = (value, point)
        if worst is not None:
            line, ok = report(top.name, "LU.a", worst)
            lines.append(line)
            good = good and ok
        elif not bare:
            lines.append("%s LU.a none (no P+ active in an n-well)" % top.name)
        good = good and not bare
    return lines, good


def main(argv):
    if len(argv) < 2:
        print("usage: latchup.py GDS ...")
        return 2
    try:
        names = kit_layers()
    except Refused as error:
        print("latchup: %s" % error)
        return 2
    status = 0
    for path in argv[1:]:
        print("latchup: measuring %s" % path)
        try:
            lines, good = measure(path, names)
        except Refused as error:
            print("latchup: %s" % error)
            status = 2
            continue
        for line in lines:
            print(line)
        if not good and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as error:
        print("latchup: cannot measure: %s: %s" % (type(error).__name__, error))
        sys.exit(2)
