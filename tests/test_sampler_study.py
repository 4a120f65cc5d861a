# ============================================================================
# test_sampler_study.py : sampler bench deck, decisions and figures
# ============================================================================
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from jiatap.sim import SimError
from jiatap.tdc import sampler_table
from jiatap.tdc.bisection import Bracket

from .conftest import ROOT, load_bench




study = load_bench("sampler_study")
DECK = ROOT / "benches" / "sampler.sp"
VDD = 1.2


def job(folder="run", **values):
    return SimpleNamespace(folder=Path(folder), values=values, params={})


# ---------------------------------------------------------------- deck

def test_deck_title_threads_and_figures():
    deck = DECK.read_text()
    assert deck.splitlines()[0].startswith("* sampler.sp : ")
    assert re.search(r"^set num_threads=1$", deck, re.M)
    for key in study.OUTPUT_KEYS:
        assert re.search(rf'^\s*echo "{key} = \$&{key}"$', deck, re.M), key


def test_deck_places_one_measured_sampler_three_clock_loads_and_two_tap_loads():
    deck = DECK.read_text()
    samplers = re.findall(r"^(X\w+)\s+(\w+)\s+(\w+)\s+.*\bsampler$", deck, re.M)
    assert [name for name, _, _ in samplers] == ["XS", "XL1", "XL2", "XL3", "XTA", "XTC"]
    assert sum(clock == "ckn" for _, _, clock in samplers) == 4
    assert [data for _, data, _ in samplers].count("d") == 1
    assert all(clock == "vdd" for name, _, clock in samplers if name in ("XTA", "XTC"))


def test_deck_multiplies_nothing():
    assert set(re.findall(r"\bm=(\S+)", DECK.read_text())) <= {"1"}


# ---------------------------------------------------------------- decisions

@pytest.mark.parametrize("value, expected", [(1.081, 1), (0.119, 0), (1.2, 1), (0.0, 0)])
def test_level_inside_the_rail_bands(value, expected):
    assert study.level(job(q_end=value), "q_end") == expected


@pytest.mark.parametrize("value", [1.079, 0.121, 0.6])
def test_level_just_outside_the_rail_bands_fails(value):
    with pytest.raises(SimError, match="neither high nor low"):
        study.level(job(q_end=value), "q_end")


@pytest.mark.parametrize("data, before, end, expected", [
    ("rise", 0.0, VDD, True), ("rise", 0.0, 0.0, False), ("fall", VDD, 0.0, True), ("fall", VDD, VDD, False),
])
def test_capture_is_judged_on_the_new_value(data, before, end, expected):
    assert study.captured(job(q_before=before, q_end=end), data) is expected


@pytest.mark.parametrize("data, before", [("rise", VDD), ("fall", 0.0)])
def test_capture_without_the_old_value_fails(data, before):
    with pytest.raises(SimError, match="old value"):
        study.captured(job(q_before=before, q_end=VDD), data)


def test_capture_with_a_missing_figure_fails():
    with pytest.raises(KeyError):
        study.captured(job(q_before=0.0), "rise")


CLOCKS = {"slope_db": -2.27e10, "slope_ckn": -1.42e10, "slope_c1": 1.74e10, "slope_c2": -2.24e10,
          "slope_c3": 3.84e10}


def output_job(data, slope, before=None, end=None, clocks=None):
    rise = data == "rise"
    made = job(f"{data}", t_d=0.9e-9, t_back=1.9e-9, t_ckn=1.24e-9, t_q=1.47e-9, slope_d=slope,
               q_before=(0.0 if rise else VDD) if before is None else before,
               q_end=(VDD if rise else 0.0) if end is None else end, **(CLOCKS if clocks is None else clocks))
    made.params = {"t_data": 0.6e-9, "t_back": 1.5e-9}
    return made


def test_output_figures_give_delay_slope_and_path_delays():
    figures = study.output_figures({("tt_27", "rise"): output_job("rise", 1.37e10),
                                    ("tt_27", "fall"): output_job("fall", -1.47e10)})["tt_27"]
    assert figures["clk_to_q_rise_ps"] == pytest.approx(230.0)
    assert figures["slope_rise_mv_ps"] == pytest.approx(13.7)
    assert figures["slope_fall_mv_ps"] == pytest.approx(14.7)
    assert figures["delays_rise"]["data"] == pytest.approx(0.29e-9)
    assert figures["delays_rise"]["clock"] == pytest.approx(1.24e-9 - study.T_CLOCK - study.EDGE / 2)


