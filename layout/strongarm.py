import os
import sys

import klayout.db as db

from drawing import (
    DIFF, LI, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA1, VIA3, Drawing
)

DEVICES = "build/devices/strongarm_devices.gds"
OUTPUT = "build/gds/strongarm.gds"

# columns, distance of the device centre from the axis
CORE = 1.6
TAIL = 0.55
BUFFER = 3.5
NOR = 4.7
STRIP = 0.22

# vertical met2 lines on the left half; the right half carries the mirror image
LATCH_P = -0.9
LATCH_N = -0.45
DIFF_P = -2.3
DIFF_N = -2.75
OUTER = -5.4
JUMPER = 0.45

# rows by the bottom edge of their diffusion
R1 = 1.0
R2 = 4.0
R3 = 7.1
R4 = 8.8
R5 = 11.35
R6 = 13.85
R7 = 15.35
WELL_BOTTOM = 10.0
PTAP_Y = 0.0
NTAP_Y = 17.35

# horizontal tracks
INP_Y = -0.35
INN_Y = -0.95
DIFF_P_Y = 6.3
DIFF_N_Y = 6.8
BUFFER_Y = 9.85
LINK_P_Y = 10.25
LINK_N_Y = 10.65
SET_Y = 11.05
OUTN_Y = 18.15
OUTP_Y = 18.8
TOP = 19.2
HALF_WIDTH = 5.65

TRACK = 0.26
TAP_PIECE = 1.02


drawing = Drawing(DEVICES, "strongarm")
layout, top = drawing.layout, drawing.top
box, centred, label, via2 = drawing.box, drawing.centred, drawing.label, drawing.via2


def hline(spec, y, x0, x1, width=TRACK):
    box(spec, x0, y - width / 2, x1, y + width / 2)


def vline(spec, x, y0, y1, width=TRACK):
    box(spec, x - width / 2, y0, x + width / 2, y1)


def mcon(x, y):
    centred(MCON, x, y, 0.17, 0.17)
    centred(LI, x, y, 0.17, 0.17)
    centred(MET1, x, y, 0.35, 0.26)


def via1(x, y):
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, 0.32, 0.26)
    centred(MET2, x, y, 0.26, 0.32)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.38, 0.38)
    centred(MET4, x, y, 0.34, 0.34)


# every drawing call on the left half is repeated mirrored about the axis
class Mirrored:
    def __getattr__(self, name):
        draw = globals()[name]

        def both(*args, **kwargs):
            draw(*args, **kwargs)
            draw(*mirror_args(name, args), **kwargs)
        return both


def mirror_args(name, args):
    args = list(args)
    if name == "box":
        args[1], args[3] = -args[1], -args[3]
    elif name in ("centred", "vline"):
        args[1] = -args[1]
    elif name == "hline":
        args[2], args[3] = -args[2], -args[3]
    elif name in ("mcon", "via1", "via2", "via3", "stack"):
        args[0] = -args[0]
    elif name == "stub":
        args[0], args[2] = -args[0], -args[2]
    return args


both = Mirrored()


def stack(x, y, high):
    via1(x, y)
    if high >= 3:
        via2(x, y)


# a met1 stub from a point to a vertical met2 line
def stub(x, y, line):
    hline(MET1, y, x, line)
    via1(line, y)


# device cells: diffusion centred on its column, gate contact on top or, flipped, below
cells = {name: layout.cell(f"strongarm_{name}") for name in
         ("nfet_w2", "nfet_w1", "nfet_w0p5", "pfet_w2", "pfet_w1")}


def diffusion(cell):
    return next(s.dbbox() for s in cell.shapes(layout.layer(*DIFF)).each())


