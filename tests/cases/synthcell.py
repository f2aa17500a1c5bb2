"""Small synthetic cells for the LEF and access tests, written to GDS at test time.

Marks pins as the generator does: li1 + li1.pin + li1.label text for a signal pin, met1 +
met1.pin + met1.label for VPWR/VGND, nwell.pin/nwell.label for VPB, pwell.pin/pwell.label for VNB.
All coordinates in um.
"""

import klayout.db as db

from gemel import tech


def box(x1, y1, x2, y2):
    return db.Box(*(int(round(v / tech.DBU)) for v in (x1, y1, x2, y2)))


class SynthCell:
    def __init__(self, name="nokit_cell", sites=3):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.width = round(sites * tech.SITE_W, 3)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*tech.LAYERS[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(box(x1, y1, x2, y2))

    def polygon(self, layer, points_um):
        pts = [db.Point(int(round(x / tech.DBU)), int(round(y / tech.DBU))) for x, y in points_um]
        self.shapes(layer).insert(db.Polygon(pts))

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.Text(text, db.Trans(db.Point(int(round(x / tech.DBU)),
                                                                  int(round(y / tech.DBU))))))

    def template(self, wells=True):
        """prBoundary, met1 and li1 rails with their mcon rows, VPWR/VGND (and VPB/VNB) pins."""
        w = self.width
        self.rect("prBoundary", 0, 0, w, tech.ROW_H)
        for name, yc in (("VGND", 0.0), ("VPWR", tech.ROW_H)):
            self.rect("met1", 0, yc - 0.24, w, yc + 0.24)
            self.rect("met1.pin", 0, yc - 0.24, w, yc + 0.24)
            self.label("met1.label", name, w / 2, yc)
            self.rect("li1", 0, yc - 0.085, w, yc + 0.085)
            x = tech.LI_TRACK_X0
            while x < w:
                self.rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
                x += tech.SITE_W
        if wells:
            self.rect("nwell.pin", -0.19, 1.305, w + 0.19, 2.91)
            self.label("nwell.label", "VPB", 0.23, 2.72)
            self.rect("pwell.pin", 0, -0.085, w, 0.085)
            self.label("pwell.label", "VNB", 0.23, 0.0)
        return self

    def pin(self, name, x1, y1, x2, y2, label_at=None):
        """A signal pin rectangle on li1, copied on li1.pin, labelled at its centre."""
        self.rect("li1", x1, y1, x2, y2)
        self.rect("li1.pin", x1, y1, x2, y2)
        lx, ly = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
        self.label("li1.label", name, lx, ly)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path
