# ============================================================================
# rings.py : p+ substrate and n-well rings with their promises
# ============================================================================
import math
from dataclasses import dataclass, field

from ..pcell import ParameterError, overrides
from ..route import Box, Router
from ..tech import Tech

KINDS = ("psub", "nwell")
NETS = {"psub": "VSS", "nwell": "VDD"}
SIDES = ("bottom", "right", "top", "left")

# length of the port label on the bottom side (um)
PIN = 0.4


# ---------------------------------------------------------------- promise

@dataclass
class Ring:
    """What a ring generator drew: every layer's annulus and the contact track."""
    name: str
    kind: str
    net: str
    inner: tuple                # clear box, after growing it to the contact pitch
    outer: tuple
    layers: dict                # layer name: (gds pair, outer box, inner box, space rule)
    contact_layer: tuple
    contact_size: float
    pitch: float
    track: tuple                # centre line of the contacts, corner to corner
    bands: dict = field(default_factory=dict)     # side: box its contacts lie in

    def as_dict(self):
        return {
            "name": self.name,
            "kind": self.kind,
            "net": self.net,
            "inner": list(self.inner),
            "outer": list(self.outer),
            "layers": {
                layer: {"gds": list(gds), "outer": list(outer), "inner": list(inner), "space": space}
                for layer, (gds, outer, inner, space) in self.layers.items()
            },
            "contacts": {
                "gds": list(self.contact_layer),
                "size": self.contact_size,
                "pitch": self.pitch,
                "track": list(self.track),
                "sides": {side: list(box) for side, box in self.bands.items()},
            },
        }


# ---------------------------------------------------------------- rules

def check_kind(kind):
    if kind not in KINDS:
        raise ParameterError(f"unknown ring kind '{kind}' (known: {', '.join(KINDS)})")


