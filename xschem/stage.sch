v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage.sch : current-starved delay stage} -200 -320 0 0 0.4 0.4 {}
T {MPL and MNL isolate this stage from the previous tap on the shared strips.} -200 -290 0 0 0.25 0.25 {}
T {MNI isolates the starved node from the output on the nfet strip.} -200 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -20 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -200 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 220 -170 0 0 {name=l8 lab=outn}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l12 lab=outn}
C {lab_pin.sym} 420 -170 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 580 -200 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 620 -170 0 0 {name=l18 lab=TAP}
C {lab_pin.sym} 620 -200 0 0 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=LN}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNS
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 180 0 0 1 {name=l27 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l28 lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 380 0 0 1 {name=l32 lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l36 lab=TAP}
C {lab_pin.sym} 580 0 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 780 0 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB
l=0.895u
w=4.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l46 lab=x}
C {lab_pin.sym} 180 200 0 1 {name=l47 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l49 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=IN}
C {opin.sym} 1000 -100 0 0 {name=p1 lab=OUT}
C {opin.sym} 1000 -60 0 0 {name=p2 lab=TAP}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=VBN}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p6 lab=LP}
C {iopin.sym} -200 100 0 0 {name=p7 lab=LN}
