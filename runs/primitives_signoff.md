<!-- ==========================================================================
     primitives_signoff.md : buffer row build and sign-off, run primitives-20261223
     ========================================================================== -->
# Buffer row sign-off, run primitives-20261223

This run built the three buffer rows of the inverting stage (pmos finger 0.775 um, nmos
finger 0.3 um, starving fingers 2 x 6 um and 2 x 3 um at L = 0.895 um, three lead
stages and two end stages) and signed them off with `signoff run signoff/primitives.toml`
(signoff 1.6c, RC extraction) on the 8-core development machine, with the row bench at
`ibias` = 8.20 uA, `ratio` = 1.0 and a 4 ps maximum step (stage study, run
stage-study-20261223-0217). Nothing else ran on the machine during the sign-off.

## 1 Time

The table below gives the wall time of each step.

| Step | Wall time | CPU time (user) |
|---|---|---|
| `make all` (three layouts, three netlists) | about 4 s | not recorded |
| `signoff run` (DRC, LVS, extraction, row bench at three corners) | 99 s | 274 s |

The row bench's three corners ran side by side in 98.5 s. One transient of the extracted
row of an earlier layout of this change (one lead stage, 7.8 ns, 2 ps step), run alone
with `signoff sim signoff/primitives.toml row --corner tt_27`, took 171 s of wall time
and 171 s of user CPU time, which is about 22 core-seconds per simulated ns against 12.2
for the old two-inverter row (run stage-study-20261222). Section 5 gives the cost at the
4 ps step.

## 2 Layout

The table below gives the figures that signoff reported for each size.

| Cell          | DRC   | LVS                      | Area (um2) | Wiring (fF) |
|---------------|-------|--------------------------|------------|-------------|
| buffer_row_4  | clean | 108 devices, 10 ports    | 409.2      | 83.6        |
| buffer_row_16 | clean | 228 devices, 22 ports    | 840.2      | 183.4       |
| buffer_row_32 | clean | 388 devices, 38 ports    | 1414.8     | 316.5       |

## 3 Row bench

The row bench drives the extracted 32-stage row with a rising and then a falling input,
biases it from a diode pair fed by `ibias` and puts 2 fF on every tap from `TAP0` to
`TAP32`. The table below gives what it printed at the three corners of the primitives
configuration.

| Corner | Stage (ps) | `tap_spread_pct` | `edge_spread_pct` | `edge_imbalance_pct` | Limit of the tap spread |
|--------|-----------:|-----------------:|------------------:|---------------------:|------------------------:|
| tt_27  | 76.04      | 0.277            | 6.98              | 13.80                | 2 %                     |
| ss_m40 | 94.63      | 0.137            | 4.80              | 9.44                 | 2 %                     |
| ff_125 | 60.47      | 1.102            | 2.37              | 3.07                 | 2 %                     |

The stage takes 76.0 ps at tt, 27 C on the extracted row against 71.8 ps on the schematic
at the same bias, and the odd and even tap intervals differ by 13.8 % against 4.7 % on
the schematic (run tap-balance-20261223 gives the extracted balance at other pmos finger
widths). The tap spread is the mean of both edges, so it cancels that alternation, and
the three figures stay under the 2 % limit. The slowest stage, 94.6 ps at ss, -40 C, is
inside the 110 ps that the bench's window allows.

The area check printed the shared-diffusion estimate at 401.7, 825.9 and 1391.6 um2,
1.6 to 1.8 % under signoff's area.

## 4 Earlier layouts of this change

The table below gives the sign-off runs of the same change before its final form, which
led to the lead and end stages and to the bias of section 3. Each used a 2 ps step.

| Layout | Bias | tt_27 | ss_m40 | ff_125 |
|---|---|---|---|---|
| one replica, one end stage | 10 uA, ratio 1.0, pmos finger 0.75 um | 5.2 % (scratch ngspice deck on the netlist of `signoff extract`, not recorded) | not run | not run |
| three lead stages, two end stages | 10 uA, ratio 1.0, pmos finger 0.75 um | 0.239 % | 0.089 % | 0.893 % |
| three lead stages, two end stages | 8.26 uA, ratio 0.5, pmos finger 0.70 um | 1.085 % | 0.743 % | 2.331 % (missed) |
| three lead stages, two end stages | 8.54 uA, ratio 1.0, pmos finger 0.80 um | 0.256 % | 0.142 % | 1.044 % |

With one replica and one end stage the first and last tap intervals read 4 to 8 % long.
At ratio 0.5 the pfet edge is starved harder, and at ff, 125 C the first eight intervals
were still settling to the line's own edge, so the balance was held at a ratio of 1.0 or
more (stage study, section 2.1).

