# ============================================================================
# sizing_measured.toml : fixed copy of the measured figures for the sizing tests
# ============================================================================
# Every table names the run that printed its figures. Corners are named
# process_temperature, as the studies name their run folders.

# ---------------------------------------------------------------- stage

[stage]
run            = "stage-study-20261223-0217"
pmos_width_um  = 0.775
nmos_width_um  = 0.3
pstarving_um   = 6.0
nstarving_um   = 3.0
starving_fingers = 2
length_um      = 0.13
starving_length_um = 0.895
ratio          = 1.0
diode_fraction = 0.25
tap_load_ff    = 2.0
mismatch_nfet_pct = 1.85
mismatch_pfet_pct = 0.54
sweep_ua       = [4.0, 5.6, 7.7, 10.8, 14.9, 20.7, 28.8, 40.0]

# stage delay T (ps) at each ibias of the sweep
[stage.delay_ps]
"tt_-40"  = [122.2, 96.6, 79.0, 65.8, 58.4, 53.8, 50.6, 48.2]
"tt_27"   = [113.7, 90.0, 74.3, 63.5, 57.6, 53.7, 50.9, 48.7]
"tt_125"  = [103.8, 81.6, 68.9, 61.3, 56.9, 53.7, 51.3, 49.5]
"ss_-40"  = [138.3, 110.0, 90.5, 77.2, 69.8, 64.8, 61.0, 58.1]
"ss_27"   = [128.5, 103.4, 86.9, 76.2, 69.9, 65.4, 62.0, 59.3]
"ss_125"  = [113.6, 93.4, 81.7, 74.1, 69.2, 65.5, 62.6, 60.4]
"ff_-40"  = [113.3, 86.8, 69.6, 56.8, 48.9, 44.4, 41.6, 39.6]
"ff_27"   = [109.0, 82.1, 65.6, 54.1, 47.9, 44.2, 41.8, 39.9]
"ff_125"  = [108.7, 77.8, 61.5, 52.3, 47.7, 44.8, 42.7, 41.0]

# ibias for a 72 ps stage, interpolated and simulated again
[stage.bias_72ps_ua]
"tt_-40" = 9.08
"tt_27"  = 8.20
"tt_125" = 7.05
"ss_-40" = 13.41
"ss_27"  = 13.24
"ss_125" = 12.24
"ff_-40" = 7.32
"ff_27"  = 6.72
"ff_125" = 6.20

# unstarved floor F (ps), starving devices fully on
[stage.floor_ps]
"tt_-40" = 41.3
"tt_27"  = 42.6
"tt_125" = 44.5
"ss_-40" = 50.1
"ss_27"  = 52.2
"ss_125" = 54.6
"ff_-40" = 33.7
"ff_27"  = 34.8
"ff_125" = 36.7

# ---------------------------------------------------------------- extraction

# Stage of the extracted 32-stage row against the schematic line, both at
# 8.20 uA (row bench of run primitives-20261223 against the stage study).
[extraction]
run              = "primitives-20261223"
bias_ua          = 8.20
extracted_ps     = {"tt_27" = 76.04, "ss_-40" = 94.63, "ff_125" = 60.47}
schematic_ps     = {"tt_27" = 71.83, "ss_-40" = 87.5, "ff_125" = 59.2}

# ---------------------------------------------------------------- reference

# Reference core with each sense nfet tried, operating point at every corner
# (benches/trim_study.py, part reference). need / Iref is the 72 ps bias of
# the stage over the reference current; its spread is what the trim covers.
[reference_study]
run           = "trim-study-20261223-0727"
sense_w_um    = 0.8
sense_l_um    = 1.0
follower_w_um = 8.0
follower_l_um = 1.0
spread        = 1.894

# The bias chain as drawn, at code 0 of the trim table's line runs.
[reference]
run          = "trim-study-20261223-0728"
segment_um   = 20.5
vgs_v        = 0.4214

[reference.current_ua]
"tt_-40" = 10.522
"tt_27"  = 9.987
"tt_125" = 9.006
"ss_-40" = 10.686
"ss_27"  = 10.223
"ss_125" = 9.374
"ff_-40" = 10.362
"ff_27"  = 9.749
"ff_125" = 8.611
