# ============================================================================
# diffpair.py : interdigitated differential pair on one strip
# ============================================================================
from dataclasses import dataclass

from ..pcell import MOS_KINDS, ParameterError, check_mos, overrides
from ..route import Router
from ..tech import Tech
from .mirror import PIN, bus_inset, bus_span, guard, via2
from .row import Device, row

RAILS = {"nmos": "VSS", "pmos": "VDD"}

# gate and drain of each side, and the shared source
SIDES = {"A": ("INP", "DA"), "B": ("INN", "DB")}
SOURCE = "S"

# Metal3 buses over the strip, bottom to top
BUSES = ("DB", SOURCE, "DA")

# fingers of one unit: source, gate, drain, gate, source
UNIT = 2


@dataclass
class PairParams:
    fingers: int                     # fingers of each side
    kind: str = "nmos"
    finger_width: float = 2.0
    length: float = 0.5
    ring: bool = True
    kit: str = "ihp-sg13g2"

    @property
    def rail(self):
        return RAILS[self.kind]

    @property
    def units(self):
        return self.fingers // UNIT

    def check(self, tech):
        """Every parameter is checked before anything is drawn."""
        if self.kind not in MOS_KINDS:
            raise ParameterError(f"pair kind '{self.kind}' must be nmos or pmos")
        count = self.fingers
        if isinstance(count, bool) or not isinstance(count, int) or count < UNIT:
            raise ParameterError(f"finger count {count!r} must be a whole number of at least {UNIT}")
        if count != UNIT and count % (2 * UNIT):
            raise ParameterError(f"finger count {count} must be {UNIT} or a multiple of {2 * UNIT}, "
                                 "so that both sides share one centroid")
        check_mos(tech, self.finger_width, self.length, 1, self.kind)
        needed = bus_span(tech, len(BUSES))
        if self.finger_width < needed - 1e-9:
            raise ParameterError(f"finger width {self.finger_width} um cannot hold the "
                                 f"{len(BUSES)} buses over the strip (needs {needed:.3f} um)")


def params_from(name, text=""):
    """Parameters of a cell named diffpair_N (N fingers a side), with overrides."""
    prefix, _, count = name.rpartition("_")
    if prefix != "diffpair" or not count.isdigit():
        raise ParameterError(f"unknown cell '{name}' (expected diffpair_N)")
    values = overrides(text, PairParams, "pair", fixed=("fingers",))
    return PairParams(int(count), **values)


# ---------------------------------------------------------------- pattern

