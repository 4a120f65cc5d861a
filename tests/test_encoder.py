# ============================================================================
# test_encoder.py : reference encoder worked by hand
# ============================================================================
import pytest

from jiatap.tdc import encoder
from jiatap.tdc.encoder import EncoderError


def word(head):
    """A 32-tap word from its first taps, the rest zero."""
    return head + "0" * (32 - len(head))


# ---------------------------------------------------------------- thermometer words

@pytest.mark.parametrize("head, expected", [
    ("", 0),
    ("1", 1),
    ("11", 2),
    ("11111", 5),
    ("1" * 16, 16),
    ("1" * 31, 31),
    ("1" * 32, 32),
])
def test_thermometer_word_gives_its_count_of_ones(head, expected):
    assert encoder.code(word(head)) == expected


def test_thermometer_word_raises_one_line_at_its_edge():
    assert encoder.word_lines(word("111")) == [3]
    assert encoder.word_lines(word("")) == []
    assert encoder.word_lines("1" * 32) == [32]


def test_code_bits_come_lsb_first():
    # 5 = 000101, 32 = 100000
    assert encoder.code_bits(word("11111")) == (1, 0, 1, 0, 0, 0)
    assert encoder.code_bits("1" * 32) == (0, 0, 0, 0, 0, 1)


def test_thermometer_words_are_33_in_order():
    words = encoder.thermometer_words()
    assert len(words) == 33
    assert words[0] == "0" * 32
    assert words[7] == "1111111" + "0" * 25
    assert words[32] == "1" * 32


# ---------------------------------------------------------------- bubbles

def test_far_bubble_raises_two_lines_and_the_rom_ors_them():
    # lines 4 (100) and 7 (111)
    assert encoder.word_lines(word("1111001")) == [4, 7]
    assert encoder.code(word("1111001")) == 7


@pytest.mark.parametrize("head, lines, expected", [
    ("01", [2], 2),                       # one bubble two taps past an empty word
    ("11101", [5], 5),                    # one at tap 5 of three ones: line 3 suppressed by t5
    ("1101", [4], 4),                     # the same pattern read as four ones with tap 3 cleared
    ("1" * 30 + "01", [32], 32),          # 32 ones with tap 31 cleared
])
def test_bubble_next_to_the_edge_stays_within_one_of_its_ones(head, lines, expected):
    assert encoder.word_lines(word(head)) == lines
    assert encoder.code(word(head)) == expected


@pytest.mark.parametrize("head, lines, expected", [
    ("1011111", [7], 7),                  # a zero deep inside the ones is always suppressed
    ("1" * 29 + "001", [29, 32], 61),     # 011101 | 100000
    ("1" * 20 + "0" * 10 + "10", [20, 31], 31),   # 010100 | 011111
    ("001", [3], 3),                      # a lone one three taps past an empty word
])
def test_bubble_far_from_the_edge(head, lines, expected):
    assert encoder.word_lines(word(head)) == lines
    assert encoder.code(word(head)) == expected


def test_every_single_bubble_word_is_listed_once():
    # 33 x 32 flips, less 64 that are thermometer words, less 31 words
    # reached from both n and n + 2 ones
    words = encoder.bubble_words()
    assert len(words) == 961
    assert len(set(words)) == 961
    assert not set(words) & set(encoder.thermometer_words())
    assert word("1111001") in words


def test_near_edge_bubbles_are_one_zero_between_ones_and_zeros():
    near = encoder.bubble_words(2)
    assert len(near) == 31
    assert near[0] == word("01")
    assert word("11101") in near
    assert word("1111001") not in near
    assert "1" * 30 + "01" in near


def test_near_edge_bubbles_give_a_code_within_one_of_their_ones():
    for bubble in encoder.bubble_words(2):
        assert abs(encoder.code(bubble) - bubble.count("1")) <= 1, bubble


# ---------------------------------------------------------------- refused words

@pytest.mark.parametrize("bad", [
    "1" * 31,
    "1" * 33,
    "1" * 31 + "2",
    "1" * 31 + " ",
    "",
    [1] * 31,
    [1] * 31 + [2],
    [True] * 32,
    [1.0] * 32,
    ["1"] * 32,
    None,
    17,
])
def test_garbled_word_fails(bad):
    with pytest.raises(EncoderError):
        encoder.code(bad)


def test_sequence_of_bits_reads_as_text():
    assert encoder.code([1, 1, 1, 1, 0, 0, 1] + [0] * 25) == 7


@pytest.mark.parametrize("bad", [0, -1, 1.5, True, "2"])
def test_reach_must_be_a_count_of_taps(bad):
    with pytest.raises(EncoderError):
        encoder.bubble_words(bad)


@pytest.mark.parametrize("bad", [-1, 33, True, 2.0])
def test_thermometer_count_outside_the_line_fails(bad):
    with pytest.raises(EncoderError):
        encoder.thermometer(bad)
