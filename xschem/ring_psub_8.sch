v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_psub_8.sch : p+ substrate ring around a 8 um clear box, written by rings.py} 0 -300 0 0 0.4 0.4 {}
T {The nmos has no tie of its own, so its body reaches VSS only through the ring. One instance for the device and one for each end dummy finger.} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=D}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=G}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MD_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=VSS}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=G}
C {iopin.sym} -300 40 0 0 {name=p1 lab=D}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VSS}
