#!/usr/bin/env python3
# ============================================================================
# bias.py : writes the bias chain schematic from the block's sizing
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.primitives.mirror import weight_device  # noqa: E402
from jiatap.tdc.sizing import TRIM_BITS, size  # noqa: E402
from logic import symbol  # noqa: E402
from mirrors import HEADER, fet, label  # noqa: E402


PINS = ([("PD", "in")] + [(f"TRIM{bit}", "in") for bit in range(TRIM_BITS)]
        + [("VBN", "out"), ("VBP", "out"), ("VDD", "inout"), ("VSS", "inout")])

# trim mirror symbol pins and their offsets
MIRROR_PINS = {"IN": (-80, -40), "BASE": (80, -40), "OUT1": (80, -20), "OUT2": (80, 0),
               "OUT4": (80, 20), "VDD": (0, -80)}



def rppd(name, x, y, width, length, plus, minus, body):
    lines = [f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={width}u\nl={length}u\nmodel=rppd\n"
             f"body={body}\nspiceprefix=X\nb=0\nm=1\n}}"]
    lines += [label(x, y - 30, plus), label(x, y + 30, minus)]
    return lines


def mirror(x, y, nets):
    lines = [f"C {{mirror_trim.sym}} {x} {y} 0 0 {{name=xtrim}}"]
    lines += [label(x + dx, y + dy, nets[pin]) for pin, (dx, dy) in MIRROR_PINS.items()]
    return lines


def schematic():
    sizing = size()
    value = sizing.value
    trim = sizing.trim
    starving_length = value("diode_length_um")
    lines = ["T {bias.sch : Vgs/R reference, trim mirror and bias pair, written by bias.py} "
             "0 -500 0 0 0.4 0.4 {}",
             f"T {{Trim mirror of {trim.reference} reference, {trim.base} base and "
             f"{', '.join(map(str, trim.bits))} switched units. Sizes from jiatap/tdc/sizing.py.}} "
             "0 -460 0 0 0.25 0.25 {}"]

    # reference: sense nfet, follower, rppd segments and the loop leg
    loop = int(value("loop_units"))
    lines += fet("nmos", "MSENSE", 0, 0, value("sense_n_w_um"), value("sense_n_l_um"), 1, "Y", "X", "VSS", "VSS")
    lines += fet("nmos", "MFOLLOW", 160, 0, value("follower_n_w_um"), value("follower_n_l_um"), 2,
                 "P", "Y", "X", "VSS")
    lines += fet("pmos", "MLOOP", 320, 0, *weight_device("pmos", loop), "Y", "P", "VDD", "VDD")
    segments = [f"R{number}" for number in range(1, 4)]
    nodes = ["X"] + segments + ["VSS"]
    for number in range(len(nodes) - 1):
        lines += rppd(f"XR{number + 1}", 480 + 100 * number, 0, value("r_width_um"), value("r_segment_um"),
                      nodes[number], nodes[number + 1], "VSS")

    # start-up: a weak pull-up against a sense of the resistor node
    pull = value("startup_pull_l_um")
    width = value("startup_pull_w_um")
    lines += fet("pmos", "MPULL1", 0, 300, width, pull, 1, "SA", "PD", "VDD", "VDD")
    lines += fet("pmos", "MPULL2", 160, 300, width, pull, 1, "S", "PD", "SA", "VDD")
    lines += fet("nmos", "MSTART", 320, 300, value("startup_sense_w_um"), value("startup_sense_l_um"), 1,
                 "S", "X", "VSS", "VSS")
    lines += fet("nmos", "MKICK", 480, 300, value("startup_kick_w_um"), value("startup_kick_l_um"), 1,
                 "P", "S", "VSS", "VSS")

    # power-down
    short = value("pd_length_um")
    switch_n, switch_p = value("pd_switch_n_um"), value("pd_switch_p_um")
    lines += fet("pmos", "MPDP", 0, 600, switch_p, short, 1, "PDB", "PD", "VDD", "VDD")
    lines += fet("nmos", "MPDN", 160, 600, switch_n, short, 1, "PDB", "PD", "VSS", "VSS")
    lines += fet("pmos", "MOFFP", 320, 600, switch_p, short, 1, "P", "PDB", "VDD", "VDD")
    lines += fet("nmos", "MOFFY", 480, 600, switch_n, short, 1, "Y", "PD", "VSS", "VSS")
    lines += fet("nmos", "MOFFS", 640, 600, switch_n, short, 1, "S", "PD", "VSS", "VSS")
    lines += fet("nmos", "MOFFN", 800, 600, value("pd_pull_n_um"), short, 1, "VBN", "PD", "VSS", "VSS")
    lines += fet("pmos", "MOFFB", 960, 600, value("pd_pull_p_um"), short, 1, "VBP", "PDB", "VDD", "VDD")

    # trim mirror and its switches
    groups = [f"G{bit}" for bit in range(TRIM_BITS)]
    lines += mirror(0, 900, {"IN": "P", "BASE": "VBN", "OUT1": groups[0], "OUT2": groups[1],
                             "OUT4": groups[2], "VDD": "VDD"})
    for bit, group in enumerate(groups):
        lines += fet("nmos", f"MTRIM{bit}", 320 + 160 * bit, 900, value("trim_switch_um"), short, 1,
                     group, f"TRIM{bit}", "VBN", "VSS")

    # bias pair and decoupling
    lines += fet("nmos", "MDIODEN", 0, 1200, value("diode_n_um"), starving_length, 1, "VBN", "VBN", "VSS", "VSS")
    lines += fet("nmos", "MLEG", 160, 1200, value("leg_n_um"), starving_length, 1, "VBP", "VBN", "VSS", "VSS")
    lines += fet("pmos", "MDIODEP", 320, 1200, value("diode_p_um"), starving_length, 1, "VBP", "VBP", "VDD", "VDD")
    length = value("decap_length_um")
    lines += fet("nmos", "MDECAPN", 480, 1200, value("decap_vbn_um"), length, 4, "VSS", "VBN", "VSS", "VSS")
    lines += fet("pmos", "MDECAPP", 640, 1200, value("decap_vbp_um"), length, 4, "VDD", "VBP", "VDD", "VDD")

    # ports
    for number, (net, direction) in enumerate(PINS):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        lines.append(f"C {{{kind}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")
    return HEADER + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    (folder / "bias.sch").write_text(schematic())
    (folder / "bias.sym").write_text(symbol(PINS))
