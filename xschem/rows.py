#!/usr/bin/env python3
# ============================================================================
# rows.py : writes the buffer row schematics from the stage symbol
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.pcell import microns  # noqa: E402
from jiatap.tdc.sizing import row_strips  # noqa: E402
from logic import symbol  # noqa: E402

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {"IN": (-60, 0), "OUT": (60, -20), "TAP": (60, 20), "VBP": (-20, -80),
        "VBN": (-20, 80), "VDD": (20, -80), "VSS": (20, 80)}


def row_pins(stages):
    return ([("IN", "in"), ("VBP", "in"), ("VBN", "in"), ("VDD", "inout"), ("VSS", "inout")]
            + [(f"TAP{number}", "out") for number in range(stages + 1)])


def dummies(strips):
    """Two end dummies of each strip, top to bottom: kind, width, length and rail."""
    ends = [("pmos", strips.pstarving_width, strips.starving_length, "VDD"),
            ("pmos", strips.pmos_width,      strips.length,          "VDD"),
            ("nmos", strips.nmos_width,      strips.length,          "VSS"),
            ("nmos", strips.nstarving_width, strips.starving_length, "VSS")]
    return [(kind, microns(width), microns(length), rail)
            for kind, width, length, rail in ends for _ in range(2)]


def label(x, y, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{x}_{y} lab={net}}}"


def fet(kind, name, x, y, width, length, drain, gate, source, bulk):
    lines = [f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
             f"l={length}\nw={width}\nng=1\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}"]
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    for net, (dx, dy) in ((top, (20, -30)), (gate, (-20, 0)), (bottom, (20, 30)), (bulk, (20, 0))):
        lines.append(label(x + dx, y + dy, net))
    return lines


def schematic(stages, strips=None):
    strips = strips or row_strips()
    lines = [f"T {{buffer_row_{stages}.sch : {stages} delay stages, written by rows.py}} 0 -300 0 0 0.4 0.4 {{}}",
             "T {Three lead stages, the replica with TAP0, the stages and two end stages.} 0 -260 0 0 0.25 0.25 {}"]

    # lead stage, replica, stages and end stages
    names = [f"xl{number}" for number in (1, 2, 3)] + [f"x{number}" for number in range(stages + 1)]
    names += ["xe1", "xe2"]
    taps = [f"TAPL{number}" for number in (1, 2, 3)] + [f"TAP{number}" for number in range(stages + 1)]
    taps += ["TAPE1", "TAPE2"]
    for unit, (name, tap) in enumerate(zip(names, taps)):
        x = 200 * unit
        nets = {"IN": "IN" if unit == 0 else f"L{unit - 1}", "OUT": f"L{unit}", "TAP": tap,
                "VBP": "VBP", "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"C {{stage.sym}} {x} 0 0 0 {{name={name}}}")
        lines += [label(x + dx, dy, nets[pin]) for pin, (dx, dy) in PINS.items()]

    # end dummies of the strips, gate and diffusions on their rail
    x = 200 * len(names)
    for number, (kind, width, length, rail) in enumerate(dummies(strips)):
        lines += fet(kind, f"MD{number}", x + 200 * number, 200, width, length, rail, rail, rail, rail)

    # ports
    for number, (net, direction) in enumerate(row_pins(stages)):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        lines.append(f"C {{{kind}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for stages in map(int, sys.argv[1:] or ["4", "16", "32"]):
        (folder / f"buffer_row_{stages}.sch").write_text(schematic(stages))
        (folder / f"buffer_row_{stages}.sym").write_text(symbol(row_pins(stages)))
