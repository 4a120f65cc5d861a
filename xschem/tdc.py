#!/usr/bin/env python3
# ============================================================================
# tdc.py : writes the fine-stage TDC top schematic and symbol
# ============================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.tdc.sizing import TRIM_BITS  # noqa: E402
from logic import FOLDER, symbol  # noqa: E402
from mirrors import HEADER, label  # noqa: E402

STAGES = 32
LEAVES = 8
CODE_BITS = 6
PER_LEAF = STAGES // LEAVES

PINS = ([("HIT", "in"), ("CLK", "in")] + [(f"TRIM{bit}", "in") for bit in range(TRIM_BITS)] + [("PD", "in")]
        + [(f"CODE{bit}", "out") for bit in range(CODE_BITS)]
        + [("VALID", "out"), ("STOP", "out"), ("VDD", "inout"), ("VSS", "inout")])
ENCODER_PINS = ([f"T{tap}" for tap in range(1, STAGES + 1)] + [f"TB{tap}" for tap in range(1, STAGES + 1)]
                + ["EVALN", "LATCH"] + [f"CODE{bit}" for bit in range(CODE_BITS)] + ["VDD", "VSS"])
RAILS = {"VDD": "VDD", "VSS": "VSS"}
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)\}", re.M)


class WiringError(ValueError):
    pass


# ---------------------------------------------------------------- symbols

def symbol_pins(cell, folder=FOLDER):
    """Pin names and positions of a cell's symbol, in the symbol's order."""
    path = Path(folder) / f"{cell}.sym"
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    pins = []
    for match in PIN_BOX.finditer(path.read_text()):
        left, top, right, bottom = (float(value) for value in match.groups()[:4])
        pins.append((match.group(5), ((left + right) / 2, (top + bottom) / 2)))
    names = [name for name, _ in pins]
    if not pins or len(set(names)) != len(names):
        raise WiringError(f"{path} has no pins or names one twice")
    return pins


# ---------------------------------------------------------------- wiring

def thermometer(tap):
    """Nets of a sampler's Q and QN: the even taps fall, so their QN is the thermometer bit."""
    true, complement = f"T{tap}", f"TB{tap}"
    return (true, complement) if tap % 2 else (complement, true)


def wiring():
    """Every instance of the top with its cell and the net on each pin."""
    instances = {
        "xbias": ("bias", dict(PD="PDBIAS", VBN="VBN", VBP="VBP", **RAILS,
                               **{f"TRIM{bit}": f"TRIM{bit}" for bit in range(TRIM_BITS)})),
        "xres": ("residue", dict(HIT="HIT", CLK="CLK", PD="PD", VBP="VBP", VBN="VBN", IN="IN", EVALN="EVALN",
                                 LATCH="LATCH", VALID="VALID", STOP="STOP", PDBIAS="PDBIAS", **RAILS,
                                 **{f"SCK{leaf}": f"SCK{leaf}" for leaf in range(LEAVES)})),
        "xrow": ("buffer_row_32", dict(IN="IN", VBP="VBP", VBN="VBN", **RAILS,
                                       **{f"TAP{tap}": f"TAP{tap}" for tap in range(STAGES + 1)})),
    }

    # The replica's tap carries a sampler with its clock held, so TAP0 is
    # loaded as every other tap is. Its outputs go nowhere.
    instances["xs0"] = ("sampler", dict(D="TAP0", CKN="VDD", Q="TAP0_Q", QN="TAP0_QN", **RAILS))
    for tap in range(1, STAGES + 1):
        q, qn = thermometer(tap)
        instances[f"xs{tap}"] = ("sampler", dict(D=f"TAP{tap}", CKN=f"SCK{(tap - 1) // PER_LEAF}", Q=q, QN=qn,
                                                 **RAILS))

    instances["xenc"] = ("encoder", {pin: pin for pin in ENCODER_PINS})
    return instances


def check(instances, folder=FOLDER):
    """Every symbol's pins named exactly once, and the encoder's in the agreed order."""
    for name, (cell, nets) in instances.items():
        pins = [pin for pin, _ in symbol_pins(cell, folder)]
        if set(pins) != set(nets):
            missing = sorted(set(pins) - set(nets))
            extra = sorted(set(nets) - set(pins))
            raise WiringError(f"{name} of {cell}: pins without a net {missing}, nets without a pin {extra}")
    order = [pin for pin, _ in symbol_pins("encoder", folder)]
    if order != ENCODER_PINS:
        raise WiringError(f"encoder.sym pins are {' '.join(order)}, not {' '.join(ENCODER_PINS)}")


# ---------------------------------------------------------------- schematic

# symbol origins, spaced so that no two symbols' pins meet
PLACES = {"xbias": (0, 0), "xres": (600, 0), "xrow": (1300, 0), "xenc": (4400, 0)}
SAMPLER_ORIGIN = (2100, -1500)
SAMPLER_PITCH = (400, 300)
SAMPLER_COLUMNS = 5


def place(name):
    if name in PLACES:
        return PLACES[name]
    index = int(name.removeprefix("xs"))
    column, row = index % SAMPLER_COLUMNS, index // SAMPLER_COLUMNS
    return SAMPLER_ORIGIN[0] + SAMPLER_PITCH[0] * column, SAMPLER_ORIGIN[1] + SAMPLER_PITCH[1] * row


def coordinate(value):
    return f"{value:g}"


def schematic(folder=FOLDER):
    instances = wiring()
    check(instances, folder)
    lines = ["T {tdc.sch : fine-stage TDC top, written by tdc.py} 0 -1900 0 0 0.4 0.4 {}",
             "T {Bias chain, residue generator, 32-stage row, samplers and encoder. One pin per bit of TRIM and "
             "CODE. Tap nets TAP0 to TAP32, thermometer bits T1 to T32 and TB1 to TB32.} 0 -1860 0 0 0.25 0.25 {}"]
    points = {}
    for name, (cell, nets) in instances.items():
        x, y = place(name)
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in symbol_pins(cell, folder):
            point = (x + dx, y + dy)
            if point in points:
                raise WiringError(f"pin {pin} of {name} lies on pin {points[point]}")
            points[point] = f"{pin} of {name}"
            lines.append(label(coordinate(point[0]), coordinate(point[1]), nets[pin]))

    # ports
    for number, (net, direction) in enumerate(PINS):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        lines.append(f"C {{{kind}.sym}} -600 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    (FOLDER / "tdc.sch").write_text(schematic())
    (FOLDER / "tdc.sym").write_text(symbol(PINS, width=200))
