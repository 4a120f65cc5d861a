#!/usr/bin/env python3
# ============================================================================
# encoder_deck.py : writes the encoder decks from the reference encoder
# ============================================================================
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap.tdc import encoder  # noqa: E402
from jiatap.tdc.sizing import (CODE_BITS, CORNERS, MIN_NMOS_UM, MIN_PMOS_UM, STAGES, Measured,  # noqa: E402
                               Targets, size, timing, unstarved_scale)

BENCHES = ROOT / "benches"
DECKS = {"encoder": BENCHES / "encoder.sp", "encoder_words": BENCHES / "encoder_words.sp"}
NEAR = 2                              # taps from the edge for the CI bubbles
FULL_PARTS = 2                        # decks of every single-bubble word, run side by side

# ---------------------------------------------------------------- cycle (s)

START        = 1.0e-9     # first stop, after the operating point
PERIOD       = 3.5e-9     # stop to stop
CLEAR        = 2.5e-9     # stop falls, after the latch has closed at ss, 125 C
READ_PERIOD  = 0.5e-9     # second read, after the next stop, precharged, before its word
EDGE         = 30e-12     # source edges
STEP         = 5e-12      # read grid

# At tt, 27 C a 50 ps ceiling moved the chain's edges by 3 %, and 20 ps
# keeps them within 1 % of a 4 ps step; the study repeats that check.
CEILING      = 20e-12
CODE_LOAD    = 5e-15      # on every CODE output
PROBE_CODE   = 31         # thermometer word timed for the figures, five bit lines falling


class DeckError(Exception):
    pass


def word_sets(name):
    """Words of a deck in the order applied."""
    thermometers = encoder.thermometer_words()
    if name == "encoder_words":
        return thermometers
    if name == "encoder":
        return thermometers + encoder.bubble_words(NEAR)
    for part in range(1, FULL_PARTS + 1):
        if name == f"encoder_full{part}":
            return thermometers + encoder.bubble_words()[part - 1::FULL_PARTS]
    raise DeckError(f"no deck named {name}")


def full_names():
    return [f"encoder_full{part}" for part in range(1, FULL_PARTS + 1)]


def word_time(measured=None, targets=None):
    """Time (s) after the stop at which the samplers' slave nodes switch.

    The bench's chain scales with the corner and its words do not, so the
    words switch at the sizing's settled time of the corner where it lies
    closest to the eval net.
    """
    measured = measured or Measured()
    targets = targets or Targets()
    chain = timing(measured, targets)
    scale = unstarved_scale(measured)
    lead = {corner: (chain.counts["eval"] * chain.chain_ps + chain.driver_ps) * scale[corner] - chain.words[corner]
            for corner in CORNERS}
    tight = min(lead, key=lead.get)
    return round(chain.words[tight] * 1e-12 / STEP) * STEP, tight, lead[tight]


def microns(value):
    return f"{round(value, 4):g}u"


def seconds(value):
    return f"{value * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def pwl(name, node, points):
    """A PWL source, four points a line."""
    pairs = [f"{seconds(time)} {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl(" + " ".join(pairs[:4])]
    lines += ["+ " + " ".join(pairs[index:index + 4]) for index in range(4, len(pairs), 4)]
    return "\n".join(lines) + ")"


def source_points(levels, start_level, change_at):
    """Points of a source that steps to levels[i] at change_at(i), written only where it changes."""
    points = [(0.0, start_level)]
    old = start_level
    for index, level in enumerate(levels):
        if level != old:
            moment = change_at(index)
            points += [(moment, old), (moment + EDGE, level)]
            old = level
    return points


def cycle(index):
    return START + index * PERIOD


# ---------------------------------------------------------------- deck

