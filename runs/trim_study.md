<!-- ==========================================================================
     trim_study.md : the line on its bias chain, run trim-study-20261223-0910
     ========================================================================== -->
# Trim study, run trim-study-20261223-0910

Figures from run trim-study-20261223-0910, `python3 benches/trim_study.py --workers 5`,
ngspice 45, schematic netlists of xschem/bias.sch and xschem/buffer_row_32.sch as
built from the sizing at this change. The 159 ngspice runs took 711 core-seconds and
about 2.5 minutes of wall time, at most 5 at a time. The line runs wrote
`runs/trim_table.csv`. The run followed the review of the bias chain (Design review,
section 7), which led to 4 um trim switches, a loop leg of two units and a sense nfet
of 1 um / 2 um; runs trim-study-20261223-0733 and trim-study-20261223-0907 were made
before those changes and are not the design's.

## 1 Bias chain and method

The bias chain is the schematic of Bias chain, section 1 (doc/bias.rst): the Vgs/R
reference with a 1 um / 2 um sense nfet across four rppd segments of 0.5 um by 19.8 um,
its start-up branch, the trim mirror of 7 reference, 4 base and 1, 2 and 4 switched units,
a loop leg of two units, the 4 um nmos trim switches, the quarter-width bias diodes, the decoupling devices and the
power-down devices. It has no ideal element. The line is `buffer_row_32` with its three lead
stages, the replica, 32 stages and two end stages, and 2 fF on every tap from `TAP0` to
`TAP32`. The models are the PDK's cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib at tt,
ss and ff with the resistors and capacitors at typ, wcs and bcs, at -40, 27 and 125 C and
1.2 V. Each run is its own ngspice job with one thread in build/trim/.

The bench (benches/trim_line.sp) takes the operating point, which starts from a nodeset
near the reference's working point, and reads the device currents there. The transient
then raises `IN` once. The line delay is the time from tap 0 to tap 32 at `VDD`/2 on the
conversion edge, where both taps fall, and the LSB is a 32nd of it. The sampler apertures
are not in these figures, because the samplers are not built yet.

## 2 Calibrated code at every corner

The calibrated code is the largest code whose line delay is at least 2.0 ns. The table
below gives it with its LSB and the LSB's margin against the specification's 85 ps and
against 70 ps. The largest step is the largest delay ratio of two adjacent codes.

| Corner | Code | Line delay (ns) | LSB (ps) | Margin to 85 ps | Margin to 70 ps | Largest step | Chain (uA) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt -40 C | 4 | 2.004 | 62.62 | +22.38 | +7.38 | 1.151 | 38.6 |
| tt 27 C | 3 | 2.087 | 65.20 | +19.80 | +4.80 | 1.146 | 34.0 |
| tt 125 C | 3 | 2.061 | 64.39 | +20.61 | +5.61 | 1.145 | 31.0 |
| ss -40 C | 7 | 2.173 | 67.91 | +17.09 | +2.09 | 1.144 | 46.9 |
| ss 27 C | 7 | 2.202 | 68.81 | +16.19 | +1.19 | 1.131 | 45.1 |
| ss 125 C | 7 | 2.218 | 69.31 | +15.69 | +0.69 | 1.111 | 41.8 |
| ff -40 C | 2 | 2.008 | 62.75 | +22.25 | +7.25 | 1.165 | 33.1 |
| ff 27 C | 1 | 2.207 | 68.95 | +16.05 | +1.05 | 1.174 | 28.4 |
| ff 125 C | 1 | 2.245 | 70.16 | +14.84 | -0.16 | 1.211 | 25.5 |

Every corner has a calibrated code with a line delay of at least 2.0 ns and an LSB of at
most 85 ps. The smallest margin to 85 ps is 14.84 ps at ff 125 C, which is also the one
corner above 70 ps, by 0.16 ps. The ss corners calibrate on the fastest code, 7, with line
delays of 2.17 to 2.22 ns on the schematic. The extracted row was 8.1 % slower than the
schematic at ss -40 C (run primitives-20261223), which would put code 7 there near 2.38 ns.

## 3 Rules of the trim

The trim rules of the architecture plan, section 4.5, were met on the schematic at every
corner. The fastest code gives at most 2.218 ns (ss 125 C) against 2.6 ns, the slowest
code at least 2.591 ns (ff 27 C) against 2.1 ns, and adjacent codes differ by at
most 1.211 (ff 125 C, codes 0 and 1) against 1.3. The plan's rule takes the fastest code
with the extracted row's slow-down, 8.1 % at ss -40 C, which gives about 2.39 ns.

