import os
import sys

import klayout.db as db

from drawing import (
    CAPM, LI, MCON, MET1, MET2, MET3, MET4, MET5, VIA1, VIA3, VIA4, Drawing, snap
)

DEVICES = "build/devices/cdac_devices.gds"
OUTPUT = "build/gds/cdac.gds"

PITCH_X = 11.2
PITCH_Y = 11.3
COLUMNS = 10
ROWS = 11
MSB_ROWS = (1, 2, 3, 4)
FENCE_ROW = 5
LSB_ROWS = (6, 7, 8, 9)
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
TAB_DEPTH = 1.4
X_CLEARANCE = 0.5
Y_CLEARANCE = 2.0
Y_FAR = 3.0


drawing = Drawing(DEVICES, "cdac")
layout, top = drawing.layout, drawing.top
box, centred, label = drawing.box, drawing.centred, drawing.label
cell_boxes, via2 = drawing.cell_boxes, drawing.via2


def via1(x, y):
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, 0.26, 0.32)
    centred(MET2, x, y, 0.26, 0.32)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.38, 0.38)
    centred(MET4, x, y, 0.33, 0.33)


def via4(x, y):
    centred(VIA4, x, y, 0.8, 0.8)


# capacitor cells
# magic brings each bottom plate up to a met4 strip beside the top plate. the strip and its
# via3 are removed, because that met4 would face the top plates of neighbouring units.
def capacitor(name):
    cell = layout.cell(name)
    capm = cell_boxes(cell, CAPM)[0]
    for spec in (MET4, VIA3):
        for shape in list(cell.shapes(layout.layer(*spec)).each()):
            if shape.dbbox().left > capm.right:
                shape.delete()
    plate = cell_boxes(cell, MET3)[0]
    patch = cell_boxes(cell, MET4)[0]
    centre = capm.center()
    return {
        "cell": cell,
        "offset": db.DVector(-centre.x, -centre.y),
        "half": capm.width() / 2,
        "plate": plate.moved(db.DVector(-centre.x, -centre.y)),
        "patch": patch.moved(db.DVector(-centre.x, -centre.y)),
    }


unit = capacitor("cdac_unit")
bridge = capacitor("cdac_bridge")


# floorplan
# grid rows count from the preamplifier edge (row 0). bit 9 takes both diagonals of the
# 4 x 8 msb field and every other bit is placed point-symmetric about its centre where it can be.
def field(assignment, remainder):
    cells = {}
    for net, places in assignment.items():
        for place in places:
            cells[place] = net
    cells.update(remainder)
    return cells


diagonals = [(i, j) for i in range(4) for j in (2 * i, 2 * i + 1, 7 - 2 * i, 6 - 2 * i)]
second = [(0, 2), (0, 5), (3, 2), (3, 5), (1, 0), (1, 7), (2, 0), (2, 7)]
third = [(1, 1), (1, 6), (2, 1), (2, 6)]
msb_field = field({"bot9": diagonals, "bot8": second, "bot7": third, "bot6": [(0, 3), (3, 4)]},
                  {(0, 4): "bot5", (3, 3): "bott"})
lsb_field = field({"lsb4": diagonals, "lsb3": second, "lsb2": third, "lsb1": [(0, 4), (3, 3)]},
                  {(0, 3): "bridge", (3, 4): "lsb0"})
assert len(msb_field) == 32 and len(lsb_field) == 32

site = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        site[row, column] = "dummy"
for (i, j), net in msb_field.items():
    site[MSB_ROWS[i], j + 1] = net
for (i, j), net in lsb_field.items():
    site[LSB_ROWS[i], j + 1] = net


def centre_of(row, column):
    return column * PITCH_X, (ROWS - 1 - row) * PITCH_Y


bridge_site = next(place for place, net in site.items() if net == "bridge")
spine_column = bridge_site[1]
spine_x, _ = centre_of(0, spine_column)

