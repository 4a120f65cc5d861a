#!/usr/bin/env python3
# ============================================================================
# rings.py : writes the ring schematics, one port each
# ============================================================================
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NETS = {"psub": "VSS", "nwell": "VDD"}
KINDS = {"psub": "p+ substrate ring", "nwell": "n-well ring"}


def schematic(kind, size):
    net = NETS[kind]
    lines = [
        f"T {{ring_{kind}_{size}.sch : {KINDS[kind]} around a {size} um clear box, written by rings.py}}"
        " 0 -300 0 0 0.4 0.4 {}",
        "T {The tie is a wire for LVS, so the ring net is the only content.} 0 -260 0 0 0.25 0.25 {}",
        f"C {{iopin.sym}} -300 0 0 0 {{name=p0 lab={net}}}",
    ]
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
