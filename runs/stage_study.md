# Stage delay study

Figures from run stage-study-20261223-0217, benches/stage_study.py, ngspice 45, schematic netlist of xschem/stage.sch at commit de1521d with local changes. The 442 ngspice runs took 9 minutes of wall time, at most 6 at a time.

## 1 Design and method

The delay stage is one inverting current-starved stage with both edges starved. The starving pfet XMPB (12 um / 0.895 um, 2 fingers) on VBP and the starving nfet XMNB (6 um / 0.895 um, 2 fingers) on VBN sit at the rails, the switch pfet XMPS and the switch nfet XMNS at the output, and the tap inverter XMP3 and XMN3 drives the tap. XMPL, XMPI, XMNL and XMNI are isolation fingers that stay off. All short pfets share one finger width wp, so XMPS is 2 wp and XMP3, XMPL and XMPI are wp. The short nfets share a finger width of 0.3 um, which is not varied. The devices are read from the stage subcircuit of build/xschem/buffer_row_4.spice, and only the widths named here are changed in the study's copy. The schematic itself was read at wp = 0.8 um.

The line has the row's structure: three lead stages, the replica stage, 20 stages and two end stages, with 2 fF on every tap from the replica's on and none on the lead and end stages' taps. No wire capacitance is added and no layout parasitics are included. The bias comes from a diode pair fed by an ideal current ibias: an nfet diode of a quarter of the starving nfet (1.5 um / 0.895 um), a mirror leg of ratio times its width from VBN to VBP, and a pfet diode of a quarter of the starving pfet (3 um / 0.895 um). The starving nfet therefore carries about 4 ibias and the starving pfet about 4 ratio ibias. The two bias branches draw ibias (1 + ratio).

IN rises at the start of a conversion. The three lead stages and the replica invert it four times, so stage 1's input rises, the odd stages' outputs fall on their nfet-starved edge and the odd taps rise. IN falls again only after the leading edge has left the last end stage, because every switching stage kicks VBN and VBP. One run at tt, 27 C in which IN fell after eight guessed stage delays instead, with both edges in the line, moved T by -0.31 ps and the tap imbalance by -0.07 points. Stages 6 to 15 are timed at VDD/2 on both edges, and each figure is the mean over the timed stages of the edges of one direction. The falling-output delay takes the odd stages on the leading edge and the even stages on the trailing edge. The odd-tap interval is the time from tap k-1 to tap k where tap k rises, as an odd tap does on the conversion edge. The stage delay T is the mean of the falling and rising output delays. The output imbalance is the falling less the rising output delay, and the tap imbalance the odd less the even tap interval, both in percent of T.

The models are the PDK's cornerMOSlv.lib (sections mos_tt, mos_ss and mos_ff) at -40, 27 and 125 C and VDD = 1.2 V. Every point is its own ngspice run with one thread, in build/study/<corner>/<point>/ beside the header that sets its corner and parameters. The time step is capped at 5 ps and crossings are interpolated between time points. One run at tt, 27 C with the cap at 1 ps moved no timed figure by more than 0.08 ps.

The simulation cost of the extracted row was not measured in this run, because the layout is being rebuilt (the study was run without --cost).

## 2 Balance at tt, 27 C

The balance chosen for the layout default and the row bench is given in the following table. Its ibias is interpolated on the sweep of section 3 and was simulated again.

| Quantity                             |         Value |
| ------------------------------------ | ------------: |
| Starving ratio (ratio)               |             1 |
| pmos finger width wp (um)            |         0.775 |
| XMPS / XMP3 (um)                     | 1.550 / 0.775 |
| nmos finger width (um)               |         0.300 |
| ibias for 72 ps at tt, 27 C (uA)     |          8.20 |
| Bias branches ibias (1 + ratio) (uA) |          16.4 |
| T at that ibias (ps)                 |         71.83 |
| Output imbalance (%)                 |          +7.7 |
| Tap imbalance (%)                    |          +4.7 |

Every point of the grid below was biased for a 72 ps stage by secant steps in 1/ibias (at most 6 runs, to within 0.5 ps), and its output and tap imbalances are given in percent as output / tap. A point marked x draws more than 40 uA in the two bias branches or did not reach the target delay. The grid holds wp from 0.60 to 0.90 um in 50 nm steps, with the 25 nm steps beside the first pick added afterwards. Only points at ratio 1 or more can be chosen, for the reason given under edge settling below. The rows below that ratio are kept for the record.

