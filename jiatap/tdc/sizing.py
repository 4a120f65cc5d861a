# ============================================================================
# sizing.py : device sizes of the fine-stage TDC from targets and runs
# ============================================================================
import argparse
import functools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from statistics import NormalDist

MEASURED = Path(__file__).with_name("measured.toml")

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
CORNERS = tuple(f"{process}_{temperature}" for process in PROCESSES for temperature in TEMPERATURES)
TYPICAL = "tt_27"

VDD = 1.2
STAGES = 32
TRIM_BITS = 3

# rppd of the kit's ngspice model: head resistance per um of width and sheet
RPPD_HEAD_OHM_UM = 70.0
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_DELTA_UM = 0.006
RESISTOR_STEP_UM = 0.1
REFERENCE_TOLERANCE = 0.01


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------- targets

@dataclass(frozen=True)
class Targets:
    lsb_ps: float = 72.0                 # stage at tt, 27 C at the chosen code
    window_ps: tuple = (62.5, 85.0)      # LSB limits of the specification
    line_min_ns: float = 2.0             # 32 stages cover one clock period
    fast_code_max_ns: float = 2.6        # fastest code at the slowest corner
    slow_code_min_ns: float = 2.1        # slowest code at the fastest corner
    step_max: float = 1.3                # delay ratio of adjacent codes
    reference_ua: float = 10.0
    chain_max_ua: float = 40.0           # reference, trim and both bias branches, tt, 27 C
    mismatch_max_pct: float = 5.0        # 1 sigma of each starving current
    resistor_segments: int = 4
    resistor_width_um: float = 0.5
    bases: tuple = (1, 8)                # base groups searched, in units
    references: tuple = (2, 12)          # reference groups searched, in units
    linearity_yield: float = 0.95        # all 32 codes inside the DNL limit
    dnl_limit_lsb: float = 0.5
    dnl_systematic_lsb: float = 0.1
    aperture_lsb_ps: float = 64.0        # LSB at which the aperture budget is set
    offset_code0_lsb: tuple = (0.0, 1.0) # code-0 bin, LSB - o
    clock_period_ns: float = 2.0
    eval_ns: float = 1.0                 # ROM evaluate after the stop, tt
    latch_ns: float = 1.5                # CODE latch closes, tt
    valid_after_latch_ps: float = 100.0  # at ff
    timing_margin_ps: float = 100.0      # on every condition of the timing chain
    chain_load_ff: float = 5.0           # capacitor on each chain stage
    hold_margin: float = 1.25            # start-up hold over the schematic's settling and drain


# ---------------------------------------------------------------- measured figures

