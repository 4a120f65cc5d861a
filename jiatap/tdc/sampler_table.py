# ============================================================================
# sampler_table.py : sampler figures per corner, Monte Carlo and hand sigma
# ============================================================================
import math
import re
import statistics
from pathlib import Path

from jiatap.tdc.sizing import CORNERS, LENGTH_UM, Measured

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "runs/sampler.csv"
MONTE_CARLO = ROOT / "runs/sampler_mc.csv"
TRIP = ROOT / "runs/sampler_trip.csv"
SLOPES = ROOT / "runs/sampler_slopes.csv"

COLUMNS = ("corner", "aperture_rise_ps", "aperture_fall_ps", "hold_rise_ps", "hold_fall_ps", "clk_to_q_rise_ps",
           "clk_to_q_fall_ps", "slope_rise_mv_ps", "slope_fall_mv_ps")
MC_COLUMNS = ("seed", "aperture_rise_ps", "aperture_fall_ps")
TRIP_COLUMNS = ("corner", "trip_v", "gm_n_us", "gm_p_us")
SLOPE_COLUMNS = ("edge", "slope_db_mv_ps", "slope_ckn_mv_ps", "slope_c1_mv_ps", "slope_c2_mv_ps", "slope_c3_mv_ps")
POSITIVE = ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "slope_rise_mv_ps", "slope_fall_mv_ps", "trip_v", "gm_n_us",
            "gm_p_us") + SLOPE_COLUMNS[1:]
BANNER = re.compile(r"^# .*written by benches/sampler_study\.py, run (sampler-study-\d{8}-\d{4})$")


class TableError(ValueError):
    pass


# ---------------------------------------------------------------- files

def read_rows(path, columns):
    """Run name and rows of a study CSV: banner line, header, then one row a line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    banner = BANNER.match(lines[0]) if lines else None
    if not banner:
        raise TableError(f"{path} does not begin with the line naming its run")
    if len(lines) < 2 or tuple(lines[1].split(",")) != columns:
        raise TableError(f"{path} does not have the columns {', '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split(",")
        if len(cells) != len(columns):
            raise TableError(f"line {number} of {path} has {len(cells)} fields, not {len(columns)}")
        row = {columns[0]: cells[0].strip()}
        for name, text in zip(columns[1:], cells[1:]):
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"line {number} of {path}: {name} '{text}' is not a number") from None
            if not math.isfinite(value) or (name in POSITIVE and value <= 0):
                raise TableError(f"line {number} of {path}: {name} = {text} is out of range")
            row[name] = value
        rows.append((number, row))
    return banner.group(1), rows


def read_table(path=TABLE, corners=CORNERS):
    """Figures of every corner, e.g. table['corners']['ss_-40']['hold_fall_ps']."""
    run, rows = read_rows(path, COLUMNS)
    table = {}
    for number, row in rows:
        corner = row.pop("corner")
        if corner not in CORNERS:
            raise TableError(f"line {number} of {path}: '{corner}' is not a corner")
        if corner in table:
            raise TableError(f"line {number} of {path}: {corner} appears twice")
        table[corner] = row
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return {"run": run, "corners": table}


def read_monte_carlo(path=MONTE_CARLO, samples=40):
    """Apertures by seed; the seeds must run from 1 to samples."""
    run, rows = read_rows(path, MC_COLUMNS)
    seeds = [row["seed"] for _, row in rows]
    if seeds != [str(seed) for seed in range(1, samples + 1)]:
        raise TableError(f"{path} does not hold seeds 1 to {samples} in order")
    return {"run": run, "samples": {int(row.pop("seed")): row for _, row in rows}}


def read_trip(path=TRIP):
    """Trip point and transconductances of the sampler's input inverter at tt, 27 C."""
    run, rows = read_rows(path, TRIP_COLUMNS)
    if len(rows) != 1 or rows[0][1]["corner"] != "tt_27":
        raise TableError(f"{path} must hold exactly one row, tt_27")
    row = dict(rows[0][1])
    row.pop("corner")
    return {"run": run, **row}


def read_slopes(path=SLOPES):
    """Slopes (mV/ps) inside the sampler at tt, 27 C for each data edge, at each node's crossing."""
    run, rows = read_rows(path, SLOPE_COLUMNS)
    edges = [row["edge"] for _, row in rows]
    if sorted(edges) != ["fall", "rise"]:
        raise TableError(f"{path} must hold exactly one row for each data edge, rise and fall")
    return {"run": run, "edges": {row.pop("edge"): row for _, row in rows}}


def hold_fall_either_state_ps(row):
    """Hold time of a falling return after a captured 1 with the slave at either old value.

    With the slave at 1 the return is a falling data edge on a slave that
    holds 1, which is the falling aperture's case, so the greater of the
    two figures holds for both.
    """
    return max(row["hold_fall_ps"], row["aperture_fall_ps"])


# ---------------------------------------------------------------- statistics

