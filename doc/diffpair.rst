.. ============================================================================
.. diffpair.rst : datasheet of the interdigitated differential pair
.. ============================================================================

=================
Differential pair
=================

``diffpair`` is an interdigitated differential pair on one shared-diffusion
strip, drawn for the input stages of the next release's charge-sensitive
amplifier, shaper and discriminator. Side A (gate ``INP``, drain ``DA``) and
side B (gate ``INN``, drain ``DB``) are built from units of two fingers, each
with its drain in the middle and its sources outside. The units are placed
ABBA along the strip, so every drain diffusion lies between two fingers of its
own side and every source diffusion is the shared tail ``S``. The strip is one
multi-finger SG13_dev PCell with a dummy finger at each end. Both drains are
wired with the same metal, and so are both gates, so that their extracted
capacitances match. A substrate ring (nmos) or an n-well ring (pmos) closes the
cell.

Three cells are built, named after the fingers of each side: ``diffpair_2``,
``diffpair_4`` and ``diffpair_8``. The kind, finger width, gate length and ring
are parameters of the generator (``kind``, ``finger_width``, ``length`` and
``ring``). The default is an nmos pair of sg13_lv devices.


1 Ports
=======

The ports are labelled on metal in the top cell, as listed in the table below.
The bulk of every device is the rail.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Port
     - Direction
     - Layer
     - Description
   * - ``INP``
     - input
     - Metal1
     - gates of side A, on the gate line above the strip
   * - ``INN``
     - input
     - Metal1
     - gates of side B, on the gate line below the strip
   * - ``DA``
     - output
     - Metal3
     - drain of side A
   * - ``DB``
     - output
     - Metal3
     - drain of side B
   * - ``S``
     - inout
     - Metal3
     - shared source, to the tail current source
   * - ``VSS``
     - supply
     - Metal1
     - bulk rail of the nmos pair and the dummy gates, joined to the p+ ring
   * - ``VDD``
     - supply
     - Metal1
     - bulk rail of a pmos pair (``kind=pmos``), joined to the n-well ring

Each dummy finger lies between the rail diffusion at the end of the strip and
the first source diffusion, with its gate on the rail, so it is off for every
tail voltage between the rails.


2 Devices and pattern
=====================

2.1 Unit
--------

The default finger is 2 um wide with a gate length of 0.5 um. The finger
width must hold the three Metal3 buses over the strip (1.11 um, see section 3),
and 2 um holds them with margin. The gate
length is about four times the minimum because the offset of the pair is set
by threshold mismatch. The kit's mismatch model gives a threshold sigma of
3.9 mV um / sqrt(W L) for sg13_lv_nmos (Notes on the kit and the sign-off
command, note 10). The table below gives each cell's side and the threshold
sigma of one side and of the pair, worked from that coefficient. No mismatch
Monte Carlo of the pair has been run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Side W / L (um)
     - W L of a side (um2)
     - Sigma V_T of a side (mV)
     - Sigma of the pair offset (mV)
   * - ``diffpair_2``
     - 4 / 0.5
     - 2
     - 2.76
     - 3.90
   * - ``diffpair_4``
     - 8 / 0.5
     - 4
     - 1.95
     - 2.76
   * - ``diffpair_8``
     - 16 / 0.5
     - 8
     - 1.38
     - 1.95

At 10 uA a side the 8-finger side works in weak inversion, with V_GS = 0.317 V
and gm/I_D = 23.4 /V on the kit's tt model at 27 C (run pair-unit-20261223),
which suits an input stage where noise and offset count more than speed.

2.2 Pattern
-----------