| ratio \ wp (um) |        0.600 |        0.650 |        0.700 |        0.750 |       0.775 |        0.800 |        0.825 |         0.850 |         0.900 |
| --------------: | -----------: | -----------: | -----------: | -----------: | ----------: | -----------: | -----------: | ------------: | ------------: |
|             0.5 | +0.8 / +15.5 |  +4.3 / +8.7 |  +7.7 / +2.4 | +10.9 / -3.3 |             | +13.7 / -8.0 |              | +16.2 / -12.6 | +18.5 / -16.6 |
|             0.7 | -1.3 / +22.2 | +2.0 / +14.7 |  +5.1 / +8.5 |  +8.3 / +2.6 |             | +11.4 / -2.8 |              |  +14.0 / -7.0 | +16.7 / -11.6 |
|               1 | -2.6 / +27.5 | +0.4 / +20.0 | +3.3 / +13.3 |  +6.3 / +7.3 | +7.8 / +4.5 |  +9.2 / +2.0 | +10.7 / -0.5 |  +12.1 / -2.8 |  +14.7 / -7.0 |
|             1.5 | -3.5 / +32.4 | -0.8 / +24.9 | +2.0 / +18.2 | +4.7 / +12.1 |             |  +7.5 / +6.6 |              |  +10.2 / +1.7 |  +12.9 / -2.7 |
|               2 | -3.9 / +35.5 | -1.3 / +28.2 | +1.3 / +21.2 | +3.9 / +15.1 |             |  +6.5 / +9.6 |              |   +9.2 / +4.6 |  +11.8 / +0.1 |
|             2.5 | -4.2 / +37.7 | -1.6 / +29.8 | +0.9 / +23.4 | +3.4 / +17.3 |             | +5.9 / +11.8 |              |   +8.5 / +6.8 |  +11.0 / +2.2 |
|               3 | -4.4 / +39.4 | -1.9 / +31.9 | +0.6 / +25.2 | +3.0 / +19.1 |             | +5.5 / +13.6 |              |   +8.0 / +8.5 |  +10.5 / +3.9 |

The ibias (uA) that gives each point its target delay is listed below.

| ratio \ wp (um) | 0.600 | 0.650 | 0.700 | 0.750 | 0.775 | 0.800 | 0.825 | 0.850 | 0.900 |
| --------------: | ----: | ----: | ----: | ----: | ----: | ----: | ----: | ----: | ----: |
|             0.5 |  6.71 |  7.40 |  8.26 |  9.31 |       | 10.26 |       | 11.54 | 12.92 |
|             0.7 |  6.15 |  6.86 |  7.51 |  8.30 |       |  9.26 |       | 10.00 | 11.26 |
|               1 |  5.83 |  6.47 |  7.16 |  7.88 |  8.26 |  8.64 |  9.04 |  9.44 | 10.27 |
|             1.5 |  5.59 |  6.19 |  6.83 |  7.50 |       |  8.20 |       |  8.94 |  9.71 |
|               2 |  5.47 |  6.00 |  6.65 |  7.29 |       |  7.96 |       |  8.66 |  9.40 |
|             2.5 |  5.38 |  6.00 |  6.53 |  7.15 |       |  7.80 |       |  8.48 |  9.20 |
|               3 |  5.32 |  5.86 |  6.44 |  7.05 |       |  7.68 |       |  8.35 |  9.05 |

Of the points at ratio 1 or more whose taps agree within 5 %, ratio 1 with wp = 0.775 um has the smallest output imbalance, +7.8 % with the taps at +4.5 %. Output imbalances within 0.5 points of the smallest count as equal, because each point is biased to within 0.5 ps of the target, and the smaller ratio is then taken for its lower bias current. This ratio lies at the lower limit of the pick. The next point by the same rule, ratio 1 with wp = 0.800 um, has +9.24 % at the outputs against +7.79 % for the pick, and +2.0 % at the taps. Without the limit the rule would take ratio 0.5 with wp = 0.700 um (+7.7 % at the outputs and +2.4 % at the taps). At ratio 1 the output imbalance goes from -2.6 % at wp = 0.60 um to +14.7 % at 0.90 um, and the tap imbalance from +27.5 % to -7.0 %. The outputs balance near wp = 0.64 um and the taps near wp = 0.82 um. Because wp sets the switch pfet and the tap pfet together, one finger width cannot do both. Where the taps balance (interpolated along wp for each ratio), the output imbalance lies between +9.1 % (ratio 0.5, wp near 0.72 um) and +11.2 % (ratio 1.5, wp near 0.87 um), so the starving ratio moves it only weakly once the taps are held. No point at ratio 1 or more with its taps inside the goal has an output imbalance below 7.8 %, so the stage outputs are left unbalanced at this balance, with the falling outputs slower.

