Stop path on the schematic (stop-path-20261223-1329)
============================================================

Written by benches/stop_path_study.py. Trim codes from trim-study-20261223-0910, sampler hold times from sampler-study-20261223-0000.

| Corner | Code | LSB (ps) | Accepted from (ps) | Tap 1 threshold (ps) | Offset (LSB) | Tap 3 bisected (ps) | Tap 3 from edges (ps) | Trail (ps) | Hold (ps) | Hold margin (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt_27 | 0 | 89.91 | 327.8 | 348.3 | 0.772 | 530.8 | 528.5 | 175.3 | 30.0 | 145.3 |
| tt_27 | 3 | 66.09 | 327.8 | 350.5 | 0.656 | 480.0 | 482.9 | 204.5 | 30.0 | 174.5 |
| tt_27 | 7 | 57.39 | 327.8 | 350.4 | 0.606 | 459.2 | 465.3 | 215.6 | 30.0 | 185.6 |

| Corner | Code | Line (ns) | Ones at 4 ns | CLK to stop (ps) | Eval (ns) | Latch (ns) | Valid (ns) | Clear (ns) | Line at rest (ns) | Clear after rest (ps) | Clear after next CLK (ps) | Valid after latch (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt_27 | 0 | 2.877 | 32 | 499.3 | 0.875 | 1.433 | 1.621 | 3.509 | 3.738 | -229 | 2008 | 189 |
| tt_27 | 3 | 2.115 | 32 | 499.4 | 0.876 | 1.434 | 1.623 | 3.510 | 2.867 | 643 | 2009 | 189 |
| tt_27 | 7 | 1.837 | 32 | 499.4 | 0.876 | 1.434 | 1.623 | 3.510 | 2.548 | 962 | 2010 | 189 |

| Corner | Interval (ps) | Past the accepted edge (ps) | CLK to stop (ps) |
| --- | ---: | ---: | ---: |
| tt_27 | 328.18 | 0.54 | 757.2 |
| tt_27 | 328.43 | 0.79 | 727.0 |
| tt_27 | 328.93 | 1.29 | 690.3 |
| tt_27 | 329.93 | 2.29 | 649.6 |
| tt_27 | 332.93 | 5.29 | 593.4 |
| tt_27 | 337.93 | 10.29 | 553.3 |
| tt_27 | 347.93 | 20.29 | 523.2 |
| tt_27 | 377.93 | 50.29 | 505.0 |
| tt_27 | 427.93 | 100.29 | 500.8 |
| tt_27 | 527.93 | 200.29 | 499.4 |
| tt_27 | 827.93 | 500.29 | 499.3 |

Core-seconds: 1562.
