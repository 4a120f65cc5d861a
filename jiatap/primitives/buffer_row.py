# ============================================================================
# buffer_row.py : inverting current-starved delay stages on four strips
# ============================================================================
from dataclasses import dataclass, field

from ..pcell import ParameterError, check_mos, overrides
from ..route import Router
from ..tdc.sizing import row_strips
from ..tech import Tech
from .row import Device, gate_pitch, row


def sized(name):
    """A default taken from the line's strips in the block's sizing when first needed."""
    return field(default_factory=lambda: getattr(row_strips(), name))


@dataclass
class BufferRowParams:
    stages: int
    pmos_width: float = sized("pmos_width")             # finger width of the switch, isolation and tap pfets
    nmos_width: float = sized("nmos_width")             # finger width of the switch, isolation and tap nfets
    pstarving_width: float = sized("pstarving_width")   # finger width of the two starving pfet fingers
    nstarving_width: float = sized("nstarving_width")   # finger width of the two starving nfet fingers
    length: float = sized("length")
    kit: str = "ihp-sg13g2"

    def check(self, tech):
        """Every parameter is checked before anything is drawn."""
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or self.stages < 1:
            raise ParameterError(f"stage count {self.stages!r} must be a whole number of at least 1")
        check_mos(tech, self.pmos_width, self.length, 1, "pmos")
        check_mos(tech, self.nmos_width, self.length, 1)
        starving = starving_length(tech, self.length)
        check_mos(tech, self.pstarving_width, starving, 1, "pmos")
        check_mos(tech, self.nstarving_width, starving, 1)

        # The stage schematic takes its starving fingers and length from the
        # sizing, so a sizing that these strips cannot draw is refused here.
        sizing = row_strips()
        if sizing.starving_fingers != STARVING_FINGERS:
            raise ParameterError(f"the sizing gives {sizing.starving_fingers} starving fingers a stage, "
                                 f"the row draws {STARVING_FINGERS}")
        if abs(self.length - sizing.length) < 1e-9 and abs(starving - sizing.starving_length) > 1e-9:
            raise ParameterError(f"the sizing gives a starving length of {sizing.starving_length:g} um at "
                                 f"L = {sizing.length:g} um, the row draws {starving:g} um to fill one "
                                 f"stage pitch")


def params_from(name, text=""):
    """Parameters of a cell named buffer_row_N, with overrides such as 'nmos_width=0.4'."""
    prefix, _, count = name.rpartition("_")
    if prefix != "buffer_row" or not count.lstrip("-").isdigit():
        raise ParameterError(f"unknown cell '{name}' (expected buffer_row_N)")
    values = overrides(text, BufferRowParams, "buffer row", fixed=("stages",))
    return BufferRowParams(int(count), **values)


# Fingers of one stage on the 0.13 um strips, and on each starving strip.
UNIT_FINGERS = 5
STARVING_FINGERS = 2

# Lead stages ahead of the replica and two end stages keep the ideal input
# and the unloaded line end away from the timed stages. The edge takes
# several stages to settle to its own shape, slowest at ff, 125 C, where one
# lead stage left the first tap interval 1.7 % long on the schematic and
# three left 0.6 %. An odd count keeps a rising input the start of a
# conversion.
LEAD_STAGES = 3
END_STAGES = 2

# rail ends, tie insets, pin length and the half width of the gate band (um)
OVERHANG = 0.3
INSET = 0.1
PIN = 0.4
BAND = 0.105

# Metal1 width that brings a contacted strip of a narrow finger over the
# kit's minimum area (M1.d) and still clears its widened neighbours.
WIDE_STRIP = 0.32


def starving_length(tech, length):
    """The starving pair fills exactly one stage pitch, so its length follows from the row's."""
    pitch = UNIT_FINGERS * gate_pitch(tech, length)
    starving = pitch / STARVING_FINGERS - (gate_pitch(tech, length) - length)
    if abs(starving / tech.grid - round(starving / tech.grid)) > 1e-6:
        raise ParameterError(f"gate length {length} um gives a starving length {starving} um off grid")
    return round(starving, 4)


