#!/usr/bin/env python3
# ============================================================================
# diffpairs.py : writes the differential pair schematics from the generator
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.primitives.diffpair import SIDES, SOURCE, UNIT, devices, params_from, port_names  # noqa: E402
from mirrors import HEADER, fet  # noqa: E402

CELLS = ("diffpair_2", "diffpair_4", "diffpair_8")


def schematic(name):
    params = params_from(name)
    rail = params.rail
    kind = params.kind
    fingers = params.fingers
    layout = "AB" if params.units == 1 else "ABBA"
    lines = [f"T {{{name}.sch : {kind} pair of {fingers} fingers a side, {layout} on one strip, "
             "written by diffpairs.py} 0 -300 0 0 0.4 0.4 {}",
             f"T {{One instance per unit of {UNIT} fingers as drawn left to right, and one for each "
             f"end dummy finger with its gate on {rail}.}} 0 -260 0 0 0.25 0.25 {{}}"]

    # end dummies and units, left to right
    listed = devices(params)
    for column, device in enumerate(listed, start=1):
        lines += fet(kind, device.name, 160 * column, 0, UNIT * params.finger_width, params.length, UNIT,
                     device.right, device.gate, device.left, rail)
    for number, column in enumerate((0, len(listed) + 1), start=1):
        lines += fet(kind, f"MD_{number}", 160 * column, 0, params.finger_width, params.length, 1,
                     SOURCE, rail, rail, rail)

    # ports
    directions = {"INP": "ipin", "INN": "ipin", "DA": "opin", "DB": "opin"}
    for number, net in enumerate(port_names(params)):
        symbol = directions.get(net, "iopin")
        lines.append(f"C {{{symbol}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name in sys.argv[1:] or CELLS:
        if not name.startswith("diffpair_"):
            name = f"diffpair_{name}"
        (folder / f"{name}.sch").write_text(schematic(name))
