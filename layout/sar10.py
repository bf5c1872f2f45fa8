import os
import re
import sys

import klayout.db as db

from drawing import (
    LI, MCON, MET1, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4, Drawing, snap
)

DEVICES = "build/devices/sar10_devices.gds"
OUTPUT = "build/gds/sar10.gds"
SCHEMATIC = "spice/sar10.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT = "sky130_fd_sc_hd__"
SITE = 0.46
ROW_HEIGHT = 2.72

# the slot beside the preamplifier holds a column of turned switch units
SLOT = 9.0
SLOT_CLEARANCE = 1.8
STRAP = 1.6
HOLE = 1.05
# the line that turns inwards lowest is innermost, so that no turn crosses another line
MARGIN_LINES = {"fast_b": 23.0, "fast_a": 24.0, "st": 25.0, "pd": 23.0, "stb": 24.0}
MARGIN_BUFFERS = {"st": 8.0, "fast_a": 12.0, "fast_b": 16.0, "stb": 8.0}
MARGIN_JOGS = {"st": -15.0, "fast_a": -14.2, "fast_b": -13.4, "stb": -15.0}
POWER_LINES = {"vss": 27.0, "vdd": 29.5, "vrefp": 32.0, "vrefn": 34.5}
POWER_WIDTH = 2.0
OUTER = 36.0
# room kept free above each y exit for the trim bank: distance from the core's outer edge, and
# height above the exit
TRIM = (1.0, 21.0, 2.5, 32.5)

# rows below the cores
SWITCH_ROW_Y = -9.0
BUFFER_ROW_Y = -20.0
BOTTOM = -24.0
GATE_LOW = -16.0
GATE_HIGH = -1.5

# strip above the cores
BIAS_GAP = 3.0
BIAS_RESERVE = (100.0, 70.0)


drawing = Drawing(DEVICES, "sar10")
layout, top = drawing.layout, drawing.top
box, centred, label = drawing.box, drawing.centred, drawing.label


def hline(spec, y, x0, x1, width):
    box(spec, x0, y - width / 2, x1, y + width / 2)


def vline(spec, x, y0, y1, width):
    box(spec, x - width / 2, y0, x + width / 2, y1)


def via1(x, y):
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, 0.32, 0.32)
    centred(MET2, x, y, 0.32, 0.32)


def via2(x, y):
    centred(VIA2, x, y, 0.2, 0.2)
    centred(MET2, x, y, 0.37, 0.37)
    centred(MET3, x, y, 0.33, 0.33)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.38, 0.38)
    centred(MET4, x, y, 0.38, 0.38)


def via4(x, y):
    centred(VIA4, x, y, 0.8, 0.8)
    centred(MET4, x, y, 1.2, 1.2)
    centred(MET5, x, y, STRAP, STRAP)


# intermediate pads of a stack are drawn at the least area of their layer
def stack(x, y, low, high):
    steps = {1: via1, 2: via2, 3: via3, 4: via4}
    for level in range(low, high):
        steps[level](x, y)
    for level in range(low + 1, high):
        spec = {2: MET2, 3: MET3, 4: MET4}[level]
        centred(spec, x, y, 0.5, 0.5)


METALS = {MET1: 1, MET2: 2, MET3: 3, MET4: 4, MET5: 5}
LABELS = {(68, 5): MET1, (69, 5): MET2, (70, 5): MET3, (71, 5): MET4, (72, 5): MET5, (67, 5): LI}


# children from their own gds, with their labels and metal for reading pins
class Child:
    def __init__(self, path, name):
        source = db.Layout()
        source.read(path)
        origin = source.cell(name) or source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(origin)
        self.box = origin.dbbox()
        self.labels = {}
        for info_index in source.layer_indexes():
            info = source.get_info(info_index)
            spec = LABELS.get((info.layer, info.datatype))
            for shape in origin.shapes(info_index).each():
                if shape.is_text() and spec:
                    point = db.DPoint(shape.dtext.x, shape.dtext.y)
                    self.labels.setdefault(shape.text.string, []).append((spec, point))
        self.metal = {}
        for spec in (LI, MET1, MET2, MET3, MET4, MET5):
            region = db.Region(origin.begin_shapes_rec(source.layer(*spec)))
            region.merge()
            self.metal[spec] = [p.to_dtype(source.dbu) for p in region.each()]

    def pin(self, name):
        return self.labels[name][0]

    def shape_at(self, spec, point):
        for polygon in self.metal[spec]:
            if polygon.inside(point):
                return polygon.bbox()
        raise LookupError(f"no {spec} under {point}")

    # the part of a pin's metal that reaches the cell's top edge
    def top_piece(self, spec, point):
        for polygon in self.metal[spec]:
            if polygon.inside(point):
                edge = db.DBox(self.box.left, self.box.top - 0.5, self.box.right, self.box.top)
                region = db.Region(polygon.to_itype(0.001)) & db.Region(edge.to_itype(0.001))
                for piece in region.each():
                    piece = piece.to_dtype(0.001).bbox()
                    if piece.left <= point.x <= piece.right:
                        return piece
        raise LookupError(f"no {spec} at the top edge by {point}")


class Placed:
    def __init__(self, child, trans):
        self.child = child
        self.trans = trans
        top.insert(db.DCellInstArray(child.cell.cell_index(), trans))
        self.box = trans * child.box

    def pin(self, name):
        spec, point = self.child.pin(name)
        return spec, self.trans * point

    def shape(self, name):
        spec, point = self.child.pin(name)
        return self.trans * self.child.shape_at(spec, point)

    def top_piece(self, name):
        spec, point = self.child.pin(name)
        return self.trans * self.child.top_piece(spec, point)


