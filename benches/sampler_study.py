#!/usr/bin/env python3
# ============================================================================
# sampler_study.py : sampler aperture, hold and clock-to-output at every corner
# ============================================================================
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from scipy.stats import chi2

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.tdc import calibration, sampler_table  # noqa: E402
from jiatap.tdc.bisection import bisect  # noqa: E402
from jiatap.tdc.sizing import (CORNERS, TYPICAL, VDD, Inverter, Measured, Targets, choose_sampler, moving,  # noqa: E402
                                size)

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/sampler"
RUNS = ROOT / "runs"
TRIM_TABLE = RUNS / "trim_table.csv"
SUMMARY = RUNS / "sampler_study.md"
RECORD = STUDY / "record.json"
CELLS = ("bias", "stage", "sampler")
WORKERS = 3


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- timing of a run

EDGE          = 20e-12    # ideal source edges
T_FIRST       = 0.05e-9   # CKN source falls, loading the old value
T_OPEN        = 0.35e-9   # CKN source rises
T_CLOCK       = 1.1e-9    # CKN source falls for the measured capture
AHEAD         = 400e-12   # data edge ahead of CKN for hold and clock-to-output
RETURN        = 400e-12   # return after CKN in the clock-to-output run
CEILING       = 4e-12
CHECK_CEILING = 2e-12     # time step of the tt, 27 C repeat

# A capture within a fraction of a picosecond of the aperture leaves the
# master undecided for up to about 450 ps at tt, 27 C, so every run ends
# 1.3 ns after the capture edge.
SETTLE        = 1.3e-9

# Apertures and hold times are bracketed from 150 ps before to 150 ps after
# the CKN crossing, 10 rounds at 0.5 ps. A Monte Carlo sample is bracketed
# around the typical figure, 7 rounds.
BRACKET    = 150e-12
MC_BRACKET = 24e-12
RESOLUTION = 0.5e-12
SAMPLES    = 40
SECTION    = "mos_tt_mismatch"

# A run is decided only when Q ends within 10 % of a rail.
RAIL = 0.1

EDGES = ("rise", "fall")
KEYS = ("vbn_v", "t_ckn", "t_d", "q_before", "q_end")
CLOCK_SLOPES = ("slope_db", "slope_ckn", "slope_c1", "slope_c2", "slope_c3")
OUTPUT_KEYS = KEYS + ("t_back", "t_q", "slope_d", "slope_back") + CLOCK_SLOPES
TRIP_KEYS = ("trip_v", "gm_n_us", "gm_p_us")


# ---------------------------------------------------------------- netlists and parameters

def open_top(text, name):
    """xschem's netlist of a top cell with its subcircuit lines opened."""
    opened = re.subn(rf"^\*\*(\.subckt {name} .*(?:\n\*\+.*)*)",
                     lambda match: match.group(1).replace("\n*+", "\n+"), text, flags=re.M)
    closed = re.subn(r"^\*\*\.ends$", ".ends", opened[0], flags=re.M)
    if opened[1] != 1 or closed[1] != 1:
        raise StudyError(f"the netlist of {name} does not hold exactly one top subcircuit")
    return re.sub(r"^\.end\s*$", "", closed[0], flags=re.M)


def cells(folder):
    parts = []
    for name in CELLS:
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing, run 'make build/xschem/{name}.spice' first")
        parts.append(open_top(path.read_text(), name))
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells.spice"
    target.write_text("\n".join(parts))
    return target


def trim_codes():
    table = calibration.read_table(TRIM_TABLE, CORNERS)
    codes = {}
    for corner in CORNERS:
        code = calibration.calibrated(table["corners"][corner])
        if code is None:
            raise StudyError(f"no calibrated code at {corner} in {TRIM_TABLE}")
        codes[corner] = code
    return table["run"], codes


def bench_loads(sizing, measured):
    """Tree widths of the sizing and the loads that the bench adds as capacitors (F)."""
    value = sizing.value
    inverter = Inverter(measured)
    design = choose_sampler(measured, Targets())
    tree = {name: load for name, _, _, load in design.tree}
    tree3 = (value("tree3_n_um"), value("tree3_p_um"))
    clock1 = (value("clock1_n_um"), value("clock1_p_um"))
    loads = {
        "ctree2": tree["tree 2"] - inverter.input_ff(*tree3),
        "ctree3": tree["tree 3"] - 4 * inverter.input_ff(*clock1),
        "cstrap": measured.number("stage.tap_load_ff") - value("input_ff"),
    }
    for name, load in loads.items():
        if load <= 0:
            raise StudyError(f"{name} = {load:.3f} fF is not a load")
    params = {name: load * 1e-15 for name, load in loads.items()}
    for name in ("tree2_n_um", "tree2_p_um", "tree3_n_um", "tree3_p_um"):
        params[f"w_{name.removesuffix('_um')}"] = value(name) * 1e-6
    return params


def bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(3)}


# ---------------------------------------------------------------- jobs

class Bench:
    """Parameters shared by every run of the study."""

    def __init__(self, netlist, loads, codes, ceiling=CEILING):
        self.netlist, self.loads, self.codes, self.ceiling = netlist, loads, codes, ceiling

    def job(self, folder, corner, data, t_data, t_back=None, output=False, section=None, seed=None):
        """A capture of rising or falling data; data names the first edge at D."""
        returns = t_back is not None
        stop = T_CLOCK + SETTLE
        params = {"vdd": VDD, **bits(self.codes[corner]), **self.loads,
                  "vstart": VDD if data == "rise" else 0.0, "edge": EDGE,
                  "t_data": t_data, "t_back": t_back if returns else stop + 1e-9,
                  "t_first": T_FIRST, "t_open": T_OPEN, "t_clock": T_CLOCK,
                  "tcheck": T_CLOCK, "tend": stop - 5e-12, "stop": stop, "ceiling": self.ceiling,
                  "returns": int(returns), "output": int(output)}
        keys = OUTPUT_KEYS if output else KEYS + (("t_back",) if returns else ())
        return sim.Job(folder, BENCHES / "sampler.sp", keys, corner, params, section=section, seed=seed,
                       files={"cells.spice": self.netlist})


def level(job, name):
    """Logic level of a voltage figure, or a failure when it sits between the rails."""
    value = job.values[name]
    if value >= (1 - RAIL) * VDD:
        return 1
    if value <= RAIL * VDD:
        return 0
    raise sim.SimError(f"{name} = {value:.3f} V in {job.folder} is neither high nor low")


def captured(job, data):
    """Q ends on the value that D took at its first edge; the old value must stand before the capture."""
    new = 1 if data == "rise" else 0
    if level(job, "q_before") != 1 - new:
        raise sim.SimError(f"Q does not hold the old value before the capture in {job.folder}")
    return level(job, "q_end") == new


def figures_of(job):
    """Path delays of a clock-to-output run (s), measured from the middle of each source edge."""
    params, values = job.params, job.values
    return {"data": values["t_d"] - params["t_data"] - EDGE / 2,
            "back": values["t_back"] - params["t_back"] - EDGE / 2,
            "clock": values["t_ckn"] - T_CLOCK - EDGE / 2}


def output_jobs(bench, corners=CORNERS, section=None, seed=None, base=None):
    jobs = {}
    for corner in corners:
        for data in EDGES:
            folder = (base or STUDY) / corner / f"output_{data}"
            jobs[(corner, data)] = bench.job(folder, corner, data, T_CLOCK - AHEAD - 200e-12,
                                             T_CLOCK + RETURN, output=True, section=section, seed=seed)
    return jobs


def output_figures(jobs):
    figures = {}
    for (corner, data), job in jobs.items():
        new = 1 if data == "rise" else 0
        if level(job, "q_before") != 1 - new or level(job, "q_end") != new:
            raise sim.SimError(f"the clock-to-output run in {job.folder} did not capture its data")
        values = job.values
        slope = values["slope_d"] * 1e-9
        if (slope > 0) != (data == "rise"):
            raise sim.SimError(f"D moves the wrong way at its crossing in {job.folder}")
        entry = figures.setdefault(corner, {})
        entry[f"clk_to_q_{data}_ps"] = (values["t_q"] - values["t_ckn"]) * 1e12
        entry[f"slope_{data}_mv_ps"] = abs(slope)
        entry[f"delays_{data}"] = figures_of(job)
        entry[f"clocks_{data}"] = {name: abs(values[name]) * 1e-9 for name in CLOCK_SLOPES}
    return figures


# ---------------------------------------------------------------- apertures and hold times

def source_time(delays, data, offset):
    """Source edge that puts D's crossing offset after CKN's."""
    return T_CLOCK + delays[f"delays_{data}"]["clock"] - delays[f"delays_{data}"]["data"] + offset


def return_time(delays, data, offset):
    return T_CLOCK + delays[f"delays_{data}"]["clock"] - delays[f"delays_{data}"]["back"] + offset


