# Our own rules for HBT rings and spirals, on GDS files:
# layout_check.py [--sized FILE] [--design FILE] FILE.gds ...
#
# A shape is tied to GND when it belongs to the metal that a text GND on a metal text layer
# (8/25 Metal1 up to 134/25 TopMetal2) touches, traced through vias from Metal1 up to TopMetal2.
# Contacts, diffusion and the substrate are not followed, and TopMetal1 and TopMetal2 inside an IND
# box are no wiring for it, as in the kit's LVS deck. The spiral rules trace them inside each box on
# their own, from the pin LA to the pin LB.
import argparse
import math
import os
import re
import sys

import klayout.db as db

# Every point of a ring must lie within CONTACT_REACH_UM of a contact, in x and in y. The shield
# tied to GND must lie under SHIELD_COVER_MIN of the TopMetal1 and TopMetal2 area in the IND box,
# and Metal1 wider than SHIELD_STRIP_MAX_UM both ways counts as a plate, not a slotted shield.
CONTACT_REACH_UM = 1.0
SHIELD_COVER_MIN = 0.5
SHIELD_STRIP_MAX_UM = 10.0

# A spiral is drawn in whole steps of the kit's 5 nm grid and layout/spiral.tcl refuses a sized value
# off that grid, so its drawn w, s and d equal the sized ones exactly. Half a step only takes up the
# rounding of a decimal value to the GDS unit.
SPIRAL_TOLERANCE_UM = 0.0025

# The design file gives the clear distance that every IND box keeps to other metal.
CLEARANCE_KEY = "spiral_clearance_um"

GROUND = "GND"

# GDS layer and datatype
ACTIV = [(1, 0), (1, 22)]
GATPOLY = [(5, 0), (5, 22)]
CONT = [(6, 0)]
PSD = [(14, 0)]
TRANS = [(26, 0)]
IND = [(27, 0)]
IND_PIN = [(27, 2)]
NWELL = [(31, 0)]
MIM = [(36, 0)]
PWELL_BLOCK = [(46, 21)]
TOPVIA1 = (125, 0)
VMIM = [(129, 0)]
TOPVIA2 = [(133, 0)]

# metal and via layers that a spiral's clearance counts, from Metal1 up
CLEARANCE_LAYERS = [("Metal1", 8, True), ("Via1", 19, False), ("Metal2", 10, True), ("Via2", 29, False),
                    ("Metal3", 30, True), ("Via3", 49, False), ("Metal4", 50, True), ("Via4", 66, False),
                    ("Metal5", 67, True), ("TopVia1", 125, False), ("TopMetal1", 126, True),
                    ("TopVia2", 133, False), ("TopMetal2", 134, True)]
PIN = 2
TEXT = 25

LEADS = ("LA", "LB")
SPIRAL_CELL = re.compile(r"spiral_l([0-9]+)")

# metal layer numbers with the via above each
METALS = [
    ("Metal1", 8, (19, 0)),
    ("Metal2", 10, (29, 0)),
    ("Metal3", 30, (49, 0)),
    ("Metal4", 50, (66, 0)),
    ("Metal5", 67, TOPVIA1),
    ("TopMetal1", 126, (133, 0)),
    ("TopMetal2", 134, None),
]


class Unreadable(Exception):
    pass


def plural(count, word, words=None):
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"


