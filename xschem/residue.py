#!/usr/bin/env python3
# ============================================================================
# residue.py : writes the residue generator schematic from the sizing
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jiatap.tdc.sizing import MIN_NMOS_UM, MIN_PMOS_UM, size  # noqa: E402
from logic import FLOP_PINS, FOLDER, SAMPLER_PINS, Sheet, offsets, symbol  # noqa: E402
from rows import PINS as STAGE_PINS  # noqa: E402

LEAVES = 8                            # tree level 3 drivers, four sampler clocks each
PINS = ([("HIT", "in"), ("CLK", "in"), ("PD", "in"), ("VBP", "in"), ("VBN", "in"), ("IN", "out")]
        + [(f"SCK{leaf}", "out") for leaf in range(LEAVES)]
        + [("EVALN", "out"), ("LATCH", "out"), ("VALID", "out"), ("STOP", "out"), ("PDBIAS", "out"),
           ("VDD", "inout"), ("VSS", "inout")])
RAILS = {"VDD": "VDD", "VSS": "VSS"}


def flop(sheet, name, d, ckn, clear, q, qn):
    sheet.instance("flop", name, offsets(FLOP_PINS), dict(D=d, CKN=ckn, CLR=clear, Q=q, QN=qn, **RAILS))
    sheet.next()


def stage(sheet, name, a, y, tap):
    sheet.instance("stage", name, STAGE_PINS, dict(IN=a, OUT=y, TAP=tap, VBP="VBP", VBN="VBN", **RAILS))
    sheet.next()


def tap_load(sheet, name, tap):
    """A sampler on its own, clock held high, so a stop-delay tap sees a line tap's load."""
    sheet.instance("sampler", name, offsets(SAMPLER_PINS),
                   dict(D=tap, CKN="VDD", Q=f"{name}_Q", QN=f"{name}_QN", **RAILS))
    sheet.next()


