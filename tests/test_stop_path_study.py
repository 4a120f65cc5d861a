# ============================================================================
# test_stop_path_study.py : threshold, offset and start checks of the study
# ============================================================================
from types import SimpleNamespace

import pytest

from .conftest import load_bench




study = load_bench("stop_path_study")

LONG = {"lead_ps": 1381.7, "lead3_ps": 1514.1, "clock_ps": 1054.2, "lsb_ps": 66.0, "trail_ps": 204.5,
        "in_ps": 1003.3, "in_end_ps": 903.8}
SAMPLER = {"aperture_rise_ps": -23.3, "aperture_fall_ps": -61.8, "hold_fall_ps": -51.0}


def job(values, folder="run"):
    return SimpleNamespace(values=values, folder=folder)


def bracket(low, high):
    return SimpleNamespace(low=low, high=high)


def test_threshold_from_edges_by_hand():
    # 1381.7 - 1054.2 + 23.3 = 350.8 ps, and tap 3 1514.1 - 1054.2 + 23.3 = 483.2 ps
    assert study.estimate(LONG, SAMPLER) == pytest.approx(350.8)
    assert study.estimate(LONG, SAMPLER, "lead3_ps") == pytest.approx(483.2)


def test_offset_and_hold_by_hand():
    # pulse at IN 350.8 + 903.8 - 1003.3 = 251.3 ps, wider than the 120 ps the row needs
    # bin 350.8 - 327.8 = 23.0 ps, o = 1 - 23.0 / 66 = 0.65152; hold -51.0 against -61.8 gives 204.5 + 51.0
    rows = study.offsets([("tt_27", 3)], {"tt_27": bracket(327.6, 328.0)}, {},
                         {("tt_27", 3): bracket(119.6, 120.0)}, {("tt_27", 3): job(LONG)}, {"tt_27": SAMPLER})
    assert rows[0]["width_ps"] == pytest.approx(251.3)
    assert rows[0]["offset_lsb"] == pytest.approx(0.651515, abs=1e-5)
    assert rows[0]["hold_margin_ps"] == pytest.approx(255.5)


def test_a_pulse_too_short_for_the_row_moves_the_threshold():
    # the row needs 261.3 ps, 10 ps more than the 251.3 ps at the edges' threshold
    rows = study.offsets([("tt_27", 3)], {"tt_27": bracket(327.6, 328.0)}, {},
                         {("tt_27", 3): bracket(260.9, 261.3)}, {("tt_27", 3): job(LONG)}, {"tt_27": SAMPLER})
    assert rows[0]["threshold_ps"] == pytest.approx(360.8)
    assert rows[0]["offset_lsb"] == pytest.approx(1 - 33.0 / 66, abs=1e-5)


def test_hold_takes_the_later_of_the_two_slave_states():
    sampler = dict(SAMPLER, hold_fall_ps=-70.0)
    rows = study.offsets([("tt_27", 3)], {"tt_27": bracket(327.6, 328.0)}, {},
                         {("tt_27", 3): bracket(119.6, 120.0)}, {("tt_27", 3): job(LONG)}, {"tt_27": sampler})
    assert rows[0]["hold_ps"] == pytest.approx(-61.8)


def test_a_run_that_did_not_start_clear_fails():
    good = {"done_v": 1.2, "arm_v": 0.0, "start_v": 0.0, "stop_v": 0.0, "captured": 1.0}
    assert study.flag(job(good), "captured") is True
    for key, value in (("done_v", 0.5), ("arm_v", 0.2), ("stop_v", 1.2)):
        with pytest.raises(study.StudyError, match="did not start"):
            study.flag(job(dict(good, **{key: value})), "captured")
    with pytest.raises(study.StudyError, match="neither 0 nor 1"):
        study.flag(job(dict(good, captured=0.5)), "captured")