cdac = Child("build/gds/cdac.gds", "cdac")
preamp = Child("build/gds/preamp.gds", "preamp")
strongarm = Child("build/gds/strongarm.gds", "strongarm")
tgate = Child("build/gds/tgate.gds", "tgate")
xswitch = Child("build/gds/xswitch.gds", "xswitch")
bias = Child("build/gds/bias.gds", "bias") if os.path.exists("build/gds/bias.gds") else None


# floorplan
# the cores stand either side of the axis, the p core mirrored so that both y exits face outwards
preamp_half = max(-preamp.box.left, preamp.box.right)
gap = preamp_half + SLOT
core_offset = gap - cdac.box.left
core_top = cdac.box.height()
cores = {
    "p": Placed(cdac, db.DTrans(db.DTrans.M90, db.DVector(-core_offset, -cdac.box.bottom))),
    "n": Placed(cdac, db.DTrans(db.DVector(core_offset, -cdac.box.bottom))),
}
outer = core_offset + cdac.box.right
SIDES = {"p": -1, "n": 1}
half_width = outer + OUTER

# preamplifier turned upside down, its top level with the cores' top edges, so that vbn and the
# mode pins face the bias and the outputs lie nearer the latch
preamp_y = core_top + preamp.box.bottom
amp = Placed(preamp, db.DTrans(db.DTrans.M0, db.DVector(0, preamp_y)))

# latch turned round below it, inputs facing the preamplifier
LATCH_GAP = 2.0
latch_y = amp.box.bottom - LATCH_GAP + strongarm.box.bottom
latch = Placed(strongarm, db.DTrans(db.DTrans.R180, db.DVector(0, latch_y)))


# pins of the top cell
def pin(spec, name, x, y):
    label(spec, name, x, y)


# supply lines in the outer margins, drawn up to the top lines once the bias is placed
power_x = {}
for side, sign in SIDES.items():
    for net, offset in POWER_LINES.items():
        power_x[side, net] = sign * (outer + offset)


def to_power(side, net, y, low):
    stack(power_x[side, net], y, low, 4)


# core rails out to the margins, and the inner vss and vdd to the preamplifier and latch
rail_nets = ("vrefn", "vrefp", "vss", "vdd")
for side, core in cores.items():
    sign = SIDES[side]
    for net in rail_nets:
        _, point = core.pin(net)
        rail = core.shape(net)
        y = rail.center().y
        hline(MET3, y, sign * (outer - 0.5), power_x[side, net], 1.0)
        to_power(side, net, y, 3)

preamp_vss = preamp.shape_at(MET4, preamp.pin("vss")[1])
preamp_vdd = preamp.shape_at(MET4, preamp.pin("vdd")[1])
amp_lines = {"vss": abs(preamp_vss.center().x), "vdd": abs(preamp_vdd.center().x)}
latch_supply_y = {net: latch_y - strongarm.pin(net)[1].y for net in ("vss", "vdd")}
for side, core in cores.items():
    sign = SIDES[side]
    for net in ("vss", "vdd"):
        y = core.shape(net).center().y
        x = sign * amp_lines[net]
        hline(MET3, y, sign * (gap + 0.5), x, 1.0)
        vline(MET4, x, min(y, latch_supply_y[net]) - 0.3, amp.box.bottom + 0.5, 0.6)
        via3(x, y)

# latch supplies out to the preamplifier's lines
for net, y in latch_supply_y.items():
    reach = strongarm.shape_at(MET1, strongarm.pin(net)[1]).right
    for sign in (-1, 1):
        x = sign * amp_lines[net]
        hline(MET1, y, sign * (reach - 0.3), x + sign * 0.16, 0.3)
        stack(x, y, 1, 4)


# preamplifier outputs down to the latch inputs on met4, each from its own output label so that
# the two lines run 5.8 um apart over the preamplifier. Side by side at 0.6 um they coupled
# 4 fF to each other, which the differential output sees twice and which took stage_tau past
# 2.6 ns. They close in to the latch inputs only in the gap above the latch.
for out, into, sign in (("outp", "inp", -1), ("outn", "inn", 1)):
    x = sign * 0.45
    _, out_point = amp.pin(out)
    wide = out_point.x
    into_y = latch_y - strongarm.pin(into)[1].y
    out_y = amp.shape(out).center().y
    jog_y = amp.box.bottom - LATCH_GAP / 2
    via3(wide, out_y)
    centred(MET3, wide, out_y, 0.5, 0.32)
    vline(MET4, wide, jog_y - 0.15, out_y, 0.3)
    hline(MET4, jog_y, wide, x, 0.3)
    vline(MET4, x, into_y, jog_y + 0.15, 0.3)
    via3(x, into_y)
    centred(MET3, x, into_y, 0.38, 0.64)
    via2(x, into_y)


# kit cells
kit = db.Layout()
kit.read(KIT_CELLS)
kit_cells = {}


def kit_cell(kind):
    if kind not in kit_cells:
        source = kit.cell(KIT + kind)
        cell = layout.create_cell(KIT + kind)
        cell.copy_tree(source)
        li = db.Region(source.begin_shapes_rec(kit.layer(*LI)))
        li.merge()
        pins = {}
        for shape in source.shapes(kit.layer(67, 5)).each():
            if shape.is_text():
                pins.setdefault(shape.text.string, []).append(db.DPoint(shape.dtext.x, shape.dtext.y))
        width = round(source.dbbox().width() - 0.38, 3)
        kit_cells[kind] = (cell, li, pins, width)
    return kit_cells[kind]


