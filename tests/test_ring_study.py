# ============================================================================
# test_ring_study.py : ring period, settling and the comparison with the line
# ============================================================================
import math

import pytest

from jiatap import sim
from jiatap.sim import SimError

from .conftest import CASES, ROOT, load_bench




ring = load_bench("ring_study")
RingError = ring.RingError
COUNT = ring.SKIP + ring.CYCLES


def values(periods, vbn=0.42, vbp=0.60):
    found = {"vbn_start": vbn, "vbp_start": vbp}
    for index, period in enumerate(periods, 1):
        found.update({f"period_{index}": period, f"vbn_{index}": vbn, f"vbp_{index}": vbp})
    return found


def settling(stage_ps, early=0.001, cycles=8.0, count=COUNT):
    """Periods of a ring whose stage starts `early` short and settles with a
    time constant of `cycles` periods."""
    return [2 * ring.STAGES * stage_ps * 1e-12 * (1 - early * math.exp(-index / cycles)) for index in range(count)]


# ---------------------------------------------------------------- periods

def test_settled_period_skips_and_averages_by_count():
    periods = [9.0] * 3 + [4.0, 6.0]
    assert ring.settled_period(periods, skip=3, cycles=2) == pytest.approx(5.0)
    assert ring.settled_period(periods + [100.0], skip=3, cycles=2) == pytest.approx(5.0)


def test_too_few_periods_fail():
    with pytest.raises(RingError, match="need 40"):
        ring.settled_period([4.5e-9] * 39)
    assert ring.settled_period([4.5e-9] * 40) == pytest.approx(4.5e-9)


@pytest.mark.parametrize("skip, cycles", [(-1, 10), (30, 1), (30, 0), (2.5, 10), (30, None), (True, 10)])
def test_bad_counts_fail(skip, cycles):
    with pytest.raises(RingError, match="count"):
        ring.settled_period([4.5e-9] * 50, skip, cycles)


@pytest.mark.parametrize("bad", [-1.0, 0.0, float("nan"), float("inf"), "4.5e-9", None])
def test_period_that_is_not_a_positive_figure_fails(bad):
    periods = [4.5e-9] * COUNT
    periods[12] = bad
    with pytest.raises(RingError, match="period 13"):
        ring.ring_periods(values(periods), COUNT)


def test_missing_period_fails():
    found = values([4.5e-9] * COUNT)
    del found["period_40"]
    with pytest.raises(RingError, match="period_40 is missing"):
        ring.ring_periods(found, COUNT)


def test_garbled_ring_log_fails():
    with pytest.raises(SimError, match="cannot read 'period_7 = 4.53a27E-09'"):
        sim.read_figures(CASES / "ring_garbled_log.txt", ring.ring_keys(COUNT))