def test_output_figures_give_the_slopes_inside_the_sampler_in_mv_per_ps():
    figures = study.output_figures({("tt_27", "rise"): output_job("rise", 1.37e10)})["tt_27"]
    assert figures["clocks_rise"] == pytest.approx({"slope_db": 22.7, "slope_ckn": 14.2, "slope_c1": 17.4,
                                                    "slope_c2": 22.4, "slope_c3": 38.4})


def test_output_without_a_clock_slope_fails():
    clocks = dict(CLOCKS)
    del clocks["slope_c3"]
    with pytest.raises(KeyError):
        study.output_figures({("tt_27", "rise"): output_job("rise", 1.37e10, clocks=clocks)})


@pytest.mark.parametrize("data, slope", [("rise", -1.37e10), ("fall", 1.47e10)])
def test_output_with_the_data_moving_the_wrong_way_fails(data, slope):
    with pytest.raises(SimError, match="wrong way"):
        study.output_figures({("tt_27", data): output_job(data, slope)})


def test_output_that_did_not_capture_fails():
    with pytest.raises(SimError, match="did not capture"):
        study.output_figures({("tt_27", "rise"): output_job("rise", 1.37e10, end=0.0)})


# ---------------------------------------------------------------- brackets to figures

def bracket(decision, low_values, high_values):
    return Bracket(0.0, 1.0, job("low", **low_values), job("high", **high_values), decision)


@pytest.mark.parametrize("decision, expected", [(True, -23.0), (False, -22.5)])
def test_aperture_is_read_on_the_capturing_end(decision, expected):
    found = bracket(decision, {"t_d": 1.218e-9, "t_ckn": 1.241e-9}, {"t_d": 1.2185e-9, "t_ckn": 1.241e-9})
    assert study.aperture_of(found) == pytest.approx(expected)


@pytest.mark.parametrize("decision, expected", [(False, 1.5), (True, 1.0)])
def test_hold_is_read_on_the_keeping_end(decision, expected):
    found = bracket(decision, {"t_back": 1.242e-9, "t_ckn": 1.241e-9}, {"t_back": 1.2425e-9, "t_ckn": 1.241e-9})
    assert study.hold_of(found) == pytest.approx(expected)


def draws(*samples):
    return {f"seed{index:02d}_rise": SimpleNamespace(jobs=[job(vbn_v=value) for value in values])
            for index, values in enumerate(samples, 1)}


def test_draws_kept_through_each_bisection():
    study.check_draws(draws([0.4510, 0.4510], [0.4530, 0.4530]))


def test_draw_that_moves_within_a_sample_fails():
    with pytest.raises(SimError, match="did not draw the same devices"):
        study.check_draws(draws([0.4510, 0.451002], [0.4530, 0.4530]))


def test_samples_that_all_draw_alike_fail():
    with pytest.raises(SimError, match="drew nothing"):
        study.check_draws(draws([0.4510], [0.4510]))


# ---------------------------------------------------------------- netlists and files

NETLIST = """** sch_path: sampler.sch
**.subckt sampler D CKN Q QN
*+ VDD VSS
XMN QN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
**.ends
.end
"""


def test_top_subcircuit_is_opened():
    text = study.open_top(NETLIST, "sampler")
    assert ".subckt sampler D CKN Q QN\n+ VDD VSS" in text
    assert re.search(r"^\.ends$", text, re.M) and not re.search(r"^\.end$", text, re.M)


@pytest.mark.parametrize("text", [NETLIST.replace("**.subckt", "*.subckt"), NETLIST.replace("**.ends", ""),
                                  NETLIST + NETLIST])
def test_netlist_without_exactly_one_top_fails(text):
    with pytest.raises(study.StudyError, match="exactly one top subcircuit"):
        study.open_top(text, "sampler")


def test_written_table_reads_back(tmp_path):
    rows = [{"corner": corner, **{name: -1.5 if "aperture" in name or "hold" in name else 2.25
                                  for name in sampler_table.COLUMNS[1:]}} for corner in study.CORNERS]
    path = tmp_path / "sampler.csv"
    study.write_csv(path, "# sampler figures at every corner, written by benches/sampler_study.py, "
                          "run sampler-study-20261201-0900", sampler_table.COLUMNS, rows)
    table = sampler_table.read_table(path)
    assert table["corners"]["ff_27"]["hold_rise_ps"] == -1.5
    assert table["corners"]["ff_27"]["slope_fall_mv_ps"] == 2.25
