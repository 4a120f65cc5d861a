v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage.sch : inverting current-starved delay stage, written by stage.py} -200 -620 0 0 0.4 0.4 {}
T {MPL, MPI, MNL and MNI are the isolation fingers of the shared strips.} -200 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB
l=0.895u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPL
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=y}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPS
l=0.13u
w=1.55u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=y}
C {lab_pin.sym} 380 -400 0 1 {name=l10 lab=IN}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPI
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=y}
C {lab_pin.sym} 580 -400 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=TAP}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP3
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -400 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=TAP}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB
l=0.895u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} -20 0 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 180 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNS
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 380 0 0 1 {name=l30 lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=TAP}
C {lab_pin.sym} 580 0 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=TAP}
C {lab_pin.sym} 780 0 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p0 lab=IN}
C {opin.sym} 1000 -200 0 0 {name=p1 lab=OUT}
C {opin.sym} 1000 -160 0 0 {name=p2 lab=TAP}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=VSS}
