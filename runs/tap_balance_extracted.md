<!-- ==========================================================================
     tap_balance_extracted.md : tap balance of the extracted row, run tap-balance-20261223
     ========================================================================== -->
# Tap balance on the extracted row, run tap-balance-20261223

The stage study balances the taps on the schematic, where the odd and even tap intervals
agree within 4.7 % at the chosen pmos finger width of 0.775 um (run
stage-study-20261223-0217). On the extracted 32-stage row they differ by 13.8 % at
tt, 27 C (run primitives-20261223). This run built two scratch copies of the project with
the pmos finger width (switch pair, isolation fingers and tap inverter pfet) at 0.9 and
1.0 um in the layout default, the stage schematic and the row's end dummies, and ran the
row bench on each extracted row with `signoff sim signoff/primitives.toml row --corner
tt_27` at `ibias` = 8.54 uA and `ratio` = 1.0 with a 2 ps step. An earlier sign-off of
this change at 0.8 um under the same bench settings is given beside them. Neither copy
was signed off or committed.

The table below gives what the bench printed.

| pmos finger (um) | `stage_ps` | `tap_spread_pct` | `edge_spread_pct` | `edge_imbalance_pct` |
|---:|---:|---:|---:|---:|
| 0.8 (earlier sign-off of this change) | 75.64 | 0.256 | 5.49 | 10.83 |
| 0.9 | 80.60 | 0.224 | 2.90 | 5.64 |
| 1.0 | 85.91 | 0.206 | 0.77 | 1.36 |

The extracted wiring (about 1.9 fF on each stage output, 1.4 and 2.2 fF on the starved
nodes and 1.8 fF on each tap strap) moves the balance, so a pmos finger near 1.0 um
balances the extracted taps where 0.8 um nearly balances the schematic. The row keeps the
study's 0.775 um in this change because the taps' final balance also takes in the
sampler's two apertures (architecture plan, section 4.3), and the samplers are not drawn
yet.