# an mcon that lies wholly on the pin's li, nearest its label
OFFSETS = sorted(((dx, dy) for dx in range(-30, 31) for dy in range(-40, 41)),
                 key=lambda step: abs(step[0]) + abs(step[1]))
contacts = {}


def contact_point(kind, name, prefer_y):
    key = (kind, name, prefer_y)
    if key in contacts:
        return contacts[key]
    _, li, pins, _ = kit_cell(kind)
    supplies = [point.to_itype(kit.dbu) for net in ("VPWR", "VGND") for point in pins.get(net, [])]
    pieces = [p for p in li.each() if any(p.inside(point.to_itype(kit.dbu)) for point in pins[name])
              and not any(p.inside(point) for point in supplies)]
    for dx, dy in OFFSETS:
        for point in pins[name]:
            x = snap(point.x + dx * 0.01)
            y = snap(prefer_y + dy * 0.01)
            cut = db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085).to_itype(kit.dbu)
            for piece in pieces:
                if (db.Region(cut) - db.Region(piece)).is_empty():
                    contacts[key] = (x, y)
                    return x, y
    raise RuntimeError(f"no contact on {kind} {name}")


# logic-to-analog buffers from the schematic
buffers = {}
with open(SCHEMATIC) as schematic:
    for line in schematic:
        words = line.split()
        if words and words[0].startswith(("xbuf_", "xinv_")):
            kind = words[-1].replace(KIT, "")
            buffers[words[0]] = {"input": words[1], "output": words[6], "kind": kind}


class Row:
    def __init__(self, y, left, right):
        self.y = y
        self.left = left
        self.sites = int((right - left) / SITE)
        self.used = [False] * self.sites
        self.cells = []

    def x_of(self, site):
        return self.left + site * SITE

    def place(self, kind, x_target, anchor=0.0):
        _, _, _, width = kit_cell(kind)
        count = round(width / SITE)
        want = round((x_target - anchor - self.left) / SITE)
        for step in range(self.sites):
            for site in (want + step, want - step):
                if 0 <= site <= self.sites - count and not any(self.used[site:site + count]):
                    for index in range(site, site + count):
                        self.used[index] = True
                    x = self.x_of(site)
                    self.cells.append((kind, x))
                    return x
        raise RuntimeError(f"no room for {kind}")

    # taps at least every TAP_PITCH, then fill cells in every free site
    def finish(self, tap_pitch=10.0):
        last_tap = -1e9
        for site in range(self.sites):
            x = self.x_of(site)
            if not self.used[site] and x - last_tap >= tap_pitch:
                self.used[site] = True
                self.cells.append(("tapvpwrvgnd_1", x))
                last_tap = x
        site = 0
        while site < self.sites:
            if self.used[site]:
                site += 1
                continue
            run = 0
            while site + run < self.sites and not self.used[site + run]:
                run += 1
            for size in (8, 4, 2, 1):
                while run >= size:
                    self.cells.append((f"fill_{size}", self.x_of(site)))
                    site += size
                    run -= size
        for kind, x in self.cells:
            cell, _, _, _ = kit_cell(kind)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, self.y))))


row = Row(BUFFER_ROW_Y, -half_width + 0.5, half_width - 0.5)
row_left = -half_width + 0.5


# a buffer pin to met2: mcon on the pin's li, met1 across to the via
def pin_contact(kind, x0, name, prefer_y, via_x=None):
    cx, cy = contact_point(kind, name, prefer_y)
    x, y = x0 + cx, BUFFER_ROW_Y + cy
    centred(MCON, x, y, 0.17, 0.17)
    target = x if via_x is None else via_x
    box(MET1, min(x, target) - 0.16, y - 0.16, max(x, target) + 0.16, y + 0.16)
    via1(target, y)
    return target, y


def grid(x):
    return row_left + round((x - row_left) / SITE) * SITE


def port_line(name, x, y):
    vline(MET2, x, BOTTOM, y, 0.26)
    pin(MET2, name, x, BOTTOM + 0.3)


def output_of(kind):
    return "Y" if kind.startswith("inv") else "X"


# gate buffers, each under its core pin
gate_lines = []
for name, buffer in buffers.items():
    net = buffer["input"]
    side = net[0]
    if side in SIDES and net[1] == "_" and buffer["output"] == net + "_a":
        core = cores[side]
        gate = net[2:]
        _, point = core.pin(gate)
        kind = buffer["kind"]
        out_x = kit_cell(kind)[2][output_of(kind)][0].x
        x0 = row.place(kind, point.x, out_x)
        buffer.update(x0=x0, target=point.x, port=net)
        gate_lines.append(buffer)


def gate_line(x_out, y_out, x_pin, y_pin):
    vline(MET2, x_out, y_out, GATE_LOW, 0.26)
    stack(x_out, GATE_LOW, 2, 4)
    box(MET4, min(x_out, x_pin) - 0.19, GATE_LOW - 0.19, max(x_out, x_pin) + 0.19, GATE_LOW + 0.19)
    vline(MET4, x_pin, GATE_LOW - 0.19, GATE_HIGH, 0.38)
    stack(x_pin, GATE_HIGH, 2, 4)
    vline(MET2, x_pin, GATE_HIGH, y_pin, 0.26)


