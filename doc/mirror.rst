.. ============================================================================
.. mirror.rst : datasheet of the common-centroid current mirror
.. ============================================================================

==============
Current mirror
==============

``mirror`` is a common-centroid current mirror for the bias of the fine-stage
TDC. A diode device on ``IN`` and one or more output devices are built from
identical unit transistors on shared-diffusion strips, each strip one
multi-finger SG13_dev PCell. Every unit of weight is drawn as two units placed
symmetrically about the centre of the array, so the diode and every output
share one centroid. Each strip ends in a dummy unit on either side, and every
unit's drain reaches its port bus through the same shape of metal. A substrate
ring (nmos) or an n-well ring (pmos) closes the cell.

Three cells are built. ``mirror_1x1`` and ``mirror_1x4`` are the nmos mirrors
of the bias diode and its legs. ``mirror_trim`` is the pmos trim mirror of the
bias (architecture plan, section 4.5). Its reference device of weight 7 on
``IN`` carries the reference current, an always-on base group of weight 4
drives ``BASE``, and binary groups of weight 1, 2 and 4 drive ``OUT1``,
``OUT2`` and ``OUT4``, which are switched by ``TRIM[2:0]`` outside the cell. A
code K therefore draws (4 + K) / 7 of the reference current. The weights, the
port names and the number of rows are parameters of the generator
(``reference``, ``outputs``, ``names`` and ``rows``), and the weights of
``mirror_trim`` are held in its cell entry alone.


1 Ports
=======

The ports are labelled on metal in the top cell, as listed in the table below.
The bulk of every device is the source rail.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Port
     - Direction
     - Layer
     - Description
   * - ``IN``
     - input
     - Metal3
     - drain of the diode device and every gate
   * - ``OUT``
     - output
     - Metal3
     - drain of the output device (``mirror_1x1``, ``mirror_1x4``)
   * - ``BASE``
     - output
     - Metal3
     - drain of the base group of weight 4 (``mirror_trim``)
   * - ``OUT1``, ``OUT2``, ``OUT4``
     - output
     - Metal3
     - drains of the trim groups of weight 1, 2 and 4 (``mirror_trim``)
   * - ``VSS``
     - supply
     - Metal1
     - source and bulk rail of the nmos cells, joined to the p+ ring
   * - ``VDD``
     - supply
     - Metal1
     - source and bulk rail of ``mirror_trim``, joined to the n-well ring

The schematic's port order is ``IN``, the outputs as listed and the rail,
which for ``mirror_trim`` is ``IN BASE OUT1 OUT2 OUT4 VDD``. A cell without
port names calls a lone output ``OUT`` and several outputs ``OUTn`` after
their weights, so those weights must differ. ``mirror_trim`` names its
outputs, because its base group and bit 2 both weigh 4. An override of the
weights drops the names and returns to the ``OUTn`` ports.


2 Devices and pattern
=====================

2.1 Unit
--------

A unit is one transistor of two fingers with its drain in the middle and its
sources shared with the neighbouring units. The table below gives the default
units (``UNITS`` in the generator). The unit current is half the current of a
device of weight 1, which is 5 uA for a 10 uA reference.

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 14 14 14 14

   * - Kind
     - Finger (um)
     - L (um)
     - W/L
     - V_GS at 5 uA
     - gm/I_D (1/V)
     - Current sigma
   * - nmos
     - 2 x 1.0
     - 2.0
     - 1
     - 0.401 V
     - 10.3
     - 2.0 %
   * - pmos
     - 2 x 2.0
     - 1.0
     - 4
     - 0.511 V
     - 10.5
     - 1.2 %

The unit is sized for an overdrive near 0.2 V at 5 uA, where gm/I_D is about
10 /V. The pmos has about a quarter of the nmos gain, so it takes four times
the W/L. The gate voltages and gm/I_D come from a DC operating point of one
unit on the kit's tt model at 27 C (run mirror-unit-20261223).

In ``mirror_trim`` the 14 units of the reference share 10.18 uA, so a unit
carries 0.727 uA, near weak inversion. One diode-connected pmos unit at that
current on the same model has V_SG = 0.381 V and gm/I_D = 20.7 /V, taken from
the V_SG step for a 1 % current step (run trim-unit-20261223-0704).

