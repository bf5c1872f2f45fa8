import os
import sys

import klayout.db as db

from drawing import LI, MCON, MET1, MET2, MET3, MET4, NSDM, PSDM, VIA1, VIA3, Drawing

DEVICES = "build/devices/preamp_devices.gds"
OUTPUT = "build/gds/preamp.gds"

# side lines on met4, distance from the axis
TAIL1_X = 9.0
TAIL2_X = 10.0
VSS_X = 11.0
VDD_X = 12.0
FAST_B_X = -13.0
VBN_X = -8.3
VBNF_X = -7.65
EDGE_X = 13.8

SIGNAL = 0.2
TRACK = 0.3


drawing = Drawing(DEVICES, "preamp")
layout, top = drawing.layout, drawing.top
box, centred, label, via2 = drawing.box, drawing.centred, drawing.label, drawing.via2


def vline(spec, x, y0, y1, width=SIGNAL):
    box(spec, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def hline(spec, y, x0, x1, width=TRACK):
    box(spec, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def via1(x, y, across=False):
    width, height = (0.32, 0.26) if across else (0.26, 0.32)
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, width, height)
    centred(MET2, x, y, 0.32, 0.32)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.5, 0.5)
    centred(MET4, x, y, 0.4, 0.4)


def stack(x, y, low, high, across=False):
    steps = {1: lambda: via1(x, y, across), 2: lambda: via2(x, y), 3: lambda: via3(x, y)}
    for level in range(low, high):
        steps[level]()


def shapes_of(name, spec):
    cell = layout.cell(name)
    return [s.dbbox() for s in cell.shapes(layout.layer(*spec)).each() if not s.is_text()]


# device placement
# strips (source and drain) lie across the cell centre, gate pads beyond the diffusion;
# each placed device reports them in top-cell coordinates.
class Device:
    def __init__(self, name, x, y, rotation=db.DTrans.R0):
        cell = layout.cell(name)
        self.trans = db.DTrans(rotation, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.x, self.y = x, y
        self.turned = rotation in (db.DTrans.R90, db.DTrans.R270)
        diff = shapes_of(name, (65, 20))[0]
        strips, pads = [], []
        for b in shapes_of(name, MET1):
            (strips if diff.bottom - 0.05 <= b.center().y <= diff.top + 0.05
             and b.height() > b.width() else pads).append(self.trans * b)
        along = (lambda b: b.center().y) if self.turned else (lambda b: b.center().x)
        self.strips = sorted(strips, key=along)
        self.pads = pads
        self.li = [self.trans * b for b in shapes_of(name, LI)]

    def pads_at(self, side):
        # side: "top", "bottom", "left" or "right" of the placed device
        key = {"top": lambda b: b.center().y > self.y, "bottom": lambda b: b.center().y < self.y,
               "left": lambda b: b.center().x < self.x, "right": lambda b: b.center().x > self.x}
        return [b for b in self.pads if key[side](b)]

    def gate_bar(self, side):
        group = self.pads_at(side)
        bar = group[0]
        for b in group[1:]:
            bar = bar + b
        box(MET1, bar.left, bar.bottom, bar.right, bar.top)
        return bar


def tie_to_tap(device, side, tap_y):
    # dummy: gate, source and drain joined on met1 at one end and run to a tap row
    bar = device.gate_bar(side)
    first, last = device.strips[0], device.strips[-1]
    if side == "left":
        x0, x1 = bar.left, first.left + 0.3
    else:
        x0, x1 = last.right - 0.3, bar.right
    box(MET1, x0, min(first.bottom, last.bottom, tap_y), x1, max(first.top, last.top, tap_y))


# substrate tap rows, tied to vss at both side lines
TAP_PIECE = 2.04


def tap_row(y, half_width=9.0):
    cell = layout.cell("preamp_ptap")
    count = int(round(2 * half_width / TAP_PIECE))
    x = -count * TAP_PIECE / 2
    for _ in range(count):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y - 0.085))))
        x += TAP_PIECE
    box(LI, -half_width - 0.08, y - 0.185, half_width + 0.08, y + 0.185)
    position = -half_width + 0.2
    while position < half_width - 0.1:
        centred(MCON, position, y, 0.17, 0.17)
        position += 0.4
    hline(MET1, y, -VSS_X - 0.2, VSS_X + 0.2, 0.37)
    for side in (-1, 1):
        stack(side * VSS_X, y, 1, 4, across=True)


