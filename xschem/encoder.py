#!/usr/bin/env python3
# ============================================================================
# encoder.py : writes the encoder schematic and symbol from the sizing
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.tdc.sizing import CODE_BITS, MIN_NMOS_UM, MIN_PMOS_UM, STAGES, SizingError, size  # noqa: E402
from logic import FOLDER, Sheet, symbol  # noqa: E402

PINS = ([(f"T{tap}", "in") for tap in range(1, STAGES + 1)]
        + [(f"TB{tap}", "in") for tap in range(1, STAGES + 1)]
        + [("EVALN", "in"), ("LATCH", "in")]
        + [(f"CODE{bit}", "out") for bit in range(CODE_BITS)]
        + [("VDD", "inout"), ("VSS", "inout")])


def complement(tap):
    """TB of a tap; t33 and t34 read as zero, so their complements are VDD."""
    return f"TB{tap}" if tap <= STAGES else "VDD"


def nand4(sheet, name, inputs, y, nmos, pmos):
    """Static NAND4, inputs[0] nearest the output."""
    below = [y] + [f"{name}_n{index}" for index in range(1, 4)] + ["VSS"]
    for index, net in enumerate(inputs):
        letter = "ABCD"[index]
        sheet.device("pmos", f"MP{name}{letter}", pmos, y, net, "VDD")
        sheet.device("nmos", f"MN{name}{letter}", nmos, below[index], net, below[index + 1], row=1)
        sheet.next()


def drivers(value):
    """Eval driver sizes, stage 1 first, as many as the sizing gives."""
    found = []
    while True:
        index = len(found) + 1
        try:
            found.append((value(f"eval{index}_n_um"), value(f"eval{index}_p_um")))
        except SizingError:
            break
    if len(found) % 2 == 0:
        raise SizingError(f"{len(found)} eval drivers would leave the eval net active low")
    return found


def draw(sheet, value):
    smallest = (MIN_NMOS_UM, MIN_PMOS_UM)

    # The eval drivers sit here, at the head of the eval net, so that EVALN
    # from the residue generator carries one smallest gate and the heavy net
    # stays inside the cell along the ROM.
    stages = drivers(value)
    nets = ["EVALN"] + [f"E{index}" for index in range(1, len(stages))] + ["EVAL"]
    for index, (nmos, pmos) in enumerate(stages):
        sheet.inverter(f"EV{index + 1}", nets[index], nets[index + 1], nmos, pmos)

    # one-hot gates and word lines; eval arrives last, so it sits at the output
    one_hot = (value("one_hot_n_um"), value("one_hot_p_um"))
    wordline = (value("wordline_n_um"), value("wordline_p_um"))
    for k in range(1, STAGES + 1):
        nand4(sheet, f"H{k}", ["EVAL", f"T{k}", complement(k + 1), complement(k + 2)], f"HN{k}", *one_hot)
        sheet.inverter(f"WL{k}", f"HN{k}", f"WL{k}", *wordline)

    # ROM pull-downs: word line k on the bit lines of the ones of k
    pulldown = value("rom_pulldown_um")
    for k in range(1, STAGES + 1):
        for bit in range(CODE_BITS):
            if k >> bit & 1:
                sheet.device("nmos", f"MR{k}_{bit}", pulldown, f"BL{bit}", f"WL{k}", "VSS", row=2 + bit)
        sheet.next()

    # precharge and bit-line inverters
    precharge = value("rom_precharge_um")
    for bit in range(CODE_BITS):
        sheet.device("pmos", f"MPRE{bit}", precharge, f"BL{bit}", "EVAL", "VDD")
        sheet.next()
        sheet.inverter(f"BI{bit}", f"BL{bit}", f"OB{bit}", *smallest)

    # CODE latches, open while LATCH is high
    sheet.inverter("LB", "LATCH", "LATCHB", *smallest)
    for bit in range(CODE_BITS):
        sheet.gate(f"LI{bit}", f"OB{bit}", f"X{bit}", "LATCH", "LATCHB", *smallest)
        sheet.inverter(f"LS{bit}", f"X{bit}", f"XB{bit}", *smallest)
        sheet.inverter(f"LF{bit}", f"XB{bit}", f"XF{bit}", *smallest)
        sheet.gate(f"LG{bit}", f"XF{bit}", f"X{bit}", "LATCHB", "LATCH", *smallest)
        sheet.inverter(f"CO{bit}", f"XB{bit}", f"CODE{bit}", *smallest)


def schematic(sizing=None):
    sheet = Sheet("encoder.sch : thermometer-to-binary encoder, written by encoder.py",
                  "Eval drivers, one-hot NAND4 gates, word-line drivers, precharged NOR ROM and CODE latches. "
                  "Sizes from jiatap/tdc/sizing.py.")
    draw(sheet, (sizing or size()).value)
    sheet.ports(PINS)
    return sheet.text()


if __name__ == "__main__":
    (FOLDER / "encoder.sch").write_text(schematic())
    (FOLDER / "encoder.sym").write_text(symbol(PINS, width=200))