The gate length is 1 um or more because of matching. The kit's mismatch
models give a threshold sigma of 3.9 mV um / sqrt(W L) for sg13_lv_nmos and
2.2 mV um / sqrt(W L) for sg13_lv_pmos, and a mobility sigma of 0.5 % and
0.33 % um / sqrt(W L) (Notes on the kit and the sign-off command, note 10).
Both units have W L = 4 um2, so the threshold sigma is 1.95 mV (nmos) and
1.10 mV (pmos), and with gm/I_D the current sigma of one unit is 2.0 % and
1.2 %. An nmos unit of the same W/L at L = 0.13 um would have a threshold sigma
of 30 mV. For a ratio of n_in units to n_out units the sigma is the unit's
times sqrt(1/n_in + 1/n_out), which gives 2.0 % for ``mirror_1x1`` and
1.6 % for ``mirror_1x4``. At its own unit current a trim unit has a current
sigma of 20.7 /V x 1.10 mV = 2.3 %, so a code of 2 (4 + K) units against the
reference's 14 has a sigma of 1.0 % at code 0 and 0.78 % at code 7. These
figures are worked from the kit's coefficients. No mismatch Monte Carlo of the
mirror has been run.

2.2 Pattern
-----------

The generator first spreads the devices over one half of the array in
proportion to their weights, each placed where it lags its share most. One row
is that half followed by its mirror image, which gives ABBA for 1:1. Two rows
hold the half and its reverse, so every unit has a partner reflected through
the centre. Either way every device has two units for each unit of weight and
its centroid is the centre of the array. Ratios above 1:2 take two rows
unless the rows are given. ``mirror_trim`` is given two rows, because on one
row its 36 units and two dummy units make a strip of 78 fingers. That cell is
110.26 um by 5.20 um (573.4 um2, an aspect ratio of 21, run
trim-variants-20261223-0710), against 60.62 um by 8.60 um (521.3 um2, an
aspect ratio of 7) on two rows.
The table below gives the rows of the three cells, left to right (``A`` is the
diode, ``B`` the output of the 1:1 and 1:4 cells or the base group of the trim
mirror, ``1``, ``2`` and ``4`` the trim groups, ``D`` a dummy unit).

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Cell
     - Units
     - Rows
   * - ``mirror_1x1``
     - 2 + 2
     - D A B B A D
   * - ``mirror_1x4``
     - 2 + 8
     - D B B A B B D, and the same row above it
   * - ``mirror_trim``
     - 14 + 8 + 2 + 4 + 8
     - D A B 4 A 2 A B 4 A 1 B A 4 2 A B 4 A D, and
       D A 4 B A 2 4 A B 1 A 4 B A 2 A 4 B A D above it