class Device:
    def __init__(self, name, x, bottom, pad):
        cell = cells[name]
        diff = diffusion(cell)
        if pad == "top":
            trans = db.DTrans(db.DVector(x, bottom - diff.bottom))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, bottom + diff.top))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.x = x
        self.bottom = bottom
        self.top = bottom + diff.height()
        self.centre = (self.bottom + self.top) / 2
        li = [trans * s.dbbox() for s in cell.shapes(layout.layer(*LI)).each()]
        self.pad = next(b for b in li if b.width() > b.height())
        self.pad_y = self.pad.center().y

    def outer(self):
        return self.x - STRIP if self.x < 0 else self.x + STRIP

    def inner(self):
        return self.x + STRIP if self.x < 0 else self.x - STRIP

    # gate contact to met1 on both halves, moved sideways along an li stub where a strip passes
    def gate(self, dx=0.0):
        x, y = self.x + dx, self.pad_y
        if dx:
            both.box(LI, self.x, self.pad.bottom, x + 0.085 * (1 if dx > 0 else -1), self.pad.top)
        both.mcon(x, y)
        return x, y


def pair(name, x, bottom, pad):
    Device(name, -x, bottom, pad)
    return Device(name, x, bottom, pad)


# placement, each device with its mirror image on the right half, where every p and n net is
# exchanged; on the left, in_a, n_a and p_a are halves of xinp, xnp and xpp, in_b, n_b and p_b
# halves of xinn, xnn and xpn, and the tail unit half of xtail
in_a = pair("nfet_w1", -CORE, R1, "bottom")
tail = pair("nfet_w2", -TAIL, R1, "top")
in_b = pair("nfet_w1", -CORE, R2, "bottom")
n_a = pair("nfet_w0p5", -CORE, R3, "top")
n_b = pair("nfet_w0p5", -CORE, R4, "bottom")
nor_nb = pair("nfet_w1", -NOR, R3 - 0.25, "bottom")
nor_na = pair("nfet_w1", -NOR, R4 - 0.25, "top")
buffer_n = pair("nfet_w0p5", -BUFFER, R4, "top")
p_a = pair("pfet_w1", -CORE, R5, "top")
buffer_p = pair("pfet_w1", -BUFFER, R5, "bottom")
nor_pa = pair("pfet_w2", -NOR, R5, "bottom")
p_b = pair("pfet_w1", -CORE, R6, "bottom")
diff_reset = pair("pfet_w1", -BUFFER, R6, "top")
nor_pb = pair("pfet_w2", -NOR, R6, "top")
latch_reset = pair("pfet_w1", -CORE, R7, "top")


# tap rows and rails
def tap_row(name, y):
    cell = layout.cell(f"strongarm_{name}")
    count = int(2 * (HALF_WIDTH - 0.35) / TAP_PIECE)
    x = -count * TAP_PIECE / 2 + 0.01
    for _ in range(count):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        x += TAP_PIECE
    reach = count * TAP_PIECE / 2
    box(LI, -reach, y, reach, y + 0.17)
    position = -reach + 0.2
    while position < reach - 0.1:
        centred(MCON, position, y + 0.085, 0.17, 0.17)
        position += 0.4
    hline(MET1, y + 0.085, -reach, reach, 0.3)
    return y + 0.085


vss_y = tap_row("ptap", PTAP_Y)
vdd_y = tap_row("ntap", NTAP_Y)
label(MET1, "vss", 0.0, vss_y)
label(MET1, "vdd", 0.0, vdd_y)
box(NWELL, -HALF_WIDTH + 0.1, WELL_BOTTOM, HALF_WIDTH - 0.1, NTAP_Y + 0.47)

# implants merged over each half of the core, clear of the tap rows
reach = NOR + 0.49
box(NSDM, -reach, PTAP_Y + 0.8, reach, WELL_BOTTOM - 0.25)
box(PSDM, -reach, R5 - 0.15, reach, R7 + 1.15)


# supply strips
both.vline(MET1, tail.inner(), vss_y, R1 + 0.1, 0.23)
both.vline(MET1, buffer_n.inner(), vss_y, R4 + 0.1, 0.23)
both.vline(MET1, nor_nb.inner(), vss_y, nor_na.top, 0.23)
both.vline(MET1, p_a.outer(), R5 + 0.1, vdd_y, 0.23)
both.vline(MET1, buffer_p.outer(), R5 + 0.1, vdd_y, 0.23)
both.hline(MET1, R5 + 0.5, buffer_p.outer(), nor_pa.inner())


