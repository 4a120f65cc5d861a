#!/usr/bin/env python3
# ============================================================================
# stop_path_study.py : code-0 offset and hold margin at every corner and code
# ============================================================================
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.tdc import calibration, netlist, sampler_table, stop_path  # noqa: E402
from jiatap.tdc.bisection import bisect  # noqa: E402
from jiatap.tdc.sizing import CORNERS, TYPICAL, VDD  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/stop_path"
TRIM_TABLE = ROOT / "runs/trim_table.csv"
SAMPLER_TABLE = ROOT / "runs/sampler.csv"
TABLE = ROOT / "runs/stop_path.csv"
CURVE = ROOT / "runs/stop_flop_curve.csv"
CHECK = ROOT / "runs/stop_path_check.csv"
SUMMARY = ROOT / "runs/stop_path.md"
PATH_CELLS = ("bias", "buffer_row_32", "sampler", "residue")
FLOP_CELLS = ("bias", "residue")
ROW_CELLS = ("bias", "buffer_row_32", "sampler")

HIT_PS = 300.0
RESOLUTION_PS = 0.5

# The shortest accepted interval lies near 350 ps at tt; the floor ratios of
# the corners (0.79 to 1.28) keep it inside this bracket.
ACCEPT_BRACKET_PS = (-300.0, 700.0)
FLOP_AFTER_PS = 1300.0

# A long interval puts the leading edge past tap 32 before the stop at the
# slowest code and corner (about 3.4 ns of line). The run ends after the
# clear at the slowest corner's chain (about 5.1 ns after the stop).
LONG_INTERVAL_PS = 4000.0
LONG_AFTER_PS = 6500.0

# sampler 3 is clocked about 1.05 ns after CLK at tt and 1.5 ns at ss, -40 C
THRESHOLD_AFTER_PS = 1800.0
THRESHOLD_SPAN_PS = 40.0
CHECK_CORNERS = (TYPICAL, "ss_-40", "ff_125")

# a pulse into the row on its own, from zero width to about four stages
PULSE_START_PS = 200.0
PULSE_AFTER_PS = 1500.0
PULSE_BRACKET_PS = (0.0, 400.0)

# hits after the shortest accepted interval for the stop flip-flop's curve
CURVE_CORNERS = (TYPICAL, "ss_-40", "ff_125")

# intervals past the shortest accepted one at which samplers 1 and 3 are read
NEAR_DELTAS_PS = (1.0, 5.0, 10.0, 20.0, 40.0, 80.0)
CURVE_DELTAS_PS = (0.25, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0)

LONG_KEYS = ("done_v", "arm_v", "start_v", "stop_v", "interval_ps", "lead_ps", "lead3_ps", "clock_ps", "trail_ps",
             "line_delay_ns", "lsb_ps", "stop_ps", "arm_ps", "gate_ps", "in_ps", "in_end_ps", "skew_ps",
             "valid_ns", "clear_ns", "eval_ns", "latch_ns", "rest_ns", "valid_after_latch_ps",
             "clear_after_rest_ps", "clear_after_clock_ps", "ones")
DECIDE_KEYS = ("done_v", "arm_v", "start_v", "stop_v", "interval_ps", "stopped", "captured", "captured1")
FLOP_KEYS = ("done_v", "stop_v", "interval_ps", "captured", "stop_ps")


class StudyError(Exception):
    pass


def bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(3)}


def timing(interval_ps, after_ps):
    clock = HIT_PS + interval_ps
    return {"thit": HIT_PS * 1e-12, "tclk": clock * 1e-12, "tstop": (clock + after_ps) * 1e-12}


def started_clear(job):
    """The operating point must hold the hold at its end and the flip-flops cleared."""
    values = job.values
    if values["done_v"] < 0.9 * VDD or any(values[key] > 0.1 * VDD
                                            for key in ("arm_v", "start_v", "stop_v") if key in values):
        raise StudyError(f"{job.folder} did not start with the hold ended and the flip-flops cleared")


def flag(job, key):
    value = job.values[key]
    if value not in (0.0, 1.0):
        raise StudyError(f"{job.folder}: {key} = {value:g} is neither 0 nor 1")
    started_clear(job)
    return value == 1.0


# ---------------------------------------------------------------- jobs

def flop_job(cells, corner, code, interval_ps, folder):
    params = {"vdd": VDD, **bits(code), **timing(interval_ps, FLOP_AFTER_PS)}
    return sim.Job(folder, BENCHES / "stop_flop.sp", FLOP_KEYS, corner, params, files={"cells.spice": cells})


