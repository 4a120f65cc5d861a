#!/usr/bin/env python3
# ============================================================================
# stage_study.py : inverting stage delay, balance and fault at nine corners
# ============================================================================
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.sim import SimError, spice_number  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = {name: BENCHES / f"{name}.sp" for name in
         ("stage", "stage_fault", "stage_settle", "stage_mirror", "stage_floor", "stage_current",
          "stage_charge", "stage_match")}
NETLIST = ROOT / "build/xschem/buffer_row_4.spice"
ROW_OUT = "build/study/row"
ROW_RUN = ROOT / ROW_OUT / "spec/row/tt_27"
STUDY = ROOT / "build/study"
REPORT = ROOT / "runs/stage_study.md"
# every run's figures, too many lines for runs/; the report holds the tables
TABLE = ROOT / "build/study/stage_study.csv"

# ---------------------------------------------------------------- settings

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
CORNERS = [f"{process}_{temperature}" for process in PROCESSES for temperature in TEMPERATURES]
TYPICAL = "tt_27"
VDD = 1.2
SWEEP_UA = (4.0, 5.6, 7.7, 10.8, 14.9, 20.7, 28.8, 40.0)
TARGET_PS = 72.0
FAULT_TARGETS_PS = (64.0, 72.0)
SPREAD_GOAL = 1.5
FAULT_GOAL_LSB = 0.2
MISMATCH_GOAL = 0.05

RATIOS = (0.5, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0)
MIN_RATIO = 1.0

# Output imbalances closer than this are taken as equal, because each point
# is biased only to within SEARCH_TOLERANCE_PS of the target. The smaller
# ratio then wins, since it draws less current in the bias branches.
OUTPUT_TIE = 0.005
PFET_FINGERS_UM = (0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90)
STACK_SWEEP_UA = (1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 7.7, 10.8)
REFINE_UM = 0.025
GRID_UM = 0.005
BRANCH_LIMIT_UA = 40.0
TAP_GOAL = 0.05
SEARCH_START_UA = (6.0, 10.0)
SEARCH_ROUNDS = 5
SEARCH_TOLERANCE_PS = 0.5

LEADS = 3
END_STAGES = 2
LINE_STAGES = 20
TIMED = range(6, 16)
ROW_STAGES = 32
SETTLE_LEADS = (1, 3)
SETTLE_CORNERS = ("ff_125", "tt_27")
SETTLE_SHOWN = 5
FAULT_STAGE = 17
FAULT_SCALE = 3
FAULT_WINDOW = range(13, 25)
PATTERN = range(6, 29)

SAMPLES = 40
SEED = 1
STACK_LENGTH_UM = 0.13
SHORT_LENGTH = 0.13e-6
CEILING = 5e-12
CHECK_CEILING = 1e-12
OVERLAP_STAGES = 8

WORKERS = sim.WORKERS
COST_REPEATS = 3

EDGES = {"falling": "nfet", "rising": "pfet"}


class StudyError(SimError):
    pass


def corner_name(corner):
    process, temperature = corner.split("_")
    return f"{process} {temperature} C"


def on_grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


# ---------------------------------------------------------------- stage cells

DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos) (.*)$")


def device_size(line, name):
    sizes = {}
    for key in ("w", "l", "ng"):
        match = re.search(rf"\b{key}=(\S+)", line)
        if not match:
            raise StudyError(f"{name} has no {key}= in the stage of {NETLIST}")
        sizes[key] = spice_number(match.group(1))
    return sizes


def read_stage():
    """The stage subcircuit of the netlist, split into its devices."""
    if not NETLIST.exists():
        raise StudyError(f"{NETLIST} is missing, run 'make netlists' first")
    for source in (ROOT / "xschem/stage.sch", ROOT / "xschem/stage.sym"):
        if not source.exists():
            raise StudyError(f"{source} is missing")
        if source.stat().st_mtime > NETLIST.stat().st_mtime:
            raise StudyError(f"{NETLIST} is older than {source}, run 'make netlists' first")
    match = re.search(r"^\.subckt stage (.*?)\n(.*?)^\.ends", NETLIST.read_text(), re.S | re.M)
    if not match:
        raise StudyError(f"no '.subckt stage' block in {NETLIST}")
    ports = match.group(1).split()
    if ports != ["IN", "OUT", "TAP", "VBP", "VBN", "VDD", "VSS"]:
        raise StudyError(f"stage ports {' '.join(ports)} in {NETLIST} are not IN OUT TAP VBP VBN VDD VSS")

    devices = {}
    for line in match.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        parsed = DEVICE.match(line.strip())
        if not parsed:
            raise StudyError(f"cannot read '{line.strip()}' in the stage of {NETLIST}")
        name, drain, gate, source, bulk, model, rest = parsed.groups()
        devices[name] = {"nets": (drain, gate, source, bulk), "model": model, "rest": rest,
                         **device_size(line, name)}

    for name, model in (("XMNB", "sg13_lv_nmos"), ("XMPB", "sg13_lv_pmos"), ("XMNS", "sg13_lv_nmos")):
        if name not in devices or devices[name]["model"] != model:
            raise StudyError(f"no {model[-4:]} {name} in the stage of {NETLIST}")
    for name in ("XMNB", "XMPB"):
        _, _, source, bulk = devices[name]["nets"]
        if source != bulk:
            raise StudyError(f"{name} has its bulk off its source in {NETLIST}")
    if devices["XMNB"]["nets"][0] != "x" or devices["XMPB"]["nets"][0] != "y":
        raise StudyError(f"the starving drains in {NETLIST} are not x and y")

    fingers = {}
    for name, device in devices.items():
        if name in ("XMNB", "XMPB"):
            continue
        if abs(device["l"] - SHORT_LENGTH) > 1e-12:
            raise StudyError(f"{name} is not at L = 0.13 um in {NETLIST}")
        kind = device["model"][-4:]
        finger = round(device["w"] / device["ng"] * 1e6, 4)
        if fingers.setdefault(kind, finger) != finger:
            raise StudyError(f"the {kind} fingers at L = 0.13 um in {NETLIST} differ in width")
    if set(fingers) != {"nmos", "pmos"}:
        raise StudyError(f"no {'nmos' if 'nmos' not in fingers else 'pmos'} at L = 0.13 um in {NETLIST}")
    return {"devices": devices, "pfet_um": fingers["pmos"], "nfet_um": fingers["nmos"],
            "switch_fingers": int(round(devices["XMNS"]["ng"])),
            "starving_n": devices["XMNB"], "starving_p": devices["XMPB"]}


def stack(name, kind, stacks, finger, bulk="s"):
    """Parallel stacks of two minimum-length fingers between d and s."""
    model = f"sg13_lv_{kind}"
    lines = []
    for index in range(stacks):
        middle = f"m{index + 1}"
        lines.append(f"X{name}{2 * index + 1} d  g {middle} {bulk} {model} w={finger} l={STACK_LENGTH_UM}u ng=1")
        lines.append(f"X{name}{2 * index + 2} {middle} g s  {bulk} {model} w={finger} l={STACK_LENGTH_UM}u ng=1")
    return lines


def stack_fingers(device, count):
    """Finger width that gives the stack the gate area of the strip device."""
    area_um2 = device["w"] * device["l"] * 1e12
    return on_grid(area_um2 / (count * STACK_LENGTH_UM))


def stage_cells(stage, form):
    """Stage, starving devices and bias diodes of one starving form."""
    devices = stage["devices"]
    nfet, pfet = stage["starving_n"], stage["starving_p"]
    wn = f"{nfet['w'] * 1e6:.4g}u"
    wp = f"{pfet['w'] * 1e6:.4g}u"
    dn = f"{nfet['w'] / 4 * 1e6:.4g}u"
    dp = f"{pfet['w'] / 4 * 1e6:.4g}u"
    ln = f"{nfet['l'] * 1e6:.4g}u"
    lp = f"{pfet['l'] * 1e6:.4g}u"
    cells = {}
    if form == "strip":
        cells["starving_n d g s wnb=" + wn] = [f"XM d g s s sg13_lv_nmos w={{wnb}} l={ln} ng={nfet['ng']:.0f}"]
        cells["starving_p d g s"] = [f"XM d g s s sg13_lv_pmos w={wp} l={lp} ng={pfet['ng']:.0f}"]
        cells["diode_n d g s"] = [f"XM d g s s sg13_lv_nmos w={dn} l={ln} ng=1"]
        cells["leg_n d g s"] = [f"XM d g s s sg13_lv_nmos w={{{nfet['w'] / 4:.4g} * ratio}} l={ln} ng=1"]
        cells["diode_p d g s"] = [f"XM d g s s sg13_lv_pmos w={dp} l={lp} ng=1"]
    elif form == "stack":
        finger_n = stack_fingers(nfet, 4)
        finger_p = stack_fingers(pfet, 8)
        diode = on_grid(finger_n / 4)
        cells["starving_n d g s"] = stack("MN", "nmos", 2, f"{finger_n}u")
        cells["starving_p d g s"] = stack("MP", "pmos", 4, f"{finger_p}u")
        cells["diode_n d g s"] = stack("MN", "nmos", 2, f"{diode}u")
        cells["leg_n d g s"] = stack("MN", "nmos", 2, f"{{{diode * 1e-6:.4g} * ratio}}")
        cells["diode_p d g s"] = stack("MP", "pmos", 4, f"{on_grid(finger_p / 4)}u")
    else:
        raise StudyError(f"no starving form '{form}'")

    body = []
    for name, device in devices.items():
        drain, gate, source, bulk = device["nets"]
        if name == "XMNS":
            rest = re.sub(r"\bw=\S+", "w={nswitch * wn}", device["rest"])
            rest = re.sub(r"\bng=\S+", "ng={nswitch}", rest)
            body.append(f"XMNS {drain} {gate} {source} {bulk} {device['model']} {rest}")
        elif name == "XMNB":
            body.append(f"XMNB {drain} {gate} {source} starving_n")
        elif name == "XMPB":
            body.append(f"XMPB {drain} {gate} {source} starving_p")
        else:
            width = "wp" if device["model"].endswith("pmos") else "wn"
            rest = re.sub(r"\bw=\S+", f"w={{{device['ng']:.0f} * {width}}}", device["rest"])
            body.append(f"{name} {drain} {gate} {source} {bulk} {device['model']} {rest}")
    cells["stage IN OUT TAP VBP VBN VDD VSS"] = body
    cells["stage_probe IN OUT TAP VBP VBN VDD VSS x y"] = body
    if form == "strip":
        cells["stage_fault IN OUT TAP VBP VBN VDD VSS"] = [
            line + " wnb={wfault}" if line.startswith("XMNB ") else line for line in body]

    text = [f"* stage cells from {NETLIST.relative_to(ROOT)}, starving devices as a {form}"]
    for header, lines in cells.items():
        text += ["", f".subckt {header}"] + lines + [".ends"]
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------- ngspice runs