def aperture_case(bench, delays, corner, data, section=None, seed=None):
    def make(case, offset, folder):
        return bench.job(folder, corner, data, source_time(delays, data, offset), section=section, seed=seed)

    return make, (lambda job: captured(job, data))


def hold_case(bench, delays, corner, returning):
    """returning names the return edge at D: fall after a captured 1, rise after a captured 0."""
    data = "rise" if returning == "fall" else "fall"

    def make(case, offset, folder):
        return bench.job(folder, corner, data, source_time(delays, data, -AHEAD),
                         return_time(delays, data, offset))

    return make, (lambda job: captured(job, data))


def corner_cases(bench, outputs, corners):
    cases = {}
    for corner in corners:
        for data in EDGES:
            cases[f"{corner}_aperture_{data}"] = aperture_case(bench, outputs[corner], corner, data)
            cases[f"{corner}_hold_{data}"] = hold_case(bench, outputs[corner], corner, data)
    return cases


def run_cases(cases, low, high, folder, workers):
    return bisect(cases, lambda case, value, path: cases[case][0](case, value, path),
                  lambda job: cases[job.folder.parent.name][1](job), low, high, RESOLUTION, workers=workers,
                  folder=folder)


def deciding_job(bracket):
    """The job of the bracket that captured (aperture) or kept (hold) the data."""
    return bracket.low_job if bracket.decision else bracket.high_job


def aperture_of(bracket):
    job = deciding_job(bracket)
    return (job.values["t_d"] - job.values["t_ckn"]) * 1e12


def hold_of(bracket):
    job = deciding_job(bracket)
    return (job.values["t_back"] - job.values["t_ckn"]) * 1e12


def monte_carlo_cases(bench, delays, samples):
    cases = {}
    for seed in range(1, samples + 1):
        for data in EDGES:
            cases[f"seed{seed:02d}_{data}"] = aperture_case(bench, delays, TYPICAL, data, SECTION, seed)
    return cases


def check_draws(brackets):
    """Every run of one sample must draw the same devices, and two samples must differ.

    VBN at the operating point shows the draw of the bias chain and does not
    depend on the data edge, unlike the CKN crossing, which moves by up to
    0.3 ps with the data through the sampler's gates.
    """
    bias = {}
    for case, bracket in brackets.items():
        values = [job.values["vbn_v"] for job in bracket.jobs]
        if max(values) - min(values) > 1e-6:
            raise sim.SimError(f"VBN moves by {(max(values) - min(values)) * 1e3:.3f} mV between the runs of {case}, "
                               f"so its runs did not draw the same devices")
        bias[case] = values[0]
    if len(bias) > 1 and max(bias.values()) - min(bias.values()) < 1e-6:
        raise sim.SimError("every Monte Carlo sample has the same VBN, so the seeds drew nothing")


# ---------------------------------------------------------------- study

def write_csv(path, banner, columns, rows):
    lines = [banner, ",".join(columns)]
    for row in rows:
        lines.append(",".join(str(row[column]) if isinstance(row[column], (str, int)) else f"{row[column]:.4f}"
                              for column in columns))
    path.write_text("\n".join(lines) + "\n")


def corner_label(corner):
    process, temperature = corner.split("_")
    return f"{process}, {temperature} C"


