import os

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref")
PRIMITIVES_GDS = os.path.join(KIT, "sky130_fd_pr/gds/sky130_fd_pr.gds")
CELLS_GDS = os.path.join(KIT, "sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

NWELL, DIFF, DIFFRES, TAP = (64, 20), (65, 20), (65, 13), (65, 44)
POLY, POLYRES, LICON, LI = (66, 20), (66, 13), (66, 44), (67, 20)
MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
RPM, NSDM, PSDM, NPC, LVTN, BOUNDARY = (86, 20), (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# size, spacing and the enclosure that each cut keeps from the edge of the box it fills
CUT = {LICON: (0.17, 0.17, 0.08), MCON: (0.17, 0.19, 0.06), VIA1: (0.15, 0.17, 0.085),
       VIA2: (0.2, 0.2, 0.085), VIA3: (0.2, 0.2, 0.09)}


def grid(value):
    return int(round(value * 200)) * 5


def ring_sides(x1, y1, x2, y2, width):
    return [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
            (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.kit = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))

    def cuts(self, layer, x1, y1, x2, y2):
        size, space, enclosure = [grid(value) for value in CUT[layer]]
        pitch = size + space
        spans = []
        for low, high in ((grid(x1), grid(x2)), (grid(y1), grid(y2))):
            count = max(1, (high - low - 2 * enclosure - size) // pitch + 1)
            start = (low + high - count * size - (count - 1) * space) // 10 * 5
            spans.append([start + index * pitch for index in range(count)])
        shapes = self.top.shapes(self.layout.layer(*layer))
        for x in spans[0]:
            for y in spans[1]:
                shapes.insert(db.Box(x, y, x + size, y + size))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def tap(self, x1, y1, x2, y2, cut_box=None, implant=PSDM):
        self.rect(TAP, x1, y1, x2, y2)
        self.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.rect(LI, x1, y1, x2, y2)
        self.rect(MET1, x1, y1, x2, y2)
        self.cuts(LICON, *(cut_box or (x1, y1, x2, y2)))
        self.cuts(MCON, *(cut_box or (x1, y1, x2, y2)))

    def ptap(self, x1, y1, x2, y2, cut_box=None):
        self.tap(x1, y1, x2, y2, cut_box, PSDM)

    def guard_ring(self, x1, y1, x2, y2, width, implant=PSDM):
        # side pieces keep their cuts clear of those of the top and bottom pieces
        for index, (a, b, c, d) in enumerate(ring_sides(x1, y1, x2, y2, width)):
            self.tap(a, b, c, d, None if index < 2 else (a, b + 0.2, c, d - 0.2), implant)

    def place(self, gds, name, x, y, rotation=0, mirror=False):
        if name not in self.kit:
            source = db.Layout()
            source.read(gds)
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            self.kit[name] = cell
        trans = db.Trans(rotation, mirror, grid(x), grid(y))
        self.top.insert(db.CellInstArray(self.kit[name].cell_index(), trans))

    def write(self, path):
        outline = self.top.dbbox()
        self.rect(BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"{path}: {outline.width():.3f} x {outline.height():.3f} um")
