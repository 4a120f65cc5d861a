.. ============================================================================
.. design_review.rst : design review findings and their coverage
.. ============================================================================

=============
Design review
=============

The architecture plan of the fine-stage TDC (a 5-bit delay-line TDC on IHP
SG13G2) and of the primitives it is built from went through a design
review. Concrete cases were worked through the plan at the worst
corner, and only faults that could be shown were reported. A second design
review of the plan was later made by reading alone. Every finding is kept
here as one row with its failing case, its severity, the fix carried into the
plan or the reason for none, and the test or run that covers it. Where that
test belongs to a part that is not built yet, the part is named and the row
says so. The figures in section 1 are those of the first review, which ran a
seven-stage schematic line at tt, 27 C for the floor of findings 1 and 3 and
worked the other figures by hand.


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
buffer row at all nine corners. Its floor is more than the plan allows, so the case
below stands against the plan until the stage is changed and the change has been
reviewed in the same way. The table below gives the case.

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
     - None yet. The floor is set by two gate delays and the tap inverter
       load in this process, so the stage itself has to change (for
       example an inverting stage with both edges starved, or a lighter tap
       load). That is a change of the architecture, which must be reviewed
       before the TDC block is built.
     - Stage study, run stage-study-20261222, sections 2 to 4. Pending rows
       ``tdc:spec:lsb`` and ``faults:stage17_starver``.
