.. ============================================================================
.. sampler.rst : tap sampler and flip-flop datasheet
.. ============================================================================

========
Samplers
========

Each of the 32 taps is latched by the same static master-slave flip-flop
with transmission gates (``xschem/sampler.sch``). An input inverter drives
the master's input gate, so the tap sees only that inverter's gates
(1.17 fF) and none of the gate's clock kick. The master decides between its
forward inverter and a feedback gate, and a separate inverter from the
master's output feeds the slave's input gate, so the slave's old charge
never reaches the master while it decides. Three local clock inverters make
phases C1, C2 and C3 from ``CKN``. The input gate's nfet switches on C2 and
its pfet on C3, which cross together, so rising and falling data close the
gate at the same moment. The arm, start, stop and hold flip-flops
(``xschem/flop.sch``) are the same register with an asynchronous clear.
Both schematics are written by ``xschem/logic.py`` with every size from
``jiatap/tdc/sizing.py``.


1 Ports
=======

The table below gives the ports. The flip-flop adds ``CLR``.

=========  =========  =====================================================
Port       Direction  Description
=========  =========  =====================================================
``D``      input      tap, or the flip-flop's data
``CKN``    input      clock, captures on the falling edge
``CLR``    input      flip-flop only, asynchronous clear to ``Q`` low
``Q``      output     the captured ``D``
``QN``     output     its inverse, used by the even taps' samplers
``VDD``    supply     1.2 V
``VSS``    supply     ground
=========  =========  =====================================================

The odd taps carry rising data and the even taps falling data, so the even
taps' samplers give ``QN`` to the encoder and the thermometer word keeps its
sense.


2 Sizes
=======

The table below gives the sizes (nfet / pfet, L = 0.13 um).

========================  ==============  =========================================
Device                    Width (um)      Set by
========================  ==============  =========================================
input inverter            0.3 / 0.46      aperture sigma budget, tap load
input gate                0.8 / 0.46      equal apertures for both data edges
                                          at tt, 27 C
master, slave, feedback   0.3 / 0.46      smallest
slave's own inverter      0.3 / 0.46      smallest
clock 1                   0.3 / 0.46      the tree's leaf load
clock 2                   0.45 / 0.69     equal effort into its phase's gates
clock 3                   0.3 / 0.46      smallest
flip-flop outputs         0.49 / 0.75     fan-out of four on the stop's load
========================  ==============  =========================================


3 Aperture, hold and clock-to-output
====================================

The aperture is t(``D``) - t(``CKN`` falling) for the latest data edge that
is still captured, and the hold time is the earliest return of ``D`` after
the ``CKN`` edge that leaves the captured value in place, both at ``VDD``/2
and bisected to 0.5 ps. ``D`` is the tap inverter's own edge from a stage of
the row on the bias chain at each corner's calibrated code, and ``CKN`` is
driven by inverters of the stop tree's last two sizes at its fan-out of four
(run sampler-study-20261223-1434, ``benches/sampler_study.py``). The table
below gives the figures.

=========  ============  ============  ==========  ==========  ===========
Corner     Rising data   Falling data  Hold rise   Hold fall   CKN to Q
           (ps)          (ps)          (ps)        (ps)        (ps)
=========  ============  ============  ==========  ==========  ===========
tt, -40 C  -1.46         -3.80         -3.27       -3.54       143.6
tt, 27 C   -2.33         -4.67         -4.16       -4.15       144.8
tt, 125 C  -3.20         -3.49         -5.17       -2.93       147.6
ss, -40 C  0.00          -5.95         -1.90       -6.01       179.0
ss, 27 C   0.29          -6.53         -1.89       -6.48       181.8
ss, 125 C  -1.50         -4.75         -3.93       -4.68       184.8
ff, -40 C  -5.58         -1.47         -7.10       -0.71       114.0
ff, 27 C   -7.31         -2.34         -9.08       -1.43       115.5
ff, 125 C  -8.21         -2.33         -8.88       -0.87       119.0
=========  ============  ============  ==========  ==========  ===========

The two apertures differ by -0.08 to +0.10 LSB over the corners, against
0.26 to 0.86 LSB before the input gate was put on C2 and C3 (run
sampler-study-20261223-1341). The aperture moves by at most 2.4 ps with the
value that the slave holds from the previous conversion, against 31.4 ps
before the slave got its own inverter. Because sampler 1 may hold either
value when the pulse's trailing edge reaches it, the stop path's hold margin
is taken against the greater of the falling hold time and the falling
aperture.


4 Mismatch
==========

A 40-sample mismatch Monte Carlo at tt, 27 C (seeds 1 to 40, the kit's
mismatch sections) gave an aperture sigma of 3.57 ps for rising and 3.54 ps
for falling data (run sampler-study-20261223-1434), against the budget of
5.73 ps (architecture plan, section 4.6, at a 64 ps LSB). With 40 samples the
95 % interval of each sigma reaches 4.58 ps. The hand sum of the input
inverter's and master's trip points, the gates' thresholds and the clock
inverters, each over the slope that it compares, gives 1.50 and 1.55 ps,
2.3 to 2.4 times below the Monte Carlo. The test that compares them within a
factor of 2 is a listed miss, and the sources outside those terms are not
separated.
