# ============================================================================
# taps.py : trim prediction and tap thresholds of the taps bench
# ============================================================================
import math
import re

from jiatap.sim import NUMBER
from jiatap.tdc import calibration, sampler_table, stop_path
from jiatap.tdc.sizing import CORNERS, STAGES

TAPS = range(STAGES + 1)
PER_LEAF = 4
LEAVES = STAGES // PER_LEAF
LINE_MIN_NS = 2.0
SETUP_MIN_PS = 100.0

# The samplers load the line 1.05 to 1.77 % more than the trim table's 2 fF
# (run stop-path-20261223-1926) and the fit below is within 0.6 % of every
# row, so a code is tried once its predicted delay reaches 2.0 ns less 2.5 %.
# The prediction therefore errs fast, and one code slower mends a miss.
MODEL_MARGIN = 0.025
TRY_NS = LINE_MIN_NS * (1 - MODEL_MARGIN)

# kit parameter that tells the MOS corner apart in the deck
PROCESS_TOXO = {"tt": 1.00, "ss": 1.04, "ff": 0.96}

FIGURE = re.compile(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
START_KEYS = ("done_v", "arm_v", "start_v", "stop_v")


class TapsError(ValueError):
    pass


# ---------------------------------------------------------------- corners

def table_corner(name):
    """Trim and sampler tables write -40 C as '_-40'; signoff writes '_m40'."""
    corner = re.sub(r"_m(\d+)$", r"_-\1", name or "")
    if corner not in CORNERS:
        raise TapsError(f"corner '{name}' is not one of the nine")
    return corner


# ---------------------------------------------------------------- trim model

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise TapsError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                             for index in range(row + 1, size))) / rows[row][row]
    return result


def fit(codes):
    """Line delay (ns) = a + b / I + c / I^2 over one corner's eight codes, I the diode current in uA."""
    points = [(1.0 / row["ibias_ua"], row["line_delay_ns"]) for row in codes.values()]
    if len(points) < 3:
        raise TapsError("a fit needs at least three codes")
    powers = [[inverse ** power for power in range(3)] for inverse, _ in points]
    matrix = [[sum(row[first] * row[second] for row in powers) for second in range(3)] for first in range(3)]
    vector = [sum(row[first] * delay for row, (_, delay) in zip(powers, points)) for first in range(3)]
    return tuple(solve(matrix, vector))


def predict(coefficients, ibias_ua):
    if not ibias_ua > 0:
        raise TapsError(f"bias current {ibias_ua!r} uA is not above zero")
    a, b, c = coefficients
    return a + b / ibias_ua + c / ibias_ua ** 2


def fits(table):
    return {corner: fit(table["corners"][corner]) for corner in CORNERS}


def largest_error(table, found):
    """Largest relative error of the fit over every row of the table."""
    return max(abs(predict(found[corner], row["ibias_ua"]) / row["line_delay_ns"] - 1)
               for corner in CORNERS for row in table["corners"][corner].values())


def predicted_code(delays_ns, try_ns=TRY_NS):
    """Largest code whose predicted delay reaches try_ns, or None."""
    passing = [code for code, delay in enumerate(delays_ns) if delay >= try_ns]
    return max(passing) if passing else None