### 2.1 Edge settling

The pick is limited to ratio 1 or more. Below equal currents the pfet edge is starved harder than the nfet edge, and the edge shape then takes many stages to settle along the line, so the first tap intervals after the input read long. This was measured on the full 32-stage line with two end stages (benches/stage_settle.sp), behind one lead stage, where the settling shows, and behind the row's three. Each pair runs at the ibias of its grid point, which gives 72 ps at tt, 27 C. The two-edge delay of an interval is the mean of its leading-edge and trailing-edge intervals. It is given below as a deviation from the mean of all 32 in percent, and the largest |deviation| over the 32 intervals is the row's tap spread.

| Ratio | wp (um) | ibias (uA) | Corner   | Lead stages | Interval 1 (%) | Interval 2 (%) | Interval 3 (%) | Interval 4 (%) | Interval 5 (%) | Tap spread (%) | Largest at |
| ----: | ------: | ---------: | -------- | ----------: | -------------: | -------------: | -------------: | -------------: | -------------: | -------------: | ---------: |
|   0.5 |   0.700 |       8.26 | ff 125 C |           1 |           +3.5 |           +2.4 |           +1.6 |           +1.4 |           +0.9 |           3.54 |          1 |
|   0.5 |   0.700 |       8.26 | ff 125 C |           3 |           +1.7 |           +1.6 |           +1.1 |           +1.0 |           +0.6 |           1.68 |          1 |
|   0.5 |   0.700 |       8.26 | tt 27 C  |           1 |           +1.2 |           +1.4 |           +1.0 |           +0.9 |           +0.5 |           1.38 |          2 |
|   0.5 |   0.700 |       8.26 | tt 27 C  |           3 |           +0.7 |           +1.1 |           +0.6 |           +0.6 |           +0.3 |           1.06 |          2 |
|     1 |   0.775 |       8.26 | ff 125 C |           1 |           +2.6 |           +1.5 |           +0.6 |           +0.6 |           +0.1 |           2.62 |          1 |
|     1 |   0.775 |       8.26 | ff 125 C |           3 |           +0.6 |           +0.7 |           +0.3 |           +0.3 |           +0.1 |           0.75 |          2 |
|     1 |   0.775 |       8.26 | tt 27 C  |           1 |           +0.6 |           +0.6 |           +0.2 |           +0.3 |           -0.0 |           0.62 |          1 |
|     1 |   0.775 |       8.26 | tt 27 C  |           3 |           +0.0 |           +0.3 |           +0.0 |           +0.1 |           -0.0 |           0.34 |          2 |
|     1 |   0.800 |       8.64 | ff 125 C |           1 |           +2.5 |           +1.4 |           +0.6 |           +0.6 |           +0.1 |           2.48 |          1 |
|     1 |   0.800 |       8.64 | ff 125 C |           3 |           +0.5 |           +0.7 |           +0.3 |           +0.3 |           +0.1 |           0.71 |          2 |
|     1 |   0.800 |       8.64 | tt 27 C  |           1 |           +0.6 |           +0.6 |           +0.1 |           +0.3 |           -0.0 |           0.59 |          1 |
|     1 |   0.800 |       8.64 | tt 27 C  |           3 |           +0.0 |           +0.3 |           +0.0 |           +0.1 |           -0.0 |           0.33 |          2 |

The pairs are the best below ratio 1 by the same rule (ratio 0.5 with wp = 0.700 um), the pick (ratio 1 with wp = 0.775 um) and the next point (ratio 1 with wp = 0.800 um). Behind one lead stage at ff 125 C the tap spread is 3.54 % at ratio 0.5, against 2.62 % for the pick and 2.48 % for the next point. Behind one lead stage at tt 27 C the tap spread is 1.38 % at ratio 0.5, against 0.62 % for the pick and 0.59 % for the next point. The pair at ratio 0.5 has the larger tap spread in every case measured. Behind the row's three lead stages the pick has a tap spread of 0.75 % at ff 125 C and 0.34 % at tt 27 C. Intervals 6 to 15, the stages timed in the 20-stage line, lie within 0.13 % of the mean for both pairs at ratio 1 or more.

