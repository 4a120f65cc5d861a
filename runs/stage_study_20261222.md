# Stage delay study of the two-inverter stage, run stage-study-20261222

Figures from run stage-study-20261222, benches/stage_study.py, ngspice 45, schematic netlist of xschem/stage.sch at commit c6d2d7f.

## 1 Design and method

The delay stage is a current-starved inverter (MP1, switch MNS and starving nfet MNB on VBN) followed by the restoring inverter MP2/MN2 and the tap inverter MP3/MN3. The isolation devices MPL, MNL and MNI are part of the schematic and are simulated with it. A line of eight schematic stages, taken from the xschem netlist, is simulated with 2 fF on every tap at VDD = 1.2 V with the MOS models of the PDK (cornerMOSlv.lib, sections mos_tt, mos_ss and mos_ff). The input rises, so every stage switches on its starved edge and every tap falls. The stage delay is the time between successive tap crossings of VDD/2, averaged over stages 3 to 6. Layout parasitics are not included. Every point is its own ngspice run with one thread, at most 5 at a time, in build/study/<corner>/<point>/ beside the header that sets its corner, temperature, VBN and the starving width of stage 4.

## 2 Stage delay against bias

The mean stage delay in ps is given against VBN in the following table.

| VBN (V) | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
| ------: | -------: | ------: | -------: | -------: | ------: | -------: | -------: | ------: | -------: |
|    0.50 |    107.1 |   100.9 |     95.8 |    168.5 |   147.4 |    128.6 |     74.7 |    73.9 |     73.7 |
|    0.55 |     89.6 |    90.1 |     90.5 |    124.6 |   120.8 |    117.4 |     67.8 |    69.2 |     70.9 |
|    0.60 |     82.8 |    85.0 |     87.2 |    107.0 |   109.5 |    111.3 |     64.5 |    66.4 |     68.9 |
|    0.65 |     79.1 |    81.8 |     84.8 |     99.6 |   103.6 |    107.2 |     62.4 |    64.6 |     67.5 |
|    0.70 |     76.6 |    79.6 |     83.0 |     95.3 |    99.8 |    104.3 |     60.9 |    63.2 |     66.4 |
|    0.75 |     74.8 |    77.9 |     81.6 |     92.4 |    97.1 |    102.0 |     59.8 |    62.2 |     65.4 |
|    0.80 |     73.5 |    76.6 |     80.4 |     90.3 |    95.0 |    100.2 |     59.0 |    61.3 |     64.7 |
|    0.85 |     72.5 |    75.5 |     79.5 |     88.8 |    93.4 |     98.7 |     58.3 |    60.6 |     64.0 |
|    0.90 |     71.6 |    74.6 |     78.6 |     87.5 |    92.1 |     97.5 |     57.7 |    60.0 |     63.4 |
|    0.95 |     71.0 |    73.9 |     77.9 |     86.6 |    91.1 |     96.4 |     57.3 |    59.5 |     62.9 |
|    1.00 |     70.4 |    73.3 |     77.3 |     85.8 |    90.2 |     95.5 |     56.9 |    59.1 |     62.5 |
|    1.05 |     70.0 |    72.8 |     76.7 |     85.1 |    89.4 |     94.7 |     56.6 |    58.8 |     62.1 |
|    1.10 |     69.6 |    72.3 |     76.2 |     84.6 |    88.8 |     94.0 |     56.3 |    58.5 |     61.8 |
|    1.15 |     69.2 |    71.9 |     75.8 |     84.1 |    88.3 |     93.4 |     56.1 |    58.2 |     61.5 |
|    1.20 |     69.0 |    71.6 |     75.4 |     83.7 |    87.8 |     92.8 |     55.9 |    57.9 |     61.2 |

## 3 Floor and starved share

The floor F is the stage delay at VBN = 1.2 V, where the starving nfet is fully on. At the row bench's VBN = 0.9 V the stage delay is T, the starved part is S = T - F and its share is s = S / T, as listed below.