def deck(name, words, sizing=None):
    value = (sizing or size()).value
    word_at, tight, _ = word_time()
    if not (CLEAR < PERIOD and READ_PERIOD < word_at):
        raise DeckError("the clear must fall inside the cycle and the second read before the next word")
    expected = [encoder.code(word) for word in words]
    taps = [encoder.bits(word) for word in words]
    if encoder.thermometer(PROBE_CODE) not in words:
        raise DeckError(f"the words of {name} leave out the timed word of code {PROBE_CODE}")
    probe = words.index(encoder.thermometer(PROBE_CODE))
    stop_time = cycle(len(words) - 1) + PERIOD + READ_PERIOD + 0.1e-9
    steps = int(round(PERIOD / STEP)), int(round(CLEAR / STEP)), int(round((PERIOD + READ_PERIOD) / STEP))
    smallest = f"wn={microns(MIN_NMOS_UM)} wp={microns(MIN_PMOS_UM)}"
    nor = f"wn={microns(value('pulse_gate_n_um'))} wp={microns(value('pulse_gate_p_um'))}"
    capacitor = f"w={microns(value('chain_cap_w_um'))} l={microns(value('chain_cap_l_um'))}"
    latch_stage, eval_stage = int(value("chain_latch_stages")), int(value("chain_eval_stages"))
    last_stage = latch_stage + 3            # the latch tap loaded by the stages after it

    lines = [f"* {name}.sp : encoder against the reference on {len(words)} words, written by benches/encoder_deck.py",
             "* " + "=" * 76,
             ".option rshunt=1e12",
             "",
             ".subckt inv a y vdd vss wn=0.3u wp=0.46u",
             "XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1",
             "XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1",
             ".ends",
             "",
             ".subckt nor2 a b y vdd vss wn=0.3u wp=0.92u",
             "XMPA y a p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1",
             "XMPB p b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1",
             "XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1",
             "XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1",
             ".ends",
             "",
             "* " + "-" * 64 + " supplies",
             "",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             "",
             "* " + "-" * 64 + " stop and timing chain",
             "",
             f"* The stop rises at the start of every cycle and falls {seconds(CLEAR)}s later as the clear.",
             "* The chain is the residue generator's from its NOR to the latch tap.",
             stop_source(len(words)),
             f"Xstop stopn stopq vdd vss inv wn={microns(value('flip_flop_out_n_um'))} "
             f"wp={microns(value('flip_flop_out_p_um'))}",
             f"Xch1 stopq vss ch1 vdd vss nor2 {nor}"]
    for stage in range(2, last_stage + 1):
        lines.append(f"Xch{stage} ch{stage - 1} ch{stage} vdd vss inv {smallest}")
    for stage in range(1, last_stage + 1):
        lines.append(f"XMcap{stage} vss ch{stage} vss vss sg13_lv_nmos {capacitor} ng=1 m=1")
    lines += ["",
              f"Xev1 ch{eval_stage} evalp vdd vss inv {smallest}",
              f"Xev2 evalp evaln vdd vss inv {smallest}",
              f"Xla1 ch{latch_stage} latchd vdd vss inv {smallest}",
              f"Xla ch{eval_stage} latchd latchp vdd vss nor2 {nor}",
              f"Xla2 latchp latchb vdd vss inv {smallest}",
              f"Xla3 latchb latch vdd vss inv {smallest}",
              "",
              "* " + "-" * 64 + " samplers",
              "",
              f"* Each source is a sampler's slave node, the inverse of its tap. It switches {seconds(word_at)}s",
              f"* after the stop, when the sizing has the words settled at {tight}, the corner where they",
              "* come closest to the eval net. Q and QN come through the sampler's own output inverters.",
              ]
    output = f"wn={microns(value('storage_n_um'))} wp={microns(value('storage_p_um'))}"
    for tap in range(1, STAGES + 1):
        levels = ["0" if word[tap - 1] else "{vdd}" for word in taps]
        lines.append(pwl(f"Vs{tap}", f"s{tap}", source_points(levels, "{vdd}", lambda index: cycle(index) + word_at)))
        lines += [f"Xsb{tap} s{tap} sb{tap} vdd vss inv {output}",
                  f"Xq{tap} s{tap} t{tap} vdd vss inv {output}",
                  f"Xqn{tap} sb{tap} tb{tap} vdd vss inv {output}"]

    ports = [f"t{tap}" for tap in range(1, STAGES + 1)] + [f"tb{tap}" for tap in range(1, STAGES + 1)]
    codes = [f"code{bit}" for bit in range(CODE_BITS)]
    lines += ["",
              "* " + "-" * 64 + " encoder",
              "",
              "Xdut " + " ".join(ports[:STAGES]),
              "+ " + " ".join(ports[STAGES:]),
              "+ evaln latch " + " ".join(codes) + " vdd vss encoder"]
    lines += [f"Ccode{bit} code{bit} 0 {CODE_LOAD * 1e15:g}f" for bit in range(CODE_BITS)]
    lines += ["", *control(expected, probe, stop_time, steps, codes), ".end"]
    return "\n".join(lines) + "\n"


