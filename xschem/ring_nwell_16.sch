v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_nwell_16.sch : n-well ring around a 16 um clear box, written by rings.py} 0 -300 0 0 0.4 0.4 {}
T {The tie is a wire for LVS, so the ring net is the only content.} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
