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
of the same pmos unit feeds the sense nfet at 3/7 of the reference current.

The loop also has a state with no current. A weak pull-up of two long pfets
in series raises a start node while the resistor carries no current, and an
nfet on that node pulls the mirror's gate down until the sense of the
resistor's top node takes the start node low again. With ``PD`` high the
pull-up is off and the start node is held at ground.

The trim mirror's trim groups reach ``VBN`` through nmos switches whose gates
are the ``TRIM`` bits. An open switch leaves its group's drain at ``VDD``,
where its units carry no current. The sizes are given in the table below.

========================  ==============================  ===================================
Device                    Size                            Reason
========================  ==============================  ===================================
sense nfet                0.8 um / 1 um                   least corner spread of need / Iref
follower nfet             2 x 4 um / 1 um                 Vgs near threshold, for headroom
rppd                      4 x 0.5 um by 20.5 um           9.99 uA at tt, 27 C
trim mirror unit          pmos, 2 x 2 um / 1 um           the mirror primitive's unit
trim mirror groups        reference 7, base 4, 1, 2, 4    widest room for the unit current
loop leg                  3 units of weight               headroom of the loop pfet
trim switches             nmos 1 um / 0.13 um             one per switched group
bias nfet diode and leg   1.5 um / 0.895 um               a quarter of the starving nfet
bias pfet diode           3 um / 0.895 um                 a quarter of the starving pfet
``VBN`` decoupling        nmos 24 um / 1 um, 4 fingers    a tenth of the row's gate load
``VBP`` decoupling        pmos 44 um / 1 um, 4 fingers    a tenth of the row's gate load
========================  ==============================  ===================================

A unit of weight is two units of the mirror, one on each side of its centre.
The sizing chooses the base and reference groups with binary groups of 1, 2
and 4 by the trim rules of the architecture plan, section 4.5. Of those that
meet every rule at all nine corners, it takes the one whose unit current can
move furthest before a rule fails, from 29 % lower to 38 % higher for base 4
and reference 7 (``python -m jiatap.tdc.sizing``).


3 Trim
======

A code K draws (4 + K) / 7 of the reference current into the bias nfet. The
calibrated code is the largest code whose 32-stage line delay is at least
2.0 ns. The table below gives it at every corner on the schematic, with the
line delay from tap 0 to tap 32 and its 32nd, the LSB, without the samplers'
apertures (run trim-study-20261223-0733, runs/trim_table.csv).

==========  ====  ===============  ========  ======================
Corner      Code  Line delay (ns)  LSB (ps)  Chain current (uA)
==========  ====  ===============  ========  ======================
tt, -40 C   3     2.113            66.03     37.5
tt, 27 C    3     2.083            65.09     35.5
tt, 125 C   3     2.063            64.47     32.2
ss, -40 C   7     2.202            68.82     46.9
ss, 27 C    7     2.199            68.73     46.8
ss, 125 C   7     2.215            69.23     43.4
ff, -40 C   2     2.006            62.70     34.6
ff, 27 C    1     2.216            69.27     29.6
ff, 125 C   1     2.276            71.14     26.3
==========  ====  ===============  ========  ======================

Every corner meets the specification's 2.0 ns line and 85 ps LSB, the least
margin being 13.86 ps at ff, 125 C. Two adjacent codes differ by at most 1.214
in delay (ff, 125 C, codes 0 and 1). The ss corners calibrate on the last
code. The sizing's rule for the fastest code already takes the extracted
row's slow-down of 8.1 % at ss, -40 C (run primitives-20261223), and the unit
current can still fall by 29 % before that rule fails.

The reference current is 9.99 uA at tt, 27 C and 8.61 to 10.69 uA over the
nine corners. It falls with temperature by about as much as the stage's own
need does, so its spread over the stage's need is 1.89 against 2.16 for an
ideal current. The bias current is 2.8 to 3.0 % above the unit count's share,
because the trim units' drains sit lower than the diode group's.


4 Start-up and power-down
=========================

With ``PD`` high the reference is stopped (the mirror's gate at ``VDD``, the
follower's gate at ground), ``VBN`` is pulled to ``VSS`` and ``VBP`` to
``VDD``. After ``PD`` falls, the start-up branch starts the reference and the
two bias nodes settle as given in the table below (code 0, the slowest, with
the row's gate loads, run trim-study-20261223-0733). A node has settled once it
stays within 1 % of its final value.

==========  ==================  ==================
Corner      ``VBN`` (ns)        ``VBP`` (ns)
==========  ==================  ==================
tt, 27 C    189.7               526.9
ss, -40 C   163.1               502.9
ff, 125 C   268.8               601.2
==========  ==================  ==================

``VBP`` is last at every corner, and ff, 125 C is the slowest corner, because
code 0 draws the least current there. The block's hold after ``PD`` falls is
therefore sized on ff, 125 C. With ``PD`` high the bias chain draws at most
0.46 uA (ff, 125 C) and ``VBN`` and ``VBP`` stay within 0.1 mV of their rails.
