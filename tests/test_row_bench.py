# ============================================================================
# test_row_bench.py : the row bench's figures on known tap times
# ============================================================================
import re

import pytest

from .conftest import CASES, ROOT, run_deck

BENCH = ROOT / "benches" / "row.sp"
VDD = 1.2
STAGE = 72e-12
RAMP = 10e-12
RISING_START = 0.3e-9
FALLING_START = 4.0e-9
FIGURES = ("tap_spread_pct", "edge_spread_pct", "conversion_spread_pct", "trailing_spread_pct",
           "edge_imbalance_pct")


# ---------------------------------------------------------------- stand-in row

def times(delays, start):
    crossings, now = [start], start
    for delay in delays:
        now += delay
        crossings.append(now)
    return crossings


def tap_source(number, first, second, fault=None):
    rest, moved = (VDD, 0.0) if number % 2 == 0 else (0.0, VDD)
    if fault == "stuck":
        return f"V{number} TAP{number} 0 {rest}"
    if fault == "midrail":
        return f"V{number} TAP{number} 0 {VDD / 2}"
    if fault == "inverted":
        rest, moved = moved, rest
    points = [(0, rest), (first - RAMP, rest), (first + RAMP, moved)]
    if fault != "held":
        points += [(second - RAMP, moved), (second + RAMP, rest)]
    pwl = " ".join(f"{time:.9e} {level}" for time, level in points)
    return f"V{number} TAP{number} 0 pwl({pwl})"


def stand_in(rising, falling, faults=None):
    """A buffer_row_32 whose taps cross mid-rail at given times on both edges."""
    faults = faults or {}
    ports = " ".join(f"TAP{number}" for number in range(33))
    lines = [f".subckt buffer_row_32 IN VBP VBN VDD VSS {ports}"]
    first = times(rising, RISING_START)
    second = times(falling, FALLING_START)
    for number in range(33):
        lines.append(tap_source(number, first[number], second[number], faults.get(number)))
    lines.append(".ends")
    return "\n".join(lines)


def run(tmp_path, row):
    devices = (CASES / "row_bench_devices.sp").read_text()
    return run_deck(tmp_path, BENCH, f".param vdd={VDD}", devices, row)


def measure(tmp_path, rising, falling=None, faults=None):
    falling = rising if falling is None else falling
    return run(tmp_path, stand_in(rising, falling, faults))


# ---------------------------------------------------------------- same figures in Python

def mean(values):
    return sum(values) / len(values)


def worst_deviation(delays):
    average = mean(delays)
    return max(abs(delay - average) for delay in delays) / average * 100


def imbalance(delays):
    odd, even = delays[0::2], delays[1::2]
    return abs(mean(odd) - mean(even)) / mean(delays) * 100


def expected(rising, falling=None):
    falling = rising if falling is None else falling
    both = [(one + two) / 2 for one, two in zip(rising, falling)]
    return {
        "stage_ps": mean(both) * 1e12,
        "tap_spread_pct": worst_deviation(both),
        "edge_spread_pct": max(worst_deviation(rising), worst_deviation(falling)),
        "conversion_spread_pct": worst_deviation(rising),
        "trailing_spread_pct": worst_deviation(falling),
        "edge_imbalance_pct": max(imbalance(rising), imbalance(falling)),
        "missing_taps": 0,
    }


def check(figures, result, rising, falling=None):
    assert result.returncode == 0, result.stdout + result.stderr
    for name, value in expected(rising, falling).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    return figures


def deviate(changes):
    delays = [STAGE] * 32
    for stage, change in changes:
        delays[stage - 1] += change
    return delays


# ---------------------------------------------------------------- window

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    assert match, f"not a number: {text}"
    return float(match.group(1)) * scale[match.group(2)]


def test_window_holds_both_passes_at_the_slowest_stage():
    deck = BENCH.read_text()
    pulse = re.search(r"^Vin\s.*pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+)", deck, re.M)
    tran = re.search(r"^tran \S+ (\S+) 0 \S+", deck, re.M)
    assert pulse and tran, "input pulse or transient line not found"
    delay, rise, fall, width = (spice_number(text) for text in pulse.groups())
    rising_mid = delay + rise / 2
    falling_mid = delay + rise + width + fall / 2
    # three lead stages, the replica, 32 stages and two end stages; tap 32 is the 36th
    assert falling_mid >= rising_mid + 38 * 110e-12
    assert spice_number(tran.group(1)) >= falling_mid + 36 * 110e-12


# ---------------------------------------------------------------- figures

def test_even_row_has_no_spread(tmp_path):
    delays = [STAGE] * 32
    figures = check(*measure(tmp_path, delays), delays)
    assert figures["stage_ps"] == pytest.approx(72.0, abs=0.01)
    assert figures["tap_spread_pct"] == pytest.approx(0.0, abs=0.01)


