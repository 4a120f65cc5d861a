#!/usr/bin/env python3
# ============================================================================
# npn_pairs.py : writes the npn13G2 pair schematics from the generator
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.primitives.npn_pair import PORTS, SIDES, params_from  # noqa: E402

CELLS = ("npn_pair_1", "npn_pair_2", "npn_pair_4")
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
INPUTS = ("BA", "BB")


def label(x, y, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{x}_{y} lab={net}}}"


def npn(name, x, nx, collector, base, emitter, substrate):
    lines = [f"C {{sg13g2_pr/npn13G2.sym}} {x} 0 0 0 {{name={name}\nmodel=npn13G2\nspiceprefix=X\n"
             f"Nx={nx}\n}}"]
    for net, (dx, dy) in ((collector, (20, -30)), (base, (-20, 0)), (emitter, (20, 30)),
                          (substrate, (20, 0))):
        lines.append(label(x + dx, dy, net))
    return lines


def schematic(name):
    params = params_from(name)
    lines = [f"T {{{name}.sch : npn13G2 pair, Nx = {params.nx} each, written by npn_pairs.py}} "
             "0 -300 0 0 0.4 0.4 {}",
             "T {Two devices with a shared emitter, their substrate on the ring's VSS.} "
             "0 -260 0 0 0.25 0.25 {}"]
    for number, side in enumerate(SIDES):
        lines += npn(f"Q{side}", 200 * number, params.nx, f"C{side}", f"B{side}", "E", "VSS")

    # ports in the order of the layout's port list
    for number, net in enumerate(PORTS):
        symbol = "ipin" if net in INPUTS else "iopin"
        lines.append(f"C {{{symbol}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name in sys.argv[1:] or CELLS:
        if not name.startswith("npn_pair_"):
            name = f"npn_pair_{name}"
        (folder / f"{name}.sch").write_text(schematic(name))