class Measured:
    """The figures of measured.toml, each checked where it is read."""

    def __init__(self, path=MEASURED, text=None):
        self.path = Path(path)
        if text is None:
            if not self.path.is_file():
                raise SizingError(f"measured figures {self.path} are missing")
            text = self.path.read_text()
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"cannot read {self.path.name}: {error}") from None

    def table(self, name):
        part = self.data
        for key in name.split("."):
            if not isinstance(part, dict) or key not in part:
                raise SizingError(f"measured figure {name} is missing from {self.path.name}")
            part = part[key]
        return part

    def run(self, name):
        run = self.table(f"{name.split('.')[0]}.run")
        if not isinstance(run, str) or not run:
            raise SizingError(f"{name.split('.')[0]} in {self.path.name} names no run")
        return run

    def number(self, name, positive=True):
        value = self.table(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"measured figure {name} = {value!r} is not a number")
        if positive and value <= 0:
            raise SizingError(f"measured figure {name} = {value!r} must be above zero")
        return float(value)

    def numbers(self, name, length=None):
        values = self.table(name)
        if not isinstance(values, list) or (length is not None and len(values) != length):
            shape = f"{length} numbers" if length is not None else "a list of numbers"
            raise SizingError(f"measured figure {name} must be {shape}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"measured figure {name} holds {value!r}, not a positive number")
        return [float(value) for value in values]

    def corners(self, name, corners=CORNERS):
        table = self.table(name)
        if not isinstance(table, dict):
            raise SizingError(f"measured figure {name} must be a table of corners")
        missing = [corner for corner in corners if corner not in table]
        if missing:
            raise SizingError(f"measured figure {name} lacks {', '.join(missing)}")
        return {corner: self.number(f"{name}.{corner}") for corner in corners}


# ---------------------------------------------------------------- sizes

@dataclass
class Size:
    part: str
    name: str
    value: float
    unit: str
    hand: str                         # the calculation, printed beside the size
    source: str                       # run or target it rests on
    simulated: bool = True            # False until its own bench has measured it
    spice: str = ""                   # parameter name in the schematics' parameter file


@dataclass
class Strip:
    """One strip of a row: every finger on it has this width and length."""
    part: str
    name: str
    kind: str
    width_um: float
    length_um: float
    fingers: int


@dataclass
class Sizing:
    sizes: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    trim: object = None

    def value(self, name):
        for size in self.sizes:
            if size.name == name:
                return size.value
        raise SizingError(f"no size named {name}")


# ---------------------------------------------------------------- delay line

def stage_delay(measured, corner, current_ua):
    """Stage delay at one corner, linear in 1 / ibias between the sweep points.

    Below the sweep the delay is scaled as 1 / ibias from its slowest point,
    as if the floor were zero. That is slower than the stage can be, and
    two codes there differ by their whole current ratio, which bounds the
    step between them from above.
    """
    sweep = measured.numbers("stage.sweep_ua")
    delays = measured.numbers(f"stage.delay_ps.{corner}", len(sweep))
    if 0 < current_ua < sweep[0]:
        return delays[0] * sweep[0] / current_ua
    if not sweep[0] <= current_ua <= sweep[-1]:
        raise SizingError(f"ibias {current_ua:.2f} uA at {corner} lies outside the measured sweep "
                          f"{sweep[0]:g} to {sweep[-1]:g} uA")
    for (low, slow), (high, fast) in zip(zip(sweep, delays), zip(sweep[1:], delays[1:])):
        if low <= current_ua <= high:
            share = (1 / low - 1 / current_ua) / (1 / low - 1 / high)
            return slow + share * (fast - slow)
    raise SizingError(f"measured sweep stage.sweep_ua is not rising")


def line(measured, targets):
    run = measured.run("stage")
    sizes, strips = [], []
    number = measured.number

    fingers = int(number("stage.starving_fingers"))
    starving = number("stage.starving_length_um")
    short = number("stage.length_um")
    strips += [
        Strip("line", "starving nfet", "nmos", number("stage.nstarving_um"), starving, fingers),
        Strip("line", "switch and tap nfets", "nmos", number("stage.nmos_width_um"), short, 1),
        Strip("line", "switch and tap pfets", "pmos", number("stage.pmos_width_um"), short, 1),
        Strip("line", "starving pfet", "pmos", number("stage.pstarving_um"), starving, fingers),
    ]

    # stage at tt for the target LSB
    bias = number(f"stage.bias_72ps_ua.{TYPICAL}")
    delay = stage_delay(measured, TYPICAL, bias)
    floor = number(f"stage.floor_ps.{TYPICAL}")
    sizes.append(Size("line", "stage_bias_ua", bias, "uA",
                      f"T({bias:.2f} uA) = {delay:.1f} ps on the sweep, target {targets.lsb_ps:g} ps",
                      run, spice="stage_ibias"))
    sizes.append(Size("line", "floor_ps", floor, "ps",
                      f"F = {floor:.1f} ps, starved share S / T = {(delay - floor) / delay:.2f} at tt",
                      run))

    # starving currents
    for kind, width in (("nfet", number("stage.nstarving_um")), ("pfet", number("stage.pstarving_um"))):
        mismatch = number(f"stage.mismatch_{kind}_pct")
        if mismatch >= targets.mismatch_max_pct:
            raise SizingError(f"starving {kind} mismatch {mismatch:.2f} % misses the target of "
                              f"under {targets.mismatch_max_pct:g} % (mismatch_max_pct)")
        sizes.append(Size("line", f"starving_{kind}_um", width * fingers, "um",
                          f"{fingers} x {width:g} um at L = {starving:g} um, sigma(I)/I = {mismatch:.2f} % "
                          f"< {targets.mismatch_max_pct:g} %", run, spice=f"w_starving_{kind[0]}"))

    # bias diodes, a fixed share of the starving devices
    share = number("stage.diode_fraction")
    ratio = number("stage.ratio")
    for kind, width in (("n", number("stage.nstarving_um")), ("p", number("stage.pstarving_um"))):
        diode = width * fingers * share
        sizes.append(Size("bias", f"diode_{kind}_um", diode, "um",
                          f"{share:g} x {fingers} x {width:g} um, starving current {1 / share:g} x ibias",
                          run, spice=f"w_diode_{kind}"))
    sizes.append(Size("bias", "leg_n_um", number("stage.nstarving_um") * fingers * share * ratio, "um",
                      f"ratio {ratio:g} x the nfet diode, pfet branch = {ratio:g} x ibias", run,
                      spice="w_leg_n"))
    sizes.append(Size("bias", "diode_length_um", starving, "um", "the starving length", run,
                      spice="l_diode"))
    return sizes, strips


# ---------------------------------------------------------------- trim

@dataclass
class Trim:
    reference: int                    # units of the diode group on the reference
    base: int                         # units that are always on
    bits: tuple                       # units switched by TRIM[0], TRIM[1], TRIM[2]
    down: float = 0.0                 # unit current may fall by this share ...
    up: float = 0.0                   # ... or rise by this share before a rule fails
    delays: dict = field(default_factory=dict)

    def units(self, code):
        return self.base + sum(weight for bit, weight in enumerate(self.bits) if code >> bit & 1)

    @property
    def codes(self):
        return range(2 ** len(self.bits))

    @property
    def total(self):
        return self.reference + self.base + sum(self.bits)

    def calibrated(self, corner, line_min_ns):
        return calibrated_code(self.delays[corner], line_min_ns)


def calibrated_code(delays, line_min_ns):
    """The largest code whose line delay is at least line_min_ns, or None."""
    codes = [code for code, delay in enumerate(delays) if delay >= line_min_ns]
    return max(codes) if codes else None


def extraction_factor(measured):
    extracted = measured.table("extraction.extracted_ps")
    corners = sorted(extracted) if isinstance(extracted, dict) else []
    if not corners:
        raise SizingError("measured figure extraction.extracted_ps must be a table of corners")
    factors = [measured.number(f"extraction.extracted_ps.{corner}") /
               measured.number(f"extraction.schematic_ps.{corner}") for corner in corners]
    return max(factors)


def line_delays(measured, corner, trim, gain=1.0):
    """32-stage delay (ns) of every code at one corner."""
    current = measured.number(f"reference.current_ua.{corner}")
    unit = current * gain / trim.reference
    return [STAGES * stage_delay(measured, corner, unit * trim.units(code)) / 1000 for code in trim.codes]


def misses(measured, targets, trim, gain=1.0, factor=None):
    """Every trim rule that the trim misses, as (target, text)."""
    factor = extraction_factor(measured) if factor is None else factor
    found = []
    for corner in CORNERS:
        try:
            delays = line_delays(measured, corner, trim, gain)
        except SizingError as error:
            found.append(("sweep", str(error)))
            continue
        fastest, slowest = min(delays) * factor, max(delays)
        steps = [slow / fast for slow, fast in zip(delays, delays[1:])]
        if fastest > targets.fast_code_max_ns:
            found.append(("fast_code_max_ns", f"fastest code {fastest:.3f} ns with extraction at {corner} "
                                              f"against at most {targets.fast_code_max_ns:g} ns"))
        if slowest < targets.slow_code_min_ns:
            found.append(("slow_code_min_ns", f"slowest code {slowest:.3f} ns at {corner} against "
                                              f"at least {targets.slow_code_min_ns:g} ns"))
        if max(steps) > targets.step_max:
            found.append(("step_max", f"adjacent codes {max(steps):.3f} apart at {corner} against "
                                      f"at most {targets.step_max:g}"))
    return found


def gain_edge(measured, targets, trim, factor, toward):
    """Share by which the unit current can move toward 0 (down) or up before a rule fails."""
    inside, outside = 1.0, toward
    if not misses(measured, targets, trim, outside, factor):
        return abs(outside - 1.0)
    for _ in range(40):
        middle = math.sqrt(inside * outside)
        if misses(measured, targets, trim, middle, factor):
            outside = middle
        else:
            inside = middle
    return abs(inside - 1.0)


# Kept per Measured object and Targets, as calibration() below is, so a
# Measured must not be changed after its first use.
@functools.lru_cache(maxsize=8)
def choose_trim(measured, targets):
    """Base and reference groups that leave the widest room for the unit current.

    Every base group and reference group of the searched ranges is tried
    with binary units of 1, 2 and 4. Of those that meet every rule at the
    nominal unit current, the one whose unit current can move furthest
    (the smaller of its two shares) is taken, and at equal room the fewer
    units.
    """
    factor = extraction_factor(measured)
    bits = tuple(2 ** bit for bit in range(TRIM_BITS))
    best, nearest, counts, tried = None, None, {}, 0
    for base in range(targets.bases[0], targets.bases[1] + 1):
        for reference in range(targets.references[0], targets.references[1] + 1):
            trim = Trim(reference, base, bits)
            missed = misses(measured, targets, trim, 1.0, factor)
            tried += 1
            if missed:
                for target in {target for target, _ in missed}:
                    counts[target] = counts.get(target, 0) + 1
                if nearest is None or len(missed) < len(nearest[1]):
                    nearest = (trim, missed)
                continue
            trim.down = gain_edge(measured, targets, trim, factor, 0.3)
            trim.up = gain_edge(measured, targets, trim, factor, 3.0)
            room = min(1 / (1 - trim.down), 1 + trim.up)
            key = (round(room, 4), -trim.total)
            if best is None or key > best[0]:
                best = (key, trim)
    if best is None:
        trim, missed = nearest
        ruled = ", ".join(f"{target} ({count} of {tried})" for target, count in
                          sorted(counts.items(), key=lambda entry: (-entry[1], entry[0])))
        raise SizingError(f"no trim of base {targets.bases[0]} to {targets.bases[1]} and reference "
                          f"{targets.references[0]} to {targets.references[1]} units meets every rule; missed "
                          f"by {ruled}; the nearest (base {trim.base}, reference {trim.reference}) misses with "
                          f"{missed[0][1]}")
    trim = best[1]
    trim.delays = {corner: line_delays(measured, corner, trim) for corner in CORNERS}
    return trim


# ---------------------------------------------------------------- bias and trim

def rppd_length(resistance_ohm, width_um):
    """Body length of one straight rppd segment, from the kit model's head and sheet terms."""
    body = resistance_ohm - RPPD_HEAD_OHM_UM / width_um
    if body <= 0:
        raise SizingError(f"{resistance_ohm:.0f} ohm is below the heads of a {width_um:g} um rppd")
    return body * (width_um + RPPD_WIDTH_DELTA_UM) / RPPD_SHEET_OHM


def bias(measured, targets):
    run = measured.run("reference")
    number = measured.number
    sizes = []

    # Vgs/R reference: the hand estimate from the run's Vgs, and the segment
    # that scales the run's own current to the target
    vgs = number("reference.vgs_v")
    resistance = vgs / (targets.reference_ua * 1e-6)
    segments = targets.resistor_segments
    width = targets.resistor_width_um
    estimate = rppd_length(resistance / segments, width)
    drawn = number("reference.segment_um")
    current = number(f"reference.current_ua.{TYPICAL}")
    if abs(current / targets.reference_ua - 1) > REFERENCE_TOLERANCE:
        segment = round(drawn * current / targets.reference_ua / RESISTOR_STEP_UM) * RESISTOR_STEP_UM
        raise SizingError(f"the reference run {run} drew {drawn:g} um segments for {current:.2f} uA, more than "
                          f"{REFERENCE_TOLERANCE:.0%} from {targets.reference_ua:g} uA; draw {segment:.1f} um and "
                          f"run the trim study again")
    segment = drawn
    sizes.append(Size("bias", "r_segment_um", segment, "um",
                      f"{drawn:g} um gave {current:.3f} uA, within {REFERENCE_TOLERANCE:.0%}; hand: R = Vgs / Iref = "
                      f"{vgs:.4f} V / {targets.reference_ua:g} uA in {segments} segments of {width:g} um, "
                      f"{estimate:.2f} um each", run, spice="l_rref"))
    sizes.append(Size("bias", "r_width_um", width, "um", "rppd spread 10 % against 25 % for rhigh",
                      "architecture plan, section 4.5", spice="w_rref"))
    study = measured.run("reference_study")
    spread = number("reference_study.spread")
    for name, key, reason in (("sense_n", "sense", f"smallest spread of need / Iref, {spread:.3f}"),
                              ("follower_n", "follower", "wide, so its Vgs stays near threshold for headroom")):
        for dimension in ("w", "l"):
            value = number(f"reference_study.{key}_{dimension}_um")
            sizes.append(Size("bias", f"{name}_{dimension}_um", value, "um", reason, study,
                              spice=f"{dimension}_{name}"))

    # trim mirror
    trim = choose_trim(measured, targets)
    reference = number(f"reference.current_ua.{TYPICAL}")
    unit = reference / trim.reference
    sizes.append(Size("bias", "reference_units", trim.reference, "units",
                      f"widest room for the unit current: -{trim.down:.0%} / +{trim.up:.0%}", run))
    sizes.append(Size("bias", "base_units", trim.base, "units",
                      f"code 0 = {trim.base} units, code 7 = {trim.units(7)} units, range "
                      f"{trim.units(7) / trim.base:.2f}", run))
    sizes.append(Size("bias", "unit_ua", unit, "uA",
                      f"Iref / {trim.reference} at tt, 27 C", run))
    # The chain is judged at the code that the extracted line calibrates on at
    # tt, 27 C, with the mirror's measured gain. The loop leg takes the most
    # units, up to half the reference group, that keep it inside the budget.
    slow = (measured.number(f"extraction.extracted_ps.{TYPICAL}") /
            measured.number(f"extraction.schematic_ps.{TYPICAL}"))
    code = calibrated_code([delay * slow for delay in trim.delays[TYPICAL]], targets.line_min_ns)
    if code is None:
        raise SizingError(f"no code reaches line_min_ns = {targets.line_min_ns:g} ns at {TYPICAL}")
    gain = number("reference.mirror_gain")
    leg = number("reference.leg_gain")
    other = number("reference.other_ua", positive=False)
    ibias = unit * trim.units(code) * gain
    ratio = number("stage.ratio")
    budget = targets.chain_max_ua
    for loop in range(trim.reference // 2, 0, -1):
        chain = reference * (1 + loop / trim.reference) + ibias * (1 + ratio * leg) + other
        if chain <= budget:
            break
    else:
        raise SizingError(f"bias chain {chain:.1f} uA at tt, 27 C with a loop leg of one unit misses "
                          f"chain_max_ua = {targets.chain_max_ua:g} uA")
    drawn = number("reference.loop_units")
    if drawn != loop:
        raise SizingError(f"the reference run {run} drew a loop leg of {drawn:g} units, the sizing gives "
                          f"{loop}; run the trim study again")
    sizes.append(Size("bias", "loop_units", loop, "units",
                      f"most units up to {trim.reference // 2} inside the chain budget", run))
    sizes.append(Size("bias", "chain_ua", chain, "uA",
                      f"{reference:.2f} x (1 + {loop}/{trim.reference}) + {unit:.3f} x {trim.units(code)} x "
                      f"{gain:.3f} x (1 + {ratio:g} x {leg:.3f}) + {other:.2f} at code {code}, the extracted "
                      f"line's code at tt ({slow:.4f} slower), at most {budget:.1f} uA", run))
    return sizes, trim


# gate oxide of the kit's lv devices (toxo of sg13g2_moslv_mod.lib) and its permittivity
OXIDE_NM = {"nmos": 2.2404, "pmos": 1.9704}
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12


def gate_capacitance_pf(kind, area_um2):
    """Oxide capacitance: F/m2 times um2 is pF."""
    return OXIDE_PERMITTIVITY / (OXIDE_NM[kind] * 1e-9) * area_um2


def bias_devices(measured, targets, trim):
    """Switches, start-up and decoupling of the bias chain."""
    run = measured.run("reference")
    sizes = []
    number = measured.number
    units = ROW_STAGES
    fingers = int(number("stage.starving_fingers"))
    starving = number("stage.starving_length_um")

    # gate loads of the row on each bias node
    loads = {}
    for node, kind, width in (("vbn", "nmos", number("stage.nstarving_um")),
                              ("vbp", "pmos", number("stage.pstarving_um"))):
        area = units * fingers * width * starving
        loads[node] = gate_capacitance_pf(kind, area)
        sizes.append(Size("bias", f"{node}_gate_load_pf", loads[node], "pF",
                          f"{units} x {fingers} x {width:g} um x {starving:g} um = {area:.0f} um2 of "
                          f"{kind} gate oxide; the models give 57 to 68 % of it at the bias",
                          "kit models, toxo"))

    # decoupling, a tenth of the gate load, which already ties each node to its rail
    for node, kind in (("vbn", "nmos"), ("vbp", "pmos")):
        share = 0.1
        length = 1.0
        width = math.ceil(share * loads[node] / gate_capacitance_pf(kind, length) / 4) * 4
        sizes.append(Size("bias", f"decap_{node}_um", width, "um",
                          f"{share:g} x {loads[node]:.2f} pF / Cox at L = {length:g} um, "
                          f"{gate_capacitance_pf(kind, width * length):.2f} pF", "decoupling of section 4.5",
                          spice=f"w_decap_{node}"))
    sizes.append(Size("bias", "decap_length_um", 1.0, "um", "long enough that its channel resistance is "
                      "far below the bias node's 1 / gm", "decoupling of section 4.5", spice="l_decap"))

    # power-down and start-up devices
    for name, value, reason in (
            ("pd_switch_n_um", 0.3, "least nfet; it holds a static node of the reference at VSS"),
            ("pd_switch_p_um", 0.5, "small pfet; it holds the mirror's gate at VDD"),
            ("pd_pull_n_um", 1.0, f"pulls VBN's {loads['vbn']:.1f} pF to VSS within tens of ns"),
            ("pd_pull_p_um", 1.0, f"pulls VBP's {loads['vbp']:.1f} pF to VDD within tens of ns"),
            ("pd_length_um", 0.13, "the kit's least gate length"),
            ("startup_sense_w_um", 2.0, "takes the start node low once the resistor carries current"),
            ("startup_sense_l_um", 0.5, "longer than least, so its threshold matches the sense nfet's"),
            ("startup_kick_w_um", 0.3, "pulls the mirror's gate down from VDD while the start node is high"),
            ("startup_kick_l_um", 0.5, "weak, so a start node left a little high draws little"),
            ("startup_pull_w_um", 0.15, "the kit's least width for the start-up pull-up")):
        sizes.append(Size("bias", name, value, "um", reason, "start-up and power-down of section 4.5",
                          spice=name.removesuffix("_um")))

    # switches
    sizes.append(Size("bias", "trim_switch_um", 4.0, "um",
                      f"nmos at L = 0.13 um in series with each trim group; its source sits on VBN, so at "
                      f"ss -40 C code 7 it has 0.07 V of overdrive and a 1 um switch dropped 0.589 V, "
                      f"starving its {max(trim.bits)} units", "review-20261223-0746", spice="w_trim_switch"))
    sizes.append(Size("bias", "startup_pull_l_um", 10.0, "um",
                      "two 0.15 um pfets of this length in series keep the start-up pull-up near 0.1 uA",
                      run, spice="l_startup"))
    return sizes


# ---------------------------------------------------------------- samplers, stop path and encoder

LEAD_STAGES         = 3
END_STAGES          = 2
ROW_STAGES          = LEAD_STAGES + 1 + STAGES + END_STAGES
LENGTH_UM           = 0.13
MIN_NMOS_UM         = 0.3
MIN_PMOS_UM         = 0.46           # the kit cell's pfet to nfet ratio on the smallest nfet
CODE_BITS           = 6
TREE_BRANCHES       = (2, 4, 4)      # stop tree fan-out by level, 32 sampler clocks
CHAIN_CAP_LENGTH_UM = 1.0
WIDTH_STEP_UM       = 0.05

# The input gate's nfet is wider than the input inverter's so that rising
# and falling data share one aperture. The width was found by simulation at
# tt, 27 C with every clock of the gate on phases 2 and 3.
INPUT_GATE_NMOS_UM  = 0.8


def kit_source(measured, name):
    value = measured.table(f"{name}.source")
    if not isinstance(value, str) or not value:
        raise SizingError(f"{name} in {measured.path.name} names no source")
    return value


def rising(measured, name):
    values = measured.numbers(name)
    if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
        raise SizingError(f"measured figure {name} must rise from one entry to the next")
    return values


def width(value, least):
    """Width rounded up to 10 nm, never below the given least."""
    return max(least, math.ceil(round(value * 100, 6)) / 100)


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def moving(edge):
    return "rising" if edge == "rise" else "falling"


class Inverter:
    """sg13g2_inv_1 of the kit's Liberty, scaled in width to any inverter."""

    TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

    def __init__(self, measured):
        self.source = kit_source(measured, "kit_inverter")
        cell = measured.table("kit_inverter.cell")
        if not isinstance(cell, str) or not cell:
            raise SizingError(f"kit_inverter in {measured.path.name} names no cell")
        self.label = f"kit Liberty, {cell}"
        number = measured.number
        self.nmos = number("kit_inverter.nmos_width_um")
        self.pmos = number("kit_inverter.pmos_width_um")
        self.input = number("kit_inverter.input_ff")
        low, high = number("kit_inverter.slew_low_pct"), number("kit_inverter.slew_high_pct")
        if not low < high < 100:
            raise SizingError(f"kit_inverter slew thresholds {low:g} % and {high:g} % are not in order")
        self.swing_mv = (high - low) / 100 * VDD * 1000
        self.slews = rising(measured, "kit_inverter.input_slew_ps")
        self.loads = rising(measured, "kit_inverter.load_ff")
        size = len(self.slews) * len(self.loads)
        self.tables = {name: measured.numbers(f"kit_inverter.{name}_ps", size) for name in self.TABLES}
        self.ratio = self.pmos / self.nmos
        self.gate_ff_um = self.input / (self.nmos + self.pmos)
        self.drain_ff_um = max(self.own_load(edge) for edge in ("rise", "fall")) / (self.nmos + self.pmos)

    def own_load(self, edge):
        """Zero-load intercept of the transition at the two largest loads and the fastest input."""
        table = self.tables[f"{edge}_transition"]
        columns = len(self.loads)
        near, far = table[columns - 2], table[columns - 1]
        slope = (far - near) / (self.loads[-1] - self.loads[-2])
        load = near / slope - self.loads[-2]
        if load <= 0:
            raise SizingError(f"kit_inverter {edge}_transition_ps gives no output capacitance")
        return load

    def lookup(self, name, slew_ps, load_ff):
        """Bilinear in input slew and load; inputs faster than the table take its first row."""
        slew_ps = max(slew_ps, self.slews[0])
        if not (slew_ps <= self.slews[-1] and self.loads[0] <= load_ff <= self.loads[-1]):
            raise SizingError(f"input slew {slew_ps:.1f} ps and load {load_ff:.2f} fF lie outside the "
                              f"tables of {self.label}")
        row = min(max(index for index, value in enumerate(self.slews) if value <= slew_ps), len(self.slews) - 2)
        column = min(max(index for index, value in enumerate(self.loads) if value <= load_ff), len(self.loads) - 2)
        table, columns = self.tables[name], len(self.loads)
        across = (load_ff - self.loads[column]) / (self.loads[column + 1] - self.loads[column])
        down = (slew_ps - self.slews[row]) / (self.slews[row + 1] - self.slews[row])
        near = [table[(row + step) * columns + column] * (1 - across) + table[(row + step) * columns + column + 1]
                * across for step in (0, 1)]
        return near[0] * (1 - down) + near[1] * down

    def edge(self, edge, nmos, pmos, load_ff, slew_ps):
        """Delay and transition (ps) of an inverter's output edge."""
        scale = pmos / self.pmos if edge == "rise" else nmos / self.nmos
        load = load_ff / scale
        return (self.lookup(f"cell_{edge}", slew_ps, load),
                self.lookup(f"{edge}_transition", slew_ps, load))

    def input_ff(self, nmos, pmos):
        return self.gate_ff_um * (nmos + pmos)

    def drain_ff(self, total_width_um):
        return self.drain_ff_um * total_width_um

    def slope(self, transition_ps):
        """Mid-rail slope (mV/ps) of an edge of this transition."""
        return self.swing_mv / transition_ps

    def sized(self, input_ff):
        """Inverter of this input capacitance at the kit cell's ratio."""
        nmos = width(input_ff / (self.gate_ff_um * (1 + self.ratio)), MIN_NMOS_UM)
        return nmos, width(nmos * self.ratio, MIN_PMOS_UM)


@dataclass
class Step:
    name: str
    edge: str                         # output edge
    delay: float
    transition: float


def walk(cells, stages, edge, slew_ps):
    """Delays along a chain of inverters (name, nmos, pmos, load), first output edge given."""
    steps = []
    for name, nmos, pmos, load in stages:
        delay, slew_ps = cells.edge(edge, nmos, pmos, load, slew_ps)
        steps.append(Step(name, edge, delay, slew_ps))
        edge = opposite(edge)
    return steps


def threshold_sigma_mv(measured, nmos, pmos, length=LENGTH_UM):
    """Root sum of an nfet's and a pfet's threshold sigma, which bounds their trip point's."""
    kit_source(measured, "kit_mismatch")
    sigma_n = measured.number("kit_mismatch.nmos_vt_mv_um") / math.sqrt(nmos * length)
    sigma_p = measured.number("kit_mismatch.pmos_vt_mv_um") / math.sqrt(pmos * length)
    return math.hypot(sigma_n, sigma_p)


def unstarved_scale(measured):
    """Corner factor of unstarved delays, taken from the stage's floor.

    Every unstarved delay is scaled by the same factor, so a condition
    between two unstarved paths that holds at tt holds at every corner.
    Only conditions against the starved line change over the corners.
    """
    floors = measured.corners("stage.floor_ps")
    return {corner: floors[corner] / floors[TYPICAL] for corner in CORNERS}


def wire_ff_um(measured):
    kit_source(measured, "kit_wire")
    number = measured.number
    return (number("kit_wire.metal2_width_um") * number("kit_wire.metal2_area_af_um2")
            + 2 * number("kit_wire.metal2_perimeter_af_um")) / 1000


def gate_pitch_um(measured):
    number = measured.number
    return number("kit_wire.gate_um") + number("kit_wire.contact_um") + 2 * number("kit_wire.contact_gate_um")


# The searches below are kept per Measured object and Targets, so a Measured
# must not be changed after its first use.
@functools.lru_cache(maxsize=8)
def calibration(measured, targets):
    """Trim, and the stage delay (ps) at every corner's calibrated code."""
    trim = choose_trim(measured, targets)
    stage = {}
    for corner in CORNERS:
        code = trim.calibrated(corner, targets.line_min_ns)
        if code is None:
            raise SizingError(f"no code reaches line_min_ns = {targets.line_min_ns:g} ns at {corner}")
        stage[corner] = trim.delays[corner][code] * 1000 / STAGES
    return trim, stage


# ---------------------------------------------------------------- samplers

def aperture_budget(measured, targets):
    """Largest aperture sigma (ps) and the figures behind it."""
    codes = STAGES
    if not 0 < targets.linearity_yield < 1:
        raise SizingError(f"linearity_yield = {targets.linearity_yield:g} must lie between 0 and 1")
    miss = 1 - targets.linearity_yield ** (1 / codes)
    spread = NormalDist().inv_cdf(1 - miss / 2)
    random = (targets.dnl_limit_lsb - targets.dnl_systematic_lsb) / spread
    if random <= 0:
        raise SizingError(f"dnl_systematic_lsb = {targets.dnl_systematic_lsb:g} leaves nothing of "
                          f"dnl_limit_lsb = {targets.dnl_limit_lsb:g} for mismatch")
    lsb = targets.aperture_lsb_ps
    starved = lsb - measured.number(f"stage.floor_ps.{TYPICAL}")
    if starved <= 0:
        raise SizingError(f"aperture_lsb_ps = {lsb:g} ps lies below the stage floor")
    mismatch = max(measured.number("stage.mismatch_nfet_pct"), measured.number("stage.mismatch_pfet_pct"))
    stage = starved * mismatch / 100
    total = random * lsb
    if stage >= total:
        raise SizingError(f"the stage's own spread {stage:.2f} ps takes the whole DNL budget at "
                          f"aperture_lsb_ps = {lsb:g} ps")
    budget = math.sqrt(total ** 2 - stage ** 2) / math.sqrt(2)
    return budget, dict(miss=miss, spread=spread, random=random, total=total, stage=stage, starved=starved,
                        mismatch=mismatch)


def stage_edges(measured):
    """Transitions (ps) of the stage's falling and rising outputs at their slowest.

    After the switch closes, the output and its starved drain move
    together on the starving current, so I / (C_out + C_drain) is the
    slowest slope the edge can have near mid-rail.
    """
    measured.run("stage_edge")
    number = measured.number
    swing = 0.6 * VDD
    fall = 1000 * swing * (number("stage_edge.output_fall_ff") + number("stage_edge.drain_x_ff")) \
        / number("stage_edge.current_nfet_ua")
    rise = 1000 * swing * (number("stage_edge.output_rise_ff") + number("stage_edge.drain_y_ff")) \
        / number("stage_edge.current_pfet_ua")
    return {"fall": fall, "rise": rise}


@dataclass
class Sampler:
    input: tuple                      # input inverter, nfet and pfet (um)
    gate: tuple                       # input gate, nfet and pfet (um)
    clock1: tuple
    clock2: tuple
    clock3: tuple
    input_ff: float
    taps: dict                        # data edge: Step of the tap inverter
    tree: list                        # (name, nmos, pmos, load) from the stop buffer to the leaves
    steps: list                       # Steps from the stop buffer to the third clock inverter
    terms: dict                       # data edge: [(name, sigma mV, slope mV/ps)]
    aperture: dict                    # data edge: sigma (ps)


def tree_stages(measured, cells, root_ff, leaf_ff):
    """Stop buffer and three tree levels of equal effort, with their wires."""
    measured.run("row")
    number = measured.number
    span = STAGES * number("row.stage_pitch_um")

    # Each sampler row spans 16 samplers at twice the stage pitch. Level 1
    # reaches both rows across about one row height, level 2 spreads over
    # 3/4 of the span to four drivers at its eighths, and level 3 over 3/4
    # of a quarter span to four samplers.
    wires = (number("row.height_um"), 0.75 * span, 0.1875 * span)
    per_um = wire_ff_um(measured)
    effort = (math.prod(TREE_BRANCHES) * leaf_ff / root_ff) ** (1 / len(TREE_BRANCHES))
    inputs = [root_ff]
    for branches in TREE_BRANCHES[:-1]:
        inputs.append(effort * inputs[-1] / branches)
    sizes = [cells.sized(load) for load in inputs]
    loads = [branches * following + wire * per_um for branches, following, wire in
             zip(TREE_BRANCHES, [cells.input_ff(*size) for size in sizes[1:]] + [leaf_ff], wires)]
    stages = [("stop buffer", number("stage.nmos_width_um"), number("stage.pmos_width_um"),
               cells.input_ff(*sizes[0]))]
    stages += [(f"tree {level + 1}", *size, load) for level, (size, load) in enumerate(zip(sizes, loads))]
    return stages, effort


def sampler_design(measured, targets, nmos):
    cells = Inverter(measured)
    number = measured.number
    pmos = width(nmos * cells.ratio, MIN_PMOS_UM)

    # The tap drives only the input inverter's gates. The master's input gate
    # sits behind it, so its drains and its clock kick never load the tap.
    input_ff = cells.input_ff(nmos, pmos)
    edges = stage_edges(measured)
    tap_n, tap_p = number("stage.nmos_width_um"), number("stage.pmos_width_um")
    taps = {}
    for data, stage_edge in (("rise", "fall"), ("fall", "rise")):
        delay, transition = cells.edge(data, tap_n, tap_p, input_ff, edges[stage_edge])
        taps[data] = Step("tap", data, delay, transition)

    # Local clock inverters. Phase 1 drives the slave's gates, phase 2 one device of every gate and
    # phase 3 the master's pfet of the input gate and nfet of the feedback gate. The third is smallest,
    # the second of equal effort with the first.
    clock1 = (MIN_NMOS_UM, MIN_PMOS_UM)
    clock3 = (MIN_NMOS_UM, MIN_PMOS_UM)
    first_ff = cells.input_ff(*clock1)
    phase1 = cells.gate_ff_um * (MIN_NMOS_UM + MIN_PMOS_UM)
    gate_nmos = max(nmos, INPUT_GATE_NMOS_UM)
    phase2 = cells.gate_ff_um * (gate_nmos + 2 * MIN_PMOS_UM + MIN_NMOS_UM) + cells.input_ff(*clock3)
    phase3 = cells.gate_ff_um * (pmos + MIN_NMOS_UM)
    second_ff = (-phase1 + math.sqrt(phase1 ** 2 + 4 * phase2 * first_ff)) / 2
    clock2 = cells.sized(second_ff)

    # stop buffer, tree and local clock, stop edge falling at the last stage of the stop delay
    tree, _ = tree_stages(measured, cells, input_ff, first_ff)
    local = [("clock 1", *clock1, phase1 + cells.input_ff(*clock2)), ("clock 2", *clock2, phase2),
             ("clock 3", *clock3, phase3)]
    steps = walk(cells, tree + local, "rise", edges["fall"])
    leaf, first, second, third = steps[-4], steps[-3], steps[-2], steps[-1]

    terms, aperture = {}, {}
    for data, tap in taps.items():
        terms[data] = [
            ("input inverter", threshold_sigma_mv(measured, nmos, pmos), cells.slope(tap.transition)),
            ("input gate", threshold_sigma_mv(measured, gate_nmos, pmos),
             cells.slope(max(second.transition, third.transition))),
            ("clock 1", threshold_sigma_mv(measured, *clock1), cells.slope(leaf.transition)),
            ("clock 2", threshold_sigma_mv(measured, *clock2), cells.slope(first.transition)),
            ("clock 3", threshold_sigma_mv(measured, *clock3), cells.slope(second.transition)),
        ]
        aperture[data] = math.sqrt(sum((sigma / slope) ** 2 for _, sigma, slope in terms[data]))
    return Sampler((nmos, pmos), (gate_nmos, pmos), clock1, clock2, clock3, input_ff, taps, tree, steps, terms,
                   aperture)


@functools.lru_cache(maxsize=8)
def choose_sampler(measured, targets):
    """Narrowest input inverter whose aperture sigma meets the budget on both data edges."""
    budget, _ = aperture_budget(measured, targets)
    best = None
    for step in range(60):
        design = sampler_design(measured, targets, round(MIN_NMOS_UM + step * WIDTH_STEP_UM, 2))
        worst = max(design.aperture.values())
        if worst <= budget:
            return design
        if best is None or worst < max(best.aperture.values()):
            best = design
    raise SizingError(f"no input inverter meets the aperture budget of {budget:.2f} ps set by linearity_yield = "
                      f"{targets.linearity_yield:g}, dnl_limit_lsb = {targets.dnl_limit_lsb:g}, "
                      f"dnl_systematic_lsb = {targets.dnl_systematic_lsb:g} and aperture_lsb_ps = "
                      f"{targets.aperture_lsb_ps:g}; the best, {best.input[0]:g} / {best.input[1]:g} um, "
                      f"reaches {max(best.aperture.values()):.2f} ps")


def samplers(measured, targets):
    run = measured.run("stage")
    edge_run = measured.run("stage_edge")
    cells = Inverter(measured)
    budget, parts = aperture_budget(measured, targets)
    design = choose_sampler(measured, targets)
    nmos, pmos = design.input
    edges = stage_edges(measured)
    studied = measured.number("stage.tap_load_ff")
    sizes = []

    def add(name, value, unit, hand, source, spice=""):
        sizes.append(Size("samplers", name, value, unit, hand, source, simulated=False, spice=spice))

    # aperture budget
    add("aperture_budget_ps", budget, "ps",
        f"yield {targets.linearity_yield:g} over {STAGES} codes: {parts['miss']:.2%} a code, "
        f"{parts['spread']:.2f} sigma, sigma(DNL) = ({targets.dnl_limit_lsb:g} - "
        f"{targets.dnl_systematic_lsb:g}) / {parts['spread']:.2f} = {parts['random']:.3f} LSB; stage "
        f"{parts['starved']:.1f} ps x {parts['mismatch']:.2f} % = {parts['stage']:.2f} ps; sqrt("
        f"{parts['total']:.2f}^2 - {parts['stage']:.2f}^2) / 1.41 at {targets.aperture_lsb_ps:g} ps",
        f"architecture plan, section 4.6; {run}")

    # tap slope, computed by hand because no run records it
    for data, stage_edge in (("rise", "fall"), ("fall", "rise")):
        tap = design.taps[data]
        add(f"tap_slope_{data}_mv_ps", cells.slope(tap.transition), "mV/ps",
            f"no run records it: tap inverter into {design.input_ff:.2f} fF, stage output {moving(stage_edge)} "
            f"in {edges[stage_edge]:.0f} ps (I / (C_out + C_drain)), tap {data}s in {tap.transition:.1f} ps",
            f"{cells.label}; {edge_run}")

    # input inverter and input gate
    sigma = threshold_sigma_mv(measured, nmos, pmos)
    add("input_n_um", nmos, "um",
        f"narrowest in {WIDTH_STEP_UM:g} um steps that meets {budget:.2f} ps, sigma(Vt) = {sigma:.1f} mV",
        "aperture budget", spice="w_sampler_in_n")
    add("input_p_um", pmos, "um", f"{cells.ratio:.2f} x the nfet, as the kit cell", "aperture budget",
        spice="w_sampler_in_p")
    add("input_gate_n_um", design.gate[0], "um",
        f"wider than the input inverter's {nmos:g} um so that rising and falling data "
        "share one aperture", "simulated balance at tt, 27 C", spice="w_sampler_tg_n")
    add("input_gate_p_um", design.gate[1], "um", "as the input inverter", "aperture budget",
        spice="w_sampler_tg_p")
    add("storage_n_um", MIN_NMOS_UM, "um", "other gates, latches and output at the smallest width",
        "architecture plan, section 4.6", spice="w_sampler_n")
    add("storage_p_um", MIN_PMOS_UM, "um", "other gates, latches and output at the smallest width",
        "architecture plan, section 4.6", spice="w_sampler_p")
    add("slave_input_n_um", MIN_NMOS_UM, "um", "inverter from the master's output into the slave's gate, "
        "smallest, so the slave's old charge stays off the master", "architecture plan, section 4.6",
        spice="w_sampler_slave_n")
    add("slave_input_p_um", MIN_PMOS_UM, "um", "smallest", "architecture plan, section 4.6",
        spice="w_sampler_slave_p")

    # local clock inverters
    local = (("clock1", design.clock1, design.steps[-3]), ("clock2", design.clock2, design.steps[-2]),
             ("clock3", design.clock3, design.steps[-1]))
    hands = {"clock1": "smallest, the tree's leaf load",
             "clock2": "equal effort with clock 1 into four gates and clock 3",
             "clock3": "smallest, into the input gate's pfet and the feedback gate's nfet, crossing with clock 2"}
    for name, size, step in local:
        hand = hands[name]
        add(f"{name}_n_um", size[0], "um", f"{hand}, {step.edge}s in {step.transition:.1f} ps",
            cells.label, spice=f"w_sampler_ck{name[-1]}_n")
        add(f"{name}_p_um", size[1], "um", f"{cells.ratio:.2f} x the nfet", cells.label,
            spice=f"w_sampler_ck{name[-1]}_p")

    # aperture of each data edge
    for data in ("rise", "fall"):
        terms = ", ".join(f"{name} {sigma:.1f} mV / {slope:.1f} mV/ps" for name, sigma, slope in
                          design.terms[data])
        add(f"aperture_{data}_ps", design.aperture[data], "ps",
            f"{moving(data)} data: root sum of {terms}, budget {budget:.2f} ps", f"{cells.label}; kit mismatch")

    # tap load against the line's study
    add("input_ff", design.input_ff, "fF",
        f"input inverter gates {cells.input_ff(nmos, pmos):.2f} fF = {design.input_ff / studied:.2f} x the "
        f"{studied:g} fF of the stage study, which leaves {studied - design.input_ff:.2f} fF for the strap",
        f"{cells.label}; {run}")
    return sizes


# ---------------------------------------------------------------- stop path

@dataclass
class Timing:
    stop_stages: int
    buffers: int                      # inverters between the pulse gate and IN
    lead: dict                        # corner: leading-edge difference (ps), code-0 bin
    hold: dict                        # corner: trailing-edge difference (ps)
    stop_unstarved_ps: float          # stop buffer, tree and local clock at tt
    flip_flop: tuple                  # output inverter of the arm and stop flip-flops
    chain_ps: float                   # one chain stage at tt
    chain_transition_ps: float
    counts: dict                      # event: chain stages
    rest: dict                        # corner: line at rest after the stop (ps)
    words: dict                       # corner: one-hot words settled after the stop (ps)
    clear_set_by: str
    measured_bin: tuple               # schematic code-0 bin (ps), its count, aim (ps), buffer (ps)
    arm_buffers: int                  # inverters from the arm flip-flop to the stop flip-flop
    drivers: list                     # eval driver stages (nmos, pmos)
    driver_ps: float                  # eval tap to eval net, rising, tt


def gate_inverter(nmos, pmos, stack_n, stack_p):
    """Equivalent inverter of a gate with stacks of stack_n nfets and stack_p pfets."""
    return nmos / stack_n, pmos / stack_p


def code0_room(lead, hold, stage, window):
    """Smallest margin (ps) over the corners to the code-0 bin's limits and to the hold, and its corner."""
    low, high = window
    margins = {corner: min(lead[corner] - low * stage[corner], high * stage[corner] - lead[corner], hold[corner])
               for corner in lead}
    corner = min(margins, key=margins.get)
    return margins[corner], corner


def chain_stage(cells, load_ff):
    """Settled delay and transition of a chain of smallest inverters, each with a load capacitor."""
    load = load_ff + cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM)
    steps = walk(cells, [("chain", MIN_NMOS_UM, MIN_PMOS_UM, load)] * 24, "rise", cells.slews[0])
    return (steps[-1].delay + steps[-2].delay) / 2, max(steps[-1].transition, steps[-2].transition)


def chain_counts(stage_ps, scale, rest, words, targets, driver_ps=0.0):
    """Chain stages to every event, and the condition that set the clear.

    The eval net lags its chain tap by the eval driver (driver_ps at tt),
    so the tap is counted for the net to rise near eval_ns and after the
    words have settled at every corner.
    """
    fastest = min(scale.values())
    settled = max(math.ceil(((words[corner] + targets.timing_margin_ps) / scale[corner] - driver_ps) / stage_ps)
                  for corner in CORNERS)
    counts = {"eval": max(1, round((targets.eval_ns * 1000 - driver_ps) / stage_ps), settled),
              "latch": round(targets.latch_ns * 1000 / stage_ps)}
    counts["valid"] = counts["latch"] + math.ceil(targets.valid_after_latch_ps / (stage_ps * fastest))
    needs = {f"next CLK edge ({targets.clock_period_ns:g} ns)":
             (targets.clock_period_ns * 1000 + targets.timing_margin_ps) / (stage_ps * fastest)}
    for corner in CORNERS:
        needs[f"line at rest at {corner} ({rest[corner] / 1000:.2f} ns)"] = \
            (rest[corner] + targets.timing_margin_ps) / (stage_ps * scale[corner])
    clear_set_by = max(needs, key=needs.get)
    counts["clear"] = max(counts["valid"] + 1, math.ceil(needs[clear_set_by]))
    if not counts["eval"] < counts["latch"]:
        raise SizingError(f"latch_ns = {targets.latch_ns:g} ns leaves no chain stage after the evaluate at "
                          f"stage {counts['eval']} (eval_ns = {targets.eval_ns:g} ns, words settled)")
    return counts, clear_set_by


def schematic_buffers(measured, targets, scale):
    """IN buffer count moved by whole pairs from the schematic's code-0 bin at tt.

    The bin is all unstarved, so it scales with the floor over the corners.
    It is aimed at half the least of every corner's fastest-code LSB over
    that corner's floor ratio, which centres it at the corner where it is
    tightest.
    """
    measured.run("stop_path")
    number = measured.number
    count = number("stop_path.in_buffers")
    if count != int(count) or int(count) % 2:
        raise SizingError(f"stop_path.in_buffers = {count:g} must be an even count")
    bin_ps = number("stop_path.code0_bin_ps", positive=False)
    inverter_ps = number("stop_path.buffer_ps")
    trim, _ = calibration(measured, targets)
    room = {corner: min(trim.delays[corner]) * 1000 / STAGES / scale[corner] for corner in CORNERS}
    aim = 0.5 * min(room.values())
    buffers = int(count) + 2 * round((aim - bin_ps) / (2 * inverter_ps))
    if buffers < 0:
        raise SizingError(f"the code-0 bin of {bin_ps:g} ps at {int(count)} IN buffers needs fewer than none")
    return buffers, (bin_ps, int(count), aim, inverter_ps)


def arm_buffers(measured, targets, scale):
    """Inverters that delay the arm flip-flop's output into the stop flip-flop.

    Fewer IN buffers would narrow the code-0 bin but take the same time off
    tap 1's hold margin. Delaying the stop flip-flop's data instead moves
    the shortest accepted interval out and leaves the hold margin alone.
    """
    count = int(measured.number("stop_path.in_buffers"))
    moved, (_, _, aim, inverter_ps) = schematic_buffers(measured, targets, scale)
    arm = int(measured.number("stop_path.arm_buffers", positive=False)) + count - moved
    if arm < 0:
        raise SizingError(f"the code-0 bin asks for {arm} arm buffers, fewer than none")
    return count, arm


@functools.lru_cache(maxsize=8)
def timing(measured, targets):
    cells = Inverter(measured)
    number = measured.number
    sampler = choose_sampler(measured, targets)
    _, stage = calibration(measured, targets)
    scale = unstarved_scale(measured)
    edges = stage_edges(measured)
    imbalance = {corner: number(f"stage_edge.output_imbalance_pct.{corner}", positive=False) / 100
                 for corner in CORNERS}
    factor = extraction_factor(measured)

    # the input path's starved stages, matched on the stop side
    stop_stages = LEAD_STAGES + 2
    stop_side = sum(step.delay for step in sampler.steps[1:])
    stop_buffer = sampler.steps[0]

    # tap 1 against the stop buffer, which sees the same load
    tap_fall = cells.edge("fall", number("stage.nmos_width_um"), number("stage.pmos_width_um"),
                          sampler.input_ff, edges["rise"])[0]

    # pulse gate, NOR2 of arm_b and stop, then an even count of smallest inverters into IN
    line_input = cells.input_ff(2 * number("stage.nmos_width_um"), 2 * number("stage.pmos_width_um"))
    gate = gate_inverter(MIN_NMOS_UM, 2 * MIN_PMOS_UM, 1, 2)
    gate_drain = cells.drain_ff(MIN_NMOS_UM + 2 * MIN_PMOS_UM)
    smallest = cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM)
    best = None
    for buffers in range(0, 21, 2):
        stages = [("pulse gate", *gate, (smallest if buffers else line_input) + gate_drain)]
        stages += [("IN buffer", MIN_NMOS_UM, MIN_PMOS_UM, smallest if index < buffers - 1 else line_input)
                   for index in range(buffers)]
        leading = sum(step.delay for step in walk(cells, stages, "rise", cells.slews[0]))
        trailing = sum(step.delay for step in walk(cells, stages, "fall", cells.slews[0]))
        lead, hold = {}, {}
        for corner in CORNERS:
            lead[corner] = (leading - stop_side) * scale[corner]
            hold[corner] = ((trailing + tap_fall - stop_buffer.delay - stop_side) * scale[corner]
                            - imbalance[corner] * stage[corner])
        room, worst = code0_room(lead, hold, stage, targets.offset_code0_lsb)
        if best is None or room > best[0]:
            best = (room, worst, buffers, lead, hold, trailing)
    room, worst, buffers, lead, hold, trailing = best
    measured_bin, arm = None, 0
    if "stop_path" in measured.data:
        _, measured_bin = schematic_buffers(measured, targets, scale)
        buffers, arm = arm_buffers(measured, targets, scale)
    elif room <= 0:
        raise SizingError(f"no count of IN buffers keeps the code-0 bin inside offset_code0_lsb = "
                          f"{targets.offset_code0_lsb} with a hold margin at every corner; the best "
                          f"({buffers}) gives {lead[worst] / stage[worst]:.2f} LSB and "
                          f"{hold[worst]:.1f} ps at {worst}")

    # flip-flop output inverter, fan-out of four on the stop flip-flop's load
    stop_load = line_input + cells.input_ff(MIN_NMOS_UM, 2 * MIN_PMOS_UM) + 2 * smallest
    flip_flop = cells.sized(stop_load / 4)

    # self-timed chain, its stage taken from the schematic where it has been run
    chain_ps, chain_transition = chain_stage(cells, targets.chain_load_ff)
    if "stop_path" in measured.data:
        chain_ps = number("stop_path.chain_stage_ps")
    rest = {corner: trailing * scale[corner] + ROW_STAGES * stage[corner] * factor for corner in CORNERS}
    trim, _ = calibration(measured, targets)
    slowest = {corner: trailing * scale[corner] + ROW_STAGES * max(trim.delays[corner]) * 1000 / STAGES * factor
               for corner in CORNERS}
    one_hot = gate_inverter(4 * MIN_NMOS_UM, MIN_PMOS_UM, 4, 1)
    settle = walk(cells, [("slave", MIN_NMOS_UM, MIN_PMOS_UM, smallest),
                          ("output", MIN_NMOS_UM, MIN_PMOS_UM, 3 * cells.input_ff(4 * MIN_NMOS_UM, MIN_PMOS_UM)),
                          ("one-hot", *one_hot, smallest + cells.drain_ff(4 * MIN_NMOS_UM + 4 * MIN_PMOS_UM))],
                  "rise", sampler.steps[-1].transition)
    unstarved = stop_buffer.delay + stop_side + sum(step.delay for step in settle)
    words = {corner: stop_stages * stage[corner] + unstarved * scale[corner] for corner in CORNERS}
    drivers = eval_drivers(measured, cells)
    driver_ps = eval_net(measured, cells, drivers, MIN_PMOS_UM, chain_transition, "rise")[0]
    counts, clear_set_by = chain_counts(chain_ps, scale, rest, words, targets, driver_ps)

    # Taps that fall after the stop sit at odd stages and the clear's NAND at
    # an even one, because the chain starts with a NOR of the stop.
    for event in ("eval", "latch", "valid"):
        counts[event] += 1 - counts[event] % 2
    counts["clear"] += counts["clear"] % 2

    # PD cuts the bias once a pulse at the slowest code has left the line
    drain = max(math.ceil((slowest[corner] + targets.timing_margin_ps) / (chain_ps * scale[corner]))
                for corner in CORNERS)
    counts["drain"] = max(counts["clear"], drain + drain % 2)
    return Timing(stop_stages, buffers, lead, hold, stop_side, flip_flop, chain_ps, chain_transition, counts,
                  rest, words, clear_set_by, measured_bin, arm, drivers, driver_ps)


