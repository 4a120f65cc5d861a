# ============================================================================
# area.py : shared-diffusion area estimate against the drawn area
# ============================================================================
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..pcell import ParameterError
from .. import cells as library
from ..primitives.buffer_row import devices, starving_length
from ..primitives.row import gate_pitch, sequence
from ..tech import KitError, Tech

TOLERANCE = 0.10      # estimate against the drawn bounding box
AGREEMENT = 0.01      # GDS bounding box against signoff's figure


class AreaError(ValueError):
    pass


@dataclass
class StripEstimate:
    name: str
    fingers: int
    isolations: int
    pitch: float
    length: float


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


# ---------------------------------------------------------------- estimate

def strip_length(tech, fingers, pitch, well=0.0):
    """Gate pitches of every finger plus the two diffusion ends and any well margin."""
    ends = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    return fingers * pitch + ends + 2 * well


def row_height(tech, params):
    """Finger widths plus the tie rows, contact tracks, gate band and implant spacings."""
    tie = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    track = tech.rule("Cnt_a") + 2 * tech.rule("M1_c1") + tech.rule("M1_b")
    widths = params.pmos_width + params.nmos_width + params.pstarving_width + params.nstarving_width
    # two bias lines and two rows of gate ties to the rails
    tracks = 4
    band = tech.rule("NW_d") + tech.rule("NW_c")
    implants = (tech.rule("pSD_j") + tech.rule("pSD_c1")) + (tech.rule("pSD_e") + tech.rule("pSD_d"))
    return widths + 2 * tie + tracks * track + band + implants


def estimate(params, tech):
    params.check(tech)
    well = tech.rule("NW_c")
    names = ("nstarving", "nmos", "pmos", "pstarving")
    rails = ("VSS", "VSS", "VDD", "VDD")
    starving = starving_length(tech, params.length)
    lengths = (starving, params.length, params.length, starving)
    strips = []
    for name, listed, rail, length in zip(names, devices(params), rails, lengths):
        fingers, _ = sequence(listed, rail)
        pitch = gate_pitch(tech, length)
        isolations = sum(1 for finger in fingers if finger.device == "isolation")
        strips.append(StripEstimate(name, len(fingers), isolations, pitch,
                                    strip_length(tech, len(fingers), pitch, well)))
    return combine(strips, row_height(tech, params))


def combine(strips, height):
    if not strips:
        raise AreaError("no strips to estimate")
    width = max(strip.length for strip in strips)
    return Estimate(strips, width, height)


# ---------------------------------------------------------------- measured

def gds_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no layout at {path}")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"layout {path} cannot be read: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"layout {path} has no cell {cell}")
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


# ---------------------------------------------------------------- report

def check(cells, report, gds_folder, extra="", kit=None):
    """Print the estimate beside the drawn and reported areas; return the failures."""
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
        if not within(signed, expected.area, TOLERANCE):
            print(f"{'':<16}estimate off by more than {TOLERANCE:.0%}")
            failures.append(cell)
        if not within(drawn, signed, AGREEMENT):
            print(f"{'':<16}GDS bounding box and signoff area differ by more than {AGREEMENT:.0%}")
            failures.append(cell)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatap.checks.area")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--report", required=True)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--params", default="")
    parser.add_argument("--kit")
    arguments = parser.parse_args(argv)
    failures = check(arguments.cells, arguments.report, arguments.gds, arguments.params, arguments.kit)
    if failures:
        print(f"area check failed for {', '.join(sorted(set(failures)))}")
        return 1
    print(f"area check passed for {len(arguments.cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
