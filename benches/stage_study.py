#!/usr/bin/env python3
# ============================================================================
# stage_study.py : schematic stage delay, floor and fault at nine corners
# ============================================================================
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
DECK = ROOT / "benches/stage.sp"
NETLIST = ROOT / "build/xschem/buffer_row_4.spice"
ROW_OUT = "build/study/row"
ROW_RUN = ROOT / ROW_OUT / "spec/row/tt_27"
STUDY = ROOT / "build/study"
REPORT = ROOT / "runs/stage_study.md"
TABLE = ROOT / "runs/stage_study.csv"

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
CORNERS = [f"{process}_{temperature}" for process in PROCESSES for temperature in TEMPERATURES]
SWEEP = [round(0.5 + 0.05 * step, 2) for step in range(15)]
VDD = 1.2
BENCH_VBN = 0.9
FLOOR_VBN = 1.2
STARVED_VBN = 0.55
TARGET_PS = 72.0
FAULT_SCALE = 3
ROW_STAGES = 32
LINE_STAGES = (3, 4, 5, 6)
WORKERS = 5
COST_REPEATS = 3

LINE_KEYS = ("stage3_ps", "stage4_ps", "stage5_ps", "stage6_ps", "stage_ps", "drain4_v")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StudyError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise StudyError(f"cannot read '{text}' as a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def corner_name(corner):
    process, temperature = corner.split("_")
    return f"{process} {temperature} C"


# ---------------------------------------------------------------- stage models

def stage_models(target):
    """Writes the stage subcircuit with a settable starving width, and a probe
    copy that brings outn and x out as ports."""
    if not NETLIST.exists():
        raise StudyError(f"{NETLIST} is missing, run 'make netlists' first")
    for source in (ROOT / "xschem/stage.sch", ROOT / "xschem/stage.sym"):
        if source.stat().st_mtime > NETLIST.stat().st_mtime:
            raise StudyError(f"{NETLIST} is older than {source}, run 'make netlists' first")
    text = NETLIST.read_text()
    match = re.search(r"^\.subckt stage (.*?)\n(.*?)^\.ends", text, re.S | re.M)
    if not match:
        raise StudyError(f"no '.subckt stage' block in {NETLIST}")
    ports, body = match.group(1).strip(), match.group(2)

    starving = re.search(r"^XMNB \S+ \S+ \S+ \S+ sg13_lv_nmos .*?\bw=(\S+)", body, re.M)
    if not starving:
        raise StudyError(f"no starving nfet XMNB in the stage of {NETLIST}")
    width = starving.group(1)
    for node in ("outn", "x"):
        if not re.search(rf"^X\w+ .*\b{node}\b", body, re.M):
            raise StudyError(f"node {node} not found in the stage of {NETLIST}")

    settable = re.sub(r"^(XMNB .*?\bw=)\S+", r"\1{wnb}", body, flags=re.M)
    target.write_text(f"* stage subcircuits from {NETLIST.relative_to(ROOT)}\n"
                      f".subckt stage {ports} wnb={width}\n{settable}.ends\n\n"
                      f".subckt stage_probe {ports} outn x\n{body}.ends\n")
    return spice_number(width)


# ---------------------------------------------------------------- hand decks

THRESHOLD_DECK = """* threshold.sp : restoring inverter threshold
.include header.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 {vbn}
Vin in 0 {vdd}
Vn outn 0 {vdd}
X1 in out tap vbn vdd vss vdd vss outn x stage_probe
X2 out l2 t2 vbn vdd vss tap tap stage
.control
set num_threads=1
dc Vn {vdd} 0 -0.5m
meas dc threshold when v(out)={half} rise=1
echo "threshold_v = $&threshold"
.endc
.end
"""

CURRENT_DECK = """* current.sp : starving nfet drain current
.include header.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 {vbn}
Vin in 0 0
Vx x 0 {level}
X1 in out tap vbn vdd vss vdd vss outn x stage_probe
.control
set num_threads=1
op
let current = -i(vx) * 1e6
let drain = v(x)
echo "drain_v = $&drain"
echo "current_ua = $&current"
.endc
.end
"""

# outn and x are ramped together, so the switch carries no current and each
# source delivers only the charge of its own node.
CHARGE_DECK = """* charge.sp : charge of the starved node from VDD down to the threshold
.include header.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0
Vin in 0 {vdd}
Vn outn 0 pwl(0 {vdd} 0.1n {vdd} 1.1n {level} 1.5n {level})
Vx x 0 pwl(0 {vdd} 0.1n {vdd} 1.1n {level} 1.5n {level})
X1 in out tap vbn vdd vss vdd vss outn x stage_probe
X2 out l2 t2 vbn vdd vss tap tap stage
C2 t2 0 2f
.control
set num_threads=1
tran 1p 1.5n 0 1p
meas tran charge integ i(vn) from=0.1n to=1.2n
meas tran shared integ i(vx) from=0.1n to=1.2n
let node = charge / ({vdd} - {level}) * 1e15
let neighbour = shared / ({vdd} - {level}) * 1e15
echo "outn_ff = $&node"
echo "drain_ff = $&neighbour"
.endc
.end
"""


# ---------------------------------------------------------------- ngspice runs

class Run:
    def __init__(self, corner, name, keys, vbn, width, deck=None, level=None):
        self.corner, self.name, self.keys = corner, name, keys
        self.vbn, self.width, self.deck, self.level = vbn, width, deck, level
        self.folder = STUDY / corner / name
        self.values = {}

    def header(self):
        process, temperature = self.corner.split("_")
        lines = [f"* {self.corner}/{self.name}",
                 f".lib {MODELS} mos_{process}",
                 f".temp {temperature}",
                 f".param vbn={self.vbn:.4f}",
                 f".param wfault={self.width * 1e6:.4g}u",
                 f".include {STUDY / 'stage.spice'}"]
        return "\n".join(lines) + "\n"

    def execute(self, environment):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(SPICEINIT, self.folder / ".spiceinit")
        (self.folder / "header.sp").write_text(self.header())
        if self.deck is None:
            shutil.copy(DECK, self.folder / "run.sp")
        else:
            text = (self.deck.replace("{vdd}", f"{VDD}").replace("{half}", f"{VDD / 2}")
                    .replace("{level}", f"{self.level:.4f}"))
            (self.folder / "run.sp").write_text(text)

        log = self.folder / "ngspice.log"
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if status.returncode != 0:
            raise StudyError(f"ngspice exited with {status.returncode} in {self.folder}, see {log}")
        self.values = read_results(log, self.keys)
        return self


def read_results(log, keys):
    if not log.is_file():
        raise StudyError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = ?(.*)$", line)
        if match and match.group(1) in keys:
            key, text = match.groups()
            if key in found:
                raise StudyError(f"{key} printed twice in {log}")
            try:
                value = float(text)
            except ValueError:
                raise StudyError(f"cannot read '{line.strip()}' in {log} (failed measurement?)") from None
            if not math.isfinite(value):
                raise StudyError(f"'{line.strip()}' in {log} is not finite")
            found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise StudyError(f"{', '.join(missing)} not printed in {log}")
    return found


def simulate(runs, environment):
    folders = [run.folder for run in runs]
    if len(set(folders)) != len(folders):
        raise StudyError("two runs share a folder")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run.execute, environment) for run in runs]
        try:
            for future in futures:
                future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return runs


