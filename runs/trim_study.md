<!-- ==========================================================================
     trim_study.md : the line on its bias chain, run trim-study-20261223-0733
     ========================================================================== -->
# Trim study, run trim-study-20261223-0733

Figures from run trim-study-20261223-0733, `python3 benches/trim_study.py --workers 4`,
ngspice 45, schematic netlists of xschem/bias.sch and xschem/buffer_row_32.sch as
built from the sizing at this change. The 159 ngspice runs took 727 core-seconds and
3 minutes of wall time, at most 4 at a time. The line runs wrote `runs/trim_table.csv`.

## 1 Bias chain and method

The bias chain is the schematic of Bias chain, section 1 (doc/bias.rst): the Vgs/R
reference with a 0.8 um / 1 um sense nfet across four rppd segments of 0.5 um by 20.5 um,
its start-up branch, the trim mirror of 7 reference, 4 base and 1, 2 and 4 switched units,
the nmos trim switches, the quarter-width bias diodes, the decoupling devices and the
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

| Corner | Code | Line delay (ns) | LSB (ps) | Margin to 85 ps | Margin to 70 ps | Largest step |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt -40 C | 3 | 2.113 | 66.03 | +18.97 | +3.97 | 1.150 |
| tt 27 C | 3 | 2.083 | 65.09 | +19.91 | +4.91 | 1.146 |
| tt 125 C | 3 | 2.063 | 64.47 | +20.53 | +5.53 | 1.145 |
| ss -40 C | 7 | 2.202 | 68.82 | +16.18 | +1.18 | 1.142 |
| ss 27 C | 7 | 2.199 | 68.73 | +16.27 | +1.27 | 1.130 |
| ss 125 C | 7 | 2.215 | 69.23 | +15.77 | +0.77 | 1.110 |
| ff -40 C | 2 | 2.006 | 62.70 | +22.30 | +7.30 | 1.165 |
| ff 27 C | 1 | 2.216 | 69.27 | +15.73 | +0.73 | 1.175 |
| ff 125 C | 1 | 2.276 | 71.14 | +13.86 | -1.14 | 1.214 |

Every corner has a calibrated code with a line delay of at least 2.0 ns and an LSB of at
most 85 ps. The smallest margin to 85 ps is 13.86 ps at ff 125 C, which is also the one
corner above 70 ps, by 1.14 ps. The ss corners calibrate on the fastest code, 7, with line
delays of 2.20 to 2.22 ns on the schematic. The extracted row was 8.1 % slower than the
schematic at ss -40 C (run primitives-20261223), which would put code 7 there near 2.38 ns.

## 3 Rules of the trim

The trim rules of the architecture plan, section 4.5, were met on the schematic at every
corner. The fastest code gives at most 2.215 ns (ss 125 C) against 2.6 ns, the slowest
code at least 2.604 ns (ff 27 C) against 2.1 ns, and adjacent codes differ by at
most 1.214 (ff 125 C, codes 0 and 1) against 1.3. The plan's rule takes the fastest code
with the extracted row's slow-down, 8.1 % at ss -40 C, which gives about 2.39 ns.

The sizing's line delays come from the stage study's sweep of the stage delay against an
ideal bias current (run stage-study-20261223-0217) and this run's reference current at
code 0. The simulated line delays of all 72 points are 0.976 to 1.015 times the sizing's,
the lowest at ff 125 C, code 0. The two calculations share only the stage's devices, so
this is the second calculation of the sizing's trim figures.

## 4 Currents

The table below gives the currents at tt 27 C at every code. The reference current is
that of the follower nfet, `ibias` that of the nfet diode, the branches are `ibias` and
the mirror leg, and the chain is the whole bias chain's supply current.

| Code | ibias (uA) | Branches (uA) | Reference (uA) | Chain (uA) | Line delay (ns) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 0 | 5.88 | 12.36 | 9.99 | 26.93 | 2.822 |
| 1 | 7.35 | 15.25 | 9.99 | 29.82 | 2.462 |
| 2 | 8.81 | 18.12 | 9.99 | 32.69 | 2.233 |
| 3 | 10.27 | 20.97 | 9.99 | 35.54 | 2.083 |
| 4 | 11.72 | 23.79 | 9.99 | 38.37 | 1.982 |
| 5 | 13.17 | 26.61 | 9.99 | 41.18 | 1.910 |
| 6 | 14.62 | 29.41 | 9.99 | 43.99 | 1.856 |
| 7 | 16.08 | 32.21 | 9.99 | 46.78 | 1.814 |

The reference gives 9.99 uA at tt 27 C and 8.61 to 10.69 uA over the nine corners. By
hand, the sense nfet's 0.4214 V across four segments, each of the kit model's 140 ohm of
heads and 40.5 squares at 260 ohm (42.69 kohm in all), gives 9.87 uA, 1.2 % below the
simulation. At the
calibrated code 3 the chain draws 35.5 uA against the 40 uA of the plan. Codes 5 to 7 would
draw 41.2 to 46.8 uA at tt 27 C, but the calibration does not choose them there. The bias
current is 2.8 to 3.0 % above the unit count's share of the reference current, because the
trim units see a larger source-drain voltage than the diode group. The trim mirror's own
bench on the extracted cell, with its outputs at 0.55 V, gives 2.19 % at tt 27 C (run
trim-final-20261223-0721).

