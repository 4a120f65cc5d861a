#!/usr/bin/env python3
# ============================================================================
# ring_study.py : ring oscillator period against the line's stage delay
# ============================================================================
import argparse
import math
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage_study as study  # noqa: E402
from jiatap import sim  # noqa: E402
from jiatap.sim import SimError  # noqa: E402

DECK = ROOT / "benches" / "ring_osc.sp"
RING = ROOT / "build" / "ring"
REPORT = ROOT / "runs" / "ring_oscillator.md"

# ---------------------------------------------------------------- settings

CORNERS      = ("tt_27", "ss_125", "ff_-40")
STAGES       = 31
IBIAS_UA     = 8.20
RATIO        = 1.0
SKIP         = 30
CYCLES       = 10
GROUP        = 5
LIMIT        = 0.05
MARGIN       = 1.3
DECAP_F      = 2e-12
DECAP_CORNER = "tt_27"
WORKERS      = sim.WORKERS

# A fiftieth of the limit, so that a ring still drifting cannot pass on a
# period that has not settled.
DRIFT_LIMIT  = 0.001


class RingError(SimError):
    pass


# ---------------------------------------------------------------- figures

def ring_keys(periods):
    return tuple(f"{kind}_{index}" for kind in ("period", "vbn", "vbp") for index in range(1, periods + 1)) \
        + ("vbn_start", "vbp_start")


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RingError(f"{name} {value!r} is not a positive figure")
    return float(value)


def series(values, prefix, count, label):
    """Figures prefix_1 to prefix_count, each a positive number."""
    found = []
    for index in range(1, count + 1):
        key = f"{prefix}_{index}"
        if key not in values:
            raise RingError(f"{key} is missing")
        found.append(positive(values[key], f"{label} {index}"))
    return found


def ring_periods(values, count):
    """Periods in s between successive rising crossings of r0."""
    return series(values, "period", count, "period")


def settled_period(periods, skip=SKIP, cycles=CYCLES):
    """Mean of the periods after the skipped ones, by count."""
    if isinstance(skip, bool) or not isinstance(skip, int) or skip < 0:
        raise RingError(f"{skip!r} is not a count of skipped periods")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise RingError(f"{cycles!r} is not a count of two or more averaged periods")
    if len(periods) < skip + cycles:
        raise RingError(f"{len(periods)} periods, but {skip} skipped and {cycles} averaged need {skip + cycles}")
    window = [positive(period, "period") for period in periods[skip:skip + cycles]]
    return sum(window) / cycles


def drift(periods, skip=SKIP, cycles=CYCLES):
    """Later half of the averaged periods over the earlier half, less one."""
    settled_period(periods, skip, cycles)
    window = periods[skip:skip + cycles]
    half = cycles // 2
    return (sum(window[-half:]) / half) / (sum(window[:half]) / half) - 1


def group_means(values, size=GROUP):
    if len(values) % size or not values:
        raise RingError(f"{len(values)} values do not fall in groups of {size}")
    return [sum(values[start:start + size]) / size for start in range(0, len(values), size)]


def compare(ring_ps, line_ps, limit=LIMIT):
    """The ring's period over 2 N against the line's stage delay T."""
    ring_ps = positive(ring_ps, "ring stage delay")
    line_ps = positive(line_ps, "line stage delay")
    deviation = ring_ps / line_ps - 1
    return {"ring_ps": ring_ps, "line_ps": line_ps, "deviation": deviation, "met": abs(deviation) <= limit}


def worst(comparisons):
    """Corner whose ring stage lies furthest from its line, of either sign."""
    if not comparisons:
        raise RingError("no corner to compare")
    return max(comparisons, key=lambda corner: abs(comparisons[corner]["deviation"]))