def markdown_table(header, rows, align):
    lines = ["| " + " | ".join(header) + " |",
             "| " + " | ".join("---:" if side == "r" else "---" for side in align) + " |"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def hand_figures(table, trip_row, sizing):
    """Hand aperture sigma of each edge from the input inverter's trip point and the tap's slope."""
    sigma = sampler_table.trip_sigma_mv(sizing.value("input_n_um"), sizing.value("input_p_um"),
                                        trip_row["gm_n_us"], trip_row["gm_p_us"])
    typical = table["corners"][TYPICAL]
    return sigma, {data: sampler_table.hand_aperture_ps(sigma, typical[f"slope_{data}_mv_ps"]) for data in EDGES}


def summary(record):
    run = record["run"]
    table = sampler_table.read_table(sampler_table.TABLE)
    samples = sampler_table.read_monte_carlo(sampler_table.MONTE_CARLO, SAMPLES)
    trip_row = sampler_table.read_trip(sampler_table.TRIP)
    for name, found in (("sampler.csv", table["run"]), ("sampler_mc.csv", samples["run"]),
                        ("sampler_trip.csv", trip_row["run"])):
        if found != run:
            raise StudyError(f"runs/{name} is of run {found}, not of the recorded run {run}")
    sizing = size()
    value = sizing.value
    budget = value("aperture_budget_ps")
    costs = record["costs"]
    corners = table["corners"]
    runs = sum(part["runs"] for part in costs.values())
    seconds = sum(part["seconds"] for part in costs.values())
    wall = sum(part["wall"] for part in costs.values())
    loads = bench_loads(sizing, Measured())

    text = [f"<!-- {'=' * 74}",
            f"     sampler_study.md : sampler aperture, hold and clock-to-output, run {run}",
            f"     written by benches/sampler_study.py",
            f"     {'=' * 74} -->",
            f"# Sampler study, run {run}", "",
            f"Figures from run {run}, `python3 benches/sampler_study.py`, ngspice 45, schematic netlists of "
            f"xschem/bias.sch, xschem/stage.sch and xschem/sampler.sch as built from the sizing at this change. "
            f"The {runs} ngspice runs took {seconds:.0f} core-seconds and {wall / 60:.1f} minutes of wall time, at "
            f"most {WORKERS} at a time. The run wrote runs/sampler.csv, runs/sampler_mc.csv, "
            f"runs/sampler_trip.csv and runs/sampler_slopes.csv.", "",
            "## 1 Bench and method", "",
            "The sampler is the static master-slave flip-flop of xschem/sampler.sch. It captures `D` on the "
            "falling edge of `CKN`, and its input inverter keeps the master's input gate off the tap. Three "
            "local clock inverters in series give C1, C2 and C3. The master's input gate and feedback gate switch "
            "on C2 and C3, which cross together, and the slave's gates on C1 and C2. The slave is fed by an "
            "inverter of its own from the master's output, so `S` holds the inverse of `D` and `Q` is taken from "
            f"`S` through an inverter. The input gate's nfet is {value('input_gate_n_um'):g} um wide against the "
            f"input inverter's {value('input_n_um'):g} um, which balances the apertures of rising and falling "
            "data (section 2). The bench "
            "(benches/sampler.sp) drives it as the line does. The bias chain of xschem/bias.sch sets `VBN` and "
            f"`VBP` at each corner's calibrated code of run {record['trim_run']}, with the nodeset of the trim "
            "bench. An ideal source drives two smallest inverters and then three stages of the row (A, B and C) "
            "on that bias. The tap of stage B drives `D` of the measured sampler, and the taps of A and C each "
            "drive a sampler whose `CKN` is tied high. The clock is an ideal edge through an inverter of the "
            f"tree's level-2 size ({value('tree2_n_um'):g} um / {value('tree2_p_um'):g} um) and one of its "
            f"level-3 size ({value('tree3_n_um'):g} um / {value('tree3_p_um'):g} um) into `CKN` of the measured "
            "sampler and three more, the fan-out of the stop tree.", "",
            "The bench adds the loads that the block has and the bench does not draw. They are given in the "
            "table below, from the sizing's tree loads and the stage study's tap load.", "",
            markdown_table(["Capacitor", "Node", "Value (fF)", "Stands for"], [
                ["`Ctree2`", "level-2 output", f"{loads['ctree2'] * 1e15:.2f}", "three more level-3 inverters and "
                 "the level-2 wire"],
                ["`Ctree3`", "`CKN`", f"{loads['ctree3'] * 1e15:.2f}", "the level-3 wire"],
                ["`Cstrap`", "every tap", f"{loads['cstrap'] * 1e15:.2f}", "the tap strap, 2 fF less the "
                 "sampler's input"]], "llrl"), "",
            "Each run first loads the old value with a capture at 0.05 ns, opens the master again at 0.35 ns "
            f"and makes the measured capture at {T_CLOCK * 1e9:g} ns (the clock source's edges). `Q` must hold "
            "the old value before the measured capture, and the run is decided on `Q` at its end, which must lie "
            f"within {RAIL * 100:.0f} % of a rail. Any other outcome fails the run.", "",
            "Every time is taken at `VDD`/2. The aperture is t(`D`) - t(`CKN` falling) for the latest data edge "
            "that is still captured. The hold time is t(`D` returning) - t(`CKN` falling) for the earliest "
            "return that leaves the captured value in place, with the first edge 400 ps ahead of `CKN`. The "
            "hold time of the falling return follows a captured 1 (tap 1 after its sampler has captured the "
            "pulse), and that of the rising return a captured 0. Both are found by bisection over the source "
            f"time, from {BRACKET * 1e12:.0f} ps before to {BRACKET * 1e12:.0f} ps after the `CKN` crossing, "
            f"until the bracket is {RESOLUTION * 1e12:g} ps wide (jiatap/tdc/bisection.py). The clock-to-output "
            "delay runs from `CKN` to `Q` with the data 400 ps ahead, and the tap's slope is dV/dt of `D` at "
            f"its crossing. The time step is capped at {record['ceiling'] * 1e12:g} ps.", "",
            ]

    # figures by corner
    rows = []
    for corner in CORNERS:
        row = corners[corner]
        rows.append([corner_label(corner)] + [f"{row[name]:.2f}" for name in sampler_table.COLUMNS[1:]])
    text += ["## 2 Figures at every corner", "",
             "The figures of runs/sampler.csv are given in the table below. A negative aperture means that the "
             "data must cross before `CKN`, and a negative hold time that the data may return before it.", "",
             markdown_table(["Corner", "Aperture rise (ps)", "Aperture fall (ps)", "Hold rise (ps)",
                             "Hold fall (ps)", "CKN to Q rise (ps)", "CKN to Q fall (ps)", "Slope rise (mV/ps)",
                             "Slope fall (mV/ps)"], rows, "lrrrrrrrr"), ""]
    check = record["step_check"]
    moved = max(abs(check[name] - corners[TYPICAL][name]) for name in sampler_table.COLUMNS[1:]
                if not name.startswith("slope"))
    text += [f"The same cases at tt, 27 C with the time step capped at {record['check_ceiling'] * 1e12:g} ps "
             f"moved no aperture, hold time or clock-to-output delay by more than {moved:.2f} ps.", ""]

    # rise and fall balance
    trim = calibration.read_table(TRIM_TABLE, CORNERS)
    rows, parts = [], []
    for corner in CORNERS:
        row = corners[corner]
        lsb = trim["corners"][corner][record["codes"][corner]]["lsb_ps"]
        difference = row["aperture_rise_ps"] - row["aperture_fall_ps"]
        parts.append(difference / lsb)
        rows.append([corner_label(corner), f"{difference:.2f}", f"{lsb:.2f}", f"{difference / lsb:.2f}"])
    text += ["Rising data closes on the input gate's nfet and the feedback gate's pfet, both on C2, and "
             "falling data on the gate's pfet and the feedback's nfet, both on C3. The input gate's nfet was "
             "widened until the two apertures agreed within about 5 ps at tt, 27 C. The residual difference "
             "shifts the even taps' thresholds against the odd taps' and is part of the rise and fall balance of "
             "the architecture plan, section 4.3. The table below gives it against the calibrated LSB of run "
             f"{record['trim_run']}.", "",
             markdown_table(["Corner", "Rise less fall (ps)", "LSB (ps)", "In LSB"], rows, "lrrr"), "",
             f"The difference is {min(parts):+.2f} to {max(parts):+.2f} LSB, against the specification's 0.5 LSB "
             "DNL limit and the 0.15 LSB of systematic DNL held for tt, 27 C. It is positive at the slow corners "
             "and negative at the fast ones, so a width that cancels it at one corner leaves it at the others.",
             ""]

    # previous state of the slave
    rows, shifts = [], []
    for corner in CORNERS:
        row = corners[corner]
        rise = row["hold_rise_ps"] - row["aperture_rise_ps"]
        fall = row["hold_fall_ps"] - row["aperture_fall_ps"]
        shifts += [rise, fall]
        rows.append([corner_label(corner), f"{row['aperture_rise_ps']:.2f}", f"{row['hold_rise_ps']:.2f}",
                     f"{rise:+.2f}", f"{row['aperture_fall_ps']:.2f}", f"{row['hold_fall_ps']:.2f}", f"{fall:+.2f}"])
    text += ["## 3 Dependence on the slave's old value", "",
             "When `CKN` falls, the slave's input gate opens onto the slave's node, whose charge still holds the "
             "previous capture. The slave's own inverter keeps that charge off the master while the master "
             "decides. The table's apertures are taken with `Q` holding the opposite of the new data, so the "
             "capture changes `Q`. The hold runs give the other case. A rising return after a captured 0 is a "
             "rising data edge with `Q` at 1, and a falling return after a captured 1 is a falling edge with `Q` "
             "at 0, within the 0.5 ps of the bracket. The table below sets the two cases side by side, and the "
             "shift is the second less the first.", "",
             markdown_table(["Corner", "Rising data, Q at 0 (ps)", "Rising data, Q at 1 (ps)",
                             "Shift (ps)", "Falling data, Q at 1 (ps)", "Falling data, Q at 0 (ps)",
                             "Shift (ps)"], rows, "lrrrrrr"), "",
             f"The shift reaches {max(abs(shift) for shift in shifts):.1f} ps. In the block every sampler keeps "
             "the previous conversion's bit, so each threshold moves with the previous code by that amount. "
             "Sampler 1 may also hold either value when the pulse's trailing edge reaches it, so the hold time "
             "that the stop path must meet is the greater of the hold fall and the aperture fall columns of "
             "section 2.", ""]

    # Monte Carlo
    rows, spreads = [], {}
    for data in EDGES:
        mean, sigma = sampler_table.monte_carlo_spread(samples["samples"], data)
        spreads[data] = sigma
        rows.append([f"{data}", f"{corners[TYPICAL][f'aperture_{data}_ps']:.2f}", f"{mean:.2f}", f"{sigma:.2f}",
                     f"{value(f'aperture_{data}_ps'):.2f}", f"{budget:.2f}", "met" if sigma <= budget else "missed"])
    text += ["## 4 Monte Carlo of the aperture", "",
             f"Each of {SAMPLES} samples (seeds 1 to {SAMPLES}, section {SECTION}, tt, 27 C) bisects the aperture of "
             f"both data edges from {MC_BRACKET * 1e12:.0f} ps before to {MC_BRACKET * 1e12:.0f} ps after the "
             "typical figure. Every device of the bench draws its mismatch, so the spread holds the sampler's "
             "own devices and the small change of the tap's and the clock's edges. Every run of one sample "
             "gave the same `VBN` at its operating point, and different samples different ones, so each sample "
             "kept its draw through its bisection. The table below gives the spread with the sizing's estimate and the "
             "aperture budget of the architecture plan, section 4.6.", "",
             markdown_table(["Data edge", "Typical (ps)", "Mean (ps)", "Sigma (ps)", "Sizing's sigma (ps)",
                             "Budget (ps)", "Budget"], rows, "lrrrrrl"), ""]
    low, high = (math.sqrt((SAMPLES - 1) / chi2.ppf(1 - tail, SAMPLES - 1)) for tail in (0.025, 0.975))
    text += [f"With {SAMPLES} samples the 95 % confidence interval of a sigma runs from {low:.2f} to {high:.2f} "
             "times the figure, which gives "
             + " and ".join(f"{spreads[data] * low:.2f} to {spreads[data] * high:.2f} ps for {moving(data)} data"
                            for data in EDGES) + ".", ""]

    # hand calculation
    slopes = sampler_table.read_slopes(sampler_table.SLOPES)
    if slopes["run"] != run:
        raise StudyError(f"runs/sampler_slopes.csv is of run {slopes['run']}, not of the recorded run {run}")
    sigma_trip, hand = hand_figures(table, trip_row, sizing)
    nmos, pmos = value("input_n_um"), value("input_p_um")
    measured = Measured()
    terms = {data: sampler_table.hand_terms(data, value, trip_row, slopes["edges"][data],
                                            corners[TYPICAL][f"slope_{data}_mv_ps"], measured) for data in EDGES}
    sums = {data: sampler_table.root_sum_ps(terms[data]) for data in EDGES}
    text += ["## 5 Hand calculation", "",
             f"The input inverter ({nmos:g} um / {pmos:g} um at 0.13 um) has threshold sigmas of "
             f"{measured.number('kit_mismatch.nmos_vt_mv_um') / (nmos * 0.13) ** 0.5:.1f} mV (nfet) and "
             f"{measured.number('kit_mismatch.pmos_vt_mv_um') / (pmos * 0.13) ** 0.5:.1f} mV (pfet) from the "
             f"kit's {measured.number('kit_mismatch.nmos_vt_mv_um'):g} and "
             f"{measured.number('kit_mismatch.pmos_vt_mv_um'):g} mV um. Its trip point is "
             f"{trip_row['trip_v']:.3f} V at tt, 27 C, where the nfet's gm is {trip_row['gm_n_us']:.1f} uS and the "
             f"pfet's {trip_row['gm_p_us']:.1f} uS (benches/sampler_trip.sp, runs/sampler_trip.csv). A threshold "
             "shift moves the trip point by its device's share of the total gm, so the trip point's sigma is "
             f"sqrt((gm_n sigma_n)^2 + (gm_p sigma_p)^2) / (gm_n + gm_p) = {sigma_trip:.2f} mV.", "",
             "The other inverters of the aperture path (the master's forward inverter and the three clock "
             "inverters) are taken at the same gm per width, so their trip sigma scales with one over the root "
             "of their width. A gate device's threshold moves the moment it turns off or on by its sigma over "
             "its clock's slope. Each term becomes time over the slope of the node that it compares: the tap for "
             "the input inverter, `DB` for the master's forward inverter, C2 or C3 for the gates, and the input "
             "of each clock inverter. Every slope was measured in the clock-to-output runs at tt, 27 C "
             "(runs/sampler_slopes.csv). The table below gives the terms.", ""]
    rows = []
    for data in EDGES:
        for name, sigma, slope in terms[data]:
            rows.append([data, name, f"{sigma:.2f}", f"{slope:.2f}", f"{sigma / slope:.2f}"])
    text += [markdown_table(["Data edge", "Term", "Sigma (mV)", "Slope (mV/ps)", "Time (ps)"], rows, "llrrr"), "",
             "The root sum of the terms is set against the Monte Carlo in the table below, with the input "
             "inverter's term alone beside it. The test of the hand figure fails when the root sum and the Monte "
             "Carlo lie more than a factor of 2 apart.", ""]
    rows = []
    for data in EDGES:
        rows.append([data, f"{hand[data]:.2f}", f"{sums[data]:.2f}", f"{spreads[data]:.2f}",
                     f"{spreads[data] / sums[data]:.2f}", f"{value(f'aperture_{data}_ps'):.2f}",
                     "within" if sampler_table.within_factor(spreads[data], sums[data]) else "outside"])
    text += [markdown_table(["Data edge", "Input inverter alone (ps)", "Root sum (ps)", "Monte Carlo sigma (ps)",
                             "Monte Carlo / root sum", "Sizing's sigma (ps)", "Factor of 2"], rows, "lrrrrrl"), ""]
    ratios = [spreads[data] / sums[data] for data in EDGES]
    if all(sampler_table.within_factor(spreads[data], sums[data]) for data in EDGES):
        text += [f"The root sum accounts for the Monte Carlo sigma within a factor of 2 on both edges "
                 f"(ratios {min(ratios):.2f} to {max(ratios):.2f}).", ""]
    else:
        text += [f"The Monte Carlo sigma lies {min(ratios):.1f} to {max(ratios):.1f} times the root sum, so the "
                 "terms above do not account for the spread. Sources outside them (the gates' drive, the "
                 "latch's regeneration and the charge of the gates' channels) were not separated in this run.", ""]

    # cost
    names = {"output": "clock-to-output and slope runs", "corners": "apertures and hold times, 9 corners",
             "trip": "trip point (operating point)", "monte_carlo": f"Monte Carlo, {SAMPLES} samples",
             "step_check": "time-step repeat at tt, 27 C"}
    rows = [[names[name], str(part["runs"]), f"{part['seconds']:.0f}", f"{part['seconds'] / part['runs']:.2f}",
             f"{part['wall'] / 60:.1f}"] for name, part in costs.items()]
    rows.append(["total", str(runs), f"{seconds:.0f}", f"{seconds / runs:.2f}", f"{wall / 60:.1f}"])
    text += ["## 6 Cost", "",
             "Core-seconds are the user and system time of each ngspice process. The table below gives them by "
             "part.", "",
             markdown_table(["Part", "Runs", "Core-seconds", "Per run", "Wall (min)"], rows, "lrrrr"), ""]
    return "\n".join(text)


def write_summary():
    if not RECORD.is_file():
        raise StudyError(f"{RECORD} is missing, run the study first")
    SUMMARY.write_text(summary(json.loads(RECORD.read_text())))


def cost(jobs, started):
    jobs = list(jobs)
    return {"runs": len(jobs), "seconds": sum(job.seconds for job in jobs), "wall": time.time() - started}


def corner_study(bench, corners, workers, folder=STUDY):
    started = time.time()
    order = [(corner, data) for corner in corners for data in EDGES]
    jobs = output_jobs(bench, corners, base=folder)
    sim.run([jobs[key] for key in order], workers=workers)
    outputs = output_figures(jobs)
    costs = {"output": cost(jobs.values(), started)}

    started = time.time()
    cases = corner_cases(bench, outputs, corners)
    brackets = run_cases(cases, -BRACKET, BRACKET, folder / "corners", workers)
    costs["corners"] = cost([job for bracket in brackets.values() for job in bracket.jobs], started)
    rows = []
    for corner in corners:
        row = {"corner": corner}
        for data in EDGES:
            row[f"aperture_{data}_ps"] = aperture_of(brackets[f"{corner}_aperture_{data}"])
            row[f"hold_{data}_ps"] = hold_of(brackets[f"{corner}_hold_{data}"])
        for data in EDGES:
            row[f"clk_to_q_{data}_ps"] = outputs[corner][f"clk_to_q_{data}_ps"]
        for data in EDGES:
            row[f"slope_{data}_mv_ps"] = outputs[corner][f"slope_{data}_mv_ps"]
        rows.append(row)
    return rows, outputs, costs


def monte_carlo(bench, outputs, typical, samples, workers):
    started = time.time()
    cases = monte_carlo_cases(bench, outputs[TYPICAL], samples)
    low = {case: typical[f"aperture_{case[-4:]}_ps"] * 1e-12 - MC_BRACKET for case in cases}
    high = {case: typical[f"aperture_{case[-4:]}_ps"] * 1e-12 + MC_BRACKET for case in cases}
    brackets = run_cases(cases, low, high, STUDY / "monte_carlo", workers)
    check_draws(brackets)
    rows = [{"seed": seed, **{f"aperture_{data}_ps": aperture_of(brackets[f"seed{seed:02d}_{data}"])
                              for data in EDGES}} for seed in range(1, samples + 1)]
    return rows, {"monte_carlo": cost([job for bracket in brackets.values() for job in bracket.jobs], started)}


def trip(sizing, workers):
    started = time.time()
    params = {"vdd": VDD, "w_in_n": sizing.value("input_n_um") * 1e-6, "w_in_p": sizing.value("input_p_um") * 1e-6}
    job = sim.Job(STUDY / "trip", BENCHES / "sampler_trip.sp", TRIP_KEYS, TYPICAL, params)
    sim.run([job], workers=workers)
    return {"corner": TYPICAL, **job.values}, {"trip": cost([job], started)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sampler_study.py")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--ceiling", type=float, default=CEILING, help="largest time step (s)")
    parser.add_argument("--probe", action="store_true", help="corner figures only, nothing written")
    parser.add_argument("--summary", action="store_true", help="write the summary again from the last run")
    options = parser.parse_args(argv)
    if options.summary:
        write_summary()
        return 0
    if not options.probe and (options.corners != list(CORNERS) or options.samples != SAMPLES
                              or options.ceiling != CEILING):
        parser.error("the tables are written only from every corner, all samples and the usual time step; "
                     "use --probe")
    run = f"sampler-study-{time.strftime('%Y%m%d-%H%M')}"
    measured = Measured()
    sizing = size(measured)
    trim_run, codes = trim_codes()
    bench = Bench(cells(STUDY), bench_loads(sizing, measured), codes, options.ceiling)
    print(f"# {run}\n")

    rows, outputs, costs = corner_study(bench, options.corners, options.workers)
    for row in rows:
        print(", ".join(f"{name} {value:.2f}" if isinstance(value, float) else str(value)
                        for name, value in row.items()))
    if options.probe:
        print(costs)
        return 0
    banner = f"written by benches/sampler_study.py, run {run}"
    write_csv(sampler_table.TABLE, f"# sampler figures at every corner, {banner}", sampler_table.COLUMNS, rows)

    typical = next(row for row in rows if row["corner"] == TYPICAL)
    trip_row, part = trip(sizing, options.workers)
    costs.update(part)
    write_csv(sampler_table.TRIP, f"# input inverter trip point, {banner}", sampler_table.TRIP_COLUMNS, [trip_row])
    slopes = [{"edge": data, **{f"{name}_mv_ps": outputs[TYPICAL][f"clocks_{data}"][name] for name in CLOCK_SLOPES}}
              for data in EDGES]
    write_csv(sampler_table.SLOPES, f"# slopes inside the sampler at tt, 27 C, {banner}", sampler_table.SLOPE_COLUMNS,
              slopes)
    samples, part = monte_carlo(bench, outputs, typical, options.samples, options.workers)
    costs.update(part)
    write_csv(sampler_table.MONTE_CARLO, f"# sampler aperture Monte Carlo, {banner}", sampler_table.MC_COLUMNS,
              samples)

    # the same corner cases at tt, 27 C with half the time step
    check = Bench(bench.netlist, bench.loads, codes, CHECK_CEILING)
    check_rows, _, part = corner_study(check, [TYPICAL], options.workers, STUDY / "step_check")
    costs["step_check"] = {name: part["output"][name] + part["corners"][name] for name in ("runs", "seconds", "wall")}

    RECORD.write_text(json.dumps({"run": run, "trim_run": trim_run, "codes": codes, "costs": costs,
                                  "step_check": check_rows[0], "ceiling": CEILING,
                                  "check_ceiling": CHECK_CEILING}, indent=1))
    write_summary()
    print(SUMMARY.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