def in_order(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layers):
        result = db.Region()
        for layer, datatype in layers:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                result += db.Region(self.top.begin_shapes_rec(index))
        return result.merged()

    # the kit's metal: drawing and fill, less slits
    def metal(self, layer):
        return (self.region([(layer, 0), (layer, 22)]) - self.region([(layer, 24)])).merged()

    # shapes of a subcell and its own subcells, moved to the top's coordinates
    def region_of(self, cell_index, trans, layers):
        result = db.Region()
        for layer, datatype in layers:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                result += db.Region(self.layout.cell(cell_index).begin_shapes_rec(index)).transformed(trans)
        return result.merged()

    def texts_of(self, cell_index, trans, layer):
        index = self.layout.find_layer(layer, TEXT)
        if index is None:
            return db.Texts()
        return db.Texts(self.layout.cell(cell_index).begin_shapes_rec(index)).transformed(trans)

    # metal or via of a clearance layer, in the top or in one subcell
    def clearance_layer(self, layer, is_metal, owner=None):
        def shapes(layers):
            return self.region(layers) if owner is None else self.region_of(*owner, layers)
        if is_metal:
            return (shapes([(layer, 0), (layer, 22)]) - shapes([(layer, 24)])).merged()
        return shapes([(layer, 0)])

    # (polygon, cell index, transformation) of every shape on the layers, in the top's coordinates
    def occurrences(self, layers):
        found = []
        for layer, datatype in layers:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                trans = shapes.trans()
                found.append((shapes.shape().polygon.transformed(trans), shapes.cell_index(), trans))
                shapes.next()
        return found

    def texts(self, layer):
        index = self.layout.find_layer(layer, 25)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))

    # GDS instance name (property 61) of the subcell that holds each shape, by position
    def instance_names(self, layers):
        names = []
        for layer, datatype in layers:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                path = shapes.path()
                if path:
                    instance = path[0].inst()
                    name = instance.property(61) or self.layout.cell(instance.cell_index).name
                    box = shapes.shape().bbox().transformed(shapes.trans())
                    names.append((box.center(), str(name)))
                shapes.next()
        return names

    # name of the cell that holds each shape, by position
    def owner_names(self, layers):
        names = []
        for layer, datatype in layers:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                box = shapes.shape().bbox().transformed(shapes.trans())
                names.append((box.center(), self.layout.cell(shapes.cell_index()).name))
                shapes.next()
        return names


def label(kind, polygon, names):
    found = sorted({name for point, name in names if polygon.inside(point)})
    return " ".join([kind] + found)


# metal and via layers from Metal1 up, with the kit's exclusions
def wiring(cell):
    ind = cell.region(IND)
    mim_vias = (cell.region(VMIM) + cell.region([TOPVIA1])) & cell.region(MIM)
    stack = []
    for name, layer, via in METALS:
        metal = cell.metal(layer)
        if name.startswith("TopMetal"):
            metal -= ind
        stack.append((metal.merged(), cell.texts(layer)))
        if via is not None:
            cuts = cell.region([via])
            if via == TOPVIA1:
                cuts -= mim_vias
            stack.append((cuts, None))
    return stack


# Metal1 of the GND net, grown from the GND texts up and down the stack until it stops growing
def ground_metal1(cell):
    stack = wiring(cell)
    net = [db.Region() if texts is None else shapes.interacting(texts.with_text(GROUND, False))
           for shapes, texts in stack]
    counts = [part.count() for part in net]
    while True:
        for index, (shapes, texts) in enumerate(stack):
            reach = net[index].dup()
            if index > 0:
                reach += net[index - 1]
            if index + 1 < len(stack):
                reach += net[index + 1]
            net[index] = shapes.interacting(reach)
        grown = [part.count() for part in net]
        if grown == counts:
            return net[0]
        counts = grown


