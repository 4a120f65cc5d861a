# ============================================================================
# route.py : tracks, straps, contacts and vias of the own router
# ============================================================================
from dataclasses import dataclass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float


class Router:
    """Draws wires into one cell, with every size and enclosure taken from the kit."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.rule = tech.rule

    # ---------------------------------------------------------------- shapes

    def index(self, name):
        layer, datatype = self.tech.layer(name)
        return self.layout.layer(layer, datatype)

    def on_grid(self, value):
        return round(round(value / self.tech.grid) * self.tech.grid, 4)

    def rect(self, name, x0, y0, x1, y1):
        import pya
        x0, y0, x1, y1 = (self.on_grid(value) for value in (x0, y0, x1, y1))
        box = Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(name)).insert(pya.DBox(box.x0, box.y0, box.x1, box.y1))
        return box

    def vwire(self, name, x, y0, y1, width):
        return self.rect(name, x - width / 2, y0, x + width / 2, y1)

    # ---------------------------------------------------------------- cuts

    def via1(self, x, y, vertical=True):
        """Via1 with Metal1 and Metal2 pads, long sides along the wire."""
        x, y = self.on_grid(x), self.on_grid(y)
        size = self.rule("V1_a")
        lower = (size / 2 + self.rule("V1_c"), size / 2 + self.rule("V1_c1"))
        upper = (size / 2 + self.rule("Vn_c"), size / 2 + self.rule("Vn_c1"))
        if not vertical:
            lower, upper = lower[::-1], upper[::-1]
        self.rect("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.rect("Metal1", x - lower[0], y - lower[1], x + lower[0], y + lower[1])
        return self.rect("Metal2", x - upper[0], y - upper[1], x + upper[0], y + upper[1])

    def poly_contact(self, x, y, vertical=True):
        """Contact on GatPoly with its poly pad and a Metal1 landing."""
        x, y = self.on_grid(x), self.on_grid(y)
        size = self.rule("Cnt_a")
        poly = size / 2 + self.rule("Cnt_d")
        metal = (size / 2 + self.rule("M1_c"), size / 2 + self.rule("M1_c1"))
        if not vertical:
            metal = metal[::-1]
        self.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.rect("GatPoly", x - poly, y - poly, x + poly, y + poly)
        return self.rect("Metal1", x - metal[0], y - metal[1], x + metal[0], y + metal[1])

    def contact_row(self, x0, x1, y):
        """Contacts at the kit's pitch along a diffusion or poly strip."""
        size = self.rule("Cnt_a")
        pitch = size + self.rule("Cnt_b")
        count = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        start = self.tech.snap((x0 + x1) / 2 - (count - 1) * pitch / 2 - size / 2)
        for number in range(count):
            x = round(start + number * pitch, 4)
            self.rect("Cont", x, y - size / 2, x + size, y + size / 2)
        return count

    # ---------------------------------------------------------------- labels

    def label(self, metal, text, box):
        """A port: pin shape and text on the metal's pin purpose."""
        import pya
        self.rect(metal + ".pin", box.x0, box.y0, box.x1, box.y1)
        where = pya.DTrans((box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2)
        self.cell.shapes(self.index(metal + ".pin")).insert(pya.DText(text, where))
