#!/usr/bin/env python3
# ============================================================================
# encoder_study.py : encoder decks at three corners and every bubble word
# ============================================================================
import argparse
import json
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import encoder_deck  # noqa: E402
from jiatap import sim  # noqa: E402
from jiatap.tdc import netlist  # noqa: E402
from jiatap.tdc.sizing import TYPICAL, VDD  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/xschem"
STUDY = ROOT / "build/encoder"
SUMMARY = ROOT / "runs/encoder.md"
RECORD = STUDY / "record.json"
WORKERS = 2

CORNERS = (TYPICAL, "ss_-40", "ff_125")
FLOAT_CORNERS = ("tt_27", "ff_125")
CHECK_CEILING = "4p"
CHECK_TEXT = "4 ps"
KEYS = ("mismatches", "words", "timing_faults", "evaln_ns", "latch_open_ns", "latch_close_ns", "evaluate_ps",
        "latch_margin_ps")
FLOAT_KEYS = ("window_v", "bitline_v", "code_v", "idd_na")
TIMING = ("evaln_ns", "latch_open_ns", "latch_close_ns", "evaluate_ps", "latch_margin_ps")


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- decks

def wrapped(deck, target, ceiling=None):
    """A signoff deck with the header and cells included after its title, as signoff supplies them."""
    title, body = Path(deck).read_text().split("\n", 1)
    if ceiling is not None:
        body, count = re.subn(r"^(tran \S+ \S+ 0 )\S+$", rf"\g<1>{ceiling}", body, flags=re.M)
        if count != 1:
            raise StudyError(f"{deck} holds no single tran line with a ceiling")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([title, ".include header.sp", ".include cells.spice", body]))
    return target


def fresh_decks():
    """The committed decks must be the generator's output for the current sizing."""
    for name, path in encoder_deck.DECKS.items():
        if path.read_text() != encoder_deck.deck(name, encoder_deck.word_sets(name)):
            raise StudyError(f"{path} is stale, run 'python3 benches/encoder_deck.py' first")


def cases(folder):
    """Every run of the study: case, deck label, run deck, corner and the words it applies (None for float)."""
    fresh_decks()
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    plan = []
    for name in encoder_deck.full_names():
        words = encoder_deck.word_sets(name)
        (decks / f"{name}.sp").write_text(encoder_deck.deck(name, words))
        plan.append((f"{name}_{TYPICAL}", f"{name}.sp", wrapped(decks / f"{name}.sp", decks / f"{name}_run.sp"),
                     TYPICAL, len(words)))
    for name, path in encoder_deck.DECKS.items():
        deck = wrapped(path, decks / f"{name}_run.sp")
        for corner in CORNERS:
            plan.append((f"{name}_{corner}", path.name, deck, corner, len(encoder_deck.word_sets(name))))
    check = wrapped(encoder_deck.DECKS["encoder_words"], decks / "step_check_run.sp", CHECK_CEILING)
    plan.append((f"step_check_{TYPICAL}", f"encoder_words.sp, {CHECK_TEXT} step", check, TYPICAL, 33))
    for corner in FLOAT_CORNERS:
        plan.append((f"float_{corner}", "encoder_float.sp", BENCHES / "encoder_float.sp", corner, None))
    return plan


def jobs(plan, folder, cells):
    return [sim.Job(folder / case, deck, KEYS if words is not None else FLOAT_KEYS, corner, {"vdd": VDD},
                    files={"cells.spice": cells}) for case, _, deck, corner, words in plan]


# ---------------------------------------------------------------- figures

def whole(name, value, where):
    if value != int(value):
        raise StudyError(f"{name} = {value:g} in {where} is not a whole count")
    return int(value)


