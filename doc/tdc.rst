.. ============================================================================
.. tdc.rst : fine-stage TDC capture, timing, start-up, power-down and budget
.. ============================================================================

==============
Fine-stage TDC
==============

The fine stage of the coarse-fine time-based ADC is a 5-bit delay-line TDC.
A residue generator turns the interval from a hit edge to the next 500 MHz
``CLK`` edge into a pulse, which runs down 32 inverting current-starved
stages, each starved on both edges. The stop edge latches the 32 taps into
samplers, and a ROM encoder gives the code. Conversion, delay line, bias,
samplers and encoder are as given in the architecture plan, sections 4.2 to
4.7. The stop-capture output, the offset and hold rows and the sampler Monte
Carlo below were added after the second review of the plan (Design review,
section 2). The start-up hold, the power-down sequence and the CI budget were
added after the review of the delay stage change (Design review, section 4).


1 Ports
=======

The block is not built yet, and the row ``tdc:spec:stop_capture`` stands in
the project's pending list. The block has the ports given in the table below,
which are those of the architecture plan, section 4.1, with ``STOP`` added.

=============  =========  ===================================================
Port           Direction  Description
=============  =========  ===================================================
``HIT``        input      hit edge, rising, asynchronous to ``CLK``
``CLK``        input      500 MHz coarse clock
``TRIM[2:0]``  input      bias trim code
``PD``         input      power-down, active high
``CODE[5:0]``  output     number of taps passed, 0 to 32
``VALID``      output     rises when ``CODE`` holds a new conversion
``STOP``       output     buffered stop flip-flop output, coarse counter capture
``VDD``        supply     1.2 V
``VSS``        supply     ground
=============  =========  ===================================================

``STOP`` rises on the ``CLK`` edge that ended the pulse and falls when the
timing chain clears the flip-flops. The coarse counter of the next release
captures its count on ``STOP``. ``VALID`` must not be used for that, because
at ss, -40 C it can come after the next ``CLK`` edge. The delay from ``CLK``
to ``STOP`` is stated in the datasheet at every corner. The ``sweep`` bench
checks that the code and the count captured on ``STOP`` agree for intervals
on both sides of the clock edge.


2 Timing conditions
===================

The rows ``tdc:spec:offset_code0`` and ``tdc:spec:hold_margin`` stand in the
project's pending list until the block's sign-off configuration judges them.
Both were measured on the schematic of the line, its bias, the samplers and
the residue generator (Residue generator, section 5). The input delay
must meet the hold condition and the offset bound of the architecture plan,
section 4.4. DNL and INL begin at ``theta_0`` and the ``sweep`` bench runs at
tt only, so neither bounds code 0 away from tt. Both conditions are therefore
rows of the block's own, measured by the ``taps`` bench at all nine corners
(tt, ss and ff at -40, 27 and 125 C). The table below gives the two rows.

================  =====================================================  ==========
Row               Figure                                                 Limit
================  =====================================================  ==========
``offset_code0``  offset ``o``, with the shortest accepted pulse         0 to 1 LSB
``hold_margin``   pulse falling edge at tap 1 after its sampler clock,   above 0 ps
                  less the sampler hold time
================  =====================================================  ==========

The offset row keeps the code-0 bin (``LSB - o``) between zero and one LSB.
The hold margin is taken at the input of sampler 1, with the falling edge of
the pulse at tap 1 against the stop edge at that sampler's clock.

The row's three lead stages and its replica stage lie in the input path, so
the path from ``IN`` to tap 1 is about 5.7 to 5.9 stage delays (Design
review, section 5, finding 33), and that part scales with the LSB over the
corners and the trim codes. An input path of starved stages against an
unstarved stop path leaves no stop delay that keeps the code-0 bin between
zero and one LSB at every corner. The stop edge therefore passes a starved
delay of the same row type on the same ``VBN`` and ``VBP`` ahead of the stop
tree, with its stage count chosen so that the starved parts of the two paths
differ by less than one stage delay and the unstarved parts set the offset. Before the block
is drawn, the input path and the stop path are simulated on the schematic at
all nine corners and at the slowest and fastest trim codes, and the offset is
held to the row above.


3 Monte Carlo of sampler aperture
=================================

The row ``tdc:spec:linearity_yield`` stands in the project's pending list.
The sampler's aperture spread on the schematic is given in Samplers,
section 4. The ``mc`` transient closes the samplers well
after every tap has crossed, and every threshold ``theta_k`` subtracts the
aperture for its data edge, measured on one sampler per corner. The odd taps'
samplers see rising data and the even taps' falling data. The transient
never sees the mismatch between samplers, which is added as follows:

