v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 40 60 40 {}
L 4 -60 -60 -60 40 {}
L 4 60 -60 60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=BASE dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUT2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUT4 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {@symname} -50 10 0 0 0.25 0.25 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
T {IN} -55 -45 0 0 0.15 0.15 {}
T {BASE} 25 -45 0 0 0.15 0.15 {}
T {OUT1} 25 -25 0 0 0.15 0.15 {}
T {OUT2} 25 -5 0 0 0.15 0.15 {}
T {OUT4} 25 15 0 0 0.15 0.15 {}
