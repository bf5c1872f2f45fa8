import os
import sys

import klayout.db as db

DEVICES = "build/devices/strongarm_devices.gds"
OUTPUT = "build/gds/strongarm.gds"

NWELL = (64, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

PITCH = 2.8
GATE_REACH = 1.475
LANE_PITCH = 0.8
TRACK_WIDTH = 0.4
RISER_WIDTH = 0.34
RAIL_WIDTH = 0.29
CHANNEL_MARGIN = 0.6
BRIDGE_GAP = 1.6
SPINE_VSS = 15.4
SPINE_VDD = 16.4
SPINE_WIDTH = 0.4
EDGE = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


layout = db.Layout()
layout.read(DEVICES)
layout.delete_cell(layout.cell("strongarm_devices").cell_index())
top = layout.create_cell("strongarm")
layer = {spec: layout.layer(*spec) for spec in
         [NWELL, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4] + list(LABEL.values())}


def box(spec, left, bottom, right, top_edge):
    left, right = min(left, right), max(left, right)
    bottom, top_edge = min(bottom, top_edge), max(bottom, top_edge)
    top.shapes(layer[spec]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top_edge)))


def centred(spec, x, y, width, height):
    box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(spec, text, x, y):
    top.shapes(layer[LABEL[spec]]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def via1(x, y):
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, 0.26, 0.32)
    centred(MET2, x, y, 0.26, 0.32)


def via2(x, y):
    centred(VIA2, x, y, 0.2, 0.2)
    centred(MET2, x, y, 0.28, 0.37)
    centred(MET3, x, y, 0.33, 0.33)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.38, 0.38)
    centred(MET4, x, y, RISER_WIDTH, RISER_WIDTH)


def cell_boxes(cell, spec):
    return [shape.dbbox() for shape in cell.shapes(layout.layer(*spec)).each() if not shape.is_text()]


# device cells
# every cell is a one-finger device in its own guard ring, gate contact on top
def device(name):
    cell = layout.cell(f"strongarm_{name}")
    metal1 = cell_boxes(cell, MET1)
    strips = sorted((b for b in metal1 if b.height() > b.width()), key=lambda b: b.center().x)
    pad = next(b for b in metal1 if b.height() <= b.width())
    ring_bottom = min((b for b in cell_boxes(cell, LI) if b.width() > 1.5), key=lambda b: b.bottom)
    return {"cell": cell, "strips": strips, "pad": pad, "ring": ring_bottom.center().y,
            "top": cell.dbbox().top - ring_bottom.center().y,
            "bottom": cell.dbbox().bottom - ring_bottom.center().y}


devices = {name: device(name) for name in
           ("nfet_w2", "nfet_w1", "nfet_w0p5", "pfet_w2", "pfet_w1")}


# floorplan, left half from the centre outwards: cell, gate, outer strip, inner strip
# the right half is the mirror image with every p and n net exchanged, so the input pair and the
# two cross-coupled pairs each form a cross-quad over the two rows of their kind.
ROWS = [
    ("vss", [("nfet_w2", "inp", "diffp", "tail"),
             ("nfet_w0p5", "latchn", "latchp", "diffp"),
             ("nfet_w2", "clk", "vss", "tail")]),
    ("vss", [("nfet_w2", "inn", "diffn", "tail"),
             ("nfet_w0p5", "latchp", "latchn", "diffn"),
             ("nfet_w0p5", "latchp", "vss", "setp"),
             ("nfet_w1", "setp", "vss", "outn"),
             ("nfet_w1", "outp", "vss", "outn")]),
    ("vdd", [("pfet_w1", "latchn", "vdd", "latchp"),
             ("pfet_w1", "clk", "vdd", "latchp"),
             ("pfet_w1", "clk", "vdd", "diffp")]),
    ("vdd", [("pfet_w1", "latchp", "vdd", "latchn"),
             ("pfet_w1", "latchp", "vdd", "setp"),
             ("pfet_w2", "setp", "vdd", "stackn"),
             ("pfet_w2", "outp", "outn", "stackn")]),
]
PAIRS = [("inp", "inn"), ("diffp", "diffn"), ("latchp", "latchn"), ("setp", "setn"),
         ("outp", "outn"), ("stackp", "stackn")]
SWAP = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}

