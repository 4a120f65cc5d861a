# ============================================================================
# measured.toml : simulated figures that the block's sizing starts from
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
run           = "trim-study-20261223-0910"
sense_w_um    = 1.0
sense_l_um    = 2.0
follower_w_um = 8.0
follower_l_um = 1.0
spread        = 1.926

# The bias chain as drawn, at code 0 of the trim table's line runs. The
# mirror's gain over the unit count, the leg's current over ibias and the
# rest of the chain (start-up and power-down devices) are those at tt, 27 C,
# code 5.
[reference]
run          = "trim-study-20261223-0910"
segment_um   = 19.8
loop_units   = 2
vgs_v        = 0.4055
mirror_gain  = 1.026
leg_gain     = 1.021
other_ua     = 0.29

[reference.current_ua]
"tt_-40" = 10.412
"tt_27"  = 9.943
"tt_125" = 9.037
"ss_-40" = 10.501
"ss_27"  = 10.091
"ss_125" = 9.304
"ff_-40" = 10.350
"ff_27"  = 9.815
"ff_125" = 8.767

# ---------------------------------------------------------------- stage edges

# Output and starved-drain charge with the starving currents at the bench
# bias of 8.20 uA, tt, 27 C (section 9 of the study), and the stage output
# imbalance, falling less rising in percent of T, at each corner's own
# 72 ps bias (section 6).
[stage_edge]
run             = "stage-study-20261223-0217"
output_fall_ff  = 6.23
output_rise_ff  = 6.43
drain_x_ff      = 5.27
drain_y_ff      = 9.44
current_nfet_ua = 37.96
current_pfet_ua = 33.76

[stage_edge.output_imbalance_pct]
"tt_-40" = 5.6
"tt_27"  = 7.7
"tt_125" = 17.2
"ss_-40" = 9.7
"ss_27"  = 9.9
"ss_125" = 14.6
"ff_-40" = 9.9
"ff_27"  = 13.0
"ff_125" = 25.7

# ---------------------------------------------------------------- row layout

# Stage pitch and height of the drawn buffer row (Buffer row, section 3).
[row]
run           = "areaest-20261223"
stage_pitch_um = 2.55
height_um     = 14.085

# ---------------------------------------------------------------- kit figures

# Figures copied from the kit's own files name the file and section in
# source instead of a run.
# ---- kit tables, written by jiatap/tdc/kit_tables.py, do not edit by hand

[kit_mismatch]
source = "sg13g2_moslv_mismatch.lib, as used by cornerMOSlv.lib, section mos_tt_mismatch"
nmos_vt_mv_um = 3.9
pmos_vt_mv_um = 2.2

# delays from 50 % to 50 %, transitions from 20 % to 80 %, one row per input slew
[kit_inverter]
source = "sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.spice, cell sg13g2_inv_1"
cell = "sg13g2_inv_1"
nmos_width_um = 0.74
pmos_width_um = 1.12
input_ff = 2.86745
slew_low_pct = 20
slew_high_pct = 80
input_slew_ps = [18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4]
load_ff = [1, 23.4, 39, 64.8, 108, 180, 300]
cell_rise_ps = [
    20.5647, 84.8969, 128.137, 199.515, 318.905, 518.173, 849.492,
    39.8334, 127.379, 172.342, 243.951, 363.448, 563.548, 894.211,
    49.4593, 161.03, 211.237, 285.953, 405.855, 604.919, 936.62,
    61.45, 213.087, 276.414, 363.301, 491.278, 693.125, 1024.97,
    75.5205, 288.689, 374.069, 487.653, 642.12, 863.34, 1203.83,
    90.4964, 386.189, 508.826, 663.145, 869.187, 1143.5, 1529.63,
    103.076, 507.299, 680.755, 904.929, 1190.43, 1562.01, 2055.37,
]
cell_fall_ps = [
    19.8838, 72.1482, 106.608, 163.526, 258.838, 417.664, 682.39,
    39.6842, 117.85, 155.482, 213.66, 309.006, 467.732, 732.414,
    50.4068, 151.895, 196.172, 259.858, 357.974, 517.016, 781.368,
    63.9681, 202.84, 259.958, 337.25, 447.722, 613.551, 878.89,
    82.5663, 278.092, 355.484, 457.674, 595.48, 788.178, 1071.81,
    106.92, 382.434, 493.138, 633.677, 820.791, 1065.94, 1405.99,
    138.582, 518.518, 678.865, 883.179, 1142.1, 1482.3, 1924.15,
]
rise_transition_ps = [
    12.6307, 100.854, 163.465, 267.101, 440.44, 729.681, 1211.62,
    29.4124, 110.169, 168.005, 268.377, 440.53, 730.647, 1211.63,
    40.3832, 128.637, 182.74, 276.993, 443.535, 733.586, 1211.64,
    58.5181, 167.6, 221.528, 310.425, 465.559, 739.269, 1213.11,
    86.9432, 235.708, 298.11, 389.208, 537.851, 791.143, 1239.17,
    133.685, 345.868, 423.899, 533.757, 692.914, 942.666, 1356.73,
    212.562, 512.127, 629.664, 772.92, 968.291, 1245.51, 1667.46,
]
fall_transition_ps = [
    10.3667, 75.0913, 121.834, 198.897, 328.196, 543.97, 902.738,
    25.1025, 88.9091, 130.571, 202.911, 329.086, 543.971, 902.739,
    35.907, 108.866, 149.668, 217.648, 337.198, 545.92, 902.85,
    52.9507, 145.053, 189.243, 257.574, 369.556, 564.976, 908.703,
    80.7046, 207.079, 258.767, 334.706, 450.542, 636.544, 955.698,
    125.988, 310.089, 376.16, 469.372, 600.289, 799.383, 1108.96,
    202.164, 471.297, 570.687, 689.485, 858.306, 1085.51, 1430.25,
]

[kit_wire]
source = "ihp-sg13g2-extract.tech, nominal metal2 to substrate, and sg13g2_tech.json"
metal2_area_af_um2 = 18.18
metal2_perimeter_af_um = 34.798
metal2_width_um = 0.2
gate_um = 0.13
contact_um = 0.16
contact_gate_um = 0.11

# ---- end of kit tables

# ---------------------------------------------------------------- start-up

# Settling after PD falls at code 0, the slowest code, with the row's gate
# loads: the replica starving currents within 1 % of their final values
[startup]
run = "trim-study-20261223-0910"

[startup.nfet_settle_ns]
"tt_27"  = 243.7
"ss_-40" = 216.2
"ff_125" = 319.3

[startup.pfet_settle_ns]
"tt_27"  = 697.9
"ss_-40" = 652.3
"ff_125" = 797.7

# ---------------------------------------------------------------- stop path

# Code-0 bin at tt, 27 C, calibrated code, from the shortest accepted
# interval to tap 1's threshold, with in_buffers and arm_buffers smallest
# inverters. The chain stage is the clear's delay after the stop over its
# 58 stages at the same corner and code. buffer_ps is an IN buffer's delay
# from run stop-path-quick-20261223-1540.
[stop_path]
run            = "stop-path-20261223-1926"
in_buffers     = 12
arm_buffers    = 10
code0_bin_ps   = 49.7
buffer_ps      = 26.4
chain_stage_ps = 70.1
