import os
import sys

import klayout.db as db

from drawing import LI, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA1, VIA3, Drawing

DEVICES = "build/devices/bias_devices.gds"
OUTPUT = "build/gds/bias.gds"
RPM = (86, 20)
NPC = (95, 20)

# rows and rails
NMOS_Y = 4.4
PMOS_Y = 12.4
PTAP_Y = 1.0
NTAP_Y = 14.7
PULLUP_X = -21.0
PULLUP_Y = [16.3, 17.9, 19.5, 21.1]
UNIT_PITCH = 3.0
ROW_START = -31.0
EDGE = 33.5

# horizontal met3 tracks between the rows, and one under the nmos row
TRACK_Y = {"pg": 7.0, "vbn": 7.7, "nb": 8.4, "pd_b": 9.1, "pd": 9.8, "st": 10.5, "kick": 2.3}

# pins on the bottom edge, met4 lines up to their tracks
VBN_X = -5.0
PD_X = -1.0
VCM_X = 2.0

# resistor arrays
CORE_RES_X = -13.4
CORE_RES_Y = 24.0
CORE_RES_PITCH = 1.9
DIVIDER_Y = 35.3
DIVIDER_PITCH = 0.83

# vcm decoupling: nine units in three columns above the resistors, one beside the transistors
CAP_PITCH_X = 22.33
CAP_ROW_Y = [54.8, 75.8, 96.8]
CAP_SIDE = (22.33, 12.0)
CAP_BAR_Y = 43.9
PLATE = 10.93

RISER = 0.26
TRACK = 0.3


drawing = Drawing(DEVICES, "bias")
layout, top = drawing.layout, drawing.top
box, centred, label, via2, cell_boxes = drawing.box, drawing.centred, drawing.label, drawing.via2, drawing.cell_boxes


def hline(spec, y, x0, x1, width=TRACK):
    box(spec, x0, y - width / 2, x1, y + width / 2)


def vline(spec, x, y0, y1, width=RISER):
    box(spec, x - width / 2, y0, x + width / 2, y1)


def via1(x, y, across=False):
    width, height = (0.35, 0.26) if across else (0.26, 0.35)
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, width, height)
    centred(MET2, x, y, 0.26, 0.32)


def via3(x, y, pad=0.5):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, pad, pad)
    centred(MET4, x, y, 0.4, 0.4)


def place(name, x, y, rotation=db.DTrans.R0):
    trans = db.DTrans(rotation, db.DVector(x, y))
    top.insert(db.DCellInstArray(layout.cell(name).cell_index(), trans))
    return trans


# every horizontal run is a met3 track and every vertical run a met2 riser; a riser ends on its
# track with a via, and each track is drawn over the span of its vias at the end
track_reach = {net: [] for net in TRACK_Y}


def riser(x, y, net):
    vline(MET2, x, min(y, TRACK_Y[net]), max(y, TRACK_Y[net]))
    via2(x, TRACK_Y[net])
    track_reach[net].append(x)


def to_rail(x, y, rail_y):
    vline(MET2, x, min(y, rail_y), max(y, rail_y))
    via1(x, rail_y, across=True)


class Device:
    def __init__(self, name, x, y):
        cell = layout.cell(name)
        trans = place(name, x, y)
        self.x, self.y = x, y
        diff = cell_boxes(cell, (65, 20))[0]
        strips, pads = [], []
        for b in cell_boxes(cell, MET1):
            inside = diff.bottom - 0.05 <= b.center().y <= diff.top + 0.05
            (strips if inside and b.height() > b.width() else pads).append(trans * b)
        self.strips = sorted(strips, key=lambda b: b.center().x)
        self.top_pads = sorted((b for b in pads if b.center().y > y), key=lambda b: b.center().x)
        self.bottom_pads = sorted((b for b in pads if b.center().y < y), key=lambda b: b.center().x)

    # the small gate pads are under the least metal area on their own
    def widen_pads(self):
        for pad in self.top_pads + self.bottom_pads:
            centred(MET1, pad.center().x, pad.center().y, max(pad.width(), 0.6), pad.height())

    def strip_x(self, index):
        return self.strips[index].center().x


