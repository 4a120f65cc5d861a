# ============================================================================
# npn_pair.py : matched npn13G2 pair in one substrate ring
# ============================================================================
from dataclasses import dataclass

from ..pcell import ParameterError, library, overrides
from ..route import Box, Router
from ..tech import KitError, Tech
from .mirror import ring_margin as mirror_margin
from .rings import ring

SIDES = ("A", "B")
PORTS = ["CA", "CB", "BA", "BB", "E", "VSS"]
RING_KIND = "psub"

# least collector-emitter breakdown of npn13G2 (V), SG13G2 Process
# Specification, section 3.1 (NPN13G2_BVCEO)
BVCEO_MIN = 1.4

# label length (um)
PIN = 0.4


@dataclass
class NpnPairParams:
    nx: int = 1                      # emitters of each device
    kit: str = "ihp-sg13g2"

    def check(self, tech):
        low, high = (int(tech.rule(f"npn13G2_{bound}NX")) for bound in ("min", "max"))
        if isinstance(self.nx, bool) or not isinstance(self.nx, int) or not low <= self.nx <= high:
            raise ParameterError(f"emitter count Nx = {self.nx!r} must be a whole number "
                                 f"from {low} to {high}")


# the emitter count comes from the cell name
FIXED = ("nx",)


def params_from(name, text=""):
    """Parameters of a cell named npn_pair_N, N the emitter count of each device."""
    prefix, _, count = name.rpartition("_")
    if prefix != "npn_pair" or not count.isdigit():
        raise ParameterError(f"unknown cell '{name}' (expected npn_pair_N)")
    values = overrides(text, NpnPairParams, "npn pair", fixed=FIXED)
    return NpnPairParams(int(count), **values)


# ---------------------------------------------------------------- device

@dataclass
class NpnGeometry:
    """Where the PCell put its terminals (um, cell origin on the first emitter)."""
    cell: object
    outline: tuple
    collector: tuple     # Metal1 strip above the emitters
    base: tuple          # Metal1 strip below the emitters
    emitter: tuple       # Metal2 over every emitter


def npn(layout, tech, nx):
    library(tech)
    params = {"Nx": str(nx)}
    cell = layout.create_cell("npn13G2", tech.files["library"], params)
    if cell is None:
        raise KitError(f"the kit's PCell npn13G2 could not be made with {params}")
    return read_npn(layout, tech, cell)


def read_npn(layout, tech, cell):
    def boxes(name):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            return []
        return [(round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
                for box in (shape.dbbox() for shape in cell.each_shape(index) if shape.is_box())]

    outline = cell.dbbox()
    strips = [box for box in boxes("Metal1") if box[1] > 0 or box[3] < 0]
    emitters = boxes("Metal2")
    if len(strips) != 2 or len(emitters) != 1:
        raise KitError(f"PCell {cell.name} has {len(strips)} collector and base strips and "
                       f"{len(emitters)} emitter plates, not 2 and 1")
    base, collector = sorted(strips, key=lambda box: box[1])
    return NpnGeometry(cell, (outline.left, outline.bottom, outline.right, outline.top),
                       collector, base, emitters[0])


# ---------------------------------------------------------------- layout

class Placement:
    """Places a box of the PCell for device A, or its mirror image for device B."""

    def __init__(self, shift):
        self.shift = shift

    def box(self, side, box):
        x0, y0, x1, y1 = box
        if side == "A":
            return round(x0 - self.shift, 4), y0, round(x1 - self.shift, 4), y1
        return round(self.shift - x1, 4), y0, round(self.shift - x0, 4), y1


def strap(route, tech, box):
    """Metal2 along a Metal1 strip of the PCell, with via1 at the kit's pitch."""
    rule = tech.rule
    x0, y0, x1, y1 = box
    y = route.on_grid((y0 + y1) / 2)
    inset = rule("V1_a") / 2 + max(rule("V1_c1"), rule("Vn_c1"))
    pitch = rule("V1_a") + rule("V1_b")
    count = int((x1 - x0 - 2 * inset) / pitch + 1e-9) + 1
    first = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for number in range(count):
        route.via1(first + number * pitch, y, vertical=False)
    half = max(rule("Mn_a"), rule("V1_a") + 2 * rule("Vn_c")) / 2
    return route.rect("Metal2", x0, y - half, x1, y + half)


def draw(layout, params, tech=None, name=None):
    """The pair cell; returns cell, ports and the ring promise."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    import pya

    cell = layout.create_cell(name or f"npn_pair_{params.nx}")
    route = Router(layout, cell, tech)
    device = npn(layout, tech, params.nx)

    # A left of the axis, B its mirror image, outlines abutting on the axis
    place = Placement(device.outline[2])
    cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(-place.shift, 0)))
    cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DTrans.M90, place.shift, 0)))

    # collectors and bases on Metal2, labelled at the inner end
    for side in SIDES:
        for port, strip in ((f"C{side}", device.collector), (f"B{side}", device.base)):
            bus = strap(route, tech, place.box(side, strip))
            pin = Box(bus.x1 - PIN, bus.y0, bus.x1, bus.y1) if side == "A" else \
                Box(bus.x0, bus.y0, bus.x0 + PIN, bus.y1)
            route.label("Metal2", port, pin)

    # emitters joined across the axis
    left, right = place.box("A", device.emitter), place.box("B", device.emitter)
    route.rect("Metal2", left[2], left[1], right[0], left[3])
    route.label("Metal2", "E", Box(-PIN / 2, left[1], PIN / 2, left[3]))

    # shared substrate ring, the PCells' own p+ walls inside
    box = cell.dbbox()
    margin = ring_margin(tech)
    inner = (box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    promised = ring(route, tech, RING_KIND, inner, "VSS", cell.name)
    _, oy0, _, _ = promised.layers["Metal1"][1]
    _, iy0, _, _ = promised.layers["Metal1"][2]
    route.label("Metal1", "VSS", Box(-PIN / 2, oy0, PIN / 2, iy0))
    return cell, list(PORTS), {"device": device, "rings": [promised]}


def ring_margin(tech):
    """The PCells' outline is their own pSD wall, so the ring keeps the nmos mirror's clearance."""
    return mirror_margin(tech, "nmos")
