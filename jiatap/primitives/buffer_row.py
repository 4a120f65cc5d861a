# ============================================================================
# buffer_row.py : current-starved delay stages on three shared strips
# ============================================================================
from dataclasses import dataclass, fields

from ..pcell import ParameterError, check_mos
from ..route import Router
from ..tech import Tech
from .row import Device, gate_pitch, row


@dataclass
class BufferRowParams:
    stages: int
    pmos_width: float = 0.6        # finger width of every pmos
    nmos_width: float = 0.6        # finger width of the switch, restoring and tap nfets
    starving_width: float = 2.0    # finger width of the two starving fingers
    length: float = 0.13
    kit: str = "ihp-sg13g2"

    def check(self, tech):
        """Every parameter is checked before anything is drawn."""
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or self.stages < 1:
            raise ParameterError(f"stage count {self.stages!r} must be a whole number of at least 1")
        check_mos(tech, self.pmos_width, self.length, 1, "pmos")
        check_mos(tech, self.nmos_width, self.length, 1)
        check_mos(tech, self.starving_width, starving_length(tech, self.length), 1)


def params_from(name, text=""):
    """Parameters of a cell named buffer_row_N, with overrides such as 'nmos_width=0.8'."""
    prefix, _, count = name.rpartition("_")
    if prefix != "buffer_row" or not count.lstrip("-").isdigit():
        raise ParameterError(f"unknown cell '{name}' (expected buffer_row_N)")
    kinds = {field.name: field.type for field in fields(BufferRowParams)}
    values = {}
    for item in filter(None, text.split(",")):
        key, _, value = item.partition("=")
        if key not in kinds or key == "stages":
            raise ParameterError(f"unknown buffer row parameter '{key}'")
        try:
            values[key] = value if kinds[key] in (str, "str") else float(value)
        except ValueError:
            raise ParameterError(f"buffer row parameter {key} = '{value}' is not a number") from None
    return BufferRowParams(int(count), **values)


# Fingers of one stage on the 0.13 um strips, and of the starving strip.
UNIT_FINGERS = 5
STARVING_FINGERS = 2

# rail ends, tie insets, band half width and pin length (um)
OVERHANG = 0.3
INSET = 0.1
BAND = 0.1
PIN = 0.4


def starving_length(tech, length):
    """The starving pair fills exactly one stage pitch, so its length follows from the row's."""
    pitch = UNIT_FINGERS * gate_pitch(tech, length)
    starving = pitch / STARVING_FINGERS - (gate_pitch(tech, length) - length)
    if abs(starving / tech.grid - round(starving / tech.grid)) > 1e-6:
        raise ParameterError(f"gate length {length} um gives a starving length {starving} um off grid")
    return round(starving, 4)


def stage_nets(unit, stages):
    """Net names of one stage; stage 0 is the input replica and stage N+1 the end load."""
    def tap(number):
        if number == 0:
            return "TAP0"
        return f"TAP{number}" if number <= stages else "TAPE"

    return {
        "in": "IN" if unit == 0 else f"L{unit - 1}",
        "out": f"L{unit}",
        "outn": f"S{unit}",
        "x": f"X{unit}",
        "tap": tap(unit),
    }


# ---------------------------------------------------------------- strips

def devices(params):
    """Devices of the pmos, 0.13 um nfet and starving strips, left to right."""
    pmos, nmos, starving = [], [], []
    for unit in range(params.stages + 2):
        net = stage_nets(unit, params.stages)
        pmos += [
            Device(f"P1_{unit}", net["in"], net["outn"], "VDD"),
            Device(f"P2_{unit}", net["outn"], "VDD", net["out"], 2),
            Device(f"P3_{unit}", net["out"], "VDD", net["tap"]),
        ]
        nmos += [
            Device(f"NS_{unit}", net["in"], net["outn"], net["x"]),
            Device(f"N2_{unit}", net["outn"], net["out"], "VSS"),
            Device(f"N3_{unit}", net["out"], "VSS", net["tap"]),
        ]
        starving.append(Device(f"NB_{unit}", "VBN", "VSS", net["x"], 2))
    return pmos, nmos, starving


