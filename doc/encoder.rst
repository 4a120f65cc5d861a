.. ============================================================================
.. encoder.rst : thermometer-to-binary encoder datasheet
.. ============================================================================

=======
Encoder
=======

The encoder turns the samplers' thermometer word into ``CODE``. A NAND4 per
word line gives the one-hot word ``h_k = t_k AND NOT t_(k+1) AND NOT
t_(k+2)``, gated by the eval net, and an inverter drives word line ``k``. The
word lines drive a precharged NOR ROM of six bit lines, in which word line
``k`` pulls down the bit lines of the ones of ``k``. Each bit line is read by
an inverter into a static transmission-gate latch, which is open while
``LATCH`` is high, so ``CODE`` holds through the next precharge. No static
current flows in either phase. The schematic is
``xschem/encoder.sch``, written by ``xschem/encoder.py`` with every size from
``jiatap/tdc/sizing.py``. It has no ideal element.


1 Ports
=======

The table below gives the ports in the order of the symbol.

=================  =========  ==================================================
Port               Direction  Description
=================  =========  ==================================================
``T1..T32``        input      tap k of the thermometer word, from sampler k
``TB1..TB32``      input      its complement, from the same sampler
``EVALN``          input      evaluate, active low, from the residue generator
``LATCH``          input      ``CODE`` latch open while high, from the residue
                              generator
``CODE0..CODE5``   output     the code, ``CODE0`` the least significant bit
``VDD``            supply     1.2 V
``VSS``            supply     ground
=================  =========  ==================================================

The top schematic takes ``Q`` or ``QN`` of each sampler for ``T`` according
to the tap's polarity (Samplers, section 1) and the other output for ``TB``.
The complements of taps 33 and 34 are tied to ``VDD`` inside the cell, so
the line reads as if it continued with zeros.


2 Circuit and sizes
===================

Three inverters of equal effort drive the eval net from ``EVALN``. They are
placed in the encoder at the head of the eval net, which carries the 32
NAND4 inputs, the six precharge gates and the wire along the ROM, so that
``EVALN`` from the residue generator carries one smallest gate. Their odd
count makes the eval net active high. The eval input of every NAND4 sits
next to its output, because it arrives last. The table below gives the sizes
(nfet / pfet, L = 0.13 um).

=======================  ==============  =====================================
Device                   Width (um)      Set by
=======================  ==============  =====================================
eval drivers 1, 2, 3     0.3 / 0.46,     equal effort into the eval net
                         1.28 / 1.94,
                         5.36 / 8.12
one-hot NAND4            1.2 / 0.46      four nfets in series
word-line inverter       0.3 / 0.46      fan-out of four on five pull-downs
ROM pull-down            0.3             bit line within the latch window
precharge                0.46            bit line restored before the next
                                         evaluate
bit-line inverter,       0.3 / 0.46      smallest
latch, ``CODE`` output
=======================  ==============  =====================================

Bit lines 0 to 4 carry 16 pull-downs each and bit line 5 one. The bit lines
have no keeper, because a bit line that no word line pulls down only has
to hold until the latch closes (section 6).


3 Code
======

The ROM gives the bitwise OR of the codes of every raised word line. A
thermometer word of n ones raises line n and gives n, and the all-zero word
gives 0. A single-bubble word is one bit away from a thermometer word. Its
bubble lies within two taps of the edge of n ones when it sits at tap n - 1
or n + 2, because a flip of tap n or n + 1 gives another thermometer word.
Such a word gives a code within one of its number of ones. A stray one
further out raises a second line (1111001 raises lines 4 and 7 and gives
7). A stray zero inside the ones never raises a second line, because the
tap after it is a one. The reference encoder
``jiatap/tdc/encoder.py`` models this exactly and lists the 33 thermometer
words and the 961 single-bubble words, 31 of them within two taps of the
edge.


4 Timing
========