for buffer in gate_lines:
    kind, x0 = buffer["kind"], buffer["x0"]
    x_out, y_out = pin_contact(kind, x0, output_of(kind), 1.9)
    core = cores[buffer["port"][0]]
    gate = buffer["port"][2:]
    pin_box = core.shape(gate)
    gate_line(x_out, y_out, core.pin(gate)[1].x, pin_box.bottom + 0.5)
    in_x, in_y = pin_contact(kind, x0, "A", 1.19, grid(x0 + kit_cell(kind)[2]["A"][0].x))
    port_line(buffer["port"], in_x, in_y)


# input switch rows, one a side under the core: bit 9 next to the axis, the termination unit outermost
SWITCH_ORDER = ["9", "9", "9", "9", "8", "8", "7", "6", "5", "t"]
LEVELS = {"9": 0.35, "8": 1.05, "7": 1.75, "6": 0.35, "5": 1.05, "t": 1.75}
INNER_BITS = ("9", "8", "7")
# the via on a overlaps a's pmos bar above it
IN_LEVEL = 4.05
unit_width = tgate.box.width()
a_x = tgate.pin("a")[1].x
b_x = tgate.pin("b")[1].x
rail_y = {net: tgate.pin(net)[1].y for net in ("vwell", "en_b", "en", "vss")}
row_start = gap + 2.0
bus_label = {"9": "bot9", "8": "bot8", "7": "bot7", "6": "bot6", "5": "bot5", "t": "bott"}

switch_edges = {}
for side, core in cores.items():
    sign = SIDES[side]
    vin = "vinp" if side == "p" else "vinn"
    a_points, b_points = [], {}
    for index, bit in enumerate(SWITCH_ORDER):
        centre = sign * (row_start + unit_width / 2 + index * unit_width)
        trans = db.DTrans(db.DTrans.M90 if sign < 0 else db.DTrans.R0, db.DVector(centre, SWITCH_ROW_Y))
        top.insert(db.DCellInstArray(tgate.cell.cell_index(), trans))
        ax, bx = centre + sign * a_x, centre + sign * b_x
        via2(ax, SWITCH_ROW_Y + IN_LEVEL)
        a_points.append(ax)
        via2(bx, SWITCH_ROW_Y + LEVELS[bit])
        b_points.setdefault(bit, []).append(bx)
    row_end = sign * (row_start + len(SWITCH_ORDER) * unit_width)

    # vin along the row and out to the side edge
    y = SWITCH_ROW_Y + IN_LEVEL
    hline(MET3, y, min(a_points) - 0.2 if sign > 0 else max(a_points) + 0.2, sign * half_width, 0.33)
    pin(MET3, vin, sign * (half_width - 0.3), y)

    # bottom-plate lines to risers beside the core and into the bus ends
    for bit, xs in b_points.items():
        y = SWITCH_ROW_Y + LEVELS[bit]
        bus = core.shape(bus_label[bit])
        bus_y = bus.center().y
        if bit in INNER_BITS:
            riser = sign * (gap - 1.0 - INNER_BITS.index(bit))
            end = bus.left if sign > 0 else bus.right
        else:
            riser = sign * (outer + 1.0 + ("6", "5", "t").index(bit))
            end = bus.right if sign > 0 else bus.left
        far = max(xs, key=lambda x: abs(x - riser))
        hline(MET3, y, far, riser, 0.33)
        via2(riser, y)
        vline(MET2, riser, y, bus_y, 0.26)
        via2(riser, bus_y)
        hline(MET3, bus_y, riser, end + (0.3 if end > riser else -0.3), 0.6)

    # rails: vwell and vss out to the margin, en across the axis, en_b in to its buffer
    for net in ("vwell", "vss"):
        y = SWITCH_ROW_Y + rail_y[net]
        supply = "vrefp" if net == "vwell" else "vss"
        hline(MET1, y, row_end, power_x[side, supply], 0.26)
        stack(power_x[side, supply], y, 1, 4)
    switch_edges[side] = row_start * sign

en_y = SWITCH_ROW_Y + rail_y["en"]
hline(MET1, en_y, -row_start, row_start, 0.26)
en_b_y = SWITCH_ROW_Y + rail_y["en_b"]


# buffers on the axis: sampling phases of the input switches, latch clock and comparator output
def centre_buffer(name, target, anchor_pin):
    buffer = buffers[name]
    kind = buffer["kind"]
    anchor = kit_cell(kind)[2][anchor_pin][0].x
    buffer["x0"] = row.place(kind, target, anchor)
    return buffer


latch_out = latch.shape("outp")
comp_x = 3.0
comp = centre_buffer("xbuf_comp", comp_x, "A")
lclk = centre_buffer("xbuf_latch_clk", 0.6, "X")
sample_bottom = centre_buffer("xbuf_sample_bottom", -3.0, "X")
sbb = {"p": centre_buffer("xbuf_sample_bottom_b_p", -11.5, "X"),
       "n": centre_buffer("xbuf_sample_bottom_b_n", 14.5, "X")}

# comparator: latch output down the axis into the buffer, buffer output to its port
x, y = pin_contact("buf_1", comp["x0"], "A", 1.19, comp_x)
tap_y = latch_out.center().y
via2(comp_x, tap_y)
vline(MET2, comp_x, y, tap_y, 0.26)
x, y = pin_contact("buf_1", comp["x0"], "X", 1.19, grid(comp["x0"] + 1.16))
port_line("comp", x, y)

