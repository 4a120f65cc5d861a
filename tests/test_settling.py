# ============================================================================
# test_settling.py : settling time of a bias node from its band crossings
# ============================================================================
import math

import pytest

from jiatap.tdc.settling import SettlingError, band, settle_time

VDD = 1.2
RELEASE = 10e-9


def figures(final=0.6, start=1.2, late=0.6, below=-1.0, above=-1.0, node="vbp"):
    return {f"final_v_{node}": final, f"start_v_{node}": start, f"late_v_{node}": late,
            f"below_s_{node}": below, f"above_s_{node}": above}


@pytest.mark.parametrize("below, above", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_the_later_crossing_counts_in_both_orders(below, above):
    assert settle_time(figures(below=below, above=above), "vbp", RELEASE, VDD) == pytest.approx(190e-9)


def test_one_edge_crossed_is_enough():
    assert settle_time(figures(above=510e-9), "vbp", RELEASE, VDD) == pytest.approx(500e-9)


def test_a_node_that_never_left_its_band_settles_at_once():
    assert settle_time(figures(start=0.603), "vbp", RELEASE, VDD) == 0.0


def test_a_node_outside_its_band_that_never_crosses_fails():
    with pytest.raises(SettlingError, match="never crosses"):
        settle_time(figures(start=1.2), "vbp", RELEASE, VDD)


@pytest.mark.parametrize("late, fails", [(0.6 * 1.0099, False), (0.6 * 1.0101, True),
                                         (0.6 * 0.9901, False), (0.6 * 0.9899, True)])
def test_a_node_still_moving_late_in_the_run_fails(late, fails):
    values = figures(late=late, above=300e-9)
    if fails:
        with pytest.raises(SettlingError, match="still moves"):
            settle_time(values, "vbp", RELEASE, VDD)
    else:
        assert settle_time(values, "vbp", RELEASE, VDD) == pytest.approx(290e-9)


def test_the_band_near_ground_is_taken_from_vdd():
    # 1 % of 0.5 V is 5 mV; a final value of 1 mV gets 1 % of 1.2 V, 12 mV
    assert band(0.5, VDD) == pytest.approx(0.005)
    assert band(0.001, VDD) == pytest.approx(0.012)
    assert band(0.1, VDD) == pytest.approx(0.001)


@pytest.mark.parametrize("key, value", [("final_v_vbp", None), ("below_s_vbp", math.nan),
                                        ("late_v_vbp", "0.6")])
def test_a_missing_or_garbled_figure_fails(key, value):
    values = figures()
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(SettlingError, match=key):
        settle_time(values, "vbp", RELEASE, VDD)