def ring_figures(values, line_ps, stages=STAGES, skip=SKIP, cycles=CYCLES):
    periods = ring_periods(values, skip + cycles)
    period = settled_period(periods, skip, cycles)
    figures = compare(period / (2 * stages) * 1e12, line_ps)
    figures.update({"period_ns": period * 1e9, "periods": periods, "drift": drift(periods, skip, cycles),
                    "vbn": series(values, "vbn", skip + cycles, "VBN over period"),
                    "vbp": series(values, "vbp", skip + cycles, "VBP over period")})
    for key in ("vbn_start", "vbp_start"):
        if key not in values:
            raise RingError(f"{key} is missing")
        figures[key] = positive(values[key], key)
    figures["settled"] = abs(figures["drift"]) <= DRIFT_LIMIT
    return figures


# ---------------------------------------------------------------- runs

def ring_job(corner, name, stage, design, cells, line_ps, decap=0.0):
    # The stop time leaves room for a ring MARGIN times slower than the line
    # predicts, and is rounded to 10 ps as in the line decks.
    periods = SKIP + CYCLES
    stop = round(MARGIN * (periods + 1) * 2 * STAGES * positive(line_ps, "line stage delay") * 1e-12, 11)
    params = {**design.params(IBIAS_UA * 1e-6), "wfault": stage["starving_n"]["w"], "stop": stop,
              "ceiling": study.CEILING, "skip": SKIP, "cycles": CYCLES, "cdecap": decap}
    return sim.Job(RING / corner / name, DECK, ring_keys(periods), corner, params, (cells,),
                   files={"bias.sp": study.DECKS["stage_mirror"]})


def run_study(environment, stage, cells):
    design = study.Design(RATIO, stage["pfet_um"], stage["nfet_um"], stage["switch_fingers"])
    lines = study.Study(environment, stage, {"strip": cells}, root=RING)
    line_runs = {corner: lines.line(corner, "line", design, IBIAS_UA * 1e-6) for corner in CORNERS}
    sim.run(line_runs.values(), environment, WORKERS)
    line = {corner: study.line_figures(run.values) for corner, run in line_runs.items()}

    rings = {corner: ring_job(corner, "ring", stage, design, cells, line[corner]["stage_ps"]) for corner in CORNERS}
    decoupled = ring_job(DECAP_CORNER, "ring_decap", stage, design, cells, line[DECAP_CORNER]["stage_ps"], DECAP_F)
    sim.run(list(rings.values()) + [decoupled], environment, WORKERS)
    results = {corner: ring_figures(job.values, line[corner]["stage_ps"]) for corner, job in rings.items()}
    return {"design": design, "line": line, "ring": results,
            "decap": ring_figures(decoupled.values, line[DECAP_CORNER]["stage_ps"])}


# ---------------------------------------------------------------- report

def percent(value, digits=2):
    return f"{value * 100:+.{digits}f}"


