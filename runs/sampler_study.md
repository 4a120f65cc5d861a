<!-- ==========================================================================
     sampler_study.md : sampler aperture, hold and clock-to-output, run sampler-study-20261223-1434
     written by benches/sampler_study.py
     ========================================================================== -->
# Sampler study, run sampler-study-20261223-1434

Figures from run sampler-study-20261223-1434, `python3 benches/sampler_study.py`, ngspice 45, schematic netlists of xschem/bias.sch, xschem/stage.sch and xschem/sampler.sch as built from the sizing at this change. The 1221 ngspice runs took 3560 core-seconds and 20.5 minutes of wall time, at most 3 at a time. The run wrote runs/sampler.csv, runs/sampler_mc.csv, runs/sampler_trip.csv and runs/sampler_slopes.csv.

## 1 Bench and method

The sampler is the static master-slave flip-flop of xschem/sampler.sch. It captures `D` on the falling edge of `CKN`, and its input inverter keeps the master's input gate off the tap. Three local clock inverters in series give C1, C2 and C3. The master's input gate and feedback gate switch on C2 and C3, which cross together, and the slave's gates on C1 and C2. The slave is fed by an inverter of its own from the master's output, so `S` holds the inverse of `D` and `Q` is taken from `S` through an inverter. The input gate's nfet is 0.8 um wide against the input inverter's 0.3 um, which balances the apertures of rising and falling data (section 2). The bench (benches/sampler.sp) drives it as the line does. The bias chain of xschem/bias.sch sets `VBN` and `VBP` at each corner's calibrated code of run trim-study-20261223-0910, with the nodeset of the trim bench. An ideal source drives two smallest inverters and then three stages of the row (A, B and C) on that bias. The tap of stage B drives `D` of the measured sampler, and the taps of A and C each drive a sampler whose `CKN` is tied high. The clock is an ideal edge through an inverter of the tree's level-2 size (0.48 um / 0.73 um) and one of its level-3 size (0.39 um / 0.6 um) into `CKN` of the measured sampler and three more, the fan-out of the stop tree.

The bench adds the loads that the block has and the bench does not draw. They are given in the table below, from the sizing's tree loads and the stage study's tap load.

| Capacitor | Node | Value (fF) | Stands for |
| --- | --- | ---: | --- |
| `Ctree2` | level-2 output | 9.06 | three more level-3 inverters and the level-2 wire |
| `Ctree3` | `CKN` | 1.12 | the level-3 wire |
| `Cstrap` | every tap | 0.83 | the tap strap, 2 fF less the sampler's input |

