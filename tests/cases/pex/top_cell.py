# A small top cell for the extraction of a whole LNA: hbt_pair, spiral_l1 and spiral_l3 from the
# built leaf cells, wired on TopMetal2 with a TopMetal1 crossing and via stacks down to the pins.
# L3 runs from E1 to GND and L1 from the port A to B1, C2 and VB2 are labelled on hbt_pair's own
# pins, and the inner net E1 carries a label too. It ignores the spiral clearance, which is no
# matter for the extraction.
# Run as top_cell.py GDS_FOLDER OUT.gds with a Python that has KLayout's module.
import sys

import klayout.db as db

# metal and the via above it, from Metal1 up
STACK = [(8, 19), (10, 29), (30, 49), (50, 66), (67, 125), (126, 133), (134, None)]
TOPMETAL1 = 126
TOPMETAL2 = 134

folder, target = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
for name in ("hbt_pair", "spiral_l1", "spiral_l3"):
    layout.read(f"{folder}/{name}.gds")
top = layout.create_cell("pex_top")


def place(name, x, y):
    top.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(db.DVector(x, y))))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))


def text(layer, name, x, y):
    top.shapes(layout.layer(layer, 25)).insert(db.DText(name, x, y))


# metal on every level from one metal up to another over the box, with a via between each two
def stack(x1, y1, x2, y2, low, high):
    levels = [layer for layer, _ in STACK]
    for layer, via in STACK[levels.index(low):levels.index(high) + 1]:
        box(layer, x1, y1, x2, y2)
        if layer != high:
            box(via, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


place("hbt_pair", 0, 0)
place("spiral_l3", -70, -10)
place("spiral_l1", 40, 40)

# ground bus, with L3's LB, hbt_pair's ground and both spirals' ground ties
box(TOPMETAL2, -87, -50, 147, -48)
box(TOPMETAL2, -57.93, -50, -55.93, -16)
stack(-3.15, -3.13, -1.15, -2.63, 8, TOPMETAL2)
box(TOPMETAL2, -3.15, -50, -1.15, -2.63)
stack(-60, 19.04, -58, 19.54, 8, TOPMETAL2)
box(TOPMETAL2, -60, 19.04, -58, 27)
box(TOPMETAL2, -87, 25, -58, 27)
box(TOPMETAL2, -87, -50, -85, 27)
stack(82, 133.035, 84, 133.535, 8, TOPMETAL2)
box(TOPMETAL2, 82, 133.035, 84, 142)
box(TOPMETAL2, 82, 140, 147, 142)
box(TOPMETAL2, 145, -50, 147, 142)
text(TOPMETAL2, "GND", 0, -49)

# E1: L3's LA down, across on TopMetal1 under L3's LB, and up to hbt_pair's E1 on Metal2
box(TOPMETAL2, -62.03, -38, -60.03, -16)
box(TOPMETAL1, -62.03, -38, -8, -36)
box(133, -61.93, -37.9, -60.13, -36.1)
box(133, -9.9, -37.9, -8.1, -36.1)
box(TOPMETAL2, -10, -38, -8, 1)
box(TOPMETAL2, -10, -1, -3.65, 1)
stack(-4.65, -0.785, -3.65, 0.77, 10, TOPMETAL2)

# B1: L1's LB down and across to hbt_pair's B1 on Metal2
box(TOPMETAL2, 81.735, -30, 90.235, 34)
box(TOPMETAL2, 7.325, -30, 90.235, -28)
box(TOPMETAL2, 7.325, -30, 9.325, -3.63)
stack(7.325, -4.63, 9.325, -3.63, 10, TOPMETAL2)

# the port A on L1's LA, C2 and VB2 on hbt_pair's pins, and the inner net E1 labelled as a probe
box(TOPMETAL2, 71.135, 20, 79.635, 34)
text(TOPMETAL2, "A", 75.385, 21)
text(TOPMETAL2, "E1", -9, -20)
text(10, "C2", 8.325, 11.59)
text(67, "VB2", -1.775, 13.53)

options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(target, options)
