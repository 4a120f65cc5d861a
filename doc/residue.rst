.. ============================================================================
.. residue.rst : residue generator datasheet
.. ============================================================================

==================
Residue generator
==================

The residue generator turns the interval from a ``HIT`` edge to the next
accepted ``CLK`` edge into a pulse at the line's input ``IN``, and sends the
stop edge through a starved delay and a balanced tree to the 32 sampler
clocks. A self-timed chain then evaluates the encoder, latches ``CODE``,
raises ``VALID`` and clears the flip-flops. The same chain times the
power-down, and a counter of ``CLK`` periods holds the block clear after
``PD`` falls. The schematic is ``xschem/residue.sch``, written by
``xschem/residue.py`` with every size from ``jiatap/tdc/sizing.py``. It has
no ideal element.


1 Ports
=======

The table below gives the ports.

==============  =========  ======================================================
Port            Direction  Description
==============  =========  ======================================================
``HIT``         input      hit edge, rising
``CLK``         input      500 MHz coarse clock
``PD``          input      power-down, active high
``VBP``         input      pfet starving bias, shared with the line
``VBN``         input      nfet starving bias, shared with the line
``IN``          output     pulse into the line's first lead stage
``SCK0..7``     output     sampler clocks, each to four samplers, capture on the
                           falling edge
``EVALN``       output     encoder evaluate, active low
``LATCH``       output     ``CODE`` latch open, from the evaluate to the latch
                           stage after the stop
``VALID``       output     rises when ``CODE`` holds a new conversion, falls
                           at the next accepted hit
``STOP``        output     buffered stop flip-flop output
``PDBIAS``      output     power-down of the bias chain
``VDD``         supply     1.2 V
``VSS``         supply     ground
==============  =========  ======================================================


2 Conversion
============

``HIT`` clocks the arm flip-flop through a NOR with ``PD``. The stop
flip-flop takes the arm flip-flop's output on the first ``CLK`` edge that
passes the clock gate, which latches its enable while ``CLK`` is low, so a
change of the enable never cuts an edge short. The pulse is the start
flip-flop's output gated off by the stop flip-flop's output, followed by an
even count of the smallest inverters into ``IN``.

The start flip-flop is a copy of the stop flip-flop, clocked by the arm
flip-flop through a copy of the clock gate's NAND. It puts the stop
flip-flop's own clock-to-output delay into the start path as well, so that
only the IN buffers, the shortest accepted interval and the sampler's
aperture set the offset. Without it the code-0 bin was closed at 10 IN
buffers (Design review, section 8). The 12 IN buffers set tap 1's hold
margin. The arm flip-flop's output reaches the stop flip-flop through 10
more of the smallest inverters, which move the shortest accepted interval
out without touching the hold margin. Their count comes from the code-0 bin
measured on the schematic at tt, 27 C, moved by whole pairs toward half of
the least fastest-code LSB over the corners' floor ratios.

The stop flip-flop's output passes five stages of the row's stage on ``VBN``
and ``VBP``, each tap loaded by a sampler as a line tap is, and a sixth stage
as their end load. The fifth stage's tap inverter drives the tree of 2, 4
and 4 inverters to the eight ``SCK`` outputs. The input path to tap 1 holds
five starved stages and their taps as well (three lead stages, the replica
and stage 1), so the starved parts of the two paths match at every corner and
trim code and the unstarved parts set the offset.

The fine code counts the taps that the pulse's leading edge has passed when
the stop edge clocks their samplers. Tap ``k``'s threshold, the shortest
interval that sets its sampler, is

``theta_k = t_lead,k - t_clock,k - a``,

where ``t_lead,k`` is the time from ``HIT`` to tap ``k``'s crossing,
``t_clock,k`` the time from ``CLK`` to the falling edge of that sampler's
clock and ``a`` the sampler's aperture for the data edge that the tap
carries (Samplers, section 3). The code-0 bin runs from the shortest
accepted interval to ``theta_1`` and is ``LSB - o`` wide, which defines the
offset ``o``.


3 Timing chain
==============

The chain starts with a NOR of the stop flip-flop's output and ``PD``, and
each following stage is the smallest inverter with a 5 fF nmos capacitor.
The table below gives the stage at which each event is taken. The counts come
from the sizing, with the chain stage measured on the schematic.