def line_run(corner, name, vbn, width):
    return Run(corner, name, LINE_KEYS, vbn, width)


# ---------------------------------------------------------------- analysis

def target_bias(delays):
    """First bias in the sweep, from the starved end, where the stage delay
    comes down through the target, or None."""
    if len(delays) != len(SWEEP):
        raise StudyError(f"{len(delays)} delays for a sweep of {len(SWEEP)} biases")
    for index in range(len(SWEEP) - 1):
        low, high = delays[index], delays[index + 1]
        if low >= TARGET_PS >= high and low != high:
            fraction = (low - TARGET_PS) / (low - high)
            return round(SWEEP[index] + fraction * (SWEEP[index + 1] - SWEEP[index]), 3)
    return None


def fault_figures(nominal, fault):
    delays = [fault.values[f"stage{stage}_ps"] for stage in LINE_STAGES]
    lsb = ((ROW_STAGES - len(delays)) * nominal.values["stage_ps"] + sum(delays)) / ROW_STAGES
    return {"nominal_ps": nominal.values["stage_ps"], "lsb_ps": lsb,
            "previous_ps": delays[0], "faulty_ps": delays[1], "next_ps": delays[2],
            "dnl_previous": delays[0] / lsb - 1, "dnl_faulty": delays[1] / lsb - 1,
            "dnl_next": delays[2] / lsb - 1,
            "dnl_nominal": nominal.values["stage_ps"] / lsb - 1}


