#!/usr/bin/env python3
# ============================================================================
# rings.py : writes the ring schematics, the tied strip inside
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.primitives.rings import NETS, TIED, TIED_FINGERS, TIED_PORTS  # noqa: E402
from mirrors import HEADER, fet  # noqa: E402

KINDS = {"psub": "p+ substrate ring", "nwell": "n-well ring"}


def schematic(kind, size):
    net = NETS[kind]
    device, finger_width, length = TIED[kind]
    gate, drain = TIED_PORTS
    lines = [
        f"T {{ring_{kind}_{size}.sch : {KINDS[kind]} around a {size} um clear box, written by rings.py}}"
        " 0 -300 0 0 0.4 0.4 {}",
        f"T {{The {device} has no tie of its own, so its body reaches {net} only through the ring. "
        f"One instance for the device and one for each end dummy finger.}} 0 -260 0 0 0.25 0.25 {{}}",
    ]

    # device and end dummies, left to right
    lines += fet(device, "M1", 160, 0, TIED_FINGERS * finger_width, length, TIED_FINGERS,
                 drain, gate, net, net)
    for number, column in enumerate((0, 2), start=1):
        lines += fet(device, f"MD_{number}", 160 * column, 0, finger_width, length, 1, net, net, net, net)

    # ports
    for number, (symbol, port) in enumerate((("ipin", gate), ("iopin", drain), ("iopin", net))):
        lines.append(f"C {{{symbol}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={port}}}")
    return HEADER + "\n".join(lines) + "\n"


def parse(text):
    kind, _, size = text.partition("_")
    if kind not in NETS or not size.isdigit():
        raise SystemExit(f"rings.py: '{text}' is not KIND_SIZE (psub_4, nwell_16)")
    return kind, int(size)


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    names = sys.argv[1:] or [f"{kind}_{size}" for kind in NETS for size in (4, 8, 16)]
    for kind, size in map(parse, names):
        (folder / f"ring_{kind}_{size}.sch").write_text(schematic(kind, size))