core_left = -5.5
core_right = (COLUMNS - 1) * PITCH_X + unit["plate"].right + 0.85
core_top = (ROWS - 1) * PITCH_Y + unit["plate"].top + 1.3


# capacitors, tabs and dummy ties
x_patches = []
y_patches = []
for (row, column), net in site.items():
    gx, gy = centre_of(row, column)
    device = bridge if net == "bridge" else unit
    patch = device["patch"].moved(db.DVector(gx, gy))
    plate = device["plate"].moved(db.DVector(gx, gy))
    if net == "dummy":
        # the left ring column is mirrored so that its plate ties face outwards, away from y
        side = -1 if column == 0 else 1
        offset = db.DVector(side * device["offset"].x, device["offset"].y)
        rotation = db.DTrans.M90 if side < 0 else db.DTrans.R0
        top.insert(db.DCellInstArray(device["cell"].cell_index(),
                                     db.DTrans(rotation, db.DVector(gx, gy) + offset)))
        for dy in (-1.5, 1.5):
            via3(gx + side * (device["half"] + 0.9), gy + dy)
        continue
    top.insert(db.DCellInstArray(device["cell"].cell_index(),
                                 db.DTrans(db.DVector(gx, gy) + device["offset"])))
    box(MET3, plate.left, plate.bottom - TAB_DEPTH, plate.right, plate.bottom)
    if row in MSB_ROWS or net == "bridge":
        x_patches.append(patch)
    else:
        y_patches.append(patch)

# bridge met3 plate up to y
bx, by = centre_of(*bridge_site)
pad_y = by + bridge["plate"].bottom - TAB_DEPTH + 0.56
for dx in (-0.4, 0.4):
    for dy in (-0.35, 0.35):
        via3(bx + dx, pad_y + dy)
y_pad = db.DBox(bx - 0.8, pad_y - 0.7, bx + 0.8, pad_y + 0.7)
box(MET4, y_pad.left, y_pad.bottom, y_pad.right, y_pad.top)
via4(bx, pad_y)


# bottom-plate tracks under each column
# msb tracks stop under the fence and turn out to the ring columns, so that no msb route
# crosses the lsb group.
bus_nets = ["bot9", "bot8", "bot7", "bot6", "bot5", "bott", "lsb4", "lsb3", "lsb2", "lsb1", "lsb0"]
bus_y = {net: -7.2 - 1.2 * k for k, net in enumerate(bus_nets)}
bus_points = {net: [] for net in bus_nets}
_, fence_y = centre_of(FENCE_ROW, 0)
fence_line = {net: fence_y + 3.0 - 1.0 * k for k, net in enumerate(bus_nets[:6])}
ring_side = {net: (0 if k < 3 else COLUMNS - 1, k % 3) for k, net in enumerate(bus_nets[:6])}
fence_points = {net: [] for net in fence_line}
tracks = []


def track_x(column, index):
    gx, _ = centre_of(0, column)
    return gx - 3.5 + TRACK_PITCH * index


for rows, msb in ((MSB_ROWS, True), (LSB_ROWS, False)):
    for column in range(1, COLUMNS - 1):
        order = []
        for row in rows:
            net = site[row, column]
            if net in bus_y and net not in order:
                order.append(net)
        assert len(order) <= 7, order
        for index, net in enumerate(order):
            x = track_x(column, index)
            vias = []
            for row in rows:
                if site[row, column] == net:
                    _, gy = centre_of(row, column)
                    y = gy + unit["plate"].bottom - TAB_DEPTH / 2
                    via2(x, y)
                    vias.append(y)
            end = fence_line[net] if msb else bus_y[net]
            box(MET2, x - TRACK_WIDTH / 2, end - 0.2, x + TRACK_WIDTH / 2, max(vias) + 0.2)
            if msb:
                via1(x, end)
                fence_points[net].append(x)
            else:
                via2(x, end)
                bus_points[net].append(x)
                tracks.append(x)

