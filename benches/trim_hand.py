#!/usr/bin/env python3
# ============================================================================
# trim_hand.py : unit counts of the trim codes against the bench
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap import sim  # noqa: E402

# units of weight of the reference and the base group, and of TRIM bits 0 to 2
REFERENCE = 7
BASE = 4
BITS = (1, 2, 4)
CODES = range(2 ** len(BITS))

# The extracted bench is at most 2.83 % off every count with no mismatch
# (ff, 125 C, run trim-final-20261223-0721), the same sign at every code. One unit
# lost at code 7 is 9.1 % and OUT1 swapped with OUT2 moves codes 5 and 6 by
# +11.1 % and -10.0 %, which stay outside 5 % with that error added.
TOLERANCE = 0.05

# the bench's worst error against the one worked here (percentage points)
AGREEMENT = 0.01

FIGURES = ("in_ua", *(f"code{code}_ua" for code in CODES), "code_error_pct")


class HandError(ValueError):
    pass


# ---------------------------------------------------------------- hand count

def units(code):
    """Units of weight that code K switches on: the base group and its set bits."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise HandError(f"trim code {code!r} must be a whole number from 0 to {len(CODES) - 1}")
    return BASE + sum(weight for bit, weight in enumerate(BITS) if code >> bit & 1)


def compare(figures):
    """Ratio of every code's current to a unit of IN against its count.

    Returns the rows (code, units, ratio, error), the worst row, whether every
    code lies within the tolerance and whether the bench's worst error agrees.
    """
    reference = figures["in_ua"]
    if reference <= 0:
        raise HandError(f"input current {reference} uA must be positive")
    unit = reference / REFERENCE
    rows = []
    for code in CODES:
        count = units(code)
        ratio = figures[f"code{code}_ua"] / unit
        rows.append((code, count, ratio, ratio / count - 1))
    worst = max(rows, key=lambda row: abs(row[3]))
    inside = all(abs(error) <= TOLERANCE for _, _, _, error in rows)
    agrees = abs(abs(worst[3]) * 100 - figures["code_error_pct"]) <= AGREEMENT
    return rows, worst, inside, agrees


# ---------------------------------------------------------------- bench log

def read_figures(text):
    """The bench's 'name = value' lines; every figure of the hand check must be there once."""
    try:
        return sim.parse_figures(text, FIGURES, "the bench log")
    except sim.SimError as error:
        raise HandError(str(error)) from None


def check(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no bench log at {path}")
    figures = read_figures(path.read_text())
    rows, worst, inside, agrees = compare(figures)

    print(f"{path}")
    print(f"{'code':>6}{'units':>7}{'current (uA)':>14}{'ratio':>9}{'error (%)':>11}")
    for code, count, ratio, error in rows:
        print(f"{code:>6}{count:>7}{figures[f'code{code}_ua']:>14.4f}{ratio:>9.4f}{error * 100:>+11.3f}")
    print(f"worst error {abs(worst[3]) * 100:.3f} % at code {worst[0]}, bench code_error_pct "
          f"{figures['code_error_pct']:.4f}")
    if not agrees:
        print(f"bench code_error_pct is more than {AGREEMENT} points away from the worst error worked here")
    verdict = "agree" if inside else "disagree"
    print(f"codes {verdict} with their unit counts within {TOLERANCE:.0%}: {path}")
    return inside and agrees


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/trim_hand.py")
    commands = parser.add_subparsers(dest="command", required=True)
    checked = commands.add_parser("check", help="compare trim bench logs with the unit count of every code")
    checked.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)

    # every log is read, so one bad corner does not hide another
    status = 0
    for log in arguments.logs:
        try:
            if not check(log):
                status = 1
        except HandError as error:
            print(f"error: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
