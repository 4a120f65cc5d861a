# ============================================================================
# test_calibration.py : calibrated codes of a trim table and their margins
# ============================================================================
from pathlib import Path

import pytest

from jiatap.tdc import calibration
from jiatap.tdc.calibration import CalibrationError

CASES = Path(__file__).parent / "cases"
CASE = CASES / "trim_table_case.csv"
COMMITTED = Path(__file__).resolve().parents[1] / "runs" / "trim_table.csv"
CORNERS = [f"{process}_{temperature}" for process in ("tt", "ss", "ff") for temperature in (-40, 27, 125)]


def rewritten(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_a_line_of_exactly_the_limit_is_calibrated():
    # tt_27: code 3 gives 2.000 ns and code 4 gives 1.999 ns
    table = calibration.read_table(CASE)
    assert table["run"] == "case-table"
    assert calibration.calibrated(table["corners"]["tt_27"]) == 3


def test_the_largest_passing_code_wins_in_both_orders(tmp_path):
    # ff_125: codes 2 and 5 reach 2.0 ns and 3 and 4 do not, so 5 is taken,
    # with the rows in file order and reversed
    forward = calibration.read_table(CASE)["corners"]["ff_125"]
    reversed_path = rewritten(tmp_path, lambda lines: lines[:2] + lines[2:][::-1])
    backward = calibration.read_table(reversed_path)["corners"]["ff_125"]
    assert calibration.calibrated(forward) == calibration.calibrated(backward) == 5


def test_no_code_long_enough_is_none():
    codes = calibration.read_table(CASE)["corners"]["tt_27"]
    assert calibration.calibrated(codes, line_min_ns=2.91) is None
    assert calibration.margins({"run": "x", "corners": {"tt_27": codes}}, 2.91)["tt_27"]["met"] is False


def test_margins_against_both_limits():
    found = calibration.margins(calibration.read_table(CASE))
    # 2.000 ns / 32 = 62.5 ps
    assert found["tt_27"]["lsb_ps"] == pytest.approx(62.5)
    assert found["tt_27"]["limit_margin_ps"] == pytest.approx(22.5)
    assert found["tt_27"]["goal_margin_ps"] == pytest.approx(7.5)


@pytest.mark.parametrize("lsb, met", [(85.0, True), (85.01, False)])
def test_an_lsb_just_past_the_limit_is_not_met(lsb, met):
    row = {"line_delay_ns": 2.72, "lsb_ps": lsb}
    codes = {code: dict(row, line_delay_ns=2.72 - 0.01 * code) for code in range(8)}
    found = calibration.margins({"run": "x", "corners": {"tt_27": codes}})
    assert found["tt_27"]["met"] is met


def test_steps_are_slower_over_faster():
    steps = calibration.steps(calibration.read_table(CASE)["corners"]["tt_27"])
    assert steps[0] == pytest.approx(2.9 / 2.5)
    assert len(steps) == 7


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "naming its run"),
    (lambda lines: lines[:1] + ["corner,code,line_delay_ns"] + lines[2:], "columns"),
    (lambda lines: lines[:-1], "lacks ff_125 code 7"),
    (lambda lines: lines + [lines[-1]], "appears twice"),
    (lambda lines: lines[:2] + [lines[2].replace("2.9,", "2.9ns,")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace("2.9,", "nan,")] + lines[3:], "above zero"),
    (lambda lines: lines[:2] + [lines[2].replace("tt_27,0,", "tt_27,8,")] + lines[3:], "not 0 to 7"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "fields"),
])
def test_a_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(CalibrationError, match=message):
        calibration.read_table(rewritten(tmp_path, edit))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CalibrationError, match="missing"):
        calibration.read_table(tmp_path / "trim_table.csv")


def test_a_missing_corner_fails():
    with pytest.raises(CalibrationError, match="lacks ss_27"):
        calibration.read_table(CASE, ["tt_27", "ss_27"])


# ---------------------------------------------------------------- the committed study

def test_every_corner_of_the_committed_study_calibrates_inside_the_window():
    table = calibration.read_table(COMMITTED, CORNERS)
    found = calibration.margins(table)
    assert sorted(found) == sorted(CORNERS)
    for corner, entry in found.items():
        assert entry["code"] is not None, corner
        assert entry["line_delay_ns"] >= 2.0 and entry["met"], corner
