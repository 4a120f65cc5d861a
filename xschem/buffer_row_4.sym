v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -100 160 -100 {}
L 4 0 100 160 100 {}
L 4 0 -100 0 100 {}
L 4 160 -100 160 100 {}
L 4 -20 -80 0 -80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=IN dir=in}
T {IN} -15 -85 0 0 0.15 0.15 {}
L 4 -20 -40 0 -40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VBP dir=in}
T {VBP} -15 -45 0 0 0.15 0.15 {}
L 4 -20 0 0 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VBN dir=in}
T {VBN} -15 -5 0 0 0.15 0.15 {}
L 4 40 -120 40 -100 {}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
T {VDD} 45 -125 0 0 0.15 0.15 {}
L 4 80 120 80 100 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
T {VSS} 85 115 0 0 0.15 0.15 {}
L 4 180 -80 160 -80 {}
B 5 177.5 -82.5 182.5 -77.5 {name=TAP0 dir=out}
T {TAP0} 135 -85 0 0 0.15 0.15 {}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=TAP1 dir=out}
T {TAP1} 135 -45 0 0 0.15 0.15 {}
L 4 180 0 160 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=TAP2 dir=out}
T {TAP2} 135 -5 0 0 0.15 0.15 {}
L 4 180 40 160 40 {}
B 5 177.5 37.5 182.5 42.5 {name=TAP3 dir=out}
T {TAP3} 135 35 0 0 0.15 0.15 {}
L 4 180 80 160 80 {}
B 5 177.5 77.5 182.5 82.5 {name=TAP4 dir=out}
T {TAP4} 135 75 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
