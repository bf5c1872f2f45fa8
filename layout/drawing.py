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

    def via2(self, x, y):
        self.centred(VIA2, x, y, 0.2, 0.2)
        self.centred(MET2, x, y, 0.28, 0.37)
        self.centred(MET3, x, y, 0.33, 0.33)
