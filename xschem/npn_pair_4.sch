v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn_pair_4.sch : npn13G2 pair, Nx = 4 each, written by npn_pairs.py} 0 -300 0 0 0.4 0.4 {}
T {Two devices with a shared emitter, their substrate on the ring's VSS.} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=CA}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=BA}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=E}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 220 -30 0 0 {name=l220_-30 lab=CB}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=BB}
C {lab_pin.sym} 220 30 0 0 {name=l220_30 lab=E}
C {lab_pin.sym} 220 0 0 0 {name=l220_0 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p0 lab=CA}
C {iopin.sym} -300 40 0 0 {name=p1 lab=CB}
C {ipin.sym} -300 80 0 0 {name=p2 lab=BA}
C {ipin.sym} -300 120 0 0 {name=p3 lab=BB}
C {iopin.sym} -300 160 0 0 {name=p4 lab=E}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