The sizing's line delays come from the stage study's sweep of the stage delay against an
ideal bias current (run stage-study-20261223-0217) and this run's reference current at
code 0 (measured.toml, with this run's currents). The simulated line delays of all 72
points are 0.977 to 0.998 times the sizing's, the lowest at ff 125 C, code 0. The two calculations share only the stage's devices, so
this is the second calculation of the sizing's trim figures.

## 4 Currents

The table below gives the currents at tt 27 C at every code. The reference current is
that of the follower nfet, `ibias` that of the nfet diode, the branches are `ibias` and
the mirror leg, and the chain is the whole bias chain's supply current.

| Code | ibias (uA) | Branches (uA) | Reference (uA) | Chain (uA) | Line delay (ns) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 0 | 5.86 | 12.31 | 9.94 | 25.40 | 2.830 |
| 1 | 7.31 | 15.19 | 9.94 | 28.28 | 2.469 |
| 2 | 8.77 | 18.04 | 9.94 | 31.13 | 2.238 |
| 3 | 10.22 | 20.88 | 9.94 | 33.97 | 2.087 |
| 4 | 11.67 | 23.70 | 9.94 | 36.79 | 1.984 |
| 5 | 13.12 | 26.51 | 9.94 | 39.60 | 1.912 |
| 6 | 14.57 | 29.31 | 9.94 | 42.40 | 1.858 |
| 7 | 16.02 | 32.09 | 9.94 | 45.18 | 1.815 |

The reference gives 9.94 uA at tt 27 C and 8.77 to 10.50 uA over the nine corners. By
hand, the sense nfet's 0.4055 V across four segments, each of the kit model's 140 ohm of
heads and 39.1 squares at 260 ohm (41.26 kohm in all), gives 9.83 uA, 1.2 % below the
simulation. At the calibrated code 3 the chain draws 34.0 uA against the 40 uA of the plan.
The extracted row was 5.9 % slower than the schematic at tt 27 C (run primitives-20261223),
which would move the calibration to code 5 and 39.6 uA, 1 % under the 40 uA. The bias
current is 2.5 to 3.1 % above the unit count's share of the reference current, because the
trim units see a larger source-drain voltage than the diode group. The trim mirror's own
bench on the extracted cell, with its outputs at 0.55 V, gives 2.19 % at tt 27 C (run
trim-final-20261223-0721).

## 5 Start-up and power-down

The bias chain and the row at rest (its gate loads only) were run at code 0, the slowest
code, from `PD` high. The release is at 10 ns. A quantity has settled once it stays
within 1 % of its final value, or of `VDD` for a voltage whose final value lies within
0.1 V of ground. Beside `VBN` and `VBP` the bench reads the current of one replica of
each starving device on them, its drain held at `VDD`/2, because 1 % of `VBP` is several
percent of the pfet's current. The table below gives the settling times after the release.

| Started by | Corner | VBN (V) | VBN settles (ns) | VBP (V) | VBP settles (ns) | nfet (uA) | settles (ns) | pfet (uA) | settles (ns) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| PD falling | tt 27 C | 0.3946 | 192.7 | 0.6400 | 536.5 | 27.92 | 243.7 | 24.99 | 697.9 |
| PD falling | ss -40 C | 0.4677 | 163.8 | 0.5842 | 512.2 | 30.20 | 216.2 | 25.01 | 652.3 |
| PD falling | ff 125 C | 0.3014 | 271.7 | 0.7346 | 608.1 | 24.40 | 319.3 | 23.50 | 797.7 |
| VDD ramp over 100 ns, PD high | tt 27 C | 0.0000 | 46.0 | 1.2000 | 99.1 | off | | off | |
| VDD ramp over 100 ns, PD high | ss -40 C | 0.0000 | 53.7 | 1.2000 | 99.1 | off | | off | |
| VDD ramp over 100 ns, PD high | ff 125 C | 0.0001 | 33.3 | 1.1999 | 99.1 | off | | off | |

After `PD` falls the start-up branch starts the reference at every corner. The starving
pfet's current settles last, after 652 to 798 ns, 140 to 190 ns after `VBP` itself. The
slowest corner is ff 125 C, where code 0 draws the least current (5.0 uA), and not ss
-40 C. By hand, the mirror leg's current at code 0 pulls `VBP` down by 0.47 to 0.62 V
against the row's 38 starving pfet gates (2 x 6 um by 0.895 um, 7.15 pF at the pmos
oxide's 17.5 fF/um2) and the decoupling pfet (0.77 pF), which takes roughly 720 to 790 ns.
The simulated `VBP` times are 0.65 to 0.85 of that, because a pfet gate near `VDD` holds
less than its oxide's full charge (the models give 57 to 68 % of it at the bias, run
review-20261223-0746) and the diode pfet takes part of the current near the end. With `PD`
high during the ramp `VBN` stays within 12 mV of ground and `VBP` follows `VDD`.