# floorplan, bottom to top
TAIL_PITCH = 2.4
TAIL_Y0 = 2.0
tap_rows = [0.4, 25.3]
SHORT1_Y = 29.4
R1_Y = 48.35
Q1_Y = R1_Y + 22.45
Q2_Y = Q1_Y + 11.0
R2_Y = Q2_Y + 24.1
SHORT2_Y = R2_Y + 22.8
TOP_Y = SHORT2_Y + 3.4

R1_PITCH = 1.17
R2_PITCH = 0.83
# stripe order of both load arrays: dummy, then p and n segments that map onto each other
# under the mirror, so every segment of one side has its partner at the mirrored place
ORDER = ["dummy", "pa", "nb", "pc", "nd", "pd", "nc", "pb", "na", "dummy"]


# tail units in one row (a column of unrotated cells) between dummies
tails = ["dummy", "1a", "1b", "1c", "1d", "2a", "2b", "2c", "2d", "dummy"]
vbn_span = []
vbnf_span = []
for index, unit in enumerate(tails):
    y = TAIL_Y0 + index * TAIL_PITCH
    device = Device("preamp_tail", 0, y)
    sources = device.strips[0::2]
    drains = device.strips[1::2]
    drain_reach = VSS_X if unit == "dummy" else (TAIL1_X if unit[0] == "1" else TAIL2_X)
    for strip in drains:
        via1(strip.center().x, y + 0.23, across=True)
    for strip in sources:
        via1(strip.center().x, y - 0.23, across=True)
    hline(MET2, y + 0.23, -drain_reach, drain_reach, 0.26)
    hline(MET2, y - 0.23, -VSS_X, VSS_X, 0.26)
    for side in (-1, 1):
        if unit == "dummy":
            box(MET2, side * VSS_X - 0.13, y - 0.36, side * VSS_X + 0.13, y + 0.36)
        else:
            stack(side * drain_reach, y + 0.23, 2, 4)
        stack(side * VSS_X, y - 0.23, 2, 4)
    bar = device.gate_bar("top")
    gate_y = bar.center().y
    if unit == "dummy":
        hline(MET1, gate_y, -VSS_X, bar.right, 0.23)
        stack(-VSS_X, gate_y, 1, 4, across=True)
    else:
        line_x = VBN_X if unit[1] == "a" else VBNF_X
        hline(MET1, gate_y, line_x, bar.right, 0.23)
        stack(line_x, gate_y, 1, 3, across=True)
        (vbn_span if unit[1] == "a" else vbnf_span).append(gate_y)

# fast-mode gate switches at the foot of the tail row
SWITCH_Y = -2.5
FAST_B_Y = -4.3
for name, x in (("preamp_pass", -4.5), ("preamp_off", 4.5)):
    device = Device(name, x, SWITCH_Y)
    source, drain = device.strips
    for pad in device.pads:
        centred(MET1, pad.center().x, pad.center().y, 0.6, pad.height())
    via1(drain.center().x, SWITCH_Y + 0.25)
    via2(drain.center().x, SWITCH_Y + 0.25)
    hline(MET3, SWITCH_Y + 0.25, drain.center().x, VBNF_X)
    # guard ring to the tap row above
    ring = max((b for b in device.li if b.width() > 1.5), key=lambda b: b.center().y)
    for dx in (-0.4, 0, 0.4):
        centred(MCON, x + dx, ring.center().y, 0.17, 0.17)
    box(MET1, x - 0.55, ring.bottom - 0.03, x + 0.55, tap_rows[0])
    gate = device.gate_bar("bottom")
    via1(gate.center().x, gate.center().y, across=True)
    vline(MET2, gate.center().x, gate.center().y, FAST_B_Y, 0.26)
    if name == "preamp_pass":
        # source to vbn on met2, under vbnf
        via1(source.center().x, SWITCH_Y - 0.25)
        hline(MET2, SWITCH_Y - 0.25, source.center().x, VBN_X, 0.26)
        via2(VBN_X, SWITCH_Y - 0.25)
        vbn_span.append(SWITCH_Y - 0.25)
        label(MET2, "fast", gate.center().x, FAST_B_Y + 0.2)
    else:
        # source to the ring by li
        box(LI, min(b.left for b in device.li), SWITCH_Y - 0.1, source.center().x, SWITCH_Y + 0.1)
        via2(gate.center().x, FAST_B_Y)
        hline(MET3, FAST_B_Y, gate.center().x, FAST_B_X)
        stack(FAST_B_X, FAST_B_Y, 3, 4)
