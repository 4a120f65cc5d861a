.. ============================================================================
.. bias.rst : datasheet of the TDC bias chain and its trim
.. ============================================================================

==========
Bias chain
==========

``bias`` sets the starving currents of the fine-stage TDC's delay line. A
Vgs/R reference makes about 10 uA from the gate-source voltage of a sense nfet
across an rppd resistor. The common-centroid pmos trim mirror ``mirror_trim``
copies it into an always-on base group and three binary groups switched by
``TRIM[2:0]``, whose sum feeds the diode-connected bias nfet on ``VBN``. A
mirror leg of that nfet feeds the diode-connected bias pfet on ``VBP``. Both
diodes are a quarter of the line's starving devices, so each starving device
carries about four times the bias current. The schematic is xschem/bias.sch,
written by xschem/bias.py from the block's sizing (jiatap/tdc/sizing.py), and
holds no ideal element.


1 Ports
=======

The ports are given in the table below.

=============  =========  ===================================================
Port           Direction  Description
=============  =========  ===================================================
``PD``         input      power-down, active high
``TRIM0``      input      trim bit 0, one unit
``TRIM1``      input      trim bit 1, two units
``TRIM2``      input      trim bit 2, four units
``VBN``        output     gate of the starving nfets
``VBP``        output     gate of the starving pfets
``VDD``        supply     1.2 V
``VSS``        supply     ground
=============  =========  ===================================================

``PD`` must be high while ``VDD`` ramps and whenever ``TRIM`` changes.


2 Circuit
=========

The sense nfet's gate sits on the top of four rppd segments in series, and its
drain drives the gate of a follower nfet, whose source holds the resistor at
the sense nfet's gate-source voltage. The follower's drain current is the
reference current, and it flows in the trim mirror's diode group. A loop leg
of the same pmos unit feeds the sense nfet at 2/7 of the reference current.

The loop also has a state with no current. A weak pull-up of two long pfets
in series raises a start node while the resistor carries no current, and an
nfet on that node pulls the mirror's gate down until the sense of the
resistor's top node takes the start node low again. With ``PD`` high the
pull-up is off and the start node is held at ground.

The trim mirror's trim groups reach ``VBN`` through nmos switches whose gates
are the ``TRIM`` bits. An open switch leaves its group's drain at ``VDD``,
where its units carry no current. The sizes are given in the table below,
with the reference current of run trim-study-20261223-0910.

========================  ==============================  ===================================
Device                    Size                            Reason
========================  ==============================  ===================================
sense nfet                1 um / 2 um                     least corner spread of need / Iref
follower nfet             2 x 4 um / 1 um                 Vgs near threshold, for headroom
rppd                      4 x 0.5 um by 19.8 um           9.94 uA at tt, 27 C
trim mirror unit          pmos, 2 x 2 um / 1 um           the mirror primitive's unit
trim mirror groups        reference 7, base 4, 1, 2, 4    widest room for the unit current
loop leg                  2 units of weight               chain budget at tt, 27 C
trim switches             nmos 4 um / 0.13 um             headroom of the trim units at ss
bias nfet diode and leg   1.5 um / 0.895 um               a quarter of the starving nfet
bias pfet diode           3 um / 0.895 um                 a quarter of the starving pfet
``VBN`` decoupling        nmos 24 um / 1 um, 4 fingers    a tenth of the row's gate load
``VBP`` decoupling        pmos 44 um / 1 um, 4 fingers    a tenth of the row's gate load
========================  ==============================  ===================================

A unit of weight is two units of the mirror, one on each side of its centre.
The sizing chooses the base and reference groups with binary groups of 1, 2
and 4 by the trim rules of the architecture plan, section 4.5. Of those that
meet every rule at all nine corners, it takes the one whose unit current can
move furthest before a rule fails, from 28 % lower to 37 % higher for base 4
and reference 7 (``python -m jiatap.tdc.sizing`` on the figures of run
trim-study-20261223-0910). The loop leg takes the most units, up to half the
reference group, that keep the chain within 40 uA at the code that the
extracted line would calibrate on at tt, 27 C.


