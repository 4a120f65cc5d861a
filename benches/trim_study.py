#!/usr/bin/env python3
# ============================================================================
# trim_study.py : the line on its bias chain at every corner and code
# ============================================================================
import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.primitives.mirror import weight_device  # noqa: E402
from jiatap.tdc import calibration, settling  # noqa: E402
from jiatap.tdc.sizing import CORNERS, TYPICAL, VDD, Measured, Targets, size  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/trim"
TABLE = ROOT / "runs/trim_table.csv"
CELLS = ("bias", "buffer_row_32")


LINE_KEYS = ("reference_ua", "vgs_v", "loop_ua", "kick_ua", "ibias_ua", "branches_ua", "chain_ua", "vbn_v", "vbp_v",
             "line_delay_ns", "lsb_ps")
TAP_LOAD = 2e-15
CEILING = 4e-12

# Tap 32 crosses 36 stage delays after the input. The slowest stage of the
# study, code 0 at ss, -40 C, is about 106 ps on the sizing's estimate, so
# 5 ns leaves more than 25 % in hand.
STOP = 5e-9


class StudyError(Exception):
    pass


def cells(folder):
    """The block netlists as one file, their top subcircuits opened."""
    parts = []
    for name in CELLS:
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing, run 'make netlists' first")
        text = path.read_text()
        # xschem comments out the top subcircuit line and its continuations
        opened = re.subn(rf"^\*\*(\.subckt {name} .*(?:\n\*\+.*)*)",
                         lambda match: match.group(1).replace("\n*+", "\n+"), text, flags=re.M)
        closed = re.subn(r"^\*\*\.ends$", ".ends", opened[0], flags=re.M)
        if opened[1] != 1 or closed[1] != 1:
            raise StudyError(f"{path} does not hold exactly one top subcircuit {name}")
        parts.append(closed[0])
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells.spice"
    target.write_text("".join(parts))
    return target


def bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(3)}


# ---------------------------------------------------------------- reference

# Sense nfets tried in the reference core (w, l in um), with the rppd
# segment that gives about 10 uA at tt, 27 C with each.
SENSE_SIZES = ((4.0, 1.0, 20.0), (2.0, 1.0, 20.0), (1.5, 1.0, 20.0), (1.0, 1.0, 19.0), (0.8, 1.0, 20.0),
               (1.0, 1.5, 20.0), (1.0, 2.0, 20.0), (1.0, 4.0, 30.0))
REFERENCE_KEYS = ("reference_ua", "vgs_v", "headroom_v")


def reference_jobs(sizing):
    trim = sizing.trim
    value = sizing.value
    diode, unit_length, diode_fingers = weight_device("pmos", trim.reference)
    loop, _, loop_fingers = weight_device("pmos", int(value("loop_units")))
    jobs = []
    for width, length, segment in SENSE_SIZES:
        for corner in CORNERS:
            params = {"vdd": VDD, "w_diode": diode * 1e-6, "ng_diode": diode_fingers,
                      "w_loop": loop * 1e-6, "ng_loop": loop_fingers, "l_unit": unit_length * 1e-6,
                      "w_sense": width * 1e-6, "l_sense": length * 1e-6,
                      "w_follow": value("follower_n_w_um") * 1e-6, "l_follow": value("follower_n_l_um") * 1e-6,
                      "w_r": value("r_width_um") * 1e-6, "l_r": segment * 1e-6}
            folder = STUDY / "reference" / f"w{width:g}_l{length:g}" / corner
            jobs.append(sim.Job(folder, BENCHES / "bias_reference.sp", REFERENCE_KEYS, corner, params))
    return jobs


