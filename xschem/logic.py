#!/usr/bin/env python3
# ============================================================================
# logic.py : gates, box symbols and the sampler and flip-flop cells
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.tdc.sizing import LENGTH_UM, size  # noqa: E402
from mirrors import HEADER, fet, label  # noqa: E402

FOLDER = Path(__file__).resolve().parent
PITCH = 160


# ---------------------------------------------------------------- gates

class Sheet:
    """A schematic written device by device on a grid, one gate a column."""

    def __init__(self, title, note):
        self.lines = [f"T {{{title}}} 0 -500 0 0 0.4 0.4 {{}}", f"T {{{note}}} 0 -460 0 0 0.25 0.25 {{}}"]
        self.column = 0
        self.names = set()

    def device(self, kind, name, width, drain, gate, source, length=LENGTH_UM, fingers=1, row=0):
        if name in self.names:
            raise ValueError(f"device {name} placed twice")
        self.names.add(name)
        bulk = "VDD" if kind == "pmos" else "VSS"
        self.lines += fet(kind, name, PITCH * self.column, 240 * row, width, length, fingers,
                          drain, gate, source, bulk)

    def next(self):
        self.column += 1

    def inverter(self, name, a, y, nmos, pmos):
        self.device("pmos", f"MP{name}", pmos, y, a, "VDD")
        self.device("nmos", f"MN{name}", nmos, y, a, "VSS", row=1)
        self.next()

    def nand2(self, name, a, b, y, nmos, pmos):
        self.device("pmos", f"MP{name}A", pmos, y, a, "VDD")
        self.device("nmos", f"MN{name}A", nmos, y, a, f"{name}_n", row=1)
        self.next()
        self.device("pmos", f"MP{name}B", pmos, y, b, "VDD")
        self.device("nmos", f"MN{name}B", nmos, f"{name}_n", b, "VSS", row=1)
        self.next()

    def nor2(self, name, a, b, y, nmos, pmos):
        self.device("pmos", f"MP{name}A", pmos, y, a, f"{name}_p")
        self.device("nmos", f"MN{name}A", nmos, y, a, "VSS", row=1)
        self.next()
        self.device("pmos", f"MP{name}B", pmos, f"{name}_p", b, "VDD")
        self.device("nmos", f"MN{name}B", nmos, y, b, "VSS", row=1)
        self.next()

    def nor3(self, name, a, b, c, y, nmos, pmos):
        self.device("pmos", f"MP{name}A", pmos, y, a, f"{name}_p1")
        self.device("nmos", f"MN{name}A", nmos, y, a, "VSS", row=1)
        self.next()
        self.device("pmos", f"MP{name}B", pmos, f"{name}_p1", b, f"{name}_p2")
        self.device("nmos", f"MN{name}B", nmos, y, b, "VSS", row=1)
        self.next()
        self.device("pmos", f"MP{name}C", pmos, f"{name}_p2", c, "VDD")
        self.device("nmos", f"MN{name}C", nmos, y, c, "VSS", row=1)
        self.next()

    def gate(self, name, a, b, on_high, on_low, nmos, pmos):
        """Transmission gate between a and b, on while on_high is high and on_low low."""
        self.device("pmos", f"MP{name}", pmos, b, on_low, a)
        self.device("nmos", f"MN{name}", nmos, b, on_high, a, row=1)
        self.next()

    def instance(self, cell, name, offsets, nets, row=0):
        """A symbol instance below the gates, every pin labelled with its net."""
        if name in self.names:
            raise ValueError(f"instance {name} placed twice")
        if set(nets) != set(offsets):
            raise ValueError(f"instance {name} of {cell} names pins {sorted(nets)}")
        self.names.add(name)
        x, y = 300 * self.column, 700 + 300 * row
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in offsets.items():
            self.lines.append(label(x + dx, y + dy, nets[pin]))

    def ports(self, pins):
        for number, (net, direction) in enumerate(pins):
            symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
            self.lines.append(f"C {{{symbol}.sym}} -300 {40 * number} 0 0 {{name=p{number} lab={net}}}")

    def text(self):
        return HEADER + "\n".join(self.lines) + "\n"


# ---------------------------------------------------------------- symbols

def places(pins, width=160):
    """Pin positions of a box symbol: inputs left, outputs right, supplies on top and bottom."""
    left = [net for net, direction in pins if direction == "in"]
    right = [net for net, direction in pins if direction == "out"]
    rails = [net for net, direction in pins if direction == "inout"]
    half = 20 * max(len(left), len(right), 2)
    found = {}
    for index, net in enumerate(left):
        found[net] = (-20, -half + 20 + 40 * index, 0)
    for index, net in enumerate(right):
        found[net] = (width + 20, -half + 20 + 40 * index, width)
    for index, net in enumerate(rails):
        found[net] = (40 + 40 * index, -half - 20 if index % 2 == 0 else half + 20, None)
    return found, half