def pad_bar(pads):
    bar = pads[0]
    for b in pads[1:]:
        bar = bar + b
    box(MET1, bar.left, bar.bottom, bar.right, bar.top)
    return bar


# gate pad run sideways past the right strip, where its riser clears both strips
def gate_out(device, side):
    pad = (device.top_pads if side == "top" else device.bottom_pads)[0]
    x = device.strip_x(-1) + 0.6
    box(MET1, pad.left, pad.bottom, x + 0.16, pad.top)
    y = pad.center().y
    via1(x, y, across=True)
    return x, y


def tap_row(name, x0, x1, y):
    cell = layout.cell(name)
    count = int((x1 - x0) / 1.02)
    x = x0
    for _ in range(count):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y - 0.085))))
        x += 1.02
    reach = x0 + count * 1.02 - 0.02
    box(LI, x0, y - 0.085, reach, y + 0.085)
    position = x0 + 0.2
    while position < reach - 0.1:
        centred(MCON, position, y, 0.17, 0.17)
        position += 0.4
    hline(MET1, y, x0, reach, 0.3)


# nmos core row: the diode unit between the four k units, a dummy at each end
core_roles = ["dummy", "k", "k", "diode", "k", "k", "dummy"]
core = [Device("bias_core", ROW_START + index * UNIT_PITCH, NMOS_Y) for index in range(len(core_roles))]
box(NSDM, core[0].x - 1.415, NMOS_Y - 2.125, core[-1].x + 1.415, NMOS_Y + 2.125)
gates = pad_bar([device.top_pads[0] for device, role in zip(core, core_roles) if role != "dummy"])
ns_reach, pg_reach = [], []
for device, role in zip(core, core_roles):
    source, drain = device.strip_x(0), device.strip_x(1)
    if role == "dummy":
        box(MET1, device.x - 1.26, PTAP_Y, device.x + 1.26, NMOS_Y + 2.0)
    elif role == "k":
        via1(source, NMOS_Y - 1.0)
        via1(drain, NMOS_Y + 1.0)
        ns_reach.append(source)
        pg_reach.append(drain)
    else:
        via1(source, NMOS_Y - 1.6)
        to_rail(source, NMOS_Y - 1.6, PTAP_Y)
        box(MET1, drain - 0.13, NMOS_Y + 2.0, drain + 0.13, gates.top)

NS_X = -32.3
PG_X = -11.0
hline(MET2, NMOS_Y - 1.0, NS_X, max(ns_reach) + 0.13, RISER)
hline(MET2, NMOS_Y + 1.0, min(pg_reach) - 0.13, PG_X, RISER)
riser(PG_X, NMOS_Y + 1.0, "pg")
nb_x = -24.6
via1(nb_x, gates.center().y, across=True)
riser(nb_x, gates.center().y, "nb")

# vbn diode: sources down, drains and the joined gates up to vbn
reference = Device("bias_ref", -7.6, NMOS_Y)
for index in (0, 2):
    via1(reference.strip_x(index), NMOS_Y - 0.2)
    to_rail(reference.strip_x(index), NMOS_Y - 0.2, PTAP_Y)
for index in (1, 3):
    via1(reference.strip_x(index), NMOS_Y + 0.2)
    riser(reference.strip_x(index), NMOS_Y + 0.2, "vbn")
bar = pad_bar(reference.top_pads)
via1(reference.x, bar.center().y, across=True)
riser(reference.x, bar.center().y, "vbn")

