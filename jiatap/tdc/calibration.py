# ============================================================================
# calibration.py : trim table, calibrated codes and their LSB margins
# ============================================================================
import math
import re
from pathlib import Path

COLUMNS = ("corner", "code", "line_delay_ns", "lsb_ps", "ibias_ua", "branches_ua", "reference_ua", "chain_ua")
CODES = range(8)
LSB_LIMIT_PS = 85.0
LSB_GOAL_PS = 70.0


class CalibrationError(ValueError):
    pass


def read_table(path, corners=None):
    """Rows of a trim table by corner and code; every corner needs all eight codes."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"trim table {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    run = re.match(r"^# trim table of run (\S+),", lines[0]) if lines else None
    if not run:
        raise CalibrationError(f"{path} does not begin with the line naming its run")
    if len(lines) < 2 or tuple(lines[1].split(",")) != COLUMNS:
        raise CalibrationError(f"{path} does not have the columns {', '.join(COLUMNS)}")

    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise CalibrationError(f"line {number} of {path} has {len(cells)} fields, not {len(COLUMNS)}")
        corner, code = cells[0], cells[1]
        if not code.isdigit() or int(code) not in CODES:
            raise CalibrationError(f"line {number} of {path}: code '{code}' is not 0 to 7")
        row = {}
        for name, text in zip(COLUMNS[2:], cells[2:]):
            try:
                value = float(text)
            except ValueError:
                raise CalibrationError(f"line {number} of {path}: {name} '{text}' is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise CalibrationError(f"line {number} of {path}: {name} = {text} must be above zero")
            row[name] = value
        codes = table.setdefault(corner, {})
        if int(code) in codes:
            raise CalibrationError(f"line {number} of {path}: {corner} code {code} appears twice")
        codes[int(code)] = row

    for corner in corners or table:
        missing = [code for code in CODES if code not in table.get(corner, {})]
        if missing:
            raise CalibrationError(f"{path} lacks {corner} code{'s' if len(missing) > 1 else ''} "
                                   f"{', '.join(map(str, missing))}")
    return {"run": run.group(1), "corners": table}


def calibrated(codes, line_min_ns=2.0):
    """The largest code whose line delay reaches line_min_ns, or None."""
    passing = [code for code, row in codes.items() if row["line_delay_ns"] >= line_min_ns]
    return max(passing) if passing else None


def margins(table, line_min_ns=2.0, limit_ps=LSB_LIMIT_PS, goal_ps=LSB_GOAL_PS):
    """Calibrated code, line delay, LSB and its margins at every corner."""
    found = {}
    for corner, codes in table["corners"].items():
        code = calibrated(codes, line_min_ns)
        if code is None:
            found[corner] = {"code": None, "met": False}
            continue
        row = codes[code]
        found[corner] = {"code": code, "line_delay_ns": row["line_delay_ns"], "lsb_ps": row["lsb_ps"],
                         "limit_margin_ps": limit_ps - row["lsb_ps"], "goal_margin_ps": goal_ps - row["lsb_ps"],
                         "met": row["lsb_ps"] <= limit_ps}
    return found


def steps(codes):
    """Delay ratio of every pair of adjacent codes, slower over faster."""
    return [codes[code]["line_delay_ns"] / codes[code + 1]["line_delay_ns"] for code in list(CODES)[:-1]]


def summary(table, sizing=None, targets=None):
    line_min = targets.line_min_ns if targets else 2.0
    found = margins(table, line_min)
    text = [f"Calibrated codes of run {table['run']} (largest code with a line delay of at least {line_min:g} ns):",
            "corner    code  line (ns)  LSB (ps)  to 85 ps  to 70 ps  largest step"]
    for corner, entry in found.items():
        largest = max(steps(table["corners"][corner]))
        if entry["code"] is None:
            text.append(f"{corner:<9s} none  {'':>9s}  {'':>8s}  {'miss':>8s}  {'miss':>8s}  {largest:.3f}")
            continue
        text.append(f"{corner:<9s} {entry['code']:>4d}  {entry['line_delay_ns']:9.3f}  {entry['lsb_ps']:8.2f}  "
                    f"{entry['limit_margin_ps']:+8.2f}  {entry['goal_margin_ps']:+8.2f}  {largest:.3f}")
    if sizing is not None:
        text.append("")
        text.append("Line delay against the sizing's estimate from the stage sweep (ns, simulated / estimate):")
        for corner, codes in table["corners"].items():
            estimate = sizing.trim.delays.get(corner)
            if estimate is None:
                continue
            pairs = " ".join(f"{codes[code]['line_delay_ns'] / estimate[code]:.3f}" for code in CODES)
            text.append(f"{corner:<9s} {pairs}")
    return "\n".join(text) + "\n"
