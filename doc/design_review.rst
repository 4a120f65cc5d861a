.. ============================================================================
.. design_review.rst : design review findings and their coverage
.. ============================================================================

=============
Design review
=============

The architecture plan of the fine-stage TDC (a 5-bit delay-line TDC on IHP
SG13G2) and of the primitives it is built from went through a design review.
Concrete cases were worked through the plan at the worst corner, and only
faults that could be shown were reported. A second design review of the plan
was later made by reading alone, a third review covered the change of the
delay stage that followed the stage study, a fourth the row as it was
built, and a fifth the primitives as they landed. Every finding is kept here as one
row with its failing case, its severity, the fix carried into the plan or the
reason for none, and the test or run that covers it. Where that test belongs
to a part that is not built yet, the part is named and the row says so. The
figures in section 1 are those of the first review, which ran a seven-stage
schematic line at tt, 27 C for the floor of findings 1 and 3 and worked the
other figures by hand.


1 First review
==============

The table below lists the fifteen findings of the first review. Findings 1
to 8 are serious and findings 9 to 15 are minor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The unstarved floor (restoring inverter, switch turn-on and charge
       sharing with the internal node) is 35 to 45 ps. At an LSB of 70 to
       85 ps only 0.5 to 0.6 of the stage delay is starved, not the planned
       85 %. Stage 17's starving nfet at three times its width then moves its
       stage by 0.3 to 0.45 LSB, which passes the specification's 0.5 LSB
       DNL row.
     - serious
     - The stage is sized by simulation with its full load, a tap buffer
       keeps the sampler off the line, and ``F``, ``S`` and ``s`` are printed
       at every corner. The design is not slowed down. The block's own row
       ``dnl_typical`` (0.25 LSB at tt, 27 C) is set against the fault, and the
       fault's DNL against the specification's row is recorded.
     - Stage study of the schematic line at all nine corners (``F``, ``S``,
       ``s`` and the DNL of the stage-17 fault in a 32-stage line), run
       stage-study-20261222. It found the floor far above the review's
       figure (section 3, case A). The ``stage17_starver`` fault entry
       against ``dnl_typical`` comes with the TDC block, which is not built
       yet.
   * - 2
     - One multi-finger PCell has one gate length and one finger width. A
       starving nfet at L = 0.5 um on the switch's strip would force every
       finger to 0.5 um, and the switch would then need about 4 um of width,
       whose gate load breaks the LSB.
     - serious
     - One Activ strip per device type and gate length. The buffer row has a
       pmos strip, a 0.13 um nfet strip and the starving nfets on a strip of
       their own at L = 0.895 um, two fingers per stage.
     - ``buffer_row`` at 4, 16 and 32 stages, DRC, LVS and extraction by
       ``signoff run signoff/primitives.toml`` in ``make test``.
   * - 3
     - The trim acts only on the starved part, but its range was set in
       current. With a starved share near 0.5 the 4 to 11 unit trim buys a
       delay range of about 1.9 for a current range of 2.75, and the
       corner-spread bound of 3.4 let a corner pass that had no code between
       2.0 and 2.72 ns.
     - serious
     - The trim is sized in delay, with conditions at every corner (fastest
       code at most 2.6 ns at the slowest corner, slowest code at least
       2.1 ns at the fastest corner, adjacent codes within a ratio of 1.3).
       The unit counts follow from the measured floor, starved part and
       reference spread. rppd replaces rhigh in the reference (about 10 %
       spread against 25 %).
     - Stage study (stage delay against ``VBN``, ``F``, ``S`` and ``s`` at
       all nine corners, and the hand calculation
       ``F + C (VDD - V_M) / I_s`` against simulation). The trim table for
       every code comes with the bias and trim, and ``taps`` at nine corners
       with the TDC block. Neither is built yet.
   * - 4
     - Two faults that re-run the DNL row at nine corners cost 50 to 80
       core-minutes, and the encoder on every single-bubble word at three
       corners costs over 100. With ``power``, ``sweep``, ``startup`` and
       ``supply_step`` the run came to 160 to 330 core-minutes, which is
       80 minutes or more on two cores.
     - serious
     - Trim code from a DC sweep and at most two transients, faults against
       typical-corner rows, 16 sweep points, the full encoder set at tt
       outside CI, measured relaxed time steps, and the extracted line
       sub-block for ``taps`` and ``mc`` where needed. The plan now totals
       under 100 core-minutes, with serial steps counted as wall time.
     - Stage study, core-seconds of one transient of the extracted 32-stage
       row per ns simulated. The cost table of the schematic and extracted
       block and the CI wall time come with the TDC block, which is not
       built yet.
   * - 5
     - An opened tap strap leaves a stub with no DC path. The operating point
       can fail, or the node floats near mid-rail and a false crossing is
       measured. A label on the inverter side probes the healthy piece.
     - serious
     - ``.option rshunt`` in every bench, tap nets labelled at the sampler
       inputs, a missing crossing printed as a DNL of -1, an inner tap opened,
       and the fault run's report read once for that value.
     - The row bench sets ``.option rshunt``. The ``strap_open_code`` and
       ``strap_open_lvs`` fault entries and the tap labels come with the TDC
       block, which is not built yet.
   * - 6
     - A hit during ``PD`` sets the arm flip-flop. After ``PD`` falls, the
       first clock edge ends a pulse while ``VBN`` is still near 0 V, and
       ``VBN`` takes 30 to 90 ns to settle, so wrong codes are flagged by
       ``VALID``.
     - serious
     - ``PD`` clears both flip-flops and blocks ``HIT``, ``CLK`` passes a
       latch-based clock gate, and the block is held clear after ``PD`` falls
       until the bias settles, by a delay sized at ss, -40 C.
     - ``startup`` bench with a hit 10 ns after ``PD`` falls, three corners.
       It comes with the bias and trim and the TDC block, which are not built
       yet.
   * - 7
     - Near its balance point the stop flip-flop's clock-to-output delay
       grows by tau ln(T0/delta), about 40 ps (0.6 LSB) at the nearest sweep
       point and more closer in. A yes-or-no window in the model cannot
       predict it.
     - serious
     - The model uses the extracted clock-to-output curve of the stop
       flip-flop, the short sweep spans the clock edge, and the datasheet
       states the error. The falling-edge enable scheme is not used, because
       it needs an input delay that tracks half a clock period.
     - ``sweep`` short form and the model tests, with the TDC block, which
       is not built yet.
   * - 8
     - A transmission-gate sampler needs the tap to lead its clock by 5 to
       20 ps, against a model tolerance of LSB/16 (4.4 ps). Taps that cross
       after their sampler closes lose about 1 fF of load.
     - serious
     - The sampler aperture is measured by bisection on one extracted sampler
       per corner, and the ``taps`` bench ends the pulse with one late clock
       edge.
     - Model agreement on the short sweep, with the samplers and the TDC
       block, which are not built yet.
   * - 9
     - The word 1111001 raises word lines 4 and 7, and the ROM gives 7 for a
       word of five ones, so the single-bubble claim was false.
     - minor
     - The claim is limited to a bubble within two taps of the edge. The
       bit-for-bit comparison takes every word one bit away from a
       thermometer word.
     - ``encoder`` bench and the reference encoder tests, with the encoder,
       which is not built yet.
   * - 10
     - A pmos mirror cannot feed an nmos trim mirror that feeds an nfet
       diode.
     - minor
     - The trim units are pmos outputs of the reference mirror.
     - Bias schematic and its LVS, with the bias and trim, which are not
       built yet.
   * - 11
     - ``VALID`` and ``CODE`` changed at the same point of the timing chain.
     - minor
     - ``VALID`` rises at least 100 ps after the ``CODE`` latch closes, at
       ff.
     - Timing check in the ``power`` bench at ff, with the TDC block, which
       is not built yet.
   * - 12
     - The input delay had no upper bound. A hold margin over about 50 ps
       makes the code-0 bin wider than one LSB, which the tap thresholds
       cannot show.
     - minor
     - The offset is bounded on both sides and printed by ``taps``. Case 3 of
       section 2 makes both bounds rows of their own.
     - ``taps`` at nine corners, with the TDC block, which is not built yet.
   * - 13
     - Two abutted rings form a double loop. With the shared wall deleted a
       closed loop remains, and the ring check passes.
     - minor
     - Every ring instance is compared layer by layer with the annulus that
       its generator promised.
     - Ring check tests with abutted rings, with the rings and the ring
       check, which are not built yet.
   * - 14
     - A spacing cut to zero merges the shapes and passes DRC, and a cut made
       before routing can stop the build.
     - minor
     - The gap is cut below the rule but above zero, after routing.
     - ``sampler_spacing`` fault entry, with the samplers and the TDC block
       layout, which are not built yet.
   * - 15
     - Recomputed with about 2.4 um per stage, 45 um2 per sampler and 700 um2
       for the timing parts, the block comes to about 5,500 to 5,900 um2,
       close to the 6,000 um2 stretch row and above the plan's estimate.
     - minor
     - The area is computed from the sizing output with every pitch and
       isolation.
     - Hand shared-diffusion estimate (``jiatap.checks.area``), printed by
       ``make test`` beside signoff's area for each buffer row size. The
       other primitives come with their own parts, and the block's ``area``
       and ``area_small`` rows with the TDC block layout. None of these is
       built yet.