| Corner   | F (ps) | T (ps) | S (ps) | s (%) |
| -------- | -----: | -----: | -----: | ----: |
| tt -40 C |   69.0 |   71.6 |    2.7 |   3.8 |
| tt 27 C  |   71.6 |   74.6 |    3.0 |   4.1 |
| tt 125 C |   75.4 |   78.6 |    3.2 |   4.1 |
| ss -40 C |   83.7 |   87.5 |    3.8 |   4.3 |
| ss 27 C  |   87.8 |   92.1 |    4.3 |   4.7 |
| ss 125 C |   92.8 |   97.5 |    4.6 |   4.8 |
| ff -40 C |   55.9 |   57.7 |    1.9 |   3.2 |
| ff 27 C  |   57.9 |   60.0 |    2.1 |   3.5 |
| ff 125 C |   61.2 |   63.4 |    2.2 |   3.5 |

## 4 Wide starving nfet

MNB of stage 4 is made 3 times as wide (12.0 um in place of 4.0 um) and the line is simulated again. For a 32-stage line the LSB is the mean of the stage delays with stages 3 to 6 taken from the faulty line and the rest at the nominal T, and the DNL of a stage is its delay / LSB - 1. Before and after are stages 3 and 5, either side of the faulty one, and the others are the stages left at T. The first table is at VBN = 0.9 V.

| Corner   | VBN (V) | T (ps) | Faulty (ps) | Before (ps) | After (ps) | LSB (ps) | DNL faulty | DNL before | DNL after | DNL others |
| -------- | ------: | -----: | ----------: | ----------: | ---------: | -------: | ---------: | ---------: | --------: | ---------: |
| tt -40 C |   0.900 |  71.64 |       64.09 |       71.89 |      71.58 |    71.41 |    -0.1025 |    +0.0067 |   +0.0023 |    +0.0032 |
| tt 27 C  |   0.900 |  74.64 |       65.75 |       74.90 |      74.52 |    74.36 |    -0.1159 |    +0.0073 |   +0.0021 |    +0.0037 |
| tt 125 C |   0.900 |  78.62 |       68.27 |       78.91 |      78.41 |    78.30 |    -0.1281 |    +0.0078 |   +0.0015 |    +0.0041 |
| ss -40 C |   0.900 |  87.53 |       78.26 |       87.83 |      87.47 |    87.25 |    -0.1031 |    +0.0067 |   +0.0025 |    +0.0032 |
| ss 27 C  |   0.900 |  92.13 |       81.08 |       92.47 |      92.02 |    91.79 |    -0.1167 |    +0.0074 |   +0.0025 |    +0.0037 |
| ss 125 C |   0.900 |  97.47 |       84.37 |       97.83 |      97.29 |    97.07 |    -0.1308 |    +0.0078 |   +0.0023 |    +0.0042 |
| ff -40 C |   0.900 |  57.74 |       51.59 |       57.94 |      57.67 |    57.55 |    -0.1036 |    +0.0066 |   +0.0019 |    +0.0033 |
| ff 27 C  |   0.900 |  60.04 |       52.90 |       60.25 |      59.91 |    59.82 |    -0.1157 |    +0.0072 |   +0.0016 |    +0.0037 |
| ff 125 C |   0.900 |  63.44 |       55.20 |       63.66 |      63.22 |    63.18 |    -0.1263 |    +0.0077 |   +0.0006 |    +0.0041 |

The second table repeats the fault at the bias that gives a stage delay of 72 ps, interpolated in the sweep of section 2 and simulated again with and without the fault. No bias in the sweep gives 72 ps at tt 125 C, ss -40 C, ss 27 C, ss 125 C, where the floor is already above 72 ps.