def pattern(params):
    """Side of every unit, left to right: ABBA repeated, or AB for a lone unit a side."""
    if params.units == 1:
        return ["A", "B"]
    return ["A", "B", "B", "A"] * (params.units // 2)


def devices(params):
    """Units of the strip; every unit has its drain in the middle and the source outside."""
    listed = []
    counts = dict.fromkeys(SIDES, 0)
    for side in pattern(params):
        gate, drain = SIDES[side]
        counts[side] += 1
        listed.append(Device(f"M{side}_{counts[side]}", gate, SOURCE, drain, UNIT))
    return listed


def port_names(params):
    return ["INP", "INN", "DA", "DB", SOURCE, params.rail]


# ---------------------------------------------------------------- geometry

class Stack:
    """Heights from the bottom tie up; the upper half mirrors the lower about the strip's centre."""

    def __init__(self, tech, params):
        rule, snap = tech.rule, tech.snap
        half_line = rule("Cnt_a") / 2 + rule("M1_c")
        pad = rule("Cnt_a") / 2 + rule("Cnt_d")
        self.tie = rule("Cnt_a") + 2 * rule("Cnt_c")

        # gate line off the rail and the tie, strip off the gate line, by the same gap
        gap = snap(max(rule("M1_b") + half_line, rule("Gat_d") + pad, rule("Cnt_e") + rule("Cnt_a") / 2))
        self.lines = [round(self.tie + gap, 4)]
        s0 = round(self.lines[0] + gap, 4)
        self.strip = (s0, round(s0 + params.finger_width, 4))
        flip = lambda y: round(self.strip[0] + self.strip[1] - y, 4)
        self.lines.append(flip(self.lines[0]))
        self.top = flip(0.0)
        self.rails = [(0.0, self.tie), (flip(self.tie), self.top)]
        self.half_line = half_line

    def buses(self, tech):
        """Bus centres spread over the finger width, inset by a via2's enclosure."""
        y0, y1 = self.strip
        inset = bus_inset(tech)
        step = (y1 - y0 - 2 * inset) / (len(BUSES) - 1)
        return {net: round(round((y0 + inset + number * step) / tech.grid) * tech.grid, 4)
                for number, net in enumerate(BUSES)}


# ---------------------------------------------------------------- layout

def draw(layout, params, tech=None, name=None):
    """The pair cell; returns cell, ports and its strip and ring promise."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    import pya

    cell = layout.create_cell(name or f"diffpair_{params.fingers}")
    route = Router(layout, cell, tech)
    rule = tech.rule
    rail = params.rail
    at = Stack(tech, params)
    s0, s1 = at.strip

    # the strip, active from x = 0
    strip = row(layout, tech, params.kind, params.finger_width, params.length, rail, devices(params))
    dy = s0 - strip.geometry.active[1]
    cell.insert(pya.DCellInstArray(strip.geometry.cell.cell_index(), pya.DTrans(0, dy)))
    x0, _, x1, _ = strip.geometry.active

    # ties under both rails, and the well
    for (r0, r1) in at.rails:
        route.rect("Activ", x0, r0, x1, r1)
        if params.kind == "nmos":
            margin = rule("pSD_c1")
            route.rect("pSD", x0 - margin, r0 - margin, x1 + margin, r1 + margin)
        route.contact_row(x0 + rule("Cnt_c"), x1 - rule("Cnt_c"), (r0 + r1) / 2)
        route.rect("Metal1", x0, r0, x1, r1)
    if params.kind == "pmos":
        route.rect("NWell", x0 - rule("NW_c"), -rule("NW_e"), x1 + rule("NW_c"), at.top + rule("NW_e"))

    # gate lines: INN below the strip, INP above, both over the same span
    half_gate = params.length / 2
    lines = {"INN": at.lines[0], "INP": at.lines[1]}
    used = [finger.x for finger in strip.fingers if finger.device != "dummy"]
    reach = rule("Cnt_a") / 2 + rule("M1_c1")
    ports = {}
    for net, y in lines.items():
        edge = s0 if y < s0 else s1
        for finger in strip.fingers:
            if finger.gate == net:
                route.rect("GatPoly", finger.x - half_gate, y, finger.x + half_gate, edge)
                route.poly_contact(finger.x, y, vertical=False)
        ports[net] = route.rect("Metal1", used[0] - reach, y - at.half_line, used[-1] + reach,
                                y + at.half_line)

    # dummy gates through both lines to the rail columns at the strip ends
    ends = (strip.diffusion_x[0], strip.diffusion_x[-1])
    column = rule("Cnt_a") / 2 + rule("M1_c")
    for finger, end in zip((strip.fingers[0], strip.fingers[-1]), ends):
        route.rect("GatPoly", finger.x - half_gate, at.lines[0], finger.x + half_gate, at.lines[1])
        for y in at.lines:
            route.poly_contact(finger.x, y, vertical=False)
            route.rect("Metal1", end, y - at.half_line, finger.x, y + at.half_line)
        route.rect("Metal1", end - column, 0.0, end + column, at.top)

    # sources and drains: Metal2 over every diffusion, one via2 to its own bus
    buses = at.buses(tech)
    inset = bus_inset(tech)
    via1_pitch = rule("V1_a") + rule("V1_b")
    wide = rule("V1_a") + 2 * rule("V1_c")
    inner = [(x, net) for x, net in zip(strip.diffusion_x, strip.diffusions) if net != rail]
    count = int((s1 - s0 - 2 * inset) / via1_pitch + 1e-9) + 1
    first = (s0 + s1) / 2 - (count - 1) * via1_pitch / 2
    for x, net in inner:
        route.rect("Metal1", x - wide / 2, s0, x + wide / 2, s1)
        route.rect("Metal2", x - rule("Mn_a") / 2, s0, x + rule("Mn_a") / 2, s1)
        for number in range(count):
            route.via1(x, first + number * via1_pitch)
        via2(route, tech, x, buses[net])
    for net, y in buses.items():
        ports[net] = route.rect("Metal3", inner[0][0] - inset, y - rule("Mn_a") / 2, inner[-1][0] + inset,
                                y + rule("Mn_a") / 2)

    # ports at the left end of each line and bus
    names = port_names(params)
    for net in names[:-1]:
        bus = ports[net]
        metal = "Metal1" if net in lines else "Metal3"
        route.label(metal, net, route.rect(metal, bus.x0, bus.y0, bus.x0 + PIN, bus.y1))
    r0, r1 = at.rails[0]
    route.label("Metal1", rail, route.rect("Metal1", x0, r0, x0 + PIN, r1))

    rings = [guard(route, tech, params, cell, at.rails, (x0, x1))] if params.ring else []
    return cell, names, {"strip": strip, "rings": rings}
