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
RESISTOR_STEP_UM = 0.5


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
        """The largest code whose line delay is at least line_min_ns, or None."""
        codes = [code for code in self.codes if self.delays[corner][code] >= line_min_ns]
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


def bias(measured, targets, line_sizes):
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
    segment = round(drawn * current / targets.reference_ua / RESISTOR_STEP_UM) * RESISTOR_STEP_UM
    if abs(drawn - segment) > RESISTOR_STEP_UM / 2:
        raise SizingError(f"the reference run {run} drew {drawn:g} um segments for {current:.2f} uA, the "
                          f"sizing gives {segment:g} um for {targets.reference_ua:g} uA; run the trim study again")
    sizes.append(Size("bias", "r_segment_um", segment, "um",
                      f"{drawn:g} um x {current:.3f} / {targets.reference_ua:g} uA; hand: R = Vgs / Iref = "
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
    unit = number(f"reference.current_ua.{TYPICAL}") / trim.reference
    sizes.append(Size("bias", "reference_units", trim.reference, "units",
                      f"widest room for the unit current: -{trim.down:.0%} / +{trim.up:.0%}", run))
    sizes.append(Size("bias", "base_units", trim.base, "units",
                      f"code 0 = {trim.base} units, code 7 = {trim.units(7)} units, range "
                      f"{trim.units(7) / trim.base:.2f}", run))
    sizes.append(Size("bias", "unit_ua", unit, "uA",
                      f"Iref / {trim.reference} at tt, 27 C", run))
    code = trim.calibrated(TYPICAL, targets.line_min_ns)
    if code is None:
        raise SizingError(f"no code reaches line_min_ns = {targets.line_min_ns:g} ns at {TYPICAL}")
    ibias = unit * trim.units(code)
    loop = trim.reference // 2
    reference = number(f"reference.current_ua.{TYPICAL}")
    ratio = number("stage.ratio")
    chain = reference * (1 + loop / trim.reference) + ibias * (1 + ratio)
    if chain > targets.chain_max_ua:
        raise SizingError(f"bias chain {chain:.1f} uA at tt, 27 C misses chain_max_ua = "
                          f"{targets.chain_max_ua:g} uA")
    sizes.append(Size("bias", "loop_units", loop, "units",
                      f"sense nfet at {loop}/{trim.reference} of Iref for headroom", run))
    sizes.append(Size("bias", "chain_ua", chain, "uA",
                      f"{reference:.2f} x (1 + {loop}/{trim.reference}) + {ibias:.2f} x (1 + {ratio:g}) at code "
                      f"{code}, at most {targets.chain_max_ua:g} uA", run))
    return sizes, trim


# gate oxide of the kit's lv devices (toxo of sg13g2_moslv_mod.lib) and its permittivity
OXIDE_NM = {"nmos": 2.2404, "pmos": 1.9704}
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12


def gate_capacitance_pf(kind, area_um2):
    return OXIDE_PERMITTIVITY / (OXIDE_NM[kind] * 1e-9) * area_um2 * 1e-12 * 1e12


def bias_devices(measured, targets, trim):
    """Switches, start-up and decoupling of the bias chain."""
    run = measured.run("reference")
    sizes = []
    number = measured.number
    units = (2 * STAGES // 16 * 0 + 38)         # stages on the bias: lead, replica, 32 and end stages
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
                          f"{kind} gate oxide", "kit models, toxo"))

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

    # switches
    sizes.append(Size("bias", "trim_switch_um", 1.0, "um",
                      f"nmos at L = 0.13 um in series with each trim group, gate on TRIM, at most "
                      f"{max(trim.bits)} units through it", run, spice="w_trim_switch"))
    sizes.append(Size("bias", "startup_pull_l_um", 10.0, "um",
                      "two 0.15 um pfets of this length in series keep the start-up pull-up near 0.1 uA",
                      run, spice="l_startup"))
    return sizes


# ---------------------------------------------------------------- samplers, stop path and encoder

def samplers(measured, targets):
    return []


def stop_path(measured, targets):
    return []


def encoder(measured, targets):
    return []


# ---------------------------------------------------------------- whole block

def size(measured=None, targets=None):
    measured = measured or Measured()
    targets = targets or Targets()
    sizing = Sizing()
    sizes, strips = line(measured, targets)
    sizing.sizes += sizes
    sizing.strips += strips
    sizes, trim = bias(measured, targets, sizes)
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


def spice_parameters(sizing):
    lines = ["* sizing.spice : block sizes as parameters, written by jiatap/tdc/sizing.py"]
    named = [size for size in sizing.sizes if size.spice]
    width = max(len(size.spice) for size in named)
    for size in named:
        scale = 1e-6 if size.unit == "um" else 1.0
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