def hold_bits(measured, targets, rest):
    """Counter bits of the start-up hold, counted in CLK periods after PD falls.

    The hold covers the later starving current's settling at the slowest
    corner of the start-up figures and the line's rest time, with a margin
    for extraction. A counter of CLK edges does not move with the corner.
    """
    run = measured.run("startup")
    settled = {}
    for device in ("nfet", "pfet"):
        table = measured.table(f"startup.{device}_settle_ns")
        if not isinstance(table, dict) or not table:
            raise SizingError(f"startup.{device}_settle_ns must be a table of corners")
        for corner in table:
            settled[(device, corner)] = measured.number(f"startup.{device}_settle_ns.{corner}")
    worst = max(settled, key=settled.get)
    need_ns = (settled[worst] + max(rest.values()) / 1000) * targets.hold_margin
    bits = max(1, math.ceil(math.log2(need_ns / targets.clock_period_ns)))
    return bits, need_ns, worst, settled[worst], run


def stop_path(measured, targets):
    run = measured.run("stage")
    cells = Inverter(measured)
    sampler = choose_sampler(measured, targets)
    _, stage = calibration(measured, targets)
    scale = unstarved_scale(measured)
    result = timing(measured, targets)
    sizes = []

    def add(name, value, unit, hand, source, spice=""):
        sizes.append(Size("stop", name, value, unit, hand, source, simulated=False, spice=spice))

    # starved stop delay
    difference = abs(LEAD_STAGES + 2 - result.stop_stages)
    add("stop_delay_stages", result.stop_stages, "stages",
        f"input path {LEAD_STAGES} lead + replica + stage 1 = {LEAD_STAGES + 2} starved stages and the tap "
        f"(5.7 to 5.9 stage delays); {result.stop_stages} row stages on VBN and VBP with their taps loaded "
        f"alike, the last tap the stop buffer, starved parts {difference} stages apart",
        "Design review, finding 33", spice="stop_stages")

    # stop tree
    tree = sampler.tree[1:]
    _, effort = tree_stages(measured, cells, sampler.input_ff, cells.input_ff(*sampler.clock1))
    for level, (name, nmos, pmos, load) in enumerate(tree, 1):
        add(f"tree{level}_n_um", nmos, "um",
            f"level {level} of {len(tree)}, fan-out {TREE_BRANCHES[level - 1]}, effort {effort:.2f}, "
            f"{load:.2f} fF with wire" if level > 1 else
            f"input {sampler.input_ff:.2f} fF, the sampler's, so the stop buffer loads as a tap; fan-out "
            f"{TREE_BRANCHES[0]}, {load:.2f} fF with wire", f"{cells.label}; row layout",
            spice=f"w_tree{level}_n")
        add(f"tree{level}_p_um", pmos, "um", f"{cells.ratio:.2f} x the nfet", cells.label,
            spice=f"w_tree{level}_p")
    steps = ", ".join(f"{step.name} {step.delay:.1f}" for step in sampler.steps[1:])
    add("stop_unstarved_ps", result.stop_unstarved_ps, "ps", f"tt: {steps} ps, the stop buffer matched by tap 1",
        cells.label)

    # residue generator
    plan = "architecture plan, section 4.2"
    add("pulse_gate_n_um", MIN_NMOS_UM, "um", "NOR2 of arm_b and stop, smallest nfets", plan, spice="w_pulse_n")
    add("pulse_gate_p_um", 2 * MIN_PMOS_UM, "um", "two in series at twice the smallest pfet", plan,
        spice="w_pulse_p")
    low = min(CORNERS, key=lambda corner: result.lead[corner] / stage[corner])
    high = max(CORNERS, key=lambda corner: result.lead[corner] / stage[corner])
    tight = min(CORNERS, key=lambda corner: result.hold[corner])
    if result.measured_bin is not None:
        bin_ps, count, aim, inverter_ps = result.measured_bin
        add("in_buffers", result.buffers, "stages",
            "kept at the schematic's count for tap 1's hold margin", measured.run("stop_path"),
            spice="in_buffers")
        add("arm_buffers", result.arm_buffers, "stages",
            f"code-0 bin {bin_ps:g} ps at tt with {count} IN buffers and "
            f"{measured.number('stop_path.arm_buffers', positive=False):g} arm buffers on the schematic, "
            f"aimed at {aim:.1f} ps "
            f"(half the least fastest-code LSB over its floor ratio), {inverter_ps:g} ps a buffer",
            measured.run("stop_path"), spice="arm_buffers")
    else:
        add("in_buffers", result.buffers, "stages",
            f"smallest inverters before IN, count with the most room: code-0 bin {result.lead[low] / stage[low]:.2f} "
            f"LSB at {low} to {result.lead[high] / stage[high]:.2f} LSB at {high}, hold "
            f"{result.hold[tight]:.1f} ps at {tight} (aperture and hold time taken as zero)",
            f"{cells.label}; {run}", spice="in_buffers")

    # arm and stop flip-flops, clock gate
    add("flip_flop_out_n_um", result.flip_flop[0], "um",
        "output inverter at fan-out 4 on stop delay, pulse gate, chain and STOP buffer", cells.label,
        spice="w_ff_out_n")
    add("flip_flop_out_p_um", result.flip_flop[1], "um", f"{cells.ratio:.2f} x the nfet", cells.label,
        spice="w_ff_out_p")
    add("flip_flop_n_um", MIN_NMOS_UM, "um", "arm and stop, the sampler's cell with clear nfets, smallest",
        plan, spice="w_ff_n")
    add("flip_flop_p_um", MIN_PMOS_UM, "um", "smallest", plan, spice="w_ff_p")
    add("clock_gate_n_um", 2 * MIN_NMOS_UM, "um",
        "NAND2 of CLK and the enable latched while CLK is low, two in series at twice the smallest", plan,
        spice="w_cg_n")
    add("clock_gate_p_um", MIN_PMOS_UM, "um", "smallest, latch and clock inverter alike", plan, spice="w_cg_p")

    # start-up hold
    bits, need_ns, (device, corner), settle, startup_run = hold_bits(measured, targets, result.rest)
    add("hold_bits", bits, "bits",
        f"{device} current settles {settle:g} ns after PD falls at {corner}, plus the line's rest "
        f"{max(result.rest.values()) / 1000:.2f} ns, x {targets.hold_margin:g} = {need_ns:.0f} ns; "
        f"2^{bits} CLK periods = {2 ** bits * targets.clock_period_ns:g} ns", startup_run, spice="hold_bits")

    # self-timed chain
    fastest = min(CORNERS, key=scale.get)
    slowest = max(CORNERS, key=scale.get)
    capacitor = math.ceil(targets.chain_load_ff / 1000 / gate_capacitance_pf("nmos", CHAIN_CAP_LENGTH_UM)
                          / WIDTH_STEP_UM) * WIDTH_STEP_UM
    add("chain_cap_w_um", capacitor, "um",
        f"nmos gate of {targets.chain_load_ff:g} fF at L = {CHAIN_CAP_LENGTH_UM:g} um on every chain stage",
        "kit models, toxo", spice="w_chain_cap")
    add("chain_cap_l_um", CHAIN_CAP_LENGTH_UM, "um", "the length of the bias decoupling", "kit models, toxo",
        spice="l_chain_cap")
    load = targets.chain_load_ff + cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM)
    note = sum(cells.edge(edge, MIN_NMOS_UM, MIN_PMOS_UM, load, cells.slews[0])[0] for edge in ("rise", "fall")) / 2
    if "stop_path" in measured.data:
        add("chain_stage_ps", result.chain_ps, "ps",
            f"the schematic's clear after the stop over its {result.counts['clear']} stages at tt, against "
            f"{note:.0f} ps by the kit's cell; "
            f"x {scale[fastest]:.3f} at {fastest}, x {scale[slowest]:.3f} at {slowest} (floor ratio)",
            measured.run("stop_path"))
    else:
        add("chain_stage_ps", result.chain_ps, "ps",
            f"smallest inverter into {targets.chain_load_ff:g} fF and the next, {note:.0f} ps at the "
            f"{cells.slews[0]:g} ps input of note 11 and {result.chain_ps:.0f} ps on its own "
            f"{result.chain_transition_ps:.0f} ps edges; x {scale[fastest]:.3f} at {fastest}, "
            f"x {scale[slowest]:.3f} at {slowest} (floor ratio)",
            f"{cells.label} (Notes on the kit, note 11); {run}")
    late = max(CORNERS, key=lambda corner: result.words[corner] / scale[corner])
    for event, aim in (("eval", f"eval net about {targets.eval_ns:g} ns after its driver, after the words "
                                f"({result.words[late] / 1000:.2f} ns at {late})"),
                       ("latch", f"about {targets.latch_ns:g} ns"),
                       ("valid", f"{targets.valid_after_latch_ps:g} ps after the latch at {fastest}"),
                       ("clear", f"after the {result.clear_set_by}"),
                       ("drain", "PD cuts the bias after a pulse at the slowest code has left the line, "
                                 "an even count")):
        lag = result.driver_ps if event == "eval" else 0.0
        times = " / ".join(f"{(result.counts[event] * result.chain_ps + lag) * scale[corner] / 1000:.2f}"
                           for corner in (fastest, TYPICAL, slowest))
        add(f"chain_{event}_stages", result.counts[event], "stages",
            f"{aim}: {times} ns at {fastest} / {TYPICAL} / {slowest}", f"{cells.label}; {run}",
            spice=f"chain_{event}")
    return sizes