def units_of(stages):
    return LEAD_STAGES + stages + 1 + END_STAGES


def stage_nets(unit, stages):
    """Net names of one stage; unit 0 is the lead stage, then the replica with TAP0."""
    number = unit - LEAD_STAGES
    if number < 0:
        tap = f"TAPL{unit + 1}"
    elif number <= stages:
        tap = f"TAP{number}"
    else:
        tap = f"TAPE{number - stages}"
    return {
        "in": "IN" if unit == 0 else f"L{unit - 1}",
        "out": f"L{unit}",
        "x": f"X{unit}",
        "y": f"Y{unit}",
        "tap": tap,
    }


# ---------------------------------------------------------------- strips

def devices(params):
    """Devices of the four strips, bottom to top, each left to right."""
    nstarving, nmos, pmos, pstarving = [], [], [], []
    for unit in range(units_of(params.stages)):
        net = stage_nets(unit, params.stages)
        nstarving.append(Device(f"MNB_{unit}", "VBN", "VSS", net["x"], 2))
        nmos += [
            Device(f"MNL_{unit}", "VSS", "VSS", net["x"]),
            Device(f"MNS_{unit}", net["in"], net["x"], net["out"], 2),
            Device(f"MNI_{unit}", "VSS", net["x"], net["tap"]),
            Device(f"MN3_{unit}", net["out"], net["tap"], "VSS"),
        ]
        pmos += [
            Device(f"MPL_{unit}", "VDD", "VDD", net["y"]),
            Device(f"MPS_{unit}", net["in"], net["y"], net["out"], 2),
            Device(f"MPI_{unit}", "VDD", net["y"], net["tap"]),
            Device(f"MP3_{unit}", net["out"], net["tap"], "VDD"),
        ]
        pstarving.append(Device(f"MPB_{unit}", "VBP", "VDD", net["y"], 2))
    return nstarving, nmos, pmos, pstarving


def strips(layout, tech, params):
    units = units_of(params.stages)
    nstarving, nmos, pmos, pstarving = devices(params)
    starving = starving_length(tech, params.length)
    built = (
        row(layout, tech, "nmos", params.nstarving_width, starving, "VSS", nstarving),
        row(layout, tech, "nmos", params.nmos_width, params.length, "VSS", nmos),
        row(layout, tech, "pmos", params.pmos_width, params.length, "VDD", pmos),
        row(layout, tech, "pmos", params.pstarving_width, starving, "VDD", pstarving),
    )
    if any(len(strip.fingers) != UNIT_FINGERS * units + 2 for strip in built[1:3]):
        raise ParameterError("the 0.13 um strips lost their common stage pitch")
    if any(len(strip.fingers) != STARVING_FINGERS * units + 2 for strip in (built[0], built[3])):
        raise ParameterError("the starving strips lost their stage pitch")
    return built


# ---------------------------------------------------------------- layout

