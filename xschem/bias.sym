v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 160 -80 {}
L 4 0 80 160 80 {}
L 4 0 -80 0 80 {}
L 4 160 -80 160 80 {}
L 4 -20 -60 0 -60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=PD dir=in}
T {PD} -15 -65 0 0 0.15 0.15 {}
L 4 -20 -20 0 -20 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=TRIM0 dir=in}
T {TRIM0} -15 -25 0 0 0.15 0.15 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=TRIM1 dir=in}
T {TRIM1} -15 15 0 0 0.15 0.15 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=TRIM2 dir=in}
T {TRIM2} -15 55 0 0 0.15 0.15 {}
L 4 180 -60 160 -60 {}
B 5 177.5 -62.5 182.5 -57.5 {name=VBN dir=out}
T {VBN} 135 -65 0 0 0.15 0.15 {}
L 4 180 -20 160 -20 {}
B 5 177.5 -22.5 182.5 -17.5 {name=VBP dir=out}
T {VBP} 135 -25 0 0 0.15 0.15 {}
L 4 40 -100 40 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
T {VDD} 45 -105 0 0 0.15 0.15 {}
L 4 80 100 80 80 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {VSS} 85 95 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -75 0 0 0.2 0.2 {}
