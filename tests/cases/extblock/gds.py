# GDS figures for the EXTBlock tests

import sys

import klayout.db as db


def layer(layout, top, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# Print EXTBlock against the poly of every resistor body
def measure(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    dbu = layout.dbu
    poly = layer(layout, top, 5) + layer(layout, top, 128)
    poly.merge()
    block = layer(layout, top, 111)
    block.merge()
    enclosure = int(round(0.18 / dbu))
    bodies = poly & layer(layout, top, 28) & layer(layout, top, 14)
    heads = poly.interacting(bodies)

    # Short of the enclosure anywhere, and EXTBlock beyond the grown poly
    short = heads.sized(enclosure) - block
    grown = heads.sized(enclosure).sized(155).sized(-155)
    beyond = block - grown
    print("extblock_polygons = %d" % block.count())
    print("rppd_bodies = %d" % bodies.count())
    print("short_area = %.6f" % (short.area() * dbu * dbu))
    print("beyond_area = %.6f" % (beyond.area() * dbu * dbu))
    for polygon in block.each():
        box = polygon.bbox()
        print("extblock_box = %.3f %.3f %.3f %.3f" % (box.left * dbu, box.bottom * dbu,
                                                       box.right * dbu, box.top * dbu))
    box = heads.bbox()
    print("poly_box = %.3f %.3f %.3f %.3f" % (box.left * dbu, box.bottom * dbu,
                                               box.right * dbu, box.top * dbu))


# Write a file with two top cells
def twotops(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 1000, 2000))
    layout.write(path)


if __name__ == "__main__":
    {"measure": measure, "twotops": twotops}[sys.argv[1]](sys.argv[2])
