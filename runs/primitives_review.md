<!-- ==========================================================================
     primitives_review.md : runs behind the repairs of the landed primitives
     ========================================================================== -->
# Repairs of the landed primitives, runs of 2026-12-23

These runs were made while the findings of Design review, section 6 were mended. Each
was run on the 8-core development machine with signoff 1.6c. CI runs are `.ci/run` on a
clean clone of main in a scratch folder with a copy of the shared documents beside it,
under `env -i` with an empty HOME.

## 1 Runs

The table below names each run, what it ran and what it gave.

| Run | Tree | Command | Result |
|---|---|---|---|
| ring-cells-20261223 | c0ae2c1 | `signoff run signoff/primitives.toml` | SIGNOFF PASS, LVS 18 of 18, faults 2 of 2 |
| ring-tie-probe-20261223 | 17ebec9 in a scratch copy, every ring cell drawn without contacts | `signoff run signoff/primitives.toml --only lvs` | LVS 12 of 18, each ring cell "port VSS lacks 1 sg13_lv_nmos body" or "port VDD lacks 1 sg13_lv_pmos body" |
| fresh-make-20261223 | 0bfc7af, fresh clone, `make -j4` alone | `signoff run signoff/primitives.toml` | SIGNOFF PASS, faults 2 of 2 in 71 s (the fault copy made its own Python environment) |
| pdk-leak-20261223 | b256908's Makefile against the mended one, `PDK=sky130A` in the environment | `make -j8 netlists` | old Makefile: Tcl_AppInit() error from the kit's xschemrc; mended: no such line |
| ring-least-20261223 | 740dce6's generator in a scratch copy, cells `ring_psub_3` and `ring_nwell_3` | `signoff run --only drc,lvs` on a scratch configuration | DRC and LVS clean on both |
| review-area-20261223 | the area check of a2255e6 in the reader's scratch clone, ring_nwell_4 redrawn at 103.7 and 17.3 um2 with signoff figures to match | `python -m jiatap.checks.area --pending signoff/pending ring_nwell_4` | both passed as a listed miss before the listed ratio was read (finding 51) |
| review-sizes-20261223 | the ring cell generator of a2255e6, cells of 1 to 12 um in the reader's scratch clone | `signoff run --only drc,lvs` on a scratch configuration | ring_psub_2 failed DRC with LVS clean, ring_psub_1 and ring_nwell_1 failed DRC and LVS, 3 um and up (psub) and 2 um and up (nwell) clean (finding 52) |
| ci-20261223-a | 3570ec7 | `.ci/run` | exit 0 in 4 min 42 s, SIGNOFF PASS |
| ci-20261223-b | 740dce6 | `.ci/run` | exit 0 in 4 min 38 s, 731 tests passed and 5 xfailed, SIGNOFF PASS |

The runs areaest-20261223, secondcheck-20261223, rowdocs-20261223 and
rowdocs-rerun-20261223 were made in scratch clones on the way to these trees and are
described where their figures are used (the primitives' datasheets and Buffer row
sign-off, section 6).

## 2 Figures of run ci-20261223-b

The sign-off's rows are given in the table below, with the specification's limits.

| Row | Figure | Limit |
|---|---|---|
| `row_tap_spread` (worst of three corners) | 1.102 % | 2 % |
| `mirror_ratio_error` (worst of three corners) | 0.006 % | 1 % |
| `pair_cap_imbalance` (tt, 27 C) | 0.0027 % | 2 % |
| `npn_cap_imbalance` (tt, 27 C) | 0 % | 2 % |

The second checks of the same run are given in the table below.

| Check | Second reading | Bench |
|---|---|---|
| mirror_1x4 hand ratio | 4.0000 | 4.0002 |
| diffpair_8 drains, summed | 15.229 fF each | 15.251 and 15.252 fF |
| npn_pair_4 collector wiring, summed | 2.2390 fF each | 2.2390 fF each |

The area check gave ratios of signoff's area to the hand estimate of 1.009 (npn_pair_4)
to 1.091 (mirror_1x4) for 17 cells, and 1.118 for ring_nwell_4, which stands in the
pending list as a listed miss.

The row bench's single-edge figures were 6.90, 4.70 and 2.37 % on the conversion edge
and 6.98, 4.80 and 1.81 % on the falling input at tt, 27 C, ss, -40 C and ff, 125 C
(run ci-20261223-a, the same in ci-20261223-b).
