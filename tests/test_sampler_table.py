# ============================================================================
# test_sampler_table.py : sampler tables, their failures and the hand sigma
# ============================================================================
import math

import pytest

from jiatap.tdc import sampler_table
from jiatap.tdc.sampler_table import TableError
from jiatap.tdc.sizing import CORNERS, size

RUN = "sampler-study-20261201-0900"


def banner(what):
    return f"# {what}, written by benches/sampler_study.py, run {RUN}"


def corner_rows():
    rows = []
    for index, corner in enumerate(CORNERS):
        rows.append(f"{corner},{-20 - index:.4f},{-60 + index:.4f},{1 + index / 2:.4f},{-50 + index:.4f},"
                    f"{230 + index:.4f},{200 + index:.4f},{13 + index / 10:.4f},{14 + index / 10:.4f}")
    return rows


def write(tmp_path, lines, name="sampler.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def table_file(tmp_path, rows=None, header=None, first=None):
    return write(tmp_path, [first or banner("sampler figures at every corner"),
                            header or ",".join(sampler_table.COLUMNS)] + (corner_rows() if rows is None else rows))


# ---------------------------------------------------------------- corner table

def test_table_gives_every_corner_by_name(tmp_path):
    table = sampler_table.read_table(table_file(tmp_path))
    assert table["run"] == RUN
    assert list(table["corners"]) == list(CORNERS)
    assert table["corners"]["ss_-40"]["hold_fall_ps"] == -47.0
    assert table["corners"]["ff_125"]["aperture_rise_ps"] == -28.0


def test_missing_corner_fails(tmp_path):
    rows = [row for row in corner_rows() if not row.startswith("ss_125,")]
    with pytest.raises(TableError, match="lacks ss_125"):
        sampler_table.read_table(table_file(tmp_path, rows))


def test_unknown_corner_fails(tmp_path):
    rows = corner_rows() + ["xx_27,1,1,1,1,1,1,1,1"]
    with pytest.raises(TableError, match="'xx_27' is not a corner"):
        sampler_table.read_table(table_file(tmp_path, rows))


def test_corner_given_twice_fails(tmp_path):
    rows = corner_rows() + [corner_rows()[1]]
    with pytest.raises(TableError, match="tt_27 appears twice"):
        sampler_table.read_table(table_file(tmp_path, rows))


@pytest.mark.parametrize("cell, message", [("-2o.1", "is not a number"), ("nan", "out of range"),
                                           ("", "is not a number")])
def test_garbled_figure_fails(tmp_path, cell, message):
    rows = corner_rows()
    fields = rows[4].split(",")
    fields[3] = cell
    rows[4] = ",".join(fields)
    with pytest.raises(TableError, match=f"line 7 .*{message}"):
        sampler_table.read_table(table_file(tmp_path, rows))


def test_short_row_fails(tmp_path):
    rows = corner_rows()
    rows[0] = rows[0].rsplit(",", 1)[0]
    with pytest.raises(TableError, match="line 3 .* 8 fields, not 9"):
        sampler_table.read_table(table_file(tmp_path, rows))


@pytest.mark.parametrize("column", ["clk_to_q_fall_ps", "slope_rise_mv_ps"])
def test_delay_or_slope_at_zero_fails(tmp_path, column):
    rows = corner_rows()
    fields = rows[2].split(",")
    fields[sampler_table.COLUMNS.index(column)] = "0"
    rows[2] = ",".join(fields)
    with pytest.raises(TableError, match=f"{column} = 0 is out of range"):
        sampler_table.read_table(table_file(tmp_path, rows))


def test_negative_aperture_and_hold_are_read(tmp_path):
    row = sampler_table.read_table(table_file(tmp_path))["corners"]["tt_-40"]
    assert row["aperture_rise_ps"] < 0 and row["hold_fall_ps"] < 0


@pytest.mark.parametrize("hold, aperture, expected", [(-51.0, -62.0, -51.0), (-62.0, -51.0, -51.0)])
def test_hold_of_either_slave_state_is_the_greater(hold, aperture, expected):
    row = {"hold_fall_ps": hold, "aperture_fall_ps": aperture}
    assert sampler_table.hold_fall_either_state_ps(row) == expected


def test_hold_of_either_slave_state_needs_both_figures():
    with pytest.raises(KeyError):
        sampler_table.hold_fall_either_state_ps({"hold_fall_ps": -51.0})


def test_table_without_its_run_line_fails(tmp_path):
    with pytest.raises(TableError, match="line naming its run"):
        sampler_table.read_table(table_file(tmp_path, first="# sampler figures"))


def test_table_with_other_columns_fails(tmp_path):
    header = ",".join(sampler_table.COLUMNS).replace("hold_fall_ps", "hold_ps")
    with pytest.raises(TableError, match="does not have the columns"):
        sampler_table.read_table(table_file(tmp_path, header=header))


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        sampler_table.read_table(tmp_path / "none.csv")
    with pytest.raises(TableError, match="line naming its run"):
        sampler_table.read_table(write(tmp_path, [""]))


# ---------------------------------------------------------------- Monte Carlo and trip point

def monte_carlo_file(tmp_path, seeds=(1, 2, 3)):
    rows = [f"{seed},{-22 - seed:.4f},{-61 - seed / 2:.4f}" for seed in seeds]
    return write(tmp_path, [banner("sampler aperture Monte Carlo"), ",".join(sampler_table.MC_COLUMNS)] + rows,
                 "mc.csv")


def test_monte_carlo_by_seed(tmp_path):
    samples = sampler_table.read_monte_carlo(monte_carlo_file(tmp_path), samples=3)["samples"]
    assert samples[2] == {"aperture_rise_ps": -24.0, "aperture_fall_ps": -62.0}
    mean, sigma = sampler_table.monte_carlo_spread(samples, "rise")
    assert mean == pytest.approx(-24.0) and sigma == pytest.approx(1.0)


@pytest.mark.parametrize("seeds", [(1, 2), (1, 3, 2), (1, 2, 3, 4), (0, 1, 2)])
def test_monte_carlo_with_other_seeds_fails(tmp_path, seeds):
    with pytest.raises(TableError, match="seeds 1 to 3"):
        sampler_table.read_monte_carlo(monte_carlo_file(tmp_path, seeds), samples=3)


def test_spread_needs_two_values():
    with pytest.raises(TableError, match="at least two"):
        sampler_table.spread([1.0])


def trip_file(tmp_path, rows=("tt_27,0.5600,40.0000,30.0000",)):
    return write(tmp_path, [banner("input inverter trip point"), ",".join(sampler_table.TRIP_COLUMNS), *rows],
                 "trip.csv")


def test_trip_point_is_read(tmp_path):
    trip = sampler_table.read_trip(trip_file(tmp_path))
    assert (trip["trip_v"], trip["gm_n_us"], trip["gm_p_us"]) == (0.56, 40.0, 30.0)


@pytest.mark.parametrize("rows", [("ss_27,0.56,40,30",), ("tt_27,0.56,40,30", "tt_27,0.56,40,30"),
                                  ("tt_27,0.56,-40,30",)])
def test_trip_point_of_another_shape_fails(tmp_path, rows):
    with pytest.raises(TableError):
        sampler_table.read_trip(trip_file(tmp_path, rows))


# ---------------------------------------------------------------- hand calculation

SIGMA_N = 3.9 / math.sqrt(0.3 * 0.13)
SIGMA_P = 2.2 / math.sqrt(0.46 * 0.13)


def test_trip_sigma_with_equal_transconductances_is_half_the_root_sum():
    assert sampler_table.trip_sigma_mv(0.3, 0.46, 50.0, 50.0) == pytest.approx(math.hypot(SIGMA_N, SIGMA_P) / 2)


@pytest.mark.parametrize("gm_n, gm_p, expected", [
    (90.0, 10.0, math.hypot(0.9 * SIGMA_N, 0.1 * SIGMA_P)),
    (10.0, 90.0, math.hypot(0.1 * SIGMA_N, 0.9 * SIGMA_P)),
])
def test_trip_sigma_weights_each_device_by_its_share(gm_n, gm_p, expected):
    assert sampler_table.trip_sigma_mv(0.3, 0.46, gm_n, gm_p) == pytest.approx(expected)


def test_trip_sigma_needs_positive_figures():
    with pytest.raises(TableError):
        sampler_table.trip_sigma_mv(0.3, 0.46, 0.0, 10.0)


@pytest.mark.parametrize("first, second, inside", [
    (2.0, 1.0, True), (1.0, 2.0, True), (2.001, 1.0, False), (1.0, 2.001, False), (1.99, 1.0, True),
])
def test_factor_of_two_in_both_orders(first, second, inside):
    assert sampler_table.within_factor(first, second) is inside


def test_factor_needs_positive_figures():
    with pytest.raises(TableError):
        sampler_table.within_factor(0.0, 1.0)


def test_hand_aperture_is_sigma_over_slope():
    assert sampler_table.hand_aperture_ps(11.0, 13.75) == pytest.approx(0.8)
    with pytest.raises(TableError):
        sampler_table.hand_aperture_ps(11.0, 0.0)


# ---------------------------------------------------------------- slopes and hand terms

def slope_file(tmp_path, rows=None):
    rows = ["rise,22.7,14.2,17.4,22.4,38.4", "fall,18.8,14.2,18.6,23.0,36.2"] if rows is None else rows
    return write(tmp_path, [banner("slopes inside the sampler"), ",".join(sampler_table.SLOPE_COLUMNS)] + rows,
                 "sampler_slopes.csv")


def test_slopes_by_data_edge(tmp_path):
    slopes = sampler_table.read_slopes(slope_file(tmp_path))
    assert slopes["run"] == RUN
    assert slopes["edges"]["rise"]["slope_c2_mv_ps"] == 22.4
    assert slopes["edges"]["fall"]["slope_c3_mv_ps"] == 36.2


@pytest.mark.parametrize("rows", [
    ["rise,22.7,14.2,17.4,22.4,38.4"],
    ["rise,22.7,14.2,17.4,22.4,38.4", "rise,18.8,14.2,18.6,23.0,36.2"],
    ["rise,22.7,14.2,17.4,22.4,38.4", "fall,18.8,14.2,18.6,0.0,36.2"],
    ["rise,22.7,14.2,17.4,22.4,38.4", "fall,18.8,14.2,18.6,23.0"],
    ["rise,22.7,14.2,17.4,22.4,38.4", "fall,18.8,14.2,18.6,23.0,fast"],
])
def test_missing_duplicate_or_garbled_slope_row_fails(tmp_path, rows):
    with pytest.raises(TableError):
        sampler_table.read_slopes(slope_file(tmp_path, rows))


def test_missing_slope_file_fails(tmp_path):
    with pytest.raises(TableError):
        sampler_table.read_slopes(tmp_path / "sampler_slopes.csv")


WIDTHS = {"input_n_um": 0.3, "input_p_um": 0.46, "storage_n_um": 0.3, "storage_p_um": 0.46,
          "input_gate_n_um": 0.8, "input_gate_p_um": 0.46, "clock1_n_um": 0.3, "clock1_p_um": 0.46,
          "clock2_n_um": 0.45, "clock2_p_um": 0.69, "clock3_n_um": 0.3, "clock3_p_um": 0.46}
SLOPES = {"slope_db_mv_ps": 20.0, "slope_ckn_mv_ps": 14.0, "slope_c1_mv_ps": 17.0, "slope_c2_mv_ps": 22.0,
          "slope_c3_mv_ps": 36.0}


def terms_of(edge):
    return sampler_table.hand_terms(edge, WIDTHS.__getitem__, {"gm_n_us": 50.0, "gm_p_us": 50.0}, SLOPES, 13.0)


def test_hand_terms_of_rising_data_by_hand():
    # equal gm: trip sigma of a 0.3 / 0.46 um inverter is hypot(19.75, 9.00) / 2 = 10.85 mV, and
    # 1.5 times as wide gives 10.85 / sqrt(1.5) = 8.86 mV; a 0.8 um nfet has 3.9 / sqrt(0.104) = 12.09 mV
    trip = math.hypot(SIGMA_N, SIGMA_P) / 2
    terms = terms_of("rise")
    assert [name for name, _, _ in terms] == ["input inverter", "master's forward inverter", "input gate nfet",
                                              "feedback gate pfet", "clock 1", "clock 2"]
    expected = [(trip, 13.0), (trip, 20.0), (3.9 / math.sqrt(0.8 * 0.13), 22.0), (SIGMA_P, 22.0), (trip, 14.0),
                (trip / math.sqrt(1.5), 17.0)]
    for (_, sigma, slope), (hand_sigma, hand_slope) in zip(terms, expected):
        assert sigma == pytest.approx(hand_sigma, rel=1e-4)
        assert slope == hand_slope
    assert trip == pytest.approx(10.85, abs=0.01)


def test_hand_terms_of_falling_data_add_clock_3_and_use_its_slope():
    terms = {name: (sigma, slope) for name, sigma, slope in terms_of("fall")}
    assert list(terms)[2:4] == ["input gate pfet", "feedback gate nfet"]
    assert terms["input gate pfet"] == pytest.approx((SIGMA_P, 36.0))
    assert terms["feedback gate nfet"] == pytest.approx((SIGMA_N, 36.0))
    assert terms["clock 3"] == pytest.approx((math.hypot(SIGMA_N, SIGMA_P) / 2, 22.0))


def test_hand_terms_of_no_data_edge_fail():
    with pytest.raises(TableError):
        terms_of("both")


def test_root_sum_by_hand():
    assert sampler_table.root_sum_ps([("a", 3.0, 1.0), ("b", 8.0, 2.0)]) == pytest.approx(5.0)
    with pytest.raises(TableError):
        sampler_table.root_sum_ps([])
    with pytest.raises(TableError):
        sampler_table.root_sum_ps([("a", 3.0, 0.0)])


def test_device_sigma_of_no_device_kind_fails():
    assert sampler_table.device_sigma_mv("nmos", 0.3) == pytest.approx(SIGMA_N)
    with pytest.raises(TableError):
        sampler_table.device_sigma_mv("npn", 0.3)
    with pytest.raises(TableError):
        sampler_table.device_sigma_mv("pmos", 0.0)


# ---------------------------------------------------------------- recorded run

def recorded():
    table = sampler_table.read_table()
    samples = sampler_table.read_monte_carlo()
    trip = sampler_table.read_trip()
    return table, samples, trip


def test_recorded_files_are_of_one_run():
    table, samples, trip = recorded()
    assert table["run"] == samples["run"] == trip["run"] == sampler_table.read_slopes()["run"]


RECORDED_RUN = "sampler-study-20261223-1434"
DATA = {"rise": "rising", "fall": "falling"}


def listed_misses(**reasons):
    """Both data edges, each a strict expected failure with its listed miss."""
    return [pytest.param(edge, marks=pytest.mark.xfail(strict=True, reason=(
        f"listed miss: the Monte Carlo sigma of {DATA[edge]} data, {reason} (run {RECORDED_RUN})")))
        for edge, reason in reasons.items()]


def assert_near_monte_carlo(samples, edge, hand):
    _, spread = sampler_table.monte_carlo_spread(samples["samples"], edge)
    assert sampler_table.within_factor(spread, hand), f"Monte Carlo {spread:.2f} ps, hand {hand:.2f} ps"


@pytest.mark.parametrize("edge", listed_misses(
    rise="3.57 ps, is 4.3 times the input inverter's hand figure, 0.82 ps",
    fall="3.54 ps, is 4.7 times the input inverter's hand figure, 0.76 ps"))
def test_hand_aperture_sigma_within_a_factor_of_two_of_the_monte_carlo(edge):
    table, samples, trip = recorded()
    value = size().value
    sigma = sampler_table.trip_sigma_mv(value("input_n_um"), value("input_p_um"), trip["gm_n_us"], trip["gm_p_us"])
    hand = sampler_table.hand_aperture_ps(sigma, table["corners"]["tt_27"][f"slope_{edge}_mv_ps"])
    assert_near_monte_carlo(samples, edge, hand)


@pytest.mark.parametrize("edge", listed_misses(
    rise="3.57 ps, is 2.4 times the root sum of the input inverter, master, gate and clock terms, 1.50 ps",
    fall="3.54 ps, is 2.3 times the root sum of the input inverter, master, gate and clock terms, 1.55 ps"))
def test_root_sum_of_every_term_within_a_factor_of_two_of_the_monte_carlo(edge):
    table, samples, trip = recorded()
    slopes = sampler_table.read_slopes()["edges"][edge]
    terms = sampler_table.hand_terms(edge, size().value, trip, slopes, table["corners"]["tt_27"][f"slope_{edge}_mv_ps"])
    assert_near_monte_carlo(samples, edge, sampler_table.root_sum_ps(terms))
