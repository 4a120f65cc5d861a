<!-- ==========================================================================
     taps.md : taps bench on the top schematic, nine corners
     ========================================================================== -->
# Taps bench on the top schematic

The `taps` bench (`benches/taps.sp` with `benches/taps_post.py`) was run on the
schematic of the top cell `tdc` at the nine corners, one corner to a command:
`signoff sim signoff/tdc.toml taps --corner CORNER --schematic -j 1 --out
build/signoff/taps-CORNER`, ngspice 45, at most three runs at a time on a
machine shared with other runs. The trim table is that of run
trim-study-20261223-0910 and the sampler apertures and hold times those of run
sampler-study-20261223-1434.

## 1 Method

At each corner the deck takes the operating point of the whole block at the
eight `TRIM` codes with `PD` low, each as a transient of 2 ps so that the
`.ic` lines hold the registers. It reads the bias nfet diode's current and
predicts the line delay of each code from a fit of the trim table at that
corner (a + b / I + c / I^2, within 0.58 % of every row). The kit's nmos oxide
factor and the temperature select the corner's coefficients, because the
current alone does not tell the corners apart. The largest code whose
predicted delay reaches 1.95 ns is tried first. The samplers load the line
1.05 to 1.77 % more than the trim table's 2 fF, so the prediction errs fast,
and a code whose line misses 2.0 ns is followed by one transient one code
slower.

The transient runs one hit at 300 ps and one `CLK` edge 4 ns later. The
start-up hold is not run: the operating point holds the hold's flip-flop at its
end, the arm, start and stop flip-flops cleared and `VALID` low. The deck
prints every tap's crossing at its sampler input from `HIT`, every `SCK`
clock's falling edge from `CLK`, and tap 1's trailing edge after `SCK0`. Tap 0
is the replica stage's, and the top loads it with a sampler whose clock is held
at `VDD`, so `theta_0` takes `SCK0`'s arrival and the falling aperture. The post
script computes the thresholds, the LSB, DNL and INL by the plan's formulas and
the hold margin of tap 1 less the sampler's hold time for falling data in either
state. It prints no offset, because the shortest accepted interval needs the
stop flip-flop's own bisection, which this bench does not run.

## 2 Figures

The table below gives the figures at each corner. Every run set all 32
samplers and started with the hold ended and the three flip-flops cleared.

| Corner | Run | Code | Transients | Line (ns) | LSB (ps) | DNL (LSB) | INL (LSB) | Tap 1 threshold (ps) | Hold margin (ps) | Core-seconds |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, -40 C | taps-20261223-2255 | 4 | 1 | 2.0273 | 63.354 | 0.046 | 0.044 | 395.5 | 226.8 | 524 |
| tt, 27 C | taps-20261223-2305 | 4 | 1 | 2.0084 | 62.763 | 0.052 | 0.050 | 399.5 | 232.7 | 402 |
| tt, 125 C | taps-20261223-2255 | 4 | 1 | 2.0017 | 62.552 | 0.043 | 0.039 | 404.2 | 240.5 | 324 |
| ss, -40 C | taps-20261223-2246 | 7 | 1 | 2.1964 | 68.638 | 0.123 | 0.122 | 491.3 | 299.4 | 1072 |
| ss, 27 C | taps-20261223-2313 | 7 | 1 | 2.2263 | 69.572 | 0.132 | 0.131 | 499.5 | 306.6 | 598 |
| ss, 125 C | taps-20261223-2311 | 7 | 1 | 2.2434 | 70.107 | 0.097 | 0.095 | 506.4 | 313.7 | 339 |
| ff, -40 C | taps-20261223-2304 | 2 | 1 | 2.0361 | 63.628 | 0.084 | 0.086 | 312.8 | 157.5 | 615 |
| ff, 27 C | taps-20261223-2304 | 1 | 2 | 2.2421 | 70.066 | 0.095 | 0.101 | 316.6 | 153.4 | 534 |
| ff, 125 C | taps-20261223-2246 | 2 | 1 | 2.0081 | 62.752 | 0.072 | 0.085 | 324.9 | 172.3 | 307 |

Every row holds the specification's line delay, LSB, DNL and INL limits. The
largest DNL and INL lie at taps 1 and 2 at most corners. At ff, 27 C code 2 was
tried and missed 2.0 ns, and code 1 was taken. The core-seconds are those of the
whole command, most of them in the eight operating points, which fell back to
source stepping at every code and, at ss, -40 C code 5, to a transient
operating point. The nine corners took 4,715 core-seconds (78.6 core-minutes),
against the 12 core-minutes that the architecture plan gives the bench on the
extracted sub-block at two transients a corner (Jiatap architecture, section 7).

## 3 Agreement with the stop path study

At the corners and codes that run stop-path-20261223-1926 also ran (tt, -40 C
code 4, ss at code 7, ff, -40 C code 2 and ff, 27 C code 1) the line delay, the
LSB, tap 1's threshold from the edges and the hold margin agree with that run
to within 0.01 ps and 0.0001 ns. The edges to `IN` and to the stop flip-flop's
output agree as well at tt, 27 C (884.27 ps and 311.15 ps).

At tt, 27 C, tt, 125 C and ff, 125 C the top takes one code faster than the
trim table, which the study ran: code 4 with 2.0084 and 2.0017 ns at tt and
code 2 with 2.0081 ns at ff, 125 C. The LSB there is 62.55 to 62.76 ps. Tap 1's
threshold at tt, 27 C, code 4 (399.5 ps) lies between the study's 399.37 ps at
code 3 and 399.41 ps at code 7. At tt, 125 C (404.2 ps) and ff, 125 C
(324.9 ps) it lies between the study's figures at the codes on either side.

## 4 Findings

The operating point picked `VALID` high at tt, 27 C and ss, 27 C when it was
free. With `VALID` high the pulse also turns `VALID`'s reset gate, and tap 1
crossed 10.6 ps later at tt, 27 C, code 4 (run taps-20261223-2246, threshold
410.1 ps, hold margin 234.6 ps), which is 0.17 LSB. In operation `VALID` is
high at every hit after the first, so the study's thresholds and this bench's
hold for the first hit after the hold, and every later hit's thresholds lie
about 0.17 LSB later at tt, 27 C. The deck holds `VALID` low so that the
figures match the study.

The bench reads the diode current as a device current, which needs
`--schematic`. On the extracted line the current must be read from a labelled
net or a replica device instead.
