#!/usr/bin/env python3
# ============================================================================
# sampler_study.py : sampler aperture, hold and clock-to-output at every corner
# ============================================================================
import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.tdc import calibration, sampler_table  # noqa: E402
from jiatap.tdc.bisection import bisect  # noqa: E402
from jiatap.tdc.sizing import CORNERS, TYPICAL, VDD, Inverter, Measured, Targets, choose_sampler, size  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/sampler"
RUNS = ROOT / "runs"
TRIM_TABLE = RUNS / "trim_table.csv"
SUMMARY = RUNS / "sampler_study.md"
CELLS = ("bias", "stage", "sampler")
WORKERS = 3


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- timing of a run

EDGE     = 20e-12        # ideal source edges
T_FIRST  = 0.05e-9       # CKN source falls, loading the old value
T_OPEN   = 0.35e-9       # CKN source rises
T_CLOCK  = 1.1e-9        # CKN source falls for the measured capture
SETTLE   = 0.6e-9        # end of a run after T_CLOCK
CEILING  = 2e-12
AHEAD    = 400e-12       # data edge ahead of CKN for hold and clock-to-output
RETURN   = 400e-12       # return after CKN in the clock-to-output run
OUTPUT_SETTLE = 0.9e-9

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
KEYS = ("t_ckn", "t_d", "q_before", "q_end")
OUTPUT_KEYS = KEYS + ("t_back", "t_q", "slope_d", "slope_back")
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

    def job(self, folder, corner, data, t_data, t_back=None, output=False, section=None, seed=None,
            corner_name=None):
        """A capture of rising or falling data; data names the first edge at D."""
        returns = t_back is not None
        stop = T_CLOCK + (OUTPUT_SETTLE if output else SETTLE)
        params = {"vdd": VDD, **bits(self.codes[corner_name or corner]), **self.loads,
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
            folder = (base or STUDY / corner) / f"output_{data}"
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
                  lambda job: dispatch(cases, job), low, high, RESOLUTION, workers=workers, folder=folder)


def dispatch(cases, job):
    return cases[job.folder.parent.name][1](job)


def aperture_of(bracket, captured_low=True):
    job = bracket.low_job if captured_low else bracket.high_job
    return (job.values["t_d"] - job.values["t_ckn"]) * 1e12


def hold_of(bracket):
    job = bracket.high_job
    return (job.values["t_back"] - job.values["t_ckn"]) * 1e12


# ---------------------------------------------------------------- study

def write_csv(path, banner, columns, rows):
    lines = [banner, ",".join(columns)]
    for row in rows:
        lines.append(",".join(str(row[column]) if isinstance(row[column], (str, int)) else f"{row[column]:.4f}"
                              for column in columns))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sampler_study.py")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--probe", action="store_true", help="clock-to-output runs only, nothing written")
    options = parser.parse_args(argv)
    run = f"sampler-study-{time.strftime('%Y%m%d-%H%M')}"
    measured = Measured()
    sizing = size(measured)
    trim_run, codes = trim_codes()
    bench = Bench(cells(STUDY), bench_loads(sizing, measured), codes)
    costs = {}
    print(f"# {run}\n")

    # clock-to-output, slopes and path delays
    started = time.time()
    jobs = sim.run(output_jobs(bench, options.corners).values(), workers=options.workers)
    outputs = output_figures(dict(zip([(corner, data) for corner in options.corners for data in EDGES], jobs)))
    costs["output"] = (len(jobs), sum(job.seconds for job in jobs), time.time() - started)
    for corner, entry in outputs.items():
        print(corner, {name: round(value, 3) for name, value in entry.items() if not name.startswith("delays")})
    if options.probe:
        print(costs)
        return 0
    return run, trim_run, outputs, costs


if __name__ == "__main__":
    sys.exit(main())