def ring_violations(cell, ground):
    dbu = cell.dbu

    # one HBT per TRANS polygon, whether the kit would extract it or not
    devices = cell.region(TRANS)
    if devices.is_empty():
        return 0, []

    # the kit's ptap: Activ under pSD in the p-well, off GatPoly
    ptap = (cell.region(ACTIV) & cell.region(PSD)) - cell.region(NWELL) - cell.region(PWELL_BLOCK) \
        - cell.region(GATPOLY)
    ptap = ptap.merged()
    metal1 = cell.metal(8)
    contacts = cell.region(CONT)
    reach = int(round(CONTACT_REACH_UM / dbu))
    names = cell.instance_names(TRANS)

    messages = []
    for device in in_order(devices):
        what = label("npn13G2", device, names)
        at = place(device.bbox(), dbu)
        device_region = db.Region(device)

        # innermost closed ptap ring around the device
        ring = None
        smallest = None
        for polygon in ptap.each():
            for hole in db.Region(polygon).holes().each():
                if device_region.inside(db.Region(hole)).is_empty():
                    continue
                if smallest is None or hole.area() < smallest:
                    ring, smallest = db.Region(polygon), hole.area()
        if ring is None:
            messages.append(f"{what}: no closed p-tap ring (Activ with pSD) around it, at {at}")
            continue

        ring_metal = (metal1 & ring).merged()
        if device_region.inside(ring_metal.holes()).is_empty():
            messages.append(f"{what}: no closed Metal1 loop on its p-tap ring, at {at}")

        landed = contacts & ring & metal1
        if landed.is_empty():
            messages.append(f"{what}: no contact joins its p-tap ring to Metal1, at {at}")
        else:
            bare = ring - landed.sized(reach)
            if not bare.is_empty():
                gap = in_order(bare)[0]
                messages.append(f"{what}: its p-tap ring is more than {CONTACT_REACH_UM:g} um from a contact, "
                                f"at {place(gap.bbox(), dbu)}")

        if ring_metal.interacting(ground).is_empty():
            messages.append(f"{what}: its p-tap ring is not tied to {GROUND}, at {at}")
    return devices.count(), messages


def shield_violations(cell, ground):
    dbu = cell.dbu
    boxes = cell.region(IND)
    if boxes.is_empty():
        return 0, []

    spiral_metal = cell.region([(126, 0), (134, 0)])
    metal1 = cell.metal(8)
    half_strip = int(round(SHIELD_STRIP_MAX_UM / dbu / 2))
    names = cell.instance_names(IND)

    messages = []
    for box in in_order(boxes):
        what = label("IND box", box, names)
        at = place(box.bbox(), dbu)
        box_region = db.Region(box)

        spiral = (spiral_metal & box_region).merged()
        under = metal1 & box_region
        if spiral.is_empty():
            messages.append(f"{what}: no TopMetal1 or TopMetal2 spiral inside it, at {at}")
        elif under.is_empty():
            messages.append(f"{what}: no Metal1 shield under it, at {at}")
        else:
            cover = (spiral & under & ground).area() / spiral.area()
            if cover < SHIELD_COVER_MIN:
                loose = (spiral & (under - ground)).area() / spiral.area()
                extra = f", and {100 * loose:.1f} % more on Metal1 not tied to {GROUND}" if loose > 0 else ""
                messages.append(f"{what}: the {GROUND} shield lies under {100 * cover:.1f} % of the spiral's area, "
                                f"less than {100 * SHIELD_COVER_MIN:.0f} %{extra}, at {at}")

        wide = under.sized(-half_strip)
        if not wide.is_empty():
            messages.append(f"{what}: the Metal1 under it is wider than {SHIELD_STRIP_MAX_UM:g} um, "
                            f"so the shield is not slotted, at {place(in_order(wide)[0].bbox(), dbu)}")

        for loop in in_order(metal1.interacting(box_region).holes().interacting(box_region)):
            messages.append(f"{what}: closed Metal1 loop under it, around {place(loop.bbox(), dbu)}")
    return boxes.count(), messages


# sized design