vbnf_span.append(SWITCH_Y + 0.25)
fast_b_bottom = FAST_B_Y

vline(MET3, VBN_X, min(vbn_span) - 0.2, max(vbn_span) + 0.2, TRACK)
vline(MET3, VBNF_X, min(vbnf_span) - 0.2, max(vbnf_span) + 0.2, TRACK)
label(MET3, "vbn", VBN_X, max(vbn_span))


# load arrays
def resistor_array(name, pitch, centre_y, shorter=None, shorter_roles=()):
    stripes = []
    for index, role in enumerate(ORDER):
        x = (index - (len(ORDER) - 1) / 2) * pitch
        cell_name = shorter if role in shorter_roles else name
        heads = shapes_of(cell_name, MET1)
        upper = max(heads, key=lambda b: b.center().y).moved(db.DVector(x, centre_y))
        lower = min(heads, key=lambda b: b.center().y).moved(db.DVector(x, centre_y))
        top.insert(db.DCellInstArray(layout.cell(cell_name).cell_index(), db.DTrans(db.DVector(x, centre_y))))
        stripes.append((role, x, upper, lower))
    # one implant over the array, whose stripes sit closer than the implant spacing
    implant = shapes_of(name, PSDM)[0]
    span = (len(ORDER) - 1) / 2 * pitch
    box(PSDM, -span + implant.left, centre_y + implant.bottom, span + implant.right, centre_y + implant.top)
    return stripes


def riser(x, head, track_y, upward):
    # met1 from a stripe head to its track, then up to met3
    head = head[x][0 if upward else 1]
    edge = head.top if upward else head.bottom
    vline(MET1, x, edge, track_y, 0.26)
    stack(x, track_y, 1, 3)


def dummy_stripe(x, upper, lower, tap_y, width):
    vline(MET1, x, min(lower.bottom, tap_y), max(upper.top, tap_y), width)


# series order a-b-c-d: a to the signal, a-b and c-d at the far end (j, l), b-c at the signal
# end (k), d to vdd at the signal end
def wire_load(stage, stripe_x, heads, signal_upward, tap_y, dummy_width):
    for side in "pn":
        xa, xb, xc, xd = (stripe_x[side + letter][0] for letter in "abcd")
        k, j, l = (track[f"{node}{stage}{side}"] for node in "kjl")
        riser(xb, heads, k, signal_upward)
        riser(xc, heads, k, signal_upward)
        hline(MET3, k, xb, xc)
        riser(xd, heads, track[f"vdd{stage}"], signal_upward)
        for x, far in ((xa, j), (xb, j), (xc, l), (xd, l)):
            riser(x, heads, far, not signal_upward)
        hline(MET3, l, xc, xd)
    hline(MET3, track[f"vdd{stage}"], -VDD_X, VDD_X)
    for sign in (-1, 1):
        stack(sign * VDD_X, track[f"vdd{stage}"], 3, 4)
    upper, lower = heads[stripe_x["pa"][0]]
    for x in stripe_x["dummy"]:
        dummy_stripe(x, upper, lower, tap_y, dummy_width)


# first-stage load, mid1 heads at the top, shorts below
# in both loads segments b to d are shorter than the fast-mode segment a, so that the
# normal-mode time constant and the fast-mode gain are set apart
r1_stripes = resistor_array("preamp_res1", R1_PITCH, R1_Y, "preamp_res1_short",
                            ("pb", "pc", "pd", "nb", "nc", "nd"))
r1_x = {}
r1_heads = {}
for role, x, upper, lower in r1_stripes:
    r1_x.setdefault(role, []).append(x)
    r1_heads[x] = (upper, lower)