def test_failed_bias_average_fails():
    found = values([4.5e-9] * COUNT)
    found["vbp_33"] = -1.0
    with pytest.raises(RingError, match="VBP over period 33"):
        ring.ring_figures(found, 72.0)


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("late, settled", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_drift_just_inside_and_past_either_way(late, settled):
    periods = [4.0] * ring.SKIP + [4.0] * 5 + [4.0 * late] * 5
    assert ring.drift(periods) == pytest.approx(late - 1, rel=1e-9)
    assert (abs(ring.drift(periods)) <= ring.DRIFT_LIMIT) is settled


def test_group_means():
    assert ring.group_means([1.0, 3.0, 5.0, 7.0], size=2) == [2.0, 6.0]
    with pytest.raises(RingError, match="groups of 2"):
        ring.group_means([1.0, 3.0, 5.0], size=2)
    with pytest.raises(RingError):
        ring.group_means([], size=2)


def test_ring_figures_of_a_settling_ring():
    figures = ring.ring_figures(values(settling(73.0)), 71.0)
    assert figures["ring_ps"] == pytest.approx(73.0, rel=1e-4)
    assert figures["deviation"] == pytest.approx(73.0 / 71.0 - 1, abs=1e-4)
    assert figures["met"] and figures["settled"]


def test_ring_still_drifting_is_not_settled():
    figures = ring.ring_figures(values(settling(73.0, early=0.05, cycles=40.0)), 71.0)
    assert figures["met"] and not figures["settled"]


# ---------------------------------------------------------------- comparison

@pytest.mark.parametrize("ring_ps, line_ps, met", [
    (105.01, 100.0, False),
    (104.99, 100.0, True),
    (94.99,  100.0, False),
    (95.01,  100.0, True),
    (100.0,  100.0, True),
])
def test_comparison_just_inside_and_past_each_way(ring_ps, line_ps, met):
    figures = ring.compare(ring_ps, line_ps)
    assert figures["deviation"] == pytest.approx(ring_ps / line_ps - 1, rel=1e-12)
    assert figures["met"] is met


def test_comparison_is_relative_to_the_line():
    # 5.3 % above the line is past the limit, the same pair the other way round is 5.03 % below
    assert ring.compare(105.3, 100.0)["met"] is False
    assert ring.compare(100.0, 105.3)["met"] is False
    assert ring.compare(100.0, 105.2)["deviation"] == pytest.approx(100.0 / 105.2 - 1)
    assert ring.compare(100.0, 105.2)["met"] is True


@pytest.mark.parametrize("ring_ps, line_ps", [
    (None, 71.8), (73.0, None), ("73.0", 71.8), (73.0, "71.8"), (float("nan"), 71.8), (73.0, float("inf")),
    (0.0, 71.8), (73.0, -71.8), (True, 71.8),
])
def test_missing_or_garbled_stage_delay_fails(ring_ps, line_ps):
    with pytest.raises(RingError, match="not a positive figure"):
        ring.compare(ring_ps, line_ps)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_either_sign_in_both_orders(order):
    comparisons = {"tt_27": {"deviation": 0.021}, "ss_125": {"deviation": -0.034}, "ff_-40": {"deviation": 0.028}}
    ordered = dict(list(comparisons.items())[::order])
    assert ring.worst(ordered) == "ss_125"
    comparisons["ff_-40"]["deviation"] = 0.035
    ordered = dict(list(comparisons.items())[::order])
    assert ring.worst(ordered) == "ff_-40"


def test_worst_of_nothing_fails():
    with pytest.raises(RingError):
        ring.worst({})


# ---------------------------------------------------------------- whole study

LINE_PS = {"tt_27": 71.8, "ss_125": 79.9, "ff_-40": 66.9}
RING_PS = {"tt_27": 73.3, "ss_125": 80.8, "ff_-40": 66.9 * 1.06}


def made_up_run(jobs, environment=None, workers=sim.WORKERS):
    assert workers <= 3
    for job in jobs:
        corner = job.corner.name
        if job.deck.name == "stage.sp":
            stage = LINE_PS[corner]
            job.values = {"vbn_v": 0.42, "vbp_v": 0.60}
            for edge, start in (("lead", 100.0), ("trail", 5000.0)):
                for index in range(21):
                    time = start + (index + 1) * stage
                    job.values[f"{edge}_l{index}"] = time * 1e-12
                    job.values[f"{edge}_t{index}"] = (time + 10.0) * 1e-12
        else:
            assert job.deck == ring.DECK and job.params["cdecap"] in (0.0, ring.DECAP_F)
            assert job.params["stop"] > COUNT * 2 * ring.STAGES * LINE_PS[corner] * 1e-12
            job.values = values(settling(RING_PS[corner]))
        job.seconds = 1.0
    return jobs


def test_whole_study_reports_the_miss(tmp_path, monkeypatch):
    stage = {"pfet_um": 0.775, "nfet_um": 0.3, "switch_fingers": 2, "starving_n": {"w": 6e-6}}
    monkeypatch.setattr(ring, "RING", tmp_path / "ring")
    monkeypatch.setattr(ring, "REPORT", tmp_path / "ring_oscillator.md")
    monkeypatch.setattr(ring.sim, "run", made_up_run)
    monkeypatch.setattr(ring.study, "read_stage", lambda: stage)
    monkeypatch.setattr(ring.study, "stage_cells", lambda stage, form: "* cells\n")
    monkeypatch.setattr(ring.study, "provenance",
                        lambda environment: {"run": "stage-study-test", "ngspice": "45", "source": "commit 0000000"})
    assert ring.main([]) == 1
    text = (tmp_path / "ring_oscillator.md").read_text()
    assert "run ring-study-test" in text
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1 Design and method", "## 2 Stage delay", "## 3 Settling", "## 4 Bias decoupling"]
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.split("## 2 Stage delay")[1].split("## 3")[0].splitlines() if line.startswith("| ")}
    assert rows["tt 27 C"][0] == "71.80" and rows["tt 27 C"][-1] == "met"
    assert rows["ff -40 C"][3] == "+6.00" and rows["ff -40 C"][-1] == "not met"
    assert "furthest from the line at ff -40 C, +6.00 %" in text


@pytest.mark.parametrize("decap_vbp, slower", [(0.5996, True), (0.5999, False)])
def test_decoupling_text_follows_the_bias_recovery(decap_vbp, slower):
    plain = ring.ring_figures(values(settling(73.0), vbp=0.60), 71.0)
    plain["vbp"] = [0.5998] * COUNT
    decap = ring.ring_figures(values(settling(73.0), vbp=0.60), 71.0)
    decap["vbp"] = [decap_vbp] * COUNT
    text = ring.decoupling_text(plain, decap)
    assert "VBP lies -0.200 mV from its operating point without the capacitors" in text
    assert ("recovers more slowly with them." in text) is slower
    assert ("recovers no more slowly with them." in text) is not slower


# ---------------------------------------------------------------- recorded run

RECORDED = ROOT / "runs" / "ring_oscillator.md"


def recorded_rows():
    if not RECORDED.is_file():
        pytest.fail(f"{RECORDED} is missing")
    body = RECORDED.read_text().split("## 2 Stage delay")[1].split("## 3")[0]
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in body.splitlines() if line.startswith("| ") and not line.startswith(("| Corner", "| ---"))}
    names = {ring.study.corner_name(corner) for corner in ring.CORNERS}
    if set(rows) != names:
        pytest.fail(f"stage delay table of {RECORDED} has rows {sorted(rows)}")
    return rows


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_recorded_ring_within_the_limit(corner):
    cells = recorded_rows()[ring.study.corner_name(corner)]
    figures = ring.compare(float(cells[2]), float(cells[0]))
    assert figures["met"] and cells[-1] == "met"
    assert abs(float(cells[4])) <= ring.DRIFT_LIMIT * 100


# The issue quotes an earlier check (Notes on the kit and the sign-off
# command, note 14) in which period / 62 agreed with the line within 2.3 %
# at these three corners. Run ring-study-20261223-0736 does not repeat that
# at ff, -40 C.
@pytest.mark.parametrize("corner", [
    "tt_27", "ss_125",
    pytest.param("ff_-40", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the ring stage lies 2.85 % above the line at ff, -40 C, past 2.3 %")),
])
def test_recorded_ring_within_the_earlier_agreement(corner):
    cells = recorded_rows()[ring.study.corner_name(corner)]
    assert abs(float(cells[3])) <= 2.3
