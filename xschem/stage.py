#!/usr/bin/env python3
# ============================================================================
# stage.py : writes the delay stage schematic from the sizing
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.pcell import microns  # noqa: E402
from jiatap.tdc.sizing import SizingError, row_strips  # noqa: E402

FOLDER = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# switch pair fingers, as the buffer row draws them
SWITCH_FINGERS = 2

# devices of one stage: name, strip, fingers, drain, gate, source; None takes
# the sizing's starving fingers
PFETS = [("MPB", "pstarving", None,           "y",   "VBP", "VDD"),
         ("MPL", "pmos",      1,              "y",   "VDD", "VDD"),
         ("MPS", "pmos",      SWITCH_FINGERS, "OUT", "IN",  "y"),
         ("MPI", "pmos",      1,              "TAP", "VDD", "y"),
         ("MP3", "pmos",      1,              "TAP", "OUT", "VDD")]
NFETS = [("MNB", "nstarving", None,           "x",   "VBN", "VSS"),
         ("MNL", "nmos",      1,              "x",   "VSS", "VSS"),
         ("MNS", "nmos",      SWITCH_FINGERS, "OUT", "IN",  "x"),
         ("MNI", "nmos",      1,              "TAP", "VSS", "x"),
         ("MN3", "nmos",      1,              "TAP", "OUT", "VSS")]

# pins: symbol, net, x, y
PINS = [("ipin",  "IN",  -200, -200),
        ("opin",  "OUT", 1000, -200),
        ("opin",  "TAP", 1000, -160),
        ("ipin",  "VBP", -200, -160),
        ("ipin",  "VBN", -200, -120),
        ("iopin", "VDD", -200,  -80),
        ("iopin", "VSS", -200,  -40)]


def devices(strips):
    """Every device of the stage with its kind, finger width, length and fingers."""
    sizes = {"pmos":      (strips.pmos_width,      strips.length),
             "nmos":      (strips.nmos_width,      strips.length),
             "pstarving": (strips.pstarving_width, strips.starving_length),
             "nstarving": (strips.nstarving_width, strips.starving_length)}
    listed = []
    for kind, table in (("pmos", PFETS), ("nmos", NFETS)):
        for name, strip, fingers, drain, gate, source in table:
            width, length = sizes[strip]
            fingers = fingers or strips.starving_fingers
            listed.append((name, kind, width, length, fingers, drain, gate, source))
    return listed


def schematic(strips=None):
    strips = strips or row_strips()
    lines = ["T {stage.sch : inverting current-starved delay stage, written by stage.py} "
             "-200 -620 0 0 0.4 0.4 {}",
             "T {MPL, MPI, MNL and MNI are the isolation fingers of the shared strips.} "
             "-200 -580 0 0 0.25 0.25 {}"]

    # pfets on one line, nfets below
    labels = 0
    for row, y in (("pmos", -400), ("nmos", 0)):
        placed = [device for device in devices(strips) if device[1] == row]
        for column, (name, kind, width, length, fingers, drain, gate, source) in enumerate(placed):
            x = 200 * column
            lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
                         f"l={microns(length)}\nw={microns(width * fingers)}\nng={fingers}\nm=1\n"
                         f"model=sg13_lv_{kind}\nspiceprefix=X\n}}")
            top, bottom = (source, drain) if kind == "pmos" else (drain, source)
            bulk = "VDD" if kind == "pmos" else "VSS"
            for net, dx, dy, flip in ((top, 20, -30, 0), (gate, -20, 0, 1), (bottom, 20, 30, 0),
                                      (bulk, 20, 0, 0)):
                labels += 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")

    # pins
    for number, (symbol, net, x, y) in enumerate(PINS):
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


def main():
    try:
        text = schematic()
    except SizingError as error:
        print(f"stage.py: {error}", file=sys.stderr)
        return 1
    (FOLDER / "stage.sch").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