r1_upper = r1_heads[r1_x["pa"][0]][0]

Q1_TAP_LOW = Q1_Y - 4.4
track = {
    "mid1p": Q1_TAP_LOW - 0.7, "mid1n": Q1_TAP_LOW - 1.4,
    "inp": Q1_TAP_LOW - 2.1, "inn": Q1_TAP_LOW - 2.8,
    "k1n": Q1_TAP_LOW - 3.5, "k1p": Q1_TAP_LOW - 4.2, "vdd1": Q1_TAP_LOW - 4.9,
    "j1p": R1_Y - 13.25, "j1n": R1_Y - 13.95, "l1p": R1_Y - 14.65, "l1n": R1_Y - 15.35,
}
wire_load(1, r1_x, r1_heads, True, tap_rows[1], 0.3)


# fast-mode shorts of both stages: drain to j, source and well to vdd, gate to fast_b
def short(x, y, j_track, j_reach, facing):
    mirror = db.DTrans.M90 if x > 0 else db.DTrans.R0
    device = Device("preamp_short", x, y, mirror)
    outer, inner = sorted(device.strips, key=lambda b: abs(b.center().x))[::-1]
    sx, dx = outer.center().x, inner.center().x
    vdd_y = y - facing * 1.5
    gate_side = "bottom" if facing > 0 else "top"
    # source to vdd, and the well ring to the source by li
    via1(sx, vdd_y)
    via2(sx, vdd_y)
    ring = [b for b in device.li if b.height() > 2 and abs(b.center().x - x) > 0.5]
    ring_edge = max(ring, key=lambda b: abs(b.center().x))
    box(LI, min(ring_edge.left, sx), y - 0.1, max(ring_edge.right, sx), y + 0.1)
    # drain to its track
    via1(dx, y + facing * 1.5)
    vline(MET2, dx, y + facing * 1.5, j_track)
    via2(dx, j_track)
    j_reach.append(dx)
    for pad in device.pads:
        centred(MET1, pad.center().x, pad.center().y, 0.6, pad.height())
    gate = device.pads_at(gate_side)[0]
    via1(gate.center().x, gate.center().y, across=True)
    via2(gate.center().x, gate.center().y)
    return vdd_y, gate.center().y


# both shorts of a stage, their j lines to segments a and b, and their vdd and fast_b lines
def wire_shorts(stage, offset, y, stripe_x, facing):
    reach = {"p": [], "n": []}
    for side, sign in (("p", -1), ("n", 1)):
        vdd_y, gate_y = short(sign * offset, y, track[f"j{stage}{side}"], reach[side], facing)
    for side in "pn":
        xs = stripe_x[side + "a"] + stripe_x[side + "b"] + reach[side]
        hline(MET3, track[f"j{stage}{side}"], min(xs), max(xs))
    hline(MET3, vdd_y, -VDD_X, VDD_X)
    hline(MET3, gate_y, FAST_B_X, offset)
    for sign in (-1, 1):
        stack(sign * VDD_X, vdd_y, 3, 4)
    stack(FAST_B_X, gate_y, 3, 4)
    return gate_y


wire_shorts(1, 6.5, SHORT1_Y, r1_x, 1)


# input pair cross-quads
# column L holds A over B, column R B over A (A is the p device), with a dummy at both ends
def quad(unit, dummy, centre_y, column_x, row_y, dummy_y, tap_y):
    # one implant over the quad, closing the gaps between its cells
    reach = column_x + layout.cell(unit).dbbox().height() / 2
    height = dummy_y + layout.cell(dummy).dbbox().width() / 2
    box(NSDM, -reach, centre_y - height, reach, centre_y + height)
    devices = {}
    for column, sign in (("L", -1), ("R", 1)):
        x = sign * column_x
        rows = ("A", "B") if column == "L" else ("B", "A")
        for role, dy in zip(rows, (row_y, -row_y)):
            devices[column, role] = Device(unit, x, centre_y + dy, db.DTrans.R90)
        for position, dy in (("top", dummy_y), ("bottom", -dummy_y)):
            device = Device(dummy, x, centre_y + dy, db.DTrans.R90)
            tie_to_tap(device, "left" if sign < 0 else "right", tap_y[position])
    return devices