# tail: both input rows and the tail units, joined across the axis in the empty second row
both.vline(MET1, in_a.inner(), R1 + 0.1, R2 + 1.0, 0.23)
both.hline(MET1, R1 + 1.0, in_a.inner(), tail.outer())
hline(MET1, R2 + 1.0, in_b.inner(), -in_b.inner())


# diff nodes: strips to their lines beside the core column, lines joined in the gap above r2
for device, line in ((in_a, DIFF_P), (in_b, DIFF_N), (n_a, DIFF_P), (n_b, DIFF_N)):
    both.stub(device.outer(), device.centre, line)
both.stub(diff_reset.inner(), diff_reset.centre, DIFF_P)
both.vline(MET2, DIFF_P, in_a.centre, diff_reset.centre, 0.14)
both.vline(MET2, DIFF_N, in_b.centre, n_b.centre, 0.14)

# the links swap tracks at the axis, diffp through a met2 jumper, so that each keeps the lower
# track on its own side and the two see the same neighbours
hline(MET1, DIFF_P_Y, DIFF_P, -JUMPER)
via1(DIFF_P, DIFF_P_Y)
via1(-JUMPER, DIFF_P_Y)
hline(MET2, DIFF_P_Y, -JUMPER, 0.0)
vline(MET2, 0.0, DIFF_P_Y, DIFF_N_Y)
hline(MET2, DIFF_N_Y, 0.0, JUMPER)
via1(JUMPER, DIFF_N_Y)
hline(MET1, DIFF_N_Y, JUMPER, -DIFF_N)
via1(-DIFF_N, DIFF_N_Y)
hline(MET1, DIFF_N_Y, DIFF_N, 0.0)
via1(DIFF_N, DIFF_N_Y)
vline(MET1, 0.0, DIFF_P_Y, DIFF_N_Y)
hline(MET1, DIFF_P_Y, 0.0, -DIFF_P)
via1(-DIFF_P, DIFF_P_Y)


# latch nodes: two met2 lines a side between the core column and the axis, crossed over in the
# gap between the nmos and pmos rows, where each link runs on to its own side's buffer gate
both.stub(n_a.inner(), n_a.centre, LATCH_P)
both.stub(*n_a.gate(), LATCH_N)
both.stub(n_b.inner(), n_b.centre, LATCH_N)
both.stub(*n_b.gate(), LATCH_P)
both.stub(p_a.inner(), p_a.centre, LATCH_P)
both.stub(*p_a.gate(0.3), LATCH_N)
both.stub(p_b.inner(), p_b.centre, LATCH_N)
both.stub(*p_b.gate(0.3), LATCH_P)
both.stub(latch_reset.inner(), latch_reset.centre, LATCH_P)
both.vline(MET2, LATCH_P, n_a.centre, latch_reset.centre, 0.14)
both.vline(MET2, LATCH_N, n_a.pad_y, p_b.centre, 0.14)

both.box(LI, -BUFFER - 0.165, buffer_n.pad.bottom, -BUFFER + 0.165, buffer_p.pad.top)
both.box(LI, -BUFFER, BUFFER_Y - 0.085, -BUFFER + 0.385, BUFFER_Y + 0.085)
both.mcon(-BUFFER + 0.3, BUFFER_Y)
both.stub(-BUFFER + 0.3, BUFFER_Y, LATCH_P)
box(MET1, LATCH_P - 0.16, BUFFER_Y, LATCH_P + 0.16, LINK_P_Y)
box(MET2, LATCH_P - 0.13, BUFFER_Y, LATCH_P + 0.13, LINK_P_Y)
hline(MET1, LINK_P_Y, LATCH_P, -LATCH_N)
via1(LATCH_P, LINK_P_Y)
via1(-LATCH_N, LINK_P_Y)
hline(MET1, LINK_N_Y, LATCH_N, -LATCH_P)
via1(LATCH_N, LINK_N_Y)
via1(-LATCH_P, LINK_N_Y)