A side of N fingers has N / 2 units. Two units a side give ABBA, and four give
ABBA twice, so the pattern reads the same from either end and both sides share
the centre of the strip. With one unit a side the pattern is AB, because a
centroid common to two single-unit sides would need a drain between fingers of
two different sides. The two halves of ``diffpair_2`` are mirror images, so
their drain capacitances still match, but a linear gradient along the strip is
not cancelled and the two centroids lie two gate pitches (1.76 um) apart. A
finger count other than 2 or a multiple of 4 is refused. The table below gives
the strips of the three cells, left to right (``D`` is a dummy finger, each
letter of a side a unit of two fingers).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Fingers
     - Strip
   * - ``diffpair_2``
     - 2 + 2 + 2
     - D A B D
   * - ``diffpair_4``
     - 4 + 4 + 2
     - D A B B A D
   * - ``diffpair_8``
     - 8 + 8 + 2
     - D A B B A A B B A D

The schematics (``xschem/diffpair_*.sch``, written by ``xschem/diffpairs.py``
from the generator's pattern) hold one instance for every unit and for each
dummy finger, and LVS matches them device for device.


3 Layout
========

From the bottom, the cell holds the tie under the rail, the ``INN`` gate line,
the strip, the ``INP`` gate line and the tie under the upper rail. The upper
half mirrors the lower half about the centre of the strip. Every gate of a side
runs in poly to its own line, which is a Metal1 wire with a contact on each of
its fingers. Both lines have the same span, from the first unit finger to the
last, and the same number of contacts. The dummy gates run through both lines
and are contacted there, and each is strapped on Metal1 to the column over the
rail diffusion at its end of the strip, which also joins the two rails.

Every source and drain diffusion carries a Metal2 strip over its whole finger
width, with a column of Via1 along it and one Via2 onto the Metal3 bus of its
own net. Three buses run over the strip, ``DB`` at the bottom, ``S`` in the
middle and ``DA`` at the top, each with the same span. The two drain buses are
mirror images about the centre of the strip, and every drain pad is the same
shape. The finger must hold the three buses, which takes 1.11 um.

The nmos cells are closed by a p+ ring at 0.31 um from the outline, and a pmos
cell's n-well grows to the n-well ring's clear box. Both rails are joined to
the ring at both sides. The ring is a parameter (``ring``), on by default, and
its promise is written beside the layout for the ring check.

The area check sets a hand shared-diffusion estimate beside signoff's area
and fails a cell more than 10 % away from it. The estimate sums the contacted
gate pitch of every finger of both sides and the two dummies (0.88 um at
L = 0.5 um), the diffusion ends and the implant margin. The height is the
finger and, on each side, a gate line track, the tie and its implant. The
ring adds 0.31 um of clearance and its width of 0.36 um on every side. The
table below gives the size of each cell, the estimate and the ratio from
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
   * - diffpair_2
     - 7.16
     - 5.12
     - 36.7
     - 34.1
     - 1.076
   * - diffpair_4
     - 10.56
     - 5.12
     - 54.1
     - 51.2
     - 1.055
   * - diffpair_8
     - 17.70
     - 5.12
     - 90.6
     - 85.6
     - 1.059

The drawn cells are 5 to 8 % larger than the estimate. The drawn gaps from
the tie to the gate line and from the gate line to the strip are 0.26 um each,
where the estimate takes one 0.44 um track, and the ring grows to whole
contact pitches. The test of the estimate works the 8-finger cell by hand.

All three cells are clean in DRC, LVS and extraction (run pair-20261223).
Five further parameter sets were built once outside CI at 2 and 8 fingers a
side and were clean in DRC and LVS, with their rings passing the ring check
(run diffpair-variants-20261223): a pmos pair, an nmos pair at L = 0.13 um, a
pair without a ring, a pair of 1.11 um fingers at L = 0.13 um, and a pmos pair
without a ring at L = 1 um. Sets of these descriptions were built for the
present estimate with the parameters in the table below (run
areaest-variants-20261223, ``jiatap/build.py`` under ``klayout -zz -r``, no
DRC or LVS). The table gives the ratio of each drawn area to its estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Parameters
     - Ratio at 2 fingers a side
     - Ratio at 8 fingers a side
   * - ``kind=pmos``
     - 1.087
     - 1.073
   * - ``length=0.13``
     - 1.054
     - 1.051
   * - ``ring=0``
     - 1.045
     - 1.045
   * - ``finger_width=1.11,length=0.13``
     - 1.117
     - 1.115
   * - ``kind=pmos,ring=0,length=1``
     - 1.040
     - 1.040

The pair of 1.11 um fingers at L = 0.13 um misses the 10 % tolerance at both
sizes (4.44 um high against an estimated 3.99 um at 2 fingers a side),
because the fixed gaps and the ring's growth to whole contact pitches weigh
more beside a narrow finger. The tests keep both as listed misses.


4 Figures
=========

4.1 Drain capacitance
---------------------

The pair bench (``benches/pair.sp``) holds the gates of the extracted
``diffpair_8`` (RC extraction) at 0.6 V and both drains at half the supply,
and draws a 20 uA tail from ``S``. A 1 F capacitor holds ``S`` at its DC value
for AC. Each drain in turn carries 1 V of AC at 10 MHz while every other
terminal stays at DC, and its capacitance is the imaginary part of the current
that its source delivers, divided by omega. The figure is the difference of
the two capacitances over their mean. A drain that reads no capacitance gives
200 %, as a lone open drain does. The bench is written for the nmos default.

The row is held at tt, 27 C only, because the capacitor corners scale both
drains alike. The table below gives the figures (run pair-20261223).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - C(DA) (fF)
     - C(DB) (fF)
     - Imbalance (%)
     - Limit (%)
   * - tt, 27 C
     - 15.2514
     - 15.2519
     - 0.0027
     - 2

At this point the source sits at 0.283 V and each side carries 10.0 uA. The
same bench, pointed at the extracted ``diffpair_2`` and ``diffpair_4`` once
outside CI, gave 0.0081 % (3.86 fF a drain) and 0.0023 % (7.66 fF)
(run pair-sizes-20261223).

4.2 Second reading
------------------

``benches/pair_caps.py`` sums each drain's capacitance from the extracted
netlist, with every other net held, as in the bench. Its three parts are listed
below.

- Wiring is every capacitor of Magic's netlist with one terminal on the drain
  net or one of its pieces (``DA__*``) and the other terminal elsewhere.
- Junction is the bottom and STI sidewall capacitance of every diffusion on the
  drain, from ``ad`` and from ``pd`` less the finger width, with the kit's tt
  junction parameters of sg13_lv_nmos at 0.6 V of reverse bias.
- Device is the rest of the drain capacitance that the model gives a finger
  (gate overlap and fringe, the gate-edge junction and the intrinsic charge),
  0.509 fF per um of finger width at the bench's operating point, read from
  one 2 um finger on the kit's tt model at 27 C (run pair-finger-20261223).

The table below sets the sum against the bench at tt, 27 C on the netlist of
run pair-20261223. The two agree within 0.15 %, and the check
(``pair_caps.py check``) allows 5 %, which a factor of 2 would leave. The two
drains are equal here, so a swap of the drains cannot show on the real
netlist. The tests check the swap on a small netlist with unequal drains.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Drain
     - Wiring (fF)
     - Junction (fF)
     - Device (fF)
     - Summed (fF)
     - Bench (fF)
   * - ``DA``
     - 4.568
     - 2.515
     - 8.146
     - 15.229
     - 15.251
   * - ``DB``
     - 4.568
     - 2.515
     - 8.146
     - 15.229
     - 15.252

The gate lines' wiring, summed the same way, is 6.93 fF on ``INP`` and
6.88 fF on ``INN`` in ``diffpair_8``. The whole difference lies in the
capacitance to ``VSS``, and the outer fingers of side A are the ones next to the
dummy gates' contacts and the rail columns. The gate wiring of ``diffpair_2``
is 1.60 fF on both lines.