# ---------------------------------------------------------------- encoder

@dataclass
class Rom:
    pulldown: float
    precharge: float
    bitline_ff: float
    evaluate: list                    # Steps from the eval tap to the bit line
    evaluate_ps: float
    precharge_ps: float
    window_ps: float
    drivers: list                     # eval driver stages (nmos, pmos)
    wordline: tuple


def pulldowns():
    """Pull-down nfets on each bit line: word line k drives the bits of code k."""
    return [sum(word >> bit & 1 for word in range(1, STAGES + 1)) for bit in range(CODE_BITS)]


def bitline_ff(measured, cells, pulldown, precharge):
    wire = STAGES * gate_pitch_um(measured) * wire_ff_um(measured)
    return (max(pulldowns()) * cells.drain_ff(pulldown) + cells.drain_ff(precharge)
            + cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM) + wire)


def eval_load_ff(measured, cells, precharge):
    """One NAND4 input per word, the precharge gates and the wire along the ROM."""
    return (STAGES * cells.input_ff(4 * MIN_NMOS_UM, MIN_PMOS_UM) + CODE_BITS * cells.gate_ff_um * precharge
            + STAGES * gate_pitch_um(measured) * wire_ff_um(measured))


def eval_drivers(measured, cells):
    """Inverters of equal effort from a smallest one to the eval net, at fan-out near 4."""
    load = eval_load_ff(measured, cells, MIN_PMOS_UM)
    start = cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM)
    count = max(1, round(math.log(load / start, 4)))
    effort = (load / start) ** (1 / count)
    return [(MIN_NMOS_UM, MIN_PMOS_UM)] + [cells.sized(start * effort ** index) for index in range(1, count)]


