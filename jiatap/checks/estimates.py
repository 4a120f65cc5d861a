# ============================================================================
# estimates.py : hand shared-diffusion estimates of every primitive
# ============================================================================
from dataclasses import dataclass


class AreaError(ValueError):
    pass


@dataclass
class StripEstimate:
    name: str
    length: float
    fingers: int = 0
    isolations: int = 0
    pitch: float = 0.0


@dataclass
class Estimate:
    strips: list
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def longest(self):
        return max(self.strips, key=lambda strip: strip.length)


def combine(strips, height):
    if not strips:
        raise AreaError("no strips to estimate")
    return Estimate(strips, max(strip.length for strip in strips), height)


# ---------------------------------------------------------------- rules

def contacted_pitch(tech, length):
    """Gate, one contact and its spacing to the gate on both sides."""
    return length + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f")


def diffusion(tech):
    """Diffusion that holds one contact, also the strip's end allowance."""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


def track(tech):
    """Metal1 landing on one contact row and one Metal1 space."""
    return tech.rule("Cnt_a") + 2 * tech.rule("M1_c1") + tech.rule("M1_b")


def implant(tech, kind):
    """pSD around the p+ ties of an nmos cell, NWell around the n+ ties of a pmos cell."""
    return tech.rule("NW_e") if kind == "pmos" else tech.rule("pSD_c1")


def strip_margin(tech, kind):
    """The tie's pSD, or the NWell over the pmos strip, past the strip ends."""
    return tech.rule("NW_c") if kind == "pmos" else tech.rule("pSD_c1")


def strip(name, tech, fingers, pitch, margin, isolations=0):
    length = (fingers + isolations) * pitch + diffusion(tech) + 2 * margin
    return StripEstimate(name, length, fingers, isolations, pitch)


# ---------------------------------------------------------------- rings

def ring_width(tech, kind):
    enclosure = tech.rule("pSD_c1") if kind == "psub" else tech.rule("NW_e")
    return diffusion(tech) + 2 * enclosure


def ring_clearance(tech, kind):
    """Space from a cell's outline to its ring's clear box.

    A p+ ring keeps its implant and diffusion apart from the n+ strips. An
    n-well ring takes the cell's own well as its clear box.
    """
    if kind == "nwell":
        return 0.0
    rule = tech.rule
    return max(rule("pSD_b"), rule("pSD_j"), rule("Act_b"), rule("M1_b"))


def ringed(core, tech, kind):
    grow = 2 * (ring_clearance(tech, kind) + ring_width(tech, kind))
    return Estimate(core.strips, core.width + grow, core.height + grow)


def ring(params, tech):
    """Clear size and the ring width on each side."""
    params.check(tech)
    side = params.size + 2 * ring_width(tech, params.kind)
    return Estimate([StripEstimate("bottom and top", side),
                     StripEstimate("left and right", params.size)], side, side)


# ---------------------------------------------------------------- buffer row

# lead stages, the replica and end stages added to the timed ones
ADDED_STAGES = 3 + 1 + 2

# A stage on the 0.13 um strips has the switch pair and the tap inverter, and
# an isolation where the starved node meets the rail and the tap.
STAGE_FINGERS = 3
STAGE_ISOLATIONS = 2

# the two starving fingers of a stage fill one stage pitch
STARVING_FINGERS = 2

# two bias lines and two rows of gate ties to the rails
ROW_TRACKS = 4


def buffer_row(params, tech):
    params.check(tech)
    rule = tech.rule
    stages = params.stages + ADDED_STAGES
    well = rule("NW_c")

    # strips bottom to top, one dummy finger at each end
    switch = contacted_pitch(tech, params.length)
    starving = (STAGE_FINGERS + STAGE_ISOLATIONS) * switch / STARVING_FINGERS
    switch_fingers = STAGE_FINGERS * stages + 2
    starving_fingers = STARVING_FINGERS * stages + 2
    strips = [
        strip("nstarving", tech, starving_fingers, starving, well),
        strip("nmos", tech, switch_fingers, switch, well, STAGE_ISOLATIONS * stages),
        strip("pmos", tech, switch_fingers, switch, well, STAGE_ISOLATIONS * stages),
        strip("pstarving", tech, starving_fingers, starving, well),
    ]

    # finger widths, ties, tracks, the gate band and the implant spacings
    widths = params.pmos_width + params.nmos_width + params.pstarving_width + params.nstarving_width
    band = rule("NW_d") + rule("NW_c")
    spacings = rule("pSD_j") + rule("pSD_c1") + rule("pSD_e") + rule("pSD_d")
    height = widths + 2 * diffusion(tech) + ROW_TRACKS * track(tech) + band + spacings
    return combine(strips, height)


# ---------------------------------------------------------------- mirror

RING_KINDS = {"nmos": "psub", "pmos": "nwell"}


def mirror(params, tech):
    params.check(tech)
    rows = params.rows

    # two units for each unit of weight over the rows, and a dummy unit at both ends
    units = 2 * sum(params.weights) // rows + 2
    fingers = units * params.fingers + 2
    pitch = contacted_pitch(tech, params.length)
    margin = strip_margin(tech, params.kind)
    strips = [strip(f"row{number + 1}", tech, fingers, pitch, margin) for number in range(rows)]

    # every row: finger, tie and its dummy gate contacts; one gate line for all rows
    height = rows * (params.finger_width + diffusion(tech) + track(tech) + implant(tech, params.kind))
    height += track(tech)
    core = combine(strips, height)
    return ringed(core, tech, RING_KINDS[params.kind]) if params.ring else core


# ---------------------------------------------------------------- differential pair

def diffpair(params, tech):
    params.check(tech)

    # both sides and a dummy finger at each end, all sources shared
    fingers = 2 * params.fingers + 2
    pitch = contacted_pitch(tech, params.length)
    strips = [strip("pair", tech, fingers, pitch, strip_margin(tech, params.kind))]

    # the finger, and on both sides a gate line, a tie and its implant
    height = params.finger_width + 2 * (track(tech) + diffusion(tech) + implant(tech, params.kind))
    core = combine(strips, height)
    return ringed(core, tech, RING_KINDS[params.kind]) if params.ring else core


# ---------------------------------------------------------------- npn pair

# Outline of the kit's npn13G2 PCell at Nx = 1 and the step of each further
# emitter, read from PCells drawn under klayout -zz -r (um). The estimate
# needs them outside KLayout, where the kit's PCells cannot be made.
NPN_OUTLINE = (6.70, 7.11)
NPN_EMITTER_STEP = 1.85


def npn_pair(params, tech):
    """Two device outlines side by side in one p+ ring."""
    params.check(tech)
    device = NPN_OUTLINE[0] + (params.nx - 1) * NPN_EMITTER_STEP
    strips = [StripEstimate("emitters", 2 * device, 2 * params.nx, 0, NPN_EMITTER_STEP)]
    return ringed(combine(strips, NPN_OUTLINE[1]), tech, "psub")
