# ============================================================================
# test_stage_study.py : stage study parsing, analysis and report
# ============================================================================
import json
import os
import re
import statistics

import pytest

from jiatap import sim
from jiatap.sim import SimError

from .conftest import CASES, ROOT, load_bench




study = load_bench("stage_study")
StudyError = study.StudyError


def fake_ngspice(folder, output, status=0):
    """An ngspice stand-in on PATH that keeps its deck, prints given lines and exits."""
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    lines = "".join(f"echo '{line}'\n" for line in output)
    script.write_text(f"#!/bin/sh\n[ -f run.sp ] && cp run.sp seen.sp\n{lines}exit {status}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")


def crossings(stages, fall, rise, tap_rise, tap_fall, edges=("lead", "trail"), changes=None):
    """Crossing times in s of a line whose odd stages fall on the leading edge.
    Delays are in ps, and changes maps (edge, stage) to another delay."""
    values = {}
    changes = changes or {}
    for edge, start in (("lead", 100.0), ("trail", 5000.0)):
        if edge not in edges:
            continue
        time = start
        for index in range(stages + 1):
            falling = (index % 2 == 1) == (edge == "lead")
            time += changes.get((edge, index), fall if falling else rise)
            values[f"{edge}_l{index}"] = time * 1e-12
            values[f"{edge}_t{index}"] = (time + (tap_rise if falling else tap_fall)) * 1e-12
    values.update({"vbn_v": 0.45, "vbp_v": 0.55})
    return values


# ---------------------------------------------------------------- spice numbers

@pytest.mark.parametrize("text, value", [
    ("4.0u",      4.0e-6),
    ("0.895u",    0.895e-6),
    ("3.6n",      3.6e-9),
    ("2f",        2e-15),
    ("15p",       15e-12),
    ("-0.5m",     -0.5e-3),
    ("1.5meg",    1.5e6),
    ("1.5MEG",    1.5e6),
    ("2k",        2e3),
    ("3g",        3e9),
    ("1t",        1e12),
    ("2mil",      50.8e-6),
    (".5p",       0.5e-12),
    ("1e-6",      1e-6),
    ("1.0e+1",    10.0),
    ("2.5e3k",    2.5e6),
    ("5ns",       5e-9),
    ("3.0um",     3e-6),
    ("12",        12.0),
    (" 1.2V ",    1.2),
])
def test_spice_number_with_suffix(text, value):
    assert sim.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "   ", "abc", "u", "e5", "1 u", "nan", "inf", "{wnb}",
                                  "1.2.3u", ".", "-.", "4.0u,"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(SimError):
        sim.spice_number(text)


# ---------------------------------------------------------------- result lines

def test_result_lines_are_read(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * stage\n"
                   "lead_l5 = 7.412000e-10\n"
                   "lead                =  1.234e-10\n"
                   "vbn_v = -1.5e-02  \n"
                   "other_ps = 1.0\n")
    assert sim.read_figures(log, ("lead_l5", "vbn_v")) == {"lead_l5": 7.412e-10, "vbn_v": -0.015}