def model_block(table):
    """The deck's coefficient lines: one block for each corner, chosen by the kit's toxo and the temperature."""
    found = fits(table)
    lines = [f"* fit of run {table['run']}, {len(CORNERS)} corners, written by jiatap/tdc/taps.py"]
    for corner in CORNERS:
        process, temperature = corner.split("_")
        a, b, c = found[corner]
        lines += [f"if abs(toxo - {PROCESS_TOXO[process]:.2f}) lt 0.005",
                  f"  if abs(celsius - ({int(temperature)})) lt 0.5",
                  f"    let fit_a = {a:.6f}",
                  f"    let fit_b = {b:.6f}",
                  f"    let fit_c = {c:.6f}",
                  "  end",
                  "end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figures of the deck

def parse(text):
    """Every 'name = number' line of a run log, each name once.

    Measures (names ending in _s) are printed by ngspice at every transient,
    so they are left out; the deck prints its own figures once at the end.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1).endswith("_s"):
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise TapsError(f"line {number}: {name} = '{value}' is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise TapsError(f"line {number}: {name} = {value} is not finite")
        if name in figures and figures[name] != value:
            raise TapsError(f"line {number}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def need(figures, name):
    if name not in figures:
        raise TapsError(f"the run printed no {name}")
    return figures[name]


def flag(figures, name):
    value = need(figures, name)
    if value not in (0.0, 1.0):
        raise TapsError(f"{name} = {value:g} is neither 0 nor 1")
    return value == 1.0


def started_clear(figures, vdd):
    """The transient must start with the hold ended and the arm, start and stop flip-flops cleared."""
    if need(figures, "done_v") < 0.9 * vdd:
        raise TapsError(f"done_v = {figures['done_v']:g} V: the start-up hold had not ended")
    for name in START_KEYS[1:]:
        if need(figures, name) > 0.1 * vdd:
            raise TapsError(f"{name} = {figures[name]:g} V: the flip-flop did not start cleared")


def leaf(tap):
    """Sampler clock of a tap; the replica's sampler has its clock held, so tap 0 takes SCK0's."""
    return 0 if tap == 0 else (tap - 1) // PER_LEAF


def aperture_ps(sampler, tap):
    """Odd taps rise and even taps (and the replica's) fall at the sampler input."""
    return sampler["aperture_rise_ps"] if tap % 2 else sampler["aperture_fall_ps"]


def thresholds(figures, sampler):
    """theta_k = crossing from HIT - sampler clock from CLK - aperture, in ps; None where a tap never crossed."""
    clocks = [need(figures, f"clock{number}_ps") for number in range(LEAVES)]
    found = []
    for tap in TAPS:
        if flag(figures, f"tap{tap}_crossed"):
            found.append(need(figures, f"tap{tap}_ps") - clocks[leaf(tap)] - aperture_ps(sampler, tap))
        else:
            if f"tap{tap}_ps" in figures:
                raise TapsError(f"tap {tap} is printed both as crossed and as never crossed")
            found.append(None)
    return found


def linearity(theta):
    """LSB (ps), DNL_k and INL_k for k = 1 to 32; a tap that never crossed has a DNL of -1.

    The tap after a missing one takes its DNL from the last threshold that
    exists, so the widened bin shows as well.
    """
    if len(theta) != STAGES + 1:
        raise TapsError(f"{len(theta)} thresholds, not {STAGES + 1}")
    if theta[0] is None or theta[STAGES] is None:
        raise TapsError("tap 0 or tap 32 never crossed, so the LSB is not defined")
    lsb = (theta[STAGES] - theta[0]) / STAGES
    if not lsb > 0:
        raise TapsError(f"the LSB is {lsb:g} ps")
    dnl, inl = {}, {}
    last = theta[0]
    for tap in range(1, STAGES + 1):
        if theta[tap] is None:
            dnl[tap] = -1.0
            continue
        dnl[tap] = (theta[tap] - last) / lsb - 1
        inl[tap] = (theta[tap] - theta[0]) / lsb - tap
        last = theta[tap]
    return lsb, dnl, inl


def worst(values):
    """The entry of largest magnitude, the first of equal ones."""
    if not values:
        raise TapsError("no values to pick the worst from")
    tap = max(values, key=lambda key: (abs(values[key]), -key))
    return tap, values[tap]


def late_taps(figures, theta):
    """Taps whose threshold lies less than 100 ps before the interval, where the long interval reads nothing."""
    interval = need(figures, "interval_ps")
    return [tap for tap, value in enumerate(theta) if value is not None and interval - value < SETUP_MIN_PS]


def results(figures, sampler, vdd):
    """Figures of the taps bench at one corner, in print order."""
    started_clear(figures, vdd)
    code = need(figures, "trim_code")
    if code not in calibration.CODES:
        raise TapsError(f"trim_code = {code:g} is not 0 to 7")
    theta = thresholds(figures, sampler)
    late = late_taps(figures, theta)
    if late:
        raise TapsError(f"taps {', '.join(map(str, late))} cross less than {SETUP_MIN_PS:g} ps before "
                        f"their sampler closes")
    lsb, dnl, inl = linearity(theta)
    dnl_tap, dnl_value = worst(dnl)
    inl_tap, inl_value = worst(inl) if inl else (None, None)
    hold = sampler_table.hold_fall_either_state_ps(sampler)
    out = {"code": int(code),
           "line_delay_ns": (theta[STAGES] - theta[0]) / 1000,
           "lsb_ps": lsb,
           "dnl_lsb": abs(dnl_value),
           "dnl_tap": dnl_tap,
           "missing_codes": sum(1 for tap in theta[1:] if tap is None)}
    if inl_tap is not None:
        out.update({"inl_lsb": abs(inl_value), "inl_tap": inl_tap})
    if theta[1] is not None:
        out["theta1_ps"] = theta[1]
    out["hold_margin_ps"] = stop_path.hold_margin_ps(need(figures, "trail_ps"), hold)
    return out