===========  =======  =====================================================
Event        Stage    Condition
===========  =======  =====================================================
``EVALN``    13       after the one-hot words have settled
``LATCH``    13, 21   open after the evaluate, closed about 1.5 ns after the
                      stop at tt
``VALID``    23       at least 100 ps after the latch closes at ff
clear        58       after the line is at rest at the calibrated code, and
                      after the next ``CLK`` edge
``PDBIAS``   70       after a pulse at the slowest code has left the line
===========  =======  =====================================================

The clear resets the arm, start and stop flip-flops. The stop flip-flop's
output then falls, and the chain releases the clear once that edge has
passed the same 58 stages, which sets the dead time. ``STOP`` rises on the
``CLK`` edge that ended the pulse and falls with the clear. The ``CODE``
latch opens only while the stop's own edge passes stages 13 to 21, so
``CODE`` holds through the clear. ``VALID`` is a set-reset latch, set at
stage 23 and reset by the next pulse or while the block is held.


4 Start-up hold and power-down
==============================

``PD`` acts in the following order:

1. It clears the arm, start and stop flip-flops and holds ``HIT`` and
   ``CLK`` still at once, through the hold flip-flop's clear.
2. It enters the timing chain, and ``PDBIAS`` rises once it has passed 70
   stages, after a pulse in the line at the slowest code has left it.
3. ``PDBIAS`` stops the reference and pulls ``VBN`` to ``VSS`` and ``VBP`` to
   ``VDD`` (Bias chain, section 4).

When ``PD`` falls, ``PDBIAS`` falls at once and the bias starts. A ripple
counter of nine flip-flops counts ``CLK`` periods, and a tenth flip-flop
ends the hold after 2^9 periods (1024 ns). This covers the starving pfet
current's settling at the slowest corner of the trim study (798 ns at ff,
125 C) with the line's rest time and a margin of 25 % for extraction. The
count does not move with the corner, but it needs ``CLK``. Until the hold
ends, ``HIT`` is ignored and ``VALID`` stays low. ``CLK`` must therefore run
for at least 1024 ns after ``PD`` falls before the first hit, and a stopped
``CLK`` keeps the block held.


5 Figures on the schematic
==========================

The line with its bias, the 32 samplers and the residue generator was run at
all nine corners, at each corner's calibrated trim code and at the slowest
and fastest codes (run stop-path-20261223-1926, ``benches/stop_path_study.py``,
28,052 core-seconds). The shortest accepted interval was bisected to 0.5 ps on
the stop flip-flop with its clock gate. Tap 1's threshold was read from a
long interval's edges as in section 2, and moved out where the row needed a
wider pulse than the one that reaches ``IN`` at that interval. The hold
margin is tap 1's trailing edge after its sampler's clock, less the
sampler's hold time for falling data (Samplers, section 3). The table below
gives the figures. The offset and hold margin columns are the committed
``runs/stop_path.csv``.

=========  ====  =======  ========  =========  =======  =======  =======
Corner     Code  LSB      Accepted  Threshold  Offset   Hold     CLK to
                 (ps)     from      of tap 1   (LSB)    margin   stop
                          (ps)      (ps)                (ps)     (ps)
=========  ====  =======  ========  =========  =======  =======  =======
tt, -40 C  0     93.14    343.3     467.2      -0.330   190.9    305.7
tt, -40 C  4     63.35    343.3     395.5      0.176    226.8    305.7
tt, -40 C  7     57.21    343.3     395.2      0.094    235.1    305.7
tt, 27 C   0     89.83    349.7     463.7      -0.269   199.3    311.1
tt, 27 C   3     66.03    349.7     399.4      0.247    228.1    311.1
tt, 27 C   7     57.36    349.7     399.4      0.133    239.5    311.2
tt, 125 C  0     86.90    362.4     462.1      -0.147   210.9    321.2
tt, 125 C  3     65.25    362.4     404.1      0.360    237.1    321.3
tt, 125 C  7     57.92    362.4     404.8      0.267    245.7    321.3
ss, -40 C  0     105.77   427.3     527.7      0.050    250.5    372.0
ss, -40 C  7     68.64    427.3     491.3      0.067    299.4    372.0
ss, 27 C   0     102.46   438.0     523.2      0.169    265.2    381.3
ss, 27 C   7     69.57    438.0     499.5      0.117    306.6    381.3
ss, 125 C  0     97.04    453.2     510.0      0.414    284.3    393.3
ss, 125 C  7     70.11    453.2     506.4      0.241    313.7    393.4
ff, -40 C  0     83.31    273.0     421.1      -0.778   133.6    248.5
ff, -40 C  2     63.63    273.0     335.4      0.019    157.5    248.6
ff, -40 C  7     47.55    273.0     315.6      0.104    180.4    248.6
ff, 27 C   0     82.36    278.9     426.2      -0.789   137.9    253.5
ff, 27 C   1     70.07    278.9     370.9      -0.313   153.4    253.5
ff, 27 C   7     47.64    278.9     320.2      0.133    184.9    253.6
ff, 125 C  0     86.38    291.6     454.5      -0.886   142.9    263.7
ff, 125 C  1     71.35    291.6     381.6      -0.262   160.0    263.7
ff, 125 C  7     48.96    291.6     326.9      0.279    191.8    263.8
=========  ====  =======  ========  =========  =======  =======  =======

