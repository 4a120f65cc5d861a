# ============================================================================
# test_taps_post.py : thresholds, linearity and trim prediction of taps
# ============================================================================
import pytest

from jiatap.tdc import calibration, sampler_table, taps
from jiatap.tdc.taps import TapsError
from tests.conftest import ROOT, load_bench

SAMPLER = {"aperture_rise_ps": -2.0, "aperture_fall_ps": -4.0, "hold_rise_ps": -3.0, "hold_fall_ps": -5.0}
VDD = 1.2
CLOCK_PS = 1000.0
LSB_PS = 70.0


def figures(shifts=None, lsb=LSB_PS, missing=(), interval=4000.0, trail=250.0, code=3, sampler=SAMPLER):
    """A run's figures whose thresholds are 400 + lsb * k ps, each moved by its shift."""
    shifts = shifts or {}
    found = {"done_v": 1.2, "arm_v": 0.0, "start_v": 0.0, "stop_v": 0.0, "trim_code": code,
             "interval_ps": interval, "trail_ps": trail}
    for number in range(taps.LEAVES):
        found[f"clock{number}_ps"] = CLOCK_PS + 10 * number
    for tap in taps.TAPS:
        if tap in missing:
            found[f"tap{tap}_crossed"] = 0
            continue
        found[f"tap{tap}_crossed"] = 1
        clock = found[f"clock{taps.leaf(tap)}_ps"]
        found[f"tap{tap}_ps"] = 400 + lsb * tap + shifts.get(tap, 0.0) + clock + taps.aperture_ps(sampler, tap)
    return found


def log(values):
    return "".join(f"{name} = {value:g}\n" for name, value in values.items())


# ---------------------------------------------------------------- thresholds by hand