def schematic(sizing=None):
    sizing = sizing or size()
    value = sizing.value
    smallest = (MIN_NMOS_UM, MIN_PMOS_UM)
    nor = (value("pulse_gate_n_um"), value("pulse_gate_p_um"))
    nand = (value("clock_gate_n_um"), value("clock_gate_p_um"))
    output = (value("flip_flop_out_n_um"), value("flip_flop_out_p_um"))
    sheet = Sheet("residue.sch : residue generator, written by residue.py",
                  "Arm, start and stop flip-flops, clock gate, pulse gate, starved stop delay, stop tree, "
                  "timing chain, start-up hold and power-down. Sizes from jiatap/tdc/sizing.py.")

    # HIT and CLK, held still while PD is high
    sheet.nor2("HG", "HIT", "PD", "HITN", *nor)
    sheet.nor2("CG", "CLK", "PD", "CKB", *nor)
    sheet.inverter("CI", "CKB", "CKI", *smallest)
    sheet.inverter("PDB", "PD", "PDB", *smallest)

    # start-up hold: a ripple counter of CLK edges after PD falls, DONE at 2^bits
    bits = int(value("hold_bits"))
    sheet.nand2("HC", "CKI", "BLOCK", "HCK0", *nand)
    for bit in range(bits):
        flop(sheet, f"xh{bit}", f"HQN{bit}", f"HCK{bit}", "PD", f"HCK{bit + 1}", f"HQN{bit}")
    flop(sheet, "xdone", "VDD", f"HCK{bits}", "PD", "DONE", "BLOCK")

    # clock gate: DONE latched while CLK is low, so PD never cuts an edge short
    sheet.gate("LG1", "DONE", "LE", "CKB", "CKI", *smallest)
    sheet.inverter("LE", "LE", "LEB", *smallest)
    sheet.inverter("LF", "LEB", "LF", *smallest)
    sheet.gate("LG2", "LF", "LE", "CKI", "CKB", *smallest)
    sheet.nand2("GC", "CKI", "LE", "GCKN", *nand)

    # arm and stop flip-flops
    flop(sheet, "xarm", "DONE", "HITN", "CLEAR", "ARM", "ARMB")
    delays = int(value("arm_buffers"))
    arms = ["ARM"] + [f"ARMD{number}" for number in range(1, delays + 1)]
    for number in range(delays):
        sheet.inverter(f"AD{number + 1}", arms[number], arms[number + 1], *smallest)
    if delays % 2:
        raise ValueError(f"arm_buffers = {delays} must be even")
    flop(sheet, "xstop", arms[-1], "GCKN", "CLEAR", "STOPQ", "STOPQN")

    # The pulse starts through a copy of the clock gate and the stop flip-flop,
    # clocked by ARM, so that the stop flip-flop's own clock-to-output delay
    # is matched on the start side and not left to the IN buffers.
    sheet.nand2("RC", "ARM", "DONE", "RCKN", *nand)
    flop(sheet, "xrep", "DONE", "RCKN", "CLEAR", "START", "STARTN")

    # pulse gate and IN buffers
    sheet.nor2("PG", "STARTN", "STOPQ", "PULSE", *nor)
    buffers = int(value("in_buffers"))
    nets = ["PULSE"] + [f"B{number}" for number in range(1, buffers)] + ["IN"]
    for number in range(buffers):
        sheet.inverter(f"B{number + 1}", nets[number], nets[number + 1], *smallest)

    # starved stop delay, the row's stage on VBN and VBP, each tap loaded as a line tap
    count = int(value("stop_delay_stages"))
    outs = ["STOPQ"] + [f"SD{number}" for number in range(1, count + 2)]
    for number in range(1, count + 2):
        tap = "STOPT" if number == count else f"SDT{number}"
        stage(sheet, f"xsd{number}", outs[number - 1], outs[number], tap)
        if number < count:
            tap_load(sheet, f"xsl{number}", tap)

    # stop tree, 2 x 4 x 4 to the 32 sampler clocks
    sheet.inverter("T1", "STOPT", "K1", value("tree1_n_um"), value("tree1_p_um"))
    for branch in range(2):
        sheet.inverter(f"T2{branch}", "K1", f"K2{branch}", value("tree2_n_um"), value("tree2_p_um"))
    for leaf in range(LEAVES):
        sheet.inverter(f"T3{leaf}", f"K2{leaf // 4}", f"SCK{leaf}", value("tree3_n_um"), value("tree3_p_um"))

    # STOP output
    sheet.inverter("SO1", "STOPQ", "STOPB", *smallest)
    sheet.inverter("SO2", "STOPB", "STOP", *output)

    # timing chain: a NOR of the stop and PD, then inverters, each with its capacitor
    clear_at = int(value("chain_clear_stages"))
    drain_at = int(value("chain_drain_stages"))
    capacitor = (value("chain_cap_w_um"), value("chain_cap_l_um"))
    sheet.nor2("C1", "STOPQ", "PD", "CH1", *nor)
    for number in range(2, drain_at):
        sheet.inverter(f"C{number}", f"CH{number - 1}", f"CH{number}", *smallest)
    for number in range(1, drain_at):
        sheet.device("nmos", f"MCAP{number}", capacitor[0], "VSS", f"CH{number}", "VSS", length=capacitor[1])
        sheet.next()

    # chain taps: odd stages fall after the stop
    taps = {event: int(value(f"chain_{event}_stages")) for event in ("eval", "latch", "valid")}
    for event, stage_number in taps.items():
        if stage_number % 2 == 0 or stage_number >= clear_at:
            raise ValueError(f"chain_{event}_stages = {stage_number} must be odd and before the clear")
    if clear_at % 2 or drain_at % 2 or drain_at < clear_at:
        raise ValueError(f"chain_clear_stages = {clear_at} and chain_drain_stages = {drain_at} must be even, "
                         f"the drain not before the clear")
    sheet.inverter("EV1", f"CH{taps['eval']}", "EVALP", *smallest)
    sheet.inverter("EV2", "EVALP", "EVALN", *smallest)

    # The CODE latch is open from the evaluate to the latch stage after the
    # stop only, so CODE holds through the clear until the next conversion.
    sheet.inverter("LA1", f"CH{taps['latch']}", "LATCHD", *smallest)
    sheet.nor2("LA", f"CH{taps['eval']}", "LATCHD", "LATCHP", *nor)
    sheet.inverter("LA2", "LATCHP", "LATCHB", *smallest)
    sheet.inverter("LA3", "LATCHB", "LATCH", *smallest)

    # VALID is set at its stage and reset by the next pulse or while blocked
    sheet.inverter("VS", f"CH{taps['valid']}", "VSET", *smallest)
    sheet.nor2("VL1", "VSET", "VALIDP", "VALIDM", *nor)
    sheet.nor3("VL2", "PULSE", "BLOCK", "VALIDM", "VALIDP", MIN_NMOS_UM, 3 * MIN_PMOS_UM)
    sheet.inverter("VA1", "VALIDP", "VALIDB", *smallest)
    sheet.inverter("VA2", "VALIDB", "VALID", *output)

    # clear at its stage, or at once while blocked; PD cuts the bias once the line has drained
    sheet.nand2("CL", f"CH{clear_at - 1}", "DONE", "CLEAR", *nand)
    sheet.nor2("PB", f"CH{drain_at - 1}", "PDB", "PDBIAS", *nor)

    sheet.ports(PINS)
    return sheet.text()


if __name__ == "__main__":
    (FOLDER / "residue.sch").write_text(schematic())
    (FOLDER / "residue.sym").write_text(symbol(PINS, width=240))