def line_keys(stages, edges=("lead", "trail")):
    return tuple(f"{edge}_{node}{index}" for edge in edges for node in "lt"
                 for index in range(stages + 1)) + ("vbn_v", "vbp_v")


LINE_KEYS = line_keys(LINE_STAGES)
FAULT_KEYS = line_keys(ROW_STAGES, ("lead",))
SETTLE_KEYS = line_keys(ROW_STAGES)
LINES = {"stage": (LINE_STAGES, LINE_KEYS), "stage_fault": (ROW_STAGES, FAULT_KEYS),
         "stage_settle": (ROW_STAGES, SETTLE_KEYS)}
CURRENT_KEYS = ("nfet_ua", "pfet_ua", "vbn_v", "vbp_v")
CHARGE_KEYS = ("out_fc", "x_fc", "y_fc")
MATCH_KEYS = tuple(f"{kind}_{index:02d}" for kind in ("nfet", "pfet") for index in range(1, SAMPLES + 1))


def line_timing(ibias, ratio, stages, leads=LEADS, both=True, width_stages=None):
    """Pulse width and stop time from a generous guess of the slowest stage."""
    if ibias is None:
        slowest = 90e-12
    else:
        slowest = 2 * (45e-12 + 2.6e-16 / (ibias * min(1.0, ratio)))
    span = leads + 1 + stages + END_STAGES

    # The input returns only once the leading edge has left the last end
    # stage. Every switching stage kicks VBN and VBP, so two edges in the
    # line at once would move each other's delays.
    width = (span + 1 if width_stages is None else width_stages) * slowest if both else 0.0
    stop = 150e-12 + width + span * slowest

    # Both are rounded to 10 ps, because a stop time off the print step
    # can end the transient on a step too small to take.
    return round(width, 11), round(stop, 11)


class Run(sim.Job):
    """One point of the study, in its own folder under its corner."""

    def __init__(self, corner, name, deck, keys, params, cells, bias="stage_mirror", section=None, seed=None,
                 root=None):
        files = {"bias.sp": DECKS[bias]} if bias is not None else None
        folder = (STUDY if root is None else root) / corner / name
        super().__init__(folder, DECKS[deck], keys, corner, params, (cells,), section, seed, files)
        self.name, self.bench, self.bias = name, deck, bias


def simulate(runs, environment):
    return sim.run(runs, environment, WORKERS)


# ---------------------------------------------------------------- line figures

def line_figures(values, stages=LINE_STAGES, timed=TIMED, edges=("lead", "trail")):
    """Stage delays and tap intervals of the timed stages, sorted by the
    direction of the edge. Odd stages fall and odd taps rise on the leading
    (conversion) edge, and the roles swap on the trailing one."""
    if not timed or min(timed) < 1 or max(timed) > stages:
        raise StudyError(f"timed stages {min(timed)} to {max(timed)} lie outside a line of {stages}")
    times = {}
    for edge in edges:
        for node in "lt":
            for index in range(stages + 1):
                key = f"{edge}_{node}{index}"
                if key not in values:
                    raise StudyError(f"{key} is missing")
                if values[key] <= 0:
                    raise StudyError(f"{node}{index} never crosses VDD/2 on the {edge}ing edge")
                times[edge, node, index] = values[key]
    if "lead" in edges and "trail" in edges:
        for node in "lt":
            for index in range(stages + 1):
                if times["trail", node, index] <= times["lead", node, index]:
                    raise StudyError(f"{node}{index} crosses on the trailing edge before the leading one")

    delays = {"fall": [], "rise": []}
    intervals = {"odd": [], "even": []}
    for edge in edges:
        for index in timed:
            delay = times[edge, "l", index] - times[edge, "l", index - 1]
            interval = times[edge, "t", index] - times[edge, "t", index - 1]
            if delay <= 0 or interval <= 0:
                raise StudyError(f"stage {index} crosses before stage {index - 1} on the {edge}ing edge")
            falling = (index % 2 == 1) == (edge == "lead")
            delays["fall" if falling else "rise"].append(delay)
            intervals["odd" if falling else "even"].append(interval)

    fall, rise = (float(np.mean(delays[key])) * 1e12 for key in ("fall", "rise"))
    odd, even = (float(np.mean(intervals[key])) * 1e12 for key in ("odd", "even"))
    stage = (fall + rise) / 2
    return {"fall_ps": fall, "rise_ps": rise, "stage_ps": stage, "odd_tap_ps": odd, "even_tap_ps": even,
            "output_imbalance": (fall - rise) / stage, "tap_imbalance": (odd - even) / stage}


# ---------------------------------------------------------------- analysis

def target_current(points, target):
    """Bias current of a given stage delay, interpolated linearly in 1/I
    between the two sweep points on either side, or None."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise StudyError(f"{len(ordered)} sweep points, at least 2 are needed")
    for current, delay in ordered:
        if not (current > 0 and math.isfinite(current) and math.isfinite(delay)):
            raise StudyError(f"sweep point ({current}, {delay}) is not a positive current and a delay")
    for (low, slow), (high, fast) in zip(ordered, ordered[1:]):
        if slow == fast:
            if slow == target:
                return low
            continue
        if min(slow, fast) <= target <= max(slow, fast):
            fraction = (slow - target) / (slow - fast)
            return 1 / (1 / low + fraction * (1 / high - 1 / low))
    return None


def next_guess(points, target):
    """Next bias of a search, extrapolated from the two nearest points."""
    inside = target_current(points, target)
    if inside is not None:
        return inside
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (first, slow), (second, fast) = nearest
    if slow == fast:
        return 2 * max(first, second) if slow > target else min(first, second) / 2
    inverse = 1 / first + (target - slow) * (1 / second - 1 / first) / (fast - slow)
    lowest, highest = min(first, second), max(first, second)
    return min(max(1 / inverse if inverse > 0 else 4 * highest, lowest / 4), 4 * highest)


def spread(values):
    values = list(values)
    if not values:
        raise StudyError("no values for a spread")
    for value in values:
        if value is None or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{value} is not a positive figure, so no spread is given")
    return max(values) / min(values)


def pick_balance(points, goal=TAP_GOAL, min_ratio=MIN_RATIO):
    """The allowed point with the smallest output imbalance among those whose
    taps agree within the goal, the smaller ratio on a tie, or else the one
    with the best taps."""
    allowed = [point for point in points if point["allowed"] and point["ratio"] >= min_ratio]
    if not allowed:
        raise StudyError(f"no point of the grid at ratio {min_ratio:g} or more keeps the bias branches "
                         "within the limit")
    within = [point for point in allowed if abs(point["tap"]) <= goal]
    if within:
        best = min(abs(point["output"]) for point in within)
        tied = [point for point in within if abs(point["output"]) - best <= OUTPUT_TIE]
        return min(tied, key=lambda point: (point["ratio"], abs(point["output"]), abs(point["tap"])))
    return min(allowed, key=lambda point: (abs(point["tap"]), abs(point["output"])))


def row_intervals(odd, even, window, stages=ROW_STAGES):
    """Tap intervals 1 to stages, the window's own and the rest by parity."""
    for index in window:
        if not 1 <= index <= stages:
            raise StudyError(f"interval {index} lies outside a row of {stages}")
    return [window.get(index, odd if index % 2 else even) for index in range(1, stages + 1)]


def dnl(intervals):
    intervals = list(intervals)
    if not intervals or any(not interval > 0 for interval in intervals):
        raise StudyError("tap intervals must all be positive")
    lsb = sum(intervals) / len(intervals)
    return lsb, [interval / lsb - 1 for interval in intervals]


def largest_dnl(intervals):
    """Tap number (from 1) and DNL of the largest |DNL|."""
    _, values = dnl(intervals)
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index + 1, values[index]


def tap_intervals(values, stages=ROW_STAGES):
    crossings = []
    for index in range(stages + 1):
        key = f"lead_t{index}"
        if key not in values:
            raise StudyError(f"{key} is missing")
        if values[key] <= 0:
            raise StudyError(f"t{index} never crosses VDD/2 on the conversion edge")
        crossings.append(values[key])
    return {index: (crossings[index] - crossings[index - 1]) * 1e12 for index in range(1, stages + 1)}


def fault_figures(nominal, faulty):
    """Largest |DNL| of a 32-stage row with and without the fault. Intervals
    outside the window take the nominal line's odd and even means."""
    reference = tap_intervals(nominal)
    marked = tap_intervals(faulty)
    odd = float(np.mean([reference[index] for index in PATTERN if index % 2]))
    even = float(np.mean([reference[index] for index in PATTERN if not index % 2]))
    figures = {"odd_ps": odd, "even_ps": even, "nominal": reference, "faulty": marked}
    for label, line in (("without", reference), ("with", marked)):
        intervals = row_intervals(odd, even, {index: line[index] for index in FAULT_WINDOW})
        figures[f"lsb_{label}_ps"], _ = dnl(intervals)
        figures[f"tap_{label}"], figures[f"dnl_{label}"] = largest_dnl(intervals)
    return figures


def settle_figures(values, stages=ROW_STAGES):
    """Two-edge delay of every tap interval as a deviation from the mean of
    all of them, and the largest deviation, which is the row's tap spread."""
    times = {}
    for edge in ("lead", "trail"):
        for index in range(stages + 1):
            key = f"{edge}_t{index}"
            if key not in values:
                raise StudyError(f"{key} is missing")
            if values[key] <= 0:
                raise StudyError(f"t{index} never crosses VDD/2 on the {edge}ing edge")
            times[edge, index] = values[key]
    for index in range(stages + 1):
        if times["trail", index] <= times["lead", index]:
            raise StudyError(f"t{index} crosses on the trailing edge before the leading one")

    intervals = []
    for index in range(1, stages + 1):
        for edge in ("lead", "trail"):
            if times[edge, index] <= times[edge, index - 1]:
                raise StudyError(f"tap {index} crosses before tap {index - 1} on the {edge}ing edge")
        intervals.append((times["lead", index] - times["lead", index - 1]
                          + times["trail", index] - times["trail", index - 1]) / 2 * 1e12)
    mean = sum(intervals) / stages
    deviations = [interval / mean - 1 for interval in intervals]
    largest = max(range(stages), key=lambda position: abs(deviations[position]))
    return {"mean_ps": mean, "intervals_ps": intervals, "deviations": deviations,
            "interval": largest + 1, "largest": deviations[largest]}