1. A mismatch Monte Carlo of the extracted sampler with its local clock
   inverters gives the distribution of the aperture for rising and for
   falling data.
2. In every ``mc`` sample, an independent draw with a fixed seed from the
   distribution of the data edge that the tap carries is added to each
   ``theta_k``.
3. DNL and INL are computed from the shifted thresholds, and the
   ``linearity_yield`` row is judged on them.


4 Bias start-up
===============

The block is not built yet, and the row ``tdc:spec:startup_settling`` stands
in the project's pending list. The trim current feeds the diode-connected bias
nfet, whose gate ``VBN`` is shared by the 32 starving nfets. A mirror leg of
that nfet feeds the diode-connected bias pfet, whose gate ``VBP`` is shared by
the 32 starving pfets. ``VBP`` therefore starts to move only when ``VBN`` is
nearly up, and it must then pull 32 pfet gates down by about 0.6 V. In the
review's schematic check of the bias chain alone (trim current stepped to
15 uA at tt, 27 C, ss, -40 C and ff, 125 C), ``VBN`` was within 1 % of its
final value after 15 to 18 ns and ``VBP`` after 45 to 48 ns (Design review,
section 4, finding 16).

The row as drawn has larger starving gates than that check (2 x 3 um nfets
and 2 x 6 um pfets at L = 0.895 um in each of 38 stages). A schematic check of
the bias pair with the row's gate loads, ratio 1 and 8.54 uA stepped at 1 ns,
gave ``VBN`` within 1 % after 101 to 156 ns and ``VBP`` after 352 to 400 ns at
the same three corners, and ``VBP`` was still at 1.10 V of its final 0.55 V
after 50 ns at ss, -40 C (Design review, section 5, finding 36).

The bias chain as drawn (Bias chain, section 4) has its decoupling devices in
place and no start-up assist. From ``PD`` falling at code 0, the slowest code,
with the row's gate loads, ``VBP`` came within 1 % after 512 to 608 ns, but
the starving pfet's current only after 652 to 798 ns, because 1 % of ``VBP``
is several percent of that current. The slowest corner is ff, 125 C, where
code 0 draws the least current (run trim-study-20261223-0910). Settling is
therefore judged on the starving currents, read on replica devices.

After ``PD`` falls, ``HIT`` stays blocked and both flip-flops stay cleared
for a hold. The residue generator counts 2^9 ``CLK`` periods (1024 ns) for
it, so ``CLK`` must run after ``PD`` falls (Residue generator, section 4). The hold is sized on the later of the two starving currents'
settling at the slowest of the bench's corners, which is ff, 125 C on the
schematic, plus the drain time of the line. A hold sized at ss, -40 C would
release the block early at ff, 125 C, where a first hit at code 0 then read
0.99 LSB slow at tap 32 (Design review, section 7, finding 54). A hold sized
on ``VBN`` alone would release the block with the starving pfets nearly off,
and every interval would then read code 0 with ``VALID`` raised.

``PD`` must be high while ``VDD`` ramps and whenever ``TRIM`` changes. The
datasheet states both conditions.

The ``startup`` bench runs at three corners, ss, -40 C and ff, 125 C among
them, and also at ff, 125 C with worst-case passives and at 1.08 V in the
study outside CI. A quantity has settled when it stays within 1 % of its
final value. The bench releases ``PD`` and takes the first hit at the end of
the hold in the same transient, so that an early release shows in its code.
It measures the figures given in the table below, and those with a limit form
the row ``startup_settling``.

======================================  =========================  ==============================================
Figure                                  Started by                 Limit
======================================  =========================  ==============================================
``VBN`` settling time                   ``VDD`` ramp, ``PD`` high  printed
``VBP`` settling time                   ``VDD`` ramp, ``PD`` high  printed
nfet current settling time              ``PD`` falling             at most the hold less the drain time of the line
pfet current settling time              ``PD`` falling             at most the hold less the drain time of the line
code of a hit just after the hold ends  ``PD`` falling             equal to the code that the model predicts
======================================  =========================  ==============================================


5 Power-down sequence
=====================

The row ``tdc:spec:powerdown_drain`` stands in the project's pending list
until the ``powerdown`` bench of the block judges it. The sequence below is
built in the residue generator (Residue generator, section 4). Every stage is starved on both edges, so a pulse
that is in the line when the bias is cut stops where it is. In the review's
power-down case on the schematic, one or two stage outputs then sat at 0.36
to 0.90 V and the tap inverters drew 2.1 to 7.4 uA (tt, -40 to 125 C),
against the 1 uA of the specification's power-down current row (Design
review, section 4, finding 20). ``PD`` therefore acts in the following order:

