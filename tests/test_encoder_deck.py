# ============================================================================
# test_encoder_deck.py : encoder decks and their comparison with the reference
# ============================================================================
import re

import pytest

from jiatap.tdc import encoder
from jiatap.tdc.encoder import EncoderError

from .conftest import ROOT, run_deck

generator = None
VDD = 1.2


@pytest.fixture(scope="module", autouse=True)
def deck_module():
    global generator
    from .conftest import load_bench
    generator = load_bench("encoder_deck")


# ---------------------------------------------------------------- stand-ins

# level-1 devices in place of the kit's, so the bench's own chain runs in a moment
DEVICES = [
    ".model nch nmos level=1 vto=0.4 kp=300u tox=3n lambda=0.05 cbd=0.5f cbs=0.5f cgso=0.3n cgdo=0.3n",
    ".model pch pmos level=1 vto=-0.4 kp=120u tox=3n lambda=0.05 cbd=0.5f cbs=0.5f cgso=0.3n cgdo=0.3n",
    ".subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1", "M1 d g s b nch w={w} l={l}", ".ends",
    ".subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1", "M1 d g s b pch w={w} l={l}", ".ends",
]
PORTS = ([f"T{tap}" for tap in range(1, 33)] + [f"TB{tap}" for tap in range(1, 33)] + ["EVALN", "LATCH"]
         + [f"CODE{bit}" for bit in range(6)] + ["VDD", "VSS"])
WORDS = [encoder.thermometer(30), encoder.thermometer(31), encoder.thermometer(5), "1111001" + "0" * 25]
CODES = [30, 31, 5, 7]

# stand-in CODE edges after each stop (s): to zero as the latch opens, then the code
DIP, SETTLE, RAMP = 0.70e-9, 0.85e-9, 0.1e-9
LATER = 1.5e-9            # a changed level between the two reads


def stand_in(first, second=None, settle=None):
    """An encoder whose CODE pins step to first[i][bit] in cycle i and to second[i][bit] between the reads."""
    second = second or first
    settle = settle or {}
    lines = [f".subckt encoder {' '.join(PORTS)}", "Cev EVALN VSS 2f", "Cla LATCH VSS 2f"]
    for bit in range(6):
        points = ["0 0"]
        for index, (early, late) in enumerate(zip(first, second)):
            start = generator.cycle(index)
            middle = start + settle.get(bit, SETTLE)
            points += [f"{start + DIP:.5e} {points[-1].split()[1]}", f"{start + DIP + RAMP / 2:.5e} 0",
                       f"{middle - RAMP / 2:.5e} 0", f"{middle + RAMP / 2:.5e} {early[bit]:.4f}",
                       f"{start + LATER:.5e} {early[bit]:.4f}", f"{start + LATER + RAMP:.5e} {late[bit]:.4f}"]
        lines.append(f"V{bit} CODE{bit} VSS pwl(" + " ".join(points) + ")")
    return "\n".join(lines + [".ends"])


def levels(codes):
    return [[VDD * (code >> bit & 1) for bit in range(6)] for code in codes]


def run(tmp_path, encoder_text, words=WORDS):
    text = generator.deck("test", words)
    return run_deck(tmp_path, None, f".param vdd={VDD}", *DEVICES, encoder_text, deck=text)


# ---------------------------------------------------------------- committed decks

@pytest.mark.parametrize("name", ["encoder", "encoder_words"])
def test_committed_decks_are_the_generators_output(name):
    path = ROOT / "benches" / f"{name}.sp"
    assert path.read_text() == generator.deck(name, generator.word_sets(name))


def test_title_line_names_the_generator():
    first = (ROOT / "benches" / "encoder.sp").read_text().splitlines()[0]
    assert first == "* encoder.sp : encoder against the reference on 64 words, written by benches/encoder_deck.py"