def hand_delays(floors, capacitances, currents, swing):
    """T = F + C dV / I for each output edge, with the falling output on the
    nfet starving current and the rising one on the pfet's."""
    delays = {}
    for edge, device in EDGES.items():
        current = currents[device]
        if not current > 0:
            raise StudyError(f"the {device} starving current {current} is not positive")
        delays[edge] = floors[edge] + capacitances[edge] * swing / current
    return delays


def shared_capacitance(output, drain):
    """Charge per volt that the starving device must carry once the switch
    has shared the output's charge with the drain, never below zero."""
    if not (output >= 0 and drain >= 0):
        raise StudyError(f"capacitances {output} and {drain} must not be negative")
    return max(output - drain, 0.0)


def current_mismatch(currents):
    currents = np.asarray(list(currents), dtype=float)
    if len(currents) < 2 or not np.all(currents > 0):
        raise StudyError("a mismatch needs at least two positive currents")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# ---------------------------------------------------------------- row cost

def row_cost(environment):
    deck, cells = ROW_RUN / "run.sp", ROW_RUN / "cells.spice"
    for path in (deck, cells):
        if not path.exists():
            raise StudyError(f"{path} is missing, run 'signoff sim signoff/primitives.toml row "
                             f"--corner tt_27 --out {ROW_OUT}' from {ROOT} first")
    stop = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck.read_text(), re.M)
    if not stop:
        raise StudyError(f"no tran line in {deck}")
    stop_ns = spice_number(stop.group(1)) * 1e9

    # Each repeat is timed alone, after the study runs, from its own rusage.
    # The deck carries its own models, so the header beside it goes unread.
    seconds, stage_ps = [], []
    for repeat in range(COST_REPEATS):
        job = sim.Job(STUDY / "cost" / str(repeat + 1), deck, ("stage_ps",), TYPICAL,
                      files={cells.name: cells})
        sim.run([job], environment, workers=1)
        stage_ps.append(job.values["stage_ps"])
        seconds.append(job.seconds)
    elements = [line[0].upper() for line in cells.read_text().splitlines() if line[:1].isalpha()]
    return {"stop_ns": stop_ns, "seconds": seconds, "stage_ps": stage_ps,
            "per_ns": float(np.median(seconds)) / stop_ns,
            "resistors": elements.count("R"), "capacitors": elements.count("C"),
            "devices": elements.count("X")}


# ---------------------------------------------------------------- provenance

def provenance(environment):
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=environment)
    match = re.search(r"ngspice-(\S+)", version.stdout)
    if not match:
        raise StudyError("cannot read the ngspice version from 'ngspice -v'")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "xschem/stage.sch", "xschem/stage.sym"],
                             cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changes.returncode != 0:
        raise StudyError(f"git cannot describe {ROOT}")
    source = f"commit {commit.stdout.strip()}"
    if changes.stdout.strip():
        source += " with local changes"
    # The run name carries the time of day, because the study can be rerun
    # on the same day and documents cite runs by name.
    return {"run": f"stage-study-{time.strftime('%Y%m%d-%H%M')}", "ngspice": match.group(1), "source": source}


# ---------------------------------------------------------------- study runs

class Design:
    def __init__(self, ratio, pfet_um, nfet_um, switch_fingers):
        self.ratio, self.pfet_um, self.nfet_um = ratio, pfet_um, nfet_um
        self.switch_fingers = switch_fingers

    def label(self):
        return f"r{self.ratio:.2f}_wp{self.pfet_um:.3f}_ns{self.switch_fingers}"

    def params(self, ibias):
        return {"ibias": ibias, "ratio": self.ratio, "wp": self.pfet_um * 1e-6, "wn": self.nfet_um * 1e-6,
                "nswitch": self.switch_fingers}


class Study:
    def __init__(self, environment, stage, cells, root=None):
        self.environment, self.stage, self.cells, self.root = environment, stage, cells, root
        self.runs = []

    def simulate(self, runs):
        simulate(runs, self.environment)
        self.runs += runs
        return runs

    def line(self, corner, name, design, ibias, form="strip", deck="stage", bias="stage_mirror",
             wfault=None, ceiling=CEILING, leads=LEADS, width_stages=None):
        stages, keys = LINES[deck]
        width, stop = line_timing(None if bias == "stage_floor" else ibias, design.ratio, stages, leads,
                                  keys != FAULT_KEYS, width_stages)
        params = design.params(ibias if ibias is not None else 1e-6)
        params.update({"wfault": wfault if wfault is not None else self.stage["starving_n"]["w"],
                       "width": width, "stop": stop, "ceiling": ceiling})
        if deck == "stage_settle":
            if leads not in SETTLE_LEADS:
                raise StudyError(f"{DECKS[deck].name} takes {' or '.join(map(str, SETTLE_LEADS))} lead stages, "
                                 f"not {leads}")
            params["leads"] = leads
        elif leads != LEADS:
            raise StudyError(f"{DECKS[deck].name} has {LEADS} lead stages, not {leads}")
        return Run(corner, name, deck, keys, params, self.cells[form], bias, root=self.root)

    def search(self, designs, corner=TYPICAL, form="strip", prefix="balance"):
        """Bias for a TARGET_PS stage at every design, by secant steps in 1/I."""
        history = {key: [] for key in designs}
        for step in range(SEARCH_ROUNDS):
            batch = []
            for key, design in designs.items():
                tried = history[key]
                if any(abs(figures["stage_ps"] - TARGET_PS) <= SEARCH_TOLERANCE_PS for _, figures in tried):
                    continue
                if step == 0:
                    currents = SEARCH_START_UA
                else:
                    currents = [next_guess([(current, figures["stage_ps"]) for current, figures in tried],
                                           TARGET_PS)]
                for current in currents:
                    name = f"{prefix}/{design.label()}/{step + 1}_{current:.3f}"
                    batch.append((key, current, self.line(corner, name, design, current * 1e-6, form)))
            if not batch:
                break
            self.simulate([run for _, _, run in batch])
            for key, current, run in batch:
                history[key].append((current, line_figures(run.values)))

        found = {}
        for key, tried in history.items():
            current, figures = min(tried, key=lambda entry: abs(entry[1]["stage_ps"] - TARGET_PS))
            found[key] = {"ibias_ua": current, "figures": figures, "runs": len(tried),
                          "settled": abs(figures["stage_ps"] - TARGET_PS) <= SEARCH_TOLERANCE_PS}
        return found


def balance_points(designs, found):
    points = []
    for key, design in designs.items():
        entry = found[key]
        branches = entry["ibias_ua"] * (1 + design.ratio)
        points.append({"key": key, "ratio": design.ratio, "wp": design.pfet_um, "ibias_ua": entry["ibias_ua"],
                       "branches_ua": branches, "allowed": branches <= BRANCH_LIMIT_UA and entry["settled"],
                       "settled": entry["settled"], "output": entry["figures"]["output_imbalance"],
                       "tap": entry["figures"]["tap_imbalance"], "stage_ps": entry["figures"]["stage_ps"]})
    return points


def run_figures(run):
    if run.keys == LINE_KEYS:
        return {**line_figures(run.values), "vbn_v": run.values["vbn_v"], "vbp_v": run.values["vbp_v"]}
    if run.keys == SETTLE_KEYS:
        figures = settle_figures(run.values)
        return {**{f"interval{index}_ps": value for index, value in enumerate(figures["intervals_ps"], 1)},
                "tap_spread_pct": abs(figures["largest"]) * 100,
                "vbn_v": run.values["vbn_v"], "vbp_v": run.values["vbp_v"]}
    if run.keys == FAULT_KEYS:
        intervals = tap_intervals(run.values)
        return {**{f"interval{index}_ps": value for index, value in intervals.items()},
                "vbn_v": run.values["vbn_v"], "vbp_v": run.values["vbp_v"]}
    return dict(run.values)


# ---------------------------------------------------------------- study

HALF = VDD / 2
CHARGES = {
    "falling_output": {"level": VDD, "start": VDD, "finish": HALF, "xstart": VDD, "xfinish": HALF,
                       "ystart": VDD, "yfinish": VDD},
    "falling_drain":  {"level": 0.0, "start": VDD, "finish": VDD, "xstart": 0.0, "xfinish": HALF,
                       "ystart": VDD, "yfinish": VDD},
    "rising_output":  {"level": 0.0, "start": 0.0, "finish": HALF, "xstart": 0.0, "xfinish": 0.0,
                       "ystart": 0.0, "yfinish": HALF},
    "rising_drain":   {"level": VDD, "start": 0.0, "finish": 0.0, "xstart": 0.0, "xfinish": 0.0,
                       "ystart": VDD, "yfinish": HALF},
}


def capacitance(values, key):
    """Charge of one source over its half swing, in F."""
    return abs(values[key]) * 1e-15 / HALF


