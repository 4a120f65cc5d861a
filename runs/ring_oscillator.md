# Ring oscillator check of the stage delay

Figures from run ring-study-20261223-0736, benches/ring_study.py, ngspice 45, schematic netlist of xschem/stage.sch at commit d63e08b. The 7 ngspice runs took 6 minutes of wall time, at most 3 at a time.

## 1 Design and method

The ring is 31 of the row's inverting stages in a loop, each with 2 fF on its tap (benches/ring_osc.sp). The stage is the strip-form subcircuit that the stage study builds from the stage of build/xschem/buffer_row_4.spice, at the balance of the study (ratio 1, wp = 0.775 um, 2 switch nfet fingers of 0.3 um). It is biased by the diode pair of benches/stage_mirror.sp from an ideal 8.20 uA, the tt, 27 C bias for a 72 ps stage. The operating point holds r0 low, so the ring starts with one edge in it.

No decoupling capacitor is placed on VBN or VBP for the comparison, because the line that the ring is compared with has none. Section 4 sets one ring at tt 27 C with 2 pF on each bias node beside it.

Each period is timed between rising crossings of r0 at VDD/2. The first 30 periods are skipped and the next 10 averaged, and the ring's stage delay is that period over 2 N = 62. The averaged periods count as settled when the mean of their last 5 lies within 0.1 % of the mean of their first 5. The line is the stage study's 20-stage line (benches/stage.sp) at the same bias and corner, and its stage delay T is the mean of the falling and rising output delays of stages 6 to 15. The ring's stage delay must lie within 5 % of T. The time step is capped at 5 ps in both decks. The models are the PDK's corner libraries (mos_tt with res_typ and cap_typ, mos_ss with the worst case and mos_ff with the best case).

## 2 Stage delay

The line's T and the ring's settled period are compared in the following table at 8.20 uA.

| Corner   | T line (ps) | Period (ns) | Period / 62 (ps) | Deviation (%) | Drift (%) | Result |
| -------- | ----------: | ----------: | ---------------: | ------------: | --------: | ------ |
| tt 27 C  |       71.85 |      4.5448 |            73.30 |         +2.02 |    +0.005 | met    |
| ss 125 C |       79.95 |      5.0068 |            80.76 |         +1.00 |    +0.006 | met    |
| ff -40 C |       66.87 |      4.2643 |            68.78 |         +2.85 |    +0.006 | met    |

The ring stage lies furthest from the line at ff -40 C, +2.85 %. Every corner meets the limit.

## 3 Settling

The mean period of each group of 5 is given below as a deviation from the settled period.

| Periods             | tt 27 C (%) | ss 125 C (%) | ff -40 C (%) |
| ------------------- | ----------: | -----------: | -----------: |
| 1 to 5              |      -0.796 |       -0.250 |       -1.184 |
| 6 to 10             |      -0.408 |       -0.246 |       -0.502 |
| 11 to 15            |      -0.163 |       -0.118 |       -0.186 |
| 16 to 20            |      -0.070 |       -0.058 |       -0.076 |
| 21 to 25            |      -0.031 |       -0.029 |       -0.033 |
| 26 to 30            |      -0.013 |       -0.012 |       -0.013 |
| 31 to 35 (averaged) |      -0.003 |       -0.003 |       -0.003 |
| 36 to 40 (averaged) |      +0.003 |       +0.003 |       +0.003 |

VBN and VBP averaged over the same groups are listed below as their shift from the operating point (VBN / VBP, mV).

| Periods  |    tt 27 C (mV) |   ss 125 C (mV) |   ff -40 C (mV) |
| -------- | --------------: | --------------: | --------------: |
| 1 to 5   | +2.021 / -1.535 | +2.258 / -1.279 | +1.972 / -1.732 |
| 6 to 10  | +0.709 / -1.518 | +0.884 / -1.384 | +0.715 / -1.668 |
| 11 to 15 | +0.264 / -1.191 | +0.344 / -1.138 | +0.331 / -1.311 |
| 16 to 20 | +0.116 / -0.869 | +0.135 / -0.852 | +0.216 / -0.983 |
| 21 to 25 | +0.067 / -0.619 | +0.055 / -0.612 | +0.182 / -0.739 |
| 26 to 30 | +0.051 / -0.439 | +0.024 / -0.430 | +0.171 / -0.570 |
| 31 to 35 | +0.046 / -0.315 | +0.011 / -0.299 | +0.169 / -0.455 |
| 36 to 40 | +0.044 / -0.230 | +0.007 / -0.207 | +0.167 / -0.379 |

The first period, which starts from the operating point, reads -0.13 % at tt 27 C, +0.71 % at ss 125 C, -0.78 % at ff -40 C against the settled period.

## 4 Bias decoupling

The ring at tt 27 C was run again with 2 pF from VBN to VSS and from VBP to VDD. The mean period over 2 N and the bias shift of each group of 5 periods are given below without and with the capacitors.

| Periods  | Period / 62 without (ps) | VBN / VBP without (mV) | Period / 62 with (ps) | VBN / VBP with (mV) |
| -------- | -----------------------: | ---------------------: | --------------------: | ------------------: |
| 1 to 5   |                   72.720 |        +2.021 / -1.535 |                73.047 |     +1.226 / -0.913 |
| 6 to 10  |                   73.005 |        +0.709 / -1.518 |                73.025 |     +0.753 / -0.984 |
| 11 to 15 |                   73.184 |        +0.264 / -1.191 |                73.135 |     +0.465 / -0.924 |
| 16 to 20 |                   73.253 |        +0.116 / -0.869 |                73.203 |     +0.294 / -0.815 |
| 21 to 25 |                   73.281 |        +0.067 / -0.619 |                73.246 |     +0.192 / -0.694 |
| 26 to 30 |                   73.295 |        +0.051 / -0.439 |                73.273 |     +0.132 / -0.578 |
| 31 to 35 |                   73.302 |        +0.046 / -0.315 |                73.291 |     +0.096 / -0.476 |
| 36 to 40 |                   73.306 |        +0.044 / -0.230 |                73.302 |     +0.075 / -0.390 |

Over the averaged periods the ring stage is 73.30 ps without the capacitors and 73.30 ps with them (-0.010 %), and the drift between the halves of the averaged periods is +0.005 % against +0.015 %. Over the last 5 periods VBP lies -0.230 mV from its operating point without the capacitors and -0.390 mV with them, so the bias recovers more slowly with them. The run with the capacitors is not part of the check.
