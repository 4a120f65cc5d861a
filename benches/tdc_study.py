#!/usr/bin/env python3
# ============================================================================
# tdc_study.py : whole-block conversions of the top from power-up
# ============================================================================
import argparse
import math
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.tdc import calibration, encoder, netlist  # noqa: E402
from jiatap.tdc.sizing import CODE_BITS, CORNERS, STAGES, TRIM_BITS, TYPICAL, VDD  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/tdc_conversion"
DECK = BENCHES / "tdc_conversion.sp"
TRIM_TABLE = ROOT / "runs/trim_table.csv"
RUNS = ROOT / "runs"
STEP_PS = 4.0
CELLS = ("tdc",)
HITS = 3
PERIOD_PS = 2000.0

# Tap 1's threshold and the LSB at tt, 27 C, code 3, on the schematic stop
# path (run stop-path-20261223-1354). Each interval lies in the middle of
# the bin of the code it aims at.
STOP_PATH_RUN = "stop-path-20261223-1354"
THRESHOLD_PS = 350.8
LSB_PS = 66.09
AIMED_CODES = (2, 13, 24)

# A level within this share of either rail reads as a bit; anything between
# is an undecided output.
LOW, HIGH = 0.2, 0.8

START_KEYS = ("hold_ns", "vbn_v", "vbp_v", "valid_v", "simulated_ns")


class StudyError(Exception):
    pass


def keys():
    found = list(START_KEYS)
    for hit in range(1, HITS + 1):
        found += [f"interval{hit}_ps", f"stop{hit}_ps", f"valid{hit}_ps"]
        found += [f"code{hit}_b{bit}" for bit in range(CODE_BITS)]
        found += [f"word{hit}_t{tap}" for tap in range(1, STAGES + 1)]
    return tuple(found)


def aimed_interval_ps(code):
    return THRESHOLD_PS + (code - 0.5) * LSB_PS


def expected_code(interval_ps):
    """The code that tap 1's threshold and one LSB per tap give, ignoring DNL."""
    if interval_ps < THRESHOLD_PS:
        return 0
    return min(STAGES, math.floor((interval_ps - THRESHOLD_PS) / LSB_PS) + 1)


# ---------------------------------------------------------------- deck

def compose(text, values, includes=("header.sp", "cells.spice")):
    """The deck with its own .param lines set to values and the run's includes after its title."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the deck does not begin with a title line")
    done = set()
    for index, line in enumerate(lines):
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            name = match.group(1)
            if name in done:
                raise StudyError(f"the deck sets {name} twice")
            lines[index] = f".param {name}={sim.parameter_text(name, values[name])}"
            done.add(name)
    missing = sorted(set(values) - done)
    if missing:
        raise StudyError(f"the deck has no .param line for {', '.join(missing)}")
    return "\n".join([lines[0]] + [f".include {name}" for name in includes] + lines[1:]) + "\n"


def trim_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise StudyError(f"trim code {code!r} is not 0 to {2 ** TRIM_BITS - 1}")
    return {f"bit{bit}": code >> bit & 1 for bit in range(TRIM_BITS)}


def job(folder, corner, code, cells, intervals_ps, step_ps=STEP_PS):
    if len(intervals_ps) != HITS:
        raise StudyError(f"{len(intervals_ps)} intervals given for {HITS} hits")
    values = dict(trim_bits(code), tmax=step_ps * 1e-12)
    values.update({f"interval{hit}": interval * 1e-12 for hit, interval in enumerate(intervals_ps, start=1)})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder.parent / f"{folder.name}.sp"
    deck.write_text(compose(DECK.read_text(), values))
    return sim.Job(folder, deck, keys(), corner, {"vdd": VDD}, files={"cells.spice": cells})


# ---------------------------------------------------------------- figures

def level(name, volts, vdd=VDD):
    if not -0.1 * vdd <= volts <= 1.1 * vdd:
        raise StudyError(f"{name} = {volts:g} V lies outside the rails (a failed read?)")
    if LOW * vdd < volts < HIGH * vdd:
        raise StudyError(f"{name} = {volts:g} V is neither low nor high")
    return int(volts >= HIGH * vdd)


def conversions(values, vdd=VDD):
    """Each conversion's code, thermometer word and times, checked for a clean start."""
    if values["hold_ns"] <= 0:
        raise StudyError(f"the hold ended {values['hold_ns']:g} ns after PD fell")
    if level("valid_v", values["valid_v"], vdd):
        raise StudyError("VALID was high before the first hit")
    rows = []
    for hit in range(1, HITS + 1):
        stop_ps = values[f"stop{hit}_ps"]
        if not 0 < stop_ps < PERIOD_PS:
            raise StudyError(f"STOP of hit {hit} rose {stop_ps:g} ps after its CLK edge, not within one period")
        bits = [level(f"code{hit}_b{bit}", values[f"code{hit}_b{bit}"], vdd) for bit in range(CODE_BITS)]
        word = "".join(str(level(f"word{hit}_t{tap}", values[f"word{hit}_t{tap}"], vdd))
                       for tap in range(1, STAGES + 1))
        interval_ps = values[f"interval{hit}_ps"]
        rows.append({"hit": hit, "interval_ps": interval_ps, "expected": expected_code(interval_ps),
                     "code": sum(bit << index for index, bit in enumerate(bits)), "word": word,
                     "ones": word.count("1"), "reference": encoder.code(word), "stop_ps": stop_ps,
                     "valid_ps": values[f"valid{hit}_ps"]})
    return rows