for net, y in fence_line.items():
    column, index = ring_side[net]
    x = track_x(column, index)
    via1(x, y)
    fence_points[net].append(x)
    box(MET1, min(fence_points[net]) - 0.2, y - 0.2, max(fence_points[net]) + 0.2, y + 0.2)
    box(MET2, x - TRACK_WIDTH / 2, bus_y[net] - 0.2, x + TRACK_WIDTH / 2, y + 0.2)
    via2(x, bus_y[net])
    bus_points[net].append(x)
    tracks.append(x)


# drivers, left to right, p and n of each bit side by side
drivers = [
    ("pd9", "p", "4", 4, "pg9", "bot9"), ("nd9", "n", "4", 2, "ng9", "bot9"),
    ("pd8", "p", "4", 2, "pg8", "bot8"), ("nd8", "n", "2", 2, "ng8", "bot8"),
    ("pd7", "p", "2", 2, "pg7", "bot7"), ("nd7", "n", "2", 1, "ng7", "bot7"),
    ("pd6", "p", "2", 1, "pg6", "bot6"), ("nd6", "n", "1", 1, "ng6", "bot6"),
    ("pd5", "p", "1", 1, "pg5", "bot5"), ("nd5", "n", "0p5", 1, "ng5", "bot5"),
    ("pdt", "p", "1", 1, "pgt", "bott"), ("ndt", "n", "0p5", 1, "ngt", "bott"),
    ("pl4", "p", "4", 2, "d4", "lsb4"), ("nl4", "n", "2", 2, "d4", "lsb4"),
    ("pl3", "p", "2", 2, "d3", "lsb3"), ("nl3", "n", "2", 1, "d3", "lsb3"),
    ("pl2", "p", "2", 1, "d2", "lsb2"), ("nl2", "n", "1", 1, "d2", "lsb2"),
    ("pl1", "p", "1", 1, "d1", "lsb1"), ("nl1", "n", "0p5", 1, "d1", "lsb1"),
    ("pl0", "p", "0p5", 1, "d0", "lsb0"), ("nl0", "n", "0p42", 1, "d0", "lsb0"),
]
rail_y = {"vrefn": -29.5, "vrefp": -31.0, "vss": -32.5, "vdd": -34.0}
RAIL_WIDTH = 1.0
core_bottom = -36.0
jumper_y = -35.2
device_y = -25.0
jog_levels = [-21.5, -20.9, -20.3]

widths = []
for name, kind, width, fingers, gate, drain in drivers:
    bbox = layout.cell(f"cdac_{kind}fet_w{width}_nf{fingers}").dbbox()
    widths.append(bbox.width() + 2.2)
spare = (core_right - core_left - 1.0 - sum(widths)) / (len(drivers) - 1)
assert spare > 0.2, spare