Every strip also ends in one dummy finger at each end, as every ``row`` strip
does. The dummy units and fingers have gate, source and drain on the rail.
The schematics (``xschem/mirror_*.sch``, written by ``xschem/mirrors.py``
from the generator's pattern) hold one instance per unit and every dummy, and
LVS matches them device for device after the shorted dummies are dropped.


3 Layout
========

From the bottom, a row holds the tie under the source rail, the contacts of
the dummy gates inside the rail, the strip and the gate line. The second row
is the first mirrored about the gate line, which the two rows share, so every
unit gate is one poly finger through both strips with a contact on the line.
Sources are strapped to the rail on Metal1.

Every drain carries a Metal2 strip over its whole finger width, with a column
of Via1 along it and one Via2 onto the Metal3 bus of its own net. Each row has
its own set of buses over its strip, spread over the finger width. Over the
left dummy unit ``IN`` drops to the gate line by Metal2, and in a two-row cell
the buses of each net are joined there and the two rails are joined by Metal2
at both ends. The drain metal of the upper row is the mirror image of the
lower row's. The finger width must hold one bus per port, at 0.41 um pitch
with 0.145 um of via2 enclosure at both ends. That is 1.93 um of the trim
mirror's 2.0 um finger for its five buses, and 0.70 um for two. The rails are
joined to the ring at both sides.

The nmos cells are closed by a p+ ring at 0.31 um from the outline, which keeps
the ring's implant and diffusion clear of the ties and the n+ strips. The pmos
cell's n-well grows to the n-well ring's clear box, so the two wells are one.
The ring is a parameter (``ring``), on by default, and its promise is written
beside the layout for the ring check.

The area check sets a hand shared-diffusion estimate beside signoff's area
and fails a cell more than 10 % away from it. Each row holds two units for
every unit of weight over the rows, a dummy unit at both ends and a dummy
finger at each strip end, at the contacted gate pitch (2.38 um at L = 2 um,
1.38 um at L = 1 um), with the diffusion ends and the implant or well margin.
A row is as high as its finger, a tie, a contact track for the dummy gates and
the tie's implant or well enclosure, and the rows share one gate line track.
The p+ ring adds 0.31 um of clearance and its width of 0.36 um on every side,
and the n-well ring its width of 0.78 um, since its clear box is the cell's own
well. The table below gives the size of each cell, the estimate and the ratio
from run areaest-20261223 for the nmos cells and from run
trim-final-20261223-0721 for ``mirror_trim`` (``signoff run
signoff/primitives.toml``, then ``python -m jiatap.checks.area`` on its
report). The nmos cells were drawn again by the present generator and are
identical to those of run areaest-20261223 (KLayout's LayoutDiff).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Estimate (um2)
     - Ratio
   * - mirror_1x1
     - 35.04
     - 3.76
     - 131.8
     - 124.3
     - 1.060
   * - mirror_1x4
     - 39.80
     - 5.80
     - 230.8
     - 211.6
     - 1.091
   * - mirror_trim
     - 60.62
     - 8.60
     - 521.3
     - 481.1
     - 1.084

The drawn cells are 6 to 9 % larger than the estimate, nearly all of it in
height. The drawn rows keep 0.22 um from the tie to the dummy gate contacts and
0.31 um from those to the strip and from the strip to the gate line, where the
estimate takes one 0.44 um track, and the ring grows to whole contact pitches.
The test of the estimate works the 1:4 cell by hand.

All three cells are clean in DRC, LVS and extraction in the whole sign-off run
(run trim-final-20261223-0721), where LVS matches 44 devices and 6 ports of
``mirror_trim``. Seven further parameter sets were built once outside CI and
were clean in DRC and LVS, with their rings passing the ring check (run
mirror-variants-20261223): pmos cells of 1:1, 1:2 and 1:3, the 1:4 cell and the
former trim cell (reference 1, outputs 1, 2 and 4) without rings, that trim
cell as nmos at a 1.6 um finger, and a 1:2 cell of four-finger units at
L = 1 um. Sets of these descriptions were built for the estimate with the
parameters in the table below (run areaest-variants-20261223). The present
generator draws the former trim cell under ``reference=1,outputs=1/2/4``
exactly as before (KLayout's LayoutDiff). The present ``mirror_trim`` on one
row and without its ring was built for the same comparison (run
trim-variants-20261223-0710). These sets were built by ``jiatap/build.py``
under ``klayout -zz -r`` with no DRC or LVS. The table gives the ratio of each
drawn area to its estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cell and parameters
     - Area (um2)
     - Estimate (um2)
     - Ratio
   * - ``mirror_1x1``, ``kind=pmos``
     - 113.7
     - 108.6
     - 1.047
   * - ``mirror_1x2``, ``kind=pmos``
     - 143.7
     - 136.1
     - 1.056
   * - ``mirror_1x3``, ``kind=pmos``
     - 188.0
     - 173.5
     - 1.083
   * - ``mirror_1x4``, ``ring=0``
     - 166.8
     - 153.0
     - 1.090
   * - ``mirror_trim``, ``reference=1,outputs=1/2/4,ring=0``
     - 211.5
     - 200.2
     - 1.056
   * - ``mirror_trim``, ``reference=1,outputs=1/2/4,kind=nmos,finger_width=1.6``
     - 387.2
     - 352.5
     - 1.099
   * - ``mirror_trim``, ``rows=1``
     - 573.4
     - 548.4
     - 1.046
   * - ``mirror_trim``, ``ring=0``
     - 398.0
     - 376.8
     - 1.056
   * - ``mirror_1x2``, ``fingers=4,length=1``
     - 182.9
     - 172.6
     - 1.060

Every set is within the 10 % tolerance, the nmos trim mirror at 1.6 um only
just.


4 Figures
=========

4.1 Ratio of the 1:4 mirror
---------------------------

The mirror bench feeds ``IN`` of the extracted ``mirror_1x4`` (RC extraction)
with 10 uA and holds ``OUT`` at the voltage of ``IN`` through an ideal
follower, so both drains are equal at the ports. The source is taken at the
``VSS`` port, so the resistance of the rails and buses counts. The figure is
the magnitude of the error of I_OUT / I_IN against 4. The table below gives
the figures at the three corners of the primitives configuration (run
mirror-20261223).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - I_OUT / I_IN
     - Error (%)
     - V(IN) = V(OUT) (V)
     - Limit (%)
   * - tt, 27 C
     - 4.00016
     - 0.0040
     - 0.4011
     - 1
   * - ss, -40 C
     - 4.00024
     - 0.0060
     - 0.4629
     - 1
   * - ff, 125 C
     - 4.00003
     - 0.0007
     - 0.3316
     - 1

A square law with channel-length modulation for one nmos unit was fitted to a
DC sweep of the unit on the kit's tt model at 27 C (run mirror-unit-20261223),
giving V_T = 0.2055 V, a gain of 114.8 uA/V2 and lambda = 0.36 /V. From the
unit counts (2 and 8) and the drain and source voltages that the bench prints
at tt, 27 C, the hand calculation (``benches/mirror_hand.py``) gives a ratio of
4.0000 against the simulated 4.00016, well inside its 25 % window, which a
ratio of 2, 8 or 0.25 would leave. The same law gives 10.05 uA for the diode at
the simulated 0.4011 V against the 10 uA that the bench feeds.

4.2 Trim codes
--------------

The trim bench holds eight copies of the extracted ``mirror_trim`` (RC
extraction), one for each code K. The ``IN`` of every copy is fed with
10.18 uA from an ideal source. ``BASE`` and the bits that K selects are joined
and held at 0.55 V, a drain voltage near ``VBN``, through a zero-volt source
that reads the code's current. The drains of the other bits are held at
``VDD``, so those units carry nothing, as with their switches off. The figure
``code_error_pct`` is the largest magnitude over the eight codes of the error
of a code's current against (4 + K) / 7 of its copy's input current. The
table below gives the current of every code at the three corners of the
primitives configuration (run trim-final-20261223-0721).

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 22

   * - Code K
     - Units of weight
     - tt, 27 C (uA)
     - ss, -40 C (uA)
     - ff, 125 C (uA)
   * - 0
     - 4
     - 5.945
     - 5.925
     - 5.982
   * - 1
     - 5
     - 7.431
     - 7.406
     - 7.477
   * - 2
     - 6
     - 8.917
     - 8.887
     - 8.973
   * - 3
     - 7
     - 10.403
     - 10.368
     - 10.468
   * - 4
     - 8
     - 11.889
     - 11.849
     - 11.963
   * - 5
     - 9
     - 13.375
     - 13.330
     - 13.459
   * - 6
     - 10
     - 14.861
     - 14.812
     - 14.954
   * - 7
     - 11
     - 16.348
     - 16.293
     - 16.450

The next table gives the diode voltage, the diode's source-drain voltage
against the outputs' 0.65 V and the worst code error at each corner, with the
limit of the row ``trim_code_error``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - V(IN) (V)
     - V_SD of the diode (V)
     - Worst error (%)
     - Limit (%)
   * - tt, 27 C
     - 0.8189
     - 0.381
     - 2.19
     - 4
   * - ss, -40 C
     - 0.7381
     - 0.462
     - 1.85
     - 4
   * - ff, 125 C
     - 0.9399
     - 0.260
     - 2.83
     - 4

At each corner every code is high by the same fraction to within 0.002
points, because every output sits at a higher source-drain voltage than the
diode. The error grows with that difference, from 0.19 V at ss, -40 C to
0.39 V at ff, 125 C. A common error changes the gain of the trim and not the
ratio of its steps, and the calibration that chooses the code takes it up.
The limit of 4 % is the project's own row. Two adjacent codes, each off by
4 % in opposite directions, still keep their order, because the smallest
step, from code 6 to code 7, is one unit in 11 (9.1 %).

The hand check (``benches/trim_hand.py``, run by ``make secondcheck``) reads
the bench's log at each of the three corners. It counts the units of every
code from the bits of K (4 + bit 0 + 2 bit 1 + 4 bit 2) and compares the
code's current over a seventh of I_IN with that count. A corner passes when
every code lies within 5 % of its count and the worst error agrees with the
bench's ``code_error_pct`` to 0.01 points. All three corners of run
trim-final-20261223-0721 pass. The 5 % window holds the 2.83 % measured at
ff, 125 C. One unit lost at code 7 is 9.1 %, and ``OUT1`` exchanged with
``OUT2`` moves codes 1, 2, 5 and 6 by +20.0, -16.7, +11.1 and -10.0 %, which
stay 7.4 % or more off their counts with the measured error added.

A ``mirror_trim`` drawn with the weights of ``OUT1`` and ``OUT2`` exchanged
(outputs 4, 2, 1, 4 in its cell entry) still matched its schematic in LVS,
because both are written from the same entry (run
trim-swap-lvs-20261223-0716). On the trim bench at tt, 27 C it read a code
error of 22.6 % at code 1, and the hand check found codes 1, 2, 5 and 6 at
+22.6, -14.8, +13.5 and -8.0 % (run trim-swap-20261223-0706). That log is a
case of the hand check's tests.
