v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_4.sch : 4 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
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
C {stage.sym} 1600 0 0 0 {name=xe1}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=L7}
C {lab_pin.sym} 1660 -20 0 0 {name=l1660_-20 lab=L8}
C {lab_pin.sym} 1660 20 0 0 {name=l1660_20 lab=TAPE1}
C {lab_pin.sym} 1580 -80 0 0 {name=l1580_-80 lab=VBP}
C {lab_pin.sym} 1580 80 0 0 {name=l1580_80 lab=VBN}
C {lab_pin.sym} 1620 -80 0 0 {name=l1620_-80 lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l1620_80 lab=VSS}
C {stage.sym} 1800 0 0 0 {name=xe2}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=L8}
C {lab_pin.sym} 1860 -20 0 0 {name=l1860_-20 lab=L9}
C {lab_pin.sym} 1860 20 0 0 {name=l1860_20 lab=TAPE2}
C {lab_pin.sym} 1780 -80 0 0 {name=l1780_-80 lab=VBP}
C {lab_pin.sym} 1780 80 0 0 {name=l1780_80 lab=VBN}
C {lab_pin.sym} 1820 -80 0 0 {name=l1820_-80 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l1820_80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MD0
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l2020_170 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l1980_200 lab=VDD}
C {lab_pin.sym} 2020 230 0 0 {name=l2020_230 lab=VDD}
C {lab_pin.sym} 2020 200 0 0 {name=l2020_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MD1
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 0 {name=l2220_170 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=l2180_200 lab=VDD}
C {lab_pin.sym} 2220 230 0 0 {name=l2220_230 lab=VDD}
C {lab_pin.sym} 2220 200 0 0 {name=l2220_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MD2
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 0 {name=l2420_170 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l2380_200 lab=VDD}
C {lab_pin.sym} 2420 230 0 0 {name=l2420_230 lab=VDD}
C {lab_pin.sym} 2420 200 0 0 {name=l2420_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MD3
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l2620_170 lab=VDD}
C {lab_pin.sym} 2580 200 0 0 {name=l2580_200 lab=VDD}
C {lab_pin.sym} 2620 230 0 0 {name=l2620_230 lab=VDD}
C {lab_pin.sym} 2620 200 0 0 {name=l2620_200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 0 {name=l2820_170 lab=VSS}
C {lab_pin.sym} 2780 200 0 0 {name=l2780_200 lab=VSS}
C {lab_pin.sym} 2820 230 0 0 {name=l2820_230 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l2820_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MD5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 0 {name=l3020_170 lab=VSS}
C {lab_pin.sym} 2980 200 0 0 {name=l2980_200 lab=VSS}
C {lab_pin.sym} 3020 230 0 0 {name=l3020_230 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l3020_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MD6
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 0 {name=l3220_170 lab=VSS}
C {lab_pin.sym} 3180 200 0 0 {name=l3180_200 lab=VSS}
C {lab_pin.sym} 3220 230 0 0 {name=l3220_230 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l3220_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MD7
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 0 {name=l3420_170 lab=VSS}
C {lab_pin.sym} 3380 200 0 0 {name=l3380_200 lab=VSS}
C {lab_pin.sym} 3420 230 0 0 {name=l3420_230 lab=VSS}
C {lab_pin.sym} 3420 200 0 0 {name=l3420_200 lab=VSS}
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
