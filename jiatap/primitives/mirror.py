# ============================================================================
# mirror.py : common-centroid current mirror on shared-diffusion strips
# ============================================================================
from dataclasses import dataclass
from fractions import Fraction

from ..pcell import MOS_KINDS, ParameterError, check_mos, overrides
from ..route import Router
from ..tdc.sizing import trim_mirror
from ..tech import Tech
from .rings import device_clearance
from .row import Device, row

# finger width and gate length of the unit transistor by kind (um)
UNITS = {
    "nmos": (1.0, 2.0),
    "pmos": (2.0, 1.0),
}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
RING_KINDS = {"nmos": "psub", "pmos": "nwell"}

# cells of the library
CELLS = {
    "mirror_1x1":  {"kind": "nmos", "reference": 1, "outputs": (1,)},
    "mirror_1x4":  {"kind": "nmos", "reference": 1, "outputs": (4,)},
    "mirror_trim": {"kind": "pmos", "names": ("BASE", "OUT1", "OUT2", "OUT4"), "rows": 2},
}

# the trim mirror's unit counts come from the block's sizing
SIZED = ("mirror_trim",)

# every unit of weight is drawn as two units, one on each side of the centre
UNITS_PER_WEIGHT = 2

# ratios above this go on two rows, unless the rows are given
ONE_ROW_RATIO = 2

# label length (um)
PIN = 0.4


@dataclass
class MirrorParams:
    kind: str = "nmos"
    reference: int = 1               # weight of the diode device on IN
    outputs: tuple = (1,)            # weight of every output device
    names: tuple = ()                # port of every output; empty names them by weight
    rows: int = 0                    # 0 picks by the largest ratio
    finger_width: float = 0.0        # 0 takes the kind's unit
    length: float = 0.0
    fingers: int = 2                 # fingers of one unit transistor
    ring: bool = True
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        if self.kind in UNITS:
            width, length = UNITS[self.kind]
            self.finger_width = self.finger_width or width
            self.length = self.length or length
        self.outputs = tuple(self.outputs)
        self.names = tuple(self.names)
        whole = all(isinstance(weight, int) for weight in self.weights)
        if self.rows == 0 and self.outputs and whole:
            self.rows = 1 if max(self.outputs) <= ONE_ROW_RATIO * self.reference else 2

    @property
    def rail(self):
        return RAILS[self.kind]

    @property
    def weights(self):
        return (self.reference,) + self.outputs

    def check(self, tech):
        """Every parameter is checked before anything is drawn."""
        if self.kind not in MOS_KINDS:
            raise ParameterError(f"mirror kind '{self.kind}' must be nmos or pmos")
        if not self.outputs:
            raise ParameterError("a mirror needs at least one output")
        for weight in self.weights:
            if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
                raise ParameterError(f"unit weight {weight!r} must be a whole number of at least 1")
        if self.names:
            if len(self.names) != len(self.outputs):
                raise ParameterError(f"{len(self.names)} port names {self.names} for "
                                     f"{len(self.outputs)} outputs")
            taken = ["IN", self.rail] + list(self.names)
            if len(set(taken)) != len(taken) or not all(str(name).isidentifier() for name in self.names):
                raise ParameterError(f"port names {self.names} must be distinct identifiers other than "
                                     f"IN and {self.rail}")
        elif len(set(self.outputs)) != len(self.outputs):
            raise ParameterError(f"output weights {self.outputs} must differ, since they name the ports")
        if self.rows not in (1, 2):
            raise ParameterError(f"row count {self.rows!r} must be 1 or 2")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 \
                or self.fingers % 2:
            raise ParameterError(f"unit finger count {self.fingers!r} must be even, so the sources are outside")
        check_mos(tech, self.finger_width, self.length, self.fingers, self.kind)
        needed = bus_span(tech, len(self.weights))
        if self.finger_width < needed - 1e-9:
            raise ParameterError(f"finger width {self.finger_width} um cannot hold {len(self.weights)} "
                                 f"drain buses over the strip (needs {needed:.3f} um)")


