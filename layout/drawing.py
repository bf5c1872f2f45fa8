import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}


def span(boxes):
    total = db.DBox()
    for b in boxes:
        total += b
    return total


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, devices, name):
        self.layout = db.Layout()
        self.layout.read(devices)
        self.layout.delete_cell(self.layout.cell(f"{name}_devices").cell_index())
        self.top = self.layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top_edge):
        left, right = min(left, right), max(left, right)
        bottom, top_edge = min(bottom, top_edge), max(bottom, top_edge)
        shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top_edge))
        self.top.shapes(self.layer(spec)).insert(shape)

    # the centre is snapped first, so that a cut lands on the grid with its enclosure round it
    def centred(self, spec, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, spec, text, x, y):
        place = db.DTrans(db.DVector(snap(x), snap(y)))
        self.top.shapes(self.layer(LABEL[spec])).insert(db.DText(text, place))

    def cell_boxes(self, cell, spec):
        shapes = cell.shapes(self.layer(spec)).each()
        return [shape.dbbox() for shape in shapes if not shape.is_text()]

    # a device cell placed at (x, y), with its drain and source strips, gate pads, poly heads and
    # guard ring read off its layers
    def place(self, name, x, y):
        cell = self.layout.cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        shift = db.DVector(x, y)
        metal1 = [b.moved(shift) for b in self.cell_boxes(cell, MET1)]
        ring = [b.moved(shift) for b in self.cell_boxes(cell, LI)]
        poly = [b.moved(shift) for b in self.cell_boxes(cell, POLY)]
        return {
            "strips": sorted((b for b in metal1 if b.height() > b.width()), key=lambda b: b.center().x),
            "upper_pads": [b for b in metal1 if b.height() <= b.width() and b.center().y > y],
            "lower_pads": [b for b in metal1 if b.height() <= b.width() and b.center().y < y],
            "lower_heads": [b for b in poly if b.width() > b.height() / 2 and b.center().y < y],
            "ring_top": max(b.top for b in ring),
            "ring_bottom": min(b.bottom for b in ring),
            "inner": max(b.right for b in ring) - x - 0.17,
        }

    # a met1 rail across the whole cell, so that abutted cells share it
    def rail(self, y, net, width, thickness=0.26):
        self.box(MET1, -width / 2, y - thickness / 2, width / 2, y + thickness / 2)
        self.label(MET1, net, 0, y)

    # contacts from a guard ring's li to the rail over it, at the least pitch
    def ties(self, x, y, reach):
        count = int((2 * reach - 0.17) / 0.4) + 1
        start = x - (count - 1) * 0.4 / 2
        for index in range(count):
            self.centred(MCON, start + index * 0.4, y, 0.17, 0.17)

    def via1(self, x, y, pad=(0.26, 0.32)):
        self.centred(VIA1, x, y, 0.15, 0.15)
        self.centred(MET1, x, y, *pad)
        self.centred(MET2, x, y, *pad)

    def via2(self, x, y):
        self.centred(VIA2, x, y, 0.2, 0.2)
        self.centred(MET2, x, y, 0.28, 0.37)
        self.centred(MET3, x, y, 0.33, 0.33)
