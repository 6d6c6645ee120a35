# Cells for the latch-up tests

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
FOREIGN = (999, 0)

CONTACT_UM = 0.16


# Draw a rectangle in um
def rectangle(cell, pair, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


# Draw N+ or P+ active
def nplus(cell, x1, y1, x2, y2):
    rectangle(cell, ACTIV, x1, y1, x2, y2)


def pplus(cell, x1, y1, x2, y2):
    rectangle(cell, ACTIV, x1, y1, x2, y2)
    rectangle(cell, PSD, x1, y1, x2, y2)


# Place one contact at the centre of a tie
def contact(cell, x1, y1, x2, y2):
    x = (x1 + x2) / 2.0
    y = (y1 + y2) / 2.0
    half = CONTACT_UM / 2.0
    rectangle(cell, CONT, x - half, y - half, x + half, y + half)


# Draw a tie with its contact
def substrate_tie(cell, x1, y1, x2, y2):
    pplus(cell, x1, y1, x2, y2)
    contact(cell, x1, y1, x2, y2)


def well_tie(cell, x1, y1, x2, y2):
    nplus(cell, x1, y1, x2, y2)
    contact(cell, x1, y1, x2, y2)


# Place a tie off the corner of an N+ square
def hand(cell):
    nplus(cell, 0, 0, 4, 4)
    substrate_tie(cell, 10, 10, 11, 11)


# Place a substrate tie a given gap from an N+ strip
def strip(cell, gap):
    nplus(cell, 0, 0, 4, 2)
    substrate_tie(cell, gap, 0, gap + 1, 2)


# Place a well tie a given gap from a P+ strip in one n-well
def well_strip(cell, gap):
    rectangle(cell, NWELL, -1, -1, gap + 2, 3)
    pplus(cell, 0, 0, 4, 2)
    well_tie(cell, gap, 0, gap + 1, 2)


# Place two N+ areas 12 um and 17 um from one tie
def areas(far_left, near_first):
    def draw(cell):
        substrate_tie(cell, 20, 0, 21, 2)
        if far_left:
            far = (3, 0, 7, 2)
            near = (29, 0, 33, 2)
        else:
            far = (34, 0, 38, 2)
            near = (8, 0, 12, 2)
        for box in ((near, far) if near_first else (far, near)):
            nplus(cell, *box)
    return draw


# Leave out the tie or its contact
def no_tie(cell):
    nplus(cell, 0, 0, 4, 2)


def tie_without_contact(cell):
    nplus(cell, 0, 0, 4, 2)
    pplus(cell, 10, 0, 11, 2)


# Let a contact only touch the tie from outside
def contact_touching(cell):
    nplus(cell, 0, 0, 4, 2)
    pplus(cell, 10, 0, 11, 2)
    rectangle(cell, CONT, 11, 0.92, 11 + CONTACT_UM, 1.08)


# Place the well tie's only contact outside its n-well
def well_contact_outside(cell):
    rectangle(cell, NWELL, -1, -1, 12, 3)
    pplus(cell, 0, 0, 4, 2)
    nplus(cell, 10, 0, 14, 2)
    contact(cell, 13, 0, 14, 2)


# Put the only well tie in another n-well
def tie_in_other_well(cell):
    rectangle(cell, NWELL, -1, -1, 5, 3)
    pplus(cell, 0, 0, 4, 2)
    rectangle(cell, NWELL, 10, -1, 14, 3)
    well_tie(cell, 11, 0, 12, 2)


# Draw Metal1 and no active
def metal_only(cell):
    rectangle(cell, METAL1, 0, 0, 10, 2)


# Add a layer the measurement cannot take
def foreign_layer(cell):
    hand(cell)
    rectangle(cell, FOREIGN, 0, 0, 1, 1)


def nsd_block(cell):
    hand(cell)
    rectangle(cell, NSD_BLOCK, 0, 0, 4, 4)


# Draw an N+ triangle with a 45-degree side
def triangle(cell):
    points = [db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(0, 4)]
    cell.shapes(cell.layout().layer(*ACTIV)).insert(db.DPolygon(points))
    substrate_tie(cell, 10, 0, 11, 1)


CASES = {
    "hand": hand,
    "lub_inside": lambda cell: strip(cell, 19.995),
    "lub_past": lambda cell: strip(cell, 20.005),
    "lua_inside": lambda cell: well_strip(cell, 19.995),
    "lua_past": lambda cell: well_strip(cell, 20.005),
    "far_left_near_first": areas(True, True),
    "far_left_far_first": areas(True, False),
    "far_right_near_first": areas(False, True),
    "far_right_far_first": areas(False, False),
    "no_tie": no_tie,
    "tie_without_contact": tie_without_contact,
    "tie_in_other_well": tie_in_other_well,
    "contact_touching": contact_touching,
    "well_contact_outside": well_contact_outside,
    "metal_only": metal_only,
    "foreign_layer": foreign_layer,
    "nsd_block": nsd_block,
    "triangle": triangle,
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main(argv):
    if len(argv) != 2:
        print("usage: draw.py FOLDER")
        return 2
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)

    # Write one file per case
    for name, draw in CASES.items():
        layout = new_layout()
        draw(layout.create_cell(name))
        layout.write(os.path.join(folder, name + ".gds"))
        print("drawn %s" % name)

    # Write two top cells, one on each side of the limit, into one file
    layout = new_layout()
    strip(layout.create_cell("within"), 19.995)
    strip(layout.create_cell("past"), 20.005)
    layout.write(os.path.join(folder, "two_tops.gds"))
    print("drawn two_tops")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
