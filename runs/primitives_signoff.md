<!-- ==========================================================================
     primitives_signoff.md : buffer row build and sign-off, run primitives-20261222
     ========================================================================== -->
# Buffer row sign-off, run primitives-20261222

This run built the three buffer rows from a clean `build/` folder and signed them off
with `signoff run signoff/primitives.toml` (signoff 1.6c, RC extraction) at commit
664d712, on the 8-core development machine. The commands were `make -j8 all` and the
sign-off command, each under `/usr/bin/time`.

## 1 Time

The table below gives the wall time of each step.

| Step                          | Wall time | CPU time (user) | Limit of the issue |
|-------------------------------|-----------|-----------------|--------------------|
| `make -j8 all` (three layouts, three netlists) | 2.0 s | not recorded | 60 s |
| `signoff run` (DRC, LVS, extraction, row bench at three corners) | 54.4 s | 157.9 s | 5 min on 8 cores |

A whole `.ci/run` on a clean clone of commit ec6ca94, with a copy of the shared folder
beside it and an empty home folder, took 74 s of wall time and 169 s of user CPU time
(run ci-20261222). That includes the apt step, the Python environment, the 132 tests,
the sign-off with RC extraction and the area check.

## 2 Layout

The table below gives the figures that signoff reported for each size.

| Cell          | DRC | LVS                       | Area (um2) | Wiring (fF) |
|---------------|-----|---------------------------|------------|-------------|
| buffer_row_4  | clean | 64 devices, 8 ports     | 131.01     | 27.35       |
| buffer_row_16 | clean | 184 devices, 20 ports   | 343.68     | 81.01       |
| buffer_row_32 | clean | 344 devices, 36 ports   | 627.24     | 152.55      |

## 3 Row bench

The row bench drives the extracted 32-stage row with `VBN` at 0.9 V and 2 fF on every
tap, and times the starved edge from tap 1 to tap 32. The table below gives what it
printed at the three corners of the primitives configuration.

| Corner  | Mean stage delay (ps) | `tap_spread_pct` | Limit of the specification |
|---------|-----------------------|------------------|----------------------------|
| tt_27   | 73.46                 | 0.056            | 2 %                        |
| ss_m40  | 87.29                 | 0.049            | 2 %                        |
| ff_125  | 61.31                 | 0.062            | 2 %                        |

The time step was relaxed from a 1 ps to a 2 ps maximum and the stop time from 5 ns to
3.6 ns after a comparison at tt_27 on the same extracted netlist (run step-20261222, the
bench's deck and netlist from `signoff sim` run by hand with ngspice at both settings
at the same time, with each crossing printed). Over the 32 taps the
crossings moved by at most 0.24 ps, the mean stage delay by 0.008 ps and the spread by
0.0002 percentage points, and the transient took 40 CPU seconds instead of 93.

With C-only extraction (run primitives-c-20261222, `signoff run` on the same layouts
with the 1 ps step and 5 ns stop time) the spread was 0.010 % to
0.020 % and the bench took 24 s of wall time. RC extraction is kept because the bias
line and the rails are long straps whose resistance C-only extraction cannot show.

## 4 Crossing outside the configuration

The row bench was run once more outside CI (run crossings-20261222) with
`signoff sim signoff/primitives.toml row --at vdd=1.08`
at ff, 125 C with a 1.08 V supply, the fast and hot crossing at low supply. The row
has no passives, so the crossings of passives against transistors do not apply. The
table below gives the result, together with one run at ss, -40 C and 1.08 V, which
lies outside the specification's range and was run only to see the bench's margin.

| Corner            | Mean stage delay (ps) | `tap_spread_pct` | Result |
|-------------------|-----------------------|------------------|--------|
| ff_125, 1.08 V    | 73.2                  | 0.059            | met    |
| ss_m40, 1.08 V    | not measured          | not measured     | tap 32 had not fallen at 3.6 ns, so the run was void |

The second line shows that the 3.6 ns window holds stages up to about 100 ps only. A
slower corner added to the configuration needs a longer stop time.

## 5 Hand calculation

The stage study (run stage-study-20261222, section 5) estimates the stage at tt, 27 C
and `VBN` = 0.9 V as T_hand = F + C (VDD - V_M) / I_s = 71.60 + 11.84 = 83.44 ps. The row
bench of this run gave a mean stage delay of 73.46 ps on the extracted row at the same
corner and bias, so the estimate is 1.14 times the bench figure. The comparison holds
to within a factor of 2, which is what it is for, and the estimate runs high for the
reasons given in the study.
