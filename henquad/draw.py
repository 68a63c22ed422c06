"""Rectangles, contact and via arrays, and labelled pins in um on a klayout.db cell."""

import math

import klayout.db as db

# cut layer, its rule prefix, and the metals below and above it
CUTS = {
    "Cont": ("Cnt", None, "Metal1"),
    "Via1": ("V1", "Metal1", "Metal2"),
    "Via2": ("Vn", "Metal2", "Metal3"),
    "Via3": ("Vn", "Metal3", "Metal4"),
}


class Drawing:
    """Draws on one cell with layers and rule values taken from the kit."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def snap(self, value):
        grid = self.kit.rule("grid")
        return round(value / grid) * grid

    def snap_up(self, value):
        grid = self.kit.rule("grid")
        return math.ceil(value / grid - 1e-6) * grid

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def cuts(self, cut, box, margin, margin_y=None):
        """Fill box, less a margin on each side, with the cut layer at its minimum size and space."""
        prefix = CUTS[cut][0]
        size = self.kit.rule(f"{prefix}_a")
        space = self.kit.rule(f"{prefix}_b")
        pitch = size + space
        if margin_y is None:
            margin_y = margin
        count = []
        for length in (box.width() - 2 * margin, box.height() - 2 * margin_y):
            n = int(math.floor((length - size) / pitch + 1e-9)) + 1
            if length < size - 1e-9:
                n = 0
            count.append(n)
        if not all(count):
            raise ValueError(f"{cut} does not fit in {box} with margin {margin}")
        x0 = self.snap(box.center().x - ((count[0] - 1) * pitch + size) / 2)
        y0 = self.snap(box.center().y - ((count[1] - 1) * pitch + size) / 2)
        shapes = self.cell.shapes(self.index(f"{cut}.drawing"))
        for i in range(count[0]):
            for j in range(count[1]):
                x = x0 + i * pitch
                y = y0 + j * pitch
                shapes.insert(db.DBox(x, y, x + size, y + size))
        return count[0] * count[1]

    def via(self, cut, box):
        """Cuts of one via layer over box, with both metals drawn over the box."""
        prefix, below, above = CUTS[cut]
        # the rule values hold no key for a metal's endcap over the via below it (M2.c1, 0.05 um in the
        # deck), so Vn_c1, the endcap over the via above, stands in for it
        margin = max(self.kit.rule(f"{prefix}_c1"), self.kit.rule("Vn_c1"))
        count = self.cuts(cut, box, margin)
        for metal in (below, above):
            self.rect(f"{metal}.drawing", box.left, box.bottom, box.right, box.top)
        return count

    def pin(self, metal, net, box):
        """A port: the pin shape and its text on the metal's pin and text layers."""
        self.rect(f"{metal}.drawing", box.left, box.bottom, box.right, box.top)
        self.rect(f"{metal}.pin", box.left, box.bottom, box.right, box.top)
        for purpose in ("pin", "text"):
            text = db.DText(net, db.DTrans(box.center().x, box.center().y))
            self.cell.shapes(self.index(f"{metal}.{purpose}")).insert(text)