# ---------------------------------------------------------------- row cost

def row_cost(environment):
    deck, cells = ROW_RUN / "run.sp", ROW_RUN / "cells.spice"
    for path in (deck, cells):
        if not path.exists():
            raise StudyError(f"{path} is missing, run 'signoff sim signoff/primitives.toml row "
                             f"--corner tt_27 --out {ROW_OUT}' from {ROOT} first")
    folder = STUDY / "cost"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in (deck, cells, SPICEINIT):
        shutil.copy(path, folder / path.name)

    stop = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck.read_text(), re.M)
    if not stop:
        raise StudyError(f"no tran line in {deck}")
    stop_ns = spice_number(stop.group(1)) * 1e9

    # Each repeat is timed alone, after the study runs, from its own rusage.
    seconds, stage_ps = [], []
    for repeat in range(COST_REPEATS):
        log = folder / f"ngspice_{repeat + 1}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        if process.returncode != 0:
            raise StudyError(f"ngspice exited with {process.returncode} in {folder}, see {log}")
        stage_ps.append(read_results(log, ("stage_ps",))["stage_ps"])
        seconds.append(usage.ru_utime + usage.ru_stime)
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
    return {"run": f"stage-study-{time.strftime('%Y%m%d')}", "ngspice": match.group(1), "source": source}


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