def eval_net(measured, cells, drivers, precharge, slew_ps, edge):
    """Delay and Step list from the chain tap to the eval net's given edge."""
    loads = [cells.input_ff(*size) for size in drivers[1:]] + [eval_load_ff(measured, cells, precharge)]
    stages = [(f"eval {index + 1}", *size, load) for index, (size, load) in enumerate(zip(drivers, loads))]
    first = edge if len(drivers) % 2 else opposite(edge)
    steps = walk(cells, stages, first, slew_ps)
    return sum(step.delay for step in steps), steps


def rom_design(measured, cells, chain, pulldown, precharge):
    bitline = bitline_ff(measured, cells, pulldown, precharge)
    one_hot = gate_inverter(4 * MIN_NMOS_UM, MIN_PMOS_UM, 4, 1)
    wordline_load = max(bin(word).count("1") for word in range(1, STAGES + 1)) * cells.gate_ff_um * pulldown
    wordline = cells.sized(wordline_load / 4)

    # eval net rising, then the selected word and its bit lines
    driver, drive = eval_net(measured, cells, chain.drivers, precharge, chain.chain_transition_ps, "rise")
    stages = [("one-hot", *one_hot, cells.input_ff(*wordline) + cells.drain_ff(4 * MIN_NMOS_UM + 4 * MIN_PMOS_UM)),
              ("word line", *wordline, wordline_load),
              ("bit line", pulldown, MIN_PMOS_UM, bitline)]
    steps = walk(cells, stages, "fall", drive[-1].transition)
    evaluate = sum(step.delay for step in steps) + 0.5 * steps[-1].transition
    window = (chain.counts["latch"] - chain.counts["eval"]) * chain.chain_ps - driver

    # precharge from 0 V to 80 %, on the falling eval net
    fall = eval_net(measured, cells, chain.drivers, precharge, chain.chain_transition_ps, "fall")[1][-1]
    delay, transition = cells.edge("rise", MIN_NMOS_UM, precharge, bitline, fall.transition)
    return Rom(pulldown, precharge, bitline, steps, evaluate, delay + 0.5 * transition, window, chain.drivers,
               wordline)


