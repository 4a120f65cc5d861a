# ============================================================================
# test_row_bench.py : the row bench's measurement on known tap times
# ============================================================================
import os
import re
import subprocess

import pytest

from .conftest import ROOT, need

BENCH = ROOT / "benches" / "row.sp"


def stand_in(crossings, missing=None):
    """A buffer_row_32 whose taps fall at given times, in place of the extracted row."""
    ports = " ".join(f"TAP{number}" for number in range(1, 33))
    lines = [f".subckt buffer_row_32 IN VBN VDD VSS {ports}"]
    for number, time in enumerate(crossings, start=1):
        if number == missing:
            lines.append(f"V{number} TAP{number} 0 1.2")
            continue
        lines.append(f"V{number} TAP{number} 0 pwl(0 1.2 {time - 10e-12:.6e} 1.2 {time + 10e-12:.6e} 0)")
    lines.append(".ends")
    return "\n".join(lines)


def run(tmp_path, crossings, missing=None):
    need("ngspice")
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.2", stand_in(crossings, missing), body])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


def times(delays, start=1e-9):
    crossings, now = [], start
    for delay in delays:
        crossings.append(now)
        now += delay
    return crossings


def test_even_row_has_no_spread(tmp_path):
    figures, _ = run(tmp_path, times([72e-12] * 32))
    assert figures["stage_ps"] == pytest.approx(72.0, abs=0.01)
    assert figures["tap_spread_pct"] == pytest.approx(0.0, abs=0.01)


# two odd stages, each order: the larger deviation from the mean sets the spread
@pytest.mark.parametrize("first, second, worst", [
    ((10, 75e-12), (20, 71e-12), 75e-12),
    ((20, 75e-12), (10, 71e-12), 75e-12),
    ((5, 66e-12), (25, 73e-12), 66e-12),
    ((25, 66e-12), (5, 73e-12), 66e-12),
])
def test_largest_deviation_wins_in_either_order(tmp_path, first, second, worst):
    delays = [72e-12] * 32
    for stage, delay in (first, second):
        delays[stage] = delay
    figures, _ = run(tmp_path, times(delays))
    mean = sum(delays[:31]) / 31
    assert figures["stage_ps"] == pytest.approx(mean * 1e12, abs=0.01)
    assert figures["tap_spread_pct"] == pytest.approx(abs(worst - mean) / mean * 100, abs=0.01)


@pytest.mark.parametrize("missing", [1, 2, 17, 32])
def test_tap_that_never_falls_is_a_full_spread(tmp_path, missing):
    figures, _ = run(tmp_path, times([72e-12] * 32), missing=missing)
    assert figures["missing_taps"] == 1
    assert figures["tap_spread_pct"] == pytest.approx(100.0)


def test_even_row_reports_no_missing_tap(tmp_path):
    figures, _ = run(tmp_path, times([70e-12] * 32))
    assert figures["missing_taps"] == 0