The same grid was searched with a third switch nfet finger (XMNS 3 x 0.3 um), which the nmos strip can take at its own finger width. Its imbalances (output / tap, percent) are given below.

| ratio \ wp (um) |         0.600 |         0.650 |        0.700 |        0.750 |        0.800 |        0.850 |          0.900 |
| --------------: | ------------: | ------------: | -----------: | -----------: | -----------: | -----------: | -------------: |
|             0.5 |  -11.0 / -6.6 |  -7.6 / -13.7 | -4.3 / -20.3 | -1.1 / -25.9 | +1.8 / -31.4 | +4.5 / -36.4 |   +6.9 / -40.9 |
|             0.7 |  -13.3 / +0.6 |  -10.2 / -6.3 | -7.2 / -12.6 | -4.3 / -18.3 | -1.5 / -23.5 | +1.2 / -28.2 |   +3.9 / -33.3 |
|               1 |  -14.7 / +6.3 |  -11.8 / -0.4 |  -9.1 / -6.6 | -6.4 / -12.3 | -3.8 / -17.5 | -1.2 / -22.4 |   +1.3 / -26.9 |
|             1.5 | -15.6 / +11.5 |  -12.9 / +4.8 | -10.4 / -1.2 |  -7.8 / -6.9 | -5.4 / -12.1 | -3.0 / -16.7 |   -0.6 / -21.5 |
|               2 | -16.2 / +14.7 |  -13.5 / +8.1 | -11.0 / +2.1 |  -8.6 / -3.5 |  -6.2 / -8.7 | -3.9 / -13.5 |   -1.6 / -18.1 |
|             2.5 | -16.5 / +17.0 | -13.9 / +10.5 | -11.4 / +4.5 |  -9.0 / -1.1 |  -6.7 / -6.2 | -4.4 / -11.1 |   -2.2 / -15.6 |
|               3 | -16.8 / +18.9 | -14.2 / +12.3 | -11.7 / +6.3 |  -9.4 / +0.8 |  -7.1 / -4.3 |  -4.9 / -9.1 | -2.7 / -13.6 x |

With 3 switch nfet fingers no point has both imbalances within 5 %. The closest, ratio 2.5 with wp = 0.800 um, has -6.7 % at the outputs and -6.2 % at the taps. Where the taps balance, the outputs lie between -13.0 and -9.0 % with 3 fingers, against +9.1 to +11.2 % with 2. The outputs would therefore balance with the taps held at a switch nfet between 2 and 3 fingers of 0.3 um. On the shared nmos strip that needs another nmos finger width, which also changes the tap nfet XMN3, and that case was not simulated.

## 3 Stage delay against bias

All sweeps use the balance of section 2. The stage delay T in ps is given against ibias in the following table.

| ibias (uA) | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
| ---------: | -------: | ------: | -------: | -------: | ------: | -------: | -------: | ------: | -------: |
|        4.0 |    122.2 |   113.7 |    103.8 |    138.3 |   128.5 |    113.6 |    113.3 |   109.0 |    108.7 |
|        5.6 |     96.6 |    90.0 |     81.6 |    110.0 |   103.4 |     93.4 |     86.8 |    82.1 |     77.8 |
|        7.7 |     79.0 |    74.3 |     68.9 |     90.5 |    86.9 |     81.7 |     69.6 |    65.6 |     61.5 |
|       10.8 |     65.8 |    63.5 |     61.3 |     77.2 |    76.2 |     74.1 |     56.8 |    54.1 |     52.3 |
|       14.9 |     58.4 |    57.6 |     56.9 |     69.8 |    69.9 |     69.2 |     48.9 |    47.9 |     47.7 |
|       20.7 |     53.8 |    53.7 |     53.7 |     64.8 |    65.4 |     65.5 |     44.4 |    44.2 |     44.8 |
|       28.8 |     50.6 |    50.9 |     51.3 |     61.0 |    62.0 |     62.6 |     41.6 |    41.8 |     42.7 |
|       40.0 |     48.2 |    48.7 |     49.5 |     58.1 |    59.3 |     60.4 |     39.6 |    39.9 |     41.0 |

The falling and rising output delays (falling / rising, ps) are given below.

