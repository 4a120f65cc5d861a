<!-- ==========================================================================
     encoder.md : encoder against the reference encoder, run encoder-20261223-2126
     written by benches/encoder_study.py
     ========================================================================== -->
# Encoder study, run encoder-20261223-2126

Figures from run encoder-20261223-2126, `python3 benches/encoder_study.py`, ngspice 45, the schematic netlist of xschem/encoder.sch as built from the sizing at this change. The 11 ngspice runs took 5304 core-seconds and 46.9 minutes of wall time, at most 2 at a time, one thread each.

## 1 Bench

The decks are written by benches/encoder_deck.py from the reference encoder (jiatap/tdc/encoder.py). Each word gets one cycle of 3.5 ns. The stop enters a copy of the residue generator's timing chain (its NOR, the smallest inverters with their 5 fF capacitors, and the gates that make `EVALN` and `LATCH`), and falls 2.5 ns later as the clear. Every tap is a source standing for the sampler's slave node, followed by the sampler's own output inverters, and switches 0.785 ns after the stop, the sizing's settled words at ff_27, where they come closest to the eval net. `CODE` is read after the latch has closed and again after the next stop, while the bit lines precharge. A word is a mismatch if either reading differs from the reference in any bit or leaves a bit between 10 % and 90 % of `VDD`. Every `CODE` output carries 5 fF.

## 2 Mismatches

The table below gives every deck run with its words, mismatches and cost.

| Deck | Corner | Words | Mismatches | Core-seconds |
| --- | --- | ---: | ---: | ---: |
| encoder_full1.sp | tt, 27 C | 514 | 0 | 1904 |
| encoder_full2.sp | tt, 27 C | 513 | 0 | 1910 |
| encoder.sp | tt, 27 C | 64 | 0 | 247 |
| encoder.sp | ss, -40 C | 64 | 0 | 228 |
| encoder.sp | ff, 125 C | 64 | 0 | 220 |
| encoder_words.sp | tt, 27 C | 33 | 0 | 107 |
| encoder_words.sp | ss, -40 C | 33 | 0 | 130 |
| encoder_words.sp | ff, 125 C | 33 | 0 | 109 |
| encoder_words.sp, 4 ps step | tt, 27 C | 33 | 0 | 428 |

The two full decks apply the 33 thermometer words each and split the 961 single-bubble words between them. Together they gave 0 mismatches at tt, 27 C. The step check is encoder_words.sp again with the time step capped at 4 ps instead of 20 ps.

## 3 Timing

The table below gives the timing of the word of code 31, whose five bit lines fall, from the stop flip-flop's output (`EVALN`, latch open and close) and from `EVALN` (`CODE` settled). The latch margin runs from the last `CODE` edge to the latch's close, so it leaves out the latch's own two inverters. encoder_words.sp applies the same first 33 words and gave the same figures.

| Deck | Corner | EVALN (ns) | Latch open (ns) | Latch closed (ns) | EVALN to CODE (ps) | Latch margin (ps) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| encoder.sp | tt, 27 C | 0.976 | 1.053 | 1.658 | 527.4 | 154.7 |
| encoder.sp | ss, -40 C | 1.141 | 1.231 | 1.937 | 641.1 | 154.4 |
| encoder.sp | ff, 125 C | 0.847 | 0.910 | 1.446 | 435.4 | 164.2 |
| encoder_words.sp, 4 ps step | tt, 27 C | 0.970 | 1.047 | 1.649 | 524.3 | 154.2 |

The least latch margin is 154.4 ps at ss, -40 C. The timing figures of the step check differ from those at 20 ps by at most 0.61 %.

## 4 Floating bit lines

benches/encoder_float.sp applies the all-zero word and holds `EVALN` low for 2 us, as the chain does while `PD` is high, so every bit line floats. The table below gives bit line 0 (16 pull-downs) 1 ns after the eval net rises and after 2 us, `CODE0` after 2 us, and the supply current over the last 100 ns. Its time step is capped at 1 ns.

| Corner | Bit line at 1 ns (V) | Bit line at 2 us (V) | CODE0 at 2 us (V) | Supply (nA) |
| --- | ---: | ---: | ---: | ---: |
| tt, 27 C | 1.247 | 1.206 | 0.0000 | 6.4 |
| ff, 125 C | 1.239 | 0.039 | 0.0000 | 792.1 |
