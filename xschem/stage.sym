v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
B 5 57.5 17.5 62.5 22.5 {name=TAP dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VBP dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VBN dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
T {IN} -35 -5 0 0 0.15 0.15 {}
T {OUT} 10 -25 0 0 0.15 0.15 {}
T {TAP} 10 15 0 0 0.15 0.15 {}
T {VBP} -30 -55 0 0 0.15 0.15 {}
T {VBN} -30 45 0 0 0.15 0.15 {}