| ibias (uA) |      tt -40 C |       tt 27 C |     tt 125 C |      ss -40 C |       ss 27 C |      ss 125 C |     ff -40 C |      ff 27 C |     ff 125 C |
| ---------: | ------------: | ------------: | -----------: | ------------: | ------------: | ------------: | -----------: | -----------: | -----------: |
|        4.0 | 131.9 / 112.5 | 122.3 / 105.1 | 115.4 / 92.3 | 143.0 / 133.6 | 131.5 / 125.4 | 119.6 / 107.6 | 130.6 / 95.9 | 127.1 / 91.0 | 134.9 / 82.4 |
|        5.6 |  100.2 / 93.0 |   93.5 / 86.6 |  88.5 / 74.7 | 111.1 / 108.8 | 104.7 / 102.2 |   98.7 / 88.2 |  94.0 / 79.5 |  89.4 / 74.8 |  88.8 / 66.7 |
|        7.7 |   80.8 / 77.2 |   77.0 / 71.6 |  74.9 / 62.8 |   92.0 / 89.1 |   89.2 / 84.5 |   87.0 / 76.3 |  72.8 / 66.5 |  69.3 / 61.9 |  68.8 / 54.2 |
|       10.8 |   68.4 / 63.2 |   66.8 / 60.2 |  66.9 / 55.7 |   80.2 / 74.2 |   79.5 / 72.8 |   79.4 / 68.8 |  59.1 / 54.5 |  57.5 / 50.8 |  58.4 / 46.2 |
|       14.9 |   61.6 / 55.2 |   61.1 / 54.1 |  62.2 / 51.6 |   73.4 / 66.3 |   73.6 / 66.3 |   74.4 / 64.0 |  51.7 / 46.1 |  51.3 / 44.4 |  53.3 / 42.2 |
|       20.7 |   57.2 / 50.5 |   57.2 / 50.2 |  58.8 / 48.7 |   68.5 / 61.0 |   69.2 / 61.7 |   70.6 / 60.5 |  47.4 / 41.4 |  47.6 / 40.9 |  50.0 / 39.6 |
|       28.8 |   54.0 / 47.3 |   54.3 / 47.4 |  56.1 / 46.5 |   64.8 / 57.2 |   65.7 / 58.2 |   67.5 / 57.7 |  44.5 / 38.7 |  45.0 / 38.6 |  47.6 / 37.8 |
|       40.0 |   51.5 / 44.9 |   52.0 / 45.3 |  54.1 / 44.8 |   61.8 / 54.3 |   63.0 / 55.6 |   65.2 / 55.5 |  42.4 / 36.7 |  43.0 / 36.9 |  45.7 / 36.4 |

The odd and even tap intervals (odd / even, ps) are given below.

| ibias (uA) |      tt -40 C |      tt 27 C |     tt 125 C |      ss -40 C |       ss 27 C |      ss 125 C |     ff -40 C |      ff 27 C |     ff 125 C |
| ---------: | ------------: | -----------: | -----------: | ------------: | ------------: | ------------: | -----------: | -----------: | -----------: |
|        4.0 | 140.4 / 104.1 | 127.9 / 99.6 | 110.8 / 96.8 | 158.2 / 118.4 | 144.1 / 112.8 | 120.0 / 107.2 | 130.5 / 96.0 | 124.3 / 93.8 | 120.7 / 96.7 |
|        5.6 |  106.9 / 86.4 |  97.2 / 82.9 |  83.1 / 80.0 |  120.2 / 99.8 |  110.6 / 96.2 |   94.4 / 92.5 |  96.2 / 77.3 |  89.1 / 75.1 |  80.3 / 75.2 |
|        7.7 |   83.4 / 74.5 |  76.7 / 71.9 |  67.7 / 70.1 |   93.5 / 87.5 |   88.3 / 85.4 |   79.5 / 83.8 |  74.1 / 65.1 |  68.1 / 63.1 |  60.5 / 62.5 |
|       10.8 |   65.8 / 65.8 |  62.8 / 64.2 |  58.4 / 64.1 |   75.3 / 79.2 |   74.0 / 78.4 |   69.9 / 78.2 |  57.6 / 56.0 |  53.8 / 54.5 |  49.8 / 54.8 |
|       14.9 |   56.0 / 60.7 |  55.2 / 60.0 |  53.0 / 60.7 |   65.4 / 74.3 |   65.8 / 74.1 |   63.7 / 74.7 |  47.5 / 50.2 |  46.1 / 49.6 |  44.4 / 51.0 |
|       20.7 |   50.1 / 57.6 |  50.2 / 57.2 |  49.1 / 58.3 |   58.8 / 70.8 |   59.9 / 71.0 |   59.0 / 72.0 |  41.9 / 46.9 |  41.6 / 46.9 |  40.9 / 48.7 |
|       28.8 |   45.9 / 55.3 |  46.5 / 55.2 |  46.1 / 56.5 |   53.9 / 68.1 |   55.4 / 68.5 |   55.3 / 69.9 |  38.3 / 44.9 |  38.5 / 45.0 |  38.3 / 47.0 |
|       40.0 |   42.8 / 53.6 |  43.7 / 53.6 |  43.7 / 55.2 |   50.2 / 66.0 |   51.9 / 66.7 |   52.3 / 68.5 |  35.7 / 43.4 |  36.2 / 43.7 |  36.3 / 45.8 |

