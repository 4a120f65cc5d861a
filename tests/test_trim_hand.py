# ============================================================================
# test_trim_hand.py : trim hand check on bench logs
# ============================================================================
import re
import sys

import pytest

from jiatap.primitives.mirror import params_from, port_names
from jiatap.tdc.sizing import trim_mirror

from .conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import trim_hand as hand  # noqa: E402

NOMINAL = CASES / "trim_bench_tt27.txt"
DECK = ROOT / "benches" / "trim.sp"


def figures(**changed):
    values = {"in_ua": 10.5, "code_error_pct": 0.0}
    values.update({f"code{code}_ua": hand.units(code) * 1.5 for code in hand.CODES})
    values.update(changed)
    return values


def edited(tmp_path, text, **changed):
    """The nominal log with some figures printed anew."""
    for name, value in changed.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- hand count

def test_units_from_the_bits_of_every_code():
    # 4 + bit 0 + 2 x bit 1 + 4 x bit 2
    assert [hand.units(code) for code in hand.CODES] == [4, 5, 6, 7, 8, 9, 10, 11]


@pytest.mark.parametrize("code", [-1, 8, 2.0, True, "3"])
def test_code_outside_three_bits_is_refused(code):
    with pytest.raises(hand.HandError, match="trim code"):
        hand.units(code)


def test_counts_match_the_cell_entry_and_the_deck():
    params = params_from("mirror_trim")
    weights = dict(zip(port_names(params)[1:], params.outputs))
    assert params.reference == hand.REFERENCE
    assert weights == {"BASE": hand.BASE, "OUT1": 1, "OUT2": 2, "OUT4": 4}
    assert trim_mirror() == (hand.REFERENCE, hand.BASE, (1, 2, 4))
    deck = DECK.read_text()
    assert re.search(rf"^let reference = {hand.REFERENCE}$", deck, re.M)
    assert re.search(rf"^let base = {hand.BASE}$", deck, re.M)


def test_exact_currents_agree():
    rows, worst, inside, agrees = hand.compare(figures())
    assert [row[1] for row in rows] == [4, 5, 6, 7, 8, 9, 10, 11]
    assert all(row[2] == pytest.approx(row[1]) for row in rows)
    assert inside and agrees


# 1.5 uA a unit: code 3 is 7 units, 10.5 uA
@pytest.mark.parametrize("scale, inside", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_code_just_past_the_tolerance_fails_both_ways(scale, inside):
    error = abs(scale - 1) * 100
    rows, worst, within, agrees = hand.compare(figures(code3_ua=10.5 * scale, code_error_pct=error))
    assert worst[0] == 3
    assert worst[3] == pytest.approx(scale - 1)
    assert (within, agrees) == (inside, True)


# unequal errors on two codes, the larger one first and then last
@pytest.mark.parametrize("first, last, worst", [(1.03, 1.02, 1), (1.02, 1.03, 6), (0.97, 1.02, 1),
                                                (1.02, 0.97, 6)])
def test_worst_code_is_found_in_either_order(first, last, worst):
    changed = {"code1_ua": 7.5 * first, "code6_ua": 15.0 * last, "code_error_pct": 3.0}
    _, found, inside, agrees = hand.compare(figures(**changed))
    assert found[0] == worst
    assert abs(found[3]) == pytest.approx(0.03)
    assert inside and agrees


@pytest.mark.parametrize("printed, agrees", [(2.009, True), (1.991, True), (2.011, False), (1.989, False)])
def test_bench_worst_error_must_agree(printed, agrees):
    _, _, inside, agreed = hand.compare(figures(code0_ua=6.0 * 1.02, code_error_pct=printed))
    assert inside
    assert agreed is agrees


def test_input_without_current_is_refused():
    with pytest.raises(hand.HandError, match="positive"):
        hand.compare(figures(in_ua=0.0))


# ---------------------------------------------------------------- bench logs

def test_extracted_log_agrees(capsys):
    assert hand.main(["check", str(NOMINAL)]) == 0
    assert "codes agree with their unit counts within 5%" in capsys.readouterr().out


def test_swapped_bits_fail(capsys):
    # OUT1 drawn with weight 2 and OUT2 with weight 1: codes 1, 2, 5 and 6 move
    assert hand.main(["check", str(CASES / "trim_bench_swapped.txt")]) == 1
    out = capsys.readouterr().out
    assert "codes disagree" in out
    assert "at code 1" in out


@pytest.mark.parametrize("scale, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_log_with_a_code_just_past_the_tolerance_fails(tmp_path, scale, passes):
    text = NOMINAL.read_text()
    reference = float(re.search(r"^in_ua = (\S+)$", text, re.M).group(1))
    path = edited(tmp_path, text, code4_ua=f"{reference / 7 * 8 * scale:.7g}",
                  code_error_pct=f"{abs(scale - 1) * 100:.4f}")
    assert (hand.main(["check", str(path)]) == 0) is passes


def test_missing_garbled_doubled_and_cut_logs_fail(tmp_path, capsys):
    assert hand.main(["check", str(tmp_path / "absent.log")]) == 1
    assert hand.main(["check", str(CASES / "trim_bench_garbled.txt")]) == 1
    text = NOMINAL.read_text()
    doubled = tmp_path / "doubled.log"
    doubled.write_text(text + "code5_ua = 13.3753\n")
    assert hand.main(["check", str(doubled)]) == 1
    cut = tmp_path / "cut.log"
    cut.write_text(re.sub(r"^code7_ua = .*$", "", text, flags=re.M))
    assert hand.main(["check", str(cut)]) == 1
    out = capsys.readouterr().out
    assert out.count("error:") == 4
    assert "no bench log" in out and "cannot read" in out and "twice" in out and "code7_ua not printed" in out


def test_non_finite_figure_is_refused(tmp_path):
    path = edited(tmp_path, NOMINAL.read_text(), code2_ua="nan")
    assert hand.main(["check", str(path)]) == 1


def test_every_log_is_read_after_a_bad_one(tmp_path, capsys):
    assert hand.main(["check", str(tmp_path / "absent.log"), str(NOMINAL)]) == 1
    out = capsys.readouterr().out
    assert "error: no bench log" in out
    assert "codes agree" in out