def strips(layout, tech, params):
    units = params.stages + 2
    pmos, nmos, starving = devices(params)
    top = row(layout, tech, "pmos", params.pmos_width, params.length, "VDD", pmos)
    middle = row(layout, tech, "nmos", params.nmos_width, params.length, "VSS", nmos)
    bottom = row(layout, tech, "nmos", params.starving_width,
                 starving_length(tech, params.length), "VSS", starving)
    expected = UNIT_FINGERS * units + 1
    if len(top.fingers) != expected or len(middle.fingers) != expected:
        raise ParameterError("the pmos and nmos strips lost their common stage pitch")
    return top, middle, bottom


# ---------------------------------------------------------------- layout

def buffer_row(layout, params, tech=None, name=None):
    """N stages with an input replica and an end load; returns cell, ports and strips."""
    tech = tech or Tech(params.kit)
    params.check(tech)
    import pya

    cell = layout.create_cell(name or f"buffer_row_{params.stages}")
    route = Router(layout, cell, tech)
    rule = tech.rule
    top, middle, bottom = strips(layout, tech, params)
    units = params.stages + 2
    pitch = UNIT_FINGERS * gate_pitch(tech, params.length)

    # vertical stack
    m1_space = rule("M1_b")
    landing = rule("Cnt_a") / 2 + rule("M1_c1")
    via_half = rule("V1_a") / 2 + rule("V1_c")
    band_half = max(via_half, landing)
    poly_pad = rule("Cnt_a") / 2 + rule("Cnt_d")
    poly_to_active = rule("Gat_d")
    contact_to_active = rule("Cnt_e")
    tie = rule("Cnt_a") + 2 * rule("Cnt_c")
    endcap = rule("Gat_c")
    overlap = 2 * tech.grid
    snap = tech.snap
    pmos_implant = top.geometry.implant[1] - top.geometry.active[3]

    y_vbn = 0.0
    y_s0 = snap(y_vbn + landing + m1_space)
    y_s1 = y_s0 + params.starving_width
    y_t0 = snap(max(y_s1 + endcap + poly_to_active, y_s1 + rule("pSD_j") + rule("pSD_c1")))
    y_t1 = y_t0 + tie
    y_iso = snap(y_t1 + poly_to_active + poly_pad)
    y_n0 = snap(max(y_iso + landing + m1_space, y_iso + rule("Cnt_a") / 2 + contact_to_active))
    y_n1 = y_n0 + params.nmos_width
    y_a = snap(y_n1 + m1_space + band_half)
    y_b = snap(y_a + 2 * band_half + m1_space)
    y_p0 = snap(y_b + band_half + m1_space)
    y_p1 = y_p0 + params.pmos_width
    y_vdd = snap(y_p1 + m1_space + landing)
    y_w0 = snap(max(y_vdd + poly_pad + poly_to_active, y_p1 + pmos_implant + rule("pSD_d")))
    y_w1 = y_w0 + tie
    nwell_top = snap(y_w1 + rule("NW_e"))

    # strip placement, stage 0 output node at x = 0
    def place(strip, x_ref, y0):
        dx = x_ref - strip.diffusion_x[1 if strip is not bottom else 2]
        dy = y0 - strip.geometry.active[1]
        cell.insert(pya.DCellInstArray(strip.geometry.cell.cell_index(), pya.DTrans(dx, dy)))
        strip.diffusion_x = [round(x + dx, 4) for x in strip.diffusion_x]
        for finger in strip.fingers:
            finger.x = round(finger.x + dx, 4)

    x_of = middle.diffusion_x
    place(top, 0.0, y_p0)
    place(middle, 0.0, y_n0)
    place(bottom, round(x_of[2] - x_of[1], 4), y_s0)

    half_gate = params.length / 2
    half_strip = rule("Cnt_a") / 2
    left = min(bottom.diffusion_x[0], middle.diffusion_x[0]) - OVERHANG
    right = max(bottom.diffusion_x[-1], middle.diffusion_x[-1]) + OVERHANG

    # rails, ties and wells
    vdd = route.rect("Metal1", left, y_p1 + m1_space, right, y_w1)
    vss = route.rect("Metal1", left, y_t0 + rule("Cnt_c"), right, y_iso + landing)
    route.rect("Activ", left + INSET, y_w0, right - INSET, y_w1)
    route.contact_row(left + INSET + rule("Cnt_c"), right - INSET - rule("Cnt_c"), (y_w0 + y_w1) / 2)
    route.rect("NWell", left - 2 * INSET, y_p0 - rule("NW_c"), right + 2 * INSET, nwell_top)

    starving_dummies = [finger for finger in bottom.fingers if finger.device == "dummy"]
    tie_left = starving_dummies[0].x + bottom.length / 2 + poly_to_active + INSET
    tie_right = starving_dummies[-1].x - bottom.length / 2 - poly_to_active - INSET
    route.rect("Activ", tie_left, y_t0, tie_right, y_t1)
    route.rect("pSD", tie_left - rule("pSD_c1"), y_t0 - rule("pSD_c1"),
               tie_right + rule("pSD_c1"), y_t1 + rule("pSD_c1"))
    route.contact_row(tie_left + rule("Cnt_c"), tie_right - rule("Cnt_c"), (y_t0 + y_t1) / 2)

    # diffusion straps to rails
    for x, net in zip(top.diffusion_x, top.diffusions):
        if net == "VDD":
            route.rect("Metal1", x - half_strip, y_p0, x + half_strip, y_p1 + m1_space)
    for x, net in zip(middle.diffusion_x, middle.diffusions):
        if net == "VSS":
            route.rect("Metal1", x - half_strip, y_iso, x + half_strip, y_n1)
    for x, net in zip(bottom.diffusion_x, bottom.diffusions):
        if net == "VSS":
            route.rect("Metal1", x - half_strip, y_s0, x + half_strip, y_t0 + rule("Cnt_c") + overlap)

    # gates tied to the rails
    for finger in top.fingers:
        if finger.gate == "VDD":
            route.rect("GatPoly", finger.x - half_gate, y_p1, finger.x + half_gate, y_vdd)
            route.poly_contact(finger.x, y_vdd)
    for finger in middle.fingers:
        if finger.gate == "VSS":
            route.rect("GatPoly", finger.x - half_gate, y_iso, finger.x + half_gate, y_n0)
            route.poly_contact(finger.x, y_iso)
    tied = [finger.x for finger in middle.fingers if finger.gate == "VSS"]
    for finger in starving_dummies:
        half = bottom.length / 2
        route.rect("GatPoly", finger.x - half, y_s1, finger.x + half, y_iso - poly_pad + rule("Gat_a"))
        near = [x for x in tied if abs(x - finger.x) < half + 2 * poly_pad + rule("Gat_b")]
        if near:
            # too close for a contact of its own, so it shares the nfet dummy's
            x0 = min(near) - poly_pad
            x1 = max(max(near) + poly_pad, finger.x + half)
            route.rect("GatPoly", x0, y_iso - poly_pad, x1, y_iso + poly_pad)
        else:
            route.poly_contact(finger.x, y_iso)

    # bias line
    bias = [finger for finger in bottom.fingers if finger.gate == "VBN"]
    for finger in bias:
        half = bottom.length / 2
        route.rect("GatPoly", finger.x - half, y_vbn, finger.x + half, y_s0)
        route.poly_contact(finger.x, y_vbn)
    vbn = route.rect("Metal1", bias[0].x - landing - PIN, y_vbn - landing,
                     bias[-1].x + landing, y_vbn + landing)

    # stages
    y_pm = (y_p0 + y_p1) / 2
    y_nm = (y_n0 + y_n1) / 2
    y_sm = (y_s0 + y_s1) / 2
    taps = {}
    for unit in range(units):
        origin = unit * pitch
        column = [origin + (number + 0.5) * gate_pitch(tech, params.length) for number in range(5)]
        node = [origin + number * gate_pitch(tech, params.length) for number in range(5)]
        c1, c2, c3, c4, _ = column
        n0, n1, n2, _, n4 = node

        # shared gates between pmos and nmos
        for x in (c1, c3, c4):
            route.rect("GatPoly", x - half_gate, y_n1, x + half_gate, y_p0)
        route.rect("GatPoly", c2 - half_gate, y_p1 + poly_to_active, c3 + half_gate,
                   y_p1 + poly_to_active + rule("Gat_a"))

        # inverted node: nmos drain up to band A, pmos drain by Metal2
        route.rect("Metal1", n0 - half_strip, y_n1 - overlap, n0 + half_strip, y_a)
        route.poly_contact(c3, y_a, vertical=False)
        route.rect("Metal1", n0 - via_half, y_a - BAND, c3 + landing, y_a + BAND)
        route.via1(n0, y_a, vertical=False)
        route.via1(n0, y_pm)
        route.vwire("Metal2", n0, y_a, y_pm, rule("Mn_a"))

        # stage output: pmos drain down to band B, nmos drain by Metal2
        route.rect("Metal1", n2 - half_strip, y_b, n2 + half_strip, y_p0 + overlap)
        route.poly_contact(c4, y_b, vertical=False)
        far = c1 + pitch if unit < units - 1 else c4
        route.rect("Metal1", n2 - via_half - rule("V1_c1"), y_b - BAND, far + landing, y_b + BAND)
        route.via1(n2, y_b, vertical=False)
        route.via1(n2, y_nm)
        route.vwire("Metal2", n2, y_nm, y_b, rule("Mn_a"))
        if unit < units - 1:
            route.poly_contact(c1 + pitch, y_b, vertical=False)

        # starved node to the starving pair
        route.via1(n1, y_nm)
        route.via1(n1, y_sm)
        route.vwire("Metal2", n1, y_sm, y_nm, rule("Mn_a"))

        # tap strap, one shape for every stage
        route.via1(n4, y_nm)
        route.via1(n4, y_pm)
        taps[stage_nets(unit, params.stages)["tap"]] = route.vwire("Metal2", n4, y_nm, nwell_top, rule("Mn_a"))

    # input of the replica stage
    first = top.fingers[1].x
    stub = route.rect("Metal1", left + INSET, y_b - BAND, first + landing, y_b + BAND)
    route.poly_contact(first, y_b, vertical=False)

    # ports
    route.label("Metal1", "IN", route.rect("Metal1", stub.x0, stub.y0, stub.x0 + PIN, stub.y1))
    route.label("Metal1", "VBN", route.rect("Metal1", vbn.x0, vbn.y0, vbn.x0 + PIN, vbn.y1))
    route.label("Metal1", "VDD", route.rect("Metal1", vdd.x0, vdd.y0, vdd.x0 + PIN, vdd.y1))
    route.label("Metal1", "VSS", route.rect("Metal1", vss.x0, vss.y0, vss.x0 + PIN, vss.y1))
    for number in range(1, params.stages + 1):
        box = taps[f"TAP{number}"]
        route.label("Metal2", f"TAP{number}", route.rect("Metal2", box.x0, box.y1 - PIN, box.x1, box.y1))

    ports = ["IN"] + [f"TAP{number}" for number in range(1, params.stages + 1)] + ["VBN", "VDD", "VSS"]
    return cell, ports, (top, middle, bottom)
