.. ============================================================================
.. tdc.rst : fine-stage TDC stop capture, timing and Monte Carlo
.. ============================================================================

==============
Fine-stage TDC
==============

The fine stage of the coarse-fine time-based ADC is a 5-bit delay-line TDC.
A residue generator turns the interval from a hit edge to the next 500 MHz
``CLK`` edge into a pulse, which runs down 32 current-starved buffers. The
stop edge latches the 32 taps into samplers, and a ROM encoder gives the code.
Conversion, delay line, bias, samplers and encoder are as given in the
architecture plan, sections 4.2 to 4.7. The stop-capture output, the offset
and hold rows and the sampler Monte Carlo below were added after the second
review of the plan (Design review, section 2).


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

The block is not built yet, and the rows ``tdc:spec:offset_code0`` and
``tdc:spec:hold_margin`` stand in the project's pending list. The input delay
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


3 Monte Carlo of sampler aperture
=================================

The block is not built yet, and the row ``tdc:spec:linearity_yield`` stands
in the project's pending list. The ``mc`` transient closes the samplers well
after every tap has crossed, and every threshold ``theta_k`` subtracts one
aperture measured on one sampler per corner. The transient therefore never
sees the mismatch between samplers, which is added as follows:

1. A mismatch Monte Carlo of the extracted sampler with its local clock
   inverters gives the distribution of the aperture.
2. In every ``mc`` sample, an independent draw from that distribution, with
   a fixed seed, is added to each ``theta_k``.
3. DNL and INL are computed from the shifted thresholds, and the
   ``linearity_yield`` row is judged on them.