| Corner   | VBN (V) | T (ps) | Faulty (ps) | Before (ps) | After (ps) | LSB (ps) | DNL faulty | DNL before | DNL after | DNL others |
| -------- | ------: | -----: | ----------: | ----------: | ---------: | -------: | ---------: | ---------: | --------: | ---------: |
| tt -40 C |   0.879 |  71.97 |       64.19 |       72.22 |      71.90 |    71.73 |    -0.1052 |    +0.0068 |   +0.0023 |    +0.0033 |
| tt 27 C  |   1.143 |  71.99 |       64.96 |       72.22 |      71.90 |    71.77 |    -0.0949 |    +0.0062 |   +0.0018 |    +0.0030 |
| ff -40 C |   0.519 |  71.27 |       54.54 |       71.60 |      71.48 |    70.77 |    -0.2293 |    +0.0118 |   +0.0101 |    +0.0072 |
| ff 27 C  |   0.520 |  71.61 |       55.58 |       71.94 |      71.49 |    71.12 |    -0.2185 |    +0.0116 |   +0.0052 |    +0.0070 |
| ff 125 C |   0.530 |  71.88 |       57.29 |       72.20 |      71.36 |    71.41 |    -0.1977 |    +0.0110 |   -0.0007 |    +0.0065 |

At tt, 27 C and 0.9 V the faulty stage has a DNL of -0.1159 LSB. The stage after it moves by -0.12 ps against T and ends at a DNL of +0.0021 LSB, against +0.0037 LSB for the stages left at T.

## 5 Hand calculation at tt, 27 C

The starved delay is estimated as T_hand = F + C (VDD - V_M) / I_s. V_M is the input of the restoring inverter where its output crosses VDD/2 in a DC sweep of outn from VDD down, with the input high and the next stage as load. I_s is the DC drain current of MNB with the switch off and its drain held at V_M / 2. C comes from a charge simulation, not a small-signal one, with the input high and VBN = 0. Both outn and the starving drain x are ramped from VDD to V_M in 1 ns, so no current flows through the switch, and the charge delivered to outn, divided by VDD - V_M, is C. The charge of x is listed too but is not part of C. The inputs of the estimate are as follows.

| Quantity                       |  Value |
| ------------------------------ | -----: |
| V_M (V)                        | 0.6185 |
| Vds of MNB for I_s (V)         | 0.3092 |
| C of outn (fF)                 |  4.806 |
| C of the starving drain x (fF) |  3.581 |
| F (ps)                         |  71.60 |

The estimate is compared with the simulated stage delay T in the table below. Peak Vds is the highest voltage on x of stage 4 in the line, and the last column is the DC current of MNB at that Vds.

| VBN (V) | I_s (uA) | C (VDD - V_M) / I_s (ps) | T_hand (ps) | T (ps) | T_hand / T | Peak Vds (V) | I at peak Vds (uA) |
| ------: | -------: | -----------------------: | ----------: | -----: | ---------: | -----------: | -----------------: |
|    0.90 |    236.1 |                    11.84 |       83.44 |  74.64 |      1.118 |        0.100 |               97.3 |
|    0.55 |     60.0 |                    46.58 |      118.18 |  90.11 |      1.312 |        0.192 |               54.1 |

At 0.90 V the estimate is 12 % above the simulated delay. At 0.55 V the estimate is 31 % above the simulated delay. Both are within a factor of 2, but the estimate is not a close one. The formula leaves out two effects that can make it high, and neither was separated in this run. F already holds a discharge of outn through MNS and MNB, so that time is counted twice, and x starts the edge at 0 V and takes charge from outn when MNS turns on. The peak Vds of MNB in the line stays below the V_M / 2 used for I_s, and the current at the peak Vds is smaller than I_s, so this effect alone would make the estimate higher still.

## 6 Simulation cost

The transient of the extracted 32-stage row at tt, 27 C was timed for the CI budget, with the layout in build/gds as it stood at the time of the run. The deck and netlist that 'signoff sim signoff/primitives.toml row --corner tt_27 --out build/study/row' leaves (412 devices, 2137 resistors and 2969 capacitors) were copied to build/study/cost/ with the .spiceinit of the PDK and run with ngspice in batch mode and one thread, 3 times one after another after the study runs. The CPU time is the user plus system time of each ngspice process, from its own resource usage. Other work on the machine was not stopped for it.

| Repeat | User + system (s) | stage_ps printed (ps) |
| -----: | ----------------: | --------------------: |
|      1 |             42.85 |                 73.46 |
|      2 |             43.77 |                 73.46 |
|      3 |             44.32 |                 73.46 |

The deck simulates 3.6 ns, so the median of 43.77 s comes to 12.2 core-seconds per ns simulated.