def write_report(facts, sweep, bench, target, hand, cost):
    origin = (f"run {facts['run']}, benches/stage_study.py, ngspice {facts['ngspice']}, schematic "
              f"netlist of xschem/stage.sch at {facts['source']}")
    width = facts["width_um"]

    # delay against bias
    rows = [[f"{vbn:.2f}"] + [f"{sweep[corner][vbn].values['stage_ps']:.1f}" for corner in CORNERS]
            for vbn in SWEEP]
    bias_table = table(["VBN (V)"] + [corner_name(corner) for corner in CORNERS], rows, "r" * 10)

    # floor and share
    rows = []
    for corner in CORNERS:
        floor = sweep[corner][FLOOR_VBN].values["stage_ps"]
        total = sweep[corner][BENCH_VBN].values["stage_ps"]
        rows.append([corner_name(corner), f"{floor:.1f}", f"{total:.1f}", f"{total - floor:.1f}",
                     f"{(total - floor) / total * 100:.1f}"])
    share_table = table(["Corner", "F (ps)", "T (ps)", "S (ps)", "s (%)"], rows, "lrrrr")

    # fault
    def fault_table(entries):
        rows = []
        for corner, vbn, figures in entries:
            rows.append([corner_name(corner), f"{vbn:.3f}", f"{figures['nominal_ps']:.2f}",
                         f"{figures['faulty_ps']:.2f}", f"{figures['previous_ps']:.2f}",
                         f"{figures['next_ps']:.2f}", f"{figures['lsb_ps']:.2f}",
                         f"{figures['dnl_faulty']:+.4f}", f"{figures['dnl_previous']:+.4f}",
                         f"{figures['dnl_next']:+.4f}", f"{figures['dnl_nominal']:+.4f}"])
        return table(["Corner", "VBN (V)", "T (ps)", "Faulty (ps)", "Before (ps)", "After (ps)",
                      "LSB (ps)", "DNL faulty", "DNL before", "DNL after", "DNL others"],
                     rows, "lrrrrrrrrrr")

    bench_table = fault_table([(corner, BENCH_VBN, bench[corner]) for corner in CORNERS])
    reached = [(corner, vbn, figures) for corner, (vbn, figures) in target.items() if vbn is not None]
    slow = [corner_name(corner) for corner, (vbn, _) in target.items()
            if vbn is None and sweep[corner][FLOOR_VBN].values["stage_ps"] > TARGET_PS]
    fast = [corner_name(corner) for corner, (vbn, _) in target.items()
            if vbn is None and sweep[corner][SWEEP[0]].values["stage_ps"] < TARGET_PS]
    target_text = (f"The second table repeats the fault at the bias that gives a stage delay of "
                   f"{TARGET_PS:.0f} ps, interpolated in the sweep of section 2 and simulated again "
                   "with and without the fault.")
    if slow:
        target_text += (f" No bias in the sweep gives {TARGET_PS:.0f} ps at {', '.join(slow)}, "
                        f"where the floor is already above {TARGET_PS:.0f} ps.")
    if fast:
        target_text += (f" No bias in the sweep gives {TARGET_PS:.0f} ps at {', '.join(fast)}, "
                        f"where the line is faster than that even at VBN = {SWEEP[0]:.2f} V.")
    tt = bench["tt_27"]
    moved = tt["next_ps"] - tt["nominal_ps"]

    # hand calculation
    rows = [["V_M (V)", f"{hand['threshold']:.4f}"],
            ["Vds of MNB for I_s (V)", f"{hand['vds']:.4f}"],
            ["C of outn (fF)", f"{hand['outn']:.3f}"],
            ["C of the starving drain x (fF)", f"{hand['drain']:.3f}"],
            ["F (ps)", f"{hand['floor']:.2f}"]]
    hand_inputs = table(["Quantity", "Value"], rows, "lr")
    rows = [[f"{point['vbn']:.2f}", f"{point['current']:.1f}", f"{point['slope']:.2f}",
             f"{point['hand']:.2f}", f"{point['simulated']:.2f}", f"{point['ratio']:.3f}",
             f"{point['peak']:.3f}", f"{point['peak_current']:.1f}"] for point in hand["points"]]
    hand_table = table(["VBN (V)", "I_s (uA)", "C (VDD - V_M) / I_s (ps)", "T_hand (ps)", "T (ps)",
                        "T_hand / T", "Peak Vds (V)", "I at peak Vds (uA)"], rows, "rrrrrrrr")
    ratios = [point["ratio"] for point in hand["points"]]
    hand_text = " ".join(
        f"At {point['vbn']:.2f} V the estimate is {abs(point['ratio'] - 1) * 100:.0f} % "
        f"{'above' if point['ratio'] > 1 else 'below'} the simulated delay." for point in hand["points"])
    if all(0.5 < ratio < 2 for ratio in ratios):
        hand_text += " Both are within a factor of 2, but the estimate is not a close one."
    else:
        hand_text += " The estimate is off by more than a factor of 2."
    if all(ratio > 1 for ratio in ratios):
        hand_text += (" The formula leaves out two effects that can make it high, and neither was "
                      "separated in this run. F already holds a discharge of outn through MNS and MNB, "
                      "so that time is counted twice, and x starts the edge at 0 V and takes charge "
                      "from outn when MNS turns on.")
    if all(point["peak"] < hand["vds"] and point["peak_current"] < point["current"]
           for point in hand["points"]):
        hand_text += (" The peak Vds of MNB in the line stays below the V_M / 2 used for I_s, and the "
                      "current at the peak Vds is smaller than I_s, so this effect alone would make "
                      "the estimate higher still.")

    rows = [[f"{repeat + 1}", f"{seconds:.2f}", f"{stage:.2f}"]
            for repeat, (seconds, stage) in enumerate(zip(cost["seconds"], cost["stage_ps"]))]
    cost_table = table(["Repeat", "User + system (s)", "stage_ps printed (ps)"], rows, "rrr")

    lines = [
        "# Stage delay study",
        "",
        f"Figures from {origin}.",
        "",
        "## 1 Design and method",
        "",
        "The delay stage is a current-starved inverter (MP1, switch MNS and starving nfet MNB on VBN) "
        "followed by the restoring inverter MP2/MN2 and the tap inverter MP3/MN3. The isolation "
        "devices MPL, MNL and MNI are part of the schematic and are simulated with it. A line of eight "
        "schematic stages, taken from the xschem netlist, is simulated with 2 fF on every tap at "
        f"VDD = {VDD} V with the MOS models of the PDK (cornerMOSlv.lib, sections mos_tt, mos_ss and "
        "mos_ff). The input rises, so every stage switches on its starved edge and every tap falls. "
        "The stage delay is the time between successive tap crossings of VDD/2, averaged over stages "
        "3 to 6. Layout parasitics are not included. Every point is its own ngspice run with one "
        f"thread, at most {WORKERS} at a time, in build/study/<corner>/<point>/ beside the header "
        "that sets its corner, temperature, VBN and the starving width of stage 4.",
        "",
        "## 2 Stage delay against bias",
        "",
        "The mean stage delay in ps is given against VBN in the following table.",
        "",
        bias_table,
        "",
        "## 3 Floor and starved share",
        "",
        f"The floor F is the stage delay at VBN = {FLOOR_VBN} V, where the starving nfet is fully on. "
        f"At the row bench's VBN = {BENCH_VBN} V the stage delay is T, the starved part is S = T - F "
        "and its share is s = S / T, as listed below.",
        "",
        share_table,
        "",
        "## 4 Wide starving nfet",
        "",
        f"MNB of stage 4 is made {FAULT_SCALE} times as wide ({width * FAULT_SCALE:.1f} um in place of "
        f"{width:.1f} um) and the line is simulated again. For a {ROW_STAGES}-stage line the LSB is the "
        "mean of the stage delays with stages 3 to 6 taken from the faulty line and the rest at the "
        "nominal T, and the DNL of a stage is its delay / LSB - 1. Before and after are stages 3 and "
        "5, either side of the faulty one, and the others are the stages left at T. The first table "
        f"is at VBN = {BENCH_VBN} V.",
        "",
        bench_table,
        "",
        target_text,
        "",
    ]
    if reached:
        lines += [fault_table(reached), ""]
    lines += [
        f"At tt, 27 C and {BENCH_VBN} V the faulty stage has a DNL of {tt['dnl_faulty']:+.4f} LSB. "
        f"The stage after it moves by {moved:+.2f} ps against T and ends at a DNL of "
        f"{tt['dnl_next']:+.4f} LSB, against {tt['dnl_nominal']:+.4f} LSB for the stages left at T.",
        "",
        "## 5 Hand calculation at tt, 27 C",
        "",
        "The starved delay is estimated as T_hand = F + C (VDD - V_M) / I_s. V_M is the input of the "
        "restoring inverter where its output crosses VDD/2 in a DC sweep of outn from VDD down, with "
        "the input high and the next stage as load. I_s is the DC drain current of MNB with the "
        "switch off and its drain held at V_M / 2. C comes from a charge simulation, not a "
        "small-signal one, with the input high and VBN = 0. Both outn and the starving drain x are "
        "ramped from VDD to V_M in 1 ns, so no current flows through the switch, and the charge "
        "delivered to outn, divided by VDD - V_M, is C. The charge of x is listed too but is not "
        "part of C. The inputs of the estimate are as follows.",
        "",
        hand_inputs,
        "",
        "The estimate is compared with the simulated stage delay T in the table below. Peak Vds is "
        "the highest voltage on x of stage 4 in the line, and the last column is the DC current of "
        "MNB at that Vds.",
        "",
        hand_table,
        "",
        hand_text,
        "",
        "## 6 Simulation cost",
        "",
        "The transient of the extracted 32-stage row at tt, 27 C was timed for the CI budget, with the "
        "layout in build/gds as it stood at the time of the run. The deck "
        f"and netlist that 'signoff sim signoff/primitives.toml row --corner tt_27 --out {ROW_OUT}' "
        f"leaves ({cost['devices']} devices, {cost['resistors']} resistors and {cost['capacitors']} "
        "capacitors) were copied to build/study/cost/ with the .spiceinit of the PDK and run with "
        f"ngspice in batch mode and one thread, {COST_REPEATS} times one after another after the study "
        "runs. The CPU time is the user plus system time of each ngspice process, from its own "
        "resource usage. Other work on the machine was not stopped for it.",
        "",
        cost_table,
        "",
        f"The deck simulates {cost['stop_ns']:g} ns, so the median of {np.median(cost['seconds']):.2f} s "
        f"comes to {cost['per_ns']:.1f} core-seconds per ns simulated.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def write_table(facts, runs):
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "point", "process", "temperature_c", "vbn_v", "stage4_starving_width_um",
                         "quantity", "value"])
        for run in runs:
            process, temperature = run.corner.split("_")
            for key in run.keys:
                writer.writerow([facts["run"], f"{run.corner}/{run.name}", process, temperature,
                                 f"{run.vbn:.3f}", f"{run.width * 1e6:.3f}", key, f"{run.values[key]:.6g}"])