## 4 Floor and starved share

The floor F is the stage delay with VBN at VDD and VBP at 0 V, from a variant of the line without the diode pair (benches/stage_floor.sp in place of benches/stage_mirror.sp). The stage delay T, the starved part S = T - F and its share s = S / T are listed at the fixed bench bias of 8.20 uA (the tt, 27 C current for 72 ps) and at each corner's own 72 ps bias of section 5.

| Corner   | F falling / rising (ps) | F (ps) | T bench (ps) | S bench (ps) | s bench (%) | T own (ps) | S own (ps) | s own (%) |
| -------- | ----------------------: | -----: | -----------: | -----------: | ----------: | ---------: | ---------: | --------: |
| tt -40 C |             44.3 / 38.4 |   41.3 |         76.1 |         34.7 |        45.7 |       71.8 |       30.5 |      42.5 |
| tt 27 C  |             45.7 / 39.6 |   42.6 |         71.8 |         29.2 |        40.7 |       71.8 |       29.2 |      40.7 |
| tt 125 C |             48.7 / 40.4 |   44.5 |         67.1 |         22.5 |        33.6 |       71.7 |       27.2 |      37.9 |
| ss -40 C |             53.6 / 46.7 |   50.1 |         87.5 |         37.3 |        42.7 |       71.9 |       21.7 |      30.2 |
| ss 27 C  |             55.7 / 48.7 |   52.2 |         84.4 |         32.2 |        38.1 |       71.9 |       19.7 |      27.4 |
| ss 125 C |             59.1 / 50.1 |   54.6 |         79.9 |         25.3 |        31.7 |       72.0 |       17.4 |      24.2 |
| ff -40 C |             36.2 / 31.3 |   33.7 |         66.9 |         33.1 |        49.5 |       72.0 |       38.2 |      53.1 |
| ff 27 C  |             37.5 / 32.1 |   34.8 |         63.0 |         28.2 |        44.7 |       71.8 |       37.0 |      51.5 |
| ff 125 C |             40.7 / 32.7 |   36.7 |         59.2 |         22.5 |        38.0 |       71.5 |       34.8 |      48.7 |

## 5 Bias for a 72 ps stage

The ibias that gives a 72 ps stage is interpolated linearly in 1/ibias between the two sweep points on either side and simulated again. The table below gives it with the stage delay of that run and the current of the two bias branches.

| Corner   | ibias (uA) | T (ps) | Branches (uA) |
| -------- | ---------: | -----: | ------------: |
| tt -40 C |       9.08 |  71.84 |          18.2 |
| tt 27 C  |       8.20 |  71.83 |          16.4 |
| tt 125 C |       7.05 |  71.73 |          14.1 |
| ss -40 C |      13.41 |  71.89 |          26.8 |
| ss 27 C  |      13.24 |  71.95 |          26.5 |
| ss 125 C |      12.24 |  72.00 |          24.5 |
| ff -40 C |       7.32 |  71.98 |          14.6 |
| ff 27 C  |       6.72 |  71.84 |          13.4 |
| ff 125 C |       6.20 |  71.54 |          12.4 |

The largest over the smallest ibias is 2.16 (13.41 uA at ss -40 C over 6.20 uA at ff 125 C), which misses the goal of under 1.5.

## 6 Alternation at the other corners

The output and tap imbalances at the balance of section 2 are listed below, at each corner's own 72 ps bias and at the fixed bench bias of 8.20 uA.

