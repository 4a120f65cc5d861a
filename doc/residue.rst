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