def precharge_stages(chain):
    """Eval ends one stage after the latch closes, and the next stop comes after the clear at the earliest."""
    counts = chain.counts
    return counts["clear"] + counts["eval"] - counts["latch"] - 1


@functools.lru_cache(maxsize=8)
def choose_rom(measured, targets):
    cells = Inverter(measured)
    chain = timing(measured, targets)
    precharge_window = precharge_stages(chain) * chain.chain_ps
    best = None
    for step in range(40):
        pulldown = round(MIN_NMOS_UM + step * WIDTH_STEP_UM, 2)
        design = rom_design(measured, cells, chain, pulldown, MIN_PMOS_UM)
        if design.evaluate_ps + targets.timing_margin_ps <= design.window_ps:
            break
        if best is None or design.evaluate_ps - design.window_ps < best.evaluate_ps - best.window_ps:
            best = design
    else:
        raise SizingError(f"no pull-down discharges a bit line within the {best.window_ps:.0f} ps from the "
                          f"eval net to latch_ns = {targets.latch_ns:g} ns less timing_margin_ps; the best, "
                          f"{best.pulldown:g} um, takes {best.evaluate_ps:.0f} ps")
    for step in range(40):
        precharge = round(MIN_PMOS_UM + step * WIDTH_STEP_UM, 2)
        design = rom_design(measured, cells, chain, pulldown, precharge)
        if design.precharge_ps + targets.timing_margin_ps <= precharge_window \
                and design.evaluate_ps + targets.timing_margin_ps <= design.window_ps:
            return design
    raise SizingError(f"no precharge pfet restores a bit line within the {precharge_window:.0f} ps before the "
                      f"next evaluate (eval_ns = {targets.eval_ns:g} ns) less timing_margin_ps")