class Sized:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise Unreadable(f"{path}: no such file")
        self.path = path
        self.values = {}
        try:
            with open(path) as file:
                lines = file.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise Unreadable(f"{path}: cannot read it ({error})")
        for number, line in enumerate(lines, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            words = text.split()
            if len(words) != 3 or words[0] != "set":
                raise Unreadable(f"{path}: line {number} is not 'set NAME VALUE': {text}")
            self.values[words[1]] = words[2]

    # {key: (name, value)} of spiral N, or the first value missing
    def spiral(self, index):
        found = {}
        for key in ("w", "s", "d", "nr"):
            name = f"l{index}_{key}"
            try:
                value = int(self.values[name]) if key == "nr" else float(self.values[name])
            except (KeyError, ValueError):
                return None, name
            found[key] = (name, value)
        return found, None


# design file

class Design:
    """The spiral clearance of a design file of `set NAME VALUE` lines."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise Unreadable(f"{path}: no such file")
        try:
            with open(path) as file:
                lines = file.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise Unreadable(f"{path}: cannot read it ({error})")
        found = []
        for number, line in enumerate(lines, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            words = text.split()
            if len(words) != 3 or words[0] != "set":
                raise Unreadable(f"{path}: line {number} is not 'set NAME VALUE': {text}")
            if words[1] == CLEARANCE_KEY:
                found.append(words[2])
        if len(found) != 1:
            raise Unreadable(f"{path}: {CLEARANCE_KEY} is set {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise Unreadable(f"{path}: {CLEARANCE_KEY} is '{found[0]}', not a length in um above zero")
        self.clearance = value


# spirals

BOX_SIDES = ("bottom", "left", "right", "top")

# rotation that takes a side of the IND box to the bottom
TO_BOTTOM = {"bottom": db.Trans.R0, "left": db.Trans.R90, "right": db.Trans.R270, "top": db.Trans.R180}


def sides_touched(box, pin):
    frame = box.bbox()
    edges = {
        "bottom": db.Edge(frame.left, frame.bottom, frame.right, frame.bottom),
        "left": db.Edge(frame.left, frame.bottom, frame.left, frame.top),
        "right": db.Edge(frame.right, frame.bottom, frame.right, frame.top),
        "top": db.Edge(frame.left, frame.top, frame.right, frame.top),
    }
    return {side for side in BOX_SIDES if not pin.interacting(db.Edges([edges[side]])).is_empty()}


# TopMetal2 and TopMetal1 joined to a pin through TopVia2
def lead_net(topmetal2, topvia2, topmetal1, pin):
    upper = topmetal2.interacting(pin)
    lower = topmetal1.interacting(pin)
    while True:
        cuts = topvia2.interacting(upper + lower)
        grown_upper = topmetal2.interacting(cuts + pin)
        grown_lower = topmetal1.interacting(cuts + pin)
        if grown_upper.count() == upper.count() and grown_lower.count() == lower.count():
            return upper + lower
        upper, lower = grown_upper, grown_lower


# (start, end) of the region's pieces along a horizontal or vertical cut, in order
def cut(region, x1, y1, x2, y2):
    pieces = []
    for edge in (db.Edges([db.Edge(x1, y1, x2, y2)]) & region).merged().each():
        ends = (edge.p1.x, edge.p2.x) if y1 == y2 else (edge.p1.y, edge.p2.y)
        pieces.append((min(ends), max(ends)))
    return sorted(pieces)


# Turns, traces and spaces across the octagon's centre, with its leads at the bottom of the frame.
# The bottom side holds the leads and the underpass, so the feed below the octagon stands in for it.
def measure(spiral, frame):
    outline = spiral.bbox()
    size = outline.width()
    centre_x = outline.center().x
    centre_y = outline.top - size // 2
    feed_y = (frame.bottom + outline.top - size) // 2

    across = cut(spiral, frame.left, centre_y, frame.right, centre_y)
    left = [piece for piece in across if piece[1] <= centre_x]
    right = [piece for piece in across if piece[0] >= centre_x]
    centre = [piece for piece in across if piece[0] < centre_x < piece[1]]
    sides = [
        ("on its left side", left),
        ("on its top side", cut(spiral, centre_x, centre_y, centre_x, frame.top)),
        ("on its right side", right),
    ]
    feed = ("in its feed", cut(spiral, frame.left, feed_y, frame.right, feed_y))
    inner = right[0][0] - left[-1][1] if left and right and not centre else None
    return sides, feed, inner, bool(centre)


# the measured value furthest from the sized one, first in order among equals
def furthest(measured, sized):
    return max(measured, key=lambda item: abs(item[0] - sized), default=None)


def geometry_violations(what, at, spiral, frame, values, dbu):
    if spiral.is_empty():
        return [f"{what}: no TopMetal2 inside it to measure, at {at}"]
    sides, feed, inner, centre = measure(spiral, frame)
    messages = []

    nr_name, nr = values["nr"]
    turns = furthest([(len(pieces), where) for where, pieces in sides], nr)
    if turns[0] != nr:
        messages.append(f"{what}: its spiral has {plural(turns[0], 'turn')} {turns[1]}, and {nr_name} is {nr}, at {at}")
    if len(feed[1]) != 2:
        messages.append(f"{what}: {plural(len(feed[1]), 'TopMetal2 lead')} {feed[0]}, not 2, at {at}")

    widths = []
    spaces = []
    for where, pieces in sides + [feed]:
        widths += [((end - start) * dbu, where) for start, end in pieces]
        spaces += [((after[0] - before[1]) * dbu, where) for before, after in zip(pieces, pieces[1:])]
    for found, key, wording in ((widths, "w", "its trace is {} um wide {}"), (spaces, "s", "its traces are {} um apart {}")):
        name, sized = values[key]
        worst = furthest(found, sized)
        if worst is not None and abs(worst[0] - sized) > SPIRAL_TOLERANCE_UM + 1e-9:
            messages.append(f"{what}: {wording.format(f'{worst[0]:.3f}', worst[1])}, and {name} is {sized:g} um, at {at}")

    name, sized = values["d"]
    if centre:
        messages.append(f"{what}: TopMetal2 crosses the centre of its spiral, at {at}")
    elif inner is not None and abs(inner * dbu - sized) > SPIRAL_TOLERANCE_UM + 1e-9:
        messages.append(f"{what}: its inner size is {inner * dbu:.3f} um, and {name} is {sized:g} um, at {at}")
    return messages


# In every IND box LA and LB must be joined on TopMetal2, TopVia2 and TopMetal1 inside it, and the
# spiral must be drawn as sized for the cell spiral_lN that holds the box.
def spiral_violations(cell, sized):
    dbu = cell.dbu
    boxes = cell.region(IND)
    if boxes.is_empty():
        return []

    pins = cell.region(IND_PIN)
    texts = cell.texts(27)
    topmetal2 = cell.metal(134)
    topmetal1 = cell.metal(126)
    topvia2 = cell.region(TOPVIA2)
    names = cell.instance_names(IND)
    owners = cell.owner_names(IND)

    messages = []
    for box in in_order(boxes):
        what = label("IND box", box, names)
        at = place(box.bbox(), dbu)
        box_region = db.Region(box)
        edge_pins = pins.interacting(box_region.edges())

        # pins
        leads = {}
        for lead in LEADS:
            others = [other for other in LEADS if other != lead]
            found = edge_pins.interacting(texts.with_text(lead, False))
            for other in others:
                found = found.not_interacting(texts.with_text(other, False))
            if found.is_empty():
                messages.append(f"{what}: no IND pin {lead} (27/2 under a text {lead} on 27/25) on its edge, at {at}")
            elif found.count() > 1:
                messages.append(f"{what}: {found.count()} IND pins {lead} on its edge, not one, at {at}")
            else:
                leads[lead] = found & box_region

        # LA to LB
        if len(leads) == len(LEADS):
            net = lead_net(topmetal2 & box_region, topvia2 & box_region, topmetal1 & box_region, leads["LA"])
            if net.interacting(leads["LB"]).is_empty():
                messages.append(f"{what}: LA and LB are not joined on TopMetal2, TopVia2 and TopMetal1 inside it, at {at}")

        # sized values of its cell
        cells = sorted({name for point, name in owners if box.inside(point)})
        match = SPIRAL_CELL.fullmatch(cells[0]) if len(cells) == 1 else None
        if match is None:
            kind = "cell" if len(cells) == 1 else "cells"
            messages.append(f"{what}: drawn in {kind} {' and '.join(cells)}, not in one cell spiral_lN, "
                            f"so no sized spiral matches it, at {at}")
            continue
        values, missing = sized.spiral(match.group(1))
        if values is None:
            messages.append(f"{what}: {sized.path} gives no number {missing} for cell {cells[0]}, at {at}")
            continue

        # geometry, turned so that the leads leave through the bottom
        if len(leads) != len(LEADS):
            continue
        common = sides_touched(box, leads["LA"].sized(1)) & sides_touched(box, leads["LB"].sized(1))
        if len(common) != 1:
            messages.append(f"{what}: its LA and LB pins are not on one edge of it, at {at}")
            continue
        turn = db.Trans(TO_BOTTOM[common.pop()])
        spiral = (topmetal2 & box_region).transformed(turn)
        frame = box.bbox().transformed(turn)
        messages += geometry_violations(what, at, spiral, frame, values, dbu)
    return messages


# clearance

def point_to_frame(point, frame):
    dx = max(frame.left - point.x, 0, point.x - frame.right)
    dy = max(frame.bottom - point.y, 0, point.y - frame.top)
    return math.hypot(dx, dy)


def point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(edge.p1.x + along * dx - point.x, edge.p1.y + along * dy - point.y)


# Distance in database units from a polygon clear of the frame to the frame. The least distance
# between a segment and a rectangle that it does not cross lies at an end of the segment or at a
# corner of the rectangle.
def distance_to_frame(polygon, frame):
    corners = [db.Point(frame.left, frame.bottom), db.Point(frame.right, frame.bottom),
               db.Point(frame.right, frame.top), db.Point(frame.left, frame.top)]
    best = math.inf
    for edge in polygon.each_edge():
        best = min(best, point_to_frame(edge.p1, frame), point_to_frame(edge.p2, frame),
                   *(point_to_edge(corner, edge) for corner in corners))
    return best


# side of the frame that a shape outside it faces, or None off a corner
def side_faced(frame, shape):
    outside = {"bottom": shape.top <= frame.bottom, "top": shape.bottom >= frame.top,
               "left": shape.right <= frame.left, "right": shape.left >= frame.right}
    sides = [side for side in BOX_SIDES if outside[side]]
    return sides[0] if len(sides) == 1 else None


# The strip straight out from one side of the frame, as wide as the extent of the shape along that
# side and as deep as reach
def corridor(frame, side, extent, reach):
    if side in ("bottom", "top"):
        x1, x2 = extent.left, extent.right
        return db.Box(x1, frame.bottom - reach, x2, frame.bottom) if side == "bottom" \
            else db.Box(x1, frame.top, x2, frame.top + reach)
    y1, y2 = extent.bottom, extent.top
    return db.Box(frame.left - reach, y1, frame.left, y2) if side == "left" \
        else db.Box(frame.right, y1, frame.right + reach, y2)


# Where a spiral cell's wiring may leave its IND box, as (layer, strip, the cell's own metal that a
# continuation must touch). Each lead leaves through an IND pin on the box's edge, on the metal
# that the lead is drawn in where it meets the pin, as wide as the lead there. The ground tie
# leaves from the cell's pin under a text GND outside the box, on that pin's metal, as wide as
# the pin along the side of the box that it faces.
def exits(cell, owner, frame, reach):
    box_region = db.Region(frame)
    found = []
    pins = cell.region_of(*owner, IND_PIN)
    for pin in pins.interacting(box_region.edges()).each():
        sides = sides_touched(db.Region(frame), db.Region(pin).sized(1))
        if len(sides) != 1:
            continue
        for layer in (134, 126):
            lead = cell.clearance_layer(layer, True, owner)
            crossing = lead & db.Region(pin) & box_region
            if not crossing.is_empty():
                strip = corridor(frame, sides.pop(), crossing.bbox(), reach)
                found.append((layer, strip, lead.interacting(db.Region(pin))))
                break
    for _, layer, is_metal in CLEARANCE_LAYERS:
        if not is_metal:
            continue
        ties = cell.region_of(*owner, [(layer, PIN)]).interacting(cell.texts_of(*owner, layer).with_text(GROUND, False))
        for tie in ties.not_interacting(box_region).each():
            side = side_faced(frame, tie.bbox())
            if side is not None:
                metal = cell.clearance_layer(layer, True, owner)
                found.append((layer, corridor(frame, side, tie.bbox(), reach), metal.interacting(db.Region(tie))))
    return found


# Around every IND box, out to the design's clearance, there may be no metal or via but the shapes
# of the cell that holds the box and the straight continuation of its exits. The shapes of any
# other instance count as other metal, including another spiral's.
def clearance_violations(cell, clearance):
    dbu = cell.dbu
    boxes = cell.region(IND)
    if boxes.is_empty():
        return []
    reach = int(round(clearance / dbu))
    occurrences = cell.occurrences(IND)
    names = cell.instance_names(IND)
    layers = [(name, layer, is_metal, cell.clearance_layer(layer, is_metal)) for name, layer, is_metal in CLEARANCE_LAYERS]

    messages = []
    for box in in_order(boxes):
        what = label("IND box", box, names)
        frame = box.bbox()
        box_region = db.Region(box)
        zone = db.Region(frame.enlarged(reach, reach))
        owners = {}
        for polygon, cell_index, trans in occurrences:
            if box.inside(polygon.bbox().center()):
                owners.setdefault((cell_index, str(trans)), (cell_index, trans))
        owners = list(owners.values())
        ways_out = [way for owner in owners for way in exits(cell, owner, frame, reach)]

        for name, layer, is_metal, everything in layers:
            other = everything & zone
            if other.is_empty():
                continue
            for owner in owners:
                other -= cell.clearance_layer(layer, is_metal, owner)
            for way_layer, strip, anchor in ways_out:
                if way_layer == layer:
                    other -= (other & db.Region(strip)).merged().interacting(anchor)
            close = []
            for piece in other.merged().each():
                distance = 0.0 if not db.Region(piece).interacting(box_region).is_empty() \
                    else distance_to_frame(piece, frame)
                if distance < reach:
                    close.append((distance, piece.bbox().bottom, piece.bbox().left, piece))
            if close:
                distance, _, _, nearest = min(close, key=lambda item: item[:3])
                messages.append(f"{what}: {plural(len(close), 'piece')} of {name} within {clearance:g} um of it, "
                                f"the nearest {distance * dbu:.3f} um away around {place(nearest.bbox(), dbu)}, "
                                f"at {place(frame, dbu)}")
    return messages


def check(path, sized, design):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot read it ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise Unreadable(f"{path}: holds no cell")

    failures = 0
    for top in tops:
        cell = Cell(layout, top)
        ground = ground_metal1(cell)
        device_count, ring_messages = ring_violations(cell, ground)
        box_count, shield_messages = shield_violations(cell, ground)
        messages = ring_messages + shield_messages + spiral_violations(cell, sized) \
            + clearance_violations(cell, design.clearance)
        if device_count == 0 and box_count == 0:
            messages.append("no npn13G2 (TRANS 26/0) and no IND box (27/0), so nothing was checked")
        for message in messages:
            print(f"{top.name}: {message}")
        state = plural(len(messages), "violation") if messages else "clean"
        print(f"{path}: cell {top.name}, {device_count} npn13G2, {plural(box_count, 'IND box', 'IND boxes')}, {state}")
        failures += len(messages)
    return failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="layout_check.py")
    parser.add_argument("--sized", default="sized/lna.tcl", help="sized design with each spiral's w, s, d and nr")
    parser.add_argument("--design", default="designs/lna.tcl", help=f"design file with the {CLEARANCE_KEY}")
    parser.add_argument("paths", nargs="+", metavar="FILE.gds")
    options = parser.parse_args(arguments)
    paths = options.paths
    try:
        sized = Sized(options.sized)
    except Unreadable as error:
        print(f"layout_check: {error}")
        print("layout_check: FAIL, the sized design was not read")
        return 2
    try:
        design = Design(options.design)
    except Unreadable as error:
        print(f"layout_check: {error}")
        print("layout_check: FAIL, the design file was not read")
        return 2

    failures = 0
    unreadable = 0
    for path in paths:
        try:
            failures += check(path, sized, design)
        except Unreadable as error:
            print(f"layout_check: {error}")
            unreadable += 1
    if unreadable:
        print(f"layout_check: FAIL, {plural(unreadable, 'file')} not read, {plural(failures, 'violation')}")
        return 2
    if failures:
        print(f"layout_check: FAIL, {plural(failures, 'violation')}")
        return 1
    print(f"layout_check: pass, {plural(len(paths), 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