# start-up and power-down nmos: left strip down, right strip up, gate out past the right strip
# name, x, left strip, right strip, gate
switches = [
    ("bias_off_n", -4.2, "vss", "vbn", "pd"),
    ("bias_off_n", -2.2, "vss", "nb", "pd"),
    ("bias_inv_n", -0.2, "vss", "pd_b", "pd"),
    ("bias_sense", 2.2, "vss", "st", "nb"),
    ("bias_sense", 5.0, "kick", "pg", "st"),
    ("bias_enable", 7.6, "kick", "nb", "pd_b"),
]
for name, x, left, right, gate in switches:
    device = Device(name, x, NMOS_Y)
    device.widen_pads()
    step = 0.3 if device.strips[0].height() > 0.6 else 0.0
    via1(device.strip_x(0), NMOS_Y - step)
    if left == "vss":
        to_rail(device.strip_x(0), NMOS_Y - step, PTAP_Y)
    else:
        riser(device.strip_x(0), NMOS_Y - step, left)
    via1(device.strip_x(1), NMOS_Y + step)
    riser(device.strip_x(1), NMOS_Y + step, right)
    riser(*gate_out(device, "top"), gate)

tap_row("bias_ptap", -33.2, 10.9, PTAP_Y)


# pmos mirror row: dummy, vbn, nb, pg, vbn, pg, nb, vbn, dummy
mirror_roles = ["dummy", "vbn", "nb", "pg", "vbn", "pg", "nb", "vbn", "dummy"]
mirror = [Device("bias_mirror", ROW_START + index * UNIT_PITCH, PMOS_Y) for index in range(len(mirror_roles))]
for device, role in zip(mirror, mirror_roles):
    source, drain = device.strip_x(0), device.strip_x(1)
    via1(source, PMOS_Y + 0.5)
    to_rail(source, PMOS_Y + 0.5, NTAP_Y)
    if role == "dummy":
        via1(drain, PMOS_Y + 0.5)
        to_rail(drain, PMOS_Y + 0.5, NTAP_Y)
        pad = device.top_pads[0]
        via1(device.x, pad.center().y, across=True)
        to_rail(device.x, pad.center().y, NTAP_Y)
    else:
        via1(drain, PMOS_Y - 0.5)
        riser(drain, PMOS_Y - 0.5, role)
mirror_gates = pad_bar([device.bottom_pads[0] for device, role in zip(mirror, mirror_roles) if role != "dummy"])
via1(mirror[3].x, mirror_gates.center().y, across=True)
riser(mirror[3].x, mirror_gates.center().y, "pg")

# power-down pmos: left strip up to vdd, right strip down, gate out past the right strip
for name, x, right, gate in (("bias_inv_p", -4.9, "pd_b", "pd"), ("bias_off_p", 9.1, "pg", "pd_b")):
    device = Device(name, x, PMOS_Y)
    device.widen_pads()
    step = 0.3 if device.strips[0].height() > 0.6 else 0.0
    via1(device.strip_x(0), PMOS_Y + step)
    to_rail(device.strip_x(0), PMOS_Y + step, NTAP_Y)
    via1(device.strip_x(1), PMOS_Y - step)
    riser(device.strip_x(1), PMOS_Y - step, right)
    riser(*gate_out(device, "bottom"), gate)

# start-up pull-ups, a chain of four joined at alternate ends, gates on vss
pullups = [Device("bias_pullup", PULLUP_X, y) for y in PULLUP_Y]
left_x, right_x = pullups[0].strip_x(0), pullups[0].strip_x(1)
for device in pullups:
    via1(left_x, device.y)
    via1(right_x, device.y)
# the first pull-up reaches vdd through the via of the mirror source beside it
vline(MET2, right_x, NTAP_Y, PULLUP_Y[0])
hline(MET2, NTAP_Y, mirror[7].strip_x(0) - 0.13, right_x + 0.13, 0.35)
vline(MET2, left_x, PULLUP_Y[0], PULLUP_Y[1])
vline(MET2, right_x, PULLUP_Y[1], PULLUP_Y[2])
vline(MET2, left_x, PULLUP_Y[2], PULLUP_Y[3])
ST_X = right_x + 0.55
hline(MET2, PULLUP_Y[3], right_x, ST_X + 0.13, RISER)
riser(ST_X, PULLUP_Y[3], "st")
for lower, upper in zip(PULLUP_Y, PULLUP_Y[1:]):
    box(NPC, PULLUP_X - 9.875, lower + 0.345, PULLUP_X + 9.875, upper - 0.345)