# ---------------------------------------------------------------- study

def main():
    for path in (DECK, MODELS, SPICEINIT):
        if not path.exists():
            raise StudyError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    facts = provenance(environment)

    STUDY.mkdir(parents=True, exist_ok=True)
    width = stage_models(STUDY / "stage.spice")
    facts["width_um"] = width * 1e6
    wide = width * FAULT_SCALE

    # sweep, fault at the bench bias, threshold
    sweep = {corner: {vbn: line_run(corner, f"sweep_{vbn:.2f}", vbn, width) for vbn in SWEEP}
             for corner in CORNERS}
    faults = {corner: line_run(corner, f"fault_{BENCH_VBN:.2f}", BENCH_VBN, wide) for corner in CORNERS}
    threshold = Run("tt_27", "threshold", ("threshold_v",), BENCH_VBN, width, THRESHOLD_DECK, 0.0)
    first = [run for corner in CORNERS for run in sweep[corner].values()] + list(faults.values()) + [threshold]
    simulate(first, environment)

    # fault near the target delay, current and charge
    biases = {corner: target_bias([sweep[corner][vbn].values["stage_ps"] for vbn in SWEEP])
              for corner in CORNERS}
    targeted = {}
    for corner, vbn in biases.items():
        if vbn is not None:
            targeted[corner] = (line_run(corner, f"nominal_{vbn:.3f}", vbn, width),
                                line_run(corner, f"fault_{vbn:.3f}", vbn, wide))
    vds = threshold.values["threshold_v"] / 2
    currents, peaks = [], []
    for vbn in (BENCH_VBN, STARVED_VBN):
        peak = sweep["tt_27"][vbn].values["drain4_v"]
        currents.append(Run("tt_27", f"current_{vbn:.2f}", ("drain_v", "current_ua"), vbn, width, CURRENT_DECK, vds))
        peaks.append(Run("tt_27", f"current_{vbn:.2f}_peak", ("drain_v", "current_ua"), vbn, width, CURRENT_DECK,
                         peak))
    charge = Run("tt_27", "charge", ("outn_ff", "drain_ff"), 0.0, width, CHARGE_DECK,
                 threshold.values["threshold_v"])
    second = [run for pair in targeted.values() for run in pair] + currents + peaks + [charge]
    simulate(second, environment)

    bench = {corner: fault_figures(sweep[corner][BENCH_VBN], faults[corner]) for corner in CORNERS}
    target = {corner: (biases[corner], fault_figures(*targeted[corner]) if corner in targeted else None)
              for corner in CORNERS}

    # hand calculation
    floor = sweep["tt_27"][FLOOR_VBN].values["stage_ps"]
    capacitance = charge.values["outn_ff"] * 1e-15
    points = []
    for current, peak in zip(currents, peaks):
        for run in (current, peak):
            if run.values["current_ua"] <= 0:
                raise StudyError(f"starving current not positive in {run.folder}")
        line = sweep["tt_27"][current.vbn].values
        swing = VDD - threshold.values["threshold_v"]
        slope = capacitance * swing / (current.values["current_ua"] * 1e-6) * 1e12
        points.append({"vbn": current.vbn, "current": current.values["current_ua"], "slope": slope,
                       "hand": floor + slope, "simulated": line["stage_ps"],
                       "ratio": (floor + slope) / line["stage_ps"], "peak": line["drain4_v"],
                       "peak_current": peak.values["current_ua"]})
    hand = {"threshold": threshold.values["threshold_v"], "vds": vds, "outn": charge.values["outn_ff"],
            "drain": charge.values["drain_ff"], "floor": floor, "points": points}

    cost = row_cost(environment)

    write_table(facts, first + second)
    write_report(facts, sweep, bench, target, hand, cost)
    print(f"{REPORT.relative_to(ROOT)} and {TABLE.relative_to(ROOT)} written by {facts['run']}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"stage_study: {error}")
