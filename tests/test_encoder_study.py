# ============================================================================
# test_encoder_study.py : encoder study figures, decks and summary
# ============================================================================
import pytest

from jiatap.sim import SimError

from .conftest import CASES, ROOT, load_bench

study = load_bench("encoder_study")


def case(name):
    return CASES / f"encoder_study_{name}_log.txt"


# ---------------------------------------------------------------- figures

def test_good_log_reads_every_figure():
    figures = study.read(case("good"), study.KEYS, 33)
    assert figures["mismatches"] == 0
    assert figures["latch_margin_ps"] == pytest.approx(154.7)


def test_mismatches_are_a_result_not_a_failure():
    assert study.read(case("three"), study.KEYS, 33)["mismatches"] == 3
    assert study.read(case("all"), study.KEYS, 33)["mismatches"] == 33


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_garbled_or_missing_figure_fails(name):
    with pytest.raises(SimError):
        study.read(case(name), study.KEYS, 33)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        study.read(tmp_path / "ngspice.log", study.KEYS, 33)


@pytest.mark.parametrize("name, message", [
    ("words", "applied 32 words"),
    ("fraction", "whole count"),
    ("excess", "outside 0 to 33"),
    ("timing", "bench timing"),
])
def test_run_that_broke_the_bench_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.read(case(name), study.KEYS, 33)


def test_deck_of_other_words_fails():
    with pytest.raises(study.StudyError, match="applied 33 words, not 64"):
        study.read(case("good"), study.KEYS, 64)


def test_float_figures():
    assert study.read(case("float"), study.FLOAT_KEYS)["idd_na"] == pytest.approx(13.04)
    with pytest.raises(SimError):
        study.read(case("float_missing"), study.FLOAT_KEYS)


# ---------------------------------------------------------------- picks

@pytest.mark.parametrize("margins, corner", [((150.0, 190.0), "a"), ((190.0, 150.0), "b")])
def test_least_margin_in_either_order(margins, corner):
    rows = [{"corner": "a", "latch_margin_ps": margins[0]}, {"corner": "b", "latch_margin_ps": margins[1]}]
    assert study.least(rows, "latch_margin_ps")["corner"] == corner


def test_least_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.least([], "latch_margin_ps")


def timing_row(name, **values):
    row = {"case": name, **{key: 100.0 for key in study.TIMING}}
    row.update(values)
    return row


@pytest.mark.parametrize("usual, error", [
    (dict(evaln_ns=101.0, evaluate_ps=98.0), 2.0),
    (dict(evaln_ns=98.0, evaluate_ps=101.0), 2.0),
])
def test_step_error_takes_the_largest_difference(usual, error):
    rows = [timing_row("encoder_words_tt_27", **usual), timing_row("step_check_tt_27")]
    assert study.step_error(rows) == pytest.approx(error)


# ---------------------------------------------------------------- decks

def test_wrapped_deck_includes_header_and_cells_after_its_title(tmp_path):
    target = study.wrapped(ROOT / "benches" / "encoder_words.sp", tmp_path / "run.sp", "4p")
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* encoder_words.sp : ")
    assert lines[1:3] == [".include header.sp", ".include cells.spice"]
    assert [line for line in lines if line.startswith("tran ")] == ["tran 0.005n 117.1n 0 4p"]


def test_deck_without_a_ceiling_fails(tmp_path):
    with pytest.raises(study.StudyError, match="ceiling"):
        study.wrapped(CASES / "encoder_study_no_ceiling.sp", tmp_path / "run.sp", "4p")


def test_stale_committed_deck_fails(monkeypatch, tmp_path):
    stale = tmp_path / "encoder.sp"
    stale.write_text("* encoder.sp : an older deck\n.end\n")
    monkeypatch.setitem(study.encoder_deck.DECKS, "encoder", stale)
    with pytest.raises(study.StudyError, match="stale"):
        study.fresh_decks()


# ---------------------------------------------------------------- summary

def test_summary_names_the_run_and_every_deck():
    timing = {key: 100.0 for key in study.TIMING}
    rows = [{"case": "encoder_full1_tt_27", "deck": "encoder_full1.sp", "corner": "tt_27", "seconds": 10.0,
             "words": 514.0, "mismatches": 0.0, **timing},
            {"case": "encoder_ss_-40", "deck": "encoder.sp", "corner": "ss_-40", "seconds": 5.0,
             "words": 64.0, "mismatches": 1.0, **timing, "latch_margin_ps": 90.0},
            {"case": "encoder_words_tt_27", "deck": "encoder_words.sp", "corner": "tt_27", "seconds": 3.0,
             "words": 33.0, "mismatches": 0.0, **timing},
            {"case": "step_check_tt_27", "deck": "encoder_words.sp, 4 ps step", "corner": "tt_27", "seconds": 9.0,
             "words": 33.0, "mismatches": 0.0, **timing}]
    floats = [{"case": "float_ff_125", "corner": "ff_125", "seconds": 1.0, "window_v": 1.24, "bitline_v": 0.04,
               "code_v": 0.0, "idd_na": 13.0}]
    record = {"run": "encoder-20261223-0000", "workers": 2, "wall": 60.0, "rows": rows, "floats": floats,
              "word_ns": 0.785, "word_corner": "ff_27"}
    text = study.summary(record)
    assert "# Encoder study, run encoder-20261223-0000" in text
    assert "| encoder.sp | ss, -40 C | 64 | 1 | 5 |" in text
    assert "The least latch margin is 90.0 ps at ss, -40 C." in text
    assert "took 28 core-seconds" in text
