v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -280 240 -280 {}
L 4 0 280 240 280 {}
L 4 0 -280 0 280 {}
L 4 240 -280 240 280 {}
L 4 -20 -260 0 -260 {}
B 5 -22.5 -262.5 -17.5 -257.5 {name=HIT dir=in}
T {HIT} -15 -265 0 0 0.15 0.15 {}
L 4 -20 -220 0 -220 {}
B 5 -22.5 -222.5 -17.5 -217.5 {name=CLK dir=in}
T {CLK} -15 -225 0 0 0.15 0.15 {}
L 4 -20 -180 0 -180 {}
B 5 -22.5 -182.5 -17.5 -177.5 {name=PD dir=in}
T {PD} -15 -185 0 0 0.15 0.15 {}
L 4 -20 -140 0 -140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VBP dir=in}
T {VBP} -15 -145 0 0 0.15 0.15 {}
L 4 -20 -100 0 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VBN dir=in}
T {VBN} -15 -105 0 0 0.15 0.15 {}
L 4 260 -260 240 -260 {}
B 5 257.5 -262.5 262.5 -257.5 {name=IN dir=out}
T {IN} 215 -265 0 0 0.15 0.15 {}
L 4 260 -220 240 -220 {}
B 5 257.5 -222.5 262.5 -217.5 {name=SCK0 dir=out}
T {SCK0} 215 -225 0 0 0.15 0.15 {}
L 4 260 -180 240 -180 {}
B 5 257.5 -182.5 262.5 -177.5 {name=SCK1 dir=out}
T {SCK1} 215 -185 0 0 0.15 0.15 {}
L 4 260 -140 240 -140 {}
B 5 257.5 -142.5 262.5 -137.5 {name=SCK2 dir=out}
T {SCK2} 215 -145 0 0 0.15 0.15 {}
L 4 260 -100 240 -100 {}
B 5 257.5 -102.5 262.5 -97.5 {name=SCK3 dir=out}
T {SCK3} 215 -105 0 0 0.15 0.15 {}
L 4 260 -60 240 -60 {}
B 5 257.5 -62.5 262.5 -57.5 {name=SCK4 dir=out}
T {SCK4} 215 -65 0 0 0.15 0.15 {}
L 4 260 -20 240 -20 {}
B 5 257.5 -22.5 262.5 -17.5 {name=SCK5 dir=out}
T {SCK5} 215 -25 0 0 0.15 0.15 {}
L 4 260 20 240 20 {}
B 5 257.5 17.5 262.5 22.5 {name=SCK6 dir=out}
T {SCK6} 215 15 0 0 0.15 0.15 {}
L 4 260 60 240 60 {}
B 5 257.5 57.5 262.5 62.5 {name=SCK7 dir=out}
T {SCK7} 215 55 0 0 0.15 0.15 {}
L 4 260 100 240 100 {}
B 5 257.5 97.5 262.5 102.5 {name=EVALN dir=out}
T {EVALN} 215 95 0 0 0.15 0.15 {}
L 4 260 140 240 140 {}
B 5 257.5 137.5 262.5 142.5 {name=LATCH dir=out}
T {LATCH} 215 135 0 0 0.15 0.15 {}
L 4 260 180 240 180 {}
B 5 257.5 177.5 262.5 182.5 {name=VALID dir=out}
T {VALID} 215 175 0 0 0.15 0.15 {}
L 4 260 220 240 220 {}
B 5 257.5 217.5 262.5 222.5 {name=STOP dir=out}
T {STOP} 215 215 0 0 0.15 0.15 {}
L 4 260 260 240 260 {}
B 5 257.5 257.5 262.5 262.5 {name=PDBIAS dir=out}
T {PDBIAS} 215 255 0 0 0.15 0.15 {}
L 4 40 -300 40 -280 {}
B 5 37.5 -302.5 42.5 -297.5 {name=VDD dir=inout}
T {VDD} 45 -305 0 0 0.15 0.15 {}
L 4 80 300 80 280 {}
B 5 77.5 297.5 82.5 302.5 {name=VSS dir=inout}
T {VSS} 85 295 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -275 0 0 0.2 0.2 {}