| Corner   | Output own (%) | Tap own (%) | Output bench (%) | Tap bench (%) |
| -------- | -------------: | ----------: | ---------------: | ------------: |
| tt -40 C |           +5.6 |        +5.7 |             +4.8 |          +9.1 |
| tt 27 C  |           +7.7 |        +4.7 |             +7.7 |          +4.7 |
| tt 125 C |          +17.2 |        -1.7 |            +17.7 |          -4.7 |
| ss -40 C |           +9.7 |       -10.5 |             +4.0 |          +4.2 |
| ss 27 C  |           +9.9 |        -9.8 |             +6.2 |          +1.4 |
| ss 125 C |          +14.6 |       -13.1 |            +13.4 |          -6.5 |
| ff -40 C |           +9.9 |       +14.3 |             +8.2 |         +11.0 |
| ff 27 C  |          +13.0 |       +11.5 |            +11.0 |          +5.8 |
| ff 125 C |          +25.7 |        +2.9 |            +23.6 |          -4.7 |

At each corner's own bias the largest output imbalance is +25.7 % (ff 125 C) and the largest tap imbalance +14.3 % (ff -40 C). At the bench bias they are +23.6 % (ff 125 C) and +11.0 % (ff -40 C). A tap imbalance of a in percent gives a DNL of about a / 200 LSB on every tap.

## 7 Stage-17 fault

The starving nfet of stage 17, whose output falls at the start of a conversion, is drawn at 3 times its width (18 um). The line is the row itself, three lead stages, the replica, 32 stages and two end stages with 2 fF on every tap from the replica's on, run at tt, 27 C with and without the fault (benches/stage_fault.sp) at the ibias that gives each stage delay in the sweep of section 3. The tap intervals on the conversion edge are taken from the line for taps 13 to 24, and the others from the odd and even means of the line without the fault over taps 6 to 28. The LSB is the mean of the 32 intervals and DNL_k = interval_k / LSB - 1. The largest |DNL| with and without the fault is given below against the goal of 0.2 LSB or more.

| Stage (ps) | ibias (uA) | Odd / even (ps) | LSB without (ps) | DNL without (LSB) | LSB with (ps) |  DNL with (LSB) | Goal |
| ---------: | ---------: | --------------: | ---------------: | ----------------: | ------------: | --------------: | ---- |
|         64 |      10.60 |     63.6 / 64.7 |            64.17 |   -0.008 (tap 13) |         63.18 | -0.423 (tap 17) | met  |
|         72 |       8.20 |     74.1 / 70.4 |            72.25 |   +0.026 (tap 23) |         70.91 | -0.467 (tap 17) | met  |

The tap intervals around the fault (without / with, ps) are listed below.

| Tap | 64 ps stage | 72 ps stage |
| --: | ----------: | ----------: |
|  15 | 63.7 / 63.7 | 74.1 / 74.1 |
|  16 | 64.7 / 65.9 | 70.4 / 72.0 |
|  17 | 63.6 / 36.5 | 74.1 / 37.8 |
|  18 | 64.7 / 57.4 | 70.4 / 59.3 |
|  19 | 63.6 / 64.8 | 74.1 / 76.4 |
|  20 | 64.7 / 64.9 | 70.4 / 70.8 |

At a 64 ps stage the fault moves interval 17 by -27.2 ps and the largest |DNL| from 0.008 to 0.423 LSB. At a 72 ps stage the fault moves interval 17 by -36.3 ps and the largest |DNL| from 0.026 to 0.467 LSB. At 72 ps the interval shrinks by more than the whole starved part of a falling output (29.0 ps, T less F at tt, 27 C), so the fault does not act through its current alone. The wider device also adds drain capacitance on x, which takes charge from the output when the switch closes (section 9). The goal of 0.2 LSB is reached at both stage delays.

## 8 Starving device form

