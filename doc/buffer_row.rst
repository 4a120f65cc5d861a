.. ============================================================================
.. buffer_row.rst : datasheet of the shared-diffusion buffer row
.. ============================================================================

==========
Buffer row
==========

``buffer_row`` is a row of N inverting current-starved delay stages for the
delay line of the fine-stage TDC. Every stage is starved on both edges: a
starving pfet on ``VBP`` at ``VDD``, the switch pfet and switch nfet at the
output, and a starving nfet on ``VBN`` at ``VSS``. A small tap inverter reads
the stage output and drives the tap strap, so the sampler's load does not sit
on the line. Three lead stages and an input replica stage come before stage 1,
and two end stages follow stage N, so every timed stage has the same
neighbours and an edge that has settled to its own shape. The row is drawn on
four shared-diffusion strips, each one multi-finger SG13_dev PCell, and is
built at 4, 16 and 32 stages.


1 Ports
=======

The ports are labelled on metal in the top cell, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Port
     - Direction
     - Layer
     - Description
   * - ``IN``
     - input
     - Metal1
     - input of the first lead stage; a rising edge starts a conversion
   * - ``TAP0``
     - output
     - Metal2
     - tap of the replica stage, loaded like every other tap
   * - ``TAP1`` .. ``TAPN``
     - output
     - Metal2
     - complement of stage k's output, one identical strap per stage
   * - ``VBP``
     - input
     - Metal1
     - gate of every starving pfet
   * - ``VBN``
     - input
     - Metal1
     - gate of every starving nfet
   * - ``VDD``, ``VSS``
     - supply
     - Metal1
     - 1.2 V rail with the n-well tie, ground rail with the substrate tie

The three lead stages invert, so a rising ``IN`` gives a rising input at
stage 1. The odd stages' outputs then fall on their nfet-starved edge and the
even stages' outputs rise on their pfet-starved edge, so the odd taps rise and
the even taps fall. A falling ``IN`` passes the line the same way with every
edge reversed.


2 Devices
=========

Each strip holds one finger width and one gate length, so the devices of one
stage differ only in their finger counts. The default sizes
(``BufferRowParams``) are the line's strips in the block's sizing, read from
its measured figures when a row is first made. The stage schematic
(``xschem/stage.sch``) and the end dummies of the row schematics are written
from the same strips, so the schematic repeats the layout device for device.
The table below gives these sizes.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 10 40

   * - Device
     - Strip
     - Finger (um)
     - Fingers
     - Role
   * - MPB
     - starving pfet
     - 6.0 (L 0.895)
     - 2
     - starving pfet at ``VDD``, gate ``VBP``
   * - MPS, MNS
     - pfet, nfet
     - 0.775, 0.3
     - 2, 2
     - switch pair, output in the middle
   * - MP3, MN3
     - pfet, nfet
     - 0.775, 0.3
     - 1, 1
     - tap inverter
   * - MPL, MPI, MNL, MNI
     - pfet, nfet
     - 0.775, 0.3
     - 1 each
     - isolation fingers with their gates on the rails
   * - MNB
     - starving nfet
     - 3.0 (L 0.895)
     - 2
     - starving nfet at ``VSS``, gate ``VBN``

A stage takes five gate pitches (2.55 um) on the 0.13 um strips. The two
starving fingers fill the same pitch, so their gate length follows from the
row's (0.895 um at L = 0.13 um) and every stage of every strip lines up. A
row is refused when the sizing gives another count of starving fingers, or
another starving length at the sized gate length. The isolation fingers are
devices of the stage, so every diffusion is shared and LVS matches device for
device. Each strip ends in one dummy finger at each end, tied to its rail.

The tap inverter shares the strips' finger widths with the switch pair, so its
pfet to nfet ratio and the switch's are the same parameter (``pmos_width``
over ``nmos_width``). That ratio balances the taps, and the starving ratio of
the bias balances the stage outputs (section 5).


3 Layout
========

