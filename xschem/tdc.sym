v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -160 200 -160 {}
L 4 0 160 200 160 {}
L 4 0 -160 0 160 {}
L 4 200 -160 200 160 {}
L 4 -20 -140 0 -140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=HIT dir=in}
T {HIT} -15 -145 0 0 0.15 0.15 {}
L 4 -20 -100 0 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=CLK dir=in}
T {CLK} -15 -105 0 0 0.15 0.15 {}
L 4 -20 -60 0 -60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=TRIM0 dir=in}
T {TRIM0} -15 -65 0 0 0.15 0.15 {}
L 4 -20 -20 0 -20 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=TRIM1 dir=in}
T {TRIM1} -15 -25 0 0 0.15 0.15 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=TRIM2 dir=in}
T {TRIM2} -15 15 0 0 0.15 0.15 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=PD dir=in}
T {PD} -15 55 0 0 0.15 0.15 {}
L 4 220 -140 200 -140 {}
B 5 217.5 -142.5 222.5 -137.5 {name=CODE0 dir=out}
T {CODE0} 175 -145 0 0 0.15 0.15 {}
L 4 220 -100 200 -100 {}
B 5 217.5 -102.5 222.5 -97.5 {name=CODE1 dir=out}
T {CODE1} 175 -105 0 0 0.15 0.15 {}
L 4 220 -60 200 -60 {}
B 5 217.5 -62.5 222.5 -57.5 {name=CODE2 dir=out}
T {CODE2} 175 -65 0 0 0.15 0.15 {}
L 4 220 -20 200 -20 {}
B 5 217.5 -22.5 222.5 -17.5 {name=CODE3 dir=out}
T {CODE3} 175 -25 0 0 0.15 0.15 {}
L 4 220 20 200 20 {}
B 5 217.5 17.5 222.5 22.5 {name=CODE4 dir=out}
T {CODE4} 175 15 0 0 0.15 0.15 {}
L 4 220 60 200 60 {}
B 5 217.5 57.5 222.5 62.5 {name=CODE5 dir=out}
T {CODE5} 175 55 0 0 0.15 0.15 {}
L 4 220 100 200 100 {}
B 5 217.5 97.5 222.5 102.5 {name=VALID dir=out}
T {VALID} 175 95 0 0 0.15 0.15 {}
L 4 220 140 200 140 {}
B 5 217.5 137.5 222.5 142.5 {name=STOP dir=out}
T {STOP} 175 135 0 0 0.15 0.15 {}
L 4 40 -180 40 -160 {}
B 5 37.5 -182.5 42.5 -177.5 {name=VDD dir=inout}
T {VDD} 45 -185 0 0 0.15 0.15 {}
L 4 80 180 80 160 {}
B 5 77.5 177.5 82.5 182.5 {name=VSS dir=inout}
T {VSS} 85 175 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -155 0 0 0.2 0.2 {}
