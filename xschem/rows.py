#!/usr/bin/env python3
# ============================================================================
# rows.py : writes the buffer row schematics from the stage symbol
# ============================================================================
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {"IN": (-60, 0), "OUT": (60, -20), "TAP": (60, 20), "VBN": (-20, 80),
        "VDD": (0, -80), "VSS": (20, 80), "LP": (-60, -40), "LN": (-60, 40)}


def label(x, y, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{x}_{y} lab={net}}}"


def fet(kind, name, x, y, width, length, drain, gate, source, bulk):
    lines = [f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
             f"l={length}\nw={width}\nng=1\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}"]
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    for net, (dx, dy) in ((top, (20, -30)), (gate, (-20, 0)), (bottom, (20, 30)), (bulk, (20, 0))):
        lines.append(label(x + dx, y + dy, net))
    return lines


def schematic(stages):
    lines = [f"T {{buffer_row_{stages}.sch : {stages} delay stages, written by rows.py}} 0 -300 0 0 0.4 0.4 {{}}",
             "T {Stage 0 is the input replica and the last stage the end load.} 0 -260 0 0 0.25 0.25 {}"]

    # stages
    for unit in range(stages + 2):
        x = 200 * unit
        tap = "TAP0" if unit == 0 else (f"TAP{unit}" if unit <= stages else "TAPE")
        left = ("VDD", "VSS") if unit == 0 else (f"TAP{unit - 1}",) * 2
        nets = {"IN": "IN" if unit == 0 else f"L{unit - 1}", "OUT": f"L{unit}", "TAP": tap,
                "VBN": "VBN", "VDD": "VDD", "VSS": "VSS", "LP": left[0], "LN": left[1]}
        lines.append(f"C {{stage.sym}} {x} 0 0 0 {{name=x{unit}}}")
        lines += [label(x + dx, dy, nets[pin]) for pin, (dx, dy) in PINS.items()]

    # end dummies of the strips
    x = 200 * (stages + 2)
    lines += fet("pmos", "MPR", x, -200, "0.6u", "0.13u", "TAPE", "VDD", "VDD", "VDD")
    lines += fet("nmos", "MNR", x, 0, "0.6u", "0.13u", "TAPE", "VSS", "VSS", "VSS")
    lines += fet("nmos", "MBL", x + 200, 200, "2.0u", "0.895u", "VSS", "VSS", "VSS", "VSS")
    lines += fet("nmos", "MBR", x + 400, 200, "2.0u", "0.895u", "VSS", "VSS", "VSS", "VSS")

    # ports
    ports = [("ipin", "IN"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")]
    ports += [("opin", f"TAP{number}") for number in range(1, stages + 1)]
    for number, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for stages in map(int, sys.argv[1:] or ["4", "16", "32"]):
        (folder / f"buffer_row_{stages}.sch").write_text(schematic(stages))