# latch clock up the axis on met4
x, y = pin_contact(lclk["kind"], lclk["x0"], "X", 1.9)
vline(MET2, x, y, GATE_LOW, 0.26)
stack(x, GATE_LOW, 2, 4)
clk = latch.shape("clk")
box(MET4, min(x, 0.0) - 0.19, GATE_LOW - 0.19, max(x, 0.0) + 0.19, GATE_LOW + 0.19)
vline(MET4, 0.0, GATE_LOW - 0.19, clk.center().y, 0.34)
x, y = pin_contact(lclk["kind"], lclk["x0"], "A", 1.19, grid(lclk["x0"] + 0.23))
port_line("latch_clk", x, y)

# sample_bottom to the en line of both rows
x, y = pin_contact(sample_bottom["kind"], sample_bottom["x0"], "X", 1.9)
vline(MET2, x, y, en_y, 0.26)
via1(x, en_y)
x, y = pin_contact(sample_bottom["kind"], sample_bottom["x0"], "A", 1.19, grid(sample_bottom["x0"] + 0.23))
port_line("sample_bottom", x, y)

# sample_bottom_b: one port, both buffers' inputs joined on met3 below the row
joined = []
for side, buffer in sbb.items():
    sign = SIDES[side]
    x, y = pin_contact(buffer["kind"], buffer["x0"], "X", 1.9)
    vline(MET2, x, y, en_b_y, 0.26)
    via1(x, en_b_y)
    hline(MET1, en_b_y, x, sign * (row_start + 0.5), 0.26)
    x, y = pin_contact(buffer["kind"], buffer["x0"], "A", 1.19, grid(buffer["x0"] + 1.615))
    joined.append((x, y))
link_y = BOTTOM + 1.5
for x, y in joined:
    vline(MET2, x, link_y, y, 0.26)
    via2(x, link_y)
hline(MET3, link_y, joined[0][0], joined[1][0], 0.33)
port_line("sample_bottom_b", joined[0][0], link_y)


# top-plate switches: a column of four units a side in the slot beside the preamplifier, turned so
# that their rails run up the slot to the strip above the cores and each unit's a end lies below
# its b end. the column's own x line ends at the preamplifier's input, and the other x comes across
# the preamplifier on met5. the shorts are nearer the preamplifier and the crossings, so that each
# line ends at the last via it needs and the other x and vcm lines each run beside the own x line
# for half the column only.
TOP_UNITS = [("own", "other"), ("own", "other"), ("own", "vcm"), ("own", "vcm")]
TOP_LEVELS = {"own": 2.55, "vcm": 0.9, "other": -0.45}
top_pitch = xswitch.box.width()
top_a_x = xswitch.pin("a")[1].x
top_b_x = xswitch.pin("b")[1].x
top_rail_y = {net: xswitch.pin(net)[1].y for net in ("vwell", "en_b", "en", "vss")}
inputs = {"p": "inp", "n": "inn"}
input_y = {side: amp.shape(inputs[side]).center().y for side in SIDES}
column_bottom = max(input_y.values()) + 1.0
column_top = column_bottom + 4 * top_pitch
column_x = preamp_half + SLOT_CLEARANCE - xswitch.box.bottom
turns = {"p": db.DTrans.R90, "n": db.DTrans.M45}
line_x = {}
line_reach = {}
for side, sign in SIDES.items():
    for index, (a_net, b_net) in enumerate(TOP_UNITS):
        centre_y = column_bottom + top_pitch / 2 + index * top_pitch
        trans = db.DTrans(turns[side], db.DVector(sign * column_x, centre_y))
        top.insert(db.DCellInstArray(xswitch.cell.cell_index(), trans))
        for terminal, net in ((top_a_x, a_net), (top_b_x, b_net)):
            point = trans * db.DPoint(terminal, TOP_LEVELS[net])
            via2(point.x, point.y)
            low, high = line_reach.get((side, net), (point.y, point.y))
            line_reach[side, net] = (min(low, point.y), max(high, point.y))
    for net, level in TOP_LEVELS.items():
        line_x[side, net] = sign * (column_x + level)

# own x from the preamplifier's input up the column, other x and vcm along it
plane_holes = []
column_rails = {net: column_x + top_rail_y[net] for net in top_rail_y}
for side, sign in SIDES.items():
    x = line_x[side, "own"]
    vline(MET3, x, input_y[side] - 0.15, line_reach[side, "own"][1] + 0.2, 0.33)
    hline(MET3, input_y[side], x, sign * (preamp_half - 0.3), 0.3)
    low, high = line_reach[side, "other"]
    vline(MET3, line_x[side, "other"], low - 0.2, high + 0.2, 0.33)
    vline(MET3, line_x[side, "vcm"], line_reach[side, "vcm"][0] - 0.2, core_top + 2.2, 0.33)

# x leaves each core at its inner edge along the msb row strap nearest the preamplifier's input,
# over the core's grounded dummy column, and drops onto the column's own x line
spine_label = cdac.pin("top")[1]
mesh = next(p for p in cdac.metal[MET5] if p.inside(spine_label))
mesh_left = mesh.bbox().left
window = db.DBox(mesh_left, cdac.box.bottom, mesh_left + 0.5, cdac.box.top)
rows = [piece.to_dtype(0.001).bbox() for piece in
        (db.Region(mesh.to_itype(0.001)) & db.Region(window.to_itype(0.001))).each()]
