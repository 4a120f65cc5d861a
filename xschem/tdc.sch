v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc.sch : fine-stage TDC top, written by tdc.py} 0 -1900 0 0 0.4 0.4 {}
T {Bias chain, residue generator, 32-stage row, samplers and encoder. One pin per bit of TRIM and CODE. Tap nets TAP0 to TAP32, thermometer bits T1 to T32 and TB1 to TB32.} 0 -1860 0 0 0.25 0.25 {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -20 -60 0 0 {name=l-20_-60 lab=PDBIAS}
C {lab_pin.sym} -20 -20 0 0 {name=l-20_-20 lab=TRIM0}
C {lab_pin.sym} -20 20 0 0 {name=l-20_20 lab=TRIM1}
C {lab_pin.sym} -20 60 0 0 {name=l-20_60 lab=TRIM2}
C {lab_pin.sym} 180 -60 0 0 {name=l180_-60 lab=VBN}
C {lab_pin.sym} 180 -20 0 0 {name=l180_-20 lab=VBP}
C {lab_pin.sym} 40 -100 0 0 {name=l40_-100 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l80_100 lab=VSS}
C {residue.sym} 600 0 0 0 {name=xres}
C {lab_pin.sym} 580 -260 0 0 {name=l580_-260 lab=HIT}
C {lab_pin.sym} 580 -220 0 0 {name=l580_-220 lab=CLK}
C {lab_pin.sym} 580 -180 0 0 {name=l580_-180 lab=PD}
C {lab_pin.sym} 580 -140 0 0 {name=l580_-140 lab=VBP}
C {lab_pin.sym} 580 -100 0 0 {name=l580_-100 lab=VBN}
C {lab_pin.sym} 860 -260 0 0 {name=l860_-260 lab=IN}
C {lab_pin.sym} 860 -220 0 0 {name=l860_-220 lab=SCK0}
C {lab_pin.sym} 860 -180 0 0 {name=l860_-180 lab=SCK1}
C {lab_pin.sym} 860 -140 0 0 {name=l860_-140 lab=SCK2}
C {lab_pin.sym} 860 -100 0 0 {name=l860_-100 lab=SCK3}
C {lab_pin.sym} 860 -60 0 0 {name=l860_-60 lab=SCK4}
C {lab_pin.sym} 860 -20 0 0 {name=l860_-20 lab=SCK5}
C {lab_pin.sym} 860 20 0 0 {name=l860_20 lab=SCK6}
C {lab_pin.sym} 860 60 0 0 {name=l860_60 lab=SCK7}
C {lab_pin.sym} 860 100 0 0 {name=l860_100 lab=EVALN}
C {lab_pin.sym} 860 140 0 0 {name=l860_140 lab=LATCH}
C {lab_pin.sym} 860 180 0 0 {name=l860_180 lab=VALID}
C {lab_pin.sym} 860 220 0 0 {name=l860_220 lab=STOP}
C {lab_pin.sym} 860 260 0 0 {name=l860_260 lab=PDBIAS}
C {lab_pin.sym} 640 -300 0 0 {name=l640_-300 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l680_300 lab=VSS}
C {buffer_row_32.sym} 1300 0 0 0 {name=xrow}
C {lab_pin.sym} 1280 -640 0 0 {name=l1280_-640 lab=IN}
C {lab_pin.sym} 1280 -600 0 0 {name=l1280_-600 lab=VBP}
C {lab_pin.sym} 1280 -560 0 0 {name=l1280_-560 lab=VBN}
C {lab_pin.sym} 1340 -680 0 0 {name=l1340_-680 lab=VDD}
C {lab_pin.sym} 1380 680 0 0 {name=l1380_680 lab=VSS}
C {lab_pin.sym} 1480 -640 0 0 {name=l1480_-640 lab=TAP0}
C {lab_pin.sym} 1480 -600 0 0 {name=l1480_-600 lab=TAP1}
C {lab_pin.sym} 1480 -560 0 0 {name=l1480_-560 lab=TAP2}
C {lab_pin.sym} 1480 -520 0 0 {name=l1480_-520 lab=TAP3}
C {lab_pin.sym} 1480 -480 0 0 {name=l1480_-480 lab=TAP4}
C {lab_pin.sym} 1480 -440 0 0 {name=l1480_-440 lab=TAP5}
C {lab_pin.sym} 1480 -400 0 0 {name=l1480_-400 lab=TAP6}
C {lab_pin.sym} 1480 -360 0 0 {name=l1480_-360 lab=TAP7}
C {lab_pin.sym} 1480 -320 0 0 {name=l1480_-320 lab=TAP8}
C {lab_pin.sym} 1480 -280 0 0 {name=l1480_-280 lab=TAP9}
C {lab_pin.sym} 1480 -240 0 0 {name=l1480_-240 lab=TAP10}
C {lab_pin.sym} 1480 -200 0 0 {name=l1480_-200 lab=TAP11}
C {lab_pin.sym} 1480 -160 0 0 {name=l1480_-160 lab=TAP12}
C {lab_pin.sym} 1480 -120 0 0 {name=l1480_-120 lab=TAP13}
C {lab_pin.sym} 1480 -80 0 0 {name=l1480_-80 lab=TAP14}
C {lab_pin.sym} 1480 -40 0 0 {name=l1480_-40 lab=TAP15}
C {lab_pin.sym} 1480 0 0 0 {name=l1480_0 lab=TAP16}
C {lab_pin.sym} 1480 40 0 0 {name=l1480_40 lab=TAP17}
C {lab_pin.sym} 1480 80 0 0 {name=l1480_80 lab=TAP18}
C {lab_pin.sym} 1480 120 0 0 {name=l1480_120 lab=TAP19}
C {lab_pin.sym} 1480 160 0 0 {name=l1480_160 lab=TAP20}
C {lab_pin.sym} 1480 200 0 0 {name=l1480_200 lab=TAP21}
C {lab_pin.sym} 1480 240 0 0 {name=l1480_240 lab=TAP22}
C {lab_pin.sym} 1480 280 0 0 {name=l1480_280 lab=TAP23}
C {lab_pin.sym} 1480 320 0 0 {name=l1480_320 lab=TAP24}
C {lab_pin.sym} 1480 360 0 0 {name=l1480_360 lab=TAP25}
C {lab_pin.sym} 1480 400 0 0 {name=l1480_400 lab=TAP26}
C {lab_pin.sym} 1480 440 0 0 {name=l1480_440 lab=TAP27}
C {lab_pin.sym} 1480 480 0 0 {name=l1480_480 lab=TAP28}
C {lab_pin.sym} 1480 520 0 0 {name=l1480_520 lab=TAP29}
C {lab_pin.sym} 1480 560 0 0 {name=l1480_560 lab=TAP30}
C {lab_pin.sym} 1480 600 0 0 {name=l1480_600 lab=TAP31}
C {lab_pin.sym} 1480 640 0 0 {name=l1480_640 lab=TAP32}
C {sampler.sym} 2100 -1500 0 0 {name=xs0}
C {lab_pin.sym} 2080 -1520 0 0 {name=l2080_-1520 lab=TAP0}
C {lab_pin.sym} 2080 -1480 0 0 {name=l2080_-1480 lab=VDD}
C {lab_pin.sym} 2280 -1520 0 0 {name=l2280_-1520 lab=TAP0_Q}
C {lab_pin.sym} 2280 -1480 0 0 {name=l2280_-1480 lab=TAP0_QN}
C {lab_pin.sym} 2140 -1560 0 0 {name=l2140_-1560 lab=VDD}
C {lab_pin.sym} 2180 -1440 0 0 {name=l2180_-1440 lab=VSS}
C {sampler.sym} 2500 -1500 0 0 {name=xs1}
C {lab_pin.sym} 2480 -1520 0 0 {name=l2480_-1520 lab=TAP1}
C {lab_pin.sym} 2480 -1480 0 0 {name=l2480_-1480 lab=SCK0}
C {lab_pin.sym} 2680 -1520 0 0 {name=l2680_-1520 lab=T1}
C {lab_pin.sym} 2680 -1480 0 0 {name=l2680_-1480 lab=TB1}
C {lab_pin.sym} 2540 -1560 0 0 {name=l2540_-1560 lab=VDD}
C {lab_pin.sym} 2580 -1440 0 0 {name=l2580_-1440 lab=VSS}
C {sampler.sym} 2900 -1500 0 0 {name=xs2}
C {lab_pin.sym} 2880 -1520 0 0 {name=l2880_-1520 lab=TAP2}
C {lab_pin.sym} 2880 -1480 0 0 {name=l2880_-1480 lab=SCK0}
C {lab_pin.sym} 3080 -1520 0 0 {name=l3080_-1520 lab=TB2}
C {lab_pin.sym} 3080 -1480 0 0 {name=l3080_-1480 lab=T2}
C {lab_pin.sym} 2940 -1560 0 0 {name=l2940_-1560 lab=VDD}
C {lab_pin.sym} 2980 -1440 0 0 {name=l2980_-1440 lab=VSS}
C {sampler.sym} 3300 -1500 0 0 {name=xs3}
C {lab_pin.sym} 3280 -1520 0 0 {name=l3280_-1520 lab=TAP3}
C {lab_pin.sym} 3280 -1480 0 0 {name=l3280_-1480 lab=SCK0}
C {lab_pin.sym} 3480 -1520 0 0 {name=l3480_-1520 lab=T3}
C {lab_pin.sym} 3480 -1480 0 0 {name=l3480_-1480 lab=TB3}
C {lab_pin.sym} 3340 -1560 0 0 {name=l3340_-1560 lab=VDD}
C {lab_pin.sym} 3380 -1440 0 0 {name=l3380_-1440 lab=VSS}
C {sampler.sym} 3700 -1500 0 0 {name=xs4}
C {lab_pin.sym} 3680 -1520 0 0 {name=l3680_-1520 lab=TAP4}
C {lab_pin.sym} 3680 -1480 0 0 {name=l3680_-1480 lab=SCK0}
C {lab_pin.sym} 3880 -1520 0 0 {name=l3880_-1520 lab=TB4}
C {lab_pin.sym} 3880 -1480 0 0 {name=l3880_-1480 lab=T4}
C {lab_pin.sym} 3740 -1560 0 0 {name=l3740_-1560 lab=VDD}
C {lab_pin.sym} 3780 -1440 0 0 {name=l3780_-1440 lab=VSS}
C {sampler.sym} 2100 -1200 0 0 {name=xs5}
C {lab_pin.sym} 2080 -1220 0 0 {name=l2080_-1220 lab=TAP5}
C {lab_pin.sym} 2080 -1180 0 0 {name=l2080_-1180 lab=SCK1}
C {lab_pin.sym} 2280 -1220 0 0 {name=l2280_-1220 lab=T5}
C {lab_pin.sym} 2280 -1180 0 0 {name=l2280_-1180 lab=TB5}
C {lab_pin.sym} 2140 -1260 0 0 {name=l2140_-1260 lab=VDD}
C {lab_pin.sym} 2180 -1140 0 0 {name=l2180_-1140 lab=VSS}
C {sampler.sym} 2500 -1200 0 0 {name=xs6}
C {lab_pin.sym} 2480 -1220 0 0 {name=l2480_-1220 lab=TAP6}
C {lab_pin.sym} 2480 -1180 0 0 {name=l2480_-1180 lab=SCK1}
C {lab_pin.sym} 2680 -1220 0 0 {name=l2680_-1220 lab=TB6}
C {lab_pin.sym} 2680 -1180 0 0 {name=l2680_-1180 lab=T6}
C {lab_pin.sym} 2540 -1260 0 0 {name=l2540_-1260 lab=VDD}
C {lab_pin.sym} 2580 -1140 0 0 {name=l2580_-1140 lab=VSS}
C {sampler.sym} 2900 -1200 0 0 {name=xs7}
C {lab_pin.sym} 2880 -1220 0 0 {name=l2880_-1220 lab=TAP7}
C {lab_pin.sym} 2880 -1180 0 0 {name=l2880_-1180 lab=SCK1}
C {lab_pin.sym} 3080 -1220 0 0 {name=l3080_-1220 lab=T7}
C {lab_pin.sym} 3080 -1180 0 0 {name=l3080_-1180 lab=TB7}
C {lab_pin.sym} 2940 -1260 0 0 {name=l2940_-1260 lab=VDD}
C {lab_pin.sym} 2980 -1140 0 0 {name=l2980_-1140 lab=VSS}
C {sampler.sym} 3300 -1200 0 0 {name=xs8}
C {lab_pin.sym} 3280 -1220 0 0 {name=l3280_-1220 lab=TAP8}
C {lab_pin.sym} 3280 -1180 0 0 {name=l3280_-1180 lab=SCK1}
C {lab_pin.sym} 3480 -1220 0 0 {name=l3480_-1220 lab=TB8}
C {lab_pin.sym} 3480 -1180 0 0 {name=l3480_-1180 lab=T8}
C {lab_pin.sym} 3340 -1260 0 0 {name=l3340_-1260 lab=VDD}
C {lab_pin.sym} 3380 -1140 0 0 {name=l3380_-1140 lab=VSS}
C {sampler.sym} 3700 -1200 0 0 {name=xs9}
C {lab_pin.sym} 3680 -1220 0 0 {name=l3680_-1220 lab=TAP9}
C {lab_pin.sym} 3680 -1180 0 0 {name=l3680_-1180 lab=SCK2}
C {lab_pin.sym} 3880 -1220 0 0 {name=l3880_-1220 lab=T9}
C {lab_pin.sym} 3880 -1180 0 0 {name=l3880_-1180 lab=TB9}
C {lab_pin.sym} 3740 -1260 0 0 {name=l3740_-1260 lab=VDD}
C {lab_pin.sym} 3780 -1140 0 0 {name=l3780_-1140 lab=VSS}
C {sampler.sym} 2100 -900 0 0 {name=xs10}
C {lab_pin.sym} 2080 -920 0 0 {name=l2080_-920 lab=TAP10}
C {lab_pin.sym} 2080 -880 0 0 {name=l2080_-880 lab=SCK2}
C {lab_pin.sym} 2280 -920 0 0 {name=l2280_-920 lab=TB10}
C {lab_pin.sym} 2280 -880 0 0 {name=l2280_-880 lab=T10}
C {lab_pin.sym} 2140 -960 0 0 {name=l2140_-960 lab=VDD}
C {lab_pin.sym} 2180 -840 0 0 {name=l2180_-840 lab=VSS}
C {sampler.sym} 2500 -900 0 0 {name=xs11}
C {lab_pin.sym} 2480 -920 0 0 {name=l2480_-920 lab=TAP11}
C {lab_pin.sym} 2480 -880 0 0 {name=l2480_-880 lab=SCK2}
C {lab_pin.sym} 2680 -920 0 0 {name=l2680_-920 lab=T11}
C {lab_pin.sym} 2680 -880 0 0 {name=l2680_-880 lab=TB11}
C {lab_pin.sym} 2540 -960 0 0 {name=l2540_-960 lab=VDD}
C {lab_pin.sym} 2580 -840 0 0 {name=l2580_-840 lab=VSS}
C {sampler.sym} 2900 -900 0 0 {name=xs12}
C {lab_pin.sym} 2880 -920 0 0 {name=l2880_-920 lab=TAP12}
C {lab_pin.sym} 2880 -880 0 0 {name=l2880_-880 lab=SCK2}
C {lab_pin.sym} 3080 -920 0 0 {name=l3080_-920 lab=TB12}
C {lab_pin.sym} 3080 -880 0 0 {name=l3080_-880 lab=T12}
C {lab_pin.sym} 2940 -960 0 0 {name=l2940_-960 lab=VDD}
C {lab_pin.sym} 2980 -840 0 0 {name=l2980_-840 lab=VSS}
C {sampler.sym} 3300 -900 0 0 {name=xs13}
C {lab_pin.sym} 3280 -920 0 0 {name=l3280_-920 lab=TAP13}
C {lab_pin.sym} 3280 -880 0 0 {name=l3280_-880 lab=SCK3}
C {lab_pin.sym} 3480 -920 0 0 {name=l3480_-920 lab=T13}
C {lab_pin.sym} 3480 -880 0 0 {name=l3480_-880 lab=TB13}
C {lab_pin.sym} 3340 -960 0 0 {name=l3340_-960 lab=VDD}
C {lab_pin.sym} 3380 -840 0 0 {name=l3380_-840 lab=VSS}
C {sampler.sym} 3700 -900 0 0 {name=xs14}
C {lab_pin.sym} 3680 -920 0 0 {name=l3680_-920 lab=TAP14}
C {lab_pin.sym} 3680 -880 0 0 {name=l3680_-880 lab=SCK3}
C {lab_pin.sym} 3880 -920 0 0 {name=l3880_-920 lab=TB14}
C {lab_pin.sym} 3880 -880 0 0 {name=l3880_-880 lab=T14}
C {lab_pin.sym} 3740 -960 0 0 {name=l3740_-960 lab=VDD}
C {lab_pin.sym} 3780 -840 0 0 {name=l3780_-840 lab=VSS}
C {sampler.sym} 2100 -600 0 0 {name=xs15}
C {lab_pin.sym} 2080 -620 0 0 {name=l2080_-620 lab=TAP15}
C {lab_pin.sym} 2080 -580 0 0 {name=l2080_-580 lab=SCK3}
C {lab_pin.sym} 2280 -620 0 0 {name=l2280_-620 lab=T15}
C {lab_pin.sym} 2280 -580 0 0 {name=l2280_-580 lab=TB15}
C {lab_pin.sym} 2140 -660 0 0 {name=l2140_-660 lab=VDD}
C {lab_pin.sym} 2180 -540 0 0 {name=l2180_-540 lab=VSS}
C {sampler.sym} 2500 -600 0 0 {name=xs16}
C {lab_pin.sym} 2480 -620 0 0 {name=l2480_-620 lab=TAP16}
C {lab_pin.sym} 2480 -580 0 0 {name=l2480_-580 lab=SCK3}
C {lab_pin.sym} 2680 -620 0 0 {name=l2680_-620 lab=TB16}
C {lab_pin.sym} 2680 -580 0 0 {name=l2680_-580 lab=T16}
C {lab_pin.sym} 2540 -660 0 0 {name=l2540_-660 lab=VDD}
C {lab_pin.sym} 2580 -540 0 0 {name=l2580_-540 lab=VSS}
C {sampler.sym} 2900 -600 0 0 {name=xs17}
C {lab_pin.sym} 2880 -620 0 0 {name=l2880_-620 lab=TAP17}
C {lab_pin.sym} 2880 -580 0 0 {name=l2880_-580 lab=SCK4}
C {lab_pin.sym} 3080 -620 0 0 {name=l3080_-620 lab=T17}
C {lab_pin.sym} 3080 -580 0 0 {name=l3080_-580 lab=TB17}
C {lab_pin.sym} 2940 -660 0 0 {name=l2940_-660 lab=VDD}
C {lab_pin.sym} 2980 -540 0 0 {name=l2980_-540 lab=VSS}
C {sampler.sym} 3300 -600 0 0 {name=xs18}
C {lab_pin.sym} 3280 -620 0 0 {name=l3280_-620 lab=TAP18}
C {lab_pin.sym} 3280 -580 0 0 {name=l3280_-580 lab=SCK4}
C {lab_pin.sym} 3480 -620 0 0 {name=l3480_-620 lab=TB18}
C {lab_pin.sym} 3480 -580 0 0 {name=l3480_-580 lab=T18}
C {lab_pin.sym} 3340 -660 0 0 {name=l3340_-660 lab=VDD}
C {lab_pin.sym} 3380 -540 0 0 {name=l3380_-540 lab=VSS}
C {sampler.sym} 3700 -600 0 0 {name=xs19}
C {lab_pin.sym} 3680 -620 0 0 {name=l3680_-620 lab=TAP19}
C {lab_pin.sym} 3680 -580 0 0 {name=l3680_-580 lab=SCK4}
C {lab_pin.sym} 3880 -620 0 0 {name=l3880_-620 lab=T19}
C {lab_pin.sym} 3880 -580 0 0 {name=l3880_-580 lab=TB19}
C {lab_pin.sym} 3740 -660 0 0 {name=l3740_-660 lab=VDD}
C {lab_pin.sym} 3780 -540 0 0 {name=l3780_-540 lab=VSS}
C {sampler.sym} 2100 -300 0 0 {name=xs20}
C {lab_pin.sym} 2080 -320 0 0 {name=l2080_-320 lab=TAP20}
C {lab_pin.sym} 2080 -280 0 0 {name=l2080_-280 lab=SCK4}
C {lab_pin.sym} 2280 -320 0 0 {name=l2280_-320 lab=TB20}
C {lab_pin.sym} 2280 -280 0 0 {name=l2280_-280 lab=T20}
C {lab_pin.sym} 2140 -360 0 0 {name=l2140_-360 lab=VDD}
C {lab_pin.sym} 2180 -240 0 0 {name=l2180_-240 lab=VSS}
C {sampler.sym} 2500 -300 0 0 {name=xs21}
C {lab_pin.sym} 2480 -320 0 0 {name=l2480_-320 lab=TAP21}
C {lab_pin.sym} 2480 -280 0 0 {name=l2480_-280 lab=SCK5}
C {lab_pin.sym} 2680 -320 0 0 {name=l2680_-320 lab=T21}
C {lab_pin.sym} 2680 -280 0 0 {name=l2680_-280 lab=TB21}
C {lab_pin.sym} 2540 -360 0 0 {name=l2540_-360 lab=VDD}
C {lab_pin.sym} 2580 -240 0 0 {name=l2580_-240 lab=VSS}
C {sampler.sym} 2900 -300 0 0 {name=xs22}
C {lab_pin.sym} 2880 -320 0 0 {name=l2880_-320 lab=TAP22}
C {lab_pin.sym} 2880 -280 0 0 {name=l2880_-280 lab=SCK5}
C {lab_pin.sym} 3080 -320 0 0 {name=l3080_-320 lab=TB22}
C {lab_pin.sym} 3080 -280 0 0 {name=l3080_-280 lab=T22}
C {lab_pin.sym} 2940 -360 0 0 {name=l2940_-360 lab=VDD}
C {lab_pin.sym} 2980 -240 0 0 {name=l2980_-240 lab=VSS}
C {sampler.sym} 3300 -300 0 0 {name=xs23}
C {lab_pin.sym} 3280 -320 0 0 {name=l3280_-320 lab=TAP23}
C {lab_pin.sym} 3280 -280 0 0 {name=l3280_-280 lab=SCK5}
C {lab_pin.sym} 3480 -320 0 0 {name=l3480_-320 lab=T23}
C {lab_pin.sym} 3480 -280 0 0 {name=l3480_-280 lab=TB23}
C {lab_pin.sym} 3340 -360 0 0 {name=l3340_-360 lab=VDD}
C {lab_pin.sym} 3380 -240 0 0 {name=l3380_-240 lab=VSS}
C {sampler.sym} 3700 -300 0 0 {name=xs24}
C {lab_pin.sym} 3680 -320 0 0 {name=l3680_-320 lab=TAP24}
C {lab_pin.sym} 3680 -280 0 0 {name=l3680_-280 lab=SCK5}
C {lab_pin.sym} 3880 -320 0 0 {name=l3880_-320 lab=TB24}
C {lab_pin.sym} 3880 -280 0 0 {name=l3880_-280 lab=T24}
C {lab_pin.sym} 3740 -360 0 0 {name=l3740_-360 lab=VDD}
C {lab_pin.sym} 3780 -240 0 0 {name=l3780_-240 lab=VSS}
C {sampler.sym} 2100 0 0 0 {name=xs25}
C {lab_pin.sym} 2080 -20 0 0 {name=l2080_-20 lab=TAP25}
C {lab_pin.sym} 2080 20 0 0 {name=l2080_20 lab=SCK6}
C {lab_pin.sym} 2280 -20 0 0 {name=l2280_-20 lab=T25}
C {lab_pin.sym} 2280 20 0 0 {name=l2280_20 lab=TB25}
C {lab_pin.sym} 2140 -60 0 0 {name=l2140_-60 lab=VDD}
C {lab_pin.sym} 2180 60 0 0 {name=l2180_60 lab=VSS}
C {sampler.sym} 2500 0 0 0 {name=xs26}
C {lab_pin.sym} 2480 -20 0 0 {name=l2480_-20 lab=TAP26}
C {lab_pin.sym} 2480 20 0 0 {name=l2480_20 lab=SCK6}
C {lab_pin.sym} 2680 -20 0 0 {name=l2680_-20 lab=TB26}
C {lab_pin.sym} 2680 20 0 0 {name=l2680_20 lab=T26}
C {lab_pin.sym} 2540 -60 0 0 {name=l2540_-60 lab=VDD}
C {lab_pin.sym} 2580 60 0 0 {name=l2580_60 lab=VSS}
C {sampler.sym} 2900 0 0 0 {name=xs27}
C {lab_pin.sym} 2880 -20 0 0 {name=l2880_-20 lab=TAP27}
C {lab_pin.sym} 2880 20 0 0 {name=l2880_20 lab=SCK6}
C {lab_pin.sym} 3080 -20 0 0 {name=l3080_-20 lab=T27}
C {lab_pin.sym} 3080 20 0 0 {name=l3080_20 lab=TB27}
C {lab_pin.sym} 2940 -60 0 0 {name=l2940_-60 lab=VDD}
C {lab_pin.sym} 2980 60 0 0 {name=l2980_60 lab=VSS}
C {sampler.sym} 3300 0 0 0 {name=xs28}
C {lab_pin.sym} 3280 -20 0 0 {name=l3280_-20 lab=TAP28}
C {lab_pin.sym} 3280 20 0 0 {name=l3280_20 lab=SCK6}
C {lab_pin.sym} 3480 -20 0 0 {name=l3480_-20 lab=TB28}
C {lab_pin.sym} 3480 20 0 0 {name=l3480_20 lab=T28}
C {lab_pin.sym} 3340 -60 0 0 {name=l3340_-60 lab=VDD}
C {lab_pin.sym} 3380 60 0 0 {name=l3380_60 lab=VSS}
C {sampler.sym} 3700 0 0 0 {name=xs29}
C {lab_pin.sym} 3680 -20 0 0 {name=l3680_-20 lab=TAP29}
C {lab_pin.sym} 3680 20 0 0 {name=l3680_20 lab=SCK7}
C {lab_pin.sym} 3880 -20 0 0 {name=l3880_-20 lab=T29}
C {lab_pin.sym} 3880 20 0 0 {name=l3880_20 lab=TB29}
C {lab_pin.sym} 3740 -60 0 0 {name=l3740_-60 lab=VDD}
C {lab_pin.sym} 3780 60 0 0 {name=l3780_60 lab=VSS}
C {sampler.sym} 2100 300 0 0 {name=xs30}
C {lab_pin.sym} 2080 280 0 0 {name=l2080_280 lab=TAP30}
C {lab_pin.sym} 2080 320 0 0 {name=l2080_320 lab=SCK7}
C {lab_pin.sym} 2280 280 0 0 {name=l2280_280 lab=TB30}
C {lab_pin.sym} 2280 320 0 0 {name=l2280_320 lab=T30}
C {lab_pin.sym} 2140 240 0 0 {name=l2140_240 lab=VDD}
C {lab_pin.sym} 2180 360 0 0 {name=l2180_360 lab=VSS}
C {sampler.sym} 2500 300 0 0 {name=xs31}
C {lab_pin.sym} 2480 280 0 0 {name=l2480_280 lab=TAP31}
C {lab_pin.sym} 2480 320 0 0 {name=l2480_320 lab=SCK7}
C {lab_pin.sym} 2680 280 0 0 {name=l2680_280 lab=T31}
C {lab_pin.sym} 2680 320 0 0 {name=l2680_320 lab=TB31}
C {lab_pin.sym} 2540 240 0 0 {name=l2540_240 lab=VDD}
C {lab_pin.sym} 2580 360 0 0 {name=l2580_360 lab=VSS}
C {sampler.sym} 2900 300 0 0 {name=xs32}
C {lab_pin.sym} 2880 280 0 0 {name=l2880_280 lab=TAP32}
C {lab_pin.sym} 2880 320 0 0 {name=l2880_320 lab=SCK7}
C {lab_pin.sym} 3080 280 0 0 {name=l3080_280 lab=TB32}
C {lab_pin.sym} 3080 320 0 0 {name=l3080_320 lab=T32}
C {lab_pin.sym} 2940 240 0 0 {name=l2940_240 lab=VDD}
C {lab_pin.sym} 2980 360 0 0 {name=l2980_360 lab=VSS}
C {encoder.sym} 4400 0 0 0 {name=xenc}
C {lab_pin.sym} 4380 -1300 0 0 {name=l4380_-1300 lab=T1}
C {lab_pin.sym} 4380 -1260 0 0 {name=l4380_-1260 lab=T2}
C {lab_pin.sym} 4380 -1220 0 0 {name=l4380_-1220 lab=T3}
C {lab_pin.sym} 4380 -1180 0 0 {name=l4380_-1180 lab=T4}
C {lab_pin.sym} 4380 -1140 0 0 {name=l4380_-1140 lab=T5}
C {lab_pin.sym} 4380 -1100 0 0 {name=l4380_-1100 lab=T6}
C {lab_pin.sym} 4380 -1060 0 0 {name=l4380_-1060 lab=T7}
C {lab_pin.sym} 4380 -1020 0 0 {name=l4380_-1020 lab=T8}
C {lab_pin.sym} 4380 -980 0 0 {name=l4380_-980 lab=T9}
C {lab_pin.sym} 4380 -940 0 0 {name=l4380_-940 lab=T10}
C {lab_pin.sym} 4380 -900 0 0 {name=l4380_-900 lab=T11}
C {lab_pin.sym} 4380 -860 0 0 {name=l4380_-860 lab=T12}
C {lab_pin.sym} 4380 -820 0 0 {name=l4380_-820 lab=T13}
C {lab_pin.sym} 4380 -780 0 0 {name=l4380_-780 lab=T14}
C {lab_pin.sym} 4380 -740 0 0 {name=l4380_-740 lab=T15}
C {lab_pin.sym} 4380 -700 0 0 {name=l4380_-700 lab=T16}
C {lab_pin.sym} 4380 -660 0 0 {name=l4380_-660 lab=T17}
C {lab_pin.sym} 4380 -620 0 0 {name=l4380_-620 lab=T18}
C {lab_pin.sym} 4380 -580 0 0 {name=l4380_-580 lab=T19}
C {lab_pin.sym} 4380 -540 0 0 {name=l4380_-540 lab=T20}
C {lab_pin.sym} 4380 -500 0 0 {name=l4380_-500 lab=T21}
C {lab_pin.sym} 4380 -460 0 0 {name=l4380_-460 lab=T22}
C {lab_pin.sym} 4380 -420 0 0 {name=l4380_-420 lab=T23}
C {lab_pin.sym} 4380 -380 0 0 {name=l4380_-380 lab=T24}
C {lab_pin.sym} 4380 -340 0 0 {name=l4380_-340 lab=T25}
C {lab_pin.sym} 4380 -300 0 0 {name=l4380_-300 lab=T26}
C {lab_pin.sym} 4380 -260 0 0 {name=l4380_-260 lab=T27}
C {lab_pin.sym} 4380 -220 0 0 {name=l4380_-220 lab=T28}
C {lab_pin.sym} 4380 -180 0 0 {name=l4380_-180 lab=T29}
C {lab_pin.sym} 4380 -140 0 0 {name=l4380_-140 lab=T30}
C {lab_pin.sym} 4380 -100 0 0 {name=l4380_-100 lab=T31}
C {lab_pin.sym} 4380 -60 0 0 {name=l4380_-60 lab=T32}
C {lab_pin.sym} 4380 -20 0 0 {name=l4380_-20 lab=TB1}
C {lab_pin.sym} 4380 20 0 0 {name=l4380_20 lab=TB2}
C {lab_pin.sym} 4380 60 0 0 {name=l4380_60 lab=TB3}
C {lab_pin.sym} 4380 100 0 0 {name=l4380_100 lab=TB4}
C {lab_pin.sym} 4380 140 0 0 {name=l4380_140 lab=TB5}
C {lab_pin.sym} 4380 180 0 0 {name=l4380_180 lab=TB6}
C {lab_pin.sym} 4380 220 0 0 {name=l4380_220 lab=TB7}
C {lab_pin.sym} 4380 260 0 0 {name=l4380_260 lab=TB8}
C {lab_pin.sym} 4380 300 0 0 {name=l4380_300 lab=TB9}
C {lab_pin.sym} 4380 340 0 0 {name=l4380_340 lab=TB10}
C {lab_pin.sym} 4380 380 0 0 {name=l4380_380 lab=TB11}
C {lab_pin.sym} 4380 420 0 0 {name=l4380_420 lab=TB12}
C {lab_pin.sym} 4380 460 0 0 {name=l4380_460 lab=TB13}
C {lab_pin.sym} 4380 500 0 0 {name=l4380_500 lab=TB14}
C {lab_pin.sym} 4380 540 0 0 {name=l4380_540 lab=TB15}
C {lab_pin.sym} 4380 580 0 0 {name=l4380_580 lab=TB16}
C {lab_pin.sym} 4380 620 0 0 {name=l4380_620 lab=TB17}
C {lab_pin.sym} 4380 660 0 0 {name=l4380_660 lab=TB18}
C {lab_pin.sym} 4380 700 0 0 {name=l4380_700 lab=TB19}
C {lab_pin.sym} 4380 740 0 0 {name=l4380_740 lab=TB20}
C {lab_pin.sym} 4380 780 0 0 {name=l4380_780 lab=TB21}
C {lab_pin.sym} 4380 820 0 0 {name=l4380_820 lab=TB22}
C {lab_pin.sym} 4380 860 0 0 {name=l4380_860 lab=TB23}
C {lab_pin.sym} 4380 900 0 0 {name=l4380_900 lab=TB24}
C {lab_pin.sym} 4380 940 0 0 {name=l4380_940 lab=TB25}
C {lab_pin.sym} 4380 980 0 0 {name=l4380_980 lab=TB26}
C {lab_pin.sym} 4380 1020 0 0 {name=l4380_1020 lab=TB27}
C {lab_pin.sym} 4380 1060 0 0 {name=l4380_1060 lab=TB28}
C {lab_pin.sym} 4380 1100 0 0 {name=l4380_1100 lab=TB29}
C {lab_pin.sym} 4380 1140 0 0 {name=l4380_1140 lab=TB30}
C {lab_pin.sym} 4380 1180 0 0 {name=l4380_1180 lab=TB31}
C {lab_pin.sym} 4380 1220 0 0 {name=l4380_1220 lab=TB32}
C {lab_pin.sym} 4380 1260 0 0 {name=l4380_1260 lab=EVALN}
C {lab_pin.sym} 4380 1300 0 0 {name=l4380_1300 lab=LATCH}
C {lab_pin.sym} 4620 -1300 0 0 {name=l4620_-1300 lab=CODE0}
C {lab_pin.sym} 4620 -1260 0 0 {name=l4620_-1260 lab=CODE1}
C {lab_pin.sym} 4620 -1220 0 0 {name=l4620_-1220 lab=CODE2}
C {lab_pin.sym} 4620 -1180 0 0 {name=l4620_-1180 lab=CODE3}
C {lab_pin.sym} 4620 -1140 0 0 {name=l4620_-1140 lab=CODE4}
C {lab_pin.sym} 4620 -1100 0 0 {name=l4620_-1100 lab=CODE5}
C {lab_pin.sym} 4440 -1340 0 0 {name=l4440_-1340 lab=VDD}
C {lab_pin.sym} 4480 1340 0 0 {name=l4480_1340 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p0 lab=HIT}
C {ipin.sym} -600 40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 80 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -600 120 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -600 160 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -600 200 0 0 {name=p5 lab=PD}
C {opin.sym} -600 240 0 0 {name=p6 lab=CODE0}
C {opin.sym} -600 280 0 0 {name=p7 lab=CODE1}
C {opin.sym} -600 320 0 0 {name=p8 lab=CODE2}
C {opin.sym} -600 360 0 0 {name=p9 lab=CODE3}
C {opin.sym} -600 400 0 0 {name=p10 lab=CODE4}
C {opin.sym} -600 440 0 0 {name=p11 lab=CODE5}
C {opin.sym} -600 480 0 0 {name=p12 lab=VALID}
C {opin.sym} -600 520 0 0 {name=p13 lab=STOP}
C {iopin.sym} -600 560 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 600 0 0 {name=p15 lab=VSS}