pullup_gates = pullups[-1].top_pads[0]
vline(MET1, PULLUP_X, pullups[0].bottom_pads[0].bottom, pullup_gates.top, 0.3)
via1(PULLUP_X, pullup_gates.center().y, across=True)
via2(PULLUP_X, pullup_gates.center().y)
hline(MET3, pullup_gates.center().y, PULLUP_X, CAP_SIDE[0] - PLATE + 0.2, 0.33)

tap_row("bias_ntap", -33.2, 10.4, NTAP_Y - 0.085 + 0.085)
box(NWELL, -EDGE, PMOS_Y - 1.7, 10.4, 22.0)
box(PSDM, mirror[0].x - 1.415, PMOS_Y - 1.125, -4.9 + 0.49, PMOS_Y + 1.125)


# tracks
for net, reach in track_reach.items():
    if reach:
        hline(MET3, TRACK_Y[net], min(reach) - 0.2, max(reach) + 0.2, 0.33)


# supplies: vdd on the left edge, vss on the capacitor plates
vline(MET3, -EDGE + 0.2, 0.5, 22.3, 0.4)
via1(-32.95, NTAP_Y, across=True)
via2(-32.95, NTAP_Y)
hline(MET3, NTAP_Y, -EDGE, -32.8, 0.33)
label(MET3, "vdd", -EDGE + 0.2, 12.0)
via1(10.7, PTAP_Y, across=True)
via2(10.7, PTAP_Y)
box(MET3, 10.5, 0.8, CAP_SIDE[0] - PLATE + 0.4, 2.2)


# core resistor: 140 um as four 35 um stripes in series between two dummies
core_res_roles = ["dummy", "s1", "s2", "s3", "s4", "dummy"]
core_heads = []
for index, role in enumerate(core_res_roles):
    y = CORE_RES_Y + index * CORE_RES_PITCH
    trans = place("bias_core_res", CORE_RES_X, y, db.DTrans.R90)
    heads = sorted((trans * b for b in cell_boxes(layout.cell("bias_core_res"), MET1)), key=lambda b: b.center().x)
    core_heads.append(heads)
    if role == "dummy":
        hline(MET1, y, heads[0].left, heads[1].right, 0.5)
first, last = CORE_RES_Y - 0.905, CORE_RES_Y + (len(core_res_roles) - 1) * CORE_RES_PITCH + 0.905


def head_link(side, upper, lower):
    a, b = core_heads[upper][side], core_heads[lower][side]
    box(MET1, a.left + 0.2, a.center().y, a.right - 0.2, b.center().y)


head_link(1, 1, 2)
head_link(0, 2, 3)
head_link(1, 3, 4)
head_link(0, 4, 5)

# ns from the k sources on met4 up the left edge
via2(NS_X, NMOS_Y - 1.0)
via3(NS_X, NMOS_Y - 1.0)
vline(MET4, NS_X, NMOS_Y - 1.0, CORE_RES_Y + CORE_RES_PITCH, 0.4)
via3(NS_X, CORE_RES_Y + CORE_RES_PITCH)
via2(NS_X, CORE_RES_Y + CORE_RES_PITCH)
via1(NS_X, CORE_RES_Y + CORE_RES_PITCH)

# both dummies and the vss end to the plates at the right edge
dummy_x = core_heads[0][1].center().x + 0.6
top_y = CORE_RES_Y + 5 * CORE_RES_PITCH
via1(dummy_x, CORE_RES_Y)
via1(dummy_x, top_y)
vline(MET2, dummy_x, CORE_RES_Y, top_y)
via2(dummy_x, top_y)
hline(MET3, top_y, dummy_x, EDGE - 0.25, 0.33)