def diffusion_width(tech):
    """Tie diffusion that holds one contact with the kit's enclosure on both sides."""
    return round(max(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"), tech.rule("Act_a")), 4)


def enclosure(tech, kind):
    """pSD around the p+ tie, or NWell around the n+ tie."""
    check_kind(kind)
    return tech.rule("pSD_c1") if kind == "psub" else tech.rule("NW_e")


def pitch(tech):
    return round(tech.rule("Cnt_a") + tech.rule("Cnt_b"), 4)


def width(tech, kind=None):
    """Ring width from its clear box to its outer edge; the wider kind when none is named."""
    kinds = [kind] if kind else KINDS
    return max(round(diffusion_width(tech) + 2 * enclosure(tech, name), 4) for name in kinds)


def clearance(tech, kind):
    """Least clear size, so the opposite walls of every layer keep their spacing."""
    outer_layer = "pSD_b" if kind == "psub" else "NW_b"
    return max(tech.rule(outer_layer), tech.rule("Act_b"), tech.rule("M1_b"))


# ---------------------------------------------------------------- geometry

def fit(tech, kind, inner):
    """Clear box grown so that every side's contact run is a whole number of pitches."""
    check_kind(kind)
    x0, y0, x1, y1 = (float(value) for value in inner)
    least = clearance(tech, kind)
    if x1 - x0 < least - 1e-9 or y1 - y0 < least - 1e-9:
        raise ParameterError(f"clear box {x1 - x0:g} x {y1 - y0:g} um is under the {least:g} um "
                             f"a {kind} ring needs")
    grid = tech.grid
    x0, y0 = (math.floor(round(value / grid, 6)) * grid for value in (x0, y0))
    x1, y1 = (math.ceil(round(value / grid, 6)) * grid for value in (x1, y1))
    step = pitch(tech)
    offset = 2 * enclosure(tech, kind) + diffusion_width(tech)

    def grow(low, high):
        run = high - low + offset
        extra = math.ceil(round(run / step, 6)) * step - run
        below = math.floor(round(extra / 2 / grid, 6)) * grid
        return round(low - below, 4), round(high + extra - below, 4)

    (x0, x1), (y0, y1) = grow(x0, x1), grow(y0, y1)
    return x0, y0, x1, y1


def outer(tech, kind, inner):
    """Outer box of the ring that ring() would draw around the clear box."""
    x0, y0, x1, y1 = fit(tech, kind, inner)
    size = width(tech, kind)
    return round(x0 - size, 4), round(y0 - size, 4), round(x1 + size, 4), round(y1 + size, 4)


def grown(box, by):
    x0, y0, x1, y1 = box
    return round(x0 - by, 4), round(y0 - by, 4), round(x1 + by, 4), round(y1 + by, 4)


def walls(outer_box, inner_box):
    """The four sides of an annulus; bottom and top run the full width."""
    ox0, oy0, ox1, oy1 = outer_box
    ix0, iy0, ix1, iy1 = inner_box
    return {
        "bottom": (ox0, oy0, ox1, iy0),
        "right": (ix1, iy0, ox1, iy1),
        "top": (ox0, iy1, ox1, oy1),
        "left": (ox0, iy0, ix0, iy1),
    }


def contact_centres(track, step):
    """Contact centres of every side; the corners belong to the bottom and top sides."""
    x0, y0, x1, y1 = track
    across = round((x1 - x0) / step)
    up = round((y1 - y0) / step)
    xs = [round(x0 + number * step, 4) for number in range(across + 1)]
    ys = [round(y0 + number * step, 4) for number in range(1, up)]
    return {
        "bottom": [(x, y0) for x in xs],
        "right": [(x1, y) for y in ys],
        "top": [(x, y1) for x in xs],
        "left": [(x0, y) for y in ys],
    }


def promise(tech, kind, inner, net, name):
    """Annuli and contact track of a ring, before anything is drawn."""
    clear = fit(tech, kind, inner)
    rim = enclosure(tech, kind)
    diffusion = diffusion_width(tech)
    size = tech.rule("Cnt_a")
    outside = outer(tech, kind, inner)
    active_outer, active_inner = grown(outside, -rim), grown(clear, rim)
    layers = {
        "Activ": (tech.layer("Activ"), active_outer, active_inner, tech.rule("Act_b")),
        "Metal1": (tech.layer("Metal1"), active_outer, active_inner, tech.rule("M1_b")),
    }
    if kind == "psub":
        layers["pSD"] = (tech.layer("pSD"), outside, clear, tech.rule("pSD_b"))
    else:
        layers["NWell"] = (tech.layer("NWell"), outside, clear, tech.rule("NW_b"))
    track = grown(clear, rim + diffusion / 2)
    half = size / 2
    x0, y0, x1, y1 = track
    bands = {
        "bottom": grown((x0, y0, x1, y0), half),
        "right": grown((x1, y0, x1, y1), half),
        "top": grown((x0, y1, x1, y1), half),
        "left": grown((x0, y0, x0, y1), half),
    }
    return Ring(name, kind, net, clear, outside, layers, tech.layer("Cont"), size, pitch(tech),
                track, bands)


# ---------------------------------------------------------------- drawing

def ring(route, tech, kind, inner, net, name):
    """Draw a closed ring around the clear box into route.cell; the caller labels the net."""
    promised = promise(tech, kind, inner, net, name)
    layer_walls = {layer: walls(box_outer, box_inner)
                   for layer, (_, box_outer, box_inner, _) in promised.layers.items()}
    centres = contact_centres(promised.track, promised.pitch)
    half = promised.contact_size / 2

    for side in SIDES:
        for layer, sides in layer_walls.items():
            route.rect(layer, *sides[side])
        for x, y in centres[side]:
            route.rect("Cont", x - half, y - half, x + half, y + half)
    return promised


# ---------------------------------------------------------------- ring cells

@dataclass
class RingParams:
    kind: str
    size: float
    kit: str = "ihp-sg13g2"

    def check(self, tech):
        check_kind(self.kind)
        if isinstance(self.size, bool) or not isinstance(self.size, (int, float)):
            raise ParameterError(f"ring size {self.size!r} is not a number")
        least = clearance(tech, self.kind)
        if self.size < least - 1e-9:
            raise ParameterError(f"ring size {self.size:g} um is under the {least:g} um "
                                 f"a {self.kind} ring needs")


# kind and size come from the cell name
FIXED = ("kind", "size")


def params_from(name, text=""):
    """Parameters of a cell named ring_psub_N or ring_nwell_N, N the clear size in um."""
    prefix, _, size = name.rpartition("_")
    kind = prefix.removeprefix("ring_")
    if not prefix.startswith("ring_") or kind not in KINDS or not size.isdigit():
        raise ParameterError(f"unknown cell '{name}' (expected ring_psub_N or ring_nwell_N)")
    values = overrides(text, RingParams, "ring", fixed=FIXED)
    return RingParams(kind, int(size), **values)


def draw(layout, params, tech=None, name=None):
    """A ring cell around a small strip whose body only the ring ties."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    cell = layout.create_cell(name or f"ring_{params.kind}_{params.size}")
    route = Router(layout, cell, tech)
    net = NETS[params.kind]
    promised = ring(route, tech, params.kind, (0.0, 0.0, params.size, params.size), net, cell.name)

    # the well fills the clear box, so the pmos sits in the ring's own well
    if params.kind == "nwell":
        route.rect("NWell", *promised.inner)
    strip, ports = enclosed(layout, route, tech, params.kind, promised)

    x0, y0, _, _ = promised.layers["Metal1"][1]
    _, inner_y0, _, _ = promised.layers["Metal1"][2]
    route.label("Metal1", net, Box(x0, y0, x0 + PIN, inner_y0))
    return cell, ports + [net], {"rings": [promised], "strip": strip}


# ---------------------------------------------------------------- enclosed device

# device whose body each ring kind ties: kind, finger width and gate length (um)
TIED = {"psub": ("nmos", 1.0, 0.13), "nwell": ("pmos", 1.0, 0.13)}
TIED_FINGERS = 2
TIED_PORTS = ("G", "D")


def enclosed(layout, route, tech, kind, promised):
    """One strip in the middle of the clear box, with no tie of its own.

    The device's source, the dummies and their gates go to the ring's Metal1,
    but its body reaches the ring net only through the well or substrate and
    the ring's contacts, so LVS sees the tie or an open body.
    """
    import pya
    from .row import Device, row

    rule, snap = tech.rule, tech.snap
    device_kind, finger_width, length = TIED[kind]
    rail = NETS[kind]
    strip = row(layout, tech, device_kind, finger_width, length, rail,
                [Device("M1", TIED_PORTS[0], rail, TIED_PORTS[1], TIED_FINGERS)])
    geometry = strip.geometry

    # gate line above the strip and rail line below it, one gap each
    half_line = rule("Cnt_a") / 2 + rule("M1_c")
    pad = rule("Cnt_a") / 2 + rule("Cnt_d")
    gap = snap(max(rule("M1_b") + half_line, rule("Gat_d") + pad, rule("Cnt_e") + rule("Cnt_a") / 2))
    ax0, ay0, ax1, ay1 = geometry.active
    cx0, cy0, cx1, cy1 = promised.inner
    dx = snap((cx0 + cx1) / 2 - (ax0 + ax1) / 2)
    dy = snap((cy0 + cy1) / 2 - (ay0 + ay1) / 2)
    route.cell.insert(pya.DCellInstArray(geometry.cell.cell_index(), pya.DTrans(dx, dy)))
    s0, s1 = round(ay0 + dy, 4), round(ay1 + dy, 4)
    gate_y, rail_y = round(s1 + gap, 4), round(s0 - gap, 4)
    outline = (ax0 + dx, rail_y - pad, ax1 + dx, gate_y + pad)
    keep_clear(tech, kind, promised, outline)
    xs = [round(x + dx, 4) for x in strip.diffusion_x]
    for finger in strip.fingers:
        finger.x = round(finger.x + dx, 4)

    # gates of the device on one Metal1 line
    half_gate = length / 2
    used = [finger.x for finger in strip.fingers if finger.device != "dummy"]
    for x in used:
        route.rect("GatPoly", x - half_gate, s1, x + half_gate, gate_y)
        route.poly_contact(x, gate_y, vertical=False)
    reach = rule("Cnt_a") / 2 + rule("M1_c1")
    gate_line = route.rect("Metal1", used[0] - reach, gate_y - half_line, used[-1] + reach,
                           gate_y + half_line)

    # dummy gates and rail diffusions to the rail line, and the line to the ring
    for finger in strip.fingers:
        if finger.device == "dummy":
            route.rect("GatPoly", finger.x - half_gate, rail_y, finger.x + half_gate, s0)
            route.poly_contact(finger.x, rail_y, vertical=False)
    column = rule("Cnt_a") / 2 + rule("M1_c")
    for x, net in zip(xs, strip.diffusions):
        if net == rail:
            route.rect("Metal1", x - column, rail_y, x + column, s0)
    _, ring_y0, _, _ = promised.layers["Metal1"][2]
    route.rect("Metal1", xs[0] - column, ring_y0, xs[-1] + column, rail_y + half_line)

    # ports on the gate line and on the drain's own strip
    drain = next(x for x, net in zip(xs, strip.diffusions) if net == TIED_PORTS[1])
    route.label("Metal1", TIED_PORTS[0], Box(gate_line.x0, gate_line.y0, gate_line.x0 + PIN, gate_line.y1))
    route.label("Metal1", TIED_PORTS[1], Box(drain - column, s0, drain + column, s1))
    return strip, list(TIED_PORTS)


def device_clearance(tech):
    """Space from n+ devices and their wiring to the clear box of a p+ ring."""
    rule = tech.rule
    return max(rule("pSD_b"), rule("pSD_j"), rule("Act_b"), rule("M1_b"))


def strip_margin(tech, kind):
    """Space from the enclosed strip to the clear box.

    In the n-well ring the strip keeps the well enclosure of a pmos, as if
    the clear box were its own well.
    """
    return device_clearance(tech) if kind == "psub" else tech.rule("NW_c")


def keep_clear(tech, kind, promised, outline):
    """Refuse a clear box too small for the strip, its lines and its margin."""
    margin = strip_margin(tech, kind)
    x0, y0, x1, y1 = outline
    cx0, cy0, cx1, cy1 = promised.inner
    if x0 - cx0 < margin - 1e-9 or cx1 - x1 < margin - 1e-9 or y0 - cy0 < margin - 1e-9 \
            or cy1 - y1 < margin - 1e-9:
        need = max(x1 - x0, y1 - y0) + 2 * margin
        raise ParameterError(f"a {kind} ring cell needs a clear box of at least {need:.2f} um for its "
                             f"strip, and this one is {cx1 - cx0:.2f} x {cy1 - cy0:.2f} um")