def path_job(cells, deck, keys, corner, code, interval_ps, after_ps, folder):
    params = {"vdd": VDD, **bits(code), **timing(interval_ps, after_ps)}
    return sim.Job(folder, BENCHES / deck, keys, corner, params,
                   files={"cells.spice": cells, "stop_path_circuit.sp": BENCHES / "stop_path_circuit.sp"})


def case_name(corner, code=None):
    return corner if code is None else f"{corner}_code{code}"


# ---------------------------------------------------------------- parts

def accept(cells, codes, workers):
    """Shortest interval whose conversion ends on the CLK edge, by bisection at every corner."""
    cases = {case_name(corner): corner for corner in codes}
    brackets = bisect(cases, lambda case, value, folder: flop_job(cells, cases[case], codes[cases[case]], value,
                                                                  folder),
                      lambda job: flag(job, "captured"), *ACCEPT_BRACKET_PS, RESOLUTION_PS, workers,
                      STUDY / "accept")
    return {cases[case]: bracket for case, bracket in brackets.items()}


def long_runs(cells, cases, workers):
    jobs = [path_job(cells, "stop_path_long.sp", LONG_KEYS, corner, code, LONG_INTERVAL_PS, LONG_AFTER_PS,
                     STUDY / "long" / case_name(corner, code)) for corner, code in cases]
    sim.run(jobs, workers=workers)
    for job in jobs:
        started_clear(job)
    return {(job.corner.name, int(job.folder.name.rsplit("code", 1)[1])): job for job in jobs}


def thresholds(cells, cases, estimates, workers):
    """Tap 3's threshold, the shortest interval for which sampler 3 holds a one, by bisection.

    Tap 1's threshold lies within tens of picoseconds of the shortest
    accepted interval, where the stop flip-flop is still slow to resolve, so
    it is taken from the edges of a long interval. Tap 3 lies two LSBs
    further out, and its bisection checks that estimate on the same edges.
    """
    named = {case_name(corner, code): (corner, code) for corner, code in cases}
    low = {case: estimates[named[case]] - THRESHOLD_SPAN_PS for case in named}
    high = {case: estimates[named[case]] + THRESHOLD_SPAN_PS for case in named}

    def make(case, value, folder):
        corner, code = named[case]
        return path_job(cells, "stop_path.sp", DECIDE_KEYS, corner, code, value, THRESHOLD_AFTER_PS, folder)

    def decide(job):
        if not flag(job, "stopped"):
            raise StudyError(f"{job.folder}: no conversion ended on the CLK edge")
        return flag(job, "captured")

    brackets = bisect(named, make, decide, low, high, RESOLUTION_PS, workers, STUDY / "threshold")
    return {named[case]: bracket for case, bracket in brackets.items()}


def shortest_pulses(cells, cases, workers):
    """Narrowest pulse at IN that still takes tap 1 across mid-rail, by bisection."""
    named = {case_name(corner, code): (corner, code) for corner, code in cases}

    def make(case, value, folder):
        corner, code = named[case]
        params = {"vdd": VDD, **bits(code), "tin": PULSE_START_PS * 1e-12, "width": value * 1e-12,
                  "tstop": (PULSE_START_PS + value + PULSE_AFTER_PS) * 1e-12}
        return sim.Job(folder, BENCHES / "stop_path_pulse.sp", ("peak_v", "reached"), corner, params,
                       files={"cells.spice": cells})

    brackets = bisect(named, make, lambda job: job.values["reached"] == 1.0, *PULSE_BRACKET_PS, RESOLUTION_PS,
                      workers, STUDY / "pulse")
    return {named[case]: bracket for case, bracket in brackets.items()}


def near_edge(cells, codes, accepted, workers):
    """Samplers 1 and 3 just past the shortest accepted interval, where the stop is late."""
    jobs, keys = [], []
    for corner in [corner for corner in CHECK_CORNERS if corner in accepted]:
        for delta in NEAR_DELTAS_PS:
            jobs.append(path_job(cells, "stop_path.sp", DECIDE_KEYS, corner, codes[corner],
                                 accepted[corner].high + delta, THRESHOLD_AFTER_PS,
                                 STUDY / "near" / corner / f"delta_{delta:g}"))
            keys.append((corner, delta))
    sim.run(jobs, workers=workers)
    rows = []
    for job, (corner, delta) in zip(jobs, keys):
        if not flag(job, "stopped"):
            raise StudyError(f"{job.folder}: no conversion ended on the CLK edge")
        rows.append((corner, delta, flag(job, "captured1"), flag(job, "captured"), job.seconds))
    return rows