def test_deck_places_the_cell_by_name_on_vdd_from_the_parameter():
    deck = (ROOT / "benches" / "encoder.sp").read_text()
    instance = re.search(r"^Xdut ((?:.*\n\+)*.*)$", deck, re.M).group(1).replace("\n+", " ").split()
    assert instance[-1] == "encoder"
    assert [net.upper() for net in instance[:-1]] == PORTS
    assert re.search(r"^Vdd vdd 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert not re.search(r"^\.(include|lib)\b", deck, re.M | re.I)
    assert set(re.findall(r"\bm=(\S+)", deck)) == {"1"}


def test_word_sets_hold_the_thermometer_words_and_the_bubbles():
    assert len(generator.word_sets("encoder_words")) == 33
    near = generator.word_sets("encoder")
    assert len(near) == 64 and near[33] == "01" + "0" * 30
    full = [word for name in generator.full_names() for word in generator.word_sets(name)[33:]]
    assert sorted(full) == sorted(encoder.bubble_words())


def test_expected_codes_come_from_the_reference():
    deck = (ROOT / "benches" / "encoder.sp").read_text()
    expected = {int(index): int(value) for index, value in re.findall(r"^let expected\[(\d+)\] = (\d+)$", deck, re.M)}
    # word 33 is 01000..., word 35 is 11010...
    assert expected[33] == 2 and expected[35] == 4 and expected[32] == 32
    assert 0 not in expected


def test_unknown_deck_and_garbled_word_fail():
    with pytest.raises(generator.DeckError):
        generator.word_sets("encoder_all")
    with pytest.raises(EncoderError):
        generator.deck("test", WORDS + ["1" * 31])


def test_deck_without_the_timed_word_fails():
    with pytest.raises(generator.DeckError, match="timed word"):
        generator.deck("test", WORDS[2:])


# ---------------------------------------------------------------- comparison

def test_right_codes_give_no_mismatch(tmp_path):
    figures, result = run(tmp_path, stand_in(levels(CODES)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["mismatches"] == 0
    assert figures["words"] == 4
    assert figures["timing_faults"] == 0


def test_one_wrong_bit_is_one_mismatch(tmp_path):
    figures, _ = run(tmp_path, stand_in(levels([30, 31, 4, 7])))
    assert figures["mismatches"] == 1


def test_code_lost_before_the_second_read_is_a_mismatch(tmp_path):
    figures, _ = run(tmp_path, stand_in(levels(CODES), levels([30, 31, 5, 5])))
    assert figures["mismatches"] == 1


# bit 1 of code 5 is 0 and bit 2 is 1; limits at 10 % and 90 % of VDD
@pytest.mark.parametrize("bit, level, mismatches", [
    (1, 0.108, 0), (1, 0.132, 1),
    (2, 1.092, 0), (2, 1.068, 1),
])
def test_levels_either_side_of_the_rail_bands(tmp_path, bit, level, mismatches):
    first = levels(CODES)
    first[2][bit] = level
    figures, _ = run(tmp_path, stand_in(first))
    assert figures["mismatches"] == mismatches


# word 1 (code 31) is timed on its latest falling bit line, in either order
@pytest.mark.parametrize("late", [0, 4])
def test_latch_margin_takes_the_latest_code_bit(tmp_path, late):
    figures, _ = run(tmp_path, stand_in(levels(CODES), settle={late: SETTLE + 0.2e-9}))
    (tmp_path / "base").mkdir()
    baseline, _ = run(tmp_path / "base", stand_in(levels(CODES)))
    assert baseline["latch_margin_ps"] - figures["latch_margin_ps"] == pytest.approx(200, abs=5)
    assert figures["evaluate_ps"] - baseline["evaluate_ps"] == pytest.approx(200, abs=5)


def test_clear_before_the_latch_closes_is_a_timing_fault(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "CLEAR", 0.5e-9)
    figures, _ = run(tmp_path, stand_in(levels(CODES)))
    assert figures["timing_faults"] >= 4


def test_missing_encoder_prints_no_comparison(tmp_path):
    figures, result = run(tmp_path, "")
    assert "mismatches" not in figures, result.stdout