exits = {}
for side, core in cores.items():
    sign = SIDES[side]
    strap = min((core.trans * row for row in rows), key=lambda b: abs(b.center().y - input_y[side]))
    y = strap.center().y
    x = line_x[side, "own"]
    inner = strap.left if sign > 0 else strap.right
    hline(MET5, y, x, inner + sign * 0.5, strap.height())
    stack(x, y, 3, 5)
    plane_holes.append(db.DBox(x - HOLE, y - HOLE, x + HOLE, y + HOLE))
    exits[side] = y

# crossings below the exits, between them and the preamplifier's inputs: xp to the n column's
# other line, xn to the p column's
CROSS_PITCH = 3.2
cross_y = {"p": min(exits.values()) - 4.0, "n": min(exits.values()) - 4.0 - CROSS_PITCH}
assert max(cross_y.values()) < min(line_reach[side, "other"][1] for side in SIDES) - 0.8
assert min(cross_y.values()) > max(line_reach[side, "other"][0] for side in SIDES) + 0.8

# fast_b runs the preamplifier's length on met4 outside its p-side supply and bias lines, so each
# crossing passes under all five on met2 below a vss met3 plate, and the slot's plane reaches up
# to the preamplifier between the outer stack and fast_b
crossed = [amp.trans * polygon.bbox() for polygon in preamp.metal[MET4]]
crossed = [b for b in crossed if b.right < 0 and b.bottom < cross_y["n"] and b.top > cross_y["p"]]
under_outer = min(b.left for b in crossed) - 1.8
under_inner = max(b.right for b in crossed) + 1.05
vss_line = amp.trans * preamp_vss
plane_extras = []
for side, sign in SIDES.items():
    other = "n" if side == "p" else "p"
    y = cross_y[side]
    start, end = line_x[side, "own"], line_x[other, "other"]
    hline(MET5, y, min(start, end), under_outer, STRAP)
    hline(MET5, y, under_inner, max(start, end), STRAP)
    for x in (start, end):
        stack(x, y, 3, 5)
        plane_holes.append(db.DBox(x - HOLE, y - HOLE, x + HOLE, y + HOLE))
    hline(MET2, y, under_outer, under_inner, 0.3)
    for x in (under_outer, under_inner):
        stack(x, y, 2, 5)
    # Magic's met4.5a flags a neck of plane under 3 um between two holes, so the outer hole either
    # leaves 3 um to the line's hole on the p side or is joined to it
    outer_hole = db.DBox(under_outer - 1.0, y - HOLE, under_outer + 0.9, y + HOLE)
    line_hole = db.DBox(min(start, end) - HOLE, y - HOLE, min(start, end) + HOLE, y + HOLE)
    if outer_hole.left - line_hole.right < 3.0:
        outer_hole = outer_hole + line_hole
    plane_holes.append(outer_hole)
    plane_extras.append(db.DBox(-(preamp_half + 0.6), y - 1.6, -(preamp_half - 0.5), y + 1.6))
    shield_left, shield_right = under_outer + 0.55, under_inner - 0.55
    box(MET3, shield_left, y - 1.45, shield_right, y + 1.45)
    via3(vss_line.center().x, y)
    via3(under_outer + 1.125, y)

# column rails up the slot: vss ties to the shield, en (st), en_b (stb) and vwell (vdd) to lines
# along the strip above the cores
strip_lines = {"en": core_top + 3.0, "en_b": core_top + 3.8, "vwell": core_top + 4.6}
for side, sign in SIDES.items():
    for net, x in column_rails.items():
        x = sign * x
        if net == "vss":
            for y in (column_bottom + 1.0, column_top - 1.0):
                stack(x, y, 1, 4)
            continue
        vline(MET1, x, column_bottom, strip_lines[net] + 0.16, 0.26)
        via1(x, strip_lines[net])
hline(MET2, strip_lines["en"], -(outer + MARGIN_LINES["st"]), column_rails["en"] + 0.16, 0.26)
hline(MET2, strip_lines["en_b"], -column_rails["en_b"] - 0.16, outer + MARGIN_LINES["stb"], 0.26)
hline(MET2, strip_lines["vwell"], power_x["p", "vdd"], power_x["n", "vdd"], 0.26)
for side in SIDES:
    stack(power_x[side, "vdd"], strip_lines["vwell"], 2, 4)
rails = strip_lines

# mode lines of the preamplifier, from the left margin. fast_b is taken from its met3 line along
# the preamplifier's top edge on met2, under the shield, because a riser from its met4 line would
# sit in a hole of the shield under the low x crossing.
fast_pin = amp.shape("fast")
fast_b_line = preamp.shape_at(MET4, preamp.pin("fast_b")[1])
fast_b_gate = amp.trans * preamp.shape_at(MET3, db.DPoint(fast_b_line.center().x, fast_b_line.bottom + 0.2))
channel_fast_b = core_top + 0.8
channel_fast = core_top + 1.5
channel_pd = core_top + 1.0
x = fast_pin.center().x
vline(MET2, x, fast_pin.top - 0.3, channel_fast + 0.13, 0.26)
hline(MET2, channel_fast, -(outer + MARGIN_LINES["fast_a"]), x + 0.13, 0.26)
x = fast_b_gate.left + 2.75
via2(x, fast_b_gate.center().y)
vline(MET2, x, fast_b_gate.center().y, channel_fast_b + 0.13, 0.26)
hline(MET2, channel_fast_b, -(outer + MARGIN_LINES["fast_b"]), x + 0.13, 0.26)