``EVALN`` and ``LATCH`` come from the residue generator's timing chain at
stages 13 and 21 after the stop (Residue generator, section 3). The latch
opens with the evaluate and must close after ``CODE`` has settled. The
table below gives the timing of the word of code 31, whose five bit lines
fall, from the stop flip-flop's output on the bench's copy of the chain (run
encoder-20261223-2126). The latch margin runs from the last ``CODE`` edge to
the latch's close.

=========  ===========  ============  ============  ==============  ===========
Corner     ``EVALN``    Latch open    Latch closed  ``EVALN`` to    Latch
           falls (ns)   (ns)          (ns)          ``CODE`` (ps)   margin (ps)
=========  ===========  ============  ============  ==============  ===========
tt, 27 C   0.976        1.053         1.658         527.4           154.7
ss, -40 C  1.141        1.231         1.937         641.1           154.4
ff, 125 C  0.847        0.910         1.446         435.4           164.2
=========  ===========  ============  ============  ==============  ===========

The sizing puts the eval net 205 ps after the input of the first eval
driver and the bit line at 20 % another 208 ps later at tt, 413 ps in all.
The measured 527 ps runs on to ``CODE`` and so adds the bit-line inverter,
the latch's input gate and the latch's two inverters. The time step is
capped at 20 ps, and at 4 ps the timing figures moved by at most 0.61 %.


5 Verification
==============

``benches/encoder.sp`` applies the 33 thermometer words and the 31
single-bubble words within two taps of the edge, one evaluate cycle each,
and ``benches/encoder_words.sp`` the 33 thermometer words alone. Both are
written by ``benches/encoder_deck.py`` from the reference encoder and print
``mismatches`` and ``words``. A word is a mismatch if ``CODE`` differs from
the reference in any bit, or leaves a bit between 10 % and 90 % of ``VDD``,
after the latch closes or after the next precharge. ``benches/encoder_study.py``
runs them with every single-bubble word at tt, 27 C. The table below gives
the results of run encoder-20261223-2126 on the schematic.

=====================  =========  =====  ==========  =============
Deck                   Corner     Words  Mismatches  Core-seconds
=====================  =========  =====  ==========  =============
every single bubble    tt, 27 C   1027   0           3814
encoder.sp             tt, 27 C   64     0           247
encoder.sp             ss, -40 C  64     0           228
encoder.sp             ff, 125 C  64     0           220
encoder_words.sp       tt, 27 C   33     0           107
encoder_words.sp       ss, -40 C  33     0           130
encoder_words.sp       ff, 125 C  33     0           109
=====================  =========  =====  ==========  =============

The full set runs as two decks of 514 and 513 words, each with the 33
thermometer words. The core-seconds were taken with the machine shared by
other runs. The extracted netlist has not been run.


6 Bit lines without a keeper
============================

A bit line that no word line pulls down floats from the evaluate until the
clear has passed the chain's eval stage, about 4 to 6 ns after the stop.
While ``PD`` is high the chain holds the evaluate, so the bit lines float
for as long as ``PD`` stays high. ``benches/encoder_float.sp`` applies the
all-zero word and holds ``EVALN`` low for 2 us. The table below gives bit
line 0, which carries 16 pull-downs, 1 ns after the eval net rises and after
2 us, with ``CODE0`` and the supply current over the last 100 ns (run
encoder-20261223-2126).

=========  ==============  ==============  ==============  ============
Corner     Bit line at     Bit line at     ``CODE0`` at    Supply (nA)
           1 ns (V)        2 us (V)        2 us (V)
=========  ==============  ==============  ==============  ============
tt, 27 C   1.247           1.206           0.0000          6.4
ff, 125 C  1.239           0.039           0.0000          792.1
=========  ==============  ==============  ==============  ============

The eval net's rise couples the bit lines above ``VDD`` through the
precharge pfets, and 1 ns later they have not lost that. Under ``PD`` the
bit lines leak to ``VSS`` within 2 us at ff, 125 C, but the latch closed long
before and ``CODE`` holds. A keeper would only slow the pull-downs. Note
that the 792 nA of leakage at ff, 125 C is most of the 1 uA that the
specification's stretch row allows the whole block in power-down.
