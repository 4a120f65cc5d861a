# ============================================================================
# area.py : shared-diffusion area estimate against the drawn area
# ============================================================================
import argparse
import json
import re
import sys
from pathlib import Path

from ..pcell import ParameterError
from .. import cells as library
from ..tech import KitError, Tech
from .estimates import AreaError
from .ringcheck import open_cell

TOLERANCE = 0.10      # estimate against the drawn bounding box
AGREEMENT = 0.01      # GDS bounding box against signoff's figure


# ---------------------------------------------------------------- measured

def gds_area(path, cell):
    _, found = open_cell(path, cell, AreaError)
    box = found.dbbox()
    if box.empty():
        raise AreaError(f"cell {cell} in {path} is empty")
    return box.width() * box.height()


def reported_area(report, cell):
    path = Path(report)
    if not path.is_file():
        raise AreaError(f"no signoff report at {path}")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AreaError(f"signoff report {path} cannot be read: {error}") from None
    key = f"{cell}.area_um2"
    if not isinstance(figures, dict) or key not in figures:
        raise AreaError(f"signoff report {path} has no figure {key}")
    value = figures[key]
    if not isinstance(value, (int, float)) or value <= 0:
        raise AreaError(f"signoff figure {key} = {value!r} is not an area")
    return float(value)


def within(measured, expected, tolerance):
    if expected <= 0:
        raise AreaError(f"expected area {expected} is not positive")
    return abs(measured - expected) <= tolerance * expected


# ---------------------------------------------------------------- pending rows

PENDING_KEY = "proof:area_estimate"

# a listed miss holds its ratio of signoff's area to the estimate this closely
RATIO_DRIFT = 0.01


def listed_misses(path):
    """Listed ratio of every cell whose estimate miss stands in the pending list.

    A row reads 'proof:area_estimate:CELL  ratio R, reason'.
    """
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no pending list at {path}")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key != PENDING_KEY and not key.startswith(PENDING_KEY + ":"):
            continue
        cell = key.removeprefix(PENDING_KEY).removeprefix(":")
        match = re.match(r"ratio ([0-9]+\.[0-9]+)\b", reason.strip())
        if not cell or not match:
            raise AreaError(f"{path}, line {number}: a pending row of the area check must name one "
                            f"cell and its ratio ({PENDING_KEY}:CELL  ratio R, reason)")
        if cell in listed:
            raise AreaError(f"{path}, line {number}: {cell} is listed twice")
        listed[cell] = float(match.group(1))
    return listed


# ---------------------------------------------------------------- report

def check(cells, report, gds_folder, extra="", kit=None, listed=None):
    """Print the estimate beside the drawn and reported areas; return the failures.

    A cell in listed may miss the tolerance, but only at its listed ratio, so
    that neither a stale row nor a later change of its area goes unseen.
    """
    listed = dict(listed or {})
    failures = []
    header = f"{'cell':<16}{'estimate':>11}{'gds':>11}{'signoff':>11}{'ratio':>8}  longest strip"
    print(header)
    for cell in cells:
        try:
            params = library.params_from(cell, extra)
            if kit:
                params.kit = kit
            expected = library.estimate(cell, params, Tech(params.kit))
            drawn = gds_area(Path(gds_folder) / f"{cell}.gds", cell)
            signed = reported_area(report, cell)
        except (AreaError, ParameterError, KitError) as error:
            print(f"{cell:<16}error: {error}")
            failures.append(cell)
            continue
        ratio = signed / expected.area
        print(f"{cell:<16}{expected.area:>11.1f}{drawn:>11.1f}{signed:>11.1f}{ratio:>8.3f}  "
              f"{expected.longest.name}")
        missed = not within(signed, expected.area, TOLERANCE)
        row = f"pending row {PENDING_KEY}:{cell}"
        if missed and cell in listed:
            if abs(ratio / listed[cell] - 1) <= RATIO_DRIFT:
                print(f"{'':<16}listed miss: estimate off by more than {TOLERANCE:.0%} ({row}, "
                      f"ratio {listed[cell]:.3f})")
            else:
                print(f"{'':<16}ratio {ratio:.3f} is more than {RATIO_DRIFT:.0%} away from the "
                      f"{listed[cell]:.3f} of {row}")
                failures.append(cell)
        elif missed:
            print(f"{'':<16}estimate off by more than {TOLERANCE:.0%}")
            failures.append(cell)
        elif cell in listed:
            print(f"{'':<16}estimate within {TOLERANCE:.0%}, so {row} must be removed")
            failures.append(cell)
        if not within(drawn, signed, AGREEMENT):
            print(f"{'':<16}GDS bounding box and signoff area differ by more than {AGREEMENT:.0%}")
            failures.append(cell)
    for cell in sorted(set(listed) - set(cells)):
        print(f"{cell:<16}error: pending row {PENDING_KEY}:{cell} names a cell that was not checked")
        failures.append(cell)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatap.checks.area")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--report", required=True)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--params", default="")
    parser.add_argument("--kit")
    parser.add_argument("--pending", help="pending list whose proof:area_estimate:CELL rows are listed misses at their ratio")
    arguments = parser.parse_args(argv)
    try:
        listed = listed_misses(arguments.pending) if arguments.pending else {}
    except AreaError as error:
        print(f"error: {error}")
        print("area check failed: the pending list cannot be read")
        return 1
    failures = check(arguments.cells, arguments.report, arguments.gds, arguments.params, arguments.kit,
                     listed)
    if failures:
        print(f"area check failed for {', '.join(sorted(set(failures)))}")
        return 1
    misses = sorted(set(listed) & set(arguments.cells))
    note = f", with listed misses {', '.join(misses)}" if misses else ""
    print(f"area check passed for {len(arguments.cells)} cells{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