def run_study(study):
    stage = study.stage
    results = {"stage": stage}

    # balance grid at tt, 27 C
    def grid(ratios, widths, switch_fingers):
        return {(ratio, width): Design(ratio, width, stage["nfet_um"], switch_fingers)
                for ratio in ratios for width in widths}

    designs = grid(RATIOS, PFET_FINGERS_UM, stage["switch_fingers"])
    found = study.search(designs)
    chosen = pick_balance(balance_points(designs, found))
    extra = {}
    for offset in (-REFINE_UM, REFINE_UM):
        width = on_grid(chosen["wp"] + offset)
        if (chosen["ratio"], width) not in designs and min(PFET_FINGERS_UM) <= width <= max(PFET_FINGERS_UM):
            extra[chosen["ratio"], width] = Design(chosen["ratio"], width, stage["nfet_um"],
                                                   stage["switch_fingers"])
    if extra:
        found.update(study.search(extra))
        designs.update(extra)
    points = balance_points(designs, found)
    chosen = pick_balance(points)
    design = designs[chosen["key"]]
    below = pick_balance([entry for entry in points if entry["ratio"] < MIN_RATIO], min_ratio=0.0)
    others = [entry for entry in points if entry["key"] != chosen["key"]]
    runner = pick_balance(others) if any(entry["allowed"] and entry["ratio"] >= MIN_RATIO
                                         for entry in others) else None
    results.update({"points": points, "chosen": chosen, "design": design, "below": below, "runner": runner,
                    "refined": sorted(extra)})

    # one more switch nfet finger, at the chosen ratio
    probes = grid(RATIOS, PFET_FINGERS_UM, stage["switch_fingers"] + 1)
    results["probe"] = balance_points(probes, study.search(probes, prefix="probe"))

    # sweep, floors and the stacked form
    sweep = {corner: {current: study.line(corner, f"sweep_{current:.1f}", design, current * 1e-6)
                      for current in SWEEP_UA} for corner in CORNERS}
    floors = {corner: study.line(corner, "floor", design, None, bias="stage_floor") for corner in CORNERS}
    stacked = {current: study.line(TYPICAL, f"stack/sweep_{current:.1f}", design, current * 1e-6, "stack")
               for current in STACK_SWEEP_UA}
    stacked_floor = study.line(TYPICAL, "stack/floor", design, None, "stack", bias="stage_floor")
    settle = []
    for pair in filter(None, (below, chosen, runner)):
        for corner in SETTLE_CORNERS:
            for leads in SETTLE_LEADS:
                settle.append((pair, corner, leads, study.line(
                    corner, f"settle/{designs[pair['key']].label()}_leads{leads}", designs[pair["key"]],
                    pair["ibias_ua"] * 1e-6, deck="stage_settle", leads=leads)))
    study.simulate([run for corner in CORNERS for run in sweep[corner].values()] + list(floors.values())
                   + list(stacked.values()) + [stacked_floor] + [entry[3] for entry in settle])
    results["settle"] = [{"ratio": pair["ratio"], "wp": pair["wp"], "ibias_ua": pair["ibias_ua"],
                          "corner": corner, "leads": leads, **settle_figures(run.values)}
                         for pair, corner, leads, run in settle]
    sweep = {corner: {current: line_figures(run.values) for current, run in runs.items()}
             for corner, runs in sweep.items()}
    floors = {corner: line_figures(run.values) for corner, run in floors.items()}
    stacked = {current: line_figures(run.values) for current, run in stacked.items()}
    stacked_floor = line_figures(stacked_floor.values)

    def bias_for(figures, delay):
        current = target_current([(current, entry["stage_ps"]) for current, entry in figures.items()], delay)
        return None if current is None else round(current, 3)

    targets = {corner: bias_for(sweep[corner], TARGET_PS) for corner in CORNERS}
    bench = targets[TYPICAL]
    if bench is None:
        raise StudyError(f"no bias of the sweep gives {TARGET_PS:.0f} ps at tt, 27 C")
    faults = {delay: bias_for(sweep[TYPICAL], delay) for delay in FAULT_TARGETS_PS}
    for delay, current in faults.items():
        if current is None:
            raise StudyError(f"no bias of the sweep gives {delay:.0f} ps at tt, 27 C")
    stacked_bias = bias_for(stacked, TARGET_PS)
    if stacked_bias is None:
        raise StudyError(f"no bias of the sweep gives {TARGET_PS:.0f} ps with the stacked starving devices")
    results.update({"sweep": sweep, "floors": floors, "targets": targets, "bench": bench,
                    "fault_biases": faults, "stacked_bias": stacked_bias})

    # runs at the interpolated biases
    own = {corner: study.line(corner, f"target_{current:.3f}", design, current * 1e-6)
           for corner, current in targets.items() if current is not None}
    fixed = {corner: study.line(corner, f"bench_{bench:.3f}", design, bench * 1e-6)
             for corner in CORNERS if corner != TYPICAL}
    rows = {}
    for delay, current in faults.items():
        rows[delay] = tuple(study.line(TYPICAL, f"row_{delay:.0f}ps_{label}", design, current * 1e-6,
                                       deck="stage_fault", wfault=scale * stage["starving_n"]["w"])
                            for label, scale in (("nominal", 1), ("fault", FAULT_SCALE)))
    stacked_own = study.line(TYPICAL, f"stack/target_{stacked_bias:.3f}", design, stacked_bias * 1e-6, "stack")
    check = study.line(TYPICAL, "step_check", design, bench * 1e-6, ceiling=CHECK_CEILING)
    overlap = study.line(TYPICAL, "overlap_check", design, bench * 1e-6, width_stages=OVERLAP_STAGES)
    current = Run(TYPICAL, "current", "stage_current", CURRENT_KEYS, design.params(bench * 1e-6),
                  study.cells["strip"])
    charges = {case: Run(TYPICAL, f"charge_{case}", "stage_charge", CHARGE_KEYS,
                         {**design.params(bench * 1e-6), **levels}, study.cells["strip"])
               for case, levels in CHARGES.items()}
    matches = {form: Run(TYPICAL, f"{form}/match", "stage_match", MATCH_KEYS, design.params(value * 1e-6),
                         study.cells[form], section="mos_tt_mismatch", seed=SEED)
               for form, value in (("strip", bench), ("stack", stacked_bias))}
    study.simulate(list(own.values()) + list(fixed.values()) + [run for pair in rows.values() for run in pair]
                   + [stacked_own, check, overlap, current] + list(charges.values())
                   + list(matches.values()))

    own = {corner: line_figures(run.values) for corner, run in own.items()}
    fixed = {corner: line_figures(run.values) for corner, run in fixed.items()}
    fixed[TYPICAL] = own[TYPICAL]
    results.update({"own": own, "fixed": fixed, "check": line_figures(check.values),
                    "overlap": line_figures(overlap.values),
                    "faults": {delay: fault_figures(nominal.values, faulty.values)
                               for delay, (nominal, faulty) in rows.items()}})

    # starving forms
    forms = {}
    for form, floor, bias, line in (("strip", floors[TYPICAL], bench, own[TYPICAL]),
                                    ("stack", stacked_floor, stacked_bias, line_figures(stacked_own.values))):
        values = matches[form].values
        forms[form] = {"floor_ps": floor["stage_ps"], "ibias_ua": bias, "stage_ps": line["stage_ps"],
                       "nfet": current_mismatch(values[f"nfet_{index:02d}"] for index in range(1, SAMPLES + 1)),
                       "pfet": current_mismatch(values[f"pfet_{index:02d}"] for index in range(1, SAMPLES + 1)),
                       "nfet_ua": float(np.mean([values[f"nfet_{index:02d}"] for index in range(1, SAMPLES + 1)])),
                       "pfet_ua": float(np.mean([values[f"pfet_{index:02d}"] for index in range(1, SAMPLES + 1)]))}
    results["forms"] = forms

    # hand calculation
    outputs = {"falling": capacitance(charges["falling_output"].values, "out_fc"),
               "rising": capacitance(charges["rising_output"].values, "out_fc")}
    drains = {"falling": capacitance(charges["falling_drain"].values, "x_fc"),
              "rising": capacitance(charges["rising_drain"].values, "y_fc")}
    currents = {"nfet": current.values["nfet_ua"] * 1e-6, "pfet": current.values["pfet_ua"] * 1e-6}
    floor = {"falling": floors[TYPICAL]["fall_ps"] * 1e-12, "rising": floors[TYPICAL]["rise_ps"] * 1e-12}
    shared = {edge: shared_capacitance(outputs[edge], drains[edge]) for edge in EDGES}
    results["hand"] = {"outputs": outputs, "drains": drains, "currents": currents, "floors": floor,
                       "plain": hand_delays(floor, outputs, currents, HALF),
                       "estimate": hand_delays(floor, shared, currents, HALF),
                       "vbn": current.values["vbn_v"], "vbp": current.values["vbp_v"],
                       "simulated": {"falling": own[TYPICAL]["fall_ps"] * 1e-12,
                                     "rising": own[TYPICAL]["rise_ps"] * 1e-12}}
    return results


# ---------------------------------------------------------------- report

def table(header, rows, align):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]

    def line(row):
        padded = [cell.ljust(width) if side == "l" else cell.rjust(width)
                  for cell, width, side in zip(row, widths, align)]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (width - 1) + (":" if side == "r" else "-") for width, side in zip(widths, align)]
    return "\n".join([line(header), "| " + " | ".join(rule) + " |"] + [line(row) for row in cells[1:]])


def grid_table(points, kind):
    grid = {(entry["ratio"], entry["wp"]): entry for entry in points}
    ratios = sorted({entry["ratio"] for entry in points})
    widths = sorted({entry["wp"] for entry in points})
    rows = []
    for ratio in ratios:
        row = [f"{ratio:g}"]
        for width in widths:
            entry = grid.get((ratio, width))
            if entry is None:
                row.append("")
            elif kind == "ibias":
                row.append(f"{entry['ibias_ua']:.2f}")
            else:
                mark = "" if entry["allowed"] else " x"
                row.append(f"{percent(entry['output'])} / {percent(entry['tap'])}{mark}")
        rows.append(row)
    return table(["ratio \\ wp (um)"] + [f"{width:.3f}" for width in widths], rows, "r" * (len(widths) + 1))


def number_word(value):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")
    return words[value] if 0 <= value < len(words) else str(value)


def percent(value):
    return f"{value * 100:+.1f}"


def pair(first, second, digits=1):
    return f"{first:.{digits}f} / {second:.{digits}f}"


def goal_mark(met):
    return "met" if met else "not met"


def write_table(facts, runs):
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "point", "process", "temperature_c", "deck", "section", "ibias_ua", "ratio",
                         "wp_um", "switch_fingers", "quantity", "value"])
        for run in runs:
            process, temperature = run.corner.process, run.corner.temp
            section = run.section or f"mos_{process}"
            ibias = "" if run.bias == "stage_floor" else f"{run.params['ibias'] * 1e6:.3f}"
            for quantity, value in run_figures(run).items():
                writer.writerow([facts["run"], f"{run.corner.name}/{run.name}", process, temperature, run.bench,
                                 section, ibias, f"{run.params['ratio']:g}", f"{run.params['wp'] * 1e6:.3f}",
                                 f"{run.params['nswitch']:g}", quantity, f"{value:.6g}"])