2 Second review
===============

The second review was made by reading the plan, and nothing was simulated.
All three cases held for the plan as written, because the plan has no port
for the stop edge, subtracts one aperture per corner from all 32 thresholds
and prints the offset ``o`` without a row. None can be simulated yet, because
the stop flip-flop, the samplers and the input delay are not drawn. The rules
are carried into the block's description (Fine-stage TDC, sections 1 to 3),
and each case stands as a row in the project's pending list. The figures
in the failing cases are hand estimates of this review. The table below
lists the three cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - No output tells the coarse counter which clock edge ended the pulse.
       ``VALID`` comes about 1.5 ns after the stop at tt, but about 2.1 ns
       after it at ss, -40 C (gates 1.4 times slower), which is after the
       next ``CLK`` edge. A timestamp near the clock edge can then be one
       coarse count wrong (2 ns, about 28 LSB).
     - serious
     - A buffered output of the stop flip-flop (``STOP``) is a port and the
       coarse counter's capture signal, and its delay from ``CLK`` is stated
       in the datasheet.
     - ``sweep``, checking that code and captured count agree on both sides
       of the clock edge, with the TDC block, which is not built yet. Pending
       row ``tdc:spec:stop_capture``.
   * - 2
     - The Monte Carlo linearity row leaves out sampler mismatch. The ``mc``
       transient closes the samplers well after every tap has crossed, and
       every ``theta_k`` subtracts the one aperture measured on one sampler.
       An aperture sigma of 10 ps, for example, would give a DNL sigma of
       0.20 LSB at a 72 ps LSB that is never counted.
     - serious
     - A mismatch Monte Carlo of the extracted sampler's aperture with its
       local clock inverters. In ``mc`` an independent fixed-seed draw from
       that distribution is added to each ``theta_k`` before DNL and INL.
     - Sampler Monte Carlo and ``mc``, with the samplers and the TDC block,
       which are not built yet. Pending row ``tdc:spec:linearity_yield``.
   * - 3
     - Offset and hold are held to no limit away from tt. ``taps`` only
       prints ``o``, DNL and INL start at ``theta_0``, and ``sweep`` runs at
       tt only. At ff an LSB of 64 ps with ``o`` = -40 ps makes code 0 104 ps
       wide (0.6 LSB too wide).
     - serious
     - Rows of the block's own at all nine corners for ``o`` (0 to one LSB,
       with the shortest accepted pulse) and for the hold margin, measured
       with the falling edge at tap 1 against its sampler clock.
     - ``taps`` at nine corners, with the TDC block, which is not built yet.
       Pending rows ``tdc:spec:offset_code0`` and ``tdc:spec:hold_margin``.


3 Stage study
=============

The stage study (run stage-study-20261222) simulated the schematic stage of the
buffer row at all nine corners. Its floor was more than the plan allows, so the
stage was changed to one inverting current-starved stage per LSB with both edges
starved, and the change was reviewed in the same way (section 4). The table
below gives the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A
     - With the starving nfet fully on, the stage takes 71.6 ps at tt,
       27 C and 92.8 ps at ss, 125 C on the schematic (the review assumed a
       floor of 35 to 45 ps). The starved share at the row bench's bias is
       3 to 5 %. At ss, 27 C and ss, 125 C the floor alone is above the
       specification's 85 ps LSB, so no trim code can meet that row, and a
       starving nfet of three times its width moves its stage by only
       0.12 LSB at tt, 27 C, which the block's own 0.25 LSB row cannot see.
     - serious
     - The two-inverter stage is replaced by one inverting stage per LSB
       with a starving pfet on ``VBP`` and a starving nfet on ``VBN``, so
       both edges are starved (architecture plan, sections 4.2 and 4.3). On
       the schematic its floor is 42.6 ps at tt, 27 C and at most 54.6 ps
       over the nine corners (ss, 125 C), and a bias current for a 72 ps
       stage exists at every corner. The stage-17 fault of the new stage
       is taken up in finding 17.
     - Stage study of the old stage, run stage-study-20261222, sections 2
       to 4. Stage study of the inverting stage at nine corners (floor,
       delay against bias current for falling and rising outputs, and the
       72 ps bias current), run stage-study-20261223-0217. The block's LSB
       row stands under ``tdc:spec:*``, and the fault under pending row
       ``faults:stage17_starver``.


4 Delay stage change
====================