From the bottom, the cell holds the ``VBN`` line with a contact on every
starving nfet gate, the starving nfet strip, the substrate tie under the
ground rail, the nfet strip, the gate band, the pfet strip, the supply rail
over the n-well tie, the starving pfet strip and the ``VBP`` line. The
isolation and dummy gates are contacted in one row inside each rail.

The switch pair's gates and the tap inverter's gate cross the gate band, where
one Metal1 band per stage carries the stage output from a via beside the
switch pair to the tap inverter's gate and to the switch pair of the next
stage. The two switch gates are joined by poly under the band. Metal2 joins
the output drains of both strips, and each starved node reaches its starving
pair by Metal2 landed near the switch side of the starving strip, which keeps
its wiring short. The tap strap is one Metal2 shape placed at the stage pitch
from the nfet strip to the top edge. Every stage is the same drawing shifted
by one pitch.

The starving devices are drawn as a strip of their own at L = 0.895 um rather
than as a stack of minimum-length fingers, because of the mismatch and floor
figures of the stage study (run stage-study-20261223-0217, section 8). In that
form both starving currents vary by at most 1.85 % (1 sigma, 40 mismatch
samples), while a stack of 0.13 um fingers with the same gate area lowers the
floor from 42.6 to 33.6 ps but lets the nfet current vary by 5.24 %, over the
5 % target.

The area check sets a hand shared-diffusion estimate beside signoff's area
and fails a cell more than 10 % away from it. The estimate counts six stages
beyond the timed ones (three lead stages, the replica and two end stages) and
a dummy finger at each strip end. A stage takes three fingers and two
isolations on each 0.13 um strip at the contacted pitch of 0.51 um, and two
fingers of 1.275 um pitch on each starving strip, which fills the same stage
pitch of 2.55 um. The diffusion ends and the n-well margin are added to the
longest strip. The height is the sum of the four finger widths, two ties, four
contact tracks, the gate band and the implant spacings. The table below gives
the size of each cell, the estimate and the ratio from
run areaest-20261223 (``signoff run signoff/primitives.toml``, then
``python -m jiatap.checks.area`` on its report).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Estimate (um2)
     - Ratio
   * - buffer_row_4
     - 29.05
     - 14.085
     - 409.2
     - 401.7
     - 1.019
   * - buffer_row_16
     - 59.65
     - 14.085
     - 840.2
     - 825.9
     - 1.017
   * - buffer_row_32
     - 100.45
     - 14.085
     - 1414.8
     - 1391.6
     - 1.017


4 Figures
=========

4.1 Stage delay
---------------

The row bench drives the extracted 32-stage row (RC extraction) with a rising
and then a falling input, with 2 fF on every tap from ``TAP0`` to ``TAP32``.
The rising input is the conversion edge (section 1). The bias comes from a
diode pair in the bench, a quarter of each starving device, fed by ``ibias``
with the mirror leg at ``ratio`` times the diode's width. Each of the 32 stage
intervals is timed on both edges. The figures are given in the table below (run
primitives-20261223, ``ibias`` = 8.20 uA, ``ratio`` = 1.0). Run
rowdocs-20261223, ``signoff run signoff/primitives.toml`` on commit b256908,
printed the same figures to the digits given.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Stage (ps)
     - Odd and even (%)
   * - tt, 27 C
     - 76.04
     - 13.80
   * - ss, -40 C
     - 94.63
     - 9.44
   * - ff, 125 C
     - 60.47
     - 3.07

The stage is the mean of the 32 intervals over both edges. The odd and even
figure is the difference between the mean odd-tap and even-tap intervals on
one edge, over their mean, the larger of the two edges.

The stage takes 76.0 ps at tt, 27 C on the extracted row against 71.8 ps on the
schematic at the same bias. The odd and even taps differ by 13.8 % on the
extracted row against 4.7 % on the schematic, because the wiring moves the tap
inverter's balance. A 1.0 um pmos finger brought the extracted figure to 1.4 %
(run tap-balance-20261223). The finger stays at 0.775 um until the samplers,
whose two apertures belong to the same balance, are drawn (Design review,
section 5, finding 39).

