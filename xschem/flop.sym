v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 160 -60 {}
L 4 0 60 160 60 {}
L 4 0 -60 0 60 {}
L 4 160 -60 160 60 {}
L 4 -20 -40 0 -40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=D dir=in}
T {D} -15 -45 0 0 0.15 0.15 {}
L 4 -20 0 0 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=CKN dir=in}
T {CKN} -15 -5 0 0 0.15 0.15 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=CLR dir=in}
T {CLR} -15 35 0 0 0.15 0.15 {}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=Q dir=out}
T {Q} 135 -45 0 0 0.15 0.15 {}
L 4 180 0 160 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=QN dir=out}
T {QN} 135 -5 0 0 0.15 0.15 {}
L 4 40 -80 40 -60 {}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=inout}
T {VDD} 45 -85 0 0 0.15 0.15 {}
L 4 80 80 80 60 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 85 75 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -55 0 0 0.2 0.2 {}
