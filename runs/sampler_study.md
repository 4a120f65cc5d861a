<!-- ==========================================================================
     sampler_study.md : sampler aperture, hold and clock-to-output, run sampler-study-20261223-1341
     written by benches/sampler_study.py
     ========================================================================== -->
# Sampler study, run sampler-study-20261223-1341

Figures from run sampler-study-20261223-1341, `python3 benches/sampler_study.py`, ngspice 45, schematic netlists of xschem/bias.sch, xschem/stage.sch and xschem/sampler.sch as built from the sizing at this change. The 1221 ngspice runs took 3220 core-seconds and 18.6 minutes of wall time, at most 3 at a time. The run wrote runs/sampler.csv, runs/sampler_mc.csv and runs/sampler_trip.csv.

## 1 Bench and method

The sampler is the static master-slave flip-flop of xschem/sampler.sch. It captures `D` on the falling edge of `CKN`, and its input inverter keeps the master's input gate off the tap. The bench (benches/sampler.sp) drives it as the line does. The bias chain of xschem/bias.sch sets `VBN` and `VBP` at each corner's calibrated code of run trim-study-20261223-0910, with the nodeset of the trim bench. An ideal source drives two smallest inverters and then three stages of the row (A, B and C) on that bias. The tap of stage B drives `D` of the measured sampler, and the taps of A and C each drive a sampler whose `CKN` is tied high. The clock is an ideal edge through an inverter of the tree's level-2 size (0.48 um / 0.73 um) and one of its level-3 size (0.39 um / 0.6 um) into `CKN` of the measured sampler and three more, the fan-out of the stop tree.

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
| tt, -40 C | -20.41 | -61.81 | 1.84 | -51.58 | 230.80 | 200.61 | 15.59 | 15.31 |
| tt, 27 C | -23.34 | -61.80 | 1.31 | -50.98 | 232.18 | 203.00 | 13.70 | 14.69 |
| tt, 125 C | -27.10 | -60.93 | 0.02 | -49.19 | 232.62 | 207.51 | 12.94 | 13.61 |
| ss, -40 C | -21.41 | -79.68 | 4.10 | -67.12 | 289.43 | 247.31 | 16.11 | 13.22 |
| ss, 27 C | -23.73 | -79.98 | 4.75 | -66.87 | 293.89 | 252.28 | 14.85 | 12.81 |
| ss, 125 C | -28.95 | -78.80 | 2.45 | -64.84 | 294.34 | 258.08 | 13.42 | 11.92 |
| ff, -40 C | -22.73 | -47.10 | -3.09 | -38.92 | 179.99 | 160.58 | 13.59 | 17.31 |
| ff, 27 C | -26.22 | -47.41 | -4.70 | -38.31 | 181.04 | 162.75 | 11.65 | 15.76 |
| ff, 125 C | -29.41 | -47.72 | -5.44 | -37.46 | 183.03 | 167.54 | 11.07 | 14.10 |

The same cases at tt, 27 C with the time step capped at 2 ps moved no aperture, hold time or clock-to-output delay by more than 0.07 ps.

The falling data must arrive well before the rising data. The input gate passes a rising `DB` (falling data) through its pfet, which clock 1 turns off, and a falling `DB` (rising data) through its nfet, which clock 2 turns off one inverter later. The difference of the two apertures shifts the even taps' thresholds against the odd taps' and is part of the rise and fall balance of the architecture plan, section 4.3. The table below gives it against the calibrated LSB of run trim-study-20261223-0910.

| Corner | Rise less fall (ps) | LSB (ps) | In LSB |
| --- | ---: | ---: | ---: |
| tt, -40 C | 41.40 | 62.62 | 0.66 |
| tt, 27 C | 38.46 | 65.20 | 0.59 |
| tt, 125 C | 33.83 | 64.39 | 0.53 |
| ss, -40 C | 58.27 | 67.91 | 0.86 |
| ss, 27 C | 56.25 | 68.81 | 0.82 |
| ss, 125 C | 49.85 | 69.31 | 0.72 |
| ff, -40 C | 24.37 | 62.75 | 0.39 |
| ff, 27 C | 21.19 | 68.95 | 0.31 |
| ff, 125 C | 18.31 | 70.16 | 0.26 |

The difference is 0.26 to 0.86 LSB, against the specification's 0.5 LSB DNL limit. The sizing sets the sampler's input devices on the aperture sigma alone, so nothing balances the difference yet.

## 3 Dependence on the slave's old value

The aperture depends on the value that the slave holds from the capture before. When `CKN` falls, the slave's input gate joins the master's output to the slave's node, whose charge pushes the master toward the slave's old value while the master is still deciding. The table's apertures are taken with the slave holding the opposite of the new data, so the capture changes `Q`. The hold runs give the other case. A rising return after a captured 0 is a rising data edge seen by a slave that holds 1, and a falling return after a captured 1 is a falling edge seen by a slave that holds 0, within the 0.5 ps of the bracket. The table below sets the two cases side by side.