# vbn out of the preamplifier's top on met2 from the pass device's source, under fast_b's met3
vbn_line = amp.shape("vbn")
vbn_x = vbn_line.center().x
vbn_low = vbn_line.top - 0.15
vbn_up = core_top + 0.6
vline(MET2, vbn_x, vbn_low, vbn_up, 0.26)
via2(vbn_x, vbn_up)

# vcm up both slots and across the axis channel on met2
vcm_y = core_top + 2.2
for side in SIDES:
    via2(line_x[side, "vcm"], vcm_y)
hline(MET2, vcm_y, line_x["p", "vcm"], line_x["n", "vcm"], 0.26)

# shield: a vss plane over the strip above the cores, and down each slot over the column and its lines
# the plane meets the cores' own shields at their top edges; it keeps clear of the preamplifier's met4
plane_bottom = core_top
plane_top = core_top + 6.0
plane = db.Region(db.DBox(-(outer + POWER_LINES["vss"]), plane_bottom,
                          outer + POWER_LINES["vss"], plane_top).to_itype(layout.dbu))
for side, sign in SIDES.items():
    plane += db.Region(db.DBox(sign * (preamp_half + 0.5), min(input_y.values()) - 1.5,
                               sign * (gap - 0.45), plane_bottom + 0.1).to_itype(layout.dbu))
for extra in plane_extras:
    plane += db.Region(extra.to_itype(layout.dbu))
for hole in plane_holes:
    plane -= db.Region(hole.to_itype(layout.dbu))

# slivers between neighbouring holes are dropped
opening = int(0.15 / layout.dbu)
plane = plane.sized(-opening).sized(opening)
preamp_met4 = db.Region()
for polygon in preamp.metal[MET4]:
    preamp_met4.insert((amp.trans * polygon).to_itype(layout.dbu))
plane -= preamp_met4.sized(int(0.45 / layout.dbu))
plane.merge()
top.shapes(drawing.layer(MET4)).insert(plane)


# y switches at each core's y exit, outside its outer edge, under the reserved trim bank
y_devices = {"p": ("sar10_y_nfet", "vrefn", "vss", "st"), "n": ("sar10_y_pfet", "vrefp", "vdd", "stb")}
for side, core in cores.items():
    sign = SIDES[side]
    name, source_net, body_net, gate_net = y_devices[side]
    exit_y = core.pin("top_lsb")[1].y
    cell = layout.cell(name)
    bbox = cell.dbbox()
    dx = sign * (outer + 5.0)
    dy = exit_y - 3.0 - bbox.top
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
    metal1 = [b.moved(db.DVector(dx, dy)) for b in drawing.cell_boxes(cell, MET1)]
    strips = sorted((b for b in metal1 if b.height() > b.width()), key=lambda b: sign * b.center().x)
    pads = sorted((b for b in metal1 if b.height() <= b.width()), key=lambda b: b.center().y)
    ring = [b.moved(db.DVector(dx, dy)) for b in drawing.cell_boxes(cell, LI)]
    ring_outer = max(ring, key=lambda b: sign * b.center().x)
    source, drain = strips
    centre_y = source.center().y

    # drain up to the y strap
    x = drain.center().x
    centred(MET1, x, centre_y + 0.5, 0.26, 0.32)
    via1(x, centre_y + 0.5)
    vline(MET2, x, centre_y + 0.5, exit_y, 0.26)
    stack(x, exit_y, 2, 5)
    hline(MET5, exit_y, sign * (outer - 0.5), x + sign * STRAP / 2, STRAP)

    # source to its reference
    x = source.center().x
    centred(MET1, x, centre_y - 0.5, 0.26, 0.32)
    via1(x, centre_y - 0.5)
    low = bbox.bottom + dy - 1.5
    vline(MET2, x, low, centre_y - 0.5, 0.26)
    via2(x, low)
    hline(MET3, low, x, power_x[side, source_net], 0.4)
    stack(power_x[side, source_net], low, 3, 4)

    # body ties on the outer side of the ring
    tie_x = ring_outer.center().x
    for ty in (centre_y - 0.4, centre_y, centre_y + 0.4):
        centred(MCON, tie_x, ty, 0.17, 0.17)
    vline(MET1, tie_x, centre_y - 0.6, centre_y + 0.6, 0.26)
    via1(tie_x, centre_y - 0.4)
    body_low = low - 1.2
    vline(MET2, tie_x, body_low, centre_y - 0.4, 0.26)
    via2(tie_x, body_low)
    hline(MET3, body_low, tie_x, power_x[side, body_net], 0.4)
    stack(power_x[side, body_net], body_low, 3, 4)

    # gate from the top pad out to the sampling line in the margin; the spare pad widened to the
    # least metal area
    spare = pads[0]
    centred(MET1, spare.center().x, spare.center().y, 0.6, spare.height())
    gate = pads[-1]
    line_x = sign * (outer + MARGIN_LINES[gate_net])
    hline(MET1, gate.center().y, gate.center().x, line_x, 0.23)
    via1(line_x, gate.center().y)


# sampling and mode lines up the margins, from their buffers beside the cores' outer edges
margin_buffers = [("xbuf_sample_top", "p", "st"), ("xbuf_fast", "p", "fast_a"),
                  ("xinv_fast", "p", "fast_b"), ("xbuf_sample_top_b", "n", "stb")]