def params_from(name, text=""):
    """Parameters of mirror_1x1, mirror_1x4, mirror_1xN or mirror_trim, with overrides."""
    if name in CELLS:
        values = dict(CELLS[name])
        if name in SIZED:
            reference, base, bits = trim_mirror()
            values.update(reference=reference, outputs=(base,) + tuple(bits))
    else:
        prefix, _, ratio = name.partition("_1x")
        if prefix != "mirror" or not ratio.isdigit() or int(ratio) < 1:
            raise ParameterError(f"unknown cell '{name}' (expected mirror_1xN or mirror_trim)")
        values = {"kind": "nmos", "reference": 1, "outputs": (int(ratio),)}

    # new output weights name their ports by weight again
    changed = overrides(text, MirrorParams, "mirror", fixed=("names",))
    if "outputs" in changed:
        values.pop("names", None)
    values.update(changed)
    return MirrorParams(**values)


# ---------------------------------------------------------------- pattern

def port_names(params):
    """IN for the diode, then the given names, else OUT for a lone output and OUTn by weight."""
    if params.names:
        return ["IN"] + list(params.names)
    if len(params.outputs) == 1:
        return ["IN", "OUT"]
    return ["IN"] + [f"OUT{weight}" for weight in params.outputs]


def spread(weights):
    """One half of the pattern: each device in proportion to its weight, spread evenly."""
    total = sum(weights)
    placed = [0] * len(weights)
    order = []
    for position in range(1, total + 1):
        lags = [Fraction(weight * position, total) - count for weight, count in zip(weights, placed)]
        pick = max(range(len(weights)), key=lambda index: (lags[index], -index))
        placed[pick] += 1
        order.append(pick)
    return order


def pattern(params):
    """Device index of every unit, row by row, left to right.

    One row is the half and its mirror image (ABBA), two rows are the half and
    its reverse, so every device has two units for each unit of weight and
    all devices share the array's centre.
    """
    half = spread(params.weights)
    if params.rows == 1:
        return [half + half[::-1]]
    return [half, half[::-1]]


def weight_device(kind, weights, fingers=MirrorParams.fingers):
    """Width, length and fingers of one device equal to so many units of weight."""
    finger_width, length = UNITS[kind]
    count = weights * UNITS_PER_WEIGHT * fingers
    return round(count * finger_width, 4), length, count


def devices(params, order):
    """Devices of one strip: a dummy unit, the units and a dummy unit."""
    rail = params.rail
    names = port_names(params)
    dummy = Device("dummy", rail, rail, rail, params.fingers)
    listed = [dummy]
    for number, index in enumerate(order):
        listed.append(Device(f"{names[index]}_{number}", "IN", rail, names[index], params.fingers))
    listed.append(dummy)
    return listed


# ---------------------------------------------------------------- geometry

def bus_pitch(tech):
    return round(max(tech.rule("Mn_a") + tech.rule("Mn_b"), tech.rule("Vn_a") + tech.rule("Vn_b")), 4)


def join_pitch(tech):
    """Metal2 joins beside the gate line's via1, whose Metal2 pad lies across the join."""
    pad = tech.rule("V1_a") / 2 + tech.rule("Vn_c1")
    return tech.snap(tech.rule("Mn_a") / 2 + tech.rule("Mn_b") + pad)


def bus_inset(tech):
    """Centre of the outermost via2 from the end of a drain's Metal2."""
    return round(tech.rule("Vn_a") / 2 + tech.rule("Vn_c1"), 4)


def bus_span(tech, count):
    return round(2 * bus_inset(tech) + (count - 1) * bus_pitch(tech), 4)


class Stack:
    """Heights from the bottom tie up, from the kit's rules; the top row is the bottom one mirrored."""

    def __init__(self, tech, params):
        rule, snap = tech.rule, tech.snap
        self.landing = rule("Cnt_a") / 2 + rule("M1_c1")
        pad = rule("Cnt_a") / 2 + rule("Cnt_d")
        self.tie = rule("Cnt_a") + 2 * rule("Cnt_c")
        self.clear = snap(rule("M1_b") + self.landing)
        self.tie_gap = snap(max(rule("Gat_d") + pad, rule("Cnt_e") + rule("Cnt_a") / 2))

        # tie, dummy gate contacts in the rail, strip, gate line
        self.ties = [(0.0, self.tie)]
        self.contacts = [snap(self.tie + self.tie_gap)]
        s0 = snap(self.contacts[0] + self.clear)
        self.strips = [(s0, round(s0 + params.finger_width, 4))]
        self.gate = snap(self.strips[0][1] + self.clear)
        self.rails = [(0.0, round(self.contacts[0] + self.landing, 4))]
        if params.rows == 2:
            flip = lambda y: round(2 * self.gate - y, 4)
            self.ties.append((flip(self.tie), flip(0.0)))
            self.contacts.append(flip(self.contacts[0]))
            self.strips.append((flip(self.strips[0][1]), flip(self.strips[0][0])))
            self.rails.append((flip(self.rails[0][1]), flip(0.0)))
            self.top = flip(0.0)
        else:
            self.top = round(self.gate + self.landing, 4)

    def buses(self, tech, count, row):
        """Bus centres over one strip, spread over the drain's Metal2, mirrored on the top row."""
        y0, y1 = self.strips[row]
        inset = bus_inset(tech)
        if count == 1:
            centres = [(y0 + y1) / 2]
        else:
            step = (y1 - y0 - 2 * inset) / (count - 1)
            centres = [y0 + inset + number * step for number in range(count)]
        centres = [round(round(y / tech.grid) * tech.grid, 4) for y in centres]
        return centres if row == 0 else centres[::-1]


