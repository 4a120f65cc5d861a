v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_4.sch : 4 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 1060 20 0 0 {name=l1060_20 lab=TAPE}
C {lab_pin.sym} 980 80 0 0 {name=l980_80 lab=VBN}
C {lab_pin.sym} 1000 -80 0 0 {name=l1000_-80 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l1020_80 lab=VSS}
C {lab_pin.sym} 940 -40 0 0 {name=l940_-40 lab=TAP4}
C {lab_pin.sym} 940 40 0 0 {name=l940_40 lab=TAP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 0 {name=l1220_-230 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l1180_-200 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l1220_-170 lab=TAPE}
C {lab_pin.sym} 1220 -200 0 0 {name=l1220_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l1220_-30 lab=TAPE}
C {lab_pin.sym} 1180 0 0 0 {name=l1180_0 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l1220_30 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l1220_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MBL
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l1420_170 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l1380_200 lab=VSS}
C {lab_pin.sym} 1420 230 0 0 {name=l1420_230 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l1420_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MBR
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l1620_170 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l1580_200 lab=VSS}
C {lab_pin.sym} 1620 230 0 0 {name=l1620_230 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l1620_200 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VSS}
C {opin.sym} -300 160 0 0 {name=p4 lab=TAP1}
C {opin.sym} -300 200 0 0 {name=p5 lab=TAP2}
C {opin.sym} -300 240 0 0 {name=p6 lab=TAP3}
C {opin.sym} -300 280 0 0 {name=p7 lab=TAP4}