def encoder(measured, targets):
    cells = Inverter(measured)
    chain = timing(measured, targets)
    rom = choose_rom(measured, targets)
    sizes = []

    def add(name, value, unit, hand, source, spice=""):
        sizes.append(Size("encoder", name, value, unit, hand, source, simulated=False, spice=spice))

    # one-hot gates and word-line drivers
    add("one_hot_n_um", 4 * MIN_NMOS_UM, "um",
        "NAND4 of t_k, tb_(k+1), tb_(k+2) and eval, four in series at four times the smallest",
        "architecture plan, section 4.7", spice="w_onehot_n")
    add("one_hot_p_um", MIN_PMOS_UM, "um", "smallest", "architecture plan, section 4.7", spice="w_onehot_p")
    add("wordline_n_um", rom.wordline[0], "um",
        f"fan-out 4 on {max(bin(word).count('1') for word in range(1, STAGES + 1))} pull-down gates", cells.label,
        spice="w_wl_n")
    add("wordline_p_um", rom.wordline[1], "um", f"{cells.ratio:.2f} x the nfet", cells.label, spice="w_wl_p")
    for index, (nmos, pmos) in enumerate(rom.drivers, 1):
        add(f"eval{index}_n_um", nmos, "um",
            f"stage {index} of {len(rom.drivers)} of equal effort into {STAGES} NAND4 inputs, "
            f"{CODE_BITS} precharge gates and the wire", cells.label, spice=f"w_eval{index}_n")
        add(f"eval{index}_p_um", pmos, "um", f"{cells.ratio:.2f} x the nfet", cells.label,
            spice=f"w_eval{index}_p")

    # ROM
    counts = pulldowns()
    wire = STAGES * gate_pitch_um(measured) * wire_ff_um(measured)
    add("rom_pulldowns", max(counts), "nfets",
        f"words 1 to {STAGES} on bit lines 0 to {CODE_BITS - 1}: {', '.join(map(str, counts))}",
        "architecture plan, section 4.7")
    add("rom_bitline_ff", rom.bitline_ff, "fF",
        f"{max(counts)} drains x {rom.pulldown:g} um x {cells.drain_ff_um:.3f} fF/um + precharge drain "
        f"{cells.drain_ff(rom.precharge):.2f} + output inverter {cells.input_ff(MIN_NMOS_UM, MIN_PMOS_UM):.2f} + "
        f"{STAGES} x {gate_pitch_um(measured):.2f} um of metal2 {wire:.2f} fF", f"{cells.label}; kit wire")
    add("rom_pulldown_um", rom.pulldown, "um",
        f"narrowest in {WIDTH_STEP_UM:g} um steps that discharges the bit line within the window",
        cells.label, spice="w_rom_pd")
    add("rom_precharge_um", rom.precharge, "um",
        f"narrowest that restores the bit line before the next evaluate", cells.label, spice="w_rom_pre")
    steps = ", ".join(f"{step.name} {step.delay:.0f}" for step in rom.evaluate)
    add("rom_evaluate_ps", rom.evaluate_ps, "ps",
        f"tt: {steps} ps and half the bit line's {rom.evaluate[-1].transition:.0f} ps fall to 20 %, against "
        f"{rom.window_ps:.0f} ps from evaluate to latch", cells.label)
    add("rom_precharge_ps", rom.precharge_ps, "ps",
        f"tt: 0 V to 80 % against {precharge_stages(chain) * chain.chain_ps:.0f} ps from the end of eval, "
        f"one stage after the latch, to the earliest next evaluate", cells.label)
    return sizes