def bench_figures(values, words, where):
    """The figures of one deck run, which must have applied its words with the bench timing kept."""
    figures = dict(values)
    if whole("words", figures["words"], where) != words:
        raise StudyError(f"{where} applied {figures['words']:g} words, not {words}")
    mismatches = whole("mismatches", figures["mismatches"], where)
    if not 0 <= mismatches <= words:
        raise StudyError(f"mismatches = {mismatches} in {where} lies outside 0 to {words}")
    if whole("timing_faults", figures["timing_faults"], where):
        raise StudyError(f"{where} has {figures['timing_faults']:g} cycles whose latch was open at the first read "
                         f"or whose bit lines were not precharged at the second; the bench timing does not hold")
    return figures


def read(log, keys, words=None):
    """Figures of a run log; a missing, repeated or garbled figure fails."""
    values = sim.read_figures(log, keys)
    return bench_figures(values, words, log) if words is not None else values


def least(rows, key):
    """The row with the least figure; the first of equal ones."""
    if not rows:
        raise StudyError(f"no rows to take the least {key} from")
    return min(rows, key=lambda row: row[key])


def step_error(rows):
    """Largest difference of the timing figures between the usual and the short time step, in percent."""
    usual = next(row for row in rows if row["case"] == f"encoder_words_{TYPICAL}")
    check = next(row for row in rows if row["case"] == f"step_check_{TYPICAL}")
    return max(abs(usual[key] - check[key]) / abs(check[key]) * 100 for key in TIMING)


# ---------------------------------------------------------------- summary

def corner_text(corner):
    process, temperature = corner.split("_")
    return f"{process}, {temperature} C"