The hold margin is above zero everywhere, and the least is 133.6 ps at ff,
-40 C, code 0. The offset misses the row ``offset_code0`` below zero in 8 of
the 24 rows, all at the slowest codes of tt and ff. There the starved row
needs a pulse of 252 to 330 ps to take tap 1 across, while the shortest
accepted interval puts 190 to 256 ps at ``IN``, so the code-0 bin grows past
one LSB (Design review, section 8, finding 81). From the edges alone the
offset would lie between 0.068 and 0.570 LSB in every row. Tap 3's
threshold, bisected on the full bench, lies 5.2, 7.0 and 6.1 ps before its
reading from the edges at tt, 27 C, ss, -40 C and ff, 125 C (0.08 to 0.10
LSB, ``runs/stop_path_check.csv``).

With the 32 samplers as its loads the line is 1.05 to 1.77 % slower than in
the trim table, and every calibrated code still gives at least 2.027 ns
(tt, -40 C, code 4). Every long interval (4 ns) set all 32 samplers.

The table below gives the chain's events after the stop at the calibrated
code, from the same long intervals.

=========  ====  =========  ==========  ==========  ==========  ==============
Corner     Code  Evaluate   Latch       ``VALID``   Clear       Line at rest
                 (ns)       closes (ns) (ns)        (ns)        (ns)
=========  ====  =========  ==========  ==========  ==========  ==============
tt, 27 C   3     1.028      1.674       1.933       4.066       2.884
ss, -40 C  7     1.208      1.962       2.270       4.739       3.083
ff, 125 C  1     0.887      1.449       1.658       3.534       2.989
=========  ====  =========  ==========  ==========  ==========  ==============

``VALID`` rises 204 to 318 ps after the latch closes, and the clear comes
1.49 to 3.56 ns after the next ``CLK`` edge at every corner. At the calibrated
codes the clear comes 406 to 1998 ps after the line is at rest. At code 0 it
comes 175 ps before at ff, -40 C and 42 ps before at ff, 27 C (finding 78).
One conversion on a 500 MHz ``CLK`` at tt, 27 C with hits at 1.5, 5 and
13.5 ns gave a stop 1.109 ns after the hit and the clear 3.968 ns after the
stop. The hit in the dead time (9.380 ns from the first hit) was ignored,
and ``VALID`` stayed high until the third hit's pulse.

Near the shortest accepted interval the stop flip-flop resolves slowly. The
table below gives its clock-to-output delay at tt, 27 C against the hit's
distance from that interval (``runs/stop_flop_curve.csv``).

==================  =====  =====  =====  =====  =====  =====  =====
Past the edge (ps)  0.74   1.49   5.49   20.5   50.5   100.5  500.5
CLK to stop (ps)    609.6  552.5  470.9  405.7  368.6  335.8  311.1
==================  =====  =====  =====  =====  =====  =====  =====

The late stop clocks the samplers late, so at tt, 27 C and at ss, -40 C
sampler 1 read 1 at every interval that was tried, 1 to 80 ps past the
shortest accepted one, and no interval read code 0. At ff, 125 C code 0 was
read from 5 ps past the edge on (finding 74).

With ``PD`` raised 0.9 to 1.3 ns into a pulse, the flip-flops were cleared
243 to 389 ps later, and the bias was cut 250 ps (ff, -40 C, code 0) to
2,640 ps (ss, 125 C, code 7) after the line was at rest, at code 0 and the
calibrated code of every corner.