## 5 Time step of the row bench

The row bench's deck and extracted netlist of the 0.80 um sign-off at tt_27 were run again with
ngspice alone at a 2, 4 and 6 ps maximum step, one after another on an otherwise
shared machine (run step-20261223). The table below gives what each printed.

| Maximum step | User CPU (s) | `stage_ps` | `tap_spread_pct` | `edge_spread_pct` | `edge_imbalance_pct` |
|---|---:|---:|---:|---:|---:|
| 2 ps | 144.7 | 75.6391 | 0.2564 | 5.4901 | 10.8314 |
| 4 ps | 78.7  | 75.6668 | 0.2718 | 5.4709 | 10.7885 |
| 6 ps | 55.3  | 75.6792 | 0.2777 | 5.4475 | 10.7367 |

The bench takes the 4 ps step, which moves the mean stage by 0.03 ps and the tap spread
by 0.015 points. At 8.2 ns that is about 9.6 core-seconds per simulated ns on this row.
Section 6 repeats the 2 and 4 ps runs on the current layout.

## 6 Repeat on the current layout, runs rowdocs-20261223 and rowdocs-rerun-20261223

Run rowdocs-20261223 built commit b256908 with `make -j2 all` and `make build/venv/bin/python`
and ran `signoff run signoff/primitives.toml` (signoff 1.6c) held to two cores with `taskset`,
on a machine shared with other work. It took 272 s of wall time and 385 s of user CPU time
and ended SIGNOFF OPEN, with spec 5 of 5 passed and lvs open only on the six ring cells of
the pending list. The row bench printed the figures of section 3 again, as in the table below.

| Corner | `stage_ps` | `tap_spread_pct` | `edge_spread_pct` | `edge_imbalance_pct` | `missing_taps` |
|--------|-----------:|-----------------:|------------------:|---------------------:|---------------:|
| tt_27  | 76.0349    | 0.27711          | 6.98197           | 13.8013              | 0              |
| ss_m40 | 94.6307    | 0.137614         | 4.80383           | 9.44056              | 0              |
| ff_125 | 60.4655    | 1.1025           | 2.37489           | 3.06776              | 0              |

In the same run `python3 benches/npn_caps.py build/signoff/primitives/netlists/npn_pair_4.spice
build/signoff/primitives/spec/npn/tt_27/run.log` summed 2.2390 fF on each collector and agreed
with the bench within its 2 % window. `signoff extract signoff/primitives.toml npn_pair_4` then
wrote `build/extracted/npn_pair_4.spice`, which `diff` found identical to the sign-off's netlist.
Nothing else in the build writes that folder.

Run rowdocs-rerun-20261223 copied the row deck of each corner as signoff wrote it (`run.sp`,
`cells.spice` and signoff's `.spiceinit`, which sets one thread) to a scratch folder, added lines
that print the spread, the odd and even figure and the mean of each edge, and ran
`ngspice -b run.sp` there. The tt_27 deck was also run at a 2 ps maximum step. The runs went two
at a time, each pinned to a core of its own. The table below gives what they printed. The 4 ps
runs repeated the sign-off's four figures exactly.

| Corner | Step | User CPU (s) | `stage_ps` | `tap_spread_pct` | Spread, rising input (%) | Spread, falling input (%) | Odd and even, rising (%) | Odd and even, falling (%) |
|--------|-----:|-------------:|-----------:|-----------------:|-------------------------:|--------------------------:|-------------------------:|--------------------------:|
| tt_27  | 2 ps | 147.9        | 76.0076    | 0.270941         | 6.92986              | 7.00325               | 13.7091              | 13.8420               |
| tt_27  | 4 ps | 79.3         | 76.0349    | 0.27711          | 6.89686              | 6.98197               | 13.6536              | 13.8013               |
| ss_m40 | 4 ps | 99.9         | 94.6307    | 0.137614         | 4.70099              | 4.80383               | 9.23395              | 9.44056               |
| ff_125 | 4 ps | 86.7         | 60.4655    | 1.1025           | 2.37489              | 1.80508               | 3.01192              | 3.06776               |

The rising input starts a conversion. `edge_spread_pct` is the larger of the two single-edge
spreads, which is the falling input's at tt_27 and ss_m40. On the current layout the 4 ps step
moves the mean stage by 0.027 ps, the tap spread by 0.006 points and the rising-input spread by
0.033 points against the 2 ps step, at 54 % of the user CPU time, close to what section 5 found
on the 0.80 um layout.