def summary(record):
    run = record["run"]
    rows = record["rows"]
    floats = record["floats"]
    seconds = sum(row["seconds"] for row in rows) + sum(row["seconds"] for row in floats)
    full = [row for row in rows if row["case"].startswith("encoder_full")]
    corners = [row for row in rows if row not in full]
    timed = [row for row in corners if row["deck"] != "encoder_words.sp"]
    tight = least([row for row in timed if row["deck"] == "encoder.sp"], "latch_margin_ps")
    lines = ["<!-- ==========================================================================",
             f"     encoder.md : encoder against the reference encoder, run {run}",
             "     written by benches/encoder_study.py",
             "     ========================================================================== -->",
             f"# Encoder study, run {run}",
             "",
             f"Figures from run {run}, `python3 benches/encoder_study.py`, ngspice 45, the schematic netlist of "
             f"xschem/encoder.sch as built from the sizing at this change. The {len(rows) + len(floats)} ngspice runs "
             f"took {seconds:.0f} core-seconds and {record['wall'] / 60:.1f} minutes of wall time, at most "
             f"{record['workers']} at a time, one thread each.",
             "",
             "## 1 Bench",
             "",
             "The decks are written by benches/encoder_deck.py from the reference encoder (jiatap/tdc/encoder.py). "
             "Each word gets one cycle of 3.5 ns. The stop enters a copy of the residue generator's timing chain "
             "(its NOR, the smallest inverters with their 5 fF capacitors, and the gates that make `EVALN` and "
             "`LATCH`), and falls 2.5 ns later as the clear. Every tap is a source standing for the sampler's "
             f"slave node, followed by the sampler's own output inverters, and switches {record['word_ns']:.3f} ns "
             f"after the stop, the sizing's settled words at {record['word_corner']}, where they come closest to the "
             "eval net. `CODE` is read after the latch has closed and again after the next stop, while the bit lines "
             "precharge. A word is a mismatch if either reading differs from the reference in any bit or leaves a "
             "bit between 10 % and 90 % of `VDD`. Every `CODE` output carries 5 fF.",
             "",
             "## 2 Mismatches",
             "",
             "The table below gives every deck run with its words, mismatches and cost.",
             "",
             "| Deck | Corner | Words | Mismatches | Core-seconds |",
             "| --- | --- | ---: | ---: | ---: |"]
    for row in full + corners:
        lines.append(f"| {row['deck']} | {corner_text(row['corner'])} | {row['words']:.0f} | "
                     f"{row['mismatches']:.0f} | {row['seconds']:.0f} |")
    bubbles = sum(row["words"] - 33 for row in full)
    total = sum(row["mismatches"] for row in full)
    lines += ["",
              f"The two full decks apply the 33 thermometer words each and split the {bubbles:.0f} single-bubble "
              f"words between them. Together they gave {total:.0f} mismatches at tt, 27 C. The step check is "
              f"encoder_words.sp again with the time step capped at {CHECK_TEXT} instead of 20 ps.",
              "",
              "## 3 Timing",
              "",
              "The table below gives the timing of the word of code 31, whose five bit lines fall, from the stop "
              "flip-flop's output (`EVALN`, latch open and close) and from `EVALN` (`CODE` settled). The latch "
              "margin runs from the last `CODE` edge to the latch's close, so it leaves out the latch's own two "
              "inverters. encoder_words.sp applies the same first 33 words and gave the same figures.",
              "",
              "| Deck | Corner | EVALN (ns) | Latch open (ns) | Latch closed (ns) | EVALN to CODE (ps) | "
              "Latch margin (ps) |",
              "| --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    for row in timed:
        lines.append(f"| {row['deck']} | {corner_text(row['corner'])} | {row['evaln_ns']:.3f} | "
                     f"{row['latch_open_ns']:.3f} | {row['latch_close_ns']:.3f} | {row['evaluate_ps']:.1f} | "
                     f"{row['latch_margin_ps']:.1f} |")
    lines += ["",
              f"The least latch margin is {tight['latch_margin_ps']:.1f} ps at {corner_text(tight['corner'])}. "
              f"The timing figures of the step check differ from those at 20 ps by at most "
              f"{step_error(rows):.2f} %.",
              "",
              "## 4 Floating bit lines",
              "",
              "benches/encoder_float.sp applies the all-zero word and holds `EVALN` low for 2 us, as the chain does "
              "while `PD` is high, so every bit line floats. The table below gives bit line 0 (16 pull-downs) 1 ns "
              "after the eval net rises and after 2 us, `CODE0` after 2 us, and the supply current over the last "
              "100 ns. Its time step is capped at 1 ns.",
              "",
              "| Corner | Bit line at 1 ns (V) | Bit line at 2 us (V) | CODE0 at 2 us (V) | Supply (nA) |",
              "| --- | ---: | ---: | ---: | ---: |"]
    for row in floats:
        lines.append(f"| {corner_text(row['corner'])} | {row['window_v']:.3f} | {row['bitline_v']:.3f} | "
                     f"{row['code_v']:.4f} | {row['idd_na']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def write_summary(record=None):
    record = record or json.loads(RECORD.read_text())
    SUMMARY.write_text(summary(record))


# ---------------------------------------------------------------- run

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/encoder_study.py")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--summary", action="store_true", help="write the summary again from the last run")
    options = parser.parse_args(argv)
    if options.summary:
        write_summary()
        return 0
    run = f"encoder-{time.strftime('%Y%m%d-%H%M')}"
    print(f"# {run}\n")
    STUDY.mkdir(parents=True, exist_ok=True)
    cells = netlist.write(["encoder"], NETLISTS, STUDY / "cells.spice")
    plan = cases(STUDY)
    made = jobs(plan, STUDY / "runs", cells)
    started = time.time()
    sim.run(made, workers=options.workers)
    wall = time.time() - started

    rows, floats = [], []
    for (case, label, _, corner, words), job in zip(plan, made):
        row = {"case": case, "deck": label, "corner": corner, "seconds": job.seconds}
        if words is None:
            floats.append({**row, **read(job.log, FLOAT_KEYS)})
        else:
            rows.append({**row, **read(job.log, KEYS, words)})
    word_at, word_corner, _ = encoder_deck.word_time()
    record = {"run": run, "workers": options.workers, "wall": wall, "rows": rows, "floats": floats,
              "word_ns": word_at * 1e9, "word_corner": word_corner}
    RECORD.write_text(json.dumps(record, indent=1))
    write_summary(record)
    print(SUMMARY.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