@pytest.mark.parametrize("text, message", [
    ("nfet_ua = 30.1\n",                                "not printed"),
    ("nfet_ua = 30.1\nvbn_v = \n",                      "cannot read"),
    ("nfet_ua = 30.1\nvbn_v =\n",                       "cannot read"),
    ("nfet_ua = 30.1\nvbn_v = $&vbn_v\n",               "cannot read"),
    ("nfet_ua = 30.1\nvbn_v = 0.5 V\n",                 "cannot read"),
    ("nfet_ua = 30.1\nvbn_v = 500m\n",                  "cannot read"),
    ("nfet_ua = nan\nvbn_v = 0.5\n",                    "not finite"),
    ("nfet_ua = -inf\nvbn_v = 0.5\n",                   "not finite"),
    ("nfet_ua = 30.1\nvbn_v = 0.5\nnfet_ua = 30.1\n",   "twice"),
    ("",                                                "not printed"),
])
def test_bad_result_lines_fail(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(SimError, match=message):
        sim.read_figures(log, ("nfet_ua", "vbn_v"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        sim.read_figures(tmp_path / "ngspice.log", ("vbn_v",))


def test_garbled_line_log_fails():
    with pytest.raises(SimError, match="cannot read 'lead_l2"):
        sim.read_figures(CASES / "stage_study_garbled_log.txt", study.LINE_KEYS)


def test_cut_line_log_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    text = (CASES / "stage_study_garbled_log.txt").read_text().replace("2.80513e-1O", "2.80513e-10")
    log.write_text(text)
    with pytest.raises(SimError, match="not printed"):
        sim.read_figures(log, study.LINE_KEYS)


# ---------------------------------------------------------------- line figures

def test_line_figures_sort_both_edges_by_direction():
    # odd interval 80 + 20 - 15 = 85 ps, even 70 + 15 - 20 = 65 ps
    values = crossings(study.LINE_STAGES, 80.0, 70.0, 20.0, 15.0)
    figures = study.line_figures(values)
    assert figures["fall_ps"] == pytest.approx(80.0, rel=1e-9)
    assert figures["rise_ps"] == pytest.approx(70.0, rel=1e-9)
    assert figures["stage_ps"] == pytest.approx(75.0, rel=1e-9)
    assert figures["odd_tap_ps"] == pytest.approx(85.0, rel=1e-9)
    assert figures["even_tap_ps"] == pytest.approx(65.0, rel=1e-9)
    assert figures["output_imbalance"] == pytest.approx(10.0 / 75.0, rel=1e-9)
    assert figures["tap_imbalance"] == pytest.approx(20.0 / 75.0, rel=1e-9)


def test_trailing_edge_counts_even_stages_as_falling():
    # stage 8 falls on the trailing edge, stage 7 on the leading one
    values = crossings(study.LINE_STAGES, 80.0, 70.0, 20.0, 20.0,
                       changes={("trail", 8): 90.0, ("lead", 7): 100.0})
    figures = study.line_figures(values)
    falls = [80.0] * 8 + [90.0, 100.0]
    assert figures["fall_ps"] == pytest.approx(statistics.mean(falls), rel=1e-9)
    assert figures["rise_ps"] == pytest.approx(70.0, rel=1e-9)


def test_stages_outside_the_window_are_not_timed():
    values = crossings(study.LINE_STAGES, 80.0, 70.0, 20.0, 20.0,
                       changes={("lead", 5): 300.0, ("lead", 16): 300.0})
    figures = study.line_figures(values)
    assert figures["fall_ps"] == pytest.approx(80.0, rel=1e-9)
    assert figures["rise_ps"] == pytest.approx(70.0, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (("lead_t9", -1.0),   "never crosses"),
    (("trail_l3", -1.0),  "never crosses"),
    (("trail_t4", 1e-12), "before the leading one"),
    (("lead_l10", 1e-10), "crosses before stage"),
])
def test_bad_crossings_fail(change, message):
    values = crossings(study.LINE_STAGES, 80.0, 70.0, 20.0, 20.0)
    key, value = change
    values[key] = value
    with pytest.raises(StudyError, match=message):
        study.line_figures(values)


def test_line_figures_without_a_crossing_fail():
    values = crossings(study.LINE_STAGES, 80.0, 70.0, 20.0, 20.0)
    del values["lead_l12"]
    with pytest.raises(StudyError, match="missing"):
        study.line_figures(values)


def test_timed_window_outside_the_line_fails():
    values = crossings(4, 80.0, 70.0, 20.0, 20.0)
    with pytest.raises(StudyError, match="outside"):
        study.line_figures(values, stages=4, timed=range(2, 6))


# ---------------------------------------------------------------- bias for 72 ps

def delay_of(current, floor=40.0, charge=250.0):
    """A stage delay that is linear in 1/I, so interpolation is exact."""
    return floor + charge / current


def test_bias_is_interpolated_in_inverse_current():
    points = [(current, delay_of(current)) for current in study.SWEEP_UA]
    # 72 ps = 40 + 250 / I at I = 7.8125 uA, between the 7.7 and 10.8 uA points
    assert study.target_current(points, 72.0) == pytest.approx(7.8125, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_does_not_depend_on_the_order_of_the_sweep(order):
    points = [(current, delay_of(current)) for current in study.SWEEP_UA][::order]
    assert study.target_current(points, 64.0) == pytest.approx(250.0 / 24.0, rel=1e-9)


@pytest.mark.parametrize("low, high, expected", [
    ((5.0, 80.0), (10.0, 70.0), 1 / (1 / 5 + 0.8 * (1 / 10 - 1 / 5))),
    ((5.0, 73.0), (10.0, 68.0), 1 / (1 / 5 + 0.2 * (1 / 10 - 1 / 5))),
])
def test_bias_from_both_sides_of_the_interval(low, high, expected):
    assert study.target_current([low, high], 72.0) == pytest.approx(expected, rel=1e-9)
    assert study.target_current([high, low], 72.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, last, expected", [
    (72.0,  60.0,  4.0),
    (72.01, 60.0,  "inside"),
    (71.99, 60.0,  None),
    (90.0,  72.0,  40.0),
    (90.0,  71.99, "inside"),
    (90.0,  72.01, None),
])
def test_bias_at_and_just_past_each_end_of_the_sweep(first, last, expected):
    points = [(4.0, first), (10.0, (first + last) / 2), (40.0, last)]
    found = study.target_current(points, 72.0)
    if expected is None:
        assert found is None
    elif expected == "inside":
        assert 4.0 < found < 40.0
    else:
        assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("points", [
    [(8.0, 72.5)],
    [(0.0, 80.0), (8.0, 70.0)],
    [(-4.0, 80.0), (8.0, 70.0)],
    [(4.0, float("nan")), (8.0, 70.0)],
])
def test_bad_sweep_fails(points):
    with pytest.raises(StudyError):
        study.target_current(points, 72.0)


def test_search_extrapolates_beyond_its_points():
    points = [(10.0, delay_of(10.0)), (20.0, delay_of(20.0))]
    assert study.next_guess(points, 72.0) == pytest.approx(7.8125, rel=1e-9)
    points = [(4.0, delay_of(4.0)), (5.0, delay_of(5.0))]
    assert study.next_guess(points, 72.0) == pytest.approx(7.8125, rel=1e-9)


# ---------------------------------------------------------------- spread

@pytest.mark.parametrize("values", [[6.0, 9.0, 7.5], [9.0, 7.5, 6.0], [7.5, 6.0, 9.0]])
def test_spread_is_largest_over_smallest_in_any_order(values):
    assert study.spread(values) == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("values, met", [([6.0, 8.99], True), ([6.0, 9.0], False), ([6.0, 9.01], False)])
def test_spread_goal_just_inside_and_past(values, met):
    assert (study.spread(values) < study.SPREAD_GOAL) is met


@pytest.mark.parametrize("values", [[], [6.0, None], [6.0, 0.0], [6.0, -1.0], [6.0, float("inf")]])
def test_spread_without_every_figure_fails(values):
    with pytest.raises(StudyError):
        study.spread(values)


# ---------------------------------------------------------------- balance

def point(ratio, wp, output, tap, allowed=True):
    return {"ratio": ratio, "wp": wp, "output": output, "tap": tap, "allowed": allowed}


@pytest.mark.parametrize("order", [1, -1])
def test_balance_takes_the_smallest_output_imbalance_with_the_taps_inside(order):
    points = [point(1.0, 0.75, 0.08, 0.030), point(2.0, 0.80, -0.06, -0.040),
              point(0.7, 0.70, 0.01, 0.120)][::order]
    chosen = study.pick_balance(points)
    assert (chosen["ratio"], chosen["wp"]) == (2.0, 0.80)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_with_equal_outputs_takes_the_better_taps(order):
    points = [point(1.0, 0.75, 0.05, 0.04), point(1.0, 0.80, -0.05, 0.01)][::order]
    assert study.pick_balance(points)["wp"] == 0.80


@pytest.mark.parametrize("order", [1, -1])
def test_balance_takes_the_smaller_ratio_on_a_tie(order):
    # +9.18 % at ratio 2 and +9.24 % at ratio 1 lie within the search's resolution
    points = [point(2.0, 0.85, 0.0918, 0.046), point(1.0, 0.80, 0.0924, 0.020)][::order]
    assert study.pick_balance(points)["ratio"] == 1.0


@pytest.mark.parametrize("gap, ratio", [(0.0049, 1.0), (0.0051, 2.0)])
def test_balance_tie_just_inside_and_past(gap, ratio):
    for order in (1, -1):
        points = [point(2.0, 0.85, 0.09, 0.04), point(1.0, 0.80, 0.09 + gap, 0.02)][::order]
        assert study.pick_balance(points)["ratio"] == ratio


@pytest.mark.parametrize("tap, inside", [(0.0499, True), (0.0501, False)])
def test_balance_goal_just_inside_and_past(tap, inside):
    points = [point(1.0, 0.75, 0.02, tap), point(1.5, 0.85, 0.10, 0.0)]
    assert (study.pick_balance(points)["ratio"] == 1.0) is inside


@pytest.mark.parametrize("order", [1, -1])
def test_balance_without_any_point_inside_takes_the_best_taps(order):
    points = [point(1.0, 0.75, 0.01, 0.09), point(3.0, 0.90, 0.12, -0.07)][::order]
    assert study.pick_balance(points)["ratio"] == 3.0


def test_balance_skips_points_past_the_branch_limit():
    points = [point(3.0, 0.90, 0.00, 0.00, allowed=False), point(1.0, 0.75, 0.08, 0.03)]
    assert study.pick_balance(points)["ratio"] == 1.0
    with pytest.raises(StudyError, match="limit"):
        study.pick_balance([point(3.0, 0.90, 0.0, 0.0, allowed=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_balance_below_the_ratio_limit_is_not_taken(order):
    # the ratio 0.5 point is better on both imbalances
    points = [point(0.5, 0.70, 0.02, 0.01), point(1.0, 0.80, 0.09, 0.02)][::order]
    chosen = study.pick_balance(points)
    assert (chosen["ratio"], chosen["wp"]) == (1.0, 0.80)
    assert study.pick_balance(points, min_ratio=0.0)["ratio"] == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_balance_without_taps_inside_keeps_the_ratio_limit(order):
    points = [point(0.7, 0.65, 0.01, 0.06), point(1.5, 0.90, 0.12, -0.09)][::order]
    assert study.pick_balance(points)["ratio"] == 1.5


@pytest.mark.parametrize("ratio, taken", [(0.999, False), (1.0, True)])
def test_ratio_limit_just_past_and_at(ratio, taken):
    assert study.MIN_RATIO == 1.0
    points = [point(ratio, 0.80, 0.01, 0.01), point(2.0, 0.80, 0.09, 0.02)]
    assert (study.pick_balance(points)["ratio"] == ratio) is taken


def test_balance_with_every_point_below_the_ratio_limit_fails():
    with pytest.raises(StudyError, match="ratio 1 or more"):
        study.pick_balance([point(0.5, 0.70, 0.02, 0.01), point(0.7, 0.75, 0.03, 0.02)])


def test_branch_limit_just_inside_and_past():
    designs = {key: study.Design(ratio, 0.75, 0.3, 2) for key, ratio in (("in", 1.0), ("out", 3.0))}
    found = {"in": {"ibias_ua": 20.0, "figures": {"output_imbalance": 0.0, "tap_imbalance": 0.0,
                                                   "stage_ps": 72.0}, "settled": True},
             "out": {"ibias_ua": 10.0025, "figures": {"output_imbalance": 0.0, "tap_imbalance": 0.0,
                                                      "stage_ps": 72.0}, "settled": True}}
    allowed = {entry["key"]: entry["allowed"] for entry in study.balance_points(designs, found)}
    assert allowed == {"in": True, "out": False}


@pytest.mark.parametrize("order", [1, -1])
def test_outputs_where_the_taps_balance(order):
    # taps cross zero two thirds of the way from 0.70 to 0.80 um
    points = [point(1.0, 0.70, 0.08, 0.04), point(1.0, 0.80, 0.12, -0.02), point(1.0, 0.90, 0.15, -0.07),
              point(2.0, 0.70, 0.02, 0.09), point(2.0, 0.80, 0.04, 0.06)][::order]
    (ratio, wp, output), = study.balanced_outputs(points)
    assert ratio == 1.0
    assert wp == pytest.approx(0.70 + 0.10 * 2 / 3, rel=1e-9)
    assert output == pytest.approx(0.08 + 0.04 * 2 / 3, rel=1e-9)
    assert study.zero_crossing([entry for entry in points if entry["ratio"] == 1.0], "tap") == pytest.approx(wp)


# ---------------------------------------------------------------- corner figures

def corner_figures(worst_corner, output, tap):
    figures = {corner: {"output_imbalance": 0.05, "tap_imbalance": -0.01} for corner in study.CORNERS}
    figures[worst_corner] = {"output_imbalance": output, "tap_imbalance": tap}
    return figures


@pytest.mark.parametrize("corner, output, tap", [("ff_125", 0.21, 0.02), ("ss_-40", -0.09, -0.14)])
def test_residue_names_the_worst_corner_of_either_sign(corner, output, tap):
    results = {"own": corner_figures(corner, output, tap), "fixed": corner_figures("tt_-40", 0.08, 0.07)}
    text = study.residue_text(results)
    name = study.corner_name(corner)
    assert text.startswith(f"At each corner's own bias the largest output imbalance is {output * 100:+.1f} % "
                           f"({name}) and the largest tap imbalance {tap * 100:+.1f} % ({name}).")
    assert "they are +8.0 % (tt -40 C) and +7.0 % (tt -40 C)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_spread_text_names_both_ends(order):
    currents = [9.0, 14.0, 7.0, 13.0, 12.0, 11.0, 7.5, 6.5, 10.0][::order]
    results = {"targets": dict(zip(study.CORNERS, currents))}
    high = study.corner_name(study.CORNERS[currents.index(14.0)])
    low = study.corner_name(study.CORNERS[currents.index(6.5)])
    assert (f"is {14.0 / 6.5:.2f} (14.00 uA at {high} over 6.50 uA at {low}), which misses"
            in study.spread_text(results))


@pytest.mark.parametrize("current, over", [(13.33, False), (13.34, True)])
def test_branch_limit_at_the_corners_just_inside_and_past(current, over):
    # ratio 2 puts 3 x 13.33 = 39.99 uA and 3 x 13.34 = 40.02 uA in the branches
    targets = dict(zip(study.CORNERS, [9.0, 8.0, 7.0, current, 12.0, 11.0, 7.5, 6.5, None]))
    text = study.branch_text(targets, 2.0)
    assert (text == "At ss -40 C the two bias branches draw more than the 40 uA limit that the grid applies "
                    "at tt, 27 C.") is over
    assert (text == "") is not over


@pytest.mark.parametrize("order", [1, -1])
def test_branch_limit_names_every_corner_past_it(order):
    currents = [9.0, 8.0, 7.0, 14.0, 13.5, 11.0, 7.5, 6.5, 6.0][::order]
    corners = [study.corner_name(corner) for corner, current in zip(study.CORNERS, currents) if current > 13.34]
    assert study.branch_text(dict(zip(study.CORNERS, currents)), 2.0).startswith(f"At {' and '.join(corners)} the")


def test_spread_text_without_a_corner_gives_no_spread():
    results = {"targets": dict(zip(study.CORNERS, [9.0] * 8 + [None]))}
    assert "ff 125 C, so no spread" in study.spread_text(results)


def form(floor, nfet, pfet):
    return {"floor_ps": floor, "ibias_ua": 8.0, "nfet": nfet, "pfet": pfet, "nfet_ua": 38.0, "pfet_ua": 17.0}


@pytest.mark.parametrize("strip, stacked, favoured", [
    (form(41.0, 0.018, 0.007), form(33.0, 0.053, 0.020), "The numbers favour the strip form, because only it"),
    (form(41.0, 0.053, 0.020), form(33.0, 0.018, 0.007), "The numbers favour the stack form, because only it"),
    (form(33.0, 0.018, 0.007), form(41.0, 0.030, 0.020), "The numbers favour the strip form, which matches"),
    (form(41.0, 0.018, 0.007), form(33.0, 0.030, 0.020), "do not favour one form on both"),
])
def test_form_choice_in_either_order(strip, stacked, favoured):
    assert favoured in study.form_text({"forms": {"strip": strip, "stack": stacked}})


# ---------------------------------------------------------------- fault DNL

def test_dnl_of_a_short_interval_by_hand():
    intervals = [85.0 if index % 2 else 65.0 for index in range(1, 33)]
    intervals[16] = 55.0
    lsb, values = study.dnl(intervals)
    assert lsb == pytest.approx((16 * 85.0 + 16 * 65.0 - 30.0) / 32, rel=1e-12)
    assert study.largest_dnl(intervals) == (17, pytest.approx(55.0 / lsb - 1, rel=1e-9))


@pytest.mark.parametrize("short, seen", [(0.79480, True), (0.79495, False)])
def test_fault_goal_just_past_and_inside(short, seen):
    # one interval of b among 31 of 1 has a DNL of -0.2 at b = 24.8 / 31.2
    intervals = [1.0] * 31 + [short]
    _, value = study.largest_dnl(intervals)
    assert abs(value - (-0.2)) < 2e-4
    assert (abs(value) >= study.FAULT_GOAL_LSB) is seen


@pytest.mark.parametrize("order", [1, -1])
def test_largest_dnl_takes_the_larger_magnitude_in_either_order(order):
    intervals = ([1.0] * 14 + [1.3] + [1.0] * 2 + [0.6] + [1.0] * 14)[::order]
    tap, value = study.largest_dnl(intervals)
    assert value < 0 and intervals[tap - 1] == 0.6


def test_fault_figures_take_the_window_from_the_faulty_line():
    nominal = crossings(study.ROW_STAGES, 80.0, 70.0, 20.0, 15.0, edges=("lead",))
    faulty = crossings(study.ROW_STAGES, 80.0, 70.0, 20.0, 15.0, edges=("lead",),
                       changes={("lead", 17): 50.0, ("lead", 2): 10.0})
    figures = study.fault_figures(nominal, faulty)
    assert (figures["odd_ps"], figures["even_ps"]) == (pytest.approx(85.0), pytest.approx(65.0))
    assert figures["lsb_without_ps"] == pytest.approx(75.0, rel=1e-9)
    assert abs(figures["dnl_without"]) == pytest.approx(10.0 / 75.0, rel=1e-9)

    # stage 2 of the faulty line lies outside the window and is not taken
    lsb = (16 * 85.0 + 16 * 65.0 - 30.0) / 32
    assert figures["lsb_with_ps"] == pytest.approx(lsb, rel=1e-9)
    assert figures["tap_with"] == 17
    assert figures["dnl_with"] == pytest.approx(55.0 / lsb - 1, rel=1e-9)


@pytest.mark.parametrize("intervals", [[], [75.0, 0.0, 75.0], [75.0, -1.0]])
def test_bad_intervals_fail(intervals):
    with pytest.raises(StudyError):
        study.dnl(intervals)


def test_window_outside_the_row_fails():
    with pytest.raises(StudyError, match="outside"):
        study.row_intervals(85.0, 65.0, {33: 70.0})


def test_fault_without_a_tap_crossing_fails():
    nominal = crossings(study.ROW_STAGES, 80.0, 70.0, 20.0, 15.0, edges=("lead",))
    faulty = dict(nominal, lead_t18=-1.0)
    with pytest.raises(StudyError, match="never crosses"):
        study.fault_figures(nominal, faulty)


# ---------------------------------------------------------------- edge settling

def settling_line(changes=None):
    """A 32-stage line of 80 ps falling and 64 ps rising outputs, so every
    two-edge interval is 72 ps unless changed."""
    return crossings(study.ROW_STAGES, 80.0, 64.0, 20.0, 15.0, changes=changes)


def test_settling_deviations_by_hand():
    # interval 1 is 9 ps long on both edges, interval 2 is 4.5 ps long on the leading edge only
    figures = study.settle_figures(settling_line({("lead", 1): 89.0, ("trail", 1): 73.0, ("lead", 2): 68.5}))
    mean = (30 * 72.0 + 81.0 + 74.25) / 32
    assert figures["mean_ps"] == pytest.approx(mean, rel=1e-9)
    assert figures["deviations"][0] == pytest.approx(81.0 / mean - 1, rel=1e-9)
    assert figures["deviations"][1] == pytest.approx(74.25 / mean - 1, rel=1e-9)
    assert figures["deviations"][5] == pytest.approx(72.0 / mean - 1, rel=1e-9)
    assert (figures["interval"], figures["largest"]) == (1, pytest.approx(81.0 / mean - 1, rel=1e-9))


def settling_taps(intervals):
    """Tap crossings in s whose intervals are the same on both edges."""
    values = {}
    for edge, start in (("lead", 100.0), ("trail", 5000.0)):
        time = start
        values[f"{edge}_t0"] = time * 1e-12
        for index, interval in enumerate(intervals, 1):
            time += interval
            values[f"{edge}_t{index}"] = time * 1e-12
    return values


@pytest.mark.parametrize("long, short, larger", [(4, 20, "short"), (20, 4, "short"), (4, 20, "long"),
                                                 (20, 4, "long")])
def test_settling_takes_the_largest_deviation_of_either_sign_and_place(long, short, larger):
    # one interval 10 ps off and the other 6 ps off, in either order along the line
    intervals = [72.0] * 32
    intervals[long - 1] += 10.0 if larger == "long" else 6.0
    intervals[short - 1] -= 10.0 if larger == "short" else 6.0
    figures = study.settle_figures(settling_taps(intervals))
    mean = sum(intervals) / 32
    expected = long if larger == "long" else short
    assert figures["interval"] == expected
    assert figures["largest"] == pytest.approx(intervals[expected - 1] / mean - 1, rel=1e-9)
    assert figures["deviations"][long - 1] > 0 > figures["deviations"][short - 1]


@pytest.mark.parametrize("change, message", [
    (("lead_t7", None),     "missing"),
    (("trail_t32", None),   "missing"),
    (("lead_t0", -1.0),     "never crosses"),
    (("trail_t12", -1.0),   "never crosses"),
    (("trail_t5", 1e-12),   "before the leading one"),
    (("lead_t9", 1e-10),    "before tap 8"),
])
def test_settling_without_a_good_crossing_fails(change, message):
    values = settling_line()
    key, value = change
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(StudyError, match=message):
        study.settle_figures(values)


# ---------------------------------------------------------------- hand calculation

def hand_case():
    case = json.loads((CASES / "stage_study_hand.json").read_text())
    floors = {edge: value * 1e-12 for edge, value in case["floor_ps"].items()}
    capacitances = {edge: value * 1e-15 for edge, value in case["output_ff"].items()}
    currents = {device: value * 1e-6 for device, value in case["current_ua"].items()}
    return case, floors, capacitances, currents


def test_hand_case_currents_differ_by_more_than_two():
    case, _, _, _ = hand_case()
    assert case["current_ua"]["pfet"] / case["current_ua"]["nfet"] > 2


def test_hand_delay_of_each_edge_on_its_own_current():
    # 6 fF * 0.6 V / 30 uA = 120 ps and 7.5 fF * 0.6 V / 75 uA = 60 ps
    case, floors, capacitances, currents = hand_case()
    delays = study.hand_delays(floors, capacitances, currents, case["swing_v"])
    for edge, expected in case["hand_ps"].items():
        assert delays[edge] * 1e12 == pytest.approx(expected, rel=0.01)


def test_hand_delay_with_swapped_currents_is_caught():
    case, floors, capacitances, currents = hand_case()
    swapped = {"nfet": currents["pfet"], "pfet": currents["nfet"]}
    delays = study.hand_delays(floors, capacitances, swapped, case["swing_v"])
    for edge, expected in case["hand_ps"].items():
        assert delays[edge] * 1e12 != pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("current", [0.0, -30e-6, float("nan")])
def test_hand_delay_without_a_current_fails(current):
    case, floors, capacitances, currents = hand_case()
    with pytest.raises(StudyError, match="not positive"):
        study.hand_delays(floors, capacitances, dict(currents, nfet=current), case["swing_v"])


@pytest.mark.parametrize("output, drain, expected", [(6e-15, 4e-15, 2e-15), (4e-15, 6e-15, 0.0)])
def test_shared_capacitance_in_both_orders(output, drain, expected):
    assert study.shared_capacitance(output, drain) == pytest.approx(expected, abs=1e-24)


@pytest.mark.parametrize("output, drain", [(-1e-15, 2e-15), (6e-15, -1e-15), (float("nan"), 2e-15)])
def test_negative_capacitance_fails(output, drain):
    with pytest.raises(StudyError):
        study.shared_capacitance(output, drain)


# ---------------------------------------------------------------- mismatch

def test_mismatch_is_sample_sigma_over_mean():
    currents = [30.0, 31.0, 29.0, 30.5, 29.5]
    expected = statistics.stdev(currents) / statistics.mean(currents)
    assert study.current_mismatch(currents) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("currents", [[], [30.0], [30.0, 0.0], [30.0, -29.0]])
def test_bad_mismatch_sample_fails(currents):
    with pytest.raises(StudyError):
        study.current_mismatch(currents)


# ---------------------------------------------------------------- report tables

def test_table_width_follows_the_longest_cell_in_either_place():
    text = study.table(["ibias (uA)", "Corner"], [["4.0", "tt 27 C"], ["40.0", "ss -40 C long"]], "rl")
    lines = text.splitlines()
    assert lines[0] == "| ibias (uA) | Corner        |"
    assert lines[1] == "| ---------: | ------------- |"
    assert lines[2] == "|        4.0 | tt 27 C       |"
    assert lines[3] == "|       40.0 | ss -40 C long |"
    assert study.corner_name("ss_-40") == "ss -40 C"


# ---------------------------------------------------------------- stage cells

STAGE = """.subckt stage IN OUT TAP VBP VBN VDD VSS
*.ipin IN
XMPB y VBP VDD VDD sg13_lv_pmos w=12u l=0.895u ng=2 m=1
XMPS OUT IN y VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMP3 TAP OUT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMNB x VBN VSS VSS sg13_lv_nmos w=6u l=0.895u ng=2 m=1
XMNS OUT IN x VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
XMN3 TAP OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


def write_netlist(root, body, stale=False):
    netlist = root / "build" / "xschem" / "buffer_row_4.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(body)
    (root / "xschem").mkdir(exist_ok=True)
    for name in ("stage.sch", "stage.sym"):
        source = root / "xschem" / name
        source.write_text("v {xschem version=3.4.5}\n")
        age = netlist.stat().st_mtime + (100 if stale else -100)
        os.utime(source, (age, age))
    return netlist


@pytest.fixture
def models(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "NETLIST", tmp_path / "build" / "xschem" / "buffer_row_4.spice")
    return tmp_path


def test_stage_is_read_from_the_netlist(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    stage = study.read_stage()
    assert (stage["pfet_um"], stage["nfet_um"], stage["switch_fingers"]) == (0.75, 0.3, 2)
    assert stage["starving_n"]["w"] == pytest.approx(6e-6)
    assert stage["starving_p"]["w"] == pytest.approx(12e-6)


def test_strip_cells_set_the_finger_widths(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    text = study.stage_cells(study.read_stage(), "strip")
    assert "XMPS OUT IN y VDD sg13_lv_pmos w={2 * wp} l=0.13u ng=2 m=1" in text
    assert "XMP3 TAP OUT VDD VDD sg13_lv_pmos w={1 * wp} l=0.13u" in text
    assert "XMNS OUT IN x VSS sg13_lv_nmos w={nswitch * wn} l=0.13u ng={nswitch} m=1" in text
    assert ".subckt starving_n d g s wnb=6u\nXM d g s s sg13_lv_nmos w={wnb} l=0.895u ng=2" in text
    assert "XM d g s s sg13_lv_nmos w=1.5u l=0.895u ng=1" in text
    assert "XM d g s s sg13_lv_pmos w=3u l=0.895u ng=1" in text
    assert "XM d g s s sg13_lv_nmos w={1.5e-06 * ratio} l=0.895u ng=1" in text
    assert "XMNB x VBN VSS starving_n wnb={wfault}" in text
    assert ".subckt stage_probe IN OUT TAP VBP VBN VDD VSS x y" in text
    assert " m=" not in "".join(line for line in text.splitlines() if line.startswith("XMNB"))


def test_stacked_cells_keep_the_gate_area(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    text = study.stage_cells(study.read_stage(), "stack")
    nfet = text.split(".subckt starving_n d g s\n")[1].split(".ends")[0].splitlines()
    pfet = text.split(".subckt starving_p d g s\n")[1].split(".ends")[0].splitlines()
    assert len(nfet) == 4 and len(pfet) == 8
    assert nfet[0] == "XMN1 d  g m1 s sg13_lv_nmos w=10.325u l=0.13u ng=1"
    assert nfet[1] == "XMN2 m1 g s  s sg13_lv_nmos w=10.325u l=0.13u ng=1"
    assert 4 * 10.325 * 0.13 == pytest.approx(6 * 0.895, rel=1e-3)
    assert 8 * 10.325 * 0.13 == pytest.approx(12 * 0.895, rel=1e-3)
    assert "stage_fault" not in text


def test_unknown_form_fails(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    with pytest.raises(StudyError, match="no starving form"):
        study.stage_cells(study.read_stage(), "nokit")


@pytest.mark.parametrize("body, stale, message", [
    (None,                                                        False, "missing"),
    (STAGE,                                                       True,  "older than"),
    (STAGE.replace(".subckt stage ", ".subckt tap "),             False, "no '.subckt stage'"),
    (STAGE.replace("VBP VBN VDD VSS\n", "VBN VDD VSS\n", 1),      False, "ports"),
    (STAGE.replace("XMNB", "XMNC"),                               False, "no nmos XMNB"),
    (STAGE.replace("w=6u", "w=wide"),                             False, "SPICE number"),
    (STAGE.replace(" l=0.895u ng=2 m=1\nXMNS", " ng=2 m=1\nXMNS"), False, "no l="),
    (STAGE.replace("x VBN VSS VSS", "x VBN VSS x"),               False, "bulk"),
    (STAGE.replace("XMN3 TAP OUT VSS VSS", "XMN3 TAP OUT VSS"),   False, "cannot read"),
    (STAGE.replace("w=0.3u l=0.13u", "w=0.4u l=0.13u"),           False, "differ in width"),
    (STAGE.replace("w=0.75u l=0.13u", "w=0.75u l=0.2u"),          False, "not at L = 0.13 um"),
])
def test_bad_netlist_fails(models, body, stale, message):
    if body is not None:
        write_netlist(models, body, stale)
    with pytest.raises(SimError, match=message):
        study.read_stage()


def test_missing_schematic_fails(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    (models / "xschem" / "stage.sym").unlink()
    with pytest.raises(StudyError, match="stage.sym is missing"):
        study.read_stage()


# ---------------------------------------------------------------- runs

@pytest.fixture
def folders(tmp_path, monkeypatch):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set ngbehavior=hsa\n")
    monkeypatch.setattr(study, "STUDY", tmp_path / "study")
    monkeypatch.setattr(sim, "SPICEINIT", spiceinit)
    return tmp_path


def design():
    return study.Design(1.5, 0.8, 0.3, 2)


def test_header_sets_corner_parameters_and_seed(folders):
    run = study.Run("ss_-40", "strip/match", "stage_match", study.MATCH_KEYS, design().params(8e-6),
                    folders / "cells.spice", section="mos_tt_mismatch", seed=1)
    lines = run.header().splitlines()
    assert lines[1:5] == [f".lib {sim.MODELS}/cornerMOSlv.lib mos_tt_mismatch",
                          f".lib {sim.MODELS}/cornerRES.lib res_wcs", f".lib {sim.MODELS}/cornerCAP.lib cap_wcs",
                          ".temp -40"]
    assert ".param ibias   = 8e-06" in lines and ".param wp      = 8e-07" in lines
    assert ".param ratio   = 1.5" in lines and ".param nswitch = 2" in lines
    assert lines[-2:] == [".option seed=1", f".include {folders / 'cells.spice'}"]
    assert run.folder == folders / "study" / "ss_-40" / "strip" / "match"


def test_line_run_copies_its_deck_and_bias(folders):
    environment = fake_ngspice(folders, ["vbn_v = 0.45"])
    runner = study.Study(environment, {"starving_n": {"w": 6e-6}}, {"strip": folders / "cells.spice"})
    run = runner.line("tt_27", "floor", design(), None, bias="stage_floor")
    run.keys = ("vbn_v",)
    run.execute(environment)
    assert (run.folder / "seen.sp").read_text() == study.DECKS["stage"].read_text()
    assert (run.folder / "bias.sp").read_text() == study.DECKS["stage_floor"].read_text()
    assert (run.folder / ".spiceinit").exists()
    assert ".param wfault  = 6e-06" in (run.folder / "header.sp").read_text()


def test_line_run_in_another_root(folders):
    runner = study.Study(dict(os.environ), {"starving_n": {"w": 6e-6}}, {"strip": folders / "cells.spice"},
                         root=folders / "ring")
    run = runner.line("ff_-40", "line", design(), 8.2e-6)
    assert run.folder == folders / "ring" / "ff_-40" / "line"
    assert run.corner == sim.corner("ff_-40") and run.bench == "stage"


def test_line_timing_leaves_room_for_a_slow_line():
    # three lead stages, the replica, 20 stages and two end stages
    width, stop = study.line_timing(4e-6, 0.5, study.LINE_STAGES)
    slowest = 2 * (45e-12 + 2.6e-16 / 2e-6)
    assert width == pytest.approx(27 * slowest, abs=5e-12)
    assert stop > width + 26 * slowest


def test_line_timing_with_one_lead_stage_and_one_edge():
    slowest = 2 * (45e-12 + 2.6e-16 / 8e-6)
    width, stop = study.line_timing(8e-6, 1.0, study.ROW_STAGES, leads=1)
    assert width == pytest.approx(37 * slowest, abs=5e-12)
    width, stop = study.line_timing(8e-6, 1.0, study.ROW_STAGES, both=False)
    assert width == 0.0 and stop > 38 * slowest
    width, _ = study.line_timing(8e-6, 1.0, study.LINE_STAGES, width_stages=8)
    assert width == pytest.approx(8 * slowest, abs=5e-12)


@pytest.mark.parametrize("leads, message", [(2, "takes 1 or 3"), (0, "takes 1 or 3")])
def test_settling_line_with_another_lead_count_fails(folders, leads, message):
    runner = study.Study(dict(os.environ), {"starving_n": {"w": 6e-6}}, {"strip": folders / "cells.spice"})
    with pytest.raises(StudyError, match=message):
        runner.line("tt_27", "settle", design(), 8e-6, deck="stage_settle", leads=leads)
    run = runner.line("tt_27", "settle", design(), 8e-6, deck="stage_settle", leads=1)
    assert run.params["leads"] == 1 and run.keys == study.SETTLE_KEYS
    with pytest.raises(StudyError, match="has 3 lead stages"):
        runner.line("tt_27", "sweep", design(), 8e-6, leads=1)


@pytest.mark.parametrize("output, status, message", [
    (["nfet_ua = 30.1", "pfet_ua = 45.0", "vbn_v = 0.4", "vbp_v = 0.6"], 1, "exited with 1"),
    (["nfet_ua = nan", "pfet_ua = 45.0", "vbn_v = 0.4", "vbp_v = 0.6"],  0, "not finite"),
    (["no result"],                                                      0, "not printed"),
])
def test_failed_run_fails(folders, output, status, message):
    environment = fake_ngspice(folders, output, status)
    run = study.Run("tt_27", "current", "stage_current", study.CURRENT_KEYS, design().params(8e-6),
                    folders / "cells.spice")
    with pytest.raises(SimError, match=message):
        study.simulate([run], environment)


def test_runs_sharing_a_folder_fail(folders):
    runs = [study.Run("tt_27", "current", "stage_current", study.CURRENT_KEYS, {}, folders / "cells.spice")
            for _ in range(2)]
    with pytest.raises(SimError, match="share the folder"):
        study.simulate(runs, dict(os.environ))


def test_ngspice_version_is_read(tmp_path):
    environment = fake_ngspice(tmp_path, ["******", "** ngspice-45 : Circuit level simulation program"])
    facts = study.provenance(environment)
    assert facts["ngspice"] == "45"
    assert re.fullmatch(r"stage-study-[0-9]{8}-[0-9]{4}", facts["run"])
    environment = fake_ngspice(tmp_path, ["ngspice version unknown"])
    with pytest.raises(StudyError, match="version"):
        study.provenance(environment)


# ---------------------------------------------------------------- line decks

def deck_line(name, leads):
    """Stage instances, loaded taps and input source of a line deck, with
    the deck's lead-stage branch taken for the given count."""
    stages, loads, source, branch = [], set(), None, None
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines():
        if line.startswith(".if"):
            assert line.replace(" ", "") == ".if(leads==1)"
            branch = leads == 1
            continue
        if line.startswith(".else"):
            branch = not branch
            continue
        if line.startswith(".endif"):
            branch = None
            continue
        if branch is False:
            continue
        fields = line.split()
        if line.startswith("X"):
            stages.append(fields[:4] + [fields[-1]])
        elif line.startswith("C") and fields[2] == "0":
            loads.add(fields[1])
        elif line.startswith("Vin"):
            source = line
    return stages, loads, source


@pytest.mark.parametrize("name, stages, leads", [
    ("stage", study.LINE_STAGES, 3), ("stage_fault", study.ROW_STAGES, 3),
    ("stage_settle", study.ROW_STAGES, 1), ("stage_settle", study.ROW_STAGES, 3),
])
def test_line_decks_follow_the_row(name, stages, leads):
    instances, loads, source = deck_line(name, leads)
    names = [instance[0] for instance in instances]
    assert names == ([f"XL{number}" for number in range(1, leads + 1)] + [f"X{number}" for number in
                     range(stages + 1)] + ["XE1", "XE2"])
    assert instances[0][1] == "in"
    for previous, instance in zip(instances, instances[1:]):
        assert instance[1] == previous[2]
    assert instances[leads][2:4] == ["l0", "t0"]
    assert loads == {f"t{number}" for number in range(stages + 1)}

    # IN rises, and an even number of stages up to l0 makes stage 1's input rise
    assert source.split("pwl(")[1].startswith("0 0 100p 0 120p {vdd}")
    assert (leads + 1) % 2 == 0
    fault = [instance[0] for instance in instances if instance[-1] == "stage_fault"]
    assert fault == (["X17"] if name == "stage_fault" else [])


# ---------------------------------------------------------------- row cost

@pytest.fixture
def row(folders, monkeypatch):
    folder = folders / "row"
    folder.mkdir()
    monkeypatch.setattr(study, "ROW_RUN", folder)
    (folder / "run.sp").write_text("* row\n.include cells.spice\n.control\ntran 1p 3.6n 0 2p\n.endc\n.end\n")
    (folder / "cells.spice").write_text("* cells\n.subckt buffer_row_32 IN\n"
                                        "XM1 a b c d sg13_lv_nmos w=0.6u\n+ l=0.13u\n"
                                        "R1 a b 1.5\nr2 b c 2.0\nC1 a 0 1f\n.ends\n")
    return folder


def test_row_cost_reads_stop_time_and_counts(row):
    environment = fake_ngspice(row, ["stage_ps = 73.46"])
    cost = study.row_cost(environment)
    assert cost["stop_ns"] == pytest.approx(3.6)
    assert (cost["devices"], cost["resistors"], cost["capacitors"]) == (1, 2, 1)
    assert cost["stage_ps"] == [73.46] * study.COST_REPEATS
    assert cost["per_ns"] == pytest.approx(statistics.median(cost["seconds"]) / 3.6)


def test_row_cost_without_its_deck_fails(row):
    environment = fake_ngspice(row, ["stage_ps = 73.46"])
    (row / "cells.spice").unlink()
    with pytest.raises(StudyError, match="missing"):
        study.row_cost(environment)
    (row / "cells.spice").write_text("R1 a b 1\n")
    (row / "run.sp").write_text("* row\n.control\nop\n.endc\n.end\n")
    with pytest.raises(StudyError, match="no tran line"):
        study.row_cost(environment)


# ---------------------------------------------------------------- whole study

# Made-up stage: each output edge is a floor plus 250 ps uA over its starving
# current, so every delay is linear in 1/ibias and interpolation is exact.
SCALES = {"tt": 1.0, "ss": 1.3, "ff": 0.8}

# The tap falls this many ps after its output, which puts the tap balance at
# ratio 1 or more, where the pick is allowed.
TAP_FALL_PS = 22.0


def made_up_edges(run):
    scale = SCALES[run.corner.process] * (1 + 0.002 * (run.corner.temp - 27))
    params = run.params
    wp = params["wp"] * 1e6
    fall_floor, rise_floor = 40.0 - 5.0 * (params["nswitch"] - 2), 27.0 / wp
    if run.bias == "stage_floor":
        return scale * fall_floor, scale * rise_floor, 20.0 * 0.75 / wp, TAP_FALL_PS, 0.0
    starved = 250.0 / (params["ibias"] * 1e6)
    return (scale * (fall_floor + starved), scale * (rise_floor + starved / params["ratio"]),
            20.0 * 0.75 / wp, TAP_FALL_PS, scale * starved)


def settling_extra(ratio, leads):
    """Stage 1 runs long by this many ps on both edges of the settling line."""
    return 6.0 / ratio / leads


def made_up_simulate(runs, environment):
    for run in runs:
        params = run.params
        if run.bench in ("stage", "stage_fault", "stage_settle"):
            fall, rise, tap_rise, tap_fall, starved = made_up_edges(run)
            changes = {}
            if run.bench == "stage_fault" and params["wfault"] > 6.01e-6:
                changes = {("lead", 17): fall - starved * 2 / 3}
            if run.bench == "stage_settle":
                extra = settling_extra(params["ratio"], params["leads"])
                changes = {("lead", 1): fall + extra, ("trail", 1): rise + extra}
            edges = ("lead",) if run.bench == "stage_fault" else ("lead", "trail")
            stages = study.LINE_STAGES if run.bench == "stage" else study.ROW_STAGES
            run.values = crossings(stages, fall, rise, tap_rise, tap_fall, edges, changes)
        elif run.bench == "stage_current":
            current = params["ibias"] * 1e6
            run.values = {"nfet_ua": 4 * current, "pfet_ua": 4 * current * params["ratio"],
                          "vbn_v": 0.45, "vbp_v": 0.6}
        elif run.bench == "stage_charge":
            # 5 and 6 fF outputs, 2 and 4 fF drains, over 0.6 V
            run.values = {"out_fc": 0.0, "x_fc": 0.0, "y_fc": 0.0}
            if params["finish"] != params["start"]:
                run.values["out_fc"] = -3.0 if params["level"] > 0 else 3.6
            elif params["xfinish"] != params["xstart"]:
                run.values["x_fc"] = 1.2
            else:
                run.values["y_fc"] = -2.4
        elif run.bench == "stage_match":
            current = params["ibias"] * 1e6
            run.values = {f"{kind}_{index:02d}": 4 * current * (1 + 0.01 * ((index % 5) - 2))
                          for kind in ("nfet", "pfet") for index in range(1, study.SAMPLES + 1)}
        else:
            raise AssertionError(f"no made-up values for {run.bench}")
    return runs


def sections(report):
    found = {}
    for part in report.split("\n## ")[1:]:
        title, _, body = part.partition("\n")
        found[title] = body
    return found


def tables(body):
    found, rows = [], []
    for line in body.splitlines() + [""]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            found.append({row[0]: row[1:] for row in rows[2:]})
            rows = []
    return found


def whole_study(root, cost=None):
    with pytest.MonkeyPatch.context() as patch:
        spiceinit = root / "spiceinit"
        spiceinit.write_text("* stand-in\n")
        patch.setattr(sim, "SPICEINIT", spiceinit)
        write_netlist(root, f"* buffer_row_4\n{STAGE}.end\n")
        patch.setattr(study, "ROOT", root)
        patch.setattr(study, "NETLIST", root / "build" / "xschem" / "buffer_row_4.spice")
        patch.setattr(study, "STUDY", root / "build" / "study")
        patch.setattr(study, "REPORT", root / "runs" / "stage_study.md")
        patch.setattr(study, "TABLE", root / "runs" / "stage_study.csv")
        patch.setattr(study.shutil, "which", lambda tool: f"/usr/bin/{tool}")
        patch.setattr(study, "provenance", lambda environment: {"run": "stage-study-test", "ngspice": "45",
                                                                "source": "commit 0000000"})
        patch.setattr(study, "simulate", made_up_simulate)
        patch.setattr(study, "row_cost", lambda environment: cost)
        study.main(["--cost"] if cost else [])
        return (root / "runs" / "stage_study.md").read_text(), (root / "runs" / "stage_study.csv").read_text()


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return whole_study(tmp_path_factory.mktemp("study"))[0]


def test_report_sections_without_the_cost(report):
    assert list(sections(report)) == [
        "1 Design and method", "2 Balance at tt, 27 C", "3 Stage delay against bias",
        "4 Floor and starved share", "5 Bias for a 72 ps stage", "6 Alternation at the other corners",
        "7 Stage-17 fault", "8 Starving device form", "9 Hand calculation at tt, 27 C", "10 Goals"]
    assert "was not measured in this run" in report


def test_report_with_the_cost(tmp_path):
    cost = {"stop_ns": 3.6, "seconds": [40.0, 43.0, 41.0], "stage_ps": [73.0] * 3, "per_ns": 41.0 / 3.6,
            "resistors": 2, "capacitors": 3, "devices": 4}
    report, _ = whole_study(tmp_path, cost)
    assert "10 Simulation cost" in sections(report) and "11 Goals" in sections(report)
    assert "was not measured in this run" not in report


def expected_bias(corner, ratio, wp, delay=72.0):
    process, temperature = corner.split("_")
    scale = SCALES[process] * (1 + 0.002 * (int(temperature) - 27))
    floor = scale * (40.0 + 27.0 / wp) / 2
    charge = scale * 250.0 * (1 + 1 / ratio) / 2
    return charge / (delay - floor)


def made_up_balance(ratio, wp):
    bias = expected_bias("tt_27", ratio, wp)
    fall, rise = 40.0 + 250.0 / bias, 27.0 / wp + 250.0 / bias / ratio
    tap = 20.0 * 0.75 / wp - TAP_FALL_PS
    return (fall - rise) / 72.0, 2 * tap / 72.0, bias


def test_balance_pick_follows_the_made_up_stage(report):
    chosen = tables(sections(report)["2 Balance at tt, 27 C"])[0]
    ratio, wp = float(chosen["Starving ratio (ratio)"][0]), float(chosen["pmos finger width wp (um)"][0])
    output, tap, bias = made_up_balance(ratio, wp)
    assert abs(tap) <= 0.05
    assert float(chosen["Output imbalance (%)"][0]) == pytest.approx(output * 100, abs=0.06)
    assert float(chosen["ibias for 72 ps at tt, 27 C (uA)"][0]) == pytest.approx(bias, abs=0.006)

    # no point of the grid at ratio 1 or more with its taps inside has a smaller output imbalance
    assert ratio >= study.MIN_RATIO
    for other in study.RATIOS:
        if other < study.MIN_RATIO:
            continue
        for width in study.PFET_FINGERS_UM:
            output_other, tap_other, bias_other = made_up_balance(other, width)
            if abs(tap_other) <= 0.05 and bias_other * (1 + other) <= 40.0:
                assert abs(output_other) >= abs(output) - 1e-9


def chosen_pair(report):
    chosen = tables(sections(report)["2 Balance at tt, 27 C"])[0]
    return float(chosen["Starving ratio (ratio)"][0]), float(chosen["pmos finger width wp (um)"][0])


def settling_rows(report):
    body = sections(report)["2 Balance at tt, 27 C"].split("### 2.1 Edge settling")[1]
    lines = body.split("\n\n|")[1].split("\n\n")[0].splitlines()
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]


def test_settling_table_by_hand(report):
    ratio, wp = chosen_pair(report)
    rows = settling_rows(report)
    # the best pair below ratio 1, the pick and the next point, each at two corners behind one and three lead stages
    assert len(rows) == 12
    assert {(float(row[0]), float(row[1])) for row in rows} >= {(ratio, wp)}
    assert sorted({float(row[0]) < study.MIN_RATIO for row in rows}) == [False, True]
    for row in rows:
        pair_ratio, pair_wp, bias = float(row[0]), float(row[1]), float(row[2])
        corner = {study.corner_name(name): name for name in study.CORNERS}[row[3]]
        leads = int(row[4])
        process, temperature = corner.split("_")
        scale = SCALES[process] * (1 + 0.002 * (int(temperature) - 27))
        starved = 250.0 / bias
        stage = scale * (40.0 + starved + 27.0 / pair_wp + starved / pair_ratio) / 2
        extra = settling_extra(pair_ratio, leads)
        mean = stage + extra / 32
        assert float(row[5]) == pytest.approx(((stage + extra) / mean - 1) * 100, abs=0.06)
        assert float(row[6]) == pytest.approx((stage / mean - 1) * 100, abs=0.06)
        assert float(row[10]) == pytest.approx(((stage + extra) / mean - 1) * 100, abs=0.006)
        assert row[11] == "1"


def test_bias_and_spread_at_every_corner(report):
    ratio, wp = chosen_pair(report)
    body = sections(report)["5 Bias for a 72 ps stage"]
    rows = tables(body)[0]
    biases = {}
    for corner in study.CORNERS:
        expected = expected_bias(corner, ratio, wp)
        cells = rows[study.corner_name(corner)]
        if 4.0 <= expected <= 40.0:
            biases[corner] = expected
            assert float(cells[0]) == pytest.approx(expected, abs=0.006)
            assert float(cells[1]) == pytest.approx(72.0, abs=0.01)
        else:
            assert cells[0] == "not reached"
    if len(biases) == 9:
        assert f"is {max(biases.values()) / min(biases.values()):.2f} (" in body
    else:
        assert "so no spread over the nine corners is given" in body


def test_fault_dnl_by_hand(report):
    ratio, wp = chosen_pair(report)
    rows = tables(sections(report)["7 Stage-17 fault"])[0]
    for delay in ("64", "72"):
        bias = expected_bias("tt_27", ratio, wp, float(delay))
        fall, rise = 40.0 + 250.0 / bias, 27.0 / wp + 250.0 / bias / ratio
        tap = 20.0 * 0.75 / wp - TAP_FALL_PS
        odd, even = fall + tap, rise - tap
        short = odd - 250.0 / bias * 2 / 3
        intervals = [odd if index % 2 else even for index in range(1, 33)]
        intervals[16] = short
        lsb = sum(intervals) / 32
        cells = rows[delay]
        assert float(cells[4]) == pytest.approx(lsb, abs=0.006)
        assert cells[5].startswith(f"{short / lsb - 1:+.3f} (tap 17)")


def test_hand_calculation_uses_each_edge_current(report):
    ratio, wp = chosen_pair(report)
    rows = tables(sections(report)["9 Hand calculation at tt, 27 C"])[1]
    bias = expected_bias("tt_27", ratio, wp)
    # floors 40 and 27 / wp ps, outputs 5 and 6 fF, drains 2 and 4 fF, over 0.6 V and
    # 4 ibias for the nfet and 4 ratio ibias for the pfet
    falling, rising = 40.0, 27.0 / wp
    assert float(rows["falling"][1]) == pytest.approx(falling, abs=0.006)
    assert float(rows["falling"][2]) == pytest.approx(falling + 5.0 * 0.6 / (4 * bias) * 1000, abs=0.02)
    assert float(rows["falling"][3]) == pytest.approx(falling + 3.0 * 0.6 / (4 * bias) * 1000, abs=0.02)
    assert float(rows["rising"][2]) == pytest.approx(rising + 6.0 * 0.6 / (4 * ratio * bias) * 1000, abs=0.02)
    assert float(rows["rising"][3]) == pytest.approx(rising + 2.0 * 0.6 / (4 * ratio * bias) * 1000, abs=0.02)
    assert rows["falling"][0] == "nfet" and rows["rising"][0] == "pfet"


def goal_results(targets, tap, output, chosen_tap, dnl_64, dnl_72, nfet, pfet):
    return {"targets": targets, "own": {"tt_27": {"tap_imbalance": tap, "output_imbalance": output}},
            "chosen": {"tap": chosen_tap}, "faults": {64.0: {"dnl_with": dnl_64}, 72.0: {"dnl_with": dnl_72}},
            "forms": {"strip": {"nfet": nfet, "pfet": pfet}}}


def test_goals_just_inside_each_bound():
    # ibias 7.0 to 10.43 uA is a spread of 1.49, taps 4.99 % off at tt, 27 C and
    # at the chosen point, fault DNL magnitudes 0.2001 and 0.2500 LSB, mismatch
    # 4.99 % and 1.20 %
    results = goal_results({"tt_27": 9.0, "ss_m40": 10.43, "ff_125": 7.0}, 0.0499, 0.0320, -0.0499,
                           -0.2001, 0.25, 0.0499, 0.012)
    assert study.goal_rows(results) == [
        ["Spread of the 72 ps ibias under 1.5", "1.49", "met"],
        ["Tap imbalance at tt, 27 C within 5 %", "+5.0 %", "met"],
        ["Output imbalance at tt, 27 C as small as the grid allows", "+3.2 %", "smallest with the taps inside"],
        ["Largest fault DNL at a 64 ps stage, at least 0.2 LSB in size", "0.200", "met"],
        ["Largest fault DNL at a 72 ps stage, at least 0.2 LSB in size", "0.250", "met"],
        ["Starving nfet mismatch (strip) under 5 %", "4.99 %", "met"],
        ["Starving pfet mismatch (strip) under 5 %", "1.20 %", "met"],
    ]


def test_goals_just_past_each_bound():
    # ibias 7.0 to 10.57 uA is a spread of 1.51, taps 5.01 % off, a chosen
    # point 5.01 % off, fault DNL magnitudes 0.1999 and 0.1500 LSB, mismatch
    # 5.01 % and exactly 5 %
    results = goal_results({"tt_27": 9.0, "ss_m40": 10.57, "ff_125": 7.0}, -0.0501, 0.0620, 0.0501,
                           0.1999, -0.15, 0.0501, 0.05)
    assert study.goal_rows(results) == [
        ["Spread of the 72 ps ibias under 1.5", "1.51", "not met"],
        ["Tap imbalance at tt, 27 C within 5 %", "-5.0 %", "not met"],
        ["Output imbalance at tt, 27 C as small as the grid allows", "+6.2 %", "not met"],
        ["Largest fault DNL at a 64 ps stage, at least 0.2 LSB in size", "0.200", "not met"],
        ["Largest fault DNL at a 72 ps stage, at least 0.2 LSB in size", "0.150", "not met"],
        ["Starving nfet mismatch (strip) under 5 %", "5.01 %", "not met"],
        ["Starving pfet mismatch (strip) under 5 %", "5.00 %", "not met"],
    ]


def test_goals_with_the_taps_inside_but_the_outputs_not():
    # a chosen point 4.99 % off with 6.2 % between the outputs, and one corner
    # that no bias of the sweep reached
    results = goal_results({"tt_27": 9.0, "ss_m40": None, "ff_125": 7.0}, 0.0499, -0.0620, 0.0499,
                           0.25, 0.25, 0.01, 0.01)
    rows = study.goal_rows(results)
    assert rows[0] == ["Spread of the 72 ps ibias under 1.5", "not every corner reached", "not met"]
    assert rows[2] == ["Output imbalance at tt, 27 C as small as the grid allows", "-6.2 %",
                       "smallest with the taps inside, not zero"]


def test_goals_table_follows_the_rows(report):
    goals = tables(sections(report)["10 Goals"])[0]
    assert len(goals) == 7
    assert all(len(cells) == 2 for cells in goals.values())


def test_table_file_names_the_run(tmp_path):
    _, text = whole_study(tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("run,point,process,temperature_c,deck,section,ibias_ua")
    assert all(line.startswith("stage-study-test,") for line in lines[1:])
    assert any(",tt_27/floor,tt,27,stage,mos_tt,," in line for line in lines)


# ---------------------------------------------------------------- recorded run

RECORDED = ROOT / "runs" / "stage_study.md"


def recorded_hand_rows():
    if not RECORDED.is_file():
        pytest.fail(f"{RECORDED} is missing")
    rows = tables(sections(RECORDED.read_text())["9 Hand calculation at tt, 27 C"])[1]
    if set(rows) != {"falling", "rising"}:
        pytest.fail(f"hand calculation table of {RECORDED} has rows {sorted(rows)}")
    return rows


# With C_out alone the estimate of the falling output is about twice the
# recorded delay, because the starving drain x shares the output's charge and
# the delay is set through the slow input edge.
@pytest.mark.parametrize("edge", [
    pytest.param("falling", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: F + C dV / I misses the recorded falling output by over 1.5 times")),
    pytest.param("rising", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: F + C dV / I misses the recorded rising output by over 2 times")),
])
def test_recorded_hand_estimate_within_a_factor_of_one_and_a_half(edge):
    cells = recorded_hand_rows()[edge]
    ratio = float(cells[2]) / float(cells[4])
    assert 1 / 1.5 < ratio < 1.5


def test_recorded_hand_estimate_uses_each_edge_current():
    rows = recorded_hand_rows()
    assert rows["falling"][0] == "nfet" and rows["rising"][0] == "pfet"