cursor = core_left + 0.5
gate_lines = {}
rises = []
for (name, kind, width, fingers, gate, drain), slot in zip(drivers, widths):
    cell = layout.cell(f"cdac_{kind}fet_w{width}_nf{fingers}")
    bbox = cell.dbbox()
    x0 = snap(cursor + 1.2 - bbox.left)
    cursor += slot + spare
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, device_y))))

    metal1 = [b.moved(db.DVector(x0, device_y)) for b in cell_boxes(cell, MET1)]
    strips = sorted((b for b in metal1 if b.height() > b.width()), key=lambda b: b.center().x)
    pads = [b for b in metal1 if b.height() <= b.width()]
    top_pads = [b for b in pads if b.center().y > device_y]
    bottom_pads = [b for b in pads if b.center().y < device_y]
    ring = [b.moved(db.DVector(x0, device_y)) for b in cell_boxes(cell, LI)]
    ring_left = min(b.left for b in ring)
    ring_right = max(b.right for b in ring)

    # gate
    gx = ring_left - 0.6
    for group in (top_pads, bottom_pads):
        if group:
            y = group[0].center().y
            box(MET1, gx, group[0].bottom, max(b.right for b in group), group[0].top)
            via1(gx, y)
    upper = top_pads[0].center().y
    box(MET2, gx - 0.13, core_bottom + 0.3, gx + 0.13, upper + 0.16)
    gate_lines.setdefault(gate, []).append(gx)

    # source and drain
    sources = strips[0::2]
    drains = strips[1::2]
    tall = strips[0].height() >= 0.9
    source_y = strips[0].bottom + 0.2 if tall else strips[0].center().y
    drain_y = strips[0].top - 0.2 if tall else strips[0].center().y
    for strip in sources:
        via1(strip.center().x, source_y)
    for strip in drains:
        via1(strip.center().x, drain_y)
    if len(sources) > 1:
        box(MET2, sources[0].center().x, source_y - 0.16, sources[-1].center().x, source_y + 0.16)
    if len(drains) > 1:
        box(MET2, drains[0].center().x, drain_y - 0.16, drains[-1].center().x, drain_y + 0.16)
    supply = "vrefp" if kind == "p" else "vrefn"
    sx = sources[0].center().x
    box(MET2, sx - 0.13, rail_y[supply] - 0.2, sx + 0.13, source_y)
    via2(sx, rail_y[supply])

    # body tie on the right side of the guard ring
    body = "vdd" if kind == "p" else "vss"
    tx = ring_right - 0.085
    centred(MCON, tx, device_y, 0.17, 0.17)
    centred(MET1, tx, device_y, 0.29, 0.35)
    via1(tx, device_y)
    box(MET2, tx - 0.13, rail_y[body] - 0.2, tx + 0.13, device_y)
    via2(tx, rail_y[body])

    rises.append((drains[len(drains) // 2].center().x, drain_y, drain))

# drain rises to the bus, moved clear of the column tracks
blocked = list(tracks) + [x for x, _, _ in rises]
taken = []
jogs = []


def clear(candidate, own):
    return (all(abs(candidate - t) >= 0.7 for t in tracks + taken)
            and all(abs(candidate - r) >= 0.7 for r in blocked if r != own))


for x, y, net in rises:
    target = x
    step = 0
    while not clear(target, x) or 1e-6 < abs(target - x) < 0.6:
        step += 1
        target = x + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1)
    taken.append(target)
    if abs(target - x) < 1e-6:
        box(MET2, x - 0.13, y, x + 0.13, bus_y[net])
    else:
        span = (min(x, target) - 0.3, max(x, target) + 0.3)
        level = next(k for k in range(len(jog_levels))
                     if all(k != other or span[1] < lo or span[0] > hi for lo, hi, other in jogs))
        jogs.append((span[0], span[1], level))
        jy = jog_levels[level]
        box(MET2, x - 0.13, y, x + 0.13, jy)
        via1(x, jy)
        box(MET1, min(x, target), jy - 0.13, max(x, target), jy + 0.13)
        via1(target, jy)
        box(MET2, target - 0.13, jy, target + 0.13, bus_y[net])
    via2(target, bus_y[net])
    bus_points[net].append(target)

# bus lines
for net in bus_nets:
    y = bus_y[net]
    left = min(bus_points[net]) - 0.5
    box(MET3, left, y - 0.3, max(bus_points[net]) + 0.5, y + 0.3)
    if net.startswith("bot"):
        label(MET3, net, left + 0.25, y)

# rails
for net, y in rail_y.items():
    box(MET3, core_left + 0.2, y - RAIL_WIDTH / 2, core_right - 0.2, y + RAIL_WIDTH / 2)
    label(MET3, net, core_left + 0.5, y)
x = core_left + 1.0
while x < core_right - 1.0:
    via3(x, rail_y["vss"])
    x += 2.0

# gate pins; the lsb inverters share one gate line below the rails
for gate, xs in gate_lines.items():
    if len(xs) > 1:
        box(MET2, min(xs) - 0.13, jumper_y - 0.2, max(xs) + 0.13, jumper_y + 0.2)
    label(MET2, gate, xs[0], core_bottom + 0.45)


# met4 shield tied to vss
# the lsb group carries lsb routes only, whose coupling to y reaches x divided by 32, so the
# shield there is left out to hold cpy down. it is kept round the bridge, whose top plate is x.
def itype(dbox):
    return db.DBox(snap(dbox.left), snap(dbox.bottom), snap(dbox.right), snap(dbox.top)).to_itype(layout.dbu)


def keep_out(clearance):
    region = db.Region()
    for patch in x_patches:
        region.insert(itype(patch.enlarged(X_CLEARANCE, X_CLEARANCE)))
    for patch in y_patches:
        region.insert(itype(patch.enlarged(clearance, clearance)))
    region.insert(itype(y_pad.enlarged(0.5, 0.5)))
    return region


half = unit["patch"].width() / 2
left, upper = centre_of(LSB_ROWS[0], 1)
right, lower = centre_of(LSB_ROWS[-1], COLUMNS - 2)
lsb_group = db.Region(itype(db.DBox(left - half - Y_CLEARANCE, lower - half - Y_CLEARANCE,
                                    right + half + Y_CLEARANCE, upper + half + Y_CLEARANCE)))
core = db.Region(itype(db.DBox(core_left, core_bottom, core_right, core_top)))
shield = core - keep_out(Y_FAR) - lsb_group
bridge_cell = db.DBox(bx - PITCH_X / 2, by - PITCH_Y / 2 - 0.3, bx + PITCH_X / 2, by + PITCH_Y - half + 0.5)
shield += db.Region(itype(bridge_cell)) - keep_out(Y_CLEARANCE)
shield.merge()
top.shapes(drawing.layer(MET4)).insert(shield)


# met5 straps
# a strap over the gap round a top plate couples to that unit's own bottom plate, so every unit
# is crossed on all four sides by straps of one width. uneven crossings left bits 6 and 8 and
# the termination unit up to 0.06 lsb off.
REACH = 2.0
first_x, _ = centre_of(0, 1)
last_x, _ = centre_of(0, COLUMNS - 2)

# x
_, msb_top = centre_of(MSB_ROWS[0], 0)
_, msb_bottom = centre_of(MSB_ROWS[-1], 0)
for row in MSB_ROWS:
    _, gy = centre_of(row, 0)
    box(MET5, first_x - half - REACH, gy - 1.5, last_x + half + REACH, gy + 1.5)
    for column in range(1, COLUMNS - 1):
        gx, _ = centre_of(row, column)
        for dx in (-1.2, 1.2):
            via4(gx + dx, gy)
for column in range(1, COLUMNS - 1):
    gx, _ = centre_of(0, column)
    upper = msb_top + half + REACH
    lower = msb_bottom - half - REACH
    if column == spine_column:
        upper = core_top
        lower = by - 2.5
    box(MET5, gx - 1.5, lower, gx + 1.5, upper)
for dy in (-1.2, 1.2):
    via4(bx, by + dy)
label(MET5, "top", spine_x, core_top - 0.5)

# y, leaving on the right beside the lsb group
# the lsb units are left unevenly crossed, because each extra strap over the open lsb channels
# adds about 3 fF to cpy, and a weight error there reaches x divided by 32.
for column in range(1, COLUMNS - 1):
    gx, _ = centre_of(0, column)
    rows = [row for row in LSB_ROWS if site[row, column] != "bridge"]
    _, upper = centre_of(rows[0], column)
    _, lower = centre_of(rows[-1], column)
    upper = pad_y + 0.71 if column == spine_column else upper + 2.0
    box(MET5, gx - 1.0, lower - 2.0, gx + 1.0, upper)
    for row in rows:
        _, gy = centre_of(row, column)
        for dy in (-1.2, 1.2):
            via4(gx, gy + dy)
_, exit_y = centre_of(LSB_ROWS[-1], 0)
box(MET5, first_x - 1.0, exit_y - 0.8, core_right, exit_y + 0.8)
label(MET5, "top_lsb", core_right - 0.5, exit_y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {core_right - core_left:.2f} x {core_top - core_bottom:.2f} um", file=sys.stderr)