# ---------------------------------------------------------------- whole block

def size(measured=None, targets=None):
    measured = measured or Measured()
    targets = targets or Targets()
    sizing = Sizing()
    sizes, strips = line(measured, targets)
    sizing.sizes += sizes
    sizing.strips += strips
    sizes, trim = bias(measured, targets)
    sizing.sizes += sizes
    sizing.trim = trim
    sizing.sizes += bias_devices(measured, targets, trim)
    for part in (samplers, stop_path, encoder):
        sizing.sizes += part(measured, targets)
    return sizing


@functools.lru_cache(maxsize=1)
def trim_mirror():
    """Reference, base and binary units of the trim mirror primitive, from measured.toml."""
    trim = choose_trim(Measured(), Targets())
    return trim.reference, trim.base, trim.bits


@dataclass(frozen=True)
class RowStrips:
    """Finger widths of the buffer row's four strips and their two gate lengths (um)."""
    nstarving_width: float
    nmos_width: float
    pmos_width: float
    pstarving_width: float
    length: float
    starving_length: float
    starving_fingers: int


def line_strips(measured):
    """The line's strips of the sizing, named as the buffer row's parameters."""
    fingers = measured.number("stage.starving_fingers")
    if fingers != int(fingers):
        raise SizingError(f"measured figure stage.starving_fingers = {fingers:g} is not a whole number")
    _, strips = line(measured, Targets())
    named = {strip.name: strip for strip in strips}
    nstarving, nmos, pmos, pstarving = (named[name] for name in (
        "starving nfet", "switch and tap nfets", "switch and tap pfets", "starving pfet"))
    return RowStrips(nstarving.width_um, nmos.width_um, pmos.width_um, pstarving.width_um,
                     nmos.length_um, nstarving.length_um, nstarving.fingers)


@functools.lru_cache(maxsize=1)
def row_strips():
    """Strips of the buffer row primitive and the stage schematic, from measured.toml."""
    return line_strips(Measured(MEASURED))


SI = {"um": 1e-6, "uA": 1e-6, "ps": 1e-12, "ns": 1e-9, "pF": 1e-12, "fF": 1e-15, "mV": 1e-3}


def spice_parameters(sizing):
    lines = ["* sizing.spice : block sizes as parameters, written by jiatap/tdc/sizing.py"]
    named = [size for size in sizing.sizes if size.spice]
    width = max(len(size.spice) for size in named)
    for size in named:
        scale = SI.get(size.unit, 1.0)
        lines.append(f".param {size.spice.ljust(width)} = {size.value * scale:.6g}")
    trim = sizing.trim
    lines.append(f".param {'trim_reference'.ljust(width)} = {trim.reference}")
    lines.append(f".param {'trim_base'.ljust(width)} = {trim.base}")
    return "\n".join(lines) + "\n"


def layout_table(sizing):
    lines = ["# sizes for the layout, written by jiatap/tdc/sizing.py",
             "part,name,kind,width_um,length_um,fingers"]
    for strip in sizing.strips:
        lines.append(f"{strip.part},{strip.name},{strip.kind},{strip.width_um:g},{strip.length_um:g},"
                     f"{strip.fingers}")
    trim = sizing.trim
    for name, count in (("trim reference", trim.reference), ("trim base", trim.base)) + tuple(
            (f"trim bit {bit}", weight) for bit, weight in enumerate(trim.bits)):
        lines.append(f"bias,{name},pmos,units,,{count}")
    return "\n".join(lines) + "\n"


def report(sizing, targets=None):
    targets = targets or Targets()
    rows = [("Part", "Size", "Value", "Hand calculation", "From", "")]
    for size in sizing.sizes:
        value = f"{size.value:.4g} {size.unit}"
        rows.append((size.part, size.name, value, size.hand, size.source,
                     "" if size.simulated else "not simulated yet"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]

    trim = sizing.trim
    text += ["", f"Line delay (ns) of every code, base {trim.base} and reference {trim.reference} units:"]
    text.append("corner    " + " ".join(f"{code:>6d}" for code in trim.codes) + "  calibrated")
    for corner in CORNERS:
        delays = trim.delays[corner]
        code = trim.calibrated(corner, targets.line_min_ns)
        text.append(f"{corner:<9s} " + " ".join(f"{delay:6.3f}" for delay in delays) + f"  {code}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatap.tdc.sizing")
    parser.add_argument("--measured", default=str(MEASURED))
    parser.add_argument("--spice", help="write the parameters to this file")
    parser.add_argument("--table", help="write the layout table to this file")
    options = parser.parse_args(argv)
    try:
        sizing = size(Measured(options.measured))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report(sizing), end="")
    for path, text in ((options.spice, spice_parameters(sizing)), (options.table, layout_table(sizing))):
        if path:
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
