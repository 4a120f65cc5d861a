v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_16.sch : 16 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
T {Stage 0 is the input replica and the last stage the end load.} 0 -260 0 0 0.25 0.25 {}
C {stage.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l-60_0 lab=IN}
C {lab_pin.sym} 60 -20 0 0 {name=l60_-20 lab=L0}
C {lab_pin.sym} 60 20 0 0 {name=l60_20 lab=TAP0}
C {lab_pin.sym} -20 80 0 0 {name=l-20_80 lab=VBN}
C {lab_pin.sym} 0 -80 0 0 {name=l0_-80 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l20_80 lab=VSS}
C {lab_pin.sym} -60 -40 0 0 {name=l-60_-40 lab=VDD}
C {lab_pin.sym} -60 40 0 0 {name=l-60_40 lab=VSS}
C {stage.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=L0}
C {lab_pin.sym} 260 -20 0 0 {name=l260_-20 lab=L1}
C {lab_pin.sym} 260 20 0 0 {name=l260_20 lab=TAP1}
C {lab_pin.sym} 180 80 0 0 {name=l180_80 lab=VBN}
C {lab_pin.sym} 200 -80 0 0 {name=l200_-80 lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l220_80 lab=VSS}
C {lab_pin.sym} 140 -40 0 0 {name=l140_-40 lab=TAP0}
C {lab_pin.sym} 140 40 0 0 {name=l140_40 lab=TAP0}
C {stage.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=L1}
C {lab_pin.sym} 460 -20 0 0 {name=l460_-20 lab=L2}
C {lab_pin.sym} 460 20 0 0 {name=l460_20 lab=TAP2}
C {lab_pin.sym} 380 80 0 0 {name=l380_80 lab=VBN}
C {lab_pin.sym} 400 -80 0 0 {name=l400_-80 lab=VDD}
C {lab_pin.sym} 420 80 0 0 {name=l420_80 lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l340_-40 lab=TAP1}
C {lab_pin.sym} 340 40 0 0 {name=l340_40 lab=TAP1}
C {stage.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=l540_0 lab=L2}
C {lab_pin.sym} 660 -20 0 0 {name=l660_-20 lab=L3}
C {lab_pin.sym} 660 20 0 0 {name=l660_20 lab=TAP3}
C {lab_pin.sym} 580 80 0 0 {name=l580_80 lab=VBN}
C {lab_pin.sym} 600 -80 0 0 {name=l600_-80 lab=VDD}
C {lab_pin.sym} 620 80 0 0 {name=l620_80 lab=VSS}
C {lab_pin.sym} 540 -40 0 0 {name=l540_-40 lab=TAP2}
C {lab_pin.sym} 540 40 0 0 {name=l540_40 lab=TAP2}
C {stage.sym} 800 0 0 0 {name=x4}
C {lab_pin.sym} 740 0 0 0 {name=l740_0 lab=L3}
C {lab_pin.sym} 860 -20 0 0 {name=l860_-20 lab=L4}
C {lab_pin.sym} 860 20 0 0 {name=l860_20 lab=TAP4}
C {lab_pin.sym} 780 80 0 0 {name=l780_80 lab=VBN}
C {lab_pin.sym} 800 -80 0 0 {name=l800_-80 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l820_80 lab=VSS}
C {lab_pin.sym} 740 -40 0 0 {name=l740_-40 lab=TAP3}
C {lab_pin.sym} 740 40 0 0 {name=l740_40 lab=TAP3}
C {stage.sym} 1000 0 0 0 {name=x5}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=L4}
C {lab_pin.sym} 1060 -20 0 0 {name=l1060_-20 lab=L5}
C {lab_pin.sym} 1060 20 0 0 {name=l1060_20 lab=TAP5}
C {lab_pin.sym} 980 80 0 0 {name=l980_80 lab=VBN}
C {lab_pin.sym} 1000 -80 0 0 {name=l1000_-80 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l1020_80 lab=VSS}
C {lab_pin.sym} 940 -40 0 0 {name=l940_-40 lab=TAP4}
C {lab_pin.sym} 940 40 0 0 {name=l940_40 lab=TAP4}
C {stage.sym} 1200 0 0 0 {name=x6}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=L5}
C {lab_pin.sym} 1260 -20 0 0 {name=l1260_-20 lab=L6}
C {lab_pin.sym} 1260 20 0 0 {name=l1260_20 lab=TAP6}
C {lab_pin.sym} 1180 80 0 0 {name=l1180_80 lab=VBN}
C {lab_pin.sym} 1200 -80 0 0 {name=l1200_-80 lab=VDD}
C {lab_pin.sym} 1220 80 0 0 {name=l1220_80 lab=VSS}
C {lab_pin.sym} 1140 -40 0 0 {name=l1140_-40 lab=TAP5}
C {lab_pin.sym} 1140 40 0 0 {name=l1140_40 lab=TAP5}
C {stage.sym} 1400 0 0 0 {name=x7}
C {lab_pin.sym} 1340 0 0 0 {name=l1340_0 lab=L6}
C {lab_pin.sym} 1460 -20 0 0 {name=l1460_-20 lab=L7}
C {lab_pin.sym} 1460 20 0 0 {name=l1460_20 lab=TAP7}
C {lab_pin.sym} 1380 80 0 0 {name=l1380_80 lab=VBN}
C {lab_pin.sym} 1400 -80 0 0 {name=l1400_-80 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l1420_80 lab=VSS}
C {lab_pin.sym} 1340 -40 0 0 {name=l1340_-40 lab=TAP6}
C {lab_pin.sym} 1340 40 0 0 {name=l1340_40 lab=TAP6}
C {stage.sym} 1600 0 0 0 {name=x8}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=L7}
C {lab_pin.sym} 1660 -20 0 0 {name=l1660_-20 lab=L8}
C {lab_pin.sym} 1660 20 0 0 {name=l1660_20 lab=TAP8}
C {lab_pin.sym} 1580 80 0 0 {name=l1580_80 lab=VBN}
C {lab_pin.sym} 1600 -80 0 0 {name=l1600_-80 lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l1620_80 lab=VSS}
C {lab_pin.sym} 1540 -40 0 0 {name=l1540_-40 lab=TAP7}
C {lab_pin.sym} 1540 40 0 0 {name=l1540_40 lab=TAP7}
C {stage.sym} 1800 0 0 0 {name=x9}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=L8}
C {lab_pin.sym} 1860 -20 0 0 {name=l1860_-20 lab=L9}
C {lab_pin.sym} 1860 20 0 0 {name=l1860_20 lab=TAP9}
C {lab_pin.sym} 1780 80 0 0 {name=l1780_80 lab=VBN}
C {lab_pin.sym} 1800 -80 0 0 {name=l1800_-80 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l1820_80 lab=VSS}
C {lab_pin.sym} 1740 -40 0 0 {name=l1740_-40 lab=TAP8}
C {lab_pin.sym} 1740 40 0 0 {name=l1740_40 lab=TAP8}
C {stage.sym} 2000 0 0 0 {name=x10}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=L9}
C {lab_pin.sym} 2060 -20 0 0 {name=l2060_-20 lab=L10}
C {lab_pin.sym} 2060 20 0 0 {name=l2060_20 lab=TAP10}
C {lab_pin.sym} 1980 80 0 0 {name=l1980_80 lab=VBN}
C {lab_pin.sym} 2000 -80 0 0 {name=l2000_-80 lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l2020_80 lab=VSS}
C {lab_pin.sym} 1940 -40 0 0 {name=l1940_-40 lab=TAP9}
C {lab_pin.sym} 1940 40 0 0 {name=l1940_40 lab=TAP9}
C {stage.sym} 2200 0 0 0 {name=x11}
C {lab_pin.sym} 2140 0 0 0 {name=l2140_0 lab=L10}
C {lab_pin.sym} 2260 -20 0 0 {name=l2260_-20 lab=L11}
C {lab_pin.sym} 2260 20 0 0 {name=l2260_20 lab=TAP11}
C {lab_pin.sym} 2180 80 0 0 {name=l2180_80 lab=VBN}
C {lab_pin.sym} 2200 -80 0 0 {name=l2200_-80 lab=VDD}
C {lab_pin.sym} 2220 80 0 0 {name=l2220_80 lab=VSS}
C {lab_pin.sym} 2140 -40 0 0 {name=l2140_-40 lab=TAP10}
C {lab_pin.sym} 2140 40 0 0 {name=l2140_40 lab=TAP10}
C {stage.sym} 2400 0 0 0 {name=x12}
C {lab_pin.sym} 2340 0 0 0 {name=l2340_0 lab=L11}
C {lab_pin.sym} 2460 -20 0 0 {name=l2460_-20 lab=L12}
C {lab_pin.sym} 2460 20 0 0 {name=l2460_20 lab=TAP12}
C {lab_pin.sym} 2380 80 0 0 {name=l2380_80 lab=VBN}
C {lab_pin.sym} 2400 -80 0 0 {name=l2400_-80 lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l2420_80 lab=VSS}
C {lab_pin.sym} 2340 -40 0 0 {name=l2340_-40 lab=TAP11}
C {lab_pin.sym} 2340 40 0 0 {name=l2340_40 lab=TAP11}
C {stage.sym} 2600 0 0 0 {name=x13}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=L12}
C {lab_pin.sym} 2660 -20 0 0 {name=l2660_-20 lab=L13}
C {lab_pin.sym} 2660 20 0 0 {name=l2660_20 lab=TAP13}
C {lab_pin.sym} 2580 80 0 0 {name=l2580_80 lab=VBN}
C {lab_pin.sym} 2600 -80 0 0 {name=l2600_-80 lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l2620_80 lab=VSS}
C {lab_pin.sym} 2540 -40 0 0 {name=l2540_-40 lab=TAP12}
C {lab_pin.sym} 2540 40 0 0 {name=l2540_40 lab=TAP12}
C {stage.sym} 2800 0 0 0 {name=x14}
C {lab_pin.sym} 2740 0 0 0 {name=l2740_0 lab=L13}
C {lab_pin.sym} 2860 -20 0 0 {name=l2860_-20 lab=L14}
C {lab_pin.sym} 2860 20 0 0 {name=l2860_20 lab=TAP14}
C {lab_pin.sym} 2780 80 0 0 {name=l2780_80 lab=VBN}
C {lab_pin.sym} 2800 -80 0 0 {name=l2800_-80 lab=VDD}
C {lab_pin.sym} 2820 80 0 0 {name=l2820_80 lab=VSS}
C {lab_pin.sym} 2740 -40 0 0 {name=l2740_-40 lab=TAP13}
C {lab_pin.sym} 2740 40 0 0 {name=l2740_40 lab=TAP13}
C {stage.sym} 3000 0 0 0 {name=x15}
C {lab_pin.sym} 2940 0 0 0 {name=l2940_0 lab=L14}
C {lab_pin.sym} 3060 -20 0 0 {name=l3060_-20 lab=L15}
C {lab_pin.sym} 3060 20 0 0 {name=l3060_20 lab=TAP15}
C {lab_pin.sym} 2980 80 0 0 {name=l2980_80 lab=VBN}
C {lab_pin.sym} 3000 -80 0 0 {name=l3000_-80 lab=VDD}
C {lab_pin.sym} 3020 80 0 0 {name=l3020_80 lab=VSS}
C {lab_pin.sym} 2940 -40 0 0 {name=l2940_-40 lab=TAP14}
C {lab_pin.sym} 2940 40 0 0 {name=l2940_40 lab=TAP14}
C {stage.sym} 3200 0 0 0 {name=x16}
C {lab_pin.sym} 3140 0 0 0 {name=l3140_0 lab=L15}
C {lab_pin.sym} 3260 -20 0 0 {name=l3260_-20 lab=L16}
C {lab_pin.sym} 3260 20 0 0 {name=l3260_20 lab=TAP16}
C {lab_pin.sym} 3180 80 0 0 {name=l3180_80 lab=VBN}
C {lab_pin.sym} 3200 -80 0 0 {name=l3200_-80 lab=VDD}
C {lab_pin.sym} 3220 80 0 0 {name=l3220_80 lab=VSS}
C {lab_pin.sym} 3140 -40 0 0 {name=l3140_-40 lab=TAP15}
C {lab_pin.sym} 3140 40 0 0 {name=l3140_40 lab=TAP15}
C {stage.sym} 3400 0 0 0 {name=x17}
C {lab_pin.sym} 3340 0 0 0 {name=l3340_0 lab=L16}
C {lab_pin.sym} 3460 -20 0 0 {name=l3460_-20 lab=L17}
C {lab_pin.sym} 3460 20 0 0 {name=l3460_20 lab=TAPE}
C {lab_pin.sym} 3380 80 0 0 {name=l3380_80 lab=VBN}
C {lab_pin.sym} 3400 -80 0 0 {name=l3400_-80 lab=VDD}
C {lab_pin.sym} 3420 80 0 0 {name=l3420_80 lab=VSS}
C {lab_pin.sym} 3340 -40 0 0 {name=l3340_-40 lab=TAP16}
C {lab_pin.sym} 3340 40 0 0 {name=l3340_40 lab=TAP16}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MPR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -230 0 0 {name=l3620_-230 lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=l3580_-200 lab=VDD}
C {lab_pin.sym} 3620 -170 0 0 {name=l3620_-170 lab=TAPE}
C {lab_pin.sym} 3620 -200 0 0 {name=l3620_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 0 {name=l3620_-30 lab=TAPE}
C {lab_pin.sym} 3580 0 0 0 {name=l3580_0 lab=VSS}
C {lab_pin.sym} 3620 30 0 0 {name=l3620_30 lab=VSS}
C {lab_pin.sym} 3620 0 0 0 {name=l3620_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=MBL
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 170 0 0 {name=l3820_170 lab=VSS}
C {lab_pin.sym} 3780 200 0 0 {name=l3780_200 lab=VSS}
C {lab_pin.sym} 3820 230 0 0 {name=l3820_230 lab=VSS}
C {lab_pin.sym} 3820 200 0 0 {name=l3820_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MBR
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 170 0 0 {name=l4020_170 lab=VSS}
C {lab_pin.sym} 3980 200 0 0 {name=l3980_200 lab=VSS}
C {lab_pin.sym} 4020 230 0 0 {name=l4020_230 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=l4020_200 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VSS}
C {opin.sym} -300 160 0 0 {name=p4 lab=TAP1}
C {opin.sym} -300 200 0 0 {name=p5 lab=TAP2}
C {opin.sym} -300 240 0 0 {name=p6 lab=TAP3}
C {opin.sym} -300 280 0 0 {name=p7 lab=TAP4}
C {opin.sym} -300 320 0 0 {name=p8 lab=TAP5}
C {opin.sym} -300 360 0 0 {name=p9 lab=TAP6}
C {opin.sym} -300 400 0 0 {name=p10 lab=TAP7}
C {opin.sym} -300 440 0 0 {name=p11 lab=TAP8}
C {opin.sym} -300 480 0 0 {name=p12 lab=TAP9}
C {opin.sym} -300 520 0 0 {name=p13 lab=TAP10}
C {opin.sym} -300 560 0 0 {name=p14 lab=TAP11}
C {opin.sym} -300 600 0 0 {name=p15 lab=TAP12}
C {opin.sym} -300 640 0 0 {name=p16 lab=TAP13}
C {opin.sym} -300 680 0 0 {name=p17 lab=TAP14}
C {opin.sym} -300 720 0 0 {name=p18 lab=TAP15}
C {opin.sym} -300 760 0 0 {name=p19 lab=TAP16}