Each run first loads the old value with a capture at 0.05 ns, opens the master again at 0.35 ns and makes the measured capture at 1.1 ns (the clock source's edges). `Q` must hold the old value before the measured capture, and the run is decided on `Q` at its end, which must lie within 10 % of a rail. Any other outcome fails the run.

Every time is taken at `VDD`/2. The aperture is t(`D`) - t(`CKN` falling) for the latest data edge that is still captured. The hold time is t(`D` returning) - t(`CKN` falling) for the earliest return that leaves the captured value in place, with the first edge 400 ps ahead of `CKN`. The hold time of the falling return follows a captured 1 (tap 1 after its sampler has captured the pulse), and that of the rising return a captured 0. Both are found by bisection over the source time, from 150 ps before to 150 ps after the `CKN` crossing, until the bracket is 0.5 ps wide (jiatap/tdc/bisection.py). The clock-to-output delay runs from `CKN` to `Q` with the data 400 ps ahead, and the tap's slope is dV/dt of `D` at its crossing. The time step is capped at 4 ps.

## 2 Figures at every corner

The figures of runs/sampler.csv are given in the table below. A negative aperture means that the data must cross before `CKN`, and a negative hold time that the data may return before it.

| Corner | Aperture rise (ps) | Aperture fall (ps) | Hold rise (ps) | Hold fall (ps) | CKN to Q rise (ps) | CKN to Q fall (ps) | Slope rise (mV/ps) | Slope fall (mV/ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, -40 C | -1.46 | -3.80 | -3.27 | -3.54 | 143.57 | 175.58 | 15.58 | 15.34 |
| tt, 27 C | -2.33 | -4.67 | -4.16 | -4.15 | 144.83 | 175.81 | 13.71 | 14.74 |
| tt, 125 C | -3.20 | -3.49 | -5.17 | -2.93 | 147.60 | 176.26 | 12.96 | 13.68 |
| ss, -40 C | 0.00 | -5.95 | -1.90 | -6.01 | 178.98 | 220.51 | 16.07 | 13.23 |
| ss, 27 C | 0.29 | -6.53 | -1.89 | -6.48 | 181.82 | 222.85 | 14.82 | 12.83 |
| ss, 125 C | -1.50 | -4.75 | -3.93 | -4.68 | 184.83 | 222.90 | 13.43 | 11.97 |
| ff, -40 C | -5.58 | -1.47 | -7.10 | -0.71 | 114.04 | 136.94 | 13.63 | 17.39 |
| ff, 27 C | -7.31 | -2.34 | -9.08 | -1.43 | 115.47 | 137.33 | 11.70 | 15.85 |
| ff, 125 C | -8.21 | -2.33 | -8.88 | -0.87 | 119.01 | 139.14 | 11.12 | 14.22 |

The same cases at tt, 27 C with the time step capped at 2 ps moved no aperture, hold time or clock-to-output delay by more than 0.04 ps.

Rising data closes on the input gate's nfet and the feedback gate's pfet, both on C2, and falling data on the gate's pfet and the feedback's nfet, both on C3. The input gate's nfet was widened until the two apertures agreed within about 5 ps at tt, 27 C. The residual difference shifts the even taps' thresholds against the odd taps' and is part of the rise and fall balance of the architecture plan, section 4.3. The table below gives it against the calibrated LSB of run trim-study-20261223-0910.

| Corner | Rise less fall (ps) | LSB (ps) | In LSB |
| --- | ---: | ---: | ---: |
| tt, -40 C | 2.34 | 62.62 | 0.04 |
| tt, 27 C | 2.34 | 65.20 | 0.04 |
| tt, 125 C | 0.29 | 64.39 | 0.00 |
| ss, -40 C | 5.95 | 67.91 | 0.09 |
| ss, 27 C | 6.82 | 68.81 | 0.10 |
| ss, 125 C | 3.25 | 69.31 | 0.05 |
| ff, -40 C | -4.11 | 62.75 | -0.07 |
| ff, 27 C | -4.97 | 68.95 | -0.07 |
| ff, 125 C | -5.88 | 70.16 | -0.08 |

The difference is -0.08 to +0.10 LSB, against the specification's 0.5 LSB DNL limit and the 0.15 LSB of systematic DNL held for tt, 27 C. It is positive at the slow corners and negative at the fast ones, so a width that cancels it at one corner leaves it at the others.

## 3 Dependence on the slave's old value

When `CKN` falls, the slave's input gate opens onto the slave's node, whose charge still holds the previous capture. The slave's own inverter keeps that charge off the master while the master decides. The table's apertures are taken with `Q` holding the opposite of the new data, so the capture changes `Q`. The hold runs give the other case. A rising return after a captured 0 is a rising data edge with `Q` at 1, and a falling return after a captured 1 is a falling edge with `Q` at 0, within the 0.5 ps of the bracket. The table below sets the two cases side by side, and the shift is the second less the first.

| Corner | Rising data, Q at 0 (ps) | Rising data, Q at 1 (ps) | Shift (ps) | Falling data, Q at 1 (ps) | Falling data, Q at 0 (ps) | Shift (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, -40 C | -1.46 | -3.27 | -1.81 | -3.80 | -3.54 | +0.26 |
| tt, 27 C | -2.33 | -4.16 | -1.83 | -4.67 | -4.15 | +0.52 |
| tt, 125 C | -3.20 | -5.17 | -1.97 | -3.49 | -2.93 | +0.56 |
| ss, -40 C | 0.00 | -1.90 | -1.90 | -5.95 | -6.01 | -0.06 |
| ss, 27 C | 0.29 | -1.89 | -2.18 | -6.53 | -6.48 | +0.05 |
| ss, 125 C | -1.50 | -3.93 | -2.43 | -4.75 | -4.68 | +0.07 |
| ff, -40 C | -5.58 | -7.10 | -1.52 | -1.47 | -0.71 | +0.76 |
| ff, 27 C | -7.31 | -9.08 | -1.77 | -2.34 | -1.43 | +0.91 |
| ff, 125 C | -8.21 | -8.88 | -0.67 | -2.33 | -0.87 | +1.46 |

The shift reaches 2.4 ps. In the block every sampler keeps the previous conversion's bit, so each threshold moves with the previous code by that amount. Sampler 1 may also hold either value when the pulse's trailing edge reaches it, so the hold time that the stop path must meet is the greater of the hold fall and the aperture fall columns of section 2.

## 4 Monte Carlo of the aperture

Each of 40 samples (seeds 1 to 40, section mos_tt_mismatch, tt, 27 C) bisects the aperture of both data edges from 24 ps before to 24 ps after the typical figure. Every device of the bench draws its mismatch, so the spread holds the sampler's own devices and the small change of the tap's and the clock's edges. Every run of one sample gave the same `VBN` at its operating point, and different samples different ones, so each sample kept its draw through its bisection. The table below gives the spread with the sizing's estimate and the aperture budget of the architecture plan, section 4.6.

| Data edge | Typical (ps) | Mean (ps) | Sigma (ps) | Sizing's sigma (ps) | Budget (ps) | Budget |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| rise | -2.33 | -2.55 | 3.57 | 2.63 | 5.73 | met |
| fall | -4.67 | -4.51 | 3.54 | 2.87 | 5.73 | met |

With 40 samples the 95 % confidence interval of a sigma runs from 0.82 to 1.28 times the figure, which gives 2.92 to 4.58 ps for rising data and 2.90 to 4.55 ps for falling data.

## 5 Hand calculation

The input inverter (0.3 um / 0.46 um at 0.13 um) has threshold sigmas of 19.7 mV (nfet) and 9.0 mV (pfet) from the kit's 3.9 and 2.2 mV um. Its trip point is 0.604 V at tt, 27 C, where the nfet's gm is 54.9 uS and the pfet's 49.8 uS (benches/sampler_trip.sp, runs/sampler_trip.csv). A threshold shift moves the trip point by its device's share of the total gm, so the trip point's sigma is sqrt((gm_n sigma_n)^2 + (gm_p sigma_p)^2) / (gm_n + gm_p) = 11.20 mV.

The other inverters of the aperture path (the master's forward inverter and the three clock inverters) are taken at the same gm per width, so their trip sigma scales with one over the root of their width. A gate device's threshold moves the moment it turns off or on by its sigma over its clock's slope. Each term becomes time over the slope of the node that it compares: the tap for the input inverter, `DB` for the master's forward inverter, C2 or C3 for the gates, and the input of each clock inverter. Every slope was measured in the clock-to-output runs at tt, 27 C (runs/sampler_slopes.csv). The table below gives the terms.

| Data edge | Term | Sigma (mV) | Slope (mV/ps) | Time (ps) |
| --- | --- | ---: | ---: | ---: |
| rise | input inverter | 11.20 | 13.71 | 0.82 |
| rise | master's forward inverter | 11.20 | 22.73 | 0.49 |
| rise | input gate nfet | 12.09 | 22.44 | 0.54 |
| rise | feedback gate pfet | 9.00 | 22.44 | 0.40 |
| rise | clock 1 | 11.20 | 14.19 | 0.79 |
| rise | clock 2 | 9.15 | 17.37 | 0.53 |
| fall | input inverter | 11.20 | 14.74 | 0.76 |
| fall | master's forward inverter | 11.20 | 18.81 | 0.60 |
| fall | input gate pfet | 9.00 | 36.23 | 0.25 |
| fall | feedback gate nfet | 19.75 | 36.23 | 0.55 |
| fall | clock 1 | 11.20 | 14.18 | 0.79 |
| fall | clock 2 | 9.15 | 18.57 | 0.49 |
| fall | clock 3 | 11.20 | 22.97 | 0.49 |

The root sum of the terms is set against the Monte Carlo in the table below, with the input inverter's term alone beside it. The test of the hand figure fails when the root sum and the Monte Carlo lie more than a factor of 2 apart.

| Data edge | Input inverter alone (ps) | Root sum (ps) | Monte Carlo sigma (ps) | Monte Carlo / root sum | Sizing's sigma (ps) | Factor of 2 |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| rise | 0.82 | 1.50 | 3.57 | 2.37 | 2.63 | outside |
| fall | 0.76 | 1.55 | 3.54 | 2.29 | 2.87 | outside |

The Monte Carlo sigma lies 2.3 to 2.4 times the root sum, so the terms above do not account for the spread. Sources outside them (the gates' drive, the latch's regeneration and the charge of the gates' channels) were not separated in this run.

## 6 Cost

Core-seconds are the user and system time of each ngspice process. The table below gives them by part.

| Part | Runs | Core-seconds | Per run | Wall (min) |
| --- | ---: | ---: | ---: | ---: |
| clock-to-output and slope runs | 18 | 53 | 2.92 | 0.3 |
| apertures and hold times, 9 corners | 432 | 1233 | 2.85 | 6.9 |
| trip point (operating point) | 1 | 0 | 0.10 | 0.0 |
| Monte Carlo, 40 samples | 720 | 2045 | 2.84 | 11.5 |
| time-step repeat at tt, 27 C | 50 | 229 | 4.58 | 1.8 |
| total | 1221 | 3560 | 2.92 | 20.5 |