The bias chain alone draws the currents in the table below with `PD` high and `VDD` at
1.2 V, at code 7. A second reading of the same supply current at the end of a 1 us
transient from the operating point stands beside each (run trim-study-20261223-0910,
part off).

| Corner | Chain with PD high (uA) | At the end of 1 us (uA) |
| --- | ---: | ---: |
| tt -40 C | 0.0002 | 0.0002 |
| tt 27 C | 0.0044 | 0.0044 |
| tt 125 C | 0.1821 | 0.1821 |
| ss -40 C | 0.0001 | 0.0001 |
| ss 27 C | 0.0010 | 0.0010 |
| ss 125 C | 0.0698 | 0.0698 |
| ff -40 C | 0.0008 | 0.0008 |
| ff 27 C | 0.0171 | 0.0171 |
| ff 125 C | 0.4551 | 0.4551 |

The two readings agree, which catches a slip of sign or scale in the bench, but both come
from the same models, so no hand figure stands beside the leakage itself.

The largest is 0.46 uA at ff 125 C. The row itself, at rest with the bias cut, drew a
further 0.95 uA there in the review's operating point (run review-20261223-0746), so the
bias chain and the line alone draw 1.38 to 1.41 uA at ff 125 C, above the 1 uA of the
specification's stretch row for power-down current, before the samplers and the logic.

## 6 Reference sizing

The sense nfet was chosen in the reference part of the same run (benches/bias_reference.sp,
the reference core alone). The spread of the 72 ps bias of the stage (stage study, section
5) over the reference current is what the trim has to cover. The table below gives it.

| Sense nfet (um) | Segment (um) | Iref tt 27 C (uA) | Vgs tt 27 C (V) | Iref range (uA) | Spread of need / Iref | Least headroom (V) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 4 / 1 | 20 | 5.93 | 0.2443 | 2.41 to 7.54 | 2.657 | 0.453 |
| 2 / 1 | 20 | 7.18 | 0.2958 | 4.38 to 8.57 | 2.290 | 0.396 |
| 1.5 / 1 | 20 | 7.76 | 0.3193 | 5.19 to 9.05 | 2.177 | 0.370 |
| 1 / 1 | 19 | 9.20 | 0.3602 | 6.93 to 10.32 | 2.008 | 0.322 |
| 0.8 / 1 | 20 | 9.18 | 0.3781 | 7.17 to 10.19 | 1.945 | 0.303 |
| 1 / 1.5 | 20 | 9.22 | 0.3798 | 7.53 to 10.04 | 1.945 | 0.312 |
| 1 / 2 | 20 | 9.82 | 0.4042 | 8.63 to 10.38 | 1.926 | 0.293 |
| 1 / 4 | 30 | 6.94 | 0.4266 | 6.59 to 7.19 | 2.031 | 0.301 |

The loop leg feeds the sense nfet with two units of weight, 2/7 of the reference current.
A sense nfet in weak inversion (4 um / 1 um) gives a reference that falls by more than two
thirds from -40 to 125 C, and one at high overdrive (1 um / 4 um) one that is flat in
temperature but lower at ss than at ff. Between them, 1 um / 2 um has the smallest spread,
1.926, against the 2.16 of an ideal current. The headroom is that of the loop leg's pfet,
`VDD` less the sense nfet's drain, and is least at ss -40 C. With the loop leg at three
units (run trim-study-20261223-0733) the smallest spread was 1.894, at 0.8 um / 1 um, but
the chain then drew 41.2 uA at code 5, the code that the extracted line would take at tt 27 C
(Design review, section 7).
