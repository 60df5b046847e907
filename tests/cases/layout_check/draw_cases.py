# Draws the test layouts of rules/layout_check.py into a folder: draw_cases.py OUTDIR
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
TRANS = (26, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
PWELL_BLOCK = (46, 21)
TEXT = (63, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name, cell=None, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(cell or name)

    # another cell of the same file
    def child(self, cell):
        return Case(self.name, cell, self.layout)

    def instance(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.DText(string, x, y))

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


def um(value):
    return int(round(value * 1000))


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


# Octagon around the origin, each flat at the apothem plus its side's entry in shift. The corners
# are cut as for the plain apothem.
def octagon(apothem, shift=None):
    shift = shift or {}
    left, bottom = apothem + shift.get("left", 0), apothem + shift.get("bottom", 0)
    right, top = apothem + shift.get("right", 0), apothem + shift.get("top", 0)
    corner = apothem * math.tan(math.pi / 8)
    points = [(right, -corner), (right, corner), (corner, top), (-corner, top),
              (-left, corner), (-left, -corner), (-corner, -bottom), (corner, -bottom)]
    return db.Region(db.Polygon([db.Point(um(x), um(y)) for x, y in points]))


WIDTH, SPACE, INNER, FEED = 4.0, 2.1, 40.0, 6.0


def outer_apothem(turns):
    return INNER / 2 + turns * WIDTH + (turns - 1) * SPACE


# Octagon spiral on TopMetal2, trace 4 um, space 2.1 um, inner size 40 um, with LA and LB leaving
# 6 um down through the bottom side at a space of 2.1 um. Two turns cross on TopMetal1 under LB,
# with a TopVia2 at its inner end (under the inner turn) and at its landing (under the outer
# turn). shift moves the left, right or top flats of both turns outwards, and lb_shift moves LB to
# the right. pins names the leads that get an IND pin, and texts gives the IND text on each lead.
# Returns the IND box.
def spiral(case, turns=1, shift=None, vias=("inner", "landing"), pins=("LA", "LB"), texts=None, lb_shift=0.0):
    texts = {"LA": "LA", "LB": "LB"} if texts is None else texts
    half = SPACE / 2
    outer = outer_apothem(turns)
    metal = octagon(outer, shift) - octagon(outer - WIDTH, shift)
    if turns == 1:
        metal -= box_region(-half, -outer - 1, half, -outer + WIDTH + 1)
        lb_top = -outer + 1
    else:
        inner_outer = INNER / 2 + WIDTH
        metal -= box_region(-half, -outer - 1, half + WIDTH + SPACE, -outer + WIDTH + 1)
        metal += octagon(inner_outer, shift) - octagon(INNER / 2, shift) \
            - box_region(-half, -inner_outer - 1, half, -INNER / 2 + 1)
        lb_top = -inner_outer + 1

        landing = half + WIDTH + SPACE
        crossing = box_region(-half - WIDTH, -outer, -half, -INNER / 2) \
            + box_region(-half - WIDTH, -outer, landing + WIDTH, -outer + WIDTH)
        case.region(TOPMETAL1, crossing.merged())
        if "inner" in vias:
            case.box(TOPVIA2, -half - WIDTH + 0.5, -inner_outer + 0.5, -half - 0.5, -INNER / 2 - 0.5)
        if "landing" in vias:
            case.box(TOPVIA2, landing + 0.5, -outer + 0.5, landing + WIDTH - 0.5, -outer + WIDTH - 0.5)

    bottom = -outer - FEED
    leads = {"LA": (-half - WIDTH, -half), "LB": (half + lb_shift, half + WIDTH + lb_shift)}
    metal += box_region(leads["LA"][0], bottom, leads["LA"][1], -outer + 1)
    metal += box_region(leads["LB"][0], bottom, leads["LB"][1], lb_top)
    case.region(TOPMETAL2, metal.merged())

    box = (-outer - 5, bottom, outer + 5, outer + 5)
    case.box(IND, *box)
    case.box(PWELL_BLOCK, *box)
    for name, (x1, x2) in leads.items():
        if name in pins:
            case.box(IND_PIN, x1, bottom, x2, bottom + 1)
        if name in texts:
            case.text(IND_TEXT, texts[name], (x1 + x2) / 2, bottom + 0.5)
    case.text(TEXT, "inductor2", 0, 0)
    return box


# TopMetal2 of the given thickness on the outside of the outer turn's left, right or top flat,
# 4 um long at its middle
def bump(case, side, turns, thickness):
    outer = outer_apothem(turns)
    if side == "left":
        case.box(TOPMETAL2, -outer - thickness, -2, -outer, 2)
    elif side == "right":
        case.box(TOPMETAL2, outer, -2, outer + thickness, 2)
    else:
        case.box(TOPMETAL2, -2, outer, 2, outer + thickness)


# Vertical Metal1 strips of 3 um at a 4.5 um pitch across the box, joined by a spine along the
# bottom edge only. With closed set, a top bar closes every slot into a loop.
def comb(case, box, closed=False, strip=3.0, slot=1.5):
    x1, y1, x2, y2 = box
    strips = db.Region()
    x = x1
    while x + strip <= x2:
        strips += box_region(x, y1, x + strip, y2)
        x += strip + slot
    strips += box_region(x1, y1, x2, y1 + 3)
    if closed:
        strips += box_region(x1, y2 - 3, x2, y2)
    case.region(METAL1, strips.merged())
    return (x1, y1, x1 + 3, y1 + 3)


def shielded(case, box):
    spine = comb(case, box)
    case.text(METAL1_TEXT, "GND", spine[0] + 1.5, spine[1] + 1.5)


# The flat cases are single cells named as the sized spiral that they draw.
def spiral_cases(folder):
    case = Case("spiral_shielded", "spiral_l1")
    shielded(case, spiral(case))
    case.write(folder)

    case = Case("spiral_bare", "spiral_l1")
    spiral(case)
    case.write(folder)

    case = Case("spiral_loop", "spiral_l1")
    spine = comb(case, spiral(case), closed=True)
    case.text(METAL1_TEXT, "GND", spine[0] + 1.5, spine[1] + 1.5)
    case.write(folder)

    case = Case("spiral_floating", "spiral_l1")
    comb(case, spiral(case))
    case.write(folder)

    # tied through Via1 to a GND text on a Metal2 pad left of the box
    case = Case("spiral_via_ground", "spiral_l1")
    spine = comb(case, spiral(case))
    x1, y1, x2, y2 = spine
    case.box(METAL1, x1 - 4, y1, x1, y2)
    case.box(VIA1, x1 - 3.5, y1 + 0.5, x1 - 0.5, y2 - 0.5)
    case.box(METAL2, x1 - 4, y1, x1, y2)
    case.text(METAL2_TEXT, "GND", x1 - 2, y1 + 1.5)
    case.write(folder)

    case = Case("spiral_plate", "spiral_l1")
    box = spiral(case)
    case.box(METAL1, *box)
    case.text(METAL1_TEXT, "GND", box[0] + 1, box[1] + 1)
    case.write(folder)


# Area of the one-turn spiral over Metal1 strips of 4 um at 1 um slots from the box's left edge,
# the last one as wide as given, joined by a spine along the bottom edge
def partial_shield(box, count, last):
    x1, y1, x2, y2 = box
    strips = db.Region()
    x = x1
    for index in range(count):
        strips += box_region(x, y1, x + 4, y2)
        x += 5
    strips += box_region(x, y1, x + last, y2)
    strips += box_region(x1, y1, x + last, y1 + 3)
    return strips.merged()


# The least shield, in whole nm of its last strip, under at least the given share of the spiral
def shield_for(case, box, share):
    metal = db.Region(case.cell.begin_shapes_rec(case.layout.layer(*TOPMETAL2))).merged()

    def cover(count, last):
        return (metal & partial_shield(box, count, last)).area() / metal.area()

    count = 0
    while cover(count, 4.0) < share:
        count += 1
    low, high = 0, 4000
    while high - low > 1:
        middle = (low + high) // 2
        if cover(count, middle / 1000) < share:
            low = middle
        else:
            high = middle
    return partial_shield(box, count, high / 1000)


def limit_cases(folder):
    # the least shields under 49 % and 51 % of the one-turn spiral
    for name, share in (("cover_49", 0.49), ("cover_51", 0.51)):
        case = Case(name, "spiral_l1")
        box = spiral(case)
        case.region(METAL1, shield_for(case, box, share))
        case.text(METAL1_TEXT, "GND", box[0] + 1.5, box[1] + 1.5)
        case.write(folder)

    for name, width in (("strip_10", 10.0), ("strip_10_02", 10.02)):
        case = Case(name, "spiral_l1")
        box = spiral(case)
        comb(case, box, strip=width, slot=1.0)
        case.text(METAL1_TEXT, "GND", box[0] + 1.5, box[1] + 1.5)
        case.write(folder)

    # two instances of one spiral cell, a shield drawn under the one on the left or on the right
    for name, shielded_x in (("pair_bare_right", 0), ("pair_bare_left", 200)):
        case = Case(name, "lna")
        part = case.child("spiral_l1")
        box = spiral(part)
        for x in (0, 200):
            case.instance(part, x, 0)
        x1, y1, x2, y2 = box
        shielded(case, (x1 + shielded_x, y1, x2 + shielded_x, y2))
        case.write(folder)


# Cases of the spiral rules, each a shielded spiral_l1 (one turn) or spiral_l2 (two turns) as
# tests/cases/layout_check/sized.tcl sizes them
def drawn(name, turns=1, cell=None, **options):
    case = Case(name, cell or f"spiral_l{turns}")
    shielded(case, spiral(case, turns=turns, **options))
    return case


def geometry_cases(folder):
    drawn("turns_2", turns=2).write(folder)
    drawn("open_inner_via", turns=2, vias=("landing",)).write(folder)
    drawn("open_landing_via", turns=2, vias=("inner",)).write(folder)

    # trace width on one flat, and the worse of two in both orders
    for name, thickness in (("width_plus_2nm", 0.002), ("width_plus_3nm", 0.003)):
        case = drawn(name)
        bump(case, "left", 1, thickness)
        case.write(folder)
    for name, left, top in (("width_worse_top", 0.003, 0.005), ("width_worse_left", 0.005, 0.003)):
        case = drawn(name)
        bump(case, "left", 1, left)
        bump(case, "top", 1, top)
        case.write(folder)

    # inner size, with both turns' left flats moved out
    for name, shift in (("inner_plus_2nm", 0.002), ("inner_plus_3nm", 0.003)):
        drawn(name, turns=2, shift={"left": shift}).write(folder)

    # space between the leads
    for name, shift in (("space_plus_2nm", 0.002), ("space_plus_3nm", 0.003)):
        drawn(name, lb_shift=shift).write(folder)

    # two turns where one is sized, and a third piece in the hole on the left or on the right
    drawn("turns_2_sized_1", turns=2, cell="spiral_l1").write(folder)
    for name, x in (("turns_extra_left", -17.0), ("turns_extra_right", 15.0)):
        case = drawn(name, turns=2)
        case.box(TOPMETAL2, x, -3, x + 2, 3)
        case.write(folder)

    # pins
    drawn("no_la_text", texts={"LB": "LB"}).write(folder)
    drawn("no_lb_pin", pins=("LA",)).write(folder)
    drawn("la_twice", texts={"LA": "LA", "LB": "LA"}).write(folder)

    # cells that match no sized spiral
    drawn("cell_unsized", cell="spiral_l7").write(folder)
    drawn("cell_unnamed", cell="inductor_a").write(folder)

    # a top cell with both spirals turned and mirrored, and one of them open
    for name, vias in (("lna_turned", ("inner", "landing")), ("lna_turned_open", ("landing",))):
        case = Case(name, "lna")
        one = case.child("spiral_l1")
        shielded(one, spiral(one))
        two = case.child("spiral_l2")
        shielded(two, spiral(two, turns=2, vias=vias))
        case.instance(one, 0, 0, rotation=90)
        case.instance(two, 200, 0, rotation=270, mirror=True)
        case.write(folder)


# Metal1 tap strip 10 um by 0.5 um, 1 um above the top of the box, with the pin and text GND of
# the spiral cell's ground tie
def tie(case, box):
    x1, y1, x2, y2 = box
    strip = (-5, y2 + 1, 5, y2 + 1.5)
    case.box(METAL1, *strip)
    case.box(METAL1_PIN, *strip)
    case.text(METAL1_TEXT, "GND", 0, y2 + 1.25)


# The one-turn spiral_l1 with its shield and ground tie in a top cell lna, each instance of it
# placed with a cell of top-level wiring drawn in the spiral's frame (design.tcl: clearance 10 um,
# box from (-29, -30) to (29, 29)). Returns the case and its wiring cell.
def clearance_case(name, places=((0, 0, 0, False),)):
    case = Case(name, "lna")
    part = case.child("spiral_l1")
    box = spiral(part)
    shielded(part, box)
    tie(part, box)
    wiring = case.child("wiring")
    for x, y, rotation, mirror in places:
        case.instance(part, x, y, rotation, mirror)
        case.instance(wiring, x, y, rotation, mirror)
    return case, wiring


# LA and LB continued straight down through the band as wide as the leads, widened past it to
# vias onto TopMetal1, and the ground tie continued up on Metal1 to a via onto Metal2
def continued(wiring, tie_width=10.0):
    for x1, x2 in ((-5.05, -1.05), (1.05, 5.05)):
        wiring.box(TOPMETAL2, x1, -45, x2, -30)
        wiring.box(TOPMETAL2, x1 - 2, -50, x2 + 2, -40.5)
        wiring.box(TOPVIA2, x1, -49, x2, -46)
        wiring.box(TOPMETAL1, x1 - 2, -50, x2 + 2, -45)
    wiring.box(METAL1, -tie_width / 2, 30, tie_width / 2, 45)
    wiring.box(VIA1, -2, 41, 2, 44)
    wiring.box(METAL2, -5, 40, 5, 45)


def clearance_cases(folder):
    # a neighbour 5 nm inside the clearance and at it, on TopMetal2 right of the box, on Metal1
    # left of it and as a TopVia1 above it, and off the upper right corner
    for suffix, gap in (("in", 9.995), ("out", 10.0)):
        case, wiring = clearance_case(f"clear_tm2_{suffix}")
        wiring.box(TOPMETAL2, 29 + gap, -5, 45, 5)
        case.write(folder)

        case, wiring = clearance_case(f"clear_m1_{suffix}")
        wiring.box(METAL1, -45, -5, -29 - gap, 5)
        case.write(folder)

        case, wiring = clearance_case(f"clear_via_{suffix}")
        wiring.box(TOPVIA1, 15, 29 + gap, 15.42, 29.42 + gap)
        case.write(folder)

    # 7 um and 7.1 um out in both x and y, 9.899 and 10.041 um away
    for suffix, step in (("in", 7.0), ("out", 7.1)):
        case, wiring = clearance_case(f"clear_corner_{suffix}")
        wiring.box(METAL3, 29 + step, 29 + step, 40, 40)
        case.write(folder)

    # the leads and the ground tie continued, in the cell's frame and turned and mirrored
    case, wiring = clearance_case("continued")
    continued(wiring)
    case.write(folder)
    case, wiring = clearance_case("continued_turned", places=((0, 0, 90, True),))
    continued(wiring)
    case.write(folder)
    case, wiring = clearance_case("turned_in", places=((0, 0, 90, True),))
    continued(wiring)
    wiring.box(TOPMETAL2, 29 + 9.995, -5, 45, 5)
    case.write(folder)

    # LA 0.5 um wider from 5 um below the box, a wire of another net reaching LB 4 um below it, a
    # via under LA inside the band, a piece in LA's way that does not touch it, and a tie 12 um wide
    case, wiring = clearance_case("lead_widens")
    continued(wiring)
    wiring.box(TOPMETAL2, -5.55, -45, -5.05, -35)
    case.write(folder)

    case, wiring = clearance_case("lead_touched")
    continued(wiring)
    wiring.box(TOPMETAL2, 5.05, -36, 20, -34)
    case.write(folder)

    case, wiring = clearance_case("lead_via")
    continued(wiring)
    wiring.box(TOPVIA2, -4.5, -37, -1.5, -36)
    case.write(folder)

    case, wiring = clearance_case("lead_apart")
    wiring.box(TOPMETAL2, -5.05, -45, -1.05, -33)
    case.write(folder)

    case, wiring = clearance_case("tie_widens")
    continued(wiring, tie_width=12)
    case.write(folder)

    # two spirals side by side, their boxes 9.995 um and 10 um apart, where each shield reaches
    # its box's edge
    for suffix, gap in (("in", 9.995), ("out", 10.0)):
        case, wiring = clearance_case(f"pair_{suffix}", places=((0, 0, 0, False), (58 + gap, 0, 0, False)))
        case.write(folder)

    # Metal3 3 um from the box on one side and 6 um from it on the other, in both orders
    for name, left, right in (("nearest_left", 3, 6), ("nearest_right", 6, 3)):
        case, wiring = clearance_case(name)
        wiring.box(METAL3, -45, -5, -29 - left, 5)
        wiring.box(METAL3, 29 + right, -5, 45, 5)
        case.write(folder)


# A 4 um by 2 um TRANS marker in a ring of Activ, pSD and Metal1, 0.5 um wide and 1 um clear of it,
# with a row of 0.16 um contacts down the middle of the ring at a 0.18 um space. The bottom row
# leaves a gap of the given width at its centre.
def ring_case(name, gap=0.18, psd=True, activ_cut=False, metal_cut=False, ground="metal1"):
    case = Case(name)
    case.box(TRANS, -2, -1, 2, 1)
    outer = box_region(-3.5, -2.5, 3.5, 2.5)
    frame = outer - box_region(-3, -2, 3, 2)
    cut = box_region(-0.25, 2, 0.25, 2.5)

    case.region(ACTIV, frame - cut if activ_cut else frame)
    if psd:
        case.region(PSD, outer.sized(um(0.1)) - box_region(-2.9, -1.9, 2.9, 1.9))
    case.region(METAL1, frame - cut if metal_cut else frame)

    size, pitch, middle = 0.16, 0.34, 0.25 - 0.08
    contacts = db.Region()
    x = -3.5 + middle
    while x + size <= 3.5 - middle + 1e-9:
        contacts += box_region(x, 2.5 - middle - size, x + size, 2.5 - middle)
        x += pitch
    y = -2.5 + middle
    while y + size <= 2.5 - middle + 1e-9:
        contacts += box_region(-3.5 + middle, y, -3.5 + middle + size, y + size)
        contacts += box_region(3.5 - middle - size, y, 3.5 - middle, y + size)
        y += pitch
    x = gap / 2
    while x + size <= 3.5 - middle + 1e-9:
        contacts += box_region(x, -2.5 + middle, x + size, -2.5 + middle + size)
        contacts += box_region(-x - size, -2.5 + middle, -x, -2.5 + middle + size)
        x += pitch
    case.region(CONT, contacts)

    if ground == "metal1":
        case.text(METAL1_TEXT, "GND", -2.5, -2.25)
    elif ground == "metal2":
        case.box(METAL1, -5.5, -2.5, -3.5, -0.5)
        case.box(VIA1, -5, -2, -4, -1)
        case.box(METAL2, -5.5, -2.5, -3.5, -0.5)
        case.text(METAL2_TEXT, "GND", -4.5, -1.5)
    return case


def hbt_cases(folder):
    ring_case("ring_clean").write(folder)
    ring_case("ring_gap_2_00", gap=2.0).write(folder)
    ring_case("ring_gap_2_02", gap=2.02).write(folder)
    ring_case("ring_no_psd", psd=False).write(folder)
    ring_case("ring_activ_open", activ_cut=True).write(folder)
    ring_case("ring_metal_open", metal_cut=True).write(folder)
    ring_case("ring_floating", ground=None).write(folder)
    ring_case("ring_via_ground", ground="metal2").write(folder)


def empty_case(folder):
    case = Case("nothing")
    case.box(METAL1, 0, 0, 10, 10)
    case.text(METAL1_TEXT, "GND", 5, 5)
    case.write(folder)


folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
spiral_cases(folder)
limit_cases(folder)
geometry_cases(folder)
clearance_cases(folder)
hbt_cases(folder)
empty_case(folder)
