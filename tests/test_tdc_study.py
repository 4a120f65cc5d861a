# ============================================================================
# test_tdc_study.py : deck, levels and conversion checks of the top study
# ============================================================================
import re

import pytest

from jiatap import sim

from .conftest import load_bench

study = load_bench("tdc_study")

HIGH, LOW = 1.2, 0.0


def word(ones):
    return "1" * ones + "0" * (32 - ones)


def figures(codes=(2, 13, 24), words=None, aimed=(2, 13, 24), **changes):
    """Printed figures of a clean run, with levels for the given codes and words."""
    words = words or [word(code) for code in codes]
    values = {"hold_ns": 1025.3, "vbn_v": 0.45, "vbp_v": 0.62, "valid_v": 0.001, "simulated_ns": 1116.0}
    for hit, (code, taps) in enumerate(zip(codes, words), start=1):
        values.update({f"interval{hit}_ps": study.aimed_interval_ps(aimed[hit - 1]), f"stop{hit}_ps": 499.4,
                       f"valid{hit}_ps": 1757.0})
        values.update({f"code{hit}_b{bit}": HIGH if code >> bit & 1 else LOW for bit in range(6)})
        values.update({f"word{hit}_t{tap}": HIGH if taps[tap - 1] == "1" else LOW for tap in range(1, 33)})
    values.update(changes)
    return values


def log(values):
    return "\n".join(f"{name} = {value:g}" for name, value in values.items()) + "\n"


def test_clean_run_reads_codes_words_and_counts():
    rows = study.conversions(figures())
    assert [row["code"] for row in rows] == [2, 13, 24]
    assert [row["ones"] for row in rows] == [2, 13, 24]
    assert [row["reference"] for row in rows] == [2, 13, 24]


def test_log_round_trip_and_garbled_or_missing_figures_fail():
    text = log(figures())
    assert study.conversions(sim.parse_figures(text, study.keys()))[1]["code"] == 13
    with pytest.raises(sim.SimError, match="cannot read"):
        sim.parse_figures(text.replace("code2_b0 = 1.2", "code2_b0 = failed"), study.keys())
    with pytest.raises(sim.SimError, match="word3_t17 not printed"):
        sim.parse_figures(re.sub(r"^word3_t17 = .*\n", "", text, flags=re.M), study.keys())


def test_levels_just_past_each_limit():
    # 0.2 and 0.8 of 1.2 V are 0.24 and 0.96 V, the rails' margin 0.12 V
    assert study.level("x", 0.2399) == 0
    assert study.level("x", 0.9601) == 1
    for volts in (0.2401, 0.9599):
        with pytest.raises(study.StudyError, match="neither low nor high"):
            study.level("x", volts)
    assert study.level("x", -0.1199) == 0
    for volts in (-0.1201, 1.3201, -1.0):
        with pytest.raises(study.StudyError, match="outside the rails"):
            study.level("x", volts)


def test_an_undecided_code_bit_fails():
    with pytest.raises(study.StudyError, match="code3_b4 = 0.6"):
        study.conversions(figures(code3_b4=0.6))


def test_stop_outside_one_period_fails():
    assert study.conversions(figures(stop1_ps=1999.9))[0]["stop_ps"] == 1999.9
    for late in (2000.1, -5.0):
        with pytest.raises(study.StudyError, match="STOP of hit 1"):
            study.conversions(figures(stop1_ps=late))


def test_start_without_hold_or_with_valid_high_fails():
    with pytest.raises(study.StudyError, match="hold ended"):
        study.conversions(figures(hold_ns=-0.5))
    with pytest.raises(study.StudyError, match="VALID was high"):
        study.conversions(figures(valid_v=1.19))


def test_code_against_the_reference_encoder_in_both_orders():
    # CODE 12 or 14 read from the ROM, the samplers holding 13 ones
    for code in (12, 14):
        rows = study.conversions(figures(codes=(2, code, 24), words=[word(2), word(13), word(24)]))
        assert rows[1]["reference"] == 13
        assert [text for text in study.misses(rows) if "reference encoder" in text] == \
               [f"hit 2: CODE {code} against 13 from the reference encoder on the samplers' word"]