class Stack:
    """Heights of the strips, rails and bands from the kit's rules, bottom to top."""

    def __init__(self, tech, params, pmos_implant):
        rule, snap = tech.rule, tech.snap
        space = rule("M1_b")
        self.landing = rule("Cnt_a") / 2 + rule("M1_c1")
        self.poly_pad = rule("Cnt_a") / 2 + rule("Cnt_d")
        tie = rule("Cnt_a") + 2 * rule("Cnt_c")
        to_active = rule("Gat_d")

        # bias line, starving nfets, substrate tie, ground rail
        self.vbn = 0.0
        self.s0 = snap(self.vbn + self.landing + space)
        self.s1 = self.s0 + params.nstarving_width
        self.t0 = snap(max(self.s1 + rule("Gat_c") + to_active, self.s1 + rule("pSD_j") + rule("pSD_c1")))
        self.t1 = self.t0 + tie
        self.vss = snap(self.t1 + to_active + self.poly_pad)

        # switch strips and the gate band between them
        self.n0 = snap(max(self.vss + self.landing + space, self.vss + rule("Cnt_a") / 2 + rule("Cnt_e")))
        self.n1 = self.n0 + params.nmos_width
        self.band = snap(self.n1 + space + BAND + (rule("NW_d") + rule("NW_c") - 2 * (space + BAND)) / 2)
        self.p0 = snap(max(self.band + BAND + space, self.n1 + rule("NW_d") + rule("NW_c"),
                           self.n1 + pmos_implant + rule("pSD_d")))
        self.p1 = self.p0 + params.pmos_width

        # supply rail, n-well tie, starving pfets, bias line
        self.vdd = snap(self.p1 + space + self.landing)
        self.w0 = snap(max(self.vdd + self.poly_pad + to_active, self.p1 + pmos_implant + rule("pSD_d")))
        self.w1 = self.w0 + tie
        self.q0 = snap(max(self.w1 + rule("Gat_c") + to_active, self.w1 + pmos_implant + rule("pSD_d")))
        self.q1 = self.q0 + params.pstarving_width
        self.vbp = snap(self.q1 + space + self.landing)
        self.well = snap(max(self.q1 + rule("NW_c"), self.vbp + self.landing))
        self.top = self.well


