import os
import sys

import klayout.db as db

from drawing import MET1, MET2, NSDM, NWELL, POLY, Drawing, span

DEVICES = "build/devices/tgate_devices.gds"
OUTPUT = "build/gds/tgate.gds"

# the nwell and the rails run to both side edges, so units abut at this pitch and share them
WIDTH = 4.9
# pfet centre above the nfet's, leaving 0.3 um from the nwell to the substrate ring
PFET_Y = 3.725
RAIL = 0.26


drawing = Drawing(DEVICES, "tgate")
layout, top = drawing.layout, drawing.top
box, label, cell_boxes, via1 = drawing.box, drawing.label, drawing.cell_boxes, drawing.via1


# devices
nfet = drawing.place("tgate_nfet", 0, 0)
pfet = drawing.place("tgate_pfet", 0, PFET_Y)
well = layout.cell("tgate_pfet").dbbox().moved(db.DVector(0, PFET_Y))
box(NWELL, -WIDTH / 2, well.bottom, WIDTH / 2, well.top)

# the well ring's implant would leave a narrow gap to the next unit, so it is run to the edges
implant = span(cell_boxes(layout.cell("tgate_pfet"), NSDM)).moved(db.DVector(0, PFET_Y))
box(NSDM, implant.right - 0.42, implant.bottom, WIDTH / 2, implant.top)
box(NSDM, -WIDTH / 2, implant.bottom, implant.left + 0.42, implant.top)

# well and substrate ties on the rings
vwell_y = pfet["ring_top"] - 0.085
vss_y = nfet["ring_bottom"] + 0.085
drawing.ties(0, vwell_y, pfet["inner"])
drawing.ties(0, vss_y, nfet["inner"])
drawing.rail(vwell_y, "vwell", WIDTH, RAIL)
drawing.rail(vss_y, "vss", WIDTH, RAIL)

# gates
# the nmos fingers are too close for a contact on both ends, so the generator alternates them.
# a poly bar under the device joins the three gates at their lower ends.
heads = span(nfet["lower_heads"])
box(POLY, heads.left, heads.bottom, heads.right, heads.top)
drawing.rail(span(nfet["lower_pads"]).center().y, "en", WIDTH, RAIL)
drawing.rail(span(pfet["upper_pads"]).center().y, "en_b", WIDTH, RAIL)

# spare gate contacts, joined or widened to the least metal area
pads = span(pfet["lower_pads"])
box(MET1, pads.left, pads.bottom, pads.right, pads.top)
for pad in nfet["upper_pads"]:
    box(MET1, pad.left, pad.bottom, pad.right, pad.top + 0.1)

# source and drain bars
# a takes the even strips and b the odd ones on both devices, so the two ends load alike
pfet_a_y = PFET_Y + 0.5
pfet_b_y = PFET_Y - 0.5
nfet_a_y = -0.2
nfet_b_y = 0.2
a_link = pfet["strips"][0].center().x
b_link = nfet["strips"][-1].center().x

for index, strip in enumerate(pfet["strips"]):
    via1(strip.center().x, pfet_a_y if index % 2 == 0 else pfet_b_y)
for index, strip in enumerate(nfet["strips"]):
    via1(strip.center().x, nfet_a_y if index % 2 == 0 else nfet_b_y, pad=(0.32, 0.26))

p_a = [s.center().x for s in pfet["strips"][0::2]]
p_b = [s.center().x for s in pfet["strips"][1::2]]
n_a = [s.center().x for s in nfet["strips"][0::2]]
n_b = [s.center().x for s in nfet["strips"][1::2]]
box(MET2, min(p_a) - 0.13, pfet_a_y - 0.13, max(p_a) + 0.16, pfet_a_y + 0.13)
box(MET2, min(p_b) - 0.16, pfet_b_y - 0.13, max(p_b) + 0.13, pfet_b_y + 0.13)
box(MET2, a_link - 0.13, nfet_a_y - 0.13, max(n_a) + 0.16, nfet_a_y + 0.13)
box(MET2, min(n_b) - 0.16, nfet_b_y - 0.13, max(n_b) + 0.16, nfet_b_y + 0.13)

# a runs down the left edge of the strips, b straight up between the devices
box(MET2, a_link - 0.13, nfet_a_y - 0.13, a_link + 0.13, pfet_a_y + 0.13)
box(MET2, b_link - 0.13, nfet_b_y - 0.13, b_link + 0.13, pfet_b_y + 0.13)
label(MET2, "a", a_link, (nfet_a_y + pfet_a_y) / 2)
label(MET2, "b", b_link, (nfet_b_y + pfet_b_y) / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um", file=sys.stderr)
