v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 160 -40 {}
L 4 0 40 160 40 {}
L 4 0 -40 0 40 {}
L 4 160 -40 160 40 {}
L 4 -20 -20 0 -20 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=D dir=in}
T {D} -15 -25 0 0 0.15 0.15 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=CKN dir=in}
T {CKN} -15 15 0 0 0.15 0.15 {}
L 4 180 -20 160 -20 {}
B 5 177.5 -22.5 182.5 -17.5 {name=Q dir=out}
T {Q} 135 -25 0 0 0.15 0.15 {}
L 4 180 20 160 20 {}
B 5 177.5 17.5 182.5 22.5 {name=QN dir=out}
T {QN} 135 15 0 0 0.15 0.15 {}
L 4 40 -60 40 -40 {}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
T {VDD} 45 -65 0 0 0.15 0.15 {}
L 4 80 60 80 40 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 85 55 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -35 0 0 0.2 0.2 {}
