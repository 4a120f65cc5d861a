Whole-block conversions on the schematic (tdc-conversion-20261223-2141)
============================================================

Written by benches/tdc_study.py from benches/tdc_conversion.sp at tt_27, trim code 3 (run trim-study-20261223-0910), largest time step 20 ps. VDD ramps with PD high, PD falls, and three hits follow the start-up hold. Intervals aim at the middle of a bin by tap 1's threshold of 350.8 ps and an LSB of 66.09 ps (run stop-path-20261223-1354).

The hold ended 1025.0 ns after PD fell. At the first hit VBN was 0.4463 V and VBP 0.5748 V.

| Hit | Interval (ps) | Expected code | CODE | Ones in the samplers | Reference encoder | STOP after CLK (ps) | VALID after STOP (ps) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1 | 449.5 | 2 | 2 | 2 | 2 | 440.5 | 1842.0 |
| 2 | 1176.5 | 13 | 12 | 12 | 12 | 410.5 | 1831.0 |
| 3 | 1903.5 | 24 | 23 | 23 | 23 | 410.5 | 1831.0 |

Sampler words, tap 1 first:

    hit 1: 11000000000000000000000000000000
    hit 2: 11111111111100000000000000000000
    hit 3: 11111111111111111111111000000000

Cost: 4696 core-seconds for 1116.0 ns simulated, 4.21 core-seconds per simulated ns.

No miss.