| Corner | Rising data, slave at 0 (ps) | Rising data, slave at 1 (ps) | Shift (ps) | Falling data, slave at 1 (ps) | Falling data, slave at 0 (ps) | Shift (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, -40 C | -20.41 | 1.84 | +22.25 | -61.81 | -51.58 | +10.23 |
| tt, 27 C | -23.34 | 1.31 | +24.65 | -61.80 | -50.98 | +10.82 |
| tt, 125 C | -27.10 | 0.02 | +27.12 | -60.93 | -49.19 | +11.74 |
| ss, -40 C | -21.41 | 4.10 | +25.51 | -79.68 | -67.12 | +12.56 |
| ss, 27 C | -23.73 | 4.75 | +28.48 | -79.98 | -66.87 | +13.11 |
| ss, 125 C | -28.95 | 2.45 | +31.40 | -78.80 | -64.84 | +13.96 |
| ff, -40 C | -22.73 | -3.09 | +19.64 | -47.10 | -38.92 | +8.18 |
| ff, 27 C | -26.22 | -4.70 | +21.52 | -47.41 | -38.31 | +9.10 |
| ff, 125 C | -29.41 | -5.44 | +23.97 | -47.72 | -37.46 | +10.26 |

The shift reaches 31.4 ps. In the block every sampler keeps the previous conversion's bit, so each threshold moves with the previous code by that amount. Sampler 1 may also hold either value when the pulse's trailing edge reaches it, so the hold time that the stop path must meet is the greater of the hold fall and the aperture fall columns of section 2.

## 4 Monte Carlo of the aperture

Each of 40 samples (seeds 1 to 40, section mos_tt_mismatch, tt, 27 C) bisects the aperture of both data edges from 24 ps before to 24 ps after the typical figure. Every device of the bench draws its mismatch, so the spread holds the sampler's own devices and the small change of the tap's and the clock's edges. Every run of one sample gave the same `VBN` at its operating point, and different samples different ones, so each sample kept its draw through its bisection. The table below gives the spread with the sizing's estimate and the aperture budget of the architecture plan, section 4.6.

| Data edge | Typical (ps) | Mean (ps) | Sigma (ps) | Sizing's sigma (ps) | Budget (ps) | Budget |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| rise | -23.34 | -23.44 | 4.46 | 2.93 | 5.73 | met |
| fall | -61.80 | -61.91 | 2.46 | 3.15 | 5.73 | met |

With 40 samples the 95 % confidence interval of a sigma runs from 0.82 to 1.28 times the figure, which gives 3.65 to 5.72 ps for rising data and 2.02 to 3.16 ps for falling data.

## 5 Hand calculation

The input inverter (0.3 um / 0.46 um at 0.13 um) has threshold sigmas of 19.7 mV (nfet) and 9.0 mV (pfet) from the kit's 3.9 and 2.2 mV um. Its trip point is 0.604 V at tt, 27 C, where the nfet's gm is 54.9 uS and the pfet's 49.8 uS (benches/sampler_trip.sp, runs/sampler_trip.csv). A threshold shift moves the trip point by its device's share of the total gm, so the trip point's sigma is sqrt((gm_n sigma_n)^2 + (gm_p sigma_p)^2) / (gm_n + gm_p) = 11.20 mV. Over the tap's measured slope at mid-rail this gives the hand aperture sigma, which the table below sets against the Monte Carlo and the sizing's estimate. The test of the hand figure fails when the two lie more than a factor of 2 apart.

| Data edge | Tap slope (mV/ps) | Hand sigma (ps) | Monte Carlo sigma (ps) | Monte Carlo / hand | Sizing's sigma (ps) | Factor of 2 |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| rise | 13.70 | 0.82 | 4.46 | 5.45 | 2.93 | outside |
| fall | 14.69 | 0.76 | 2.46 | 3.23 | 3.15 | outside |

The Monte Carlo sigma lies 3.2 to 5.4 times above the hand figure, so the input inverter's trip point is not the main source of the spread. The other sources (the input gate, the master's latch, the two clock inverters and the slave's charge) were not separated in this run. The sizing's estimate, which adds the input gate and both clock inverters, gives 0.66 times the Monte Carlo for rising data and 1.28 times the Monte Carlo for falling data.

## 6 Cost

Core-seconds are the user and system time of each ngspice process. The table below gives them by part.

| Part | Runs | Core-seconds | Per run | Wall (min) |
| --- | ---: | ---: | ---: | ---: |
| clock-to-output and slope runs | 18 | 49 | 2.71 | 0.3 |
| apertures and hold times, 9 corners | 432 | 1125 | 2.60 | 6.4 |
| trip point (operating point) | 1 | 0 | 0.10 | 0.0 |
| Monte Carlo, 40 samples | 720 | 1842 | 2.56 | 10.4 |
| time-step repeat at tt, 27 C | 50 | 204 | 4.08 | 1.6 |
| total | 1221 | 3220 | 2.64 | 18.6 |