# met4 risers joining a net's tracks across channels, placed between the drops
# every net of a pair keeps one track and one riser on each side, so that every channel is an
# exact mirror image, and the two halves of the net meet only in a bridge outside the channels.
# the input nets are split too, because as whole tracks their unequal coupling to tail and the
# latch nodes gave 0.6 mV of systematic offset. no two latch risers are neighbours, because the
# coupling between latchp and latchn counts twice in regeneration.
SPLIT = {"inp", "inn", "diffp", "diffn", "latchp", "latchn", "outp", "outn"}
RISERS = {"tail": [0.0], "inp": [-0.7, 4.3], "latchp": [-3.6, 1.55], "diffp": [-2.25, 2.95],
          "outn": [-5.05, 5.7], "setp": [-6.4], "clk": [-7.85, 7.85]}
for net, xs in list(RISERS.items()):
    if net in SWAP:
        RISERS[SWAP[net]] = [-x for x in xs]
LANE_ORDER = ["inp", "inn", "tail", "diffp", "diffn", "latchp", "latchn", "setp", "setn",
              "stackn", "stackp", "outn", "outp", "clk"]
LOW_BRIDGES = [["inp", "inn"]]
HIGH_BRIDGES = [["outp", "outn"], ["latchp", "diffp", "diffn", "latchn"]]


# placement
# rows are aligned on the bottom side of their guard rings, which carries the row's rail
placements = []
for row, (rail, entries) in enumerate(ROWS):
    for column, (name, gate, outer, inner) in enumerate(entries):
        x = (column + 0.5) * PITCH
        placements.append((row, -x, 1, devices[name], gate, outer, inner))
        placements.append((row, x, -1, devices[name],
                           SWAP.get(gate, gate), SWAP.get(outer, outer), SWAP.get(inner, inner)))


def drops_of(row):
    drops = []
    for placed_row, x, side, dev, gate, outer, inner in placements:
        if placed_row != row:
            continue
        pad = dev["pad"]
        drops.append((gate, x - side * GATE_REACH, pad.center().y - dev["ring"]))
        for strip, net in zip(dev["strips"], (outer, inner)):
            if net != ROWS[row][0]:
                drops.append((net, x + side * strip.center().x, strip.center().y - dev["ring"]))
    return drops


def segments(drops):
    points = {}
    for net, x, _ in drops:
        points.setdefault(net, []).append(x)
    found = []
    for net, xs in points.items():
        risers = RISERS.get(net, [])
        if net in SPLIT:
            for sign in (-1, 1):
                side = [x for x in xs + risers if x * sign > 0]
                if side:
                    found.append((net, tuple(sorted(side))))
        else:
            found.append((net, tuple(sorted(xs + risers))))
    return found


def mirror(segment):
    net, xs = segment
    return SWAP.get(net, net), tuple(sorted(-x for x in xs))


# a one-sided track shares its lane with its mirror image
def pack(found):
    lanes = []
    lane_of = {}

    def place(group):
        spans = [(xs[0], xs[-1]) for _, xs in group]
        for index, taken in enumerate(lanes):
            if all(high + 1.0 < other_low or low - 1.0 > other_high
                   for low, high in spans for other_low, other_high in taken):
                break
        else:
            index = len(lanes)
            lanes.append([])
        lanes[index] += spans
        for segment in group:
            lane_of[segment] = index

    for segment in sorted(found, key=lambda item: (LANE_ORDER.index(item[0]), item[1])):
        if segment in lane_of:
            continue
        image = mirror(segment)
        assert image in found, segment
        _, xs = segment
        if image == segment:
            place([segment])
        elif xs[-1] < 0 or xs[0] > 0:
            place([segment, image])
        else:
            place([segment])
            place([image])
    return lane_of, len(lanes)


# bridges, clear of the channels and between two vss lines, so that both nets of a pair see the
# same surroundings
shields = []
group_top = {}


def bridges(groups, start):
    placed = {}
    y = start
    for group in groups:
        shields.append(y)
        for net in group:
            y += LANE_PITCH
            placed[net] = y
        y += LANE_PITCH
        shields.append(y)
        for net in group:
            group_top[net] = y - LANE_PITCH
        y += BRIDGE_GAP
    return placed, y - BRIDGE_GAP


bridge_y, cursor = bridges(LOW_BRIDGES, EDGE + 0.2)
cursor += BRIDGE_GAP
rail_y = []
channels = []
for row, (rail, entries) in enumerate(ROWS):
    used = [devices[name] for name, *_ in entries]
    base = cursor - min(dev["bottom"] for dev in used)
    rail_y.append(base)
    drops = drops_of(row)
    lane_of, count = pack(segments(drops))
    first_lane = base + max(dev["top"] for dev in used) + CHANNEL_MARGIN
    lane_y = {segment: first_lane + LANE_PITCH * index for segment, index in lane_of.items()}
    channels.append((base, drops, lane_y))
    cursor = first_lane + LANE_PITCH * (count - 1) + CHANNEL_MARGIN + 0.4

