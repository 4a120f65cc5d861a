v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_16.sch : 16 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
T {Three lead stages, the replica with TAP0, the stages and two end stages.} 0 -260 0 0 0.25 0.25 {}
C {stage.sym} 0 0 0 0 {name=xl1}
C {lab_pin.sym} -60 0 0 0 {name=l-60_0 lab=IN}
C {lab_pin.sym} 60 -20 0 0 {name=l60_-20 lab=L0}
C {lab_pin.sym} 60 20 0 0 {name=l60_20 lab=TAPL1}
C {lab_pin.sym} -20 -80 0 0 {name=l-20_-80 lab=VBP}
C {lab_pin.sym} -20 80 0 0 {name=l-20_80 lab=VBN}
C {lab_pin.sym} 20 -80 0 0 {name=l20_-80 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l20_80 lab=VSS}
C {stage.sym} 200 0 0 0 {name=xl2}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=L0}
C {lab_pin.sym} 260 -20 0 0 {name=l260_-20 lab=L1}
C {lab_pin.sym} 260 20 0 0 {name=l260_20 lab=TAPL2}
C {lab_pin.sym} 180 -80 0 0 {name=l180_-80 lab=VBP}
C {lab_pin.sym} 180 80 0 0 {name=l180_80 lab=VBN}
C {lab_pin.sym} 220 -80 0 0 {name=l220_-80 lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l220_80 lab=VSS}
C {stage.sym} 400 0 0 0 {name=xl3}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=L1}
C {lab_pin.sym} 460 -20 0 0 {name=l460_-20 lab=L2}
C {lab_pin.sym} 460 20 0 0 {name=l460_20 lab=TAPL3}
C {lab_pin.sym} 380 -80 0 0 {name=l380_-80 lab=VBP}
C {lab_pin.sym} 380 80 0 0 {name=l380_80 lab=VBN}
C {lab_pin.sym} 420 -80 0 0 {name=l420_-80 lab=VDD}
C {lab_pin.sym} 420 80 0 0 {name=l420_80 lab=VSS}
C {stage.sym} 600 0 0 0 {name=x0}
C {lab_pin.sym} 540 0 0 0 {name=l540_0 lab=L2}
C {lab_pin.sym} 660 -20 0 0 {name=l660_-20 lab=L3}
C {lab_pin.sym} 660 20 0 0 {name=l660_20 lab=TAP0}
C {lab_pin.sym} 580 -80 0 0 {name=l580_-80 lab=VBP}
C {lab_pin.sym} 580 80 0 0 {name=l580_80 lab=VBN}
C {lab_pin.sym} 620 -80 0 0 {name=l620_-80 lab=VDD}
C {lab_pin.sym} 620 80 0 0 {name=l620_80 lab=VSS}
C {stage.sym} 800 0 0 0 {name=x1}
C {lab_pin.sym} 740 0 0 0 {name=l740_0 lab=L3}
C {lab_pin.sym} 860 -20 0 0 {name=l860_-20 lab=L4}
C {lab_pin.sym} 860 20 0 0 {name=l860_20 lab=TAP1}
C {lab_pin.sym} 780 -80 0 0 {name=l780_-80 lab=VBP}
C {lab_pin.sym} 780 80 0 0 {name=l780_80 lab=VBN}
C {lab_pin.sym} 820 -80 0 0 {name=l820_-80 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l820_80 lab=VSS}
C {stage.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=L4}
C {lab_pin.sym} 1060 -20 0 0 {name=l1060_-20 lab=L5}
C {lab_pin.sym} 1060 20 0 0 {name=l1060_20 lab=TAP2}
C {lab_pin.sym} 980 -80 0 0 {name=l980_-80 lab=VBP}
C {lab_pin.sym} 980 80 0 0 {name=l980_80 lab=VBN}
C {lab_pin.sym} 1020 -80 0 0 {name=l1020_-80 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l1020_80 lab=VSS}
C {stage.sym} 1200 0 0 0 {name=x3}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=L5}
C {lab_pin.sym} 1260 -20 0 0 {name=l1260_-20 lab=L6}
C {lab_pin.sym} 1260 20 0 0 {name=l1260_20 lab=TAP3}
C {lab_pin.sym} 1180 -80 0 0 {name=l1180_-80 lab=VBP}
C {lab_pin.sym} 1180 80 0 0 {name=l1180_80 lab=VBN}
C {lab_pin.sym} 1220 -80 0 0 {name=l1220_-80 lab=VDD}
C {lab_pin.sym} 1220 80 0 0 {name=l1220_80 lab=VSS}
C {stage.sym} 1400 0 0 0 {name=x4}
C {lab_pin.sym} 1340 0 0 0 {name=l1340_0 lab=L6}
C {lab_pin.sym} 1460 -20 0 0 {name=l1460_-20 lab=L7}
C {lab_pin.sym} 1460 20 0 0 {name=l1460_20 lab=TAP4}
C {lab_pin.sym} 1380 -80 0 0 {name=l1380_-80 lab=VBP}
C {lab_pin.sym} 1380 80 0 0 {name=l1380_80 lab=VBN}
C {lab_pin.sym} 1420 -80 0 0 {name=l1420_-80 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l1420_80 lab=VSS}
C {stage.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=L7}
C {lab_pin.sym} 1660 -20 0 0 {name=l1660_-20 lab=L8}
C {lab_pin.sym} 1660 20 0 0 {name=l1660_20 lab=TAP5}
C {lab_pin.sym} 1580 -80 0 0 {name=l1580_-80 lab=VBP}
C {lab_pin.sym} 1580 80 0 0 {name=l1580_80 lab=VBN}
C {lab_pin.sym} 1620 -80 0 0 {name=l1620_-80 lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l1620_80 lab=VSS}
C {stage.sym} 1800 0 0 0 {name=x6}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=L8}
C {lab_pin.sym} 1860 -20 0 0 {name=l1860_-20 lab=L9}
C {lab_pin.sym} 1860 20 0 0 {name=l1860_20 lab=TAP6}
C {lab_pin.sym} 1780 -80 0 0 {name=l1780_-80 lab=VBP}
C {lab_pin.sym} 1780 80 0 0 {name=l1780_80 lab=VBN}
C {lab_pin.sym} 1820 -80 0 0 {name=l1820_-80 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l1820_80 lab=VSS}
C {stage.sym} 2000 0 0 0 {name=x7}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=L9}
C {lab_pin.sym} 2060 -20 0 0 {name=l2060_-20 lab=L10}
C {lab_pin.sym} 2060 20 0 0 {name=l2060_20 lab=TAP7}
C {lab_pin.sym} 1980 -80 0 0 {name=l1980_-80 lab=VBP}
C {lab_pin.sym} 1980 80 0 0 {name=l1980_80 lab=VBN}
C {lab_pin.sym} 2020 -80 0 0 {name=l2020_-80 lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l2020_80 lab=VSS}
C {stage.sym} 2200 0 0 0 {name=x8}
C {lab_pin.sym} 2140 0 0 0 {name=l2140_0 lab=L10}
C {lab_pin.sym} 2260 -20 0 0 {name=l2260_-20 lab=L11}
C {lab_pin.sym} 2260 20 0 0 {name=l2260_20 lab=TAP8}
C {lab_pin.sym} 2180 -80 0 0 {name=l2180_-80 lab=VBP}
C {lab_pin.sym} 2180 80 0 0 {name=l2180_80 lab=VBN}
C {lab_pin.sym} 2220 -80 0 0 {name=l2220_-80 lab=VDD}
C {lab_pin.sym} 2220 80 0 0 {name=l2220_80 lab=VSS}
C {stage.sym} 2400 0 0 0 {name=x9}
C {lab_pin.sym} 2340 0 0 0 {name=l2340_0 lab=L11}
C {lab_pin.sym} 2460 -20 0 0 {name=l2460_-20 lab=L12}
C {lab_pin.sym} 2460 20 0 0 {name=l2460_20 lab=TAP9}
C {lab_pin.sym} 2380 -80 0 0 {name=l2380_-80 lab=VBP}
C {lab_pin.sym} 2380 80 0 0 {name=l2380_80 lab=VBN}
C {lab_pin.sym} 2420 -80 0 0 {name=l2420_-80 lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l2420_80 lab=VSS}
C {stage.sym} 2600 0 0 0 {name=x10}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=L12}
C {lab_pin.sym} 2660 -20 0 0 {name=l2660_-20 lab=L13}
C {lab_pin.sym} 2660 20 0 0 {name=l2660_20 lab=TAP10}
C {lab_pin.sym} 2580 -80 0 0 {name=l2580_-80 lab=VBP}
C {lab_pin.sym} 2580 80 0 0 {name=l2580_80 lab=VBN}
C {lab_pin.sym} 2620 -80 0 0 {name=l2620_-80 lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l2620_80 lab=VSS}
C {stage.sym} 2800 0 0 0 {name=x11}
C {lab_pin.sym} 2740 0 0 0 {name=l2740_0 lab=L13}
C {lab_pin.sym} 2860 -20 0 0 {name=l2860_-20 lab=L14}
C {lab_pin.sym} 2860 20 0 0 {name=l2860_20 lab=TAP11}
C {lab_pin.sym} 2780 -80 0 0 {name=l2780_-80 lab=VBP}
C {lab_pin.sym} 2780 80 0 0 {name=l2780_80 lab=VBN}
C {lab_pin.sym} 2820 -80 0 0 {name=l2820_-80 lab=VDD}
C {lab_pin.sym} 2820 80 0 0 {name=l2820_80 lab=VSS}
C {stage.sym} 3000 0 0 0 {name=x12}
C {lab_pin.sym} 2940 0 0 0 {name=l2940_0 lab=L14}
C {lab_pin.sym} 3060 -20 0 0 {name=l3060_-20 lab=L15}
C {lab_pin.sym} 3060 20 0 0 {name=l3060_20 lab=TAP12}
C {lab_pin.sym} 2980 -80 0 0 {name=l2980_-80 lab=VBP}
C {lab_pin.sym} 2980 80 0 0 {name=l2980_80 lab=VBN}
C {lab_pin.sym} 3020 -80 0 0 {name=l3020_-80 lab=VDD}
C {lab_pin.sym} 3020 80 0 0 {name=l3020_80 lab=VSS}
C {stage.sym} 3200 0 0 0 {name=x13}
C {lab_pin.sym} 3140 0 0 0 {name=l3140_0 lab=L15}
C {lab_pin.sym} 3260 -20 0 0 {name=l3260_-20 lab=L16}
C {lab_pin.sym} 3260 20 0 0 {name=l3260_20 lab=TAP13}
C {lab_pin.sym} 3180 -80 0 0 {name=l3180_-80 lab=VBP}
C {lab_pin.sym} 3180 80 0 0 {name=l3180_80 lab=VBN}
C {lab_pin.sym} 3220 -80 0 0 {name=l3220_-80 lab=VDD}
C {lab_pin.sym} 3220 80 0 0 {name=l3220_80 lab=VSS}
C {stage.sym} 3400 0 0 0 {name=x14}
C {lab_pin.sym} 3340 0 0 0 {name=l3340_0 lab=L16}
C {lab_pin.sym} 3460 -20 0 0 {name=l3460_-20 lab=L17}
C {lab_pin.sym} 3460 20 0 0 {name=l3460_20 lab=TAP14}
C {lab_pin.sym} 3380 -80 0 0 {name=l3380_-80 lab=VBP}
C {lab_pin.sym} 3380 80 0 0 {name=l3380_80 lab=VBN}
C {lab_pin.sym} 3420 -80 0 0 {name=l3420_-80 lab=VDD}
C {lab_pin.sym} 3420 80 0 0 {name=l3420_80 lab=VSS}
C {stage.sym} 3600 0 0 0 {name=x15}
C {lab_pin.sym} 3540 0 0 0 {name=l3540_0 lab=L17}
C {lab_pin.sym} 3660 -20 0 0 {name=l3660_-20 lab=L18}
C {lab_pin.sym} 3660 20 0 0 {name=l3660_20 lab=TAP15}
C {lab_pin.sym} 3580 -80 0 0 {name=l3580_-80 lab=VBP}
C {lab_pin.sym} 3580 80 0 0 {name=l3580_80 lab=VBN}
C {lab_pin.sym} 3620 -80 0 0 {name=l3620_-80 lab=VDD}
C {lab_pin.sym} 3620 80 0 0 {name=l3620_80 lab=VSS}
C {stage.sym} 3800 0 0 0 {name=x16}
C {lab_pin.sym} 3740 0 0 0 {name=l3740_0 lab=L18}
C {lab_pin.sym} 3860 -20 0 0 {name=l3860_-20 lab=L19}
C {lab_pin.sym} 3860 20 0 0 {name=l3860_20 lab=TAP16}
C {lab_pin.sym} 3780 -80 0 0 {name=l3780_-80 lab=VBP}
C {lab_pin.sym} 3780 80 0 0 {name=l3780_80 lab=VBN}
C {lab_pin.sym} 3820 -80 0 0 {name=l3820_-80 lab=VDD}
C {lab_pin.sym} 3820 80 0 0 {name=l3820_80 lab=VSS}
C {stage.sym} 4000 0 0 0 {name=xe1}
C {lab_pin.sym} 3940 0 0 0 {name=l3940_0 lab=L19}
C {lab_pin.sym} 4060 -20 0 0 {name=l4060_-20 lab=L20}
C {lab_pin.sym} 4060 20 0 0 {name=l4060_20 lab=TAPE1}
C {lab_pin.sym} 3980 -80 0 0 {name=l3980_-80 lab=VBP}
C {lab_pin.sym} 3980 80 0 0 {name=l3980_80 lab=VBN}
C {lab_pin.sym} 4020 -80 0 0 {name=l4020_-80 lab=VDD}
C {lab_pin.sym} 4020 80 0 0 {name=l4020_80 lab=VSS}
C {stage.sym} 4200 0 0 0 {name=xe2}
C {lab_pin.sym} 4140 0 0 0 {name=l4140_0 lab=L20}
C {lab_pin.sym} 4260 -20 0 0 {name=l4260_-20 lab=L21}
C {lab_pin.sym} 4260 20 0 0 {name=l4260_20 lab=TAPE2}
C {lab_pin.sym} 4180 -80 0 0 {name=l4180_-80 lab=VBP}
C {lab_pin.sym} 4180 80 0 0 {name=l4180_80 lab=VBN}
C {lab_pin.sym} 4220 -80 0 0 {name=l4220_-80 lab=VDD}
C {lab_pin.sym} 4220 80 0 0 {name=l4220_80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 200 0 0 {name=MD0
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 170 0 0 {name=l4420_170 lab=VDD}
C {lab_pin.sym} 4380 200 0 0 {name=l4380_200 lab=VDD}
C {lab_pin.sym} 4420 230 0 0 {name=l4420_230 lab=VDD}
C {lab_pin.sym} 4420 200 0 0 {name=l4420_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 200 0 0 {name=MD1
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4620 170 0 0 {name=l4620_170 lab=VDD}
C {lab_pin.sym} 4580 200 0 0 {name=l4580_200 lab=VDD}
C {lab_pin.sym} 4620 230 0 0 {name=l4620_230 lab=VDD}
C {lab_pin.sym} 4620 200 0 0 {name=l4620_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MD2
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4820 170 0 0 {name=l4820_170 lab=VDD}
C {lab_pin.sym} 4780 200 0 0 {name=l4780_200 lab=VDD}
C {lab_pin.sym} 4820 230 0 0 {name=l4820_230 lab=VDD}
C {lab_pin.sym} 4820 200 0 0 {name=l4820_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 200 0 0 {name=MD3
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5020 170 0 0 {name=l5020_170 lab=VDD}
C {lab_pin.sym} 4980 200 0 0 {name=l4980_200 lab=VDD}
C {lab_pin.sym} 5020 230 0 0 {name=l5020_230 lab=VDD}
C {lab_pin.sym} 5020 200 0 0 {name=l5020_200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=MD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 170 0 0 {name=l5220_170 lab=VSS}
C {lab_pin.sym} 5180 200 0 0 {name=l5180_200 lab=VSS}
C {lab_pin.sym} 5220 230 0 0 {name=l5220_230 lab=VSS}
C {lab_pin.sym} 5220 200 0 0 {name=l5220_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=MD5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 170 0 0 {name=l5420_170 lab=VSS}
C {lab_pin.sym} 5380 200 0 0 {name=l5380_200 lab=VSS}
C {lab_pin.sym} 5420 230 0 0 {name=l5420_230 lab=VSS}
C {lab_pin.sym} 5420 200 0 0 {name=l5420_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MD6
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 170 0 0 {name=l5620_170 lab=VSS}
C {lab_pin.sym} 5580 200 0 0 {name=l5580_200 lab=VSS}
C {lab_pin.sym} 5620 230 0 0 {name=l5620_230 lab=VSS}
C {lab_pin.sym} 5620 200 0 0 {name=l5620_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=MD7
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5820 170 0 0 {name=l5820_170 lab=VSS}
C {lab_pin.sym} 5780 200 0 0 {name=l5780_200 lab=VSS}
C {lab_pin.sym} 5820 230 0 0 {name=l5820_230 lab=VSS}
C {lab_pin.sym} 5820 200 0 0 {name=l5820_200 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBP}
C {ipin.sym} -300 80 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VSS}
C {opin.sym} -300 200 0 0 {name=p5 lab=TAP0}
C {opin.sym} -300 240 0 0 {name=p6 lab=TAP1}
C {opin.sym} -300 280 0 0 {name=p7 lab=TAP2}
C {opin.sym} -300 320 0 0 {name=p8 lab=TAP3}
C {opin.sym} -300 360 0 0 {name=p9 lab=TAP4}
C {opin.sym} -300 400 0 0 {name=p10 lab=TAP5}
C {opin.sym} -300 440 0 0 {name=p11 lab=TAP6}
C {opin.sym} -300 480 0 0 {name=p12 lab=TAP7}
C {opin.sym} -300 520 0 0 {name=p13 lab=TAP8}
C {opin.sym} -300 560 0 0 {name=p14 lab=TAP9}
C {opin.sym} -300 600 0 0 {name=p15 lab=TAP10}
C {opin.sym} -300 640 0 0 {name=p16 lab=TAP11}
C {opin.sym} -300 680 0 0 {name=p17 lab=TAP12}
C {opin.sym} -300 720 0 0 {name=p18 lab=TAP13}
C {opin.sym} -300 760 0 0 {name=p19 lab=TAP14}
C {opin.sym} -300 800 0 0 {name=p20 lab=TAP15}
C {opin.sym} -300 840 0 0 {name=p21 lab=TAP16}