# buffer outputs to the nor gates beside them
both.vline(MET1, buffer_n.outer(), buffer_n.top - 0.1, SET_Y + 0.1, 0.23)
both.hline(MET1, SET_Y, -NOR, buffer_p.inner() + 0.115)
both.vline(MET1, buffer_p.inner(), SET_Y - 0.1, buffer_p.bottom + 0.1, 0.23)
both.box(LI, -NOR - 0.165, nor_na.pad.bottom, -NOR + 0.165, nor_pa.pad.top)
both.mcon(-NOR, SET_Y)


# sr latch: nmos drains up to the series pmos on met2, stack node between the pmos
both.vline(MET1, nor_nb.outer(), nor_nb.bottom + 0.1, nor_na.top - 0.1, 0.23)
both.vline(MET1, nor_pa.outer(), nor_pa.top - 0.1, nor_pb.bottom + 0.1, 0.23)
both.via1(nor_na.outer(), nor_na.top - 0.2)
both.vline(MET2, nor_na.outer(), nor_na.top - 0.2, nor_pb.top - 0.1, 0.26)
both.hline(MET2, nor_pb.top - 0.1, nor_na.outer(), nor_pb.inner(), 0.26)
both.via1(nor_pb.inner(), nor_pb.top - 0.1)
both.stub(*nor_nb.gate(-STRIP), OUTER)
both.stub(*nor_pb.gate(-STRIP), OUTER)

# outputs cross over above the vdd row
vline(MET2, nor_pb.inner(), nor_pb.top - 0.1, OUTN_Y, 0.26)
vline(MET2, -nor_pb.inner(), nor_pb.top - 0.1, OUTP_Y, 0.26)
vline(MET2, OUTER, nor_nb.pad_y, OUTP_Y, 0.26)
vline(MET2, -OUTER, nor_nb.pad_y, OUTN_Y, 0.26)
for x, y in ((nor_pb.inner(), OUTN_Y), (-OUTER, OUTN_Y), (-nor_pb.inner(), OUTP_Y), (OUTER, OUTP_Y)):
    via2(x, y)
hline(MET3, OUTN_Y, nor_pb.inner(), -OUTER, 0.33)
hline(MET3, OUTP_Y, OUTER, -nor_pb.inner(), 0.33)
label(MET3, "outn", 0.0, OUTN_Y)
label(MET3, "outp", 0.0, OUTP_Y)


# inputs: met3 drops from the gates to met2 tracks along the bottom edge
inp_x, inp_y = in_a.gate(0.35)
inn_x, inn_y = in_b.gate(-0.3)
both.stack(inp_x, inp_y, 3)
both.stack(inn_x, inn_y, 3)
vline(MET3, inp_x, INP_Y, inp_y, 0.33)
vline(MET3, -inp_x, INN_Y, inp_y, 0.33)
vline(MET3, inn_x, INN_Y, inn_y, 0.33)
vline(MET3, -inn_x, INP_Y, inn_y, 0.33)
for x, y in ((inp_x, INP_Y), (-inn_x, INP_Y), (inn_x, INN_Y), (-inp_x, INN_Y)):
    via2(x, y)
hline(MET2, INP_Y, inp_x, -inn_x, 0.3)
hline(MET2, INN_Y, inn_x, -inp_x, 0.3)
label(MET2, "inp", 0.0, INP_Y)
label(MET2, "inn", 0.0, INN_Y)


# clock: met3 up the axis, met4 on to the top edge
tail_x, tail_y = tail.gate()
hline(MET1, tail_y, tail_x, -tail_x)
stack(0.0, tail_y, 3)
reset_x, reset_y = diff_reset.gate(0.3)
both.stack(reset_x, reset_y, 3)
hline(MET3, reset_y, reset_x, -reset_x, 0.33)
latch_x, latch_y = latch_reset.gate(0.3)
both.stack(latch_x, latch_y, 3)
hline(MET3, latch_y, latch_x, -latch_x, 0.33)
vline(MET3, 0.0, tail_y, latch_y, 0.33)
via3(0.0, latch_y)
vline(MET4, 0.0, latch_y, TOP, 0.34)
label(MET4, "clk", 0.0, TOP - 0.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
extent = top.dbbox()
print(f"{OUTPUT}: {extent.width():.2f} x {extent.height():.2f} um", file=sys.stderr)