1. ``PD`` clears the arm and stop flip-flops and blocks ``HIT`` at once.
2. The bias stays on for the drain time of the line (about 3 ns at the
   slowest corner), which is taken from the timing chain that clears the
   flip-flops after a conversion. The trailing edge of any pulse leaves the
   line through the end load stage in that time.
3. The reference is stopped, ``VBN`` is pulled to ``VSS`` and ``VBP`` to
   ``VDD``, and ``CLK`` is gated.

The ``powerdown`` bench is a transient at all nine corners, one transient
each, with ``PD`` asserted in the middle of a conversion. An operating-point
bench starts with the line at rest and cannot show a frozen pulse. The bench
gives the rows in the table below.

=====================  ===================================================  ============
Row                    Figure                                               Limit
=====================  ===================================================  ============
``powerdown_current``  supply current after it settles (specification,      at most 1 uA
                       stretch)
``powerdown_drain``    bias cut after the end load stage's output has       above 0 ps
                       crossed ``VDD``/2 on the trailing edge
=====================  ===================================================  ============


6 CI budget
===========

The CI run must stay under 100 core-minutes, with the serial steps counted as
wall time, so that it ends within 60 minutes on the 2-core CI machine. The
extracted 32-stage row of the old two-inverter stage took 12.2 core-seconds
per simulated ns (run stage-study-20261222), and a transient of the whole
block would be two to three times larger. Forty full-block ``mc`` samples
would then take 43 to 53 core-minutes against a share of 25 (Design review,
section 4, finding 18).

The extracted row of the inverting stage (three lead stages, 32 stages and
two end stages) costs about 22 core-seconds per simulated ns at a 2 ps step and
about 9.6 at the 4 ps step that the row bench now takes, which moved no
printed figure by more than 0.03 ps or 0.015 points (runs of the buffer row
sign-off, primitives-20261223 and step-20261223). At 22 core-seconds per ns
the planned ``taps`` and ``mc`` transients of at least 2.4 ns (tap 32 plus
100 ps at a 62.5 ps stage) cost 15.8 and 35.1 core-minutes against shares of
12 and 25, and the row bench of the primitives sign-off about 9 against 8
(Design review, section 5, finding 34). Every transient of the block
therefore ends at the last tap it needs plus 100 ps and runs at a time step
measured on the extracted sub-block.

``taps`` and ``mc`` therefore run on the extracted line sub-block, which is a
cell of its own and is placed unchanged in the top. It contains the
following:

- the delay line
- the tap inverters and tap straps
- the stop tree
- the extracted input network of every sampler, as the load of its tap

The thresholds come from the tap crossings and stop arrivals of that
transient and from the apertures for rising and for falling data, which are
measured apart on one extracted sampler per corner.

The planned cost is given in the table below (architecture plan, section 7).

=============================================================================  ============
Item                                                                           Core-minutes
=============================================================================  ============
``make`` (all layouts, netlists and views) and tests                                      8
primitives sign-off (18 cells, four benches)                                              8
block DRC, LVS and extraction (serial)                                                    6
``taps``, 9 corners, 2 transients each on the sub-block                                  12
sampler apertures, both data edges at 9 corners, and their 40-sample spread                8
``mc``, 40 samples, one transient each on the sub-block                                  25
``power``, ``powerdown`` (transient), ``drift``                                          12
``sweep`` (16 points), ``encoder`` (short), ``startup``, ``supply_step``                 12
planted faults (typical-corner rows, two re-extractions)                                  8
total                                                                                    99
=============================================================================  ============

The cost of every bench is measured on the schematic block first, with one
``mc`` transient timed before the table is committed, and then on the
extracted block. Both are recorded in ``runs/`` under the run that made them.
A bench that grows past its share is shortened by a DC prediction, fewer
transients or a measured relaxed time step that keeps every threshold within
1 ps. The corner list is never cut. The rows ``benches:taps`` and
``corners:montecarlo`` stand in the project's pending list until both benches
run on the sub-block within their shares.


7 Area
======

The block is not built yet, and its rows ``area`` and ``area_small`` stand in
the project's pending list under ``tdc:spec:*``. The 32-stage row takes
1,415 um2 (100.45 um by 14.085 um, run primitives-20261223) against the plan's
estimate of about 900 um2 for the line, and 216 um2 of it are the lead and
end stages. With the plan's other estimates (architecture plan, section 7) and
30 % for rings and routing the block comes to about 6,450 um2. That is inside
the specification's 10,000 um2 and above its 6,000 um2 stretch row (Design
review, section 5, finding 35). The lead stages are part of the input delay,
whose area the plan counted among the timing parts, and the stretch row is
given up unless area is found there or in the row.