tops = {"st": rails["en"], "stb": rails["en_b"], "fast_a": channel_fast, "fast_b": channel_fast_b}
fast_inputs = []
for name, side, net in margin_buffers:
    buffer = buffers[name]
    kind = buffer["kind"]
    sign = SIDES[side]
    line_x = sign * (outer + MARGIN_LINES[net])
    out_x = kit_cell(kind)[2][output_of(kind)][0].x
    x0 = row.place(kind, sign * (outer + MARGIN_BUFFERS[net]), out_x)
    x, y = pin_contact(kind, x0, output_of(kind), 1.9)
    jog = MARGIN_JOGS[net]
    vline(MET2, x, y, jog, 0.26)
    via2(x, jog)
    hline(MET3, jog, x, line_x, 0.33)
    via2(line_x, jog)
    vline(MET2, line_x, jog, tops[net] + 0.13, 0.26)
    a_x0 = kit_cell(kind)[2]["A"][0].x
    x, y = pin_contact(kind, x0, "A", 1.19, grid(x0 + a_x0))
    if buffer["input"] == "fast":
        fast_inputs.append((x, y))
    else:
        port_line(buffer["input"], x, y)
for x, y in fast_inputs:
    vline(MET2, x, link_y, y, 0.26)
    via2(x, link_y)
hline(MET3, link_y, fast_inputs[0][0], fast_inputs[1][0], 0.33)
port_line("fast", fast_inputs[0][0], link_y)

# pd up the right margin to the bias
pd_x = outer + MARGIN_LINES["pd"]
vline(MET2, pd_x, BOTTOM, channel_pd + 0.13, 0.26)
pin(MET2, "pd", pd_x, BOTTOM + 0.3)


# buffer row rails to the supplies in both margins
row.finish()
for side in SIDES:
    stack(power_x[side, "vss"], BUFFER_ROW_Y, 1, 4)
    stack(power_x[side, "vdd"], BUFFER_ROW_Y + ROW_HEIGHT, 1, 4)


# bias above the strip on the axis, or its place held until it is drawn
bias_bottom = plane_top + BIAS_GAP
pin_x = {"vbn": vbn_x + 3.0, "pd": 0.0, "vcm": 3.0}
if bias:
    placed_bias = Placed(bias, db.DTrans(db.DVector(-bias.box.center().x, bias_bottom - bias.box.bottom)))
    bias_top = placed_bias.box.top

    # vbn, pd and vcm leave the bottom edge on met4 and run down the channel on met3
    drop_y = bias_bottom - 1.0
    targets = {"vbn": vbn_up, "pd": channel_pd, "vcm": vcm_y}
    for net, target in targets.items():
        _, point = placed_bias.pin(net)
        x = point.x
        pin_x[net] = x
        vline(MET4, x, drop_y - 0.19, point.y + 0.2, 0.4)
        via3(x, drop_y)
        vline(MET3, x, target - 0.15, drop_y, 0.3)

    # supplies out to the margins' lines on their own layers
    for net in ("vdd", "vss", "vrefp", "vrefn"):
        spec, point = placed_bias.pin(net)
        side = "p" if point.x < 0 else "n"
        hline(spec, point.y, point.x, power_x[side, net], 0.26 if spec == MET2 else 0.3)
        stack(power_x[side, net], point.y, METALS[spec], 4)
else:
    bias_top = bias_bottom + BIAS_RESERVE[1]

# vbn along the preamplifier's top to its riser, between two vss guards up the channel
hline(MET3, vbn_up, vbn_x, pin_x["vbn"] + 0.15, 0.3)
for dx in (-1.0, 1.0):
    x = pin_x["vbn"] + dx
    vline(MET3, x, vbn_up + 0.8, plane_top - 0.3, 0.3)
    for y in (vbn_up + 1.2, (vbn_up + plane_top) / 2, plane_top - 0.6):
        via3(x, y)

# pd in from the right margin, vcm onto its crossing of the channel
via2(pin_x["pd"], channel_pd)
hline(MET2, channel_pd, pin_x["pd"], pd_x, 0.26)
via2(pin_x["vcm"], vcm_y)

# supply lines: up both margins and across the top, where the bias takes them, and labelled on
# the side and top edges
TOP_LINE_PITCH = 1.5
top_lines = {net: bias_top + 2.0 + index * TOP_LINE_PITCH for index, net in enumerate(POWER_LINES)}
for side, sign in SIDES.items():
    for net in POWER_LINES:
        x = power_x[side, net]
        vline(MET4, x, BUFFER_ROW_Y - 0.5, top_lines[net] + 0.5, POWER_WIDTH)
        via3(x, top_lines[net])
        pin(MET4, net, x, BUFFER_ROW_Y)
for net, y in top_lines.items():
    hline(MET3, y, -(half_width - 0.2), half_width - 0.2, 1.0)
    pin(MET3, net, 0.0, y)

# the trim bank's place holds nothing of the top level
for side, core in cores.items():
    sign = SIDES[side]
    exit_y = core.pin("top_lsb")[1].y
    place = db.DBox(sign * (outer + TRIM[0]), exit_y + TRIM[2], sign * (outer + TRIM[1]), exit_y + TRIM[3])
    for spec in (LI, MET1, MET2, MET3, MET4, MET5):
        shapes = db.Region(top.begin_shapes_rec(drawing.layer(spec)))
        assert (shapes & db.Region(place.to_itype(layout.dbu))).is_empty(), (side, spec)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
extent = top.dbbox()
print(f"{OUTPUT}: {extent.width():.2f} x {extent.height():.2f} um", file=sys.stderr)