4.2 Tap spread
--------------

A tap spread is the largest deviation of one interval from the mean of the 32.
The gated reading, held to the specification's limit of 2 %, is taken on the
mean of each interval over both edges. That mean keeps every difference in the
wiring and load of a tap, which lengthens or shortens its interval on both
edges alike. It cancels the stage's own alternation of rise and fall, because
an odd stage that is slow on the conversion edge is fast on the falling input
by about as much. The spread that one conversion sees is the one of the
conversion edge alone. The table below gives both readings and the falling
input's (runs rowdocs-20261223 and rowdocs-rerun-20261223).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Two-edge mean, gated (%)
     - Conversion edge (%)
     - Falling input (%)
   * - tt, 27 C
     - 0.277
     - 6.90
     - 6.98
   * - ss, -40 C
     - 0.137
     - 4.70
     - 4.80
   * - ff, 125 C
     - 1.102
     - 2.37
     - 1.81

On the conversion edge at tt, 27 C the odd intervals take 81.2 ps and the even
ones 70.8 ps, so the spread is about half the odd and even figure. At an LSB of
one mean stage that is a systematic DNL of about 0.07 LSB. The alternation is
not gated here. It is held by the TDC block's own ``dnl_typical`` row
(systematic DNL at tt, 27 C, extracted, without mismatch), which comes with the
block. At ff, 125 C both readings peak at stage 1, where the edge has not yet
settled to the line's own shape.

The bench prints the two-edge mean as ``tap_spread_pct``, the conversion edge as
``conversion_spread_pct``, the falling input as ``trailing_spread_pct`` and the
larger of the two single-edge readings as ``edge_spread_pct``. The single-edge
readings were first printed by the sign-off's own deck of each corner, run
again with ngspice and with lines added that print each edge (run
rowdocs-rerun-20261223). The bench now prints them itself, and the sign-off of
run ci-20261223-a (``.ci/run`` on a clean clone at commit 3570ec7) gave the
same figures as the table to the digits shown.

4.3 Time step
-------------

The bench takes a 4 ps maximum time step. Against a 2 ps step on the current
layout at tt, 27 C it moved the mean stage by 0.03 ps, the two-edge tap spread
by 0.006 points and the conversion-edge spread by 0.03 points, at 54 % of the
CPU time (run rowdocs-rerun-20261223). Run step-20261223 had found 0.03 ps and
0.015 points at the same cost on the earlier layout with a 0.80 um pmos finger,
biased at 8.54 uA.


5 Stage study
=============

The stage study (run stage-study-20261223-0217) simulated the schematic stage at
all nine corners in a line of the row's structure, biased by the same diode
pair. The table below gives its main figures at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - floor ``F`` (starving devices fully on), falling / rising output
     - 45.7 / 39.6 ps
   * - ``ibias`` for a 72 ps stage, starving ratio 1
     - 8.20 uA
   * - starved share ``s`` at that bias
     - 40.7 %
   * - stage outputs, falling less rising, over the stage delay
     - +7.7 %
   * - taps, odd less even interval, over the stage delay
     - +4.7 %
   * - largest DNL in size with stage 17's starving nfet at three times its
       width, 64 ps and 72 ps stage
     - 0.42 and 0.47 LSB

The floor is at most 54.6 ps (ss, 125 C), and a 72 ps stage is reached at every
corner with an ``ibias`` from 6.20 uA (ff, 125 C) to 13.41 uA (ss, -40 C), a
spread of 2.16. The balance was searched over the starving ratio and the pmos
finger width at tt, 27 C. The finger width sets the tap inverter and the switch
pair together, so the taps balance near 0.82 um and the stage outputs near
0.64 um, and the study takes the width that keeps the taps within 5 % with the
smallest output imbalance. Below a starving ratio of 1 the edge takes longer to
settle along the line, which the lead stages must absorb, so the ratio is held
at 1 or more. The residue over the other eight corners reaches 25.7 % at the
outputs and 14.3 % at the taps.