def buffer_row(layout, params, tech=None, name=None):
    """N stages with the lead, replica and end stages; returns cell, ports and strips."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    import pya

    cell = layout.create_cell(name or f"buffer_row_{params.stages}")
    route = Router(layout, cell, tech)
    rule = tech.rule
    built = strips(layout, tech, params)
    nstarving, nmos, pmos, pstarving = built
    units = units_of(params.stages)
    pitch = UNIT_FINGERS * gate_pitch(tech, params.length)
    at = Stack(tech, params, pmos.geometry.implant[1] - pmos.geometry.active[3])
    half_strip = rule("Cnt_a") / 2
    half_gate = params.length / 2
    overlap = 2 * tech.grid

    # strips placed with stage 0's rail diffusion at x = 0
    for strip, y0 in zip(built, (at.s0, at.n0, at.p0, at.q0)):
        dx = -strip.diffusion_x[1]
        dy = y0 - strip.geometry.active[1]
        cell.insert(pya.DCellInstArray(strip.geometry.cell.cell_index(), pya.DTrans(dx, dy)))
        strip.diffusion_x = [round(x + dx, 4) for x in strip.diffusion_x]
        for finger in strip.fingers:
            finger.x = round(finger.x + dx, 4)

    left = min(strip.diffusion_x[0] for strip in built) - OVERHANG
    right = max(strip.diffusion_x[-1] for strip in built) + OVERHANG

    # rails, ties and well
    vss = route.rect("Metal1", left, at.t0 + rule("Cnt_c"), right, at.vss + at.landing)
    vdd = route.rect("Metal1", left, at.p1 + rule("M1_b"), right, at.w1 - rule("Cnt_c"))
    ties(route, tech, nstarving, at.t0, at.t1, implant=True)
    ties(route, tech, pstarving, at.w0, at.w1, implant=False)
    route.rect("NWell", left - 2 * INSET, at.p0 - rule("NW_c"), right + 2 * INSET, at.well)

    # diffusion straps to the rails
    for x, net in zip(nstarving.diffusion_x, nstarving.diffusions):
        if net == "VSS":
            route.rect("Metal1", x - half_strip, at.s0, x + half_strip, at.t0 + rule("Cnt_c") + overlap)
    for x, net in zip(nmos.diffusion_x, nmos.diffusions):
        if net == "VSS":
            route.rect("Metal1", x - half_strip, at.vss, x + half_strip, at.n1)
        else:
            route.rect("Metal1", x - WIDE_STRIP / 2, at.n0, x + WIDE_STRIP / 2, at.n1)
    for x, net in zip(pmos.diffusion_x, pmos.diffusions):
        if net == "VDD":
            route.rect("Metal1", x - half_strip, at.p0, x + half_strip, at.p1 + rule("M1_b") + overlap)
    for x, net in zip(pstarving.diffusion_x, pstarving.diffusions):
        if net == "VDD":
            route.rect("Metal1", x - half_strip, at.w1 - rule("Cnt_c") - overlap, x + half_strip, at.q1)

    # gates on the rails
    tie_gates(route, tech, nmos, nstarving, at.vss, at.n0, at.s1, rail="VSS")
    tie_gates(route, tech, pmos, pstarving, at.vdd, at.p1, at.q0, rail="VDD")

    # bias lines
    vbn = bias_line(route, tech, nstarving, "VBN", at.vbn, at.s0)
    vbp = bias_line(route, tech, pstarving, "VBP", at.vbp, at.q1)

    # stages
    y_n = (at.n0 + at.n1) / 2
    y_p = (at.p0 + at.p1) / 2
    # starved nodes land near the switch side of the starving strips, which
    # keeps their Metal2 short and their charge sharing small
    near = rule("V1_a") / 2 + rule("V1_c1") + INSET
    y_s = at.s1 - near
    y_q = at.q0 + near
    gate = gate_pitch(tech, params.length)
    taps = {}
    for unit in range(units):
        origin = unit * pitch
        c1, c2, c3, c4, c5 = (origin + (number + 0.5) * gate for number in range(5))
        n1, n2, n3, n4 = (origin + number * gate for number in range(1, 5))
        middle = origin + pitch / 2

        # gates shared by the switch strips, the switch pair joined by poly
        for x in (c2, c3, c5):
            route.rect("GatPoly", x - half_gate, at.n1, x + half_gate, at.p0)
        route.rect("GatPoly", c2 - half_gate, at.band - rule("Gat_a") / 2, c3 + half_gate, at.band + rule("Gat_a") / 2)

        # stage output: both drains by Metal2, landed on the band beside the switch pair
        route.via1(n2, y_n)
        route.via1(n2, y_p)
        route.vwire("Metal2", n2, y_n, y_p, rule("Mn_a"))
        route.rect("Metal2", n2 - rule("Mn_a") / 2, at.band - rule("Mn_a") / 2, c3, at.band + rule("Mn_a") / 2)
        pad = route.via1(c3, at.band, vertical=False)
        route.poly_contact(c5, at.band, vertical=False)
        far = c2 + pitch if unit < units - 1 else c5
        route.rect("Metal1", pad.x0, at.band - BAND, far + at.landing, at.band + BAND)
        if unit < units - 1:
            route.poly_contact(c2 + pitch, at.band, vertical=False)

        # starved nodes to the starving pairs
        for y_switch, y_starving in ((y_n, y_s), (y_p, y_q)):
            for x in (n1, n3):
                route.via1(x, y_switch)
                route.vwire("Metal2", x, y_starving, y_switch, rule("Mn_a"))
            route.rect("Metal2", n1 - rule("Mn_a") / 2, y_starving - rule("Mn_a") / 2,
                       n3 + rule("Mn_a") / 2, y_starving + rule("Mn_a") / 2)
            route.via1(middle, y_starving, vertical=False)

        # tap strap, one shape for every stage
        route.via1(n4, y_n)
        route.via1(n4, y_p)
        taps[stage_nets(unit, params.stages)["tap"]] = route.vwire("Metal2", n4, y_n, at.top, rule("Mn_a"))

    # input of the replica stage
    first = pmos.fingers[0].x + 2 * gate
    stub = route.rect("Metal1", left + INSET, at.band - BAND, first + at.landing, at.band + BAND)
    route.poly_contact(first, at.band, vertical=False)

    # ports
    route.label("Metal1", "IN", route.rect("Metal1", stub.x0, stub.y0, stub.x0 + PIN, stub.y1))
    route.label("Metal1", "VBP", route.rect("Metal1", vbp.x0, vbp.y0, vbp.x0 + PIN, vbp.y1))
    route.label("Metal1", "VBN", route.rect("Metal1", vbn.x0, vbn.y0, vbn.x0 + PIN, vbn.y1))
    route.label("Metal1", "VDD", route.rect("Metal1", vdd.x0, vdd.y0, vdd.x0 + PIN, vdd.y1))
    route.label("Metal1", "VSS", route.rect("Metal1", vss.x0, vss.y0, vss.x0 + PIN, vss.y1))
    for number in range(params.stages + 1):
        box = taps[f"TAP{number}"]
        route.label("Metal2", f"TAP{number}", route.rect("Metal2", box.x0, box.y1 - PIN, box.x1, box.y1))

    ports = ["IN", "VBP", "VBN", "VDD", "VSS"] + [f"TAP{number}" for number in range(params.stages + 1)]
    return cell, ports, built


# ---------------------------------------------------------------- helpers

def ties(route, tech, starving, y0, y1, implant):
    """Substrate or well tie between the dummy gates of a starving strip."""
    rule = tech.rule
    dummies = [finger for finger in starving.fingers if finger.device == "dummy"]
    reach = starving.length / 2 + rule("Gat_d") + INSET
    x0, x1 = dummies[0].x + reach, dummies[-1].x - reach
    route.rect("Activ", x0, y0, x1, y1)
    if implant:
        route.rect("pSD", x0 - rule("pSD_c1"), y0 - rule("pSD_c1"), x1 + rule("pSD_c1"), y1 + rule("pSD_c1"))
    route.contact_row(x0 + rule("Cnt_c"), x1 - rule("Cnt_c"), (y0 + y1) / 2)


def tie_gates(route, tech, switch, starving, y_contact, y_switch, y_starving, rail):
    """Isolation and dummy gates to the rail through one row of poly contacts."""
    rule = tech.rule
    pad = rule("Cnt_a") / 2 + rule("Cnt_d")
    half = switch.length / 2
    tied = [finger.x for finger in switch.fingers if finger.gate == rail]
    for x in tied:
        route.rect("GatPoly", x - half, min(y_contact, y_switch), x + half, max(y_contact, y_switch))
        route.poly_contact(x, y_contact)
    long_half = starving.length / 2
    reach = y_contact + (pad - rule("Gat_a") if y_starving < y_contact else rule("Gat_a") - pad)
    for finger in starving.fingers:
        if finger.device != "dummy":
            continue
        route.rect("GatPoly", finger.x - long_half, min(y_starving, reach), finger.x + long_half,
                   max(y_starving, reach))
        near = [x for x in tied if abs(x - finger.x) < long_half + 2 * pad + rule("Gat_b")]
        if near:
            # too close for a contact of its own, so it shares the switch strip's
            x0 = min(min(near) - pad, finger.x - long_half)
            x1 = max(max(near) + pad, finger.x + long_half)
            route.rect("GatPoly", x0, y_contact - pad, x1, y_contact + pad)
        else:
            route.poly_contact(finger.x, y_contact)


def bias_line(route, tech, starving, net, y_line, y_edge):
    """Metal1 line under or over a starving strip with a contact on every gate."""
    landing = tech.rule("Cnt_a") / 2 + tech.rule("M1_c1")
    fingers = [finger for finger in starving.fingers if finger.gate == net]
    half = starving.length / 2
    for finger in fingers:
        route.rect("GatPoly", finger.x - half, min(y_line, y_edge), finger.x + half, max(y_line, y_edge))
        route.poly_contact(finger.x, y_line)
    return route.rect("Metal1", fingers[0].x - landing - PIN, y_line - landing,
                      fingers[-1].x + landing, y_line + landing)