def offsets(pins):
    found, _ = places(pins)
    return {net: (x, y) for net, (x, y, _) in found.items()}


def symbol(pins, width=160):
    found, half = places(pins, width)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 0 {-half} {width} {-half} {{}}", f"L 4 0 {half} {width} {half} {{}}",
             f"L 4 0 {-half} 0 {half} {{}}", f"L 4 {width} {-half} {width} {half} {{}}"]

    # pins in the order of the schematic's ports, so the subcircuit line and the instances agree
    for net, direction in pins:
        x, y, edge = found[net]
        if edge is None:
            lines.append(f"L 4 {x} {y} {x} {-half if y < 0 else half} {{}}")
        else:
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"T {{{net}}} {x + (5 if x < width else -45)} {y - 5} 0 0 0.15 0.15 {{}}")
    lines += ["T {@symname} 10 -10 0 0 0.25 0.25 {}", f"T {{@name}} 10 {-half + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- sampler and flip-flop

SAMPLER_PINS = [("D", "in"), ("CKN", "in"), ("Q", "out"), ("QN", "out"), ("VDD", "inout"), ("VSS", "inout")]
FLOP_PINS = [("D", "in"), ("CKN", "in"), ("CLR", "in"), ("Q", "out"), ("QN", "out"), ("VDD", "inout"),
             ("VSS", "inout")]


def register(sheet, value, clear):
    """Master-slave transmission-gate register, capturing on the falling edge of CKN."""
    cell = "sampler" if not clear else "flip-flop"
    storage = (value("storage_n_um"), value("storage_p_um")) if not clear else \
        (value("flip_flop_n_um"), value("flip_flop_p_um"))
    output = storage if not clear else (value("flip_flop_out_n_um"), value("flip_flop_out_p_um"))

    # local clock: C1 and C3 rise and C2 falls on the capturing edge
    sheet.inverter("CK1", "CKN", "C1", value("clock1_n_um"), value("clock1_p_um"))
    sheet.inverter("CK2", "C1", "C2", value("clock2_n_um"), value("clock2_p_um"))
    sheet.inverter("CK3", "C2", "C3", value("clock3_n_um"), value("clock3_p_um"))

    # input inverter and input gate, open while CKN is high
    # Both gates of the master switch on C2 and C3, which cross together. With
    # the pfets one inverter ahead on C1, falling data had to arrive about
    # 40 ps before rising data.
    sheet.inverter("IN", "D", "DB", value("input_n_um"), value("input_p_um"))
    sheet.gate("G1", "DB", "M", "C2", "C3", value("input_gate_n_um"), value("input_gate_p_um"))

    # master, cleared to MB low
    if clear:
        sheet.nor2("M", "M", "CLR", "MB", *storage)
    else:
        sheet.inverter("M", "M", "MB", *storage)
    sheet.inverter("MF", "MB", "MF", *storage)
    sheet.gate("G2", "MF", "M", "C3", "C2", *storage)

    # The slave is fed by an inverter of its own, so the charge of its old
    # value never reaches the master while the master decides.
    sheet.inverter("MS", "MB", "MS", value("slave_input_n_um"), value("slave_input_p_um"))

    # slave, open while the master holds, S the inverse of D, cleared to S high
    sheet.gate("G3", "MS", "S", "C1", "C2", *storage)
    if clear:
        sheet.nor2("S", "S", "CLR", "SB", *storage)
    else:
        sheet.inverter("S", "S", "SB", *storage)
    sheet.inverter("SF", "SB", "SF", *storage)
    sheet.gate("G4", "SF", "S", "C2", "C1", *storage)

    # outputs
    sheet.inverter("Q", "S", "Q", *output)
    sheet.inverter("QN", "SB", "QN", *output)
    return cell


def sampler(sizing=None):
    value = (sizing or size()).value
    sheet = Sheet("sampler.sch : tap sampler, written by logic.py",
                  "Static master-slave flip-flop with transmission gates. It captures D on the falling edge "
                  "of CKN. Sizes from jiatap/tdc/sizing.py.")
    register(sheet, value, clear=False)
    sheet.ports(SAMPLER_PINS)
    return sheet.text()


def flop(sizing=None):
    value = (sizing or size()).value
    sheet = Sheet("flop.sch : arm and stop flip-flop, written by logic.py",
                  "The sampler's register with an asynchronous clear (CLR high gives Q low). It captures D on "
                  "the falling edge of CKN. Sizes from jiatap/tdc/sizing.py.")
    register(sheet, value, clear=True)
    sheet.ports(FLOP_PINS)
    return sheet.text()


if __name__ == "__main__":
    sizing = size()
    (FOLDER / "sampler.sch").write_text(sampler(sizing))
    (FOLDER / "sampler.sym").write_text(symbol(SAMPLER_PINS))
    (FOLDER / "flop.sch").write_text(flop(sizing))
    (FOLDER / "flop.sym").write_text(symbol(FLOP_PINS))
