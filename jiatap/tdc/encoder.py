# ============================================================================
# encoder.py : reference model of the thermometer-to-binary encoder
# ============================================================================
from jiatap.tdc.sizing import CODE_BITS, STAGES

# t33 and t34 read as zero
BEYOND = 2


class EncoderError(ValueError):
    pass


def bits(word):
    """The taps t1..t32 of a word given as '0'/'1' text or a sequence of 0 and 1, t1 first."""
    if isinstance(word, str):
        if len(word) != STAGES or set(word) - {"0", "1"}:
            raise EncoderError(f"word {word!r} is not {STAGES} characters of 0 and 1")
        return tuple(int(bit) for bit in word)
    try:
        taps = tuple(word)
    except TypeError:
        raise EncoderError(f"word {word!r} is neither text nor a sequence of bits") from None
    if len(taps) != STAGES or any(isinstance(bit, bool) or not isinstance(bit, int) or bit not in (0, 1) for bit in taps):
        raise EncoderError(f"word {word!r} is not {STAGES} bits of 0 and 1")
    return tuple(int(bit) for bit in taps)


def word_lines(word):
    """Raised word lines: h_k = t_k and not t_(k+1) and not t_(k+2), k from 1."""
    taps = bits(word) + (0,) * BEYOND
    return [k for k in range(1, STAGES + 1) if taps[k - 1] and not taps[k] and not taps[k + 1]]


def code(word):
    """The precharged NOR ROM's output: the bitwise OR of the codes of every raised word line."""
    result = 0
    for line in word_lines(word):
        result |= line
    return result


def code_bits(word):
    """CODE0..CODE5 of a word, CODE0 first."""
    value = code(word)
    return tuple(value >> bit & 1 for bit in range(CODE_BITS))


# ---------------------------------------------------------------- word sets

def thermometer(ones):
    if isinstance(ones, bool) or not isinstance(ones, int) or not 0 <= ones <= STAGES:
        raise EncoderError(f"a thermometer word has 0 to {STAGES} ones, not {ones!r}")
    return "1" * ones + "0" * (STAGES - ones)


def thermometer_words():
    return [thermometer(ones) for ones in range(STAGES + 1)]


def bubble_distances():
    """Every single-bubble word with its bubble's distance from the edge, in taps.

    The flipped tap of thermometer word n is counted from the edge between
    taps n and n+1, so taps n and n+1 lie at distance 1 and give thermometer
    words. A word reached from two thermometer words keeps the nearer edge.
    """
    thermometers = set(thermometer_words())
    found = {}
    for ones in range(STAGES + 1):
        base = list(thermometer(ones))
        for tap in range(1, STAGES + 1):
            flipped = base.copy()
            flipped[tap - 1] = "1" if flipped[tap - 1] == "0" else "0"
            word = "".join(flipped)
            if word in thermometers:
                continue
            distance = ones + 1 - tap if tap <= ones else tap - ones
            found[word] = min(distance, found.get(word, distance))
    return found


def bubble_words(reach=None):
    """Single-bubble words, each once, all of them or those whose bubble lies within reach taps of the edge."""
    if reach is not None and (isinstance(reach, bool) or not isinstance(reach, int) or reach < 1):
        raise EncoderError(f"reach {reach!r} is not a whole count of taps")
    return [word for word, distance in bubble_distances().items() if reach is None or distance <= reach]