The plan was changed to one inverting stage per LSB with both edges starved
(architecture plan, sections 4.2 to 4.6, 5, 6 and 7). One reader who had no
part in the change read the requirements and the changed plan and tried to
break it. The reader rebuilt the sixteen-stage check of the architecture
plan, section 4.3, in ngspice and ran the bias chain and a power-down case on
the schematic. The tap alternation of finding 17 was run again while the
findings were checked (88.6 ps against 54.5 ps between taps at tt, 27 C and
15 uA). Every finding was checked against the plan, and the plan was
changed. The table below lists findings 16 to 20, which are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 16
     - ``VBP`` is driven by a mirror leg of the bias nfet and must pull 32
       pfet gates by 0.6 V. ``VBN`` was within 1 % after 15 to 18 ns and
       ``VBP`` after 45 to 48 ns (three corners), but the start-up hold was
       sized and tested on ``VBN``. Such a hold releases the block with the
       pfets nearly off, every interval reads code 0 with ``VALID`` raised,
       and the bench's hit at 10 ns lands inside the hold and passes.
     - serious
     - The hold is sized at ss, -40 C on the later of ``VBN`` and ``VBP``
       plus the line's drain time. ``startup`` measures both settling times
       and places its hit just after the hold ends, with the code compared
       with the model.
     - ``startup`` bench at three corners, with an own row on both settling
       times. It comes with the bias and trim and the TDC block, which are
       not built yet. The rule is given in Fine-stage TDC, section 4.
       Pending row ``tdc:spec:startup_settling``.
   * - 17
     - The thresholds alternate at the taps by 0.24 LSB, mostly from the tap
       inverter. Removing that with the starving ratio alone needs an nfet
       to pfet current ratio of 3.4 to 4.6. The nfet edge is then mostly
       unstarved, and the stage-17 fault moves its stage by 0.13 to
       0.17 LSB at the 64 to 72 ps LSB that the calibration rule gives,
       under the block's own 0.15 LSB row.
     - serious
     - Each source of alternation is balanced where it arises (starving
       ratio, tap inverter ratio, sampler input devices), and the fault is
       studied at the LSB that the calibration rule gives. With the tap
       inverter balanced, the fault moved its stage by 0.26 LSB at 64 ps.
     - Stage study, run stage-study-20261223-0217, sections 2, 6 and 7.
       At tt, 27 C the taps are balanced within 4.7 % by the tap inverter's
       pfet to nfet ratio (0.775 um over 0.3 um) at a starving ratio of 1.
       The stage outputs stay 7.7 % apart, because the switch pair shares
       that finger ratio and the starving ratio moves them only weakly. The
       residue at the other eight corners is at most 25.7 % at the outputs
       and 14.3 % at the taps. The stage-17 fault moves the largest DNL in size
       to 0.42 LSB at a 64 ps stage and 0.47 LSB at a 72 ps stage (tt,
       27 C). The sampler input devices and the
       ``stage17_starver`` fault entry against ``dnl_typical`` come with the
       samplers and the TDC block, which are not built yet. Pending row
       ``faults:stage17_starver``.
   * - 18
     - The extracted old row took 12.2 core-seconds per simulated ns. A
       full-block ``mc`` sample of about 2.6 ns on a netlist two to three
       times larger needs 43 to 53 core-minutes against a share of 25, and
       ``taps`` 20 to 30 against 15. The aperture bisections and the sampler
       Monte Carlo had no line in the budget.
     - serious
     - ``taps`` and ``mc`` run on the extracted line sub-block (line, tap
       inverters, straps, stop tree and each sampler's extracted input
       network). The apertures are measured apart and have a budget line of
       their own. One ``mc`` transient is timed on the schematic before the
       cost table is committed.
     - Cost table in ``runs/``, measured on the schematic block and then on
       the extracted block, and the CI wall time. Both come with the TDC
       block, which is not built yet. The budget is given in Fine-stage TDC,
       section 6. Pending rows ``benches:taps`` and ``corners:montecarlo``.
   * - 19
     - The tap spread as first rewritten compared each stage with the
       stages on the same edge. With 0.3 fF more on every odd tap that gives
       0.08 %, while the deviation from the all-stage mean is 6.8 %, so an
       odd and even load difference passes.
     - serious
     - Each stage's delay is the mean of its two edges, held against the
       all-stage mean as the locked row is written. The per-edge figures are
       printed beside it.
     - Row bench on the extracted 32-stage row at the three corners of
       ``signoff run signoff/primitives.toml``. It times all 32 stages on
       both edges and reports ``row.tap_spread_pct`` against the locked row
       ``row_tap_spread``, with the per-edge spread and the odd and even
       ``edge_imbalance_pct`` printed beside it. A stand-in row whose odd
       stages are slower on both edges tests the bench
       (``tests/test_row_bench.py``).
   * - 20
     - With both edges starved and the bias cut, a pulse in the line stays.
       One or two outputs sit at 0.36 to 0.90 V and the tap inverters draw
       2.1 to 7.4 uA (tt, -40 to 125 C), against the 1 uA stretch row. An
       operating-point bench starts at rest and never shows it.
     - serious
     - ``PD`` clears the flip-flops at once and cuts the bias only after the
       line's drain time. ``powerdown`` is a transient with ``PD`` asserted
       in the middle of a conversion at nine corners.
     - ``powerdown`` bench at nine corners, with the TDC block, which is not
       built yet. The sequence is given in Fine-stage TDC, section 5.
       Pending row ``tdc:spec:powerdown_drain``.