def curve(cells, codes, accepted, workers):
    jobs = []
    corners = [corner for corner in CURVE_CORNERS if corner in accepted]
    for corner in corners:
        for delta in CURVE_DELTAS_PS:
            jobs.append(flop_job(cells, corner, codes[corner], accepted[corner].high + delta,
                                 STUDY / "curve" / corner / f"delta_{delta:g}"))
    sim.run(jobs, workers=workers)
    rows = []
    for job, (corner, delta) in zip(jobs, [(corner, delta) for corner in corners for delta in CURVE_DELTAS_PS]):
        if not flag(job, "captured"):
            raise StudyError(f"{job.folder}: the stop flip-flop did not capture {delta:g} ps past its edge")
        rows.append((corner, job.values["interval_ps"], job.values["interval_ps"] - accepted[corner].low,
                     job.values["stop_ps"]))
    return rows


# conversions on a running CLK, and PD raised with a pulse in the line
CONVERSION_KEYS = ("done_v", "arm_v", "start_v", "stop_v", "stop_ns", "eval_ns", "latch_ns", "valid_ns",
                   "clear_ns", "stop_end_ns", "valid_end_ns", "dead_ns", "ignored", "second_ns", "ones")
CONVERSION_HITS_NS = (1.5, 5.0, 13.5)
CONVERSION_STOP_NS = 22.0
POWERDOWN_KEYS = ("done_v", "arm_v", "start_v", "stop_v", "pulse_ns", "clear_ps", "in_end_ps", "rest_ns",
                  "cut_ns", "drain_ps", "stop_v_end")
POWERDOWN_TIMES_NS = (0.3, 2.3, 2.8, 11.0)  # hit, PD, CLK edge after PD, end


def sequences(cells, calibrated, workers):
    """One conversion sequence at tt, 27 C and the power-down with a pulse in the line at every corner."""
    files = {"cells.spice": cells, "stop_path_circuit.sp": BENCHES / "stop_path_circuit.sp"}
    first, second, third = (time_ns * 1e-9 for time_ns in CONVERSION_HITS_NS)
    jobs = [sim.Job(STUDY / "conversion" / TYPICAL, BENCHES / "conversion.sp", CONVERSION_KEYS, TYPICAL,
                    {"vdd": VDD, **bits(calibrated[TYPICAL]), "thit1": first, "thit2": second, "thit3": third,
                     "tstop": CONVERSION_STOP_NS * 1e-9}, files=files)]
    hit, pd, clock, end = (time_ns * 1e-9 for time_ns in POWERDOWN_TIMES_NS)
    cases = [(corner, code) for corner in calibrated for code in sorted({0, calibrated[corner]})]
    for corner, code in cases:
        jobs.append(sim.Job(STUDY / "powerdown" / case_name(corner, code), BENCHES / "powerdown_sequence.sp",
                            POWERDOWN_KEYS, corner, {"vdd": VDD, **bits(code), "thit": hit, "tpd": pd,
                                                     "tclk": clock, "tstop": end}, files=files))
    sim.run(jobs, workers=workers)
    for job in jobs:
        started_clear(job)
    return jobs[0], dict(zip(cases, jobs[1:]))


# ---------------------------------------------------------------- results

def estimate(long, sampler, lead="lead_ps"):
    """A tap's threshold from a long interval's edges: its crossing less its sampler's clock and aperture."""
    return long[lead] - long["clock_ps"] - sampler["aperture_rise_ps"]


def offsets(cases, accepted, bounds, pulses, longs, samplers):
    """Rows of the table, with the figures behind each.

    At tap 1's threshold the pulse at IN is its width at that interval. Where
    the row needs a wider pulse to take tap 1 across, the threshold moves
    out by the difference.
    """
    rows = []
    for corner, code in cases:
        long = longs[(corner, code)].values
        sampler = samplers[corner]
        accept_ps = (accepted[corner].low + accepted[corner].high) / 2
        edges_ps = estimate(long, sampler)
        width_ps = edges_ps + long["in_end_ps"] - long["in_ps"]
        shortest_ps = pulses[(corner, code)].high
        threshold_ps = edges_ps + max(0.0, shortest_ps - width_ps)
        bracket = bounds.get((corner, code))
        hold_ps = sampler_table.hold_fall_either_state_ps(sampler)
        rows.append({"corner": corner, "code": code,
                     "offset_lsb": stop_path.offset_lsb(long["lsb_ps"], threshold_ps, accept_ps),
                     "hold_margin_ps": stop_path.hold_margin_ps(long["trail_ps"], hold_ps),
                     "accept_ps": accept_ps, "threshold_ps": threshold_ps, "lsb_ps": long["lsb_ps"],
                     "width_ps": width_ps, "shortest_ps": shortest_ps,
                     "tap3_ps": None if bracket is None else (bracket.low + bracket.high) / 2,
                     "tap3_estimate_ps": estimate(long, sampler, "lead3_ps"),
                     "trail_ps": long["trail_ps"], "hold_ps": hold_ps})
    return rows


