# ============================================================================
# stop_path.py : code-0 offset and hold margin of the stop path
# ============================================================================
import math
import re
from pathlib import Path

from jiatap.tdc import calibration

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ("corner", "code", "offset_lsb", "hold_margin_ps")
OFFSET_LIMITS = (0.0, 1.0)            # offset_code0, in LSB
HOLD_MIN_PS = 0.0                     # hold_margin


class StopPathError(ValueError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StopPathError(f"{name} = {value!r} is not a number")
    return float(value)


def offset_lsb(lsb_ps, threshold_ps, accept_ps):
    """Offset o in LSB: the code-0 bin runs from the shortest accepted interval to tap 1's threshold.

    The bin is LSB - o wide, so o = 1 - (threshold - accept) / LSB.
    """
    lsb_ps = finite("lsb_ps", lsb_ps)
    if lsb_ps <= 0:
        raise StopPathError(f"lsb_ps = {lsb_ps} must be above zero")
    return 1.0 - (finite("threshold_ps", threshold_ps) - finite("accept_ps", accept_ps)) / lsb_ps


def hold_margin_ps(trail_ps, hold_ps):
    """Tap 1's trailing edge after sampler 1's clock, less the sampler's hold time for that edge."""
    return finite("trail_ps", trail_ps) - finite("hold_ps", hold_ps)


def misses(rows):
    """Every row outside offset_code0 or hold_margin, with the reason."""
    low, high = OFFSET_LIMITS
    found = []
    for row in rows:
        offset, hold = finite("offset_lsb", row["offset_lsb"]), finite("hold_margin_ps", row["hold_margin_ps"])
        if not low <= offset <= high:
            found.append((row["corner"], row["code"], f"offset {offset:.3f} LSB outside {low:g} to {high:g}"))
        if not hold > HOLD_MIN_PS:
            found.append((row["corner"], row["code"], f"hold margin {hold:.1f} ps not above {HOLD_MIN_PS:g} ps"))
    return found


def extremes(rows):
    """Least and greatest offset and least hold margin, each with its corner and code."""
    if not rows:
        raise StopPathError("no rows")
    least = min(rows, key=lambda row: row["offset_lsb"])
    greatest = max(rows, key=lambda row: row["offset_lsb"])
    tight = min(rows, key=lambda row: row["hold_margin_ps"])
    return least, greatest, tight


def codes(corner_codes, line_min_ns=2.0):
    """The calibrated code with the slowest and the fastest, each once."""
    code = calibration.calibrated(corner_codes, line_min_ns)
    if code is None:
        raise StopPathError(f"no code reaches {line_min_ns:g} ns")
    return sorted({min(calibration.CODES), code, max(calibration.CODES)})


# ---------------------------------------------------------------- table

def write_table(path, rows, run):
    lines = [f"# stop path of run {run}, written by benches/stop_path_study.py", ",".join(COLUMNS)]
    for row in rows:
        lines.append(f"{row['corner']},{row['code']},{finite('offset_lsb', row['offset_lsb']):.4f},"
                     f"{finite('hold_margin_ps', row['hold_margin_ps']):.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise StopPathError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    run = re.match(r"^# stop path of run (\S+), written by ", lines[0]) if lines else None
    if not run:
        raise StopPathError(f"{path} does not begin with the line naming its run")
    if len(lines) < 3 or tuple(lines[1].split(",")) != COLUMNS:
        raise StopPathError(f"{path} does not have the columns {', '.join(COLUMNS)} and a row")
    rows, seen = [], set()
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise StopPathError(f"line {number} of {path} has {len(cells)} fields")
        corner, code = cells[0], cells[1]
        if not code.isdigit() or int(code) not in calibration.CODES:
            raise StopPathError(f"line {number} of {path}: code '{code}' is not 0 to 7")
        if (corner, int(code)) in seen:
            raise StopPathError(f"line {number} of {path}: {corner} code {code} appears twice")
        seen.add((corner, int(code)))
        try:
            values = [float(text) for text in cells[2:]]
        except ValueError:
            raise StopPathError(f"line {number} of {path} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StopPathError(f"line {number} of {path} holds a field that is not finite")
        rows.append({"corner": corner, "code": int(code), "offset_lsb": values[0], "hold_margin_ps": values[1]})
    return {"run": run.group(1), "rows": rows}