The same review gave twelve minor findings, each carried into the plan. The
review named the change but not its failing case, so the case in each row
below is stated from the change of the plan. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 21
     - The node that rises at the start of a conversion was not named, so it
       was not fixed that stage 17's output falls on the nfet-starved edge
       that the fault on its starving nfet needs.
     - minor
     - Stage 1's input rises at the start of a conversion, so the odd
       stages' outputs, stage 17's among them, fall on the nfet-starved
       edge.
     - Stage study, stage-17 fault with stage 17's output falling, run
       stage-study-20261223-0217. The ``stage17_starver`` fault entry comes with
       the TDC block, which is not built yet. Pending row
       ``faults:stage17_starver``.
   * - 22
     - The rest time after the stop counted the 32 stages only, but the
       trailing edge also passes the input delay, the replica stage and the
       end load stage.
     - minor
     - The rest time counts all of them and is about 3.0 ns after the stop
       at the slowest corner and code.
     - Timing chain in the sizing of the stop path (hand, not simulated),
       simulated with the residue generator, which is not built yet.
   * - 23
     - The clear was timed on one condition. The line comes to rest last at
       ss, but the unstarved chain is quickest at ff, where the clear must
       still come after the next ``CLK`` edge (2.0 ns).
     - minor
     - The clear must follow both the rest time at ss and the next ``CLK``
       edge at ff. The chain is sized at ff and checked at ss.
     - Timing chain in the sizing of the stop path (hand, not simulated),
       simulated with the residue generator, which is not built yet.
   * - 24
     - The hold inequality did not name the trailing edge's path, which with
       an inverting stage passes the replica, stage 1 on its rising output
       and tap 1 on its falling output.
     - minor
     - The inequality names ``t_r``, ``t_1`` (stage 1's rising output) and
       ``t_tap`` (tap 1's falling output) beside the input delay, the stop
       distribution and the hold time.
     - ``taps`` at nine corners, row ``hold_margin`` (Fine-stage TDC,
       section 2), with the TDC block, which is not built yet. Pending row
       ``tdc:spec:hold_margin``.
   * - 25
     - The row primitive in section 3 of the plan named only the starving
       nfet, so the row could be drawn without the starving pfet on ``VBP``.
     - minor
     - The ``buffer_row`` entry names the starving pfet on ``VBP``, the
       switch pfet, the switch nfet and the starving nfet on ``VBN``.
     - ``buffer_row`` at 4, 16 and 32 stages with both starving devices,
       DRC, LVS and extraction by ``signoff run signoff/primitives.toml``.
   * - 26
     - The starving length was fixed at the 0.3 um of the sixteen-stage
       check, although it sets both the floor and the mismatch of the
       starving current.
     - minor
     - The starving length comes from the stage study.
     - Stage study at nine corners with the starving devices at 0.895 um as
       drawn in the row, run stage-study-20261223-0217.
   * - 27
     - Only the starving nfet had a mismatch target, but with both edges
       starved the starving pfet's current sets the delay of every even
       stage in the same way.
     - minor
     - Both starving currents are held under 5 % mismatch (1 sigma).
     - Sizing as code (both starving mismatches against the 5 % target,
       sizing tests) and ``mc``, with the TDC block, which is not built yet.
       Pending row ``corners:montecarlo``.
   * - 28
     - The line's area was estimated for three strips (the first row's 32
       stages took 627 um2), but the inverting stage puts the starving pfets
       on a fourth strip.
     - minor
     - The line is estimated at about 900 um2 for 34 stages on four strips.
     - Area of the redrawn buffer row at each size, printed by ``make test``
       beside the hand shared-diffusion estimate. The block's ``area`` and
       ``area_small`` rows come with the TDC block layout, which is not
       built yet. Pending row ``tdc:spec:*``.
   * - 29
     - With the bias diodes at a quarter of the starving width, the two bias
       branches drew 30 uA in the sixteen-stage check and 51 to 81 uA in a
       line balanced by the starving ratio alone, and no budget bounded
       them.
     - minor
     - The diode ratio is chosen so that the two branches draw at most
       40 uA at tt, 27 C.
     - Stage study, 72 ps bias current and its corner spread, run
       stage-study-20261223-0217. The ``power`` bench comes with the bias and the
       TDC block, which are not built yet. Pending row ``benches:power``.
   * - 30
     - The decoupling of ``VBP`` was not stated. Decoupled to ``VSS`` like
       ``VBN``, it would hold still while ``VDD`` steps, and the starving
       pfets' current would follow the step.
     - minor
     - ``VBN`` is decoupled to ``VSS`` and ``VBP`` to ``VDD``, so a supply
       step moves each starving gate with its own rail.
     - ``supply_step`` at tt, with the bias and the TDC block, which are not
       built yet. Pending row ``benches:supply_step``.
   * - 31
     - With ``PD`` low while ``VDD`` ramps or ``TRIM`` changes, a hit can be
       accepted while ``VBN`` and ``VBP`` are still moving, and its code is
       flagged by ``VALID``.
     - minor
     - ``PD`` must be high while ``VDD`` ramps and whenever ``TRIM``
       changes, and the datasheet states both conditions (Fine-stage TDC,
       section 4).
     - ``startup`` bench, which ramps ``VDD`` with ``PD`` high, with the TDC
       block, which is not built yet. Pending rows
       ``tdc:spec:startup_settling`` and ``views:datasheet``.
   * - 32
     - The odd taps' samplers see rising data and the even taps' falling
       data, but ``mc`` drew one aperture spread for every threshold.
     - minor
     - ``mc`` draws from the aperture spread of the data edge that each tap
       carries (Fine-stage TDC, section 3).
     - Sampler Monte Carlo and ``mc``, with the samplers and the TDC block,
       which are not built yet. Pending row ``tdc:spec:linearity_yield``.

The DC prediction of the trim code at ss, 125 C, where one code step is 2 to
4 % of the line delay, was not changed in the plan and is left to the design
of the trim. The ``taps`` bench confirms the predicted code with at most two
transients.


5 Delay line as built
=====================

The buffer row of the inverting stage was drawn and measured before its
changes against the plan were reviewed, because three of them came from
measurement: the lead and end stages, the bias balance at a starving ratio of
1 and the sizes that the shared strips allow (Buffer row, sections 2 and 3).
One reader who had no part in the change read the requirements, the plan and
the change with its figures, and ran 17 short schematic simulations of the
input path, the bias settling and the power-down leakage. Findings 33 to 36
are the reader's. Findings 37 to 39 were found by the row bench and the stage
study while the row was built, and findings 40 and 41 by the stage study.
The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 33
     - The three lead stages and the replica lie in the input path, which
       is 5.7 to 5.9 stage delays from ``IN`` to tap 1 (402 to 417 ps at
       each corner's 72 ps bias, at the balance of finding 38) against 2.2 to
       2.6 with the replica alone.
       That part scales with the LSB while the stop path is unstarved. With
       the stop side constant over the corners and the calibrated LSB
       anywhere in 62.5 to 76 ps, ``offset_code0`` needs a stop side of at
       least 374 ps and at most 356 ps, so no stop delay meets the row at
       all nine corners.
     - serious
     - The stop edge passes a starved delay of the same row type on the
       same bias ahead of the stop tree, so that only unstarved parts set
       the offset (Fine-stage TDC, section 2). The lead stages stay,
       because with one replica the first intervals read up to 5 % long
       (finding 37).
     - Schematic run of the input path against the stop path at nine
       corners and at the slowest and fastest trim codes before the block
       is drawn, then ``offset_code0`` and ``hold_margin`` in ``taps``,
       with the TDC block, which is not built yet. Pending rows
       ``tdc:spec:offset_code0`` and ``tdc:spec:hold_margin``.
   * - 34
     - The extracted row costs about 22 core-seconds per simulated ns at a
       2 ps step against the 12.2 of the plan's budget. The row bench came
       to about 9 core-minutes against the 8 for the whole primitives
       sign-off, and ``taps`` and ``mc`` of at least 2.4 ns a transient to
       15.8 and 35.1 core-minutes against 12 and 25, which puts the run
       over 100 core-minutes.
     - serious
     - The row bench takes a 4 ps step, measured on the extracted row at
       tt, 27 C to move no printed figure by more than 0.03 ps or 0.015
       points at 54 % of the cost. Every block transient ends at its last
       tap plus 100 ps and runs at a step measured on the extracted
       sub-block (Fine-stage TDC, section 6).
     - Step comparison, run step-20261223 (Buffer row sign-off, section 5).
       The cost table of the sub-block and the CI wall time come with the
       TDC block, which is not built yet. Pending rows ``benches:taps`` and
       ``corners:montecarlo``.
   * - 35
     - The 32-stage row takes 1,415 um2 against the plan's 900 um2, and the
       block comes to about 6,450 um2 against the 6,000 um2 stretch row.
     - minor
     - None in this change. The binding row keeps 3,550 um2 of margin, and
       the lead stages take the place of part of the input delay (Fine-stage
       TDC, section 7).
     - Area of each row size beside the shared-diffusion estimate in
       ``make test``. The block's ``area`` and ``area_small`` rows come
       with the TDC block layout, which is not built yet. Pending row
       ``tdc:spec:*``.
   * - 36
     - With 38 stages of 2 x 6 um starving pfet gates, ``VBP`` settles to
       1 % in 352 to 400 ns and ``VBN`` in 101 to 156 ns (8.54 uA, ratio 1,
       three corners), against the 45 to 48 ns of finding 16. At 50 ns
       ``VBP`` is still at 1.10 V of its final 0.55 V at ss, -40 C, so a hold
       sized from finding 16 releases the block with the pfets off.
     - minor
     - The hold is sized on the new settling with the decoupling in place,
       or ``VBP`` gets a start-up assist, and ``startup`` simulates the bias
       pair apart from the line (Fine-stage TDC, section 4).
     - ``startup`` bench at three corners and the slowest code, with the
       bias and the TDC block, which are not built yet. Pending row
       ``tdc:spec:startup_settling``.
   * - 37
     - With one replica and one end stage the first and the last tap
       intervals of the extracted row read 4 to 8 % long (tap spread 5.2 %
       at tt, 27 C against 2 %). The end stage's output drives nothing, and
       the ideal input edge takes several stages to settle to the line's
       own edge, slowest at ff, 125 C (1.7 % with one lead stage on the
       schematic).
     - serious
     - Three lead stages ahead of the replica and two end stages behind the
       last stage. An odd lead count keeps a rising ``IN`` the start of a
       conversion.
     - Row bench on the extracted 32-stage row at three corners, tap spread
       0.28, 0.14 and 1.10 %, run primitives-20261223.
   * - 38
     - At the stage study's first balance (ratio 0.5, pmos finger 0.70 um)
       the pfet edge is starved harder, the edge settles over about eight
       stages at ff, 125 C, and the extracted row's tap spread was 2.33 %
       there against 2 %.
     - serious
     - The balance is chosen at a starving ratio of at least 1, which gave
       ratio 1 with a 0.775 um pmos finger, the taps 4.7 % and the stage
       outputs 7.7 % apart on the schematic.
     - Stage study, section 2 (edge settling), run stage-study-20261223-0217.
       Row bench at three corners, run primitives-20261223.
   * - 39
     - The odd and even tap intervals of the extracted row differ by
       13.8 % at tt, 27 C, against 4.7 % on the schematic at the same
       balance. The wiring moves the balance, and a systematic DNL of about
       0.07 LSB takes almost half of the block's own 0.15 LSB row.
     - serious
     - None in this change. A 1.0 um pmos finger brought the extracted
       alternation to 1.4 % in a scratch build, but the taps' balance also
       takes in the sampler's two apertures, so it is set again on the
       extracted line with the samplers.
     - Row bench, ``edge_imbalance_pct`` printed at three corners, run
       primitives-20261223. Extracted variants at 0.9 and 1.0 um, run
       tap-balance-20261223. Pending row ``tdc:spec:*`` (``dnl_typical``).
   * - 40
     - The starved nodes hold about as much charge as the stage output
       (5.3 fF at x and 9.4 fF at y against 6.2 and 6.4 fF at the output on
       the schematic). When the switch closes, sharing alone takes the
       output near or past VDD/2, and the delay is set through the slow
       input edge. The estimate F + C dV / I then misses the simulated
       output delays by 1.9 and 2.2 times with C of the output, and by
       0.82 and 0.57 times with the shared charge taken out, so it cannot
       catch a factor of 2.
     - minor
     - None in this change. The stage would need starving devices with
       less drain capacitance (fewer or narrower fingers at a higher
       overdrive), which raises the floor. The stage delay is held by the
       row bench on the extracted row instead.
     - Stage study, section 9, run stage-study-20261223-0217. The test of
       the recorded estimate within 1.5 times of the simulation fails on
       both edges and stays in as a listed miss.
   * - 41
     - The bias current for a 72 ps stage spreads by 2.16 over the nine
       corners (13.41 uA at ss, -40 C to 6.20 uA at ff, 125 C) against the
       1.5 the change aimed at, because the floor is 33.7 to 54.6 ps and
       the starved part must make up the rest.
     - minor
     - The trim covers it. With the extracted slow-down and the
       reference's own spread of 1.37 the trim needs a current range of
       about 2.6, which a 3-bit trim on a base of about 4.35 units gives
       with adjacent delay ratios of at most 1.22 (the reader's
       arithmetic).
     - Stage study, section 5, run stage-study-20261223-0217. Trim table at
       nine corners on the bias chain, run trim-study-20261223-0910 (base 4
       and reference 7, a current range of 2.75, adjacent codes at most
       1.211 apart).

The reader also raised two questions that this change does not answer and
that stand with the parts they concern. Stage 17's starving nfet at three
times its width cannot be drawn in a strip of one finger width at the stage
pitch, so the fault patch must add its extra width beside the strip. Every
tap strap leaves the row at its top edge, so the even taps' samplers below
the line need a route over the row. Both come with the TDC block, under the
pending rows ``faults:stage17_starver`` and ``layout:tdc``.


6 Primitives as landed
======================

A review of the landed primitives found seven faults that stood between the
primitives' sign-off and SIGNOFF PASS or weakened a check that the project
writes. Findings 42 to 48 are those seven. Findings 49 and 50 were found while
they were mended. The ring cells with their enclosed strip, the ``ring_untied``
fault and the area check's pending rows change the primitives, so one reader
who had no part in the change read the requirements, the plan's primitives
and proof sections and the change, after it was built, and rebuilt ring cells
from 1 to 12 um with and without their contacts. Findings 51 to 53 are the
reader's. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 42
     - The six stand-alone ring cells held only the ring, so their
       schematics held no device and signoff refused their LVS ("the
       schematic holds no device"). The items stood open under a 'tool:'
       row for good, and a ring whose contacts are all missing could not be
       seen by LVS at all.
     - serious
     - Each ring cell holds a small strip of the row primitive (an nmos in
       the p+ ring, a pmos in an n-well that fills the n-well ring's clear
       box) with no tie of its own, and its schematic puts the body on the
       ring net. With every contact of the ring cells left out, LVS failed
       on all six ("port VSS lacks 1 sg13_lv_nmos body", "port VDD lacks 1
       sg13_lv_pmos body"). The 'tool:' row is dropped.
     - Runs ring-cells-20261223 (LVS 18 of 18, SIGNOFF PASS) and
       ring-tie-probe-20261223 (contacts left out). ``[[fault]]
       ring_untied`` against ``lvs:ring_psub_4``. Ring cell tests of the
       labels, the clear box, the missing own tie and the schematic's body.
   * - 43
     - After ``make`` alone, the ``ring_segment`` fault's clean copy ran
       ``make ringcheck`` without the Python environment ("make:
       build/venv/bin/python: No such file or directory", Error 127), and
       the sign-off ended in SIGNOFF FAIL.
     - minor
     - The ``ringcheck`` target depends on the environment.
     - Run fresh-make-20261223 (fresh clone at commit 0bfc7af, ``make``
       alone, then ``signoff run signoff/primitives.toml``: SIGNOFF PASS,
       faults 2 of 2 in 71 s).
   * - 44
     - The second checks of the mirror, pair and npn figures read only
       committed logs and a made-up netlist, so a layout change never
       reached them. A pair bench log with 16.1 fF on one drain, 5.7 %
       above the summed 15.229 fF, could not fail ``make test``, which read
       no log of its own sign-off.
     - serious
     - ``make test`` runs the three scripts (``make secondcheck``) on the
       logs and extracted netlists of the sign-off run it has just made.
       Every script runs, and any disagreement or missing input fails.
     - ``tests/test_secondcheck.py`` (all agree, each input missing, a
       halved mirror ratio, swapped drains and collectors). A planted copy
       of the outputs of run secondcheck-20261223 with that 16.1 fF log,
       which failed the target. Run ci-20261223-a (hand ratio 4.0000 against 4.0002, drains 15.229 fF
       summed against 15.251 and 15.252 fF, collectors 2.2390 fF against
       2.2390 fF).
   * - 45
     - Each area estimate of the mirror, pair, npn pair and rings repeated
       its generator's arithmetic and equalled the drawn area to four
       digits (``mirror_1x4`` 230.8 against 230.8 um2), so the 10 %
       check could catch nothing. ``jiatap/checks/area.py`` and
       ``jiatap/primitives/buffer_row.py`` imported each other.
     - serious
     - The estimates are written from the hand rule in
       ``jiatap/checks/estimates.py``, which imports no generator. The
       ratios of the drawn to the estimated area are 1.009 to 1.091, except
       ``ring_nwell_4`` at 1.118, whose clear box grows by 0.32 um to
       whole contact pitches. That cell stands in the pending list as a
       listed miss of the area check, which fails if the cell stops
       missing.
     - Estimate tests worked by hand, cases just past 10 % on each side
       for every family, the pending rows' tests. Runs areaest-20261223 and
       ci-20261223-a. Listed misses: ``ring_nwell_4`` and a pair of
       1.11 um fingers at 0.13 um (11.5 to 11.7 % over).
   * - 46
     - Two tests restated the code that they tested. One rebuilt the hand
       ratio's formula on the fitted unit, and one read back "met" from the
       stage study's goal table for goals met far from their bounds. The
       bench tests compared their figures with the specification's limit,
       which is signoff's check.
     - minor
     - Cases worked by hand (a round unit of 0.2 V, 1e-4 A/V2 and 0.5 /V
       gives ratios of 4.083333 and 3.918367), goal results just inside
       and just past every bound, and every bench test asserts its figure
       against its expected value.
     - ``tests/test_mirror_bench.py``, ``tests/test_stage_study.py`` and
       the pair, npn and row bench tests.
   * - 47
     - The npn pair datasheet cited an extracted netlist that the build
       does not make, and the buffer row datasheet gave the time-step
       figures of the 0.80 um pmos finger layout as those of the current
       row.
     - minor
     - The datasheet names the netlist that the sign-off writes. The
       time-step paragraph says which layout each figure came from, and
       the current row moved the mean stage by 0.027 ps at a 4 ps step
       against a 2 ps step, at 54 % of the cost.
     - Runs rowdocs-20261223 and rowdocs-rerun-20261223.
   * - 48
     - The gated tap spread is the mean of each interval over both edges,
       which cancels the stage's own rise and fall alternation. A reader
       could take 0.277 % (tt, 27 C) for the spread of one conversion,
       which is 6.90 % on the conversion edge. The figures first quoted for
       the conversion edge (6.98 % and 4.80 % at tt, 27 C and ss, -40 C)
       are those of the falling input.
     - minor
     - The buffer row datasheet gives the two-edge, conversion-edge and
       falling-input readings at three corners, and the row bench prints
       each edge (``conversion_spread_pct``, ``trailing_spread_pct``). The
       alternation is held by the block's own ``dnl_typical`` row.
     - Run ci-20261223-a (6.90, 4.70 and 2.37 % on the conversion edge at
       tt, 27 C, ss, -40 C and ff, 125 C). Row bench tests with unequal
       edges in both orders. Pending row ``tdc:spec:*`` for
       ``dnl_typical``.
   * - 49
     - The Makefile took the kit name from the environment, where this
       machine sets ``PDK`` to another kit. The kit's xschemrc then read
       that kit's paths (Tcl_AppInit() error, "couldn't read file
       /opt/pdk/sky130A/libs.tech/xschem/xschem-drc"), seen when
       ``make -j8 netlists`` was run with the old Makefile.
     - minor
     - The Makefile sets ``PDK`` to ihp-sg13g2.
     - Run pdk-leak-20261223 (the same command with the mended Makefile
       printed no such line).
   * - 50
     - The npn pair datasheet held an undefined reStructuredText
       substitution (``|C_A - C_B|``).
     - minor
     - Written in words.
     - Run rowdocs-20261223 (docutils parse of every document, clean; not
       in CI).
   * - 51
     - A pending row of the area check let its cell's area move by any
       amount. A ``ring_nwell_4`` drawn at 103.7 um2 (ratio 3.355) or at
       17.3 um2 (ratio 0.559), with signoff's figure to match, passed the
       area check as a listed miss (the reader's run, named here
       review-area-20261223).
     - serious
     - The row holds the cell's ratio (1.118 for ``ring_nwell_4``), and the
       check fails when the measured ratio moves by more than 1 % from it,
       as well as when the cell no longer misses.
     - ``tests/test_area.py`` (ratios just inside and just past 1 % on
       each side of 1.118, 3.355 and 0.559, a row without a ratio). Run
       ci-20261223-b.
   * - 52
     - The ring cells still took any clear size that the ring alone allows
       (0.31 um for ``psub``, 0.62 um for ``nwell``), but the enclosed strip
       is 2.34 um wide. ``ring_psub_2`` failed DRC (pSD.j, Cnt.b, Cnt.g1 and
       Cnt.g2) while its LVS passed, and at 1 um LVS shorted ``G`` to
       ``VSS`` (the reader's ring cells of 1 to 12 um, named here
       review-sizes-20261223).
     - minor
     - A ring cell refuses a clear box under the strip's outline with
       0.31 um on every side (2.96 um), with an error that names both sizes.
       The cells of 4, 8 and 16 um are unchanged.
     - Ring cell tests (2 um refused and 3 um drawn for both kinds). Run
       ring-least-20261223 (``ring_psub_3`` and ``ring_nwell_3`` clean in
       DRC and LVS).
   * - 53
     - The rings datasheet said that ``ring_nwell_4`` fails the area check,
       while the check prints it as a listed miss and passes.
     - minor
     - The datasheet describes the pending row and its ratio.
     - Rings, section 3.


7 Bias chain and trim
=====================

The bias chain, its trim and the sizing of the block were built from the
plan's section 4.5 and measured on the schematic at all nine corners, and the
stage delay was simulated a second time in a ring oscillator (run
ring-study-20261223-0736). One reader who had no part in the change then read
the requirements, the plan and the bias chain as built, and worked its cases
at the nine corners, the crossings of the plan's section 6.5 and 1.08 V (run
review-20261223-0746, the reader's own decks on the schematic netlists).
Findings 54, 58 and 65 to 68 are the reader's, and the others came from the
build and its runs. The mended chain was run again as trim-study-20261223-0910,
which gives the figures below where no other run is named. Findings 58 and 59
come from the first sizes of the samplers and the residue generator, which no
simulation has checked yet. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 54
     - The plan sizes the start-up hold at ss, -40 C. At code 0 ``VBP``
       settles after 512 ns at ss, -40 C but after 608 ns at ff, 125 C, 675 ns
       at ff, 125 C with worst-case passives and 648 ns at ff, 125 C and
       1.08 V, because code 0 draws the least current there. A first hit
       released on the ss, -40 C hold read 0.99 LSB slow at tap 32 at ff,
       125 C, code 0 (review-20261223-0746, part firsthit).
     - major
     - Fine-stage TDC, section 4 sizes the hold on the slowest of the
       ``startup`` bench's corners, and the bench runs at ff, 125 C as well,
       with worst-case passives and 1.08 V in the study outside CI. The
       reason of the pending row ``tdc:spec:startup_settling`` names the
       slowest corner.
     - Run trim-study-20261223-0910, part settle (Trim study, section 5).
   * - 55
     - A node within 1 % of its voltage is not settled. On ``VBP`` 1 % is 5 to
       7.7 mV, which is 2.8 to 7.4 % of the pfet's current. With the hold on
       ``VBP``'s band at ff, 125 C a first hit at code 0 still read 0.35 LSB
       slow, and a ``startup`` bench that starts the line from the settled
       operating point could not see it.
     - major
     - The settling is judged on the starving currents, read on a replica of
       each starving device (652 to 798 ns for the pfet current against 512
       to 608 ns for ``VBP``). The ``startup`` bench takes the first hit at
       the end of the hold in the same transient as the release.
     - Settling tests (band edges in both orders, a node still moving).
       Run trim-study-20261223-0910, part settle.
   * - 56
     - The reference of kit note 9 (a sense nfet of 4 um / 1 um in weak
       inversion) falls from 7.54 to 2.41 uA over the corners with the loop
       leg at two units, and the stage's 72 ps bias over its current spreads
       by 2.66, against 2.16 for an ideal current.
     - major
     - The sense nfet is 1 um / 2 um, the smallest spread (1.926) of the
       eight sizes tried, with at least 0.293 V of headroom on the loop leg.
     - Run trim-study-20261223-0910, part reference (Trim study, section 6).
   * - 57
     - The trim mirror of the plan's estimate (base 4.35 units) does not
       exist, since units are whole, and a base of 4 shares its weight with
       bit 2, which named its port by weight. The mirror generator refused
       equal weights.
     - minor
     - The generator takes named outputs (``BASE``, ``OUT1``, ``OUT2``,
       ``OUT4``). The sizing chooses base 4 and reference 7 by the widest
       room for the unit current (-28 % / +37 %) among bases 1 to 8 and
       references 2 to 12.
     - Sizing tests (the pick in both search orders, each rule just past
       reach). Trim bench and its hand check on the extracted cell (run
       trim-final-20261223-0721).
   * - 58
     - At the least devices the sampler's input loads its tap with 3.56 fF,
       1.78 times the 2 fF with which the stage study balanced the taps and
       finding 33 worked the input path.
     - major
     - None yet. The samplers' issue measures the load, and the line's tap
       balance and input path are run again with it.
     - Sizing of the samplers (hand, not simulated).
   * - 59
     - The plan sizes the timing chain's clear at ff for the next ``CLK``
       edge and checks it at ss, -40 C for the line's rest. With the line
       calibrated at every corner (2.00 to 2.22 ns), the rest condition
       binds at ff, -40 C, where the unstarved chain is quickest.
     - minor
     - The sizing places the clear by the later of both conditions at every
       corner (stage 48 of the chain, 3.01 ns at ff, -40 C).
     - Sizing of the stop path (hand, not simulated).
   * - 60
     - LVS cannot see a swap of the trim mirror's ``OUT1`` and ``OUT2``
       weights, because the schematic is written from the same cell entry.
       In a scratch copy with the weights exchanged LVS passed.
     - major
     - The extracted trim bench and its row ``trim_code_error`` (at most
       4 %) read 22.63 % there, and the hand check counts each code's units
       from its bits.
     - Runs trim-swap-20261223-0706 and trim-swap-lvs-20261223-0716. Hand
       check tests with the swapped log.
   * - 61
     - The sizing checked the chain's 40 uA at the schematic's calibrated
       code 3, but the extracted line, 5.9 % slower at tt, 27 C, calibrates
       on code 5, where the chain with a loop leg of three units drew
       41.2 uA (run trim-study-20261223-0733). The hand formula also left
       out the mirror's gain and the leg's current over ``ibias``.
     - minor
     - The sizing judges the chain at the extracted line's code with the
       measured gains, and the loop leg takes the most units that fit: two,
       39.58 uA by hand and 39.60 uA simulated at code 5. The ss corners
       calibrate on code 7 and draw 41.8 to 46.9 uA, where the plan sets no
       limit.
     - Sizing tests (the loop leg at the budget's edge). Trim table.
   * - 62
     - The ss corners calibrate on the last code, 7, at 2.17 to 2.22 ns on
       the schematic. The extracted line is about 8 % slower at ss, -40 C,
       so no faster code is left there.
     - minor
     - The sizing's rule for the fastest code takes the extracted
       slow-down, and the unit current can still fall by 28 % before the
       rule fails. The extracted line is judged in the block's ``taps``
       bench.
     - Sizing (room of the trim). Trim table.
   * - 63
     - At ff, 125 C the calibrated LSB is 70.16 ps, 0.16 ps above the 70 ps
       that the study prints beside the limit. The specification's limit is
       85 ps, met with 14.84 ps.
     - minor
     - None. A finer trim step at the fast corners would need a larger base
       group, which leaves less room at ss.
     - Trim table, run trim-study-20261223-0910.
   * - 64
     - The ring oscillator of 31 stages on the line's bias gave a stage
       2.85 % longer than the line's at ff, -40 C, past the 2.3 % agreement
       of kit note 14, though inside the 5 % limit of the check.
     - minor
     - None. The limit is 5 %, and the stricter agreement stays in as a
       listed miss.
     - Run ring-study-20261223-0736. Strict xfail
       ``test_recorded_ring_within_the_earlier_agreement[ff_-40]``.
   * - 65
     - The nmos trim switches (1 um) sit with their sources on ``VBN``. At
       ss, -40 C, code 7 a switch had 0.07 V of overdrive and dropped
       0.589 V, which left the ``OUT4`` units at 0.062 V against a 0.098 V
       saturation voltage. The top code fell 7.6 % short of its share, with
       best-case resistors the step from code 3 to 4 was 1.009 in delay, and
       a 50 mV supply step moved the bias current there by -15.9 / +7.5 %.
     - major
     - The switches are 4 um. Every code then lies 1.7 to 2.5 % above its
       share at ss, -40 C, and the reader measured the supply step there at
       -1.2 / +0.65 %.
     - Run review-20261223-0746, parts line, switch_4u and switchvdd_4u.
       Trim table.
   * - 66
     - With ``PD`` high the row at rest draws 0.95 uA at ff, 125 C and the
       bias chain 0.43 to 0.46 uA, 1.38 to 1.41 uA in all, above the 1 uA of
       the specification's stretch row for power-down current before the
       samplers and the logic. The trim study had said that the chain left
       0.54 uA for the rest of the block.
     - minor
     - None cheap, since the leakage is in the row's unstarved 0.13 um
       devices. The stretch row stays open under ``tdc:spec:*``, and the
       trim study states the figure.
     - Run review-20261223-0746, parts op_pd_in0 and off3.
   * - 67
     - The sizing printed the gate loads and the decoupling from the bare
       oxide capacitance. The models give 57 to 68 % of it at each device's
       bias (the ``VBN`` decoupling 0.21 to 0.25 pF against 0.37 pF
       printed).
     - minor
     - The printed hand figure says so. The decoupling stays near a tenth of
       the load either way, so no size changes.
     - Run review-20261223-0746, part op.
   * - 68
     - With ``PD`` high at cold, the line's nodes float once the bias is
       cut, and the reader's operating points with ``rshunt`` gave 3 to
       148 uA, which a 50 us transient did not settle.
     - minor
     - Not resolved whether this is numerical. The ``powerdown`` bench of
       the block must show the current after it settles in a transient, and
       the case is noted for it.
     - Run review-20261223-0746, parts op_pd_in1 and off2.


8 Samplers and stop path on the schematic
=========================================

The samplers, the flip-flops and the residue generator were built from the
sizing and measured on the schematic: the sampler on its own at all nine
corners with a 40-sample Monte Carlo (runs sampler-study-20261223-1341 and,
after the changes below, sampler-study-20261223-1434), and the line with its
bias, the 32 samplers and the residue generator at all nine corners and at
the calibrated, slowest and fastest codes (run stop-path-20261223-1926, with
earlier runs of the same study named where they are cited). An earlier run
of the committed design, stop-path-20261223-1625, was lost with its checkout
before its outputs were committed, and nothing here cites it. One reader who
had no part in the change read the requirements, the plan and the residue
generator as first built, and worked its cases with short schematic runs of
its own (run review-20261223-1346, the reader's decks, not committed).
Findings 74 to 77 are the reader's, and the others came from the build and
its runs. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 69
     - The sizing set the IN buffers as if the arm and stop flip-flop paths
       were equal, but the stop flip-flop's own clock-to-output delay (about
       380 ps at tt, 27 C) lies only in the stop path. With the 10 buffers of
       the sizing, tap 1's threshold bisected to the shortest accepted
       interval itself at tt, 27 C, code 3 (327.6 to 328.0 ps), so no
       interval read code 0.
     - serious
     - A start flip-flop, a copy of the stop flip-flop clocked by the arm
       flip-flop through a copy of the clock gate's NAND, starts the pulse.
       With the balanced register of finding 71 the bin opened to 294 ps
       at 12 IN buffers, and 2 buffers would have left tap 1's trailing
       edge ahead of its sampler's clock (sampler 1 read 0 at a 4 ns
       interval). The IN buffers therefore stay at 12 for the hold margin,
       and 10 arm buffers, counted from the measured bin, delay the stop
       flip-flop's data (Residue generator, section 2).
     - Run stop-path-20261223-1926; ``tests/test_sizing_parts.py``, cases
       ``test_schematic_buffers_*``.
   * - 70
     - The first sizes put the master's input gate on the tap, 3.56 fF
       against the 2 fF of the trim study.
     - minor
     - An input inverter drives the input gate, and the tap sees its gates
       alone (1.17 fF). The line with the 32 samplers as loads is the second
       measurement of the line delay against the trim table (Residue
       generator, section 5).
     - Run stop-path-20261223-1926, long intervals.
   * - 71
     - Falling data had to arrive 18 to 58 ps earlier than rising data
       (0.26 to 0.86 LSB), because the input gate's pfet turned off one
       clock inverter before its nfet. That alternates the odd and even
       thresholds by more than the DNL limit allows.
     - serious
     - The input gate switches on clock phases 2 and 3, which cross
       together, and the feedback gate on the same two. The input gate's
       nfet is 0.8 um. The two apertures now differ by -0.08 to +0.10 LSB.
     - Runs sampler-study-20261223-1341 and sampler-study-20261223-1434
       (Samplers, section 3).
   * - 72
     - When the slave opened, its old charge pushed the master toward the
       previous conversion's bit, moving the aperture by up to 31.4 ps with
       the previous code.
     - serious
     - The slave is fed by its own inverter from the master. The shift is
       at most 2.4 ps.
     - Run sampler-study-20261223-1434, section 3.
   * - 73
     - The hand sum of the aperture's mismatch terms is 2.3 to 2.4 times
       below the Monte Carlo sigma (1.50 against 3.57 ps for rising data).
     - minor
     - None. The Monte Carlo sigma meets the 5.73 ps budget, and the missing
       sources are not separated. The factor-of-2 test is a listed miss.
     - Run sampler-study-20261223-1434; strict expected failures in
       ``tests/test_sampler_table.py``.
   * - 74
     - Near the shortest accepted interval the stop flip-flop resolves
       slowly, so the stop, and with it the samplers' clock, comes late.
       At tt, 27 C, code 3 sampler 1 read 1 at every accepted interval
       that the reader tried (0.6 to 72 ps past the edge), so no interval
       reads code 0 although the code-0 bin from the settled delays lies
       between zero and one LSB.
     - serious
     - None in this change. The balanced register resolves more slowly
       still: 405.7 ps from ``CLK`` to the stop at 20 ps past the edge at
       tt, 27 C against 311.1 ps when settled, and sampler 1 read 1 at 1 to
       80 ps past the edge at tt, 27 C and at ss, -40 C (Residue generator,
       section 5). A stop flip-flop that resolves
       within a few picoseconds is an architecture change with its own
       review. The row ``tdc:spec:offset_code0`` stays open with both
       figures, and the code model is to use the clock-to-output curve.
     - Run review-20261223-1346, part q1; run stop-path-20261223-1926,
       samplers 1 and 3 near the edge and the stop flip-flop's curve in
       ``runs/stop_flop_curve.csv``.
   * - 75
     - ``PDBIAS`` was taken from the clear's stage. At ff, -40 C, code 2
       the bias was cut 231 ps before the line was at rest, and at code 0 a
       pulse stayed in the line at ff, -40 C and ss, -40 C (14.6 uA at
       ff, -40 C, four row nodes at mid-rail).
     - serious
     - ``PDBIAS`` has its own stage of the chain, sized on the line's rest
       at the slowest code of every corner, and the power-down sequence is
       run at code 0 and the calibrated code at every corner.
     - Run stop-path-20261223-1926, power-down table. The ``powerdown``
       bench of the block is to judge ``tdc:spec:powerdown_drain``.
   * - 76
     - ``VALID`` fell a few stages after the ``CODE`` latch had reopened
       for the precharged bit lines, and the plan has it fall at the next
       accepted hit.
     - minor
     - ``VALID`` is a set-reset latch, set at its stage and reset by the
       next pulse or while held. The ``CODE`` latch is open only between the
       evaluate and the latch stage after the stop.
     - Run stop-path-20261223-1926, conversion on a 500 MHz ``CLK``.
   * - 77
     - An odd clear count would leave the clear high for good, and
       nothing checked it.
     - minor
     - The sizing rounds the clear and drain counts to even ones, and the
       schematic generator refuses an odd count.
     - ``xschem/residue.py``; ``make netlists``.
   * - 78
     - At ff and code 0 the clear comes before the line is at rest. The
       clear is released one chain later, so the next pulse never meets the
       last one, and the release is what the condition of the architecture
       plan, section 4.2 guards.
     - minor
     - None.
     - Run stop-path-20261223-1926, long intervals.
   * - 79
     - The start-up hold counts 2^9 ``CLK`` periods, so a stopped ``CLK``
       holds the block.
     - minor
     - Stated as a condition of use (Residue generator, section 4).
     - None on the schematic; the ``startup`` bench of the block.
   * - 80
     - With ``rshunt`` of 1e12 the operating point of the 37 samplers'
       latches was not found.
     - minor
     - The stop path benches use 1 Gohm on every node.
     - Every run of stop-path-20261223-1926.
   * - 81
     - At the slowest codes the starved row swallows the pulses near the
       shortest accepted interval. At tt, 27 C, code 0 tap 1 needs a
       312.9 ps pulse, and the shortest accepted interval gives 247.1 ps at
       ``IN``, so the code-0 bin is 114 ps against an LSB of 89.8 ps
       (o = -0.269). Eight of the 24 rows miss ``offset_code0`` below zero,
       down to -0.886 LSB at ff, 125 C, code 0, all at code 0 of tt and ff
       and code 1 of ff. The first register showed the same at ff, code 0
       (-0.51 to -0.56 LSB, run stop-path-20261223-1354).
     - serious
     - None in this change. Widening the pulse's end alone, for instance by
       delaying the stop flip-flop's output into the pulse gate, would keep
       the thresholds, which rest on the leading edge, and from the edges
       alone the offset lies between 0.068 and 0.570 LSB in every row. It
       lengthens the line's rest time, which finding 78 already finds
       short at ff, code 0, so it is an architecture change with its own
       review. The row ``tdc:spec:offset_code0`` stays open with its
       figures.
     - Run stop-path-20261223-1926, columns shortest pulse and pulse at
       ``IN`` of its summary; ``runs/stop_path.csv``.


9 Encoder and the top schematic
===============================

The encoder was built from the sizing and compared with the reference
encoder on the schematic (run encoder-20261223-2126, Encoder, section 4).
The top schematic joins the bias, the row, the samplers, the residue
generator and the encoder, and a conversion from power-up through the
start-up hold gave ``CODE`` equal to the samplers' count and to the
reference encoder for three hits at tt, 27 C (run
tdc-conversion-20261223-2141, 4.21 core-seconds per simulated ns at a 20 ps
largest step). The ``taps`` bench ran on the top at all nine corners (runs
taps-20261223-2246 to taps-20261223-2313). The findings below came from
these builds and runs. No reader outside the change has read them yet. The
table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 82
     - The sizing's precharge window assumes that the evaluate ends one
       stage after the latch closes. In the residue generator ``EVALN``
       stays low until the clear's edge has passed stage 13 again, about
       stage 71 after the stop, so the sized 3440 ps describes a chain that
       is not drawn.
     - minor
     - None yet. The drawn window is longer than the sized one, so the
       precharge has more time than the sizing gives it.
     - Run encoder-20261223-2126, timing table.
   * - 83
     - The sizing drives the eval drivers from chain tap 13 directly and
       leaves out the two inverters before ``EVALN`` and the four gates of
       the ``LATCH`` path. ``EVALN`` falls 0.976 ns after the stop against
       0.913 ns sized, and the latch closes at 1.658 ns against 1.47 ns.
     - minor
     - None yet. The latch margin after the last ``CODE`` edge is still
       154.4 ps at ss, -40 C, above the 100 ps timing margin.
     - Run encoder-20261223-2126, timing table.
   * - 84
     - The plan says that a bubble far from the edge raises two word
       lines. That holds for a stray one only. A stray zero inside the ones
       raises no second line.
     - minor
     - The reference encoder models both, and its tests hold a case of
       each. The encoder datasheet states it.
     - ``tests/test_encoder.py``.
   * - 85
     - With ``PD`` high the chain holds the evaluate, the bit lines leak to
       ``VSS`` and the encoder alone draws 792 nA at ff, 125 C (6 nA at tt,
       27 C), most of the 1 uA of the power-down current row.
     - major
     - None yet. It belongs with the floating nodes of finding 68.
     - ``benches/encoder_float.sp``, run encoder-20261223-2126.
   * - 86
     - The encoder decks run at three corners, and ss, 125 C, where the
       chain is slowest, is not among them. An exploratory run there closed
       the latch at 2.11 ns after the stop, 0.39 ns before the bench's
       first reading.
     - minor
     - None. The bench's ``timing_faults`` figure would show a latch that
       closes after the reading.
     - Exploratory run, not recorded.
   * - 87
     - The state in which ``VALID`` starts moves tap 1's threshold. With
       ``VALID`` high the pulse also switches ``VALID``'s reset gate, and
       tap 1 crossed 10.6 ps later at tt, 27 C, code 4 (0.17 LSB). In
       operation ``VALID`` is high at every hit after the first, so the
       thresholds of the taps bench and of the stop path study describe the
       first hit after the hold only.
     - serious
     - None yet. The ``taps`` bench holds ``VALID`` low, as the stop path
       study did. The load of ``PULSE`` must not depend on ``VALID``, or
       the bench must take the state of a later hit.
     - Run taps-20261223-2305 and the superseded first run at tt, 27 C.
   * - 88
     - With the samplers as loads the line is 1.05 to 1.77 % slower than in
       the trim table, so the largest code that reaches 2.0 ns is one code
       faster at tt, 27 C, tt, 125 C and ff, 125 C. There the LSB is 62.55
       to 62.76 ps, and at tt, 125 C the line passes 2.0 ns by 1.7 ps.
     - minor
     - The ``taps`` bench predicts the code from the bias current and
       confirms it with a transient on the top, so it takes the code that
       the loaded line allows. The offset and hold figures of the stop path
       study at those corners were taken at the trim table's codes.
     - Runs taps-20261223-2255 and taps-20261223-2305; residue datasheet,
       section 5.
   * - 89
     - The ``taps`` bench costs 78.6 core-minutes at nine corners against
       its share of 12, mostly in the eight operating points of the trim
       prediction, which converge only by source stepping.
     - major
     - None yet. One operating point for all eight currents, or fewer
       codes, would cut it. The row ``benches:taps`` stays open with the
       cost.
     - Runs taps-20261223-2246 to taps-20261223-2313.
   * - 90
     - The trim prediction of the ``taps`` bench knows the nine corners
       only, and reads the bias diode's current as a device current, which
       needs the schematic. The crossed cases of the study outside CI and
       the extracted sub-block would give no transient.
     - minor
     - None yet. The post script fails when no model was found, so the
       case cannot pass unseen.
     - ``tests/test_taps_post.py``.