# ---------------------------------------------------------------- layout

def draw(layout, params, tech=None, name=None):
    """The mirror cell; returns cell, ports and its strips and ring promises."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    import pya

    cell = layout.create_cell(name or "mirror")
    route = Router(layout, cell, tech)
    rule = tech.rule
    rail = params.rail
    names = port_names(params)
    at = Stack(tech, params)
    orders = pattern(params)

    # strips, one PCell each, active from x = 0
    built = []
    for order, (y0, _) in zip(orders, at.strips):
        strip = row(layout, tech, params.kind, params.finger_width, params.length, rail,
                    devices(params, order))
        dy = y0 - strip.geometry.active[1]
        cell.insert(pya.DCellInstArray(strip.geometry.cell.cell_index(), pya.DTrans(0, dy)))
        built.append(strip)
    x0, _, x1, _ = built[0].geometry.active

    # the two pmos strips' implants would leave a sliver between them
    if params.kind == "pmos" and params.rows == 2:
        margin = rule("pSD_c")
        route.rect("pSD", x0 - margin, at.strips[0][1], x1 + margin, at.strips[1][0])

    # ties under the rails, and the well
    for (y0, y1), (r0, r1) in zip(at.ties, at.rails):
        route.rect("Activ", x0, y0, x1, y1)
        if params.kind == "nmos":
            margin = rule("pSD_c1")
            route.rect("pSD", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        route.contact_row(x0 + rule("Cnt_c"), x1 - rule("Cnt_c"), (y0 + y1) / 2)
        route.rect("Metal1", x0, r0, x1, r1)
    if params.kind == "pmos":
        bottom = at.ties[0][0] - rule("NW_e")
        top = at.ties[-1][1] + rule("NW_e") if params.rows == 2 else at.strips[0][1] + rule("NW_c")
        route.rect("NWell", x0 - rule("NW_c"), bottom, x1 + rule("NW_c"), top)

    # sources and dummy gates to the rails
    half_strip = rule("Cnt_a") / 2
    half_gate = params.length / 2
    for strip, (s0, s1), contact in zip(built, at.strips, at.contacts):
        for x, net in zip(strip.diffusion_x, strip.diffusions):
            if net == rail:
                route.rect("Metal1", x - half_strip, contact, x + half_strip, s1 if contact < s0 else s0)
        edge = s0 if contact < s0 else s1
        for finger in strip.fingers:
            if finger.gate == rail:
                route.rect("GatPoly", finger.x - half_gate, contact, finger.x + half_gate, edge)
                route.poly_contact(finger.x, contact)

    # gates of the units on one line between the strips
    columns = [finger.x for finger in built[0].fingers if finger.gate == "IN"]
    inner = (at.strips[0][1], at.strips[1][0]) if params.rows == 2 else (at.strips[0][1], at.gate)
    for x in columns:
        route.rect("GatPoly", x - half_gate, inner[0], x + half_gate, inner[1])
        route.poly_contact(x, at.gate, vertical=False)

    # drains: Metal2 over every drain, one via2 to its own bus
    inset = bus_inset(tech)
    via1_pitch = rule("V1_a") + rule("V1_b")
    wide = rule("V1_a") + 2 * rule("V1_c")
    centres = [dict(zip(names, at.buses(tech, len(names), number))) for number in range(params.rows)]
    drains = [x for x, net in zip(built[0].diffusion_x, built[0].diffusions) if net != rail]
    for strip, (s0, s1), buses in zip(built, at.strips, centres):
        for x, net in zip(strip.diffusion_x, strip.diffusions):
            if net == rail:
                continue
            route.rect("Metal1", x - wide / 2, s0, x + wide / 2, s1)
            route.rect("Metal2", x - rule("Mn_a") / 2, s0, x + rule("Mn_a") / 2, s1)
            count = int((s1 - s0 - 2 * inset) / via1_pitch + 1e-9) + 1
            first = (s0 + s1) / 2 - (count - 1) * via1_pitch / 2
            for number in range(count):
                route.via1(x, first + number * via1_pitch)
            via2(route, tech, x, buses[net])

    # buses joined over the left dummy unit; IN also to the gate line
    start = built[0].diffusion_x[params.fingers + 1]
    spacing = join_pitch(tech)
    joins = {net: start - (number + 1) * spacing for number, net in enumerate(names)}
    ports = {}
    joined = names if params.rows == 2 else ["IN"]
    for buses in centres:
        for net, y in buses.items():
            bus = route.rect("Metal3", joins[net] - inset, y - rule("Mn_a") / 2, drains[-1] + inset,
                             y + rule("Mn_a") / 2)
            ports.setdefault(net, bus)
            if net in joined:
                via2(route, tech, joins[net], y)
    for net in joined:
        ends = [buses[net] for buses in centres]
        if net == "IN":
            ends.append(at.gate)
            route.via1(joins[net], at.gate, vertical=False)
        route.vwire("Metal2", joins[net], min(ends) - inset, max(ends) + inset, rule("Mn_a"))
    left = joins[names[-1]] - inset
    route.rect("Metal1", left - rule("V1_c1"), at.gate - at.landing, columns[-1], at.gate + at.landing)

    # rails of the two rows joined at both ends
    if params.rows == 2:
        middles = [(r0 + r1) / 2 for r0, r1 in at.rails]
        outer = joins[names[-1]] - spacing
        for x in (outer, x0 + x1 - outer):
            for y in middles:
                route.via1(x, y)
            route.vwire("Metal2", x, middles[0] - inset, middles[1] + inset, rule("Mn_a"))

    # ports
    for net in names:
        bus = ports[net]
        route.label("Metal3", net, route.rect("Metal3", bus.x0, bus.y0, bus.x0 + PIN, bus.y1))
    r0, r1 = at.rails[0]
    route.label("Metal1", rail, route.rect("Metal1", x0, r0, x0 + PIN, r1))

    rings = [guard(route, tech, params, cell, at.rails, (x0, x1))] if params.ring else []
    return cell, names + [rail], {"strips": built, "rings": rings}


def guard(route, tech, params, cell, rails, span):
    """Ring around the whole mirror, joined to every rail at both ends."""
    from .rings import fit, ring

    kind = RING_KINDS[params.kind]
    box = cell.dbbox()
    margin = ring_margin(tech, params.kind)
    inner = (box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)

    # the mirror's well grows to the ring's, which leaves no gap under the NW.b spacing
    if kind == "nwell":
        route.rect("NWell", *fit(tech, kind, inner))
    promised = ring(route, tech, kind, inner, params.rail, cell.name)

    ring_x0, _, ring_x1, _ = promised.layers["Metal1"][2]
    for r0, r1 in rails:
        route.rect("Metal1", ring_x0, r0, span[0], r1)
        route.rect("Metal1", span[1], r0, ring_x1, r1)
    return promised


def ring_margin(tech, kind):
    """Space from the mirror's outline to the ring's clear box.

    A psub ring keeps its implant and diffusion apart from the ties and the
    n+ strips. An nwell ring starts at the mirror's own well, which it joins.
    """
    if kind == "pmos":
        return 0.0
    return device_clearance(tech)


def via2(route, tech, x, y):
    """Via2 on a vertical Metal2 and a horizontal Metal3."""
    rule = tech.rule
    x, y = route.on_grid(x), route.on_grid(y)
    size = rule("Vn_a")
    side, end = size / 2 + rule("Vn_c"), size / 2 + rule("Vn_c1")
    route.rect("Via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    route.rect("Metal2", x - side, y - end, x + side, y + end)
    return route.rect("Metal3", x - end, y - side, x + end, y + side)
