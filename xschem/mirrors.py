#!/usr/bin/env python3
# ============================================================================
# mirrors.py : writes the current mirror schematics from the generator
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.primitives.mirror import CELLS, params_from, pattern, port_names  # noqa: E402

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SUMMARY = {
    "mirror_1x1": "nmos mirror 1:1, one row ABBA",
    "mirror_1x4": "nmos mirror 1:4, two rows on one centroid",
}


def summary(name, params):
    """Named outputs are listed with their weights, which come from the generator's cell entry."""
    if name in SUMMARY:
        return SUMMARY[name]
    if not params.names:
        return "current mirror"
    groups = ", ".join(f"{net} {weight}" for net, weight in zip(params.names, params.outputs))
    return f"{params.kind} trim mirror, weights IN {params.reference}, {groups} on one centroid"


def microns(value):
    return f"{round(value, 4):g}u"


def label(x, y, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{x}_{y} lab={net}}}"


def fet(kind, name, x, y, width, length, fingers, drain, gate, source, bulk):
    lines = [f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
             f"l={microns(length)}\nw={microns(width)}\nng={fingers}\nm=1\nmodel=sg13_lv_{kind}\n"
             f"spiceprefix=X\n}}"]
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    for net, (dx, dy) in ((top, (20, -30)), (gate, (-20, 0)), (bottom, (20, 30)), (bulk, (20, 0))):
        lines.append(label(x + dx, y + dy, net))
    return lines


def schematic(name):
    params = params_from(name)
    names = port_names(params)
    rail = params.rail
    kind = params.kind
    unit_width = params.fingers * params.finger_width
    lines = [f"T {{{name}.sch : {summary(name, params)}, written by mirrors.py}} "
             "0 -300 0 0 0.4 0.4 {}",
             f"T {{One instance per unit transistor of the layout, row by row, with the dummy units and "
             f"end fingers tied to {rail}.}} 0 -260 0 0 0.25 0.25 {{}}"]

    # units, row by row as drawn
    counts = dict.fromkeys(names, 0)
    for number, order in enumerate(pattern(params)):
        y = 300 * number
        devices = [("dummy", None)] + [("unit", names[index]) for index in order] + [("dummy", None)]
        for column, (role, net) in enumerate(devices):
            x = 160 * column
            if role == "dummy":
                device = f"MD{number}_{column}"
                lines += fet(kind, device, x, y, unit_width, params.length, params.fingers,
                             rail, rail, rail, rail)
                continue
            counts[net] += 1
            lines += fet(kind, f"M{net}_{counts[net]}", x, y, unit_width, params.length, params.fingers,
                         net, "IN", rail, rail)

        # single end fingers of the strip
        x = 160 * len(devices)
        for end in range(2):
            lines += fet(kind, f"ME{number}_{end}", x + 160 * end, y, params.finger_width, params.length, 1,
                         rail, rail, rail, rail)

    # ports
    ports = [("ipin", "IN")] + [("opin", net) for net in names[1:]] + [("iopin", rail)]
    for number, (symbol, net) in enumerate(ports):
        lines.append(f"C {{{symbol}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name in sys.argv[1:] or sorted(CELLS):
        if not name.startswith("mirror_"):
            name = f"mirror_{name}"
        (folder / f"{name}.sch").write_text(schematic(name))