def test_even_line_has_no_dnl_or_inl():
    out = taps.results(figures(), SAMPLER, VDD)
    assert out["lsb_ps"] == pytest.approx(70.0)
    assert out["line_delay_ns"] == pytest.approx(2.24)
    assert out["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert out["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert out["theta1_ps"] == pytest.approx(470.0)
    # trail 250 ps less the greater of hold_fall (-5) and aperture_fall (-4)
    assert out["hold_margin_ps"] == pytest.approx(254.0)
    assert out["code"] == 3


def test_threshold_takes_its_own_clock_and_edge():
    found = figures()
    theta = taps.thresholds(found, SAMPLER)
    # tap 9 rises on SCK2 (1020 ps): crossing 1050 - 1020 - (-2)
    assert found["tap9_ps"] == pytest.approx(400 + 630 + 1020 - 2)
    assert theta[9] == pytest.approx(1030.0)
    # tap 0 falls and takes SCK0
    assert theta[0] == pytest.approx(400.0)


def test_one_late_tap_by_hand():
    # theta_5 21 ps late: DNL_5 = 91/70 - 1 = 0.3, DNL_6 = 49/70 - 1 = -0.3, INL_5 = 0.3
    out = taps.results(figures({5: 21.0}), SAMPLER, VDD)
    assert out["dnl_lsb"] == pytest.approx(0.3)
    assert out["dnl_tap"] == 5
    assert out["inl_lsb"] == pytest.approx(0.3)
    assert out["inl_tap"] == 5


def test_end_tap_moves_the_lsb():
    # theta_32 32 ps late: LSB 71 ps, so INL_31 = (400 + 2170 - 400) / 71 - 31 = -0.436
    out = taps.results(figures({32: 32.0}), SAMPLER, VDD)
    assert out["lsb_ps"] == pytest.approx(71.0)
    assert out["inl_lsb"] == pytest.approx(abs(2170 / 71 - 31))
    assert out["dnl_tap"] == 32
    assert out["dnl_lsb"] == pytest.approx(102 / 71 - 1)


# ---------------------------------------------------------------- just past each limit

def test_dnl_just_past_half_an_lsb():
    # theta_10 35.07 ps late: DNL_10 = 105.07 / 70 - 1 = 0.501
    out = taps.results(figures({10: 35.07}), SAMPLER, VDD)
    assert out["dnl_lsb"] == pytest.approx(0.501)
    assert out["dnl_lsb"] > 0.5


def test_inl_just_past_one_lsb():
    # taps 8 to 24 all 70.07 ps late: INL there 1.001, DNL_8 and DNL_25 +-1.001
    out = taps.results(figures({tap: 70.07 for tap in range(8, 25)}), SAMPLER, VDD)
    assert out["inl_lsb"] == pytest.approx(1.001)
    assert out["inl_lsb"] > 1.0


def test_lsb_just_past_85_ps_and_line_just_short_of_2_ns():
    assert taps.results(figures(lsb=85.001), SAMPLER, VDD)["lsb_ps"] == pytest.approx(85.001)
    assert taps.results(figures(lsb=62.49), SAMPLER, VDD)["line_delay_ns"] == pytest.approx(1.99968)


def test_hold_margin_just_below_zero():
    assert taps.results(figures(trail=-4.01), SAMPLER, VDD)["hold_margin_ps"] == pytest.approx(-0.01)


def test_tap_within_100_ps_of_the_interval_fails():
    # theta_32 = 400 + 2240 = 2640 ps, so an interval of 2739.9 ps leaves 99.9 ps
    assert taps.results(figures(interval=2740.0), SAMPLER, VDD)["code"] == 3
    with pytest.raises(TapsError, match="taps 32 cross less than 100 ps"):
        taps.results(figures(interval=2739.9), SAMPLER, VDD)


# ---------------------------------------------------------------- worst in both orders

def test_worst_in_both_orders():
    assert taps.worst({3: 0.2, 9: -0.45}) == (9, -0.45)
    assert taps.worst({9: -0.45, 3: 0.2}) == (9, -0.45)
    assert taps.worst({3: 0.2, 9: -0.1}) == (3, 0.2)
    assert taps.worst({9: -0.1, 3: 0.2}) == (3, 0.2)
    with pytest.raises(TapsError, match="no values"):
        taps.worst({})


def test_unequal_taps_pick_the_larger_either_way_round():
    # taps 20 and 21 28 and 21 ps late: DNL_20 = 0.4, DNL_21 = -0.1, DNL_22 = -0.3; taps 4 and 5 half that
    early = taps.results(figures({4: 14.0, 5: 14.0, 20: 28.0, 21: 21.0}), SAMPLER, VDD)
    late = taps.results(figures({4: 28.0, 5: 21.0, 20: 14.0, 21: 14.0}), SAMPLER, VDD)
    assert (early["dnl_tap"], early["dnl_lsb"]) == (20, pytest.approx(0.4))
    assert (late["dnl_tap"], late["dnl_lsb"]) == (4, pytest.approx(0.4))


# ---------------------------------------------------------------- missing code

def test_tap_that_never_crosses_is_a_dnl_of_minus_one():
    out = taps.results(figures(missing=(17,)), SAMPLER, VDD)
    assert out["dnl_lsb"] == pytest.approx(1.0)
    assert out["missing_codes"] == 1
    lsb, dnl, inl = taps.linearity(taps.thresholds(figures(missing=(17,)), SAMPLER))
    assert dnl[17] == -1.0
    # tap 18 takes its bin from tap 16's threshold: 140 / 70 - 1
    assert dnl[18] == pytest.approx(1.0)
    assert 17 not in inl


def test_missing_end_tap_fails():
    with pytest.raises(TapsError, match="tap 0 or tap 32 never crossed"):
        taps.results(figures(missing=(32,)), SAMPLER, VDD)


# ---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("text, message", [
    ("tap5_ps = 12.x\n", "not a number"),
    ("tap5_ps = nan\n", "not a number"),
    ("tap5_ps = 1e999\n", "not finite"),
    ("tap5_ps = 1\ntap5_ps = 2\n", "printed twice"),
])
def test_garbled_lines_fail(text, message):
    with pytest.raises(TapsError, match=message):
        taps.parse("Circuit: taps\n" + text)