def drain_of(device):
    strips = device.strips
    return strips[len(strips) // 2] if len(strips) % 2 else strips[-1]


def sources_of(device):
    strips = device.strips
    return strips[0::2] if len(strips) % 2 else strips[:1]


Q1_COLUMN = 4.61
Q2_COLUMN = 2.82
tap_rows += [Q1_Y - 4.4, Q1_Y + 4.4, Q2_Y - 4.4, Q2_Y + 4.4]
q1 = quad("preamp_in1", "preamp_in1_dummy", Q1_Y, Q1_COLUMN, 1.21, 3.235,
          {"top": Q1_Y + 4.4, "bottom": Q1_Y - 4.4})
q2 = quad("preamp_in2", "preamp_in2_dummy", Q2_Y, Q2_COLUMN, 1.21, 3.235,
          {"top": Q2_Y + 4.4, "bottom": Q2_Y - 4.4})

# second-stage gate pads: outer pads of the upper row, inner pads of the lower row
# the lines land on the pads' outer edge to clear the output vias on the 1 um drains
gate_x_outer = Q2_COLUMN + 0.85
gate_x_inner = Q2_COLUMN - 0.85
mid1_lines = {
    # net: [(x, first-stage device, second-stage device, pad side)]
    "mid1p": [(-gate_x_outer, ("L", "B"), ("L", "A"), "left"), (gate_x_inner, ("R", "B"), ("R", "A"), "left")],
    "mid1n": [(gate_x_outer, ("R", "A"), ("R", "B"), "right"), (-gate_x_inner, ("L", "A"), ("L", "B"), "right")],
}
for net, lines in mid1_lines.items():
    for x, first, second, side in lines:
        drain = drain_of(q1[first])
        via1(x, drain.center().y, across=True)
        pad = q2[second].gate_bar(side)
        via1(x, pad.center().y)
        vline(MET2, x, track[net], pad.center().y)
        via2(x, track[net])
    xs = [x for x, _, _, _ in lines]
    head = r1_x[net[-1] + "a"][0]
    hline(MET3, track[net], min(xs + [head]), max(xs + [head]))
    via2(head, track[net])
    # the outer gate line lands beside the head's via, so the two share their pads
    for x in xs:
        if abs(x - head) < 0.5:
            hline(MET2, track[net], x, head, 0.37)
            hline(MET3, track[net], x, head, 0.33)
    vline(MET2, head, track[net], r1_upper.center().y)
    via1(head, r1_upper.center().y)

# first-stage gates: outer pad of the upper row, inner pad of the lower row
outer_q1 = Q1_COLUMN + 4.275
inner_q1 = Q1_COLUMN - 4.275
for net, sign in (("inp", -1), ("inn", 1)):
    upper = q1[("L", "A")] if net == "inp" else q1[("R", "B")]
    lower = q1[("R", "A")] if net == "inp" else q1[("L", "B")]
    upper_bar = upper.gate_bar("left" if sign < 0 else "right")
    lower_bar = lower.gate_bar("left" if sign < 0 else "right")
    x_outer, x_inner = sign * outer_q1, -sign * inner_q1
    via1(x_outer, upper_bar.center().y)
    vline(MET2, x_outer, track[net], upper_bar.center().y)
    via2(x_outer, track[net])
    via1(x_inner, lower_bar.center().y)
    vline(MET2, x_inner, track[net], lower_bar.center().y)
    via2(x_inner, track[net])
    edge = sign * EDGE_X
    hline(MET3, track[net], edge, x_inner)
    label(MET3, net, edge + 0.3 * -sign, track[net])

# first-stage sources to tail1
tail1_y = Q1_Y + 5.0
tail2_y = Q1_Y + 5.7
for sign in (-1, 1):
    x = sign * 7.2
    ys = []
    for (column, role), device in q1.items():
        if (column == "L") == (sign < 0):
            for strip in sources_of(device):
                via1(x, strip.center().y, across=True)
                ys.append(strip.center().y)
    vline(MET2, x, min(ys) - 0.16, tail1_y)
    via2(x, tail1_y)
    hline(MET3, tail1_y, x, sign * TAIL1_X)
    stack(sign * TAIL1_X, tail1_y, 3, 4)
    vline(MET4, sign * TAIL1_X, TAIL_Y0, tail1_y + 0.2, TRACK)

# second-stage sources to tail2
for sign in (-1, 1):
    x = sign * Q2_COLUMN
    ys = []
    for (column, role), device in q2.items():
        if (column == "L") == (sign < 0):
            for strip in sources_of(device):
                via1(x, strip.center().y, across=True)
                ys.append(strip.center().y)
    vline(MET2, x, max(ys) + 0.16, tail2_y, 0.14)
    via2(x, tail2_y)
    hline(MET3, tail2_y, x, sign * TAIL2_X)
    stack(sign * TAIL2_X, tail2_y, 3, 4)
    vline(MET4, sign * TAIL2_X, TAIL_Y0, tail2_y + 0.2, TRACK)

# second-stage drains to the outputs
Q2_TAP_HIGH = Q2_Y + 4.4
# the vdd track between the output tracks keeps outp and outn from facing each other, because
# coupling between them counts twice in the second stage's differential time constant
track.update({
    "outp": Q2_TAP_HIGH + 0.7, "vdd2": Q2_TAP_HIGH + 1.4,
    "outn": Q2_TAP_HIGH + 2.1, "k2p": Q2_TAP_HIGH + 2.8, "k2n": Q2_TAP_HIGH + 3.5,
})
r2_stripes = resistor_array("preamp_res2", R2_PITCH, R2_Y, "preamp_res2_short",
                            ("pb", "pc", "pd", "nb", "nc", "nd"))
r2_x = {}
r2_heads = {}
for role, x, upper, lower in r2_stripes:
    r2_x.setdefault(role, []).append(x)
    r2_heads[x] = (upper, lower)
r2_upper, r2_lower = r2_heads[r2_x["pa"][0]]
# minimum-width lines at 0.38 um either side of the source line, which the 1 um drains force
out_lines = {"outp": [(-Q2_COLUMN - 0.38, ("L", "B")), (Q2_COLUMN - 0.38, ("R", "B"))],
             "outn": [(-Q2_COLUMN + 0.38, ("L", "A")), (Q2_COLUMN + 0.38, ("R", "A"))]}
for net, lines in out_lines.items():
    xs = []
    head = r2_x[("p" if net == "outp" else "n") + "a"][0]
    for x, key in lines:
        drain = drain_of(q2[key])
        via1(x, drain.center().y)
        vline(MET2, x, drain.center().y, track[net], 0.14)
        # a line ending beside its head's via joins it on met2, too close for a cut of its own
        if abs(x - head) < 0.5:
            hline(MET2, track[net], x, head, 0.37)
        else:
            via2(x, track[net])
        xs.append(x)
    hline(MET3, track[net], min(xs + [head]), max(xs + [head]))
    via2(head, track[net])
    vline(MET2, head, track[net], r2_lower.center().y)
    via1(head, r2_lower.center().y)
    label(MET3, net, head, track[net])

# second-stage load, out heads at the bottom, shorts above
R2_TOP = r2_upper.top
track.update({"j2p": R2_TOP + 0.7, "j2n": R2_TOP + 1.4, "l2p": R2_TOP + 2.1, "l2n": R2_TOP + 2.8})
wire_load(2, r2_x, r2_heads, False, Q2_TAP_HIGH, 0.26)

gate_y = wire_shorts(2, 5.0, SHORT2_Y, r2_x, -1)
vline(MET4, FAST_B_X, fast_b_bottom - 0.2, gate_y + 0.2, 0.4)
label(MET4, "fast_b", FAST_B_X, gate_y)


# tap rows and supply lines
for y in tap_rows:
    tap_row(y)
for side in (-1, 1):
    vline(MET4, side * VSS_X, 0, TOP_Y, 0.6)
    vline(MET4, side * VDD_X, 0, TOP_Y, 0.6)
label(MET4, "vss", -VSS_X, 1.0)
label(MET4, "vdd", -VDD_X, TOP_Y - 1.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um", file=sys.stderr)