def test_a_bubble_is_listed_and_the_rom_reads_it():
    # ones at taps 1 to 11 and 13: the hole at tap 12 lies next to the edge, so only word line 13 rises
    bubbled = word(13)[:11] + "01" + word(13)[13:]
    rows = study.conversions(figures(words=[word(2), bubbled, word(24)]))
    assert rows[1]["reference"] == 13 and rows[1]["ones"] == 12
    assert any("not a thermometer word" in text for text in study.misses(rows))


def test_expected_codes_by_hand():
    # 350.8 ps threshold, 66.09 ps LSB: 449.9 ps lies 1.5 LSB past tap 1
    assert study.expected_code(449.9) == 2
    assert study.expected_code(350.8) == 1
    assert study.expected_code(350.7) == 0
    assert study.expected_code(5000.0) == 32
    assert study.aimed_interval_ps(13) == pytest.approx(1176.925)


def test_code_one_or_two_off_the_stop_path_figures():
    # hit 1 aimed at code 2: codes 1 and 3 pass, codes 0 and 4 are listed
    for code in (1, 3):
        assert not study.misses(study.conversions(figures(codes=(code, 13, 24))))
    for code in (0, 4):
        rows = study.conversions(figures(codes=(code, 13, 24)))
        assert study.misses(rows) == [f"hit 1: CODE {code} lies more than one code from the 2 of the stop path "
                                      "figures"]


DECK = """* title
.param bit0=1
.param interval1=0.45n
.param tmax=4p
V1 a 0 {bit0}
"""


def test_deck_takes_the_values_and_the_includes_after_its_title():
    text = study.compose(DECK, {"bit0": 0, "interval1": 1.15e-9})
    assert text.splitlines() == ["* title", ".include header.sp", ".include cells.spice", ".param bit0=0",
                                 ".param interval1=1.15e-09", ".param tmax=4p", "V1 a 0 {bit0}"]


def test_deck_without_the_parameter_twice_or_without_a_title_fails():
    with pytest.raises(study.StudyError, match="no .param line for bit2"):
        study.compose(DECK, {"bit2": 1})
    with pytest.raises(study.StudyError, match="sets bit0 twice"):
        study.compose(DECK + ".param bit0=0\n", {"bit0": 1})
    with pytest.raises(study.StudyError, match="title line"):
        study.compose(DECK.split("\n", 1)[1], {"bit0": 1})


def test_committed_deck_sets_every_value_the_study_gives():
    text = study.compose(study.DECK.read_text(), {**study.trim_bits(3), "interval1": 1e-10, "interval2": 1e-10,
                                                  "interval3": 1e-10})
    assert ".param bit0=1" in text and ".param bit2=0" in text
    for name in study.keys():
        if name.startswith(("code", "word")):
            assert f'echo "{name.rsplit("_", 1)[0]}_{name.rsplit("_", 1)[1][0]}$' in text, name
        else:
            assert f'echo "{name} = $&{name}"' in text, name


def test_trim_code_out_of_range_fails():
    assert study.trim_bits(6) == {"bit0": 0, "bit1": 1, "bit2": 1}
    for code in (8, -1, True):
        with pytest.raises(study.StudyError, match="trim code"):
            study.trim_bits(code)


def test_summary_names_the_corner_and_a_step_other_than_the_usual():
    assert study.summary_path("tt_27", 4.0).name == "tdc_conversion.md"
    assert study.summary_path("tt_27", 20.0).name == "tdc_conversion_step20ps.md"
    assert study.summary_path("ss_-40", 4.0).name == "tdc_conversion_ss_-40.md"


def test_summary_lists_the_misses_and_the_cost():
    values = figures(codes=(2, 12, 24), words=[word(2), word(13), word(24)])
    text = study.summary("tdc-conversion-test", "tt_27", 3, "trim-test", values,
                         study.conversions(values), 17856.0)
    assert "16.00 core-seconds per simulated ns" in text
    assert "Miss: hit 2: CODE 12 against 13 from the reference encoder on the samplers' word." in text