# two deviating stages, either order and sign
@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("changes", [
    ((10, 5e-12), (20, -3e-12)),
    ((10, -3e-12), (20, 5e-12)),
    ((10, -5e-12), (20, 3e-12)),
    ((10, 3e-12), (20, -5e-12)),
])
def test_largest_deviation_wins_on_either_edge(tmp_path, edge, changes):
    even = [STAGE] * 32
    rising, falling = (deviate(changes), even) if edge == "rising" else (even, deviate(changes))
    figures = check(*measure(tmp_path, rising, falling), rising, falling)
    larger = next(stage for stage, change in changes if abs(change) == 5e-12)
    both = [(one + two) / 2 for one, two in zip(rising, falling)]
    average = mean(both)
    assert figures["tap_spread_pct"] == pytest.approx(abs(both[larger - 1] - average) / average * 100, abs=0.01)


# deviations on both edges, either edge worse
@pytest.mark.parametrize("rising_changes, falling_changes", [
    (((5, 4e-12),), ((7, 2e-12),)),
    (((5, 2e-12),), ((7, 4e-12),)),
    (((4, 6e-12), (6, 6e-12)), ((3, 2e-12),)),
    (((3, 2e-12),), ((4, 6e-12), (6, 6e-12))),
])
def test_worse_edge_sets_the_edge_figures(tmp_path, rising_changes, falling_changes):
    rising, falling = deviate(rising_changes), deviate(falling_changes)
    check(*measure(tmp_path, rising, falling), rising, falling)


def test_slow_odd_stages_show_in_the_tap_spread(tmp_path):
    delays = [STAGE * 1.03 if stage % 2 else STAGE for stage in range(1, 33)]
    figures = check(*measure(tmp_path, delays), delays)
    assert figures["tap_spread_pct"] > 1.0
    assert figures["edge_imbalance_pct"] == pytest.approx(3 / 2.03 * 2, abs=0.01)


def test_compensated_alternation_shows_in_the_edge_figures(tmp_path):
    rising = [80e-12 if stage % 2 else 64e-12 for stage in range(1, 33)]
    falling = [64e-12 if stage % 2 else 80e-12 for stage in range(1, 33)]
    figures = check(*measure(tmp_path, rising, falling), rising, falling)
    assert figures["tap_spread_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["edge_spread_pct"] == pytest.approx(8 / 72 * 100, abs=0.01)
    assert figures["conversion_spread_pct"] == pytest.approx(8 / 72 * 100, abs=0.01)
    assert figures["trailing_spread_pct"] == pytest.approx(8 / 72 * 100, abs=0.01)
    assert figures["edge_imbalance_pct"] == pytest.approx(16 / 72 * 100, abs=0.01)


# One stage d ps slow among 31 of 72 ps puts the mean at 72 + d / 32 and that
# stage 31 d / 32 above it. At d = 1.5 the spread is 1.453125 / 72.046875 =
# 2.0169 %, at d = 1.44 it is 1.395 / 72.045 = 1.9363 %.
@pytest.mark.parametrize("change, mean, spread", [(1.5, 72.046875, 2.0169), (1.44, 72.045, 1.9363)])
def test_one_slow_stage_by_hand(tmp_path, change, mean, spread):
    figures, result = measure(tmp_path, deviate(((16, change * 1e-12),)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["missing_taps"] == 0
    assert figures["stage_ps"] == pytest.approx(mean, abs=0.001)
    assert figures["tap_spread_pct"] == pytest.approx(spread, abs=0.001)
    assert figures["edge_spread_pct"] == pytest.approx(spread, abs=0.001)


# ---------------------------------------------------------------- missing and garbled taps

def assert_failed_row(figures, result, missing):
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["missing_taps"] == missing
    for name in FIGURES:
        assert figures[name] == pytest.approx(100.0)
    assert "stage_ps" not in figures


@pytest.mark.parametrize("tap", [0, 1, 2, 17, 32])
def test_tap_that_never_moves_misses_both_edges(tmp_path, tap):
    figures, result = measure(tmp_path, [STAGE] * 32, faults={tap: "stuck"})
    assert_failed_row(figures, result, missing=2)


@pytest.mark.parametrize("tap", [0, 1, 2, 17, 32])
def test_tap_that_never_returns_misses_the_second_edge(tmp_path, tap):
    figures, result = measure(tmp_path, [STAGE] * 32, faults={tap: "held"})
    assert_failed_row(figures, result, missing=1)


def test_dead_row_divides_by_nothing(tmp_path):
    faults = {tap: "stuck" for tap in range(33)}
    figures, result = measure(tmp_path, [STAGE] * 32, faults=faults)
    assert_failed_row(figures, result, missing=66)


# a tap parked at mid-rail crosses on neither edge
@pytest.mark.parametrize("tap", [0, 9, 32])
def test_tap_stuck_at_mid_rail_fails(tmp_path, tap):
    figures, result = measure(tmp_path, [STAGE] * 32, faults={tap: "midrail"})
    assert_failed_row(figures, result, missing=2)


# each edge finds the other edge's crossing, so the line runs backwards
@pytest.mark.parametrize("tap", [0, 9, 32])
def test_tap_moving_the_wrong_way_fails(tmp_path, tap):
    figures, result = measure(tmp_path, [STAGE] * 32, faults={tap: "inverted"})
    assert_failed_row(figures, result, missing=0)


def test_row_without_its_last_tap_port_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, (CASES / "row_bench_no_tap_port.sp").read_text())
    assert result.returncode != 0
    assert figures == {}