def test_parse_keeps_figures_and_passes_other_lines():
    found = taps.parse("Note: gmin stepping\ntap5_ps = 1.5e3\n Reference value : 0\nones = 32\n"
                       "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                       "tap5_s              =  1.2e-09\ntap5_s              =  1.3e-09\n")
    assert found == {"tap5_ps": 1500.0, "ones": 32.0}


@pytest.mark.parametrize("name", ["trim_code", "clock3_ps", "tap12_ps", "tap12_crossed", "trail_ps", "done_v",
                                  "interval_ps"])
def test_missing_figure_fails(name):
    found = figures()
    del found[name]
    with pytest.raises(TapsError, match=f"no {name}"):
        taps.results(found, SAMPLER, VDD)


@pytest.mark.parametrize("change, message", [
    ({"trim_code": 8}, "not 0 to 7"),
    ({"tap3_crossed": 0.5}, "neither 0 nor 1"),
    ({"tap3_crossed": 0}, "both as crossed"),
    ({"done_v": 0.3}, "hold had not ended"),
    ({"stop_v": 0.6}, "did not start cleared"),
])
def test_inconsistent_figures_fail(change, message):
    with pytest.raises(TapsError, match=message):
        taps.results({**figures(), **change}, SAMPLER, VDD)


# ---------------------------------------------------------------- the script

@pytest.fixture
def post():
    return load_bench("taps_post")


def test_script_prints_the_figures(post, tmp_path, capsys):
    path = tmp_path / "run.log"
    row = sampler_table.read_table()["corners"]["tt_-40"]
    path.write_text(log(figures({5: 21.0}, sampler=row)))
    assert post.main(["--log", str(path), "--corner", "tt_m40", "--vdd", "1.2"]) == 0
    text = capsys.readouterr().out
    assert "code = 3\n" in text and "dnl_lsb = 0.3000\n" in text


@pytest.mark.parametrize("corner", ["tt_-40x", "sf_27", "", None])
def test_script_fails_on_an_unknown_corner(post, tmp_path, capsys, corner):
    path = tmp_path / "run.log"
    path.write_text(log(figures()))
    argv = ["--log", str(path), "--vdd", "1.2"] + (["--corner", corner] if corner is not None else [])
    assert post.main(argv) == 1
    assert "is not one of the nine" in capsys.readouterr().err


def test_script_fails_on_a_missing_table_or_log(post, tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(figures()))
    assert post.main(["--log", str(path), "--corner", "tt_27", "--vdd", "1.2",
                      "--samplers", str(tmp_path / "none.csv")]) == 1
    assert "missing" in capsys.readouterr().err
    assert post.main(["--log", str(tmp_path / "none.log"), "--corner", "tt_27", "--vdd", "1.2"]) == 1
    assert "missing" in capsys.readouterr().err


def test_script_fails_on_a_garbled_log(post, tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(figures()).replace("trail_ps = 250", "trail_ps = 2x50"))
    assert post.main(["--log", str(path), "--corner", "tt_27", "--vdd", "1.2"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_script_fails_without_a_supply(post, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "run.log"
    path.write_text(log(figures()))
    assert post.main(["--log", str(path), "--corner", "tt_27"]) == 1


# ---------------------------------------------------------------- corners

def test_corner_names():
    assert taps.table_corner("tt_m40") == "tt_-40"
    assert taps.table_corner("ff_125") == "ff_125"
    assert taps.table_corner("ss_-40") == "ss_-40"
    with pytest.raises(TapsError, match="not one of the nine"):
        taps.table_corner("tt_m27")


# ---------------------------------------------------------------- trim model

def table():
    return calibration.read_table(ROOT / "runs/trim_table.csv")


def test_fit_recovers_a_known_curve():
    codes = {code: {"ibias_ua": current, "line_delay_ns": 1.2 + 6.0 / current + 15.0 / current ** 2}
             for code, current in enumerate([5.0, 6.5, 8.0, 9.5, 11.0, 12.5, 14.0, 15.5])}
    assert taps.fit(codes) == pytest.approx((1.2, 6.0, 15.0), rel=1e-6)


def test_fit_holds_the_committed_table_within_its_margin():
    found = taps.fits(table())
    assert taps.largest_error(table(), found) < 0.006


def test_prediction_errs_fast_by_at_most_one_code():
    # the tried code is the calibrated one or one faster at every corner
    trim = table()
    found = taps.fits(trim)
    for corner, codes in trim["corners"].items():
        delays = [taps.predict(found[corner], codes[code]["ibias_ua"]) for code in calibration.CODES]
        assert taps.predicted_code(delays) - calibration.calibrated(codes) in (0, 1)


def test_predicted_code_just_past_the_try_delay():
    assert taps.predicted_code([2.5, 2.2, 1.9501, 1.9499]) == 2
    assert taps.predicted_code([2.5, 2.2, 1.9499, 1.9501]) == 3
    assert taps.predicted_code([1.9, 1.8]) is None
    with pytest.raises(TapsError, match="not above zero"):
        taps.predict((1.0, 1.0, 1.0), 0.0)


def test_deck_holds_the_committed_fit():
    deck = (ROOT / "benches/taps.sp").read_text()
    assert taps.model_block(table()) in deck