def stop_source(count):
    """The stop flip-flop's inverse: low from each cycle's start to its clear."""
    points = [(0.0, "{vdd}")]
    for index in range(count):
        start = cycle(index)
        points += [(start, "{vdd}"), (start + EDGE, "0"), (start + CLEAR, "0"), (start + CLEAR + EDGE, "{vdd}")]
    return pwl("Vstop", "stopn", points)


def control(expected, probe, stop_time, steps, codes):
    period, clear, read = steps
    begin, end = cycle(probe), cycle(probe) + CLEAR
    falling = [bit for bit in range(CODE_BITS) if PROBE_CODE >> bit & 1]
    lines = [".control",
             "set num_threads=1",
             "save v(vdd) v(stopq) v(evaln) v(latch) " + " ".join(f"v({code})" for code in codes),
             f"tran {seconds(STEP)} {seconds(stop_time)} 0 {seconds(CEILING)}",
             "let half = v(vdd)[0] / 2",
             "",
             f"* timing of word {probe} (code {PROBE_CODE})",
             f"meas tran stop_at when v(stopq)=half rise=1 from={seconds(begin)} to={seconds(end)}",
             f"meas tran evaln_at when v(evaln)=half fall=1 from={seconds(begin)} to={seconds(end)}",
             f"meas tran open_at when v(latch)=half rise=1 from={seconds(begin)} to={seconds(end)}",
             f"meas tran close_at when v(latch)=half fall=1 from={seconds(begin)} to={seconds(end)}"]
    for bit in falling:
        lines.append(f"meas tran code{bit}_at when v(code{bit})=half cross=last from={seconds(begin)} "
                     f"to={seconds(end)}")
    lines.append(f"let settled = code{falling[0]}_at")
    for bit in falling[1:]:
        lines += [f"if code{bit}_at gt settled", f"  let settled = code{bit}_at", "end"]
    lines += ["let evaln_ns = (evaln_at - stop_at) * 1e9",
              "let latch_open_ns = (open_at - stop_at) * 1e9",
              "let latch_close_ns = (close_at - stop_at) * 1e9",
              "let evaluate_ps = (settled - evaln_at) * 1e12",
              "let latch_margin_ps = (close_at - settled) * 1e12",
              *[f'echo "{name} = $&{name}"' for name in
                ("evaln_ns", "latch_open_ns", "latch_close_ns", "evaluate_ps", "latch_margin_ps")],
              "",
              "* CODE after the latch closes and again after the next precharge; the",
              "* latch must have closed before the precharge and the second read must be precharged",
              "linearize v(vdd) v(evaln) v(latch) " + " ".join(f"v({code})" for code in codes),
              "let high = 0.9 * v(vdd)[0]",
              "let low = 0.1 * v(vdd)[0]",
              f"let expected = 0 * vector({len(expected)})"]
    lines += [f"let expected[{index}] = {value}" for index, value in enumerate(expected) if value]
    lines += ["let mismatches = 0",
              "let timing_faults = 0",
              "let word = 0",
              f"while word lt {len(expected)}",
              f"  let first = floor({cycle(0) / STEP:.0f} + word * {period} + {clear} + 0.5)",
              f"  let second = floor({cycle(0) / STEP:.0f} + word * {period} + {read} + 0.5)",
              "  let closed = (v(latch)[first] lt low) and (v(evaln)[first] lt low)",
              "  let timing_faults = timing_faults + (closed eq 0) + (v(evaln)[second] lt high)",
              "  let wrong = 0",
              "  let want = expected[word]"]
    for read in ("first", "second"):
        lines.append("  let got = 0")
        for bit, code in enumerate(codes):
            lines += [f"  let level = v({code})[{read}]",
                      f"  let got = got + {1 << bit} * (level gt high)",
                      "  let wrong = wrong + ((level gt low) and (level lt high))"]
        lines.append("  let wrong = wrong + (got ne want)")
    lines += ["  let mismatches = mismatches + (wrong gt 0)",
              "  let word = word + 1",
              "end",
              "",
              f"let words = {len(expected)}",
              *[f'echo "{name} = $&{name}"' for name in ("mismatches", "words", "timing_faults")],
              ".endc"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/encoder_deck.py")
    parser.add_argument("--full", type=Path, help="also write the decks of every single-bubble word here")
    options = parser.parse_args(argv)
    sizing = size()
    for name, path in DECKS.items():
        path.write_text(deck(name, word_sets(name), sizing))
    if options.full:
        options.full.mkdir(parents=True, exist_ok=True)
        for name in full_names():
            (options.full / f"{name}.sp").write_text(deck(name, word_sets(name), sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