def reference_table(jobs, need):
    rows = ["| Sense nfet (um) | Segment (um) | Iref tt 27 C (uA) | Vgs tt 27 C (V) | Iref range (uA) "
            "| Spread of need / Iref | Least headroom (V) |",
            "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
    spreads = {}
    for width, length, segment in SENSE_SIZES:
        chosen = [job for job in jobs if job.folder.parent.name == f"w{width:g}_l{length:g}"]
        current = {job.corner.name: job.values["reference_ua"] for job in chosen}
        ratios = [need[corner] / current[corner] for corner in CORNERS]
        spread = max(ratios) / min(ratios)
        spreads[(width, length)] = spread
        headroom = min(job.values["headroom_v"] for job in chosen)
        typical = next(job for job in chosen if job.corner.name == TYPICAL)
        rows.append(f"| {width:g} / {length:g} | {segment:g} | {current['tt_27']:.2f} | "
                    f"{typical.values['vgs_v']:.4f} | "
                    f"{min(current.values()):.2f} to {max(current.values()):.2f} | {spread:.3f} | {headroom:.3f} |")
    return "\n".join(rows) + "\n", spreads


# ---------------------------------------------------------------- line at every code

def line_jobs(netlist, codes=range(8)):
    jobs = []
    for corner in CORNERS:
        for code in codes:
            params = {"vdd": VDD, "cload": TAP_LOAD, "stop": STOP, "ceiling": CEILING, **bits(code)}
            jobs.append(sim.Job(STUDY / corner / f"code{code}", BENCHES / "trim_line.sp", LINE_KEYS, corner,
                                params, files={"cells.spice": netlist}))
    return jobs


def write_table(jobs, run):
    lines = [f"# trim table of run {run}, written by benches/trim_study.py",
             ",".join(calibration.COLUMNS)]
    for job in jobs:
        code = int(job.folder.name.removeprefix("code"))
        values = job.values
        lines.append(",".join([job.corner.name, str(code)] +
                              [f"{values[key]:.5g}" for key in calibration.COLUMNS[2:]]))
    TABLE.write_text("\n".join(lines) + "\n")


def reference_figures(jobs, run):
    """The [reference] table of measured.toml from the line runs at code 0."""
    first = {job.corner.name: job.values for job in jobs if job.folder.name == "code0"}
    lines = ["[reference]", f'run          = "{run}"', f"vgs_v        = {first[TYPICAL]['vgs_v']:.4f}",
             "", "[reference.current_ua]"]
    lines += [f'"{corner}"{" " * (7 - len(corner))}= {first[corner]["reference_ua"]:.3f}' for corner in CORNERS]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- start-up and power-down

SETTLE_CORNERS = ("tt_27", "ss_-40", "ff_125")
SETTLE_KEYS = tuple(f"{key}_{node}" for node in ("vbn", "vbp", "nua", "pua")
                    for key in ("start_v", "late_v", "below_s", "above_s", "final_v"))
OFF_KEYS = ("off_ua", "off_tran_ua", "vbn_v", "vbp_v")
RELEASE = 10e-9
SETTLE_STOP = 2e-6
RAMP = 100e-9
PD_FALL = 100e-12


def settle_jobs(netlist, sizing, code=0):
    jobs = []
    for ramp in (0, 1):
        for corner in SETTLE_CORNERS:
            params = {"vdd": VDD, "ramp": ramp, "release": RELEASE, "rise": RAMP if ramp else 1e-12,
                      "w_starving_n": sizing.value("starving_nfet_um") * 1e-6,
                      "w_starving_p": sizing.value("starving_pfet_um") * 1e-6,
                      "l_diode": sizing.value("diode_length_um") * 1e-6,
                      "fall": PD_FALL, "stop": SETTLE_STOP, "late": 0.8 * SETTLE_STOP, "ceiling": 1e-9,
                      **bits(code)}
            folder = STUDY / "settle" / ("ramp" if ramp else "release") / corner
            jobs.append(sim.Job(folder, BENCHES / "bias_settle.sp", SETTLE_KEYS, corner, params,
                                files={"cells.spice": netlist}))
    return jobs


def off_jobs(netlist, code=7):
    return [sim.Job(STUDY / "off" / corner, BENCHES / "bias_off.sp", OFF_KEYS, corner,
                    {"vdd": VDD, **bits(code)}, files={"cells.spice": netlist}) for corner in CORNERS]


def settle_text(jobs):
    rows = ["| Started by | Corner | VBN final (V) | VBN settles (ns) | VBP final (V) | VBP settles (ns) "
            "| nfet current (uA) | settles (ns) | pfet current (uA) | settles (ns) |",
            "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for job in jobs:
        ramp = job.params["ramp"]
        cells = []
        for node in ("vbn", "vbp", "nua", "pua"):
            if ramp and node in ("nua", "pua"):
                cells += ["off", "-"]
                continue
            cells += [f"{job.values[f'final_v_{node}']:.4f}",
                      f"{settling.settle_time(job.values, node, RELEASE, VDD) * 1e9:.1f}"]
        start = "VDD ramp, PD high" if ramp else "PD falling"
        rows.append(f"| {start} | {job.corner.name} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def off_text(jobs):
    rows = ["| Corner | Bias chain with PD high (uA) | At the end of 1 us (uA) | VBN (V) | VBP (V) |",
            "| --- | ---: | ---: | ---: | ---: |"]
    rows += [f"| {job.corner.name} | {job.values['off_ua']:.4f} | {job.values['off_tran_ua']:.4f} | "
             f"{job.values['vbn_v']:.4f} | "
             f"{job.values['vbp_v']:.4f} |" for job in jobs]
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- study

PARTS = ("reference", "table", "settle", "off")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/trim_study.py")
    parser.add_argument("parts", nargs="*", help=f"some of {', '.join(PARTS)}; default all")
    parser.add_argument("--workers", type=int, default=sim.WORKERS)
    options = parser.parse_args(argv)
    options.parts = options.parts or list(PARTS)
    unknown = [part for part in options.parts if part not in PARTS]
    if unknown:
        parser.error(f"unknown part {', '.join(unknown)} (choose from {', '.join(PARTS)})")
    run = f"trim-study-{time.strftime('%Y%m%d-%H%M')}"
    sizing = size()
    netlist = cells(STUDY)
    print(f"# {run}\n")

    for part in options.parts:
        started = time.time()
        if part == "reference":
            jobs = sim.run(reference_jobs(sizing), workers=options.workers)
            text, spreads = reference_table(jobs, Measured().corners("stage.bias_72ps_ua"))
            best = min(spreads, key=spreads.get)
            print(text + f"\nSmallest spread: sense nfet {best[0]:g} / {best[1]:g} um\n")
        elif part == "table":
            jobs = sim.run(line_jobs(netlist), workers=options.workers)
            write_table(jobs, run)
            table = calibration.read_table(TABLE, CORNERS)
            print(calibration.summary(table, sizing, Targets()))
            print("Figures for measured.toml:\n\n" + reference_figures(jobs, run))
        elif part == "settle":
            jobs = sim.run(settle_jobs(netlist, sizing), workers=options.workers)
            print(settle_text(jobs))
        else:
            jobs = sim.run(off_jobs(netlist), workers=options.workers)
            print(off_text(jobs))
        seconds = sum(job.seconds for job in jobs)
        print(f"{part}: {len(jobs)} runs, {seconds:.0f} core-seconds, {time.time() - started:.0f} s of wall time\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