## 5 Start-up and power-down

The bias chain and the row at rest (its gate loads only) were run at code 0, the slowest
code, from `PD` high. The release is at 10 ns. A node has settled once it stays within 1 %
of its final value, or of `VDD` where the final value lies within 0.1 V of ground. The
table below gives the settling times after the release.

| Started by | Corner | VBN final (V) | VBN settles (ns) | VBP final (V) | VBP settles (ns) |
| --- | --- | ---: | ---: | ---: | ---: |
| PD falling | tt 27 C | 0.3949 | 189.7 | 0.6395 | 526.9 |
| PD falling | ss -40 C | 0.4689 | 163.1 | 0.5826 | 502.9 |
| PD falling | ff 125 C | 0.2996 | 268.8 | 0.7366 | 601.2 |
| VDD ramp over 100 ns, PD high | tt 27 C | 0.0000 | 45.6 | 1.2000 | 99.1 |
| VDD ramp over 100 ns, PD high | ss -40 C | 0.0000 | 53.3 | 1.2000 | 99.1 |
| VDD ramp over 100 ns, PD high | ff 125 C | 0.0000 | 0.0 | 1.1999 | 99.1 |

After `PD` falls the start-up branch starts the reference at every corner, and `VBP`
settles last, after 503 to 601 ns. By hand, the mirror leg's current at code 0 (5.11 to
6.26 uA) pulls `VBP` down by 0.46 to 0.62 V against the row's 38 starving pfet gates
(2 x 6 um by 0.895 um, 7.15 pF at the pmos oxide's 17.5 fF/um2) and the decoupling pfet
(0.77 pF), which takes 719 ns at ff 125 C, 755 ns at tt 27 C and 781 ns at ss -40 C. The
simulated times are 0.84, 0.70 and 0.64 of these, because a pfet gate near `VDD` holds less
than its oxide's full charge and the diode pfet takes part of the current near the end. The slowest corner is ff 125 C, where code 0 draws the
least current (5.11 uA), and not ss -40 C. With `PD` high during the ramp `VBN` stays
within 12 mV of ground and `VBP` follows `VDD`.

The bias chain alone draws the currents in the table below with `PD` high and `VDD` at
1.2 V, at code 7. They come from the off part rerun as trim-study-20261223-0742 with a
second reading of the same supply current at the end of a 1 us transient from the
operating point; the first reading of run trim-study-20261223-0733 gave the same figures.

| Corner | Chain with PD high (uA) | At the end of 1 us (uA) |
| --- | ---: | ---: |
| tt -40 C | 0.0002 | 0.0002 |
| tt 27 C | 0.0044 | 0.0044 |
| tt 125 C | 0.1843 | 0.1843 |
| ss -40 C | 0.0001 | 0.0001 |
| ss 27 C | 0.0010 | 0.0010 |
| ss 125 C | 0.0711 | 0.0711 |
| ff -40 C | 0.0008 | 0.0008 |
| ff 27 C | 0.0172 | 0.0172 |
| ff 125 C | 0.4599 | 0.4599 |

The two readings agree, which catches a slip of sign or scale in the bench, but both come
from the same models, so no hand figure stands beside the leakage itself.

The largest is 0.46 uA at ff 125 C, which leaves 0.54 uA of the 1 uA power-down row for
the rest of the block. The line, the samplers and the logic are not in this figure.

## 6 Reference sizing

The sense nfet was chosen in the reference part of the same run (benches/bias_reference.sp,
the reference core alone). The spread of the 72 ps bias of the stage (stage study, section
5) over the reference current is what the trim has to cover. The table below gives it.

| Sense nfet (um) | Segment (um) | Iref tt 27 C (uA) | Vgs tt 27 C (V) | Iref range (uA) | Spread of need / Iref | Least headroom (V) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 4 / 1 | 20 | 6.47 | 0.2665 | 3.38 to 7.93 | 2.466 | 0.431 |
| 2 / 1 | 20 | 7.90 | 0.3251 | 5.49 to 9.11 | 2.156 | 0.367 |
| 1.5 / 1 | 20 | 8.56 | 0.3527 | 6.45 to 9.60 | 2.050 | 0.337 |
| 1 / 1 | 19 | 10.28 | 0.4024 | 8.61 to 11.10 | 1.928 | 0.280 |
| 0.8 / 1 | 20 | 10.31 | 0.4245 | 8.93 to 11.00 | 1.894 | 0.257 |
| 1 / 1.5 | 20 | 10.44 | 0.4301 | 9.50 to 10.90 | 1.932 | 0.263 |
| 1 / 2 | 20 | 11.25 | 0.4633 | 10.97 to 11.48 | 2.094 | 0.237 |
| 1 / 4 | 30 | 8.09 | 0.4971 | 7.86 to 8.57 | 2.359 | 0.237 |

A sense nfet in weak inversion (4 um / 1 um) gives a reference that falls by more than half
from -40 to 125 C, and one at high overdrive (1 um / 4 um) one that is flat in temperature
but lower at ss than at ff. Between them, 0.8 um / 1 um has the smallest spread, 1.894,
against the 2.16 of an ideal current. The headroom is that of the loop leg's pfet, `VDD`
less the sense nfet's drain, and is least at ss -40 C.
