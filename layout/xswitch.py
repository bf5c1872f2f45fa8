import os
import sys

from drawing import MET2, Drawing, span

DEVICES = "build/devices/xswitch_devices.gds"
OUTPUT = "build/gds/xswitch.gds"

# the devices stand side by side, so that each finger can take the whole height, and the rails run
# to both side edges, so that units abut at this pitch and share them
WIDTH = 8.87
# 0.2 um from the pfet's nwell to the nfet's substrate ring, in the unit and to the next one
NFET_X = -2.015
PFET_X = NFET_X + 4.435
# the pfet's gate pad level with a rail that passes over the nfet's upper end
PFET_Y = 0.36
# source and drain bars where the strips of both devices overlap
A_Y = 0.6
B_Y = 1.6
# the a link reaches up to the own x line of the converter's column (2.55 um), and the b link down
# to its vcm and other x lines (0.9 and -0.45 um), each no further, to keep x off the gate rails
A_LINK = (A_Y - 0.13, 2.8)
B_LINK = (-0.65, B_Y + 0.13)


drawing = Drawing(DEVICES, "xswitch")
box, label, via1 = drawing.box, drawing.label, drawing.via1

# devices
nfet = drawing.place("xswitch_nfet", NFET_X, 0)
pfet = drawing.place("xswitch_pfet", PFET_X, PFET_Y)

# well and substrate ties on the rings
vwell_y = pfet["ring_top"] - 0.085
vss_y = nfet["ring_bottom"] + 0.085
drawing.ties(PFET_X, vwell_y, pfet["inner"])
drawing.ties(NFET_X, vss_y, nfet["inner"])
drawing.rail(vwell_y, "vwell", WIDTH)
drawing.rail(vss_y, "vss", WIDTH)

# gates
drawing.rail(span(nfet["lower_pads"]).center().y, "en", WIDTH)
drawing.rail(span(pfet["upper_pads"]).center().y, "en_b", WIDTH)

# source and drain bars
# a takes the even strips and b the odd ones, so that each end has one outer strip of the nfet
a_strips = [s.center().x for s in nfet["strips"][0::2] + pfet["strips"][0::2]]
b_strips = [s.center().x for s in nfet["strips"][1::2] + pfet["strips"][1::2]]
for x in a_strips:
    via1(x, A_Y)
for x in b_strips:
    via1(x, B_Y)
box(MET2, min(a_strips) - 0.13, A_Y - 0.13, max(a_strips) + 0.16, A_Y + 0.13)
box(MET2, min(b_strips) - 0.16, B_Y - 0.13, max(b_strips) + 0.13, B_Y + 0.13)

# a runs across the unit at its left edge and b at its right edge, clear of the other's bar
a_link, b_link = min(a_strips), max(b_strips)
box(MET2, a_link - 0.13, A_LINK[0], a_link + 0.13, A_LINK[1])
box(MET2, b_link - 0.13, B_LINK[0], b_link + 0.13, B_LINK[1])
label(MET2, "a", a_link, A_Y)
label(MET2, "b", b_link, B_Y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
drawing.layout.write(OUTPUT)
bbox = drawing.top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um", file=sys.stderr)