high_bridges, cursor = bridges(HIGH_BRIDGES, cursor + BRIDGE_GAP)
bridge_y |= high_bridges
block_top = cursor + 0.2 + EDGE

for row, x, side, dev, *_ in placements:
    top.insert(db.DCellInstArray(dev["cell"].cell_index(),
                                 db.DTrans(db.DTrans.M90 if side < 0 else db.DTrans.R0,
                                           db.DVector(x, rail_y[row] - dev["ring"]))))


# rails and ring ties
for row, x, side, dev, gate, outer, inner in placements:
    y = rail_y[row]
    for dx in (-0.72, -0.36, 0.0, 0.36, 0.72):
        centred(MCON, x + dx, y, 0.17, 0.17)
    rail = ROWS[row][0]
    for strip, net in zip(dev["strips"], (outer, inner)):
        if net == rail:
            sx = x + side * strip.center().x
            box(MET1, sx - strip.width() / 2, y, sx + strip.width() / 2, strip.bottom - dev["ring"] + y + 0.01)

for row, (rail, _) in enumerate(ROWS):
    reach = SPINE_VSS if rail == "vss" else SPINE_VDD
    y = rail_y[row]
    box(MET1, -reach - 0.2, y - RAIL_WIDTH / 2, reach + 0.2, y + RAIL_WIDTH / 2)
    for x in (-reach, reach):
        via1(x, y)

for net, x in (("vss", SPINE_VSS), ("vdd", SPINE_VDD)):
    for side in (-1, 1):
        box(MET2, side * x - SPINE_WIDTH / 2, 0, side * x + SPINE_WIDTH / 2, block_top)
    label(MET2, net, -x, block_top / 2)

# nwell over both pmos rows
p_rows = [row for row, (rail, _) in enumerate(ROWS) if rail == "vdd"]
p_cells = [(x, rail_y[row], dev) for row, x, _, dev, *_ in placements if row in p_rows]
well_left = min(x for x, _, _ in p_cells) - 1.055 - 0.3
well_bottom = min(y + dev["bottom"] for _, y, dev in p_cells) - 0.3
well_top = max(y + dev["top"] for _, y, dev in p_cells) + 0.3
box(NWELL, well_left, well_bottom, -well_left, well_top)


# gate contacts and drops into the channel above each row
for row, x, side, dev, gate, outer, inner in placements:
    pad = dev["pad"]
    y = rail_y[row] + pad.center().y - dev["ring"]
    gx = x - side * GATE_REACH
    box(MET1, gx, y - pad.height() / 2, x + side * pad.right, y + pad.height() / 2)

riser_lanes = {}
for base, drops, lane_y in channels:
    for net, x, dy in drops:
        y = base + dy
        lane = next(lane_y[segment] for segment in lane_y if segment[0] == net and x in segment[1])
        via1(x, y)
        box(MET2, x - 0.13, y, x + 0.13, lane)
        via2(x, lane)
    for (net, xs), y in lane_y.items():
        box(MET3, xs[0] - 0.3, y - TRACK_WIDTH / 2, xs[-1] + 0.3, y + TRACK_WIDTH / 2)
        for x in RISERS.get(net, []):
            if x in xs:
                riser_lanes.setdefault((net, x), []).append(y)

for net, y in bridge_y.items():
    xs = RISERS[net]
    box(MET3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    for x in xs:
        riser_lanes[net, x].append(y)

for y in shields:
    box(MET3, -SPINE_VSS, y - TRACK_WIDTH / 2, SPINE_VSS, y + TRACK_WIDTH / 2)
    for x in (-SPINE_VSS, SPINE_VSS):
        via2(x, y)


# met4 risers, ports run on to the edge that faces their neighbour
PORT_EDGE = {"inp": 0.0, "inn": 0.0, "outp": block_top, "outn": block_top, "clk": block_top}
for (net, x), ys in riser_lanes.items():
    for y in ys:
        via3(x, y)
    low, high = min(ys) - 0.17, max(ys + [group_top.get(net, 0)]) + 0.17
    if net in PORT_EDGE:
        low, high = min(low, PORT_EDGE[net]), max(high, PORT_EDGE[net])
    box(MET4, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
for net in ("inp", "inn"):
    label(MET4, net, RISERS[net][0], 0.3)
for net in ("outp", "outn", "clk"):
    label(MET4, net, RISERS[net][0], block_top - 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
width = 2 * (SPINE_VDD + SPINE_WIDTH / 2)
print(f"{OUTPUT}: {width:.2f} x {block_top:.2f} um", file=sys.stderr)