def spread(values):
    """Mean and sample sigma."""
    values = list(values)
    if len(values) < 2:
        raise TableError("a spread needs at least two values")
    return statistics.fmean(values), statistics.stdev(values)


def monte_carlo_spread(samples, edge):
    return spread(sample[f"aperture_{edge}_ps"] for sample in samples.values())


# ---------------------------------------------------------------- hand calculation

def trip_sigma_mv(nmos_um, pmos_um, gm_n, gm_p, measured=None):
    """Sigma of the inverter's trip point from both threshold sigmas.

    At the trip point a threshold shift moves the input by its device's
    share of the total transconductance, so each sigma is weighted by
    gm / (gm_n + gm_p).
    """
    measured = measured or Measured()
    if min(nmos_um, pmos_um, gm_n, gm_p) <= 0:
        raise TableError("widths and transconductances must be above zero")
    sigma_n = measured.number("kit_mismatch.nmos_vt_mv_um") / math.sqrt(nmos_um * LENGTH_UM)
    sigma_p = measured.number("kit_mismatch.pmos_vt_mv_um") / math.sqrt(pmos_um * LENGTH_UM)
    return math.hypot(gm_n * sigma_n, gm_p * sigma_p) / (gm_n + gm_p)


def device_sigma_mv(kind, width_um, measured=None):
    """Threshold sigma of one device at the sampler's length."""
    measured = measured or Measured()
    if kind not in ("nmos", "pmos"):
        raise TableError(f"'{kind}' is neither nmos nor pmos")
    if width_um <= 0:
        raise TableError("a width must be above zero")
    return measured.number(f"kit_mismatch.{kind}_vt_mv_um") / math.sqrt(width_um * LENGTH_UM)


def scaled_trip_sigma_mv(nmos_um, pmos_um, trip, reference, measured=None):
    """Trip sigma of an inverter whose transconductances scale by width from the measured reference inverter."""
    reference_n, reference_p = reference
    if min(reference_n, reference_p) <= 0:
        raise TableError("the reference widths must be above zero")
    return trip_sigma_mv(nmos_um, pmos_um, trip["gm_n_us"] * nmos_um / reference_n,
                         trip["gm_p_us"] * pmos_um / reference_p, measured)


def hand_terms(edge, value, trip, slopes, tap_slope, measured=None):
    """Aperture terms (name, sigma mV, slope mV/ps) of one data edge at tt, 27 C.

    Rising data meets the input gate's nfet turning off and the feedback
    gate's pfet turning on, both on clock 2. Falling data meets the gate's
    pfet and the feedback's nfet on clock 3, so clock 3 counts for it alone.
    """
    if edge not in ("rise", "fall"):
        raise TableError(f"'{edge}' is not a data edge")
    reference = (value("input_n_um"), value("input_p_um"))

    def trip_of(prefix):
        return scaled_trip_sigma_mv(value(f"{prefix}_n_um"), value(f"{prefix}_p_um"), trip, reference, measured)

    clock = "c2" if edge == "rise" else "c3"
    gate, feedback = ("nmos", "pmos") if edge == "rise" else ("pmos", "nmos")
    gate_width = value("input_gate_n_um") if gate == "nmos" else value("input_gate_p_um")
    feedback_width = value("storage_n_um") if feedback == "nmos" else value("storage_p_um")
    terms = [("input inverter", trip_of("input"), tap_slope),
             ("master's forward inverter", trip_of("storage"), slopes["slope_db_mv_ps"]),
             (f"input gate {gate[0]}fet", device_sigma_mv(gate, gate_width, measured), slopes[f"slope_{clock}_mv_ps"]),
             (f"feedback gate {feedback[0]}fet", device_sigma_mv(feedback, feedback_width, measured),
              slopes[f"slope_{clock}_mv_ps"]),
             ("clock 1", trip_of("clock1"), slopes["slope_ckn_mv_ps"]),
             ("clock 2", trip_of("clock2"), slopes["slope_c1_mv_ps"])]
    if edge == "fall":
        terms.append(("clock 3", trip_of("clock3"), slopes["slope_c2_mv_ps"]))
    return terms


def root_sum_ps(terms):
    """Aperture sigma (ps) of independent terms, each a sigma over the slope that turns it into time."""
    if not terms:
        raise TableError("a root sum needs at least one term")
    return math.sqrt(sum(hand_aperture_ps(sigma, slope) ** 2 for _, sigma, slope in terms))


def hand_aperture_ps(sigma_mv, slope_mv_ps):
    if sigma_mv <= 0 or slope_mv_ps <= 0:
        raise TableError("the trip sigma and the tap slope must be above zero")
    return sigma_mv / slope_mv_ps


def within_factor(first, second, factor=2.0):
    """True when the two positive figures lie within the factor of each other."""
    if first <= 0 or second <= 0:
        raise TableError("a ratio needs two figures above zero")
    return 1 / factor <= first / second <= factor