def summary(run, rows, longs, accepted, curve_rows, near_rows, conversion, powerdown, trim_run, sampler_run,
            seconds):
    lines = [f"Stop path on the schematic ({run})", "=" * 60, "",
             f"Written by benches/stop_path_study.py. Trim codes from {trim_run}, sampler hold times from "
             f"{sampler_run}.", ""]
    lines += ["| Corner | Code | LSB (ps) | Accepted from (ps) | Pulse at IN (ps) | Shortest pulse (ps) | "
              "Tap 1 threshold (ps) | Offset (LSB) | Trail (ps) | Hold (ps) | Hold margin (ps) |",
              "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    checks = ["", "| Corner | Code | Tap 3 bisected (ps) | Tap 3 from edges (ps) | Difference (ps) |",
              "| --- | ---: | ---: | ---: | ---: |"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['code']} | {row['lsb_ps']:.2f} | {row['accept_ps']:.1f} | "
                     f"{row['width_ps']:.1f} | {row['shortest_ps']:.1f} | {row['threshold_ps']:.1f} | "
                     f"{row['offset_lsb']:.3f} | {row['trail_ps']:.1f} | {row['hold_ps']:.1f} | "
                     f"{row['hold_margin_ps']:.1f} |")
        if row["tap3_ps"] is not None:
            checks.append(f"| {row['corner']} | {row['code']} | {row['tap3_ps']:.1f} | {row['tap3_estimate_ps']:.1f} | "
                          f"{row['tap3_ps'] - row['tap3_estimate_ps']:+.1f} |")
    lines += checks
    lines += ["", "| Corner | Code | Line (ns) | Ones at 4 ns | CLK to stop (ps) | Eval (ns) | Latch (ns) | "
              "Valid (ns) | Clear (ns) | Line at rest (ns) | Clear after rest (ps) | Clear after next CLK (ps) | "
              "Valid after latch (ps) |",
              "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for (corner, code), job in longs.items():
        value = job.values
        lines.append(f"| {corner} | {code} | {value['line_delay_ns']:.3f} | {value['ones']:.0f} | "
                     f"{value['stop_ps']:.1f} | {value['eval_ns']:.3f} | {value['latch_ns']:.3f} | "
                     f"{value['valid_ns']:.3f} | {value['clear_ns']:.3f} | {value['rest_ns']:.3f} | "
                     f"{value['clear_after_rest_ps']:.0f} | {value['clear_after_clock_ps']:.0f} | "
                     f"{value['valid_after_latch_ps']:.0f} |")
    if conversion is not None:
        value = conversion.values
        lines += ["", f"Conversion at {TYPICAL}, hits at {', '.join(f'{hit:g}' for hit in CONVERSION_HITS_NS)} ns "
                  f"on a 500 MHz CLK: stop {value['stop_ns']:.3f} ns after the hit, EVALN {value['eval_ns']:.3f}, "
                  f"LATCHN {value['latch_ns']:.3f}, VALID {value['valid_ns']:.3f} and the clear "
                  f"{value['clear_ns']:.3f} ns after the stop; STOP falls {value['stop_end_ns']:.3f} ns and VALID "
                  f"{value['valid_end_ns']:.3f} ns after the stop, VALID at the next accepted hit; dead time "
                  f"{value['dead_ns']:.3f} ns from the hit; "
                  f"the hit in the dead time {'was ignored' if value['ignored'] == 1 else 'WAS NOT IGNORED'}, and "
                  f"the third hit stopped {value['second_ns']:.3f} ns after it; {value['ones']:.0f} ones latched."]
    if powerdown:
        lines += ["", "| Corner | Code | Pulse before PD (ns) | Clear after PD (ps) | Line at rest after PD (ns) | "
                  "Bias cut after PD (ns) | Cut after rest (ps) |", "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
        for (corner, code), job in powerdown.items():
            value = job.values
            lines.append(f"| {corner} | {code} | {value['pulse_ns']:.3f} | {value['clear_ps']:.1f} | "
                         f"{value['rest_ns']:.3f} | {value['cut_ns']:.3f} | {value['drain_ps']:.0f} |")
    if near_rows:
        lines += ["", "| Corner | Past the accepted edge (ps) | Sampler 1 | Sampler 3 |", "| --- | ---: | ---: | ---: |"]
        lines += [f"| {corner} | {delta:g} | {int(first)} | {int(third)} |"
                  for corner, delta, first, third, _ in near_rows]
    if curve_rows:
        lines += ["", "| Corner | Interval (ps) | Past the accepted edge (ps) | CLK to stop (ps) |",
                  "| --- | ---: | ---: | ---: |"]
        lines += [f"| {corner} | {interval:.2f} | {past:.2f} | {delay:.1f} |"
                  for corner, interval, past, delay in curve_rows]
    lines += ["", f"Core-seconds: {seconds:.0f}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/stop_path_study.py")
    parser.add_argument("--workers", type=int, default=sim.WORKERS)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--samplers", type=Path, default=SAMPLER_TABLE)
    options = parser.parse_args(argv)
    run = f"stop-path-{time.strftime('%Y%m%d-%H%M')}"

    trim = calibration.read_table(TRIM_TABLE, CORNERS)
    samplers = sampler_table.read_table(options.samplers)
    calibrated = {corner: calibration.calibrated(trim["corners"][corner]) for corner in CORNERS}
    cases = [(corner, code) for corner in options.corners
             for code in stop_path.codes(trim["corners"][corner])]
    path_cells = netlist.write(PATH_CELLS, NETLISTS, STUDY / "cells.spice")
    flop_cells = netlist.write(FLOP_CELLS, NETLISTS, STUDY / "cells_flop.spice")
    row_cells = netlist.write(ROW_CELLS, NETLISTS, STUDY / "cells_row.spice")

    accepted = accept(flop_cells, {corner: calibrated[corner] for corner in options.corners}, options.workers)
    longs = long_runs(path_cells, cases, options.workers)
    corners = samplers["corners"]
    checked = [case for case in cases if case[0] in CHECK_CORNERS and case[1] == calibrated[case[0]]]
    estimates = {case: estimate(longs[case].values, corners[case[0]], "lead3_ps") for case in checked}
    bounds = thresholds(path_cells, checked, estimates, options.workers)
    pulses = shortest_pulses(row_cells, cases, options.workers)
    curve_rows = curve(flop_cells, calibrated, accepted, options.workers)
    near_rows = near_edge(path_cells, calibrated, accepted, options.workers)
    conversion, powerdown = sequences(path_cells, {corner: calibrated[corner] for corner in options.corners},
                                      options.workers)

    rows = offsets(cases, accepted, bounds, pulses, longs, corners)
    stop_path.write_table(TABLE, rows, run)
    CURVE.write_text(f"# stop flip-flop of run {run}, written by benches/stop_path_study.py\n"
                     "corner,interval_ps,past_accept_ps,stop_ps\n"
                     + "".join(f"{corner},{interval:.3f},{past:.3f},{delay:.2f}\n"
                               for corner, interval, past, delay in curve_rows))
    CHECK.write_text(f"# tap 3 threshold of run {run}, written by benches/stop_path_study.py\n"
                     "corner,code,lsb_ps,bisected_ps,edges_ps\n"
                     + "".join(f"{row['corner']},{row['code']},{row['lsb_ps']:.3f},{row['tap3_ps']:.2f},"
                               f"{row['tap3_estimate_ps']:.2f}\n" for row in rows if row["tap3_ps"] is not None))
    seconds = sum(bracket.seconds for bracket in list(accepted.values()) + list(bounds.values())
                  + list(pulses.values()))
    seconds += sum(job.seconds for job in list(longs.values()) + [conversion] + list(powerdown.values()))
    seconds += sum(row[-1] for row in near_rows)
    SUMMARY.write_text(summary(run, rows, longs, accepted, curve_rows, near_rows, conversion, powerdown, trim["run"],
                               samplers["run"], seconds))
    for corner, code, reason in stop_path.misses(rows):
        print(f"miss: {corner} code {code}: {reason}")
    for (corner, code), job in powerdown.items():
        if not job.values["drain_ps"] > 0:
            print(f"miss: {corner} code {code}: the bias is cut {-job.values['drain_ps']:.0f} ps before the line "
                  f"is at rest")
    for corner, delta, first, third, _ in near_rows:
        if first:
            print(f"miss: {corner}: sampler 1 reads 1 at {delta:g} ps past the shortest accepted interval")
    print(f"{run}: {len(rows)} rows in {TABLE.relative_to(ROOT)}, {seconds:.0f} core-seconds")


if __name__ == "__main__":
    sys.exit(main())