Two forms of the starving devices were simulated at tt, 27 C with the balance of section 2. The strip form is the current design. The stack form draws each starving device as parallel stacks of two 0.13 um fingers in series with the same gate area as far as the 5 nm grid allows (10.325 um fingers for the nfet and 10.325 um for the pfet, just past the 10 um finger width of the models' stated range), and the bias diodes and the mirror leg the same way at a quarter of the width. The mismatch of each starving current is 1 sigma over the mean of 40 instances of the device in one operating point with the section mos_tt_mismatch, whose devices draw their threshold and mobility shifts at netlist expansion with a fixed seed (.option seed=1). The gates are held by one diode pair at the form's own 72 ps ibias and the drains at VDD/2.

| Form                                                             | F (ps) | ibias for 72 ps (uA) | T (ps) | nfet mismatch (%) | pfet mismatch (%) | Mean nfet / pfet current (uA) |
| ---------------------------------------------------------------- | -----: | -------------------: | -----: | ----------------: | ----------------: | ----------------------------: |
| strip, nfet 2 x 3 um and pfet 2 x 6 um at 0.895 um               |   42.6 |                 8.20 |  71.83 |              1.85 |              0.54 |                   39.5 / 35.8 |
| stack, nfet 2 x 2 and pfet 4 x 2 fingers of 10.325 um at 0.13 um |   33.6 |                 2.41 |  72.19 |              5.24 |              1.77 |                   19.8 / 12.0 |

The worse of the two starving currents varies by 1.85 % in the strip form and 5.24 % in the stack form (1 sigma), against the target of under 5 %. The floor is 42.6 ps against 33.6 ps. At VDD/2 on its drain the starving nfet carries 4.8 times ibias in the strip form and 8.2 times in the stack form, where the diode copies a quarter of its width. The numbers favour the strip form, because only it keeps both starving currents under the target. The stack form has the lower floor.

## 9 Hand calculation at tt, 27 C

Each output edge is estimated apart at the bench bias as T_hand = F + C dV / I. The falling output uses the nfet starving current and the rising output the pfet's. I is the DC current of the starving device with its drain at VDD/2 and its gate on the diode pair (benches/stage_current.sp). dV is VDD/2, because the delays are timed at VDD/2. F is the edge's own floor from section 4.

The capacitances come from charge transients (benches/stage_charge.sp) with the stage's own starving devices off and the next two stages and the tap loads in place, each node ramped by a source over VDD/2 in 1 ns. For the output, the starving drain behind the closed switch is ramped with it, so the switch carries no current. The starving drain (x for the falling output, y for the rising one) is ramped from its own rail with the switch open. The starving drain rests at the far rail, so it takes part of the output's charge when the switch closes, and the starving device only has to carry the rest. The estimate is therefore given twice, with C = C_out (plain) and with C = C_out - C_drain (shared). The inputs are as follows.

| Quantity                               |         Value |
| -------------------------------------- | ------------: |
| Floor F, falling / rising output (ps)  | 45.66 / 39.59 |
| C of the output, falling / rising (fF) |   6.23 / 6.43 |
| C of the starving drain, x / y (fF)    |   5.27 / 9.44 |
| Starving current, nfet / pfet (uA)     | 37.96 / 33.76 |
| VBN / VBP (V)                          | 0.424 / 0.603 |
| dV (V)                                 |           0.6 |

Both estimates are compared with the simulated output delays at the same bias in the table below.

| Output  | Current | F (ps) | T_hand plain (ps) | T_hand shared (ps) | T (ps) | Plain / T | Shared / T |
| ------- | ------- | -----: | ----------------: | -----------------: | -----: | --------: | ---------: |
| falling | nfet    |  45.66 |            144.10 |              60.86 |  74.61 |     1.931 |      0.816 |
| rising  | pfet    |  39.59 |            153.90 |              39.59 |  69.05 |     2.229 |      0.573 |

The falling output is estimated 18 % below its simulated delay with the shared charge, and 93 % above with C_out alone. The rising output is estimated 43 % below its simulated delay with the shared charge, and 123 % above with C_out alone. For the rising output the starving drain holds more charge than the output, so sharing alone carries the output past VDD/2 and the shared estimate is F alone. At least one estimate is off by more than a factor of 2, so the hand calculation cannot catch a factor of 2 in the simulated stage delay. The estimate leaves out the slow input edge, along which the switch turns on while the previous stage's output is still on its starved tail.

## 10 Goals

The goals of the study and the figures reached are summarised below.

| Goal                                                         | Figure | Result                                  |
| ------------------------------------------------------------ | -----: | --------------------------------------- |
| Spread of the 72 ps ibias under 1.5                          |   2.16 | not met                                 |
| Tap imbalance at tt, 27 C within 5 %                         | +4.7 % | met                                     |
| Output imbalance at tt, 27 C as small as the grid allows     | +7.7 % | smallest with the taps inside, not zero |
| Largest fault DNL at a 64 ps stage, at least 0.2 LSB in size |  0.423 | met                                     |
| Largest fault DNL at a 72 ps stage, at least 0.2 LSB in size |  0.467 | met                                     |
| Starving nfet mismatch (strip) under 5 %                     | 1.85 % | met                                     |
| Starving pfet mismatch (strip) under 5 %                     | 0.54 % | met                                     |