def write_report(facts, results, cost=None):
    stage, design, chosen = results["stage"], results["design"], results["chosen"]
    bench, targets = results["bench"], results["targets"]
    sweep, floors, own, fixed = results["sweep"], results["floors"], results["own"], results["fixed"]
    typical = own[TYPICAL]
    names = [corner_name(corner) for corner in CORNERS]
    origin = (f"run {facts['run']}, benches/stage_study.py, ngspice {facts['ngspice']}, schematic "
              f"netlist of xschem/stage.sch at {facts['source']}")
    nfet, pfet = stage["starving_n"], stage["starving_p"]
    switch = stage["switch_fingers"]
    lines = ["# Stage delay study", "",
             f"Figures from {origin}. The {facts['runs']} ngspice runs took {facts['minutes']:.0f} minutes "
             f"of wall time, at most {WORKERS} at a time.", ""]

    # design and method
    check = results["check"]
    moved = max(abs(check[key] - typical[key]) for key in ("fall_ps", "rise_ps", "odd_tap_ps", "even_tap_ps"))
    overlap = results["overlap"]
    lines += [
        "## 1 Design and method", "",
        "The delay stage is one inverting current-starved stage with both edges starved. The starving pfet "
        f"XMPB ({pfet['w'] * 1e6:g} um / {pfet['l'] * 1e6:g} um, {pfet['ng']:.0f} fingers) on VBP and the "
        f"starving nfet XMNB ({nfet['w'] * 1e6:g} um / {nfet['l'] * 1e6:g} um, {nfet['ng']:.0f} fingers) on VBN "
        "sit at the rails, the switch pfet XMPS and the switch nfet XMNS at the output, and the tap inverter "
        "XMP3 and XMN3 drives the tap. XMPL, XMPI, XMNL and XMNI are isolation fingers that stay off. All "
        f"short pfets share one finger width wp, so XMPS is {switch} wp and XMP3, XMPL and XMPI are wp. The "
        f"short nfets share a finger width of {stage['nfet_um']:g} um, which is not varied. The devices are "
        "read from the stage subcircuit of build/xschem/buffer_row_4.spice, and only the widths named here "
        "are changed in the study's copy. The schematic itself was read at wp = "
        f"{stage['pfet_um']:g} um.",
        "",
        f"The line has the row's structure: {number_word(LEADS)} lead stages, the replica stage, "
        f"{LINE_STAGES} stages and {number_word(END_STAGES)} end stages, with 2 fF on every tap from the "
        "replica's on and none on the lead and end stages' taps. No wire capacitance is added and no "
        "layout parasitics are included. The bias comes from a diode pair fed by an ideal current ibias: an "
        f"nfet diode of a quarter of the starving nfet ({nfet['w'] / 4 * 1e6:g} um / {nfet['l'] * 1e6:g} um), "
        "a mirror leg of ratio times its width from VBN to VBP, and a pfet diode of a quarter of the starving pfet "
        f"({pfet['w'] / 4 * 1e6:g} um / {pfet['l'] * 1e6:g} um). The starving nfet therefore carries about "
        "4 ibias and the starving pfet about 4 ratio ibias. The two bias branches draw ibias (1 + ratio).",
        "",
        f"IN rises at the start of a conversion. The {number_word(LEADS)} lead stages and the replica invert "
        f"it {number_word(LEADS + 1)} times, so stage 1's input rises, the odd stages' outputs fall on their "
        "nfet-starved edge and the odd taps rise. IN falls again only after the leading edge has left the "
        "last end stage, because every switching stage kicks VBN and VBP. One run at tt, 27 C in which IN fell after "
        f"{number_word(OVERLAP_STAGES)} guessed stage delays instead, with both edges in the line, moved T by "
        f"{overlap['stage_ps'] - typical['stage_ps']:+.2f} ps and the tap imbalance by "
        f"{(overlap['tap_imbalance'] - typical['tap_imbalance']) * 100:+.2f} points. "
        f"Stages {TIMED.start} to {TIMED.stop - 1} are timed at VDD/2 on both edges, and each figure is the "
        "mean over the timed stages of the edges of one direction. The "
        "falling-output delay takes the odd stages on the leading edge and the even stages on the trailing "
        "edge. The odd-tap interval is the time from tap k-1 to tap k where tap k rises, as an odd tap does "
        "on the conversion edge. The stage delay T is the mean of the falling and rising output delays. The "
        "output imbalance is the falling less the rising output delay, and the tap imbalance the odd less "
        "the even tap interval, both in percent of T.",
        "",
        f"The models are the PDK's cornerMOSlv.lib (sections mos_tt, mos_ss and mos_ff) at -40, 27 and "
        f"125 C and VDD = {VDD} V. Every point is its own ngspice run with one thread, in "
        "build/study/<corner>/<point>/ beside the header that sets its corner and parameters. The time step "
        f"is capped at {CEILING * 1e12:.0f} ps and crossings are interpolated between time points. One run "
        f"at tt, 27 C with the cap at {CHECK_CEILING * 1e12:.0f} ps moved no timed figure by more than "
        f"{moved:.2f} ps.",
        ""]
    if cost is None:
        lines += ["The simulation cost of the extracted row was not measured in this run, because the "
                  "layout is being rebuilt (the study was run without --cost).", ""]

    # balance
    points = results["points"]
    rows = [["Starving ratio (ratio)", f"{design.ratio:g}"],
            ["pmos finger width wp (um)", f"{design.pfet_um:.3f}"],
            ["XMPS / XMP3 (um)", pair(switch * design.pfet_um, design.pfet_um, 3)],
            ["nmos finger width (um)", f"{design.nfet_um:.3f}"],
            [f"ibias for {TARGET_PS:.0f} ps at tt, 27 C (uA)", f"{bench:.2f}"],
            ["Bias branches ibias (1 + ratio) (uA)", f"{bench * (1 + design.ratio):.1f}"],
            ["T at that ibias (ps)", f"{typical['stage_ps']:.2f}"],
            ["Output imbalance (%)", percent(typical["output_imbalance"])],
            ["Tap imbalance (%)", percent(typical["tap_imbalance"])]]
    lines += ["## 2 Balance at tt, 27 C", "",
              "The balance chosen for the layout default and the row bench is given in the following table. "
              "Its ibias is interpolated on the sweep of section 3 and was simulated again.", "",
              table(["Quantity", "Value"], rows, "lr"), ""]

    lines += [
        f"Every point of the grid below was biased for a {TARGET_PS:.0f} ps stage by secant steps in "
        f"1/ibias (at most {SEARCH_ROUNDS + 1} runs, to within {SEARCH_TOLERANCE_PS} ps), and its output and "
        "tap imbalances are given in percent as output / tap. A point marked x draws more than "
        f"{BRANCH_LIMIT_UA:.0f} uA in the two bias branches or did not reach the target delay. The grid "
        f"holds wp from {min(PFET_FINGERS_UM):.2f} to {max(PFET_FINGERS_UM):.2f} um in 50 nm steps"
        + (f", with the {REFINE_UM * 1000:.0f} nm steps beside the first pick added afterwards"
           if results["refined"] else "") + ". "
        f"Only points at ratio {MIN_RATIO:g} or more can be chosen, for the reason given under edge settling "
        "below. The rows below that ratio are kept for the record.", "",
        grid_table(points, "imbalance"), "",
        "The ibias (uA) that gives each point its target delay is listed below.", "",
        grid_table(points, "ibias"), "",
        balance_text(results), "",
        "### 2.1 Edge settling", "",
        f"The pick is limited to ratio {MIN_RATIO:g} or more. Below equal currents the pfet edge is starved "
        "harder than the nfet edge, and the edge shape then takes many stages to settle along the line, so "
        "the first tap intervals after the input read long. This was measured on the full "
        f"{ROW_STAGES}-stage line with {number_word(END_STAGES)} end stages (benches/stage_settle.sp), behind "
        f"one lead stage, where the settling shows, and behind the row's {number_word(LEADS)}. Each pair "
        f"runs at the ibias of its grid point, which gives {TARGET_PS:.0f} ps at tt, 27 C. The two-edge delay "
        "of an interval is the mean of its leading-edge and trailing-edge intervals. It is given below as a "
        f"deviation from the mean of all {ROW_STAGES} in percent, and the largest |deviation| over the "
        f"{ROW_STAGES} intervals is the row's tap spread.", "",
        settle_table(results["settle"]), "",
        settle_text(results), "",
        f"The same grid was searched with a third switch nfet finger (XMNS {switch + 1} x "
        f"{stage['nfet_um']:g} um), which the nmos strip can take at its own finger width. Its imbalances "
        "(output / tap, percent) are given below.", "",
        grid_table(results["probe"], "imbalance"), "",
        probe_text(results), ""]

    # delay against bias
    def sweep_table(first, second):
        rows = [[f"{current:.1f}"] + [pair(sweep[corner][current][first], sweep[corner][current][second])
                                      for corner in CORNERS] for current in SWEEP_UA]
        return table(["ibias (uA)"] + names, rows, "r" * 10)

    rows = [[f"{current:.1f}"] + [f"{sweep[corner][current]['stage_ps']:.1f}" for corner in CORNERS]
            for current in SWEEP_UA]
    lines += ["## 3 Stage delay against bias", "",
              "All sweeps use the balance of section 2. The stage delay T in ps is given against ibias in the "
              "following table.", "",
              table(["ibias (uA)"] + names, rows, "r" * 10), "",
              "The falling and rising output delays (falling / rising, ps) are given below.", "",
              sweep_table("fall_ps", "rise_ps"), "",
              "The odd and even tap intervals (odd / even, ps) are given below.", "",
              sweep_table("odd_tap_ps", "even_tap_ps"), ""]

    # floor and share
    rows = []
    for corner in CORNERS:
        floor = floors[corner]["stage_ps"]
        row = [corner_name(corner), pair(floors[corner]["fall_ps"], floors[corner]["rise_ps"]), f"{floor:.1f}"]
        for figures in (fixed.get(corner), own.get(corner)):
            if figures is None:
                row += ["", "", ""]
            else:
                total = figures["stage_ps"]
                row += [f"{total:.1f}", f"{total - floor:.1f}", f"{(total - floor) / total * 100:.1f}"]
        rows.append(row)
    lines += ["## 4 Floor and starved share", "",
              "The floor F is the stage delay with VBN at VDD and VBP at 0 V, from a variant of the line "
              "without the diode pair (benches/stage_floor.sp in place of benches/stage_mirror.sp). The "
              f"stage delay T, the starved part S = T - F and its share s = S / T are listed at the fixed "
              f"bench bias of {bench:.2f} uA (the tt, 27 C current for {TARGET_PS:.0f} ps) and at each "
              f"corner's own {TARGET_PS:.0f} ps bias of section 5.", "",
              table(["Corner", "F falling / rising (ps)", "F (ps)", "T bench (ps)", "S bench (ps)",
                     "s bench (%)", "T own (ps)", "S own (ps)", "s own (%)"], rows, "lrrrrrrrr"), ""]

    # 72 ps bias and spread
    rows = []
    for corner in CORNERS:
        current = targets[corner]
        if current is None:
            rows.append([corner_name(corner), "not reached", "", ""])
        else:
            rows.append([corner_name(corner), f"{current:.2f}", f"{own[corner]['stage_ps']:.2f}",
                         f"{current * (1 + design.ratio):.1f}"])
    lines += [f"## 5 Bias for a {TARGET_PS:.0f} ps stage", "",
              f"The ibias that gives a {TARGET_PS:.0f} ps stage is interpolated linearly in 1/ibias between the "
              "two sweep points on either side and simulated again. The table below gives it with the stage "
              "delay of that run and the current of the two bias branches.", "",
              table(["Corner", "ibias (uA)", "T (ps)", "Branches (uA)"], rows, "lrrr"), "",
              " ".join(filter(None, [spread_text(results), branch_text(targets, design.ratio)])), ""]

    # alternation at the corners
    rows = []
    for corner in CORNERS:
        row = [corner_name(corner)]
        for figures in (own.get(corner), fixed.get(corner)):
            row += (["", ""] if figures is None else
                    [percent(figures["output_imbalance"]), percent(figures["tap_imbalance"])])
        rows.append(row)
    lines += ["## 6 Alternation at the other corners", "",
              f"The output and tap imbalances at the balance of section 2 are listed below, at each corner's "
              f"own {TARGET_PS:.0f} ps bias and at the fixed bench bias of {bench:.2f} uA.", "",
              table(["Corner", "Output own (%)", "Tap own (%)", "Output bench (%)", "Tap bench (%)"], rows,
                    "lrrrr"), "",
              residue_text(results), ""]

    # fault
    faults, biases = results["faults"], results["fault_biases"]
    rows = []
    for delay in FAULT_TARGETS_PS:
        figures = faults[delay]
        rows.append([f"{delay:.0f}", f"{biases[delay]:.2f}", pair(figures["odd_ps"], figures["even_ps"]),
                     f"{figures['lsb_without_ps']:.2f}", f"{figures['dnl_without']:+.3f} (tap {figures['tap_without']})",
                     f"{figures['lsb_with_ps']:.2f}", f"{figures['dnl_with']:+.3f} (tap {figures['tap_with']})",
                     goal_mark(abs(figures["dnl_with"]) >= FAULT_GOAL_LSB)])
    window = f"{FAULT_WINDOW.start} to {FAULT_WINDOW.stop - 1}"
    lines += [f"## 7 Stage-{FAULT_STAGE} fault", "",
              f"The starving nfet of stage {FAULT_STAGE}, whose output falls at the start of a conversion, is "
              f"drawn at {FAULT_SCALE} times its width ({nfet['w'] * FAULT_SCALE * 1e6:g} um). The line is the "
              f"row itself, {number_word(LEADS)} lead stages, the replica, {ROW_STAGES} stages and "
              f"{number_word(END_STAGES)} end stages with 2 fF on every tap from the replica's on, run at "
              "tt, 27 C with and without the fault (benches/stage_fault.sp) at the ibias "
              "that gives each stage delay in the sweep of section 3. The tap intervals on the conversion "
              f"edge are taken from the line for taps {window}, and the others from the odd and even means "
              f"of the line without the fault over taps {PATTERN.start} to {PATTERN.stop - 1}. The LSB is the "
              f"mean of the {ROW_STAGES} intervals and DNL_k = interval_k / LSB - 1. The largest |DNL| "
              f"with and without the fault is given below against the goal of {FAULT_GOAL_LSB} LSB or more.",
              "",
              table(["Stage (ps)", "ibias (uA)", "Odd / even (ps)", "LSB without (ps)", "DNL without (LSB)",
                     "LSB with (ps)", "DNL with (LSB)", "Goal"], rows, "rrrrrrrl"), ""]
    rows = []
    for index in range(FAULT_STAGE - 2, FAULT_STAGE + 4):
        rows.append([str(index)] + [pair(faults[delay]["nominal"][index], faults[delay]["faulty"][index])
                                    for delay in FAULT_TARGETS_PS])
    lines += ["The tap intervals around the fault (without / with, ps) are listed below.", "",
              table(["Tap"] + [f"{delay:.0f} ps stage" for delay in FAULT_TARGETS_PS], rows, "rrr"), "",
              fault_text(results), ""]

    # starving form
    forms = results["forms"]
    stacked_n = stack_fingers(nfet, 4)
    stacked_p = stack_fingers(pfet, 8)
    rows = []
    for form, label in (("strip", f"strip, nfet {nfet['ng']:.0f} x {nfet['w'] / nfet['ng'] * 1e6:g} um and pfet "
                                  f"{pfet['ng']:.0f} x {pfet['w'] / pfet['ng'] * 1e6:g} um at "
                                  f"{nfet['l'] * 1e6:g} um"),
                        ("stack", f"stack, nfet 2 x 2 and pfet 4 x 2 fingers of {stacked_n:g} um at "
                                  f"{STACK_LENGTH_UM:g} um")):
        entry = forms[form]
        rows.append([label, f"{entry['floor_ps']:.1f}", f"{entry['ibias_ua']:.2f}", f"{entry['stage_ps']:.2f}",
                     f"{entry['nfet'] * 100:.2f}", f"{entry['pfet'] * 100:.2f}",
                     pair(entry["nfet_ua"], entry["pfet_ua"])])
    lines += ["## 8 Starving device form", "",
              "Two forms of the starving devices were simulated at tt, 27 C with the balance of section 2. "
              "The strip form is the current design. The stack form draws each starving device as parallel "
              f"stacks of two {STACK_LENGTH_UM:g} um fingers in series with the same gate area as far as the "
              f"{GRID_UM * 1000:.0f} nm grid allows ({stacked_n:g} um fingers for the nfet and {stacked_p:g} um "
              "for the pfet" + (", just past the 10 um finger width of the models' stated range"
                                if max(stacked_n, stacked_p) > 10 else "") + "), and "
              "the bias diodes and the mirror leg the same way at a quarter of the width. The mismatch of "
              f"each starving current is 1 sigma over the mean of {SAMPLES} instances of the device in one "
              "operating point with the section mos_tt_mismatch, whose devices draw their threshold and "
              f"mobility shifts at netlist expansion with a fixed seed (.option seed={SEED}). The gates are "
              "held by one diode pair at the form's own 72 ps ibias and the drains at VDD/2.", "",
              table(["Form", "F (ps)", "ibias for 72 ps (uA)", "T (ps)", "nfet mismatch (%)",
                     "pfet mismatch (%)", "Mean nfet / pfet current (uA)"], rows, "lrrrrrr"), "",
              form_text(results), ""]

    # hand calculation
    hand = results["hand"]
    rows = [["Floor F, falling / rising output (ps)",
             pair(hand["floors"]["falling"] * 1e12, hand["floors"]["rising"] * 1e12, 2)],
            ["C of the output, falling / rising (fF)",
             pair(hand["outputs"]["falling"] * 1e15, hand["outputs"]["rising"] * 1e15, 2)],
            ["C of the starving drain, x / y (fF)",
             pair(hand["drains"]["falling"] * 1e15, hand["drains"]["rising"] * 1e15, 2)],
            ["Starving current, nfet / pfet (uA)",
             pair(hand["currents"]["nfet"] * 1e6, hand["currents"]["pfet"] * 1e6, 2)],
            ["VBN / VBP (V)", pair(hand["vbn"], hand["vbp"], 3)],
            ["dV (V)", f"{HALF:g}"]]
    inputs = table(["Quantity", "Value"], rows, "lr")
    rows = []
    for edge, device in EDGES.items():
        simulated = hand["simulated"][edge] * 1e12
        plain, estimate = hand["plain"][edge] * 1e12, hand["estimate"][edge] * 1e12
        rows.append([edge, device, f"{hand['floors'][edge] * 1e12:.2f}", f"{plain:.2f}", f"{estimate:.2f}",
                     f"{simulated:.2f}", f"{plain / simulated:.3f}", f"{estimate / simulated:.3f}"])
    lines += ["## 9 Hand calculation at tt, 27 C", "",
              "Each output edge is estimated apart at the bench bias as T_hand = F + C dV / I. The falling "
              "output uses the nfet starving current and the rising output the pfet's. I is the DC current "
              "of the starving device with its drain at VDD/2 and its gate on the diode pair "
              "(benches/stage_current.sp). dV is VDD/2, because the delays are timed at VDD/2. F is the "
              "edge's own floor from section 4.", "",
              "The capacitances come from charge transients (benches/stage_charge.sp) with the stage's own "
              "starving devices off and the next two stages and the tap loads in place, each node ramped by a "
              "source over VDD/2 in 1 ns. For the output, the starving drain behind the closed switch is "
              "ramped with it, so the switch carries no current. The starving drain (x for the falling "
              "output, y for the rising one) is ramped from its own rail with the switch open. The starving "
              "drain rests at the far rail, so it takes part of the output's charge when the switch closes, "
              "and the starving device only has to carry the rest. The estimate is therefore given twice, "
              "with C = C_out (plain) and with C = C_out - C_drain (shared). The inputs are as follows.", "",
              inputs, "",
              "Both estimates are compared with the simulated output delays at the same bias in the table "
              "below.", "",
              table(["Output", "Current", "F (ps)", "T_hand plain (ps)", "T_hand shared (ps)", "T (ps)",
                     "Plain / T", "Shared / T"], rows, "llrrrrrr"), "",
              hand_text(results), ""]

    # cost
    section = 10
    if cost is not None:
        rows = [[f"{repeat + 1}", f"{seconds:.2f}", f"{delay:.2f}"]
                for repeat, (seconds, delay) in enumerate(zip(cost["seconds"], cost["stage_ps"]))]
        lines += [f"## {section} Simulation cost", "",
                  "The transient of the extracted 32-stage row at tt, 27 C was timed, with the layout in "
                  "build/gds as it stood at the time of the run. The deck and netlist that 'signoff sim "
                  f"signoff/primitives.toml row --corner tt_27 --out {ROW_OUT}' leaves ({cost['devices']} "
                  f"devices, {cost['resistors']} resistors and {cost['capacitors']} capacitors) were run in "
                  f"build/study/cost/ with one thread, {COST_REPEATS} times one after another after the study "
                  "runs. The CPU time is the user plus system time of each ngspice process.", "",
                  table(["Repeat", "User + system (s)", "stage_ps printed (ps)"], rows, "rrr"), "",
                  f"The deck simulates {cost['stop_ns']:g} ns, so the median of "
                  f"{np.median(cost['seconds']):.2f} s comes to {cost['per_ns']:.1f} core-seconds per ns.", ""]
        section += 1

    lines += [f"## {section} Goals", "",
              "The goals of the study and the figures reached are summarised below.", "",
              table(["Goal", "Figure", "Result"], goal_rows(results), "lrl"), ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


# ---------------------------------------------------------------- report text

def zero_crossing(entries, key):
    """wp at which a figure changes sign along a row of the grid, or None."""
    ordered = sorted(entries, key=lambda entry: entry["wp"])
    for first, second in zip(ordered, ordered[1:]):
        if first[key] == 0:
            return first["wp"]
        if first[key] * second[key] < 0:
            return first["wp"] + (second["wp"] - first["wp"]) * first[key] / (first[key] - second[key])
    return None


def balanced_outputs(points):
    """Output imbalance where the taps balance, interpolated along wp for
    every ratio whose row crosses zero at the taps."""
    found = []
    for ratio in sorted({entry["ratio"] for entry in points}):
        row = sorted((entry for entry in points if entry["ratio"] == ratio), key=lambda entry: entry["wp"])
        for first, second in zip(row, row[1:]):
            if first["tap"] * second["tap"] <= 0 and first["tap"] != second["tap"]:
                fraction = first["tap"] / (first["tap"] - second["tap"])
                found.append((ratio, first["wp"] + fraction * (second["wp"] - first["wp"]),
                              first["output"] + fraction * (second["output"] - first["output"])))
                break
    return found


def balance_text(results):
    points, chosen, design = results["points"], results["chosen"], results["design"]
    inside = [entry for entry in points
              if entry["allowed"] and entry["ratio"] >= MIN_RATIO and abs(entry["tap"]) <= TAP_GOAL]
    text = []
    if inside:
        text.append(f"Of the points at ratio {MIN_RATIO:g} or more whose taps agree within "
                    f"{TAP_GOAL * 100:.0f} %, ratio {design.ratio:g} with wp = {design.pfet_um:.3f} um has the "
                    f"smallest output imbalance, {percent(chosen['output'])} % with the taps at "
                    f"{percent(chosen['tap'])} %. Output imbalances within {OUTPUT_TIE * 100:g} points of the "
                    f"smallest count as equal, because each point is biased to within "
                    f"{SEARCH_TOLERANCE_PS:g} ps of the target, and the smaller ratio is then taken for its "
                    f"lower bias current.")
    else:
        text.append(f"No point at ratio {MIN_RATIO:g} or more brings the taps within {TAP_GOAL * 100:.0f} %, "
                    f"so the point with the smallest tap imbalance was taken, ratio {design.ratio:g} with wp = "
                    f"{design.pfet_um:.3f} um ({percent(chosen['tap'])} % at the taps and "
                    f"{percent(chosen['output'])} % at the outputs).")
    if chosen["ratio"] == max(RATIOS):
        text.append("This ratio lies at the edge of the grid.")
    elif chosen["ratio"] == min(entry["ratio"] for entry in points if entry["ratio"] >= MIN_RATIO):
        text.append("This ratio lies at the lower limit of the pick.")
    runner = results.get("runner")
    if runner is not None and inside:
        text.append(f"The next point by the same rule, ratio {runner['ratio']:g} with wp = {runner['wp']:.3f} um, "
                    f"has {runner['output'] * 100:+.2f} % at the outputs against {chosen['output'] * 100:+.2f} % "
                    f"for the pick, and {percent(runner['tap'])} % at the taps.")
    free = pick_balance(points, min_ratio=0.0)
    if free["key"] != chosen["key"]:
        text.append(f"Without the limit the rule would take ratio {free['ratio']:g} with wp = {free['wp']:.3f} um "
                    f"({percent(free['output'])} % at the outputs and {percent(free['tap'])} % at the taps).")

    row = [entry for entry in points if entry["wp"] == design.pfet_um]
    if len(row) > 1:
        low, high = min(row, key=lambda entry: entry["ratio"]), max(row, key=lambda entry: entry["ratio"])
        text.append(f"At wp = {design.pfet_um:.3f} um the output imbalance goes from {percent(low['output'])} % "
                    f"at ratio {low['ratio']:g} to {percent(high['output'])} % at ratio {high['ratio']:g}, "
                    f"while the tap imbalance goes from {percent(low['tap'])} % to {percent(high['tap'])} %.")
    column = [entry for entry in points if entry["ratio"] == design.ratio and entry["wp"] in PFET_FINGERS_UM]
    if len(column) > 1:
        low, high = min(column, key=lambda entry: entry["wp"]), max(column, key=lambda entry: entry["wp"])
        text.append(f"At ratio {design.ratio:g} the output imbalance goes from {percent(low['output'])} % at "
                    f"wp = {low['wp']:.2f} um to {percent(high['output'])} % at {high['wp']:.2f} um, and the tap "
                    f"imbalance from {percent(low['tap'])} % to {percent(high['tap'])} %.")
        outputs = zero_crossing(column, "output")
        taps = zero_crossing(column, "tap")
        if outputs is not None and taps is not None:
            text.append(f"The outputs balance near wp = {outputs:.2f} um and the taps near wp = {taps:.2f} um. "
                        f"Because wp sets the switch pfet and the tap pfet together, one finger width cannot "
                        "do both.")
    contour = balanced_outputs(points)
    if contour:
        low, high = min(contour, key=lambda entry: entry[2]), max(contour, key=lambda entry: entry[2])
        text.append(f"Where the taps balance (interpolated along wp for each ratio), the output imbalance lies "
                    f"between {percent(low[2])} % (ratio {low[0]:g}, wp near {low[1]:.2f} um) and "
                    f"{percent(high[2])} % (ratio {high[0]:g}, wp near {high[1]:.2f} um), so the starving ratio "
                    "moves it only weakly once the taps are held.")
    if inside and abs(chosen["output"]) > TAP_GOAL:
        smallest = min(abs(entry["output"]) for entry in inside)
        text.append(f"No point at ratio {MIN_RATIO:g} or more with its taps inside the goal has an output "
                    "imbalance below "
                    f"{smallest * 100:.1f} %, so the stage outputs are left unbalanced at this balance, with the "
                    f"{'falling' if chosen['output'] > 0 else 'rising'} outputs slower.")
    return " ".join(text)


def settle_table(entries):
    rows = []
    for entry in entries:
        rows.append([f"{entry['ratio']:g}", f"{entry['wp']:.3f}", f"{entry['ibias_ua']:.2f}",
                     corner_name(entry["corner"]), str(entry["leads"])]
                    + [percent(value) for value in entry["deviations"][:SETTLE_SHOWN]]
                    + [f"{abs(entry['largest']) * 100:.2f}", str(entry["interval"])])
    header = ["Ratio", "wp (um)", "ibias (uA)", "Corner", "Lead stages"]
    header += [f"Interval {index} (%)" for index in range(1, SETTLE_SHOWN + 1)]
    header += ["Tap spread (%)", "Largest at"]
    return table(header, rows, "rrrlr" + "r" * (SETTLE_SHOWN + 2))


def settle_text(results):
    entries, chosen, below, runner = results["settle"], results["chosen"], results["below"], results["runner"]

    def find(pair, corner, leads):
        for entry in entries:
            if (entry["ratio"], entry["wp"], entry["corner"], entry["leads"]) == \
                    (pair["ratio"], pair["wp"], corner, leads):
                return entry
        raise StudyError(f"no settling run at ratio {pair['ratio']:g}, wp {pair['wp']:.3f} um, "
                         f"{corner_name(corner)} and {leads} lead stages")

    def name(pair):
        return f"ratio {pair['ratio']:g} with wp = {pair['wp']:.3f} um"

    def spread_of(pair, corner, leads):
        return f"{abs(find(pair, corner, leads)['largest']) * 100:.2f} %"

    pairs = [chosen] + ([runner] if runner is not None else [])
    labels = ["the pick", "the next point"]
    text = [f"The pairs are the best below ratio {MIN_RATIO:g} by the same rule ({name(below)}), the pick "
            f"({name(chosen)})" + (f" and the next point ({name(runner)})." if runner is not None else ".")]
    first = min(SETTLE_LEADS)
    for corner in SETTLE_CORNERS:
        text.append(f"Behind {number_word(first)} lead stage at {corner_name(corner)} the tap spread is "
                    f"{spread_of(below, corner, first)} at ratio {below['ratio']:g}, against "
                    + " and ".join(f"{spread_of(pair, corner, first)} for {label}"
                                   for pair, label in zip(pairs, labels)) + ".")
    cases = [(corner, leads) for corner in SETTLE_CORNERS for leads in SETTLE_LEADS]
    narrower = [(corner, leads) for corner, leads in cases
                if any(abs(find(below, corner, leads)["largest"]) <= abs(find(pair, corner, leads)["largest"])
                       for pair in pairs)]
    if not narrower:
        text.append(f"The pair at ratio {below['ratio']:g} has the larger tap spread in every case measured.")
    else:
        text.append(f"The pair at ratio {below['ratio']:g} does not have the larger tap spread at "
                    + " and at ".join(f"{corner_name(corner)} behind {number_word(leads)}"
                                      for corner, leads in narrower) + " lead stages.")
    timed = max(abs(find(pair, corner, LEADS)["deviations"][index - 1])
                for pair in pairs for corner in SETTLE_CORNERS for index in TIMED)
    text.append(f"Behind the row's {number_word(LEADS)} lead stages the pick has a tap spread of "
                + " and ".join(f"{spread_of(chosen, corner, LEADS)} at {corner_name(corner)}"
                               for corner in SETTLE_CORNERS) + ". "
                f"Intervals {TIMED.start} to {TIMED.stop - 1}, the stages timed in the {LINE_STAGES}-stage line, "
                f"lie within {timed * 100:.2f} % of the mean for "
                + ("both pairs at ratio {:g} or more.".format(MIN_RATIO) if runner is not None else "the pick."))
    return " ".join(text)


def probe_text(results):
    probe, switch = results["probe"], results["stage"]["switch_fingers"]
    allowed = [entry for entry in probe if entry["allowed"]]
    both = [entry for entry in allowed if abs(entry["tap"]) <= TAP_GOAL and abs(entry["output"]) <= TAP_GOAL]
    text = []
    if both:
        best = min(both, key=lambda entry: max(abs(entry["output"]), abs(entry["tap"])))
        text.append(f"With {switch + 1} switch nfet fingers, ratio {best['ratio']:g} with wp = {best['wp']:.3f} um "
                    f"has both imbalances within {TAP_GOAL * 100:.0f} % ({percent(best['output'])} % at the "
                    f"outputs and {percent(best['tap'])} % at the taps, {best['ibias_ua']:.2f} uA). It was searched "
                    "at tt, 27 C only and is not part of the chosen balance.")
    elif allowed:
        best = min(allowed, key=lambda entry: max(abs(entry["output"]), abs(entry["tap"])))
        text.append(f"With {switch + 1} switch nfet fingers no point has both imbalances within "
                    f"{TAP_GOAL * 100:.0f} %. The closest, ratio {best['ratio']:g} with wp = {best['wp']:.3f} um, "
                    f"has {percent(best['output'])} % at the outputs and {percent(best['tap'])} % at the taps.")
    else:
        return f"With {switch + 1} switch nfet fingers no point of the grid stays within the bias branch limit."

    two, three = balanced_outputs(results["points"]), balanced_outputs(probe)
    if two and three:
        text.append(f"Where the taps balance, the outputs lie between {percent(min(e[2] for e in three))} and "
                    f"{percent(max(e[2] for e in three))} % with {switch + 1} fingers, against "
                    f"{percent(min(e[2] for e in two))} to {percent(max(e[2] for e in two))} % with {switch}.")
        if max(e[2] for e in two) * min(e[2] for e in three) < 0 or min(e[2] for e in two) * max(e[2] for e in three) < 0:
            text.append(f"The outputs would therefore balance with the taps held at a switch nfet between {switch} "
                        f"and {switch + 1} fingers of {results['stage']['nfet_um']:g} um. On the shared nmos strip "
                        "that needs another nmos finger width, which also changes the tap nfet XMN3, and that case "
                        "was not simulated.")
    return " ".join(text)


def spread_text(results):
    targets = results["targets"]
    missing = [corner_name(corner) for corner, current in targets.items() if current is None]
    if missing:
        return (f"No bias of the sweep gives {TARGET_PS:.0f} ps at {', '.join(missing)}, so no spread over the "
                "nine corners is given.")
    ratio = spread(targets.values())
    high = max(targets, key=targets.get)
    low = min(targets, key=targets.get)
    verdict = "meets" if ratio < SPREAD_GOAL else "misses"
    return (f"The largest over the smallest ibias is {ratio:.2f} ({targets[high]:.2f} uA at {corner_name(high)} "
            f"over {targets[low]:.2f} uA at {corner_name(low)}), which {verdict} the goal of under "
            f"{SPREAD_GOAL}.")


def branch_text(targets, ratio):
    """Corners whose 72 ps bias puts the two bias branches past the limit."""
    over = [corner for corner, current in targets.items()
            if current is not None and current * (1 + ratio) > BRANCH_LIMIT_UA]
    if not over:
        return ""
    return (f"At {' and '.join(corner_name(corner) for corner in over)} the two bias branches draw more than the "
            f"{BRANCH_LIMIT_UA:.0f} uA limit that the grid applies at tt, 27 C.")


def residue_text(results):
    own, fixed = results["own"], results["fixed"]
    text = []
    for label, figures in (("own", own), ("bench", fixed)):
        for key, name in (("output_imbalance", "output"), ("tap_imbalance", "tap")):
            corner = max(figures, key=lambda corner: abs(figures[corner][key]))
            text.append((label, name, corner, figures[corner][key]))
    own_output, own_tap, bench_output, bench_tap = text
    return (f"At each corner's own bias the largest output imbalance is {percent(own_output[3])} % "
            f"({corner_name(own_output[2])}) and the largest tap imbalance {percent(own_tap[3])} % "
            f"({corner_name(own_tap[2])}). At the bench bias they are {percent(bench_output[3])} % "
            f"({corner_name(bench_output[2])}) and {percent(bench_tap[3])} % ({corner_name(bench_tap[2])}). "
            "A tap imbalance of a in percent gives a DNL of about a / 200 LSB on every tap.")


def fault_text(results):
    faults = results["faults"]
    seen = [delay for delay in FAULT_TARGETS_PS if abs(faults[delay]["dnl_with"]) >= FAULT_GOAL_LSB]
    missed = [delay for delay in FAULT_TARGETS_PS if delay not in seen]
    text = []
    for delay in FAULT_TARGETS_PS:
        figures = faults[delay]
        index = FAULT_STAGE
        change = figures["faulty"][index] - figures["nominal"][index]
        text.append(f"At a {delay:.0f} ps stage the fault moves interval {index} by {change:+.1f} ps and the "
                    f"largest |DNL| from {abs(figures['dnl_without']):.3f} to {abs(figures['dnl_with']):.3f} LSB.")
    typical, floor = results["own"][TYPICAL], results["floors"][TYPICAL]
    starved = typical["fall_ps"] - floor["fall_ps"]
    change = faults[TARGET_PS]["faulty"][FAULT_STAGE] - faults[TARGET_PS]["nominal"][FAULT_STAGE] \
        if TARGET_PS in faults else None
    if change is not None and -change > starved:
        text.append(f"At {TARGET_PS:.0f} ps the interval shrinks by more than the whole starved part of a falling "
                    f"output ({starved:.1f} ps, T less F at tt, 27 C), so the fault does not act through its "
                    "current alone. The wider device also adds drain capacitance on x, which takes charge from "
                    "the output when the switch closes (section 9).")
    if missed:
        text.append(f"The goal of {FAULT_GOAL_LSB} LSB is not reached at "
                    f"{' and '.join(f'{delay:.0f} ps' for delay in missed)}.")
    else:
        text.append(f"The goal of {FAULT_GOAL_LSB} LSB is reached at both stage delays.")
    return " ".join(text)


def form_text(results):
    forms = results["forms"]
    strip, stacked = forms["strip"], forms["stack"]
    worst = {form: max(entry["nfet"], entry["pfet"]) for form, entry in forms.items()}
    text = [f"The worse of the two starving currents varies by {worst['strip'] * 100:.2f} % in the strip form "
            f"and {worst['stack'] * 100:.2f} % in the stack form (1 sigma), against the target of under "
            f"{MISMATCH_GOAL * 100:.0f} %. The floor is {strip['floor_ps']:.1f} ps against "
            f"{stacked['floor_ps']:.1f} ps. At VDD/2 on its drain the starving nfet carries "
            f"{strip['nfet_ua'] / strip['ibias_ua']:.1f} times ibias in the strip form and "
            f"{stacked['nfet_ua'] / stacked['ibias_ua']:.1f} times in the stack form, where the diode copies a "
            "quarter of its width."]
    meeting = [form for form in forms if worst[form] < MISMATCH_GOAL]
    lower = "strip" if strip["floor_ps"] <= stacked["floor_ps"] else "stack"
    if len(meeting) == 1:
        form = meeting[0]
        text.append(f"The numbers favour the {form} form, because only it keeps both starving currents under the "
                    "target." + (f" The {lower} form has the lower floor." if lower != form else ""))
    else:
        better = "strip" if worst["strip"] <= worst["stack"] else "stack"
        if better == lower:
            text.append(f"The numbers favour the {better} form, which matches better and has the lower floor.")
        else:
            text.append(f"The {better} form matches better and the {lower} form has the lower floor, so the "
                        "numbers do not favour one form on both.")
    return " ".join(text)


def hand_text(results):
    hand = results["hand"]
    text = []
    for edge in EDGES:
        plain = hand["plain"][edge] / hand["simulated"][edge]
        shared = hand["estimate"][edge] / hand["simulated"][edge]
        text.append(f"The {edge} output is estimated {abs(shared - 1) * 100:.0f} % "
                    f"{'above' if shared > 1 else 'below'} its simulated delay with the shared charge, and "
                    f"{abs(plain - 1) * 100:.0f} % {'above' if plain > 1 else 'below'} with C_out alone.")
        if hand["drains"][edge] >= hand["outputs"][edge]:
            text.append(f"For the {edge} output the starving drain holds more charge than the output, so "
                        "sharing alone carries the output past VDD/2 and the shared estimate is F alone.")
    ratios = [hand[kind][edge] / hand["simulated"][edge] for kind in ("plain", "estimate") for edge in EDGES]
    if any(ratio > 2 or ratio < 0.5 for ratio in ratios):
        text.append("At least one estimate is off by more than a factor of 2, so the hand calculation cannot "
                    "catch a factor of 2 in the simulated stage delay.")
    else:
        text.append("Every estimate lies within a factor of 2 of the simulation, but none closely enough to "
                    "catch a factor of 2 in it.")
    text.append("The estimate leaves out the slow input edge, along which the switch turns on while the "
                "previous stage's output is still on its starved tail.")
    return " ".join(text)


def goal_rows(results):
    rows = []
    targets = results["targets"]
    if any(current is None for current in targets.values()):
        rows.append([f"Spread of the {TARGET_PS:.0f} ps ibias under {SPREAD_GOAL}", "not every corner reached",
                     "not met"])
    else:
        ratio = spread(targets.values())
        rows.append([f"Spread of the {TARGET_PS:.0f} ps ibias under {SPREAD_GOAL}", f"{ratio:.2f}",
                     goal_mark(ratio < SPREAD_GOAL)])
    typical = results["own"][TYPICAL]
    rows.append([f"Tap imbalance at tt, 27 C within {TAP_GOAL * 100:.0f} %",
                 f"{percent(typical['tap_imbalance'])} %", goal_mark(abs(typical["tap_imbalance"]) <= TAP_GOAL)])
    rows.append(["Output imbalance at tt, 27 C as small as the grid allows",
                 f"{percent(typical['output_imbalance'])} %",
                 ("smallest with the taps inside, not zero" if abs(typical["output_imbalance"]) > TAP_GOAL else
                  "smallest with the taps inside") if abs(results["chosen"]["tap"]) <= TAP_GOAL else "not met"])
    for delay in FAULT_TARGETS_PS:
        value = results["faults"][delay]["dnl_with"]
        rows.append([f"Largest fault DNL at a {delay:.0f} ps stage, at least {FAULT_GOAL_LSB} LSB in size",
                     f"{abs(value):.3f}",
                     goal_mark(abs(value) >= FAULT_GOAL_LSB)])
    for device in ("nfet", "pfet"):
        value = results["forms"]["strip"][device]
        rows.append([f"Starving {device} mismatch (strip) under {MISMATCH_GOAL * 100:.0f} %",
                     f"{value * 100:.2f} %", goal_mark(value < MISMATCH_GOAL)])
    return rows


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="stage delay study on the schematic")
    parser.add_argument("--cost", action="store_true",
                        help="also time the extracted row left by 'signoff sim ... row --out build/study/row'")
    options = parser.parse_args(argv)

    for path in [sim.SPICEINIT] + list(DECKS.values()):
        if not path.exists():
            raise StudyError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    environment = sim.environment()
    facts = provenance(environment)
    started = time.time()

    STUDY.mkdir(parents=True, exist_ok=True)
    stage = read_stage()
    cells = {}
    for form in ("strip", "stack"):
        cells[form] = STUDY / f"cells_{form}.spice"
        cells[form].write_text(stage_cells(stage, form))
    study = Study(environment, stage, cells)
    results = run_study(study)
    cost = row_cost(environment) if options.cost else None
    facts["minutes"] = (time.time() - started) / 60
    facts["runs"] = len(study.runs)

    write_table(facts, study.runs)
    write_report(facts, results, cost)
    print(f"{REPORT.relative_to(ROOT)} and {TABLE.relative_to(ROOT)} written by {facts['run']}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        sys.exit(f"stage_study: {error}")