# vcm divider: the two halves interdigitated, segments joined at alternate ends
divider_roles = ["dummy", "p1", "n1", "p2", "n2", "n3", "p3", "n4", "p4", "dummy"]
divider_y = {role: DIVIDER_Y + index * DIVIDER_PITCH for index, role in enumerate(divider_roles)}
for index, role in enumerate(divider_roles):
    y = DIVIDER_Y + index * DIVIDER_PITCH
    trans = place("bias_divider_res", 0.0, y, db.DTrans.R90)
    if role == "dummy":
        heads = sorted((trans * b for b in cell_boxes(layout.cell("bias_divider_res"), MET1)), key=lambda b: b.center().x)
        hline(MET1, y, heads[0].left, heads[1].right, 0.25)
        via1(32.75, y)
        via2(32.75, y)

LANE_A = 31.35
LANE_B = 31.95
# side, lane, segments joined there
links = [
    (-1, LANE_A, ("p2", "p3")), (-1, LANE_B, ("n3", "n2")), (-1, LANE_B, ("p4", "n4")),
    (1, LANE_A, ("p1", "p2")), (1, LANE_B, ("n2", "n1")), (1, LANE_A, ("n4", "n3")), (1, LANE_B, ("p3", "p4")),
]
for side, lane, (a, b) in links:
    for role in (a, b):
        via1(side * lane, divider_y[role])
    vline(MET2, side * lane, min(divider_y[a], divider_y[b]), max(divider_y[a], divider_y[b]))
for net, role in (("vrefp", "p1"), ("vrefn", "n1")):
    via1(-32.7, divider_y[role])
    hline(MET2, divider_y[role], -EDGE + 0.05, -32.57, RISER)
    label(MET2, net, -EDGE + 0.3, divider_y[role])
vcm_y = (divider_y["p4"] + divider_y["n4"]) / 2
via2(-LANE_B, vcm_y)
hline(MET3, vcm_y, -LANE_B, VCM_X, 0.33)
via3(VCM_X, vcm_y)

# one implant and one resistor marker over both arrays, whose stripes sit closer than their spacing
divider_top = divider_y["dummy"]
box(PSDM, CORE_RES_X - 19.69, CORE_RES_Y - 0.815, CORE_RES_X + 19.69, last - 0.09)
box(RPM, CORE_RES_X - 19.78, first, CORE_RES_X + 19.78, DIVIDER_Y)
box(PSDM, -33.19, DIVIDER_Y - 0.285, 33.19, divider_top + 0.285)
box(RPM, -33.28, DIVIDER_Y - 0.635, 33.28, divider_top + 0.635)


# vcm decoupling: one met3 sheet of bottom plates on vss, top plates joined on met4 to the vcm line
for row_y in CAP_ROW_Y:
    for column in (-1, 0, 1):
        place("bias_cap", column * CAP_PITCH_X, row_y)
place("bias_cap", *CAP_SIDE)
box(MET3, -CAP_PITCH_X - PLATE, CAP_ROW_Y[0] - 10.2, CAP_PITCH_X + PLATE, CAP_ROW_Y[-1] + 10.2)
vline(MET3, EDGE - 0.49, CAP_SIDE[1], CAP_ROW_Y[0], 0.5)
label(MET3, "vss", EDGE - 0.49, 30.0)
for column in (-1, 0, 1):
    x = column * CAP_PITCH_X
    vline(MET4, x, CAP_BAR_Y, CAP_ROW_Y[0] - 9.7, 8.0)
    for lower, upper in zip(CAP_ROW_Y, CAP_ROW_Y[1:]):
        vline(MET4, x, lower + 9.7, upper - 9.7, 8.0)
hline(MET4, CAP_BAR_Y, -CAP_PITCH_X - 4.0, CAP_PITCH_X + 4.0, 0.6)
hline(MET4, CAP_SIDE[1], VCM_X, CAP_SIDE[0] - 10.0, 0.6)


# bottom-edge pins on met4
for net, x in (("vbn", VBN_X), ("pd", PD_X)):
    via3(x, TRACK_Y[net], 0.4)
    vline(MET4, x, 0.0, TRACK_Y[net] + 0.2, 0.4)
    label(MET4, net, x, 0.3)
vline(MET4, VCM_X, 0.0, CAP_BAR_Y, 0.4)
label(MET4, "vcm", VCM_X, 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um", file=sys.stderr)