def report(facts, results):
    design, line, ring = results["design"], results["line"], results["ring"]
    names = [study.corner_name(corner) for corner in CORNERS]
    failing = [corner for corner in CORNERS if not ring[corner]["met"] or not ring[corner]["settled"]]
    furthest = worst({corner: ring[corner] for corner in CORNERS})
    lines = ["# Ring oscillator check of the stage delay", "",
             f"Figures from run {facts['run']}, benches/ring_study.py, ngspice {facts['ngspice']}, schematic "
             f"netlist of xschem/stage.sch at {facts['source']}. The {2 * len(CORNERS) + 1} ngspice runs took "
             f"{facts['minutes']:.0f} minutes of wall time, at most {WORKERS} at a time.", ""]

    lines += [
        "## 1 Design and method", "",
        f"The ring is {STAGES} of the row's inverting stages in a loop, each with 2 fF on its tap "
        "(benches/ring_osc.sp). The stage is the strip-form subcircuit that the stage study builds from the "
        "stage of build/xschem/buffer_row_4.spice, at the balance of the study (ratio "
        f"{design.ratio:g}, wp = {design.pfet_um:.3f} um, {design.switch_fingers} switch nfet fingers of "
        f"{design.nfet_um:g} um). It is biased by the diode pair of benches/stage_mirror.sp from an ideal "
        f"{IBIAS_UA:.2f} uA, the tt, 27 C bias for a 72 ps stage. The operating point holds r0 low, so the ring "
        "starts with one edge in it.",
        "",
        "No decoupling capacitor is placed on VBN or VBP for the comparison, because the line that the ring is "
        f"compared with has none. Section 4 sets one ring at {study.corner_name(DECAP_CORNER)} with "
        f"{DECAP_F * 1e12:g} pF on each bias node beside it.",
        "",
        f"Each period is timed between rising crossings of r0 at VDD/2. The first {SKIP} periods are skipped "
        f"and the next {CYCLES} averaged, and the ring's stage delay is that period over 2 N = {2 * STAGES}. "
        f"The averaged periods count as settled when the mean of their last {CYCLES // 2} lies within "
        f"{DRIFT_LIMIT * 100:g} % of the mean of their first {CYCLES // 2}. The line is the stage study's "
        f"{study.LINE_STAGES}-stage line (benches/stage.sp) at the same bias and corner, and its stage delay T is "
        f"the mean of the falling and rising output delays of stages {study.TIMED.start} to "
        f"{study.TIMED.stop - 1}. The ring's stage delay must lie within {LIMIT * 100:.0f} % of T. The time step "
        f"is capped at {study.CEILING * 1e12:.0f} ps in both decks. The models are the PDK's corner libraries "
        "(mos_tt with res_typ and cap_typ, mos_ss with the worst case and mos_ff with the best case).",
        ""]

    rows = []
    for corner in CORNERS:
        figures = ring[corner]
        rows.append([study.corner_name(corner), f"{line[corner]['stage_ps']:.2f}", f"{figures['period_ns']:.4f}",
                     f"{figures['ring_ps']:.2f}", percent(figures["deviation"]), percent(figures["drift"], 3),
                     "met" if figures["met"] and figures["settled"] else "not met"])
    lines += ["## 2 Stage delay", "",
              f"The line's T and the ring's settled period are compared in the following table at {IBIAS_UA:.2f} uA.",
              "",
              study.table(["Corner", "T line (ps)", "Period (ns)", f"Period / {2 * STAGES} (ps)", "Deviation (%)",
                           "Drift (%)", "Result"], rows, "lrrrrrl"), "",
              f"The ring stage lies furthest from the line at {study.corner_name(furthest)}, "
              f"{percent(ring[furthest]['deviation'])} %. "
              + ("Every corner meets the limit." if not failing else
                 f"The check is not met at {' and '.join(study.corner_name(corner) for corner in failing)}."), ""]

    groups = {corner: group_means(ring[corner]["periods"]) for corner in CORNERS}
    count = SKIP + CYCLES
    rows = []
    for index in range(count // GROUP):
        first, last = index * GROUP + 1, (index + 1) * GROUP
        label = f"{first} to {last}" + (" (averaged)" if first > SKIP else "")
        rows.append([label] + [percent(groups[corner][index] / (ring[corner]["period_ns"] * 1e-9) - 1, 3)
                               for corner in CORNERS])
    lines += ["## 3 Settling", "",
              f"The mean period of each group of {GROUP} is given below as a deviation from the settled period.",
              "",
              study.table(["Periods"] + [f"{name} (%)" for name in names], rows, "l" + "r" * len(CORNERS)), ""]

    rows = []
    for index in range(count // GROUP):
        first, last = index * GROUP + 1, (index + 1) * GROUP
        row = [f"{first} to {last}"]
        for corner in CORNERS:
            figures = ring[corner]
            vbn = group_means(figures["vbn"])[index] - figures["vbn_start"]
            vbp = group_means(figures["vbp"])[index] - figures["vbp_start"]
            row.append(f"{vbn * 1e3:+.3f} / {vbp * 1e3:+.3f}")
        rows.append(row)
    first = {corner: ring[corner]["periods"][0] / (ring[corner]["period_ns"] * 1e-9) - 1 for corner in CORNERS}
    lines += ["VBN and VBP averaged over the same groups are listed below as their shift from the operating "
              "point (VBN / VBP, mV).", "",
              study.table(["Periods"] + [f"{name} (mV)" for name in names], rows, "l" + "r" * len(CORNERS)), "",
              "The first period, which starts from the operating point, reads "
              + ", ".join(f"{percent(first[corner])} % at {study.corner_name(corner)}" for corner in CORNERS)
              + " against the settled period.", ""]

    plain, decap = ring[DECAP_CORNER], results["decap"]
    rows = []
    for index in range(count // GROUP):
        first, last = index * GROUP + 1, (index + 1) * GROUP
        row = [f"{first} to {last}"]
        for figures in (plain, decap):
            period = group_means(figures["periods"])[index]
            vbn = group_means(figures["vbn"])[index] - figures["vbn_start"]
            vbp = group_means(figures["vbp"])[index] - figures["vbp_start"]
            row += [f"{period / (2 * STAGES) * 1e12:.3f}", f"{vbn * 1e3:+.3f} / {vbp * 1e3:+.3f}"]
        rows.append(row)
    lines += ["## 4 Bias decoupling", "",
              f"The ring at {study.corner_name(DECAP_CORNER)} was run again with {DECAP_F * 1e12:g} pF from VBN to "
              f"VSS and from VBP to VDD. The mean period over 2 N and the bias shift of each group of {GROUP} "
              "periods are given below without and with the capacitors.", "",
              study.table(["Periods", f"Period / {2 * STAGES} without (ps)", "VBN / VBP without (mV)",
                           f"Period / {2 * STAGES} with (ps)", "VBN / VBP with (mV)"], rows, "lrrrr"), "",
              decoupling_text(plain, decap), ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    return failing


def decoupling_text(plain, decap):
    moved = decap["ring_ps"] / plain["ring_ps"] - 1
    late = {label: group_means(figures["vbp"])[-1] - figures["vbp_start"]
            for label, figures in (("plain", plain), ("decap", decap))}
    slower = abs(late["decap"]) > abs(late["plain"])
    return (f"Over the averaged periods the ring stage is {plain['ring_ps']:.2f} ps without the capacitors and "
            f"{decap['ring_ps']:.2f} ps with them ({percent(moved, 3)} %), and the drift between the halves of the "
            f"averaged periods is {percent(plain['drift'], 3)} % against {percent(decap['drift'], 3)} %. Over the "
            f"last {GROUP} periods VBP lies {late['plain'] * 1e3:+.3f} mV from its operating point without the "
            f"capacitors and {late['decap'] * 1e3:+.3f} mV with them, so the bias "
            + ("recovers more slowly with them." if slower else "recovers no more slowly with them.")
            + " The run with the capacitors is not part of the check.")


# ---------------------------------------------------------------- main

def main(argv=None):
    argparse.ArgumentParser(description="ring oscillator check of the stage delay").parse_args(argv)
    for path in [DECK, sim.SPICEINIT] + list(study.DECKS.values()):
        if not path.exists():
            raise RingError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise RingError("ngspice is not on the PATH")
    environment = sim.environment()
    facts = study.provenance(environment)
    facts["run"] = facts["run"].replace("stage-study", "ring-study")
    started = time.time()

    RING.mkdir(parents=True, exist_ok=True)
    stage = study.read_stage()
    cells = RING / "cells_strip.spice"
    cells.write_text(study.stage_cells(stage, "strip"))
    results = run_study(environment, stage, cells)
    facts["minutes"] = (time.time() - started) / 60
    failing = report(facts, results)
    print(f"{REPORT} written by {facts['run']}")
    return 1 if failing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as error:
        sys.exit(f"ring_study: {error}")