3 Trim
======

A code K draws (4 + K) / 7 of the reference current into the bias nfet. The
calibrated code is the largest code whose 32-stage line delay is at least
2.0 ns. The table below gives it at every corner on the schematic, with the
line delay from tap 0 to tap 32 and its 32nd, the LSB, without the samplers'
apertures (run trim-study-20261223-0910, runs/trim_table.csv).

==========  ====  ===============  ========  ======================
Corner      Code  Line delay (ns)  LSB (ps)  Chain current (uA)
==========  ====  ===============  ========  ======================
tt, -40 C   4     2.004            62.62     38.6
tt, 27 C    3     2.087            65.20     34.0
tt, 125 C   3     2.061            64.39     31.0
ss, -40 C   7     2.173            67.91     46.9
ss, 27 C    7     2.202            68.81     45.1
ss, 125 C   7     2.218            69.31     41.8
ff, -40 C   2     2.008            62.75     33.1
ff, 27 C    1     2.207            68.95     28.4
ff, 125 C   1     2.245            70.16     25.5
==========  ====  ===============  ========  ======================

Every corner meets the specification's 2.0 ns line and 85 ps LSB, the least
margin being 14.84 ps at ff, 125 C. Two adjacent codes differ by at most 1.211
in delay (ff, 125 C, codes 0 and 1). The ss corners calibrate on the last
code. The sizing's rule for the fastest code already takes the extracted
row's slow-down of 8.1 % at ss, -40 C (run primitives-20261223), and the unit
current can still fall by 28 % before that rule fails. At tt, 27 C the
extracted row's 5.9 % (run primitives-20261223) would move the calibration to
code 5, where the chain draws 39.6 uA.

The trim switches' sources sit on ``VBN``, so at ss, -40 C they have little
overdrive. With 1 um switches the top code there fell 7.6 % short of its
share, and with best-case resistors code 4 barely passed code 3 (run
review-20261223-0746, Design review, section 7). At 4 um every code lies 1.7
to 2.5 % above its share at ss, -40 C (run trim-study-20261223-0910).

The reference current is 9.94 uA at tt, 27 C and 8.77 to 10.50 uA over the
nine corners (run trim-study-20261223-0910). It falls with temperature by
about as much as the stage's own need does, so its spread over the stage's
need is 1.93 (reference part of the same run) against 2.16 for an ideal
current (run stage-study-20261223-0217). The bias current is 2.5 to 3.1 %
above the unit count's share, because the trim units' drains sit lower than
the diode group's.


4 Start-up and power-down
=========================

With ``PD`` high the reference is stopped (the mirror's gate at ``VDD``, the
follower's gate at ground), ``VBN`` is pulled to ``VSS`` and ``VBP`` to
``VDD``. After ``PD`` falls, the start-up branch starts the reference. The
table below gives the settling at code 0, the slowest, with the row's gate
loads (run trim-study-20261223-0910). A quantity has settled once it stays
within 1 % of its final value. The starving currents are read on a replica of
each starving device with its drain at ``VDD``/2, because 1 % of ``VBP`` is
several percent of the pfet's current.

==========  ============  ============  ==================  ==================
Corner      ``VBN`` (ns)  ``VBP`` (ns)  nfet current (ns)   pfet current (ns)
==========  ============  ============  ==================  ==================
tt, 27 C    192.7         536.5         243.7               697.9
ss, -40 C   163.8         512.2         216.2               652.3
ff, 125 C   271.7         608.1         319.3               797.7
==========  ============  ============  ==================  ==================

The starving pfet's current is last at every corner, and ff, 125 C is the
slowest corner, because code 0 draws the least current there. The block's
hold after ``PD`` falls is therefore sized on the pfet current at ff, 125 C.
With ``PD`` high the bias chain draws at most 0.46 uA (ff, 125 C), and
``VBN`` and ``VBP`` stay within 0.1 mV of their rails. The row at rest adds
about 0.95 uA at ff, 125 C (run review-20261223-0746).