def misses(rows):
    found = []
    for row in rows:
        if row["code"] != row["reference"]:
            found.append(f"hit {row['hit']}: CODE {row['code']} against {row['reference']} from the reference "
                         f"encoder on the samplers' word")
        if row["word"] != encoder.thermometer(row["ones"]):
            found.append(f"hit {row['hit']}: the samplers' word {row['word']} is not a thermometer word")
        if abs(row["code"] - row["expected"]) > 1:
            found.append(f"hit {row['hit']}: CODE {row['code']} lies more than one code from the "
                         f"{row['expected']} of the stop path figures")
    return found


# ---------------------------------------------------------------- summary

def summary_path(corner, step_ps):
    suffix = "" if corner == TYPICAL else f"_{corner}"
    suffix += "" if step_ps == STEP_PS else f"_step{step_ps:g}ps"
    return RUNS / f"tdc_conversion{suffix}.md"


def summary(run, corner, code, trim_run, values, rows, seconds, step_ps=STEP_PS):
    simulated = values["simulated_ns"]
    lines = [f"Whole-block conversions on the schematic ({run})", "=" * 60, "",
             f"Written by benches/tdc_study.py from benches/tdc_conversion.sp at {corner}, trim code {code} "
             f"(run {trim_run}), largest time step {step_ps:g} ps. VDD ramps with PD high, PD falls, and three "
             f"hits follow the start-up hold. "
             f"Intervals aim at the middle of a bin by tap 1's threshold of {THRESHOLD_PS:g} ps and an LSB of "
             f"{LSB_PS:g} ps (run {STOP_PATH_RUN}).", "",
             f"The hold ended {values['hold_ns']:.1f} ns after PD fell. At the first hit VBN was "
             f"{values['vbn_v']:.4f} V and VBP {values['vbp_v']:.4f} V.", "",
             "| Hit | Interval (ps) | Expected code | CODE | Ones in the samplers | Reference encoder | "
             "STOP after CLK (ps) | VALID after STOP (ps) |",
             "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for row in rows:
        lines.append(f"| {row['hit']} | {row['interval_ps']:.1f} | {row['expected']} | {row['code']} | "
                     f"{row['ones']} | {row['reference']} | {row['stop_ps']:.1f} | {row['valid_ps']:.1f} |")
    lines += ["", "Sampler words, tap 1 first:", ""]
    lines += [f"    hit {row['hit']}: {row['word']}" for row in rows]
    lines += ["", f"Cost: {seconds:.0f} core-seconds for {simulated:.1f} ns simulated, "
              f"{seconds / simulated:.2f} core-seconds per simulated ns.", ""]
    found = misses(rows)
    lines += [f"Miss: {text}." for text in found] if found else ["No miss."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/tdc_study.py")
    parser.add_argument("--corner", default=TYPICAL, choices=CORNERS)
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step (ps)")
    options = parser.parse_args(argv)
    if not options.step > 0:
        parser.error(f"--step {options.step:g} is not a time step")
    run = f"tdc-conversion-{time.strftime('%Y%m%d-%H%M')}"

    trim = calibration.read_table(TRIM_TABLE, [options.corner])
    code = calibration.calibrated(trim["corners"][options.corner])
    if code is None:
        raise StudyError(f"no trim code reaches the line delay at {options.corner}")
    cells = netlist.write(CELLS, NETLISTS, STUDY / "cells.spice")
    intervals = [aimed_interval_ps(aimed) for aimed in AIMED_CODES]
    folder = STUDY / (options.corner if options.step == STEP_PS else f"{options.corner}_step{options.step:g}ps")
    conversion = job(folder, options.corner, code, cells, intervals, options.step)
    sim.run([conversion], workers=1)

    rows = conversions(conversion.values)
    text = summary(run, options.corner, code, trim["run"], conversion.values, rows, conversion.seconds,
                   options.step)
    summary_path(options.corner, options.step).write_text(text)
    print(text)
    for found in misses(rows):
        print(f"miss: {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
