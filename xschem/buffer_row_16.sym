v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -340 160 -340 {}
L 4 0 340 160 340 {}
L 4 0 -340 0 340 {}
L 4 160 -340 160 340 {}
L 4 -20 -320 0 -320 {}
B 5 -22.5 -322.5 -17.5 -317.5 {name=IN dir=in}
T {IN} -15 -325 0 0 0.15 0.15 {}
L 4 -20 -280 0 -280 {}
B 5 -22.5 -282.5 -17.5 -277.5 {name=VBP dir=in}
T {VBP} -15 -285 0 0 0.15 0.15 {}
L 4 -20 -240 0 -240 {}
B 5 -22.5 -242.5 -17.5 -237.5 {name=VBN dir=in}
T {VBN} -15 -245 0 0 0.15 0.15 {}
L 4 40 -360 40 -340 {}
B 5 37.5 -362.5 42.5 -357.5 {name=VDD dir=inout}
T {VDD} 45 -365 0 0 0.15 0.15 {}
L 4 80 360 80 340 {}
B 5 77.5 357.5 82.5 362.5 {name=VSS dir=inout}
T {VSS} 85 355 0 0 0.15 0.15 {}
L 4 180 -320 160 -320 {}
B 5 177.5 -322.5 182.5 -317.5 {name=TAP0 dir=out}
T {TAP0} 135 -325 0 0 0.15 0.15 {}
L 4 180 -280 160 -280 {}
B 5 177.5 -282.5 182.5 -277.5 {name=TAP1 dir=out}
T {TAP1} 135 -285 0 0 0.15 0.15 {}
L 4 180 -240 160 -240 {}
B 5 177.5 -242.5 182.5 -237.5 {name=TAP2 dir=out}
T {TAP2} 135 -245 0 0 0.15 0.15 {}
L 4 180 -200 160 -200 {}
B 5 177.5 -202.5 182.5 -197.5 {name=TAP3 dir=out}
T {TAP3} 135 -205 0 0 0.15 0.15 {}
L 4 180 -160 160 -160 {}
B 5 177.5 -162.5 182.5 -157.5 {name=TAP4 dir=out}
T {TAP4} 135 -165 0 0 0.15 0.15 {}
L 4 180 -120 160 -120 {}
B 5 177.5 -122.5 182.5 -117.5 {name=TAP5 dir=out}
T {TAP5} 135 -125 0 0 0.15 0.15 {}
L 4 180 -80 160 -80 {}
B 5 177.5 -82.5 182.5 -77.5 {name=TAP6 dir=out}
T {TAP6} 135 -85 0 0 0.15 0.15 {}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=TAP7 dir=out}
T {TAP7} 135 -45 0 0 0.15 0.15 {}
L 4 180 0 160 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=TAP8 dir=out}
T {TAP8} 135 -5 0 0 0.15 0.15 {}
L 4 180 40 160 40 {}
B 5 177.5 37.5 182.5 42.5 {name=TAP9 dir=out}
T {TAP9} 135 35 0 0 0.15 0.15 {}
L 4 180 80 160 80 {}
B 5 177.5 77.5 182.5 82.5 {name=TAP10 dir=out}
T {TAP10} 135 75 0 0 0.15 0.15 {}
L 4 180 120 160 120 {}
B 5 177.5 117.5 182.5 122.5 {name=TAP11 dir=out}
T {TAP11} 135 115 0 0 0.15 0.15 {}
L 4 180 160 160 160 {}
B 5 177.5 157.5 182.5 162.5 {name=TAP12 dir=out}
T {TAP12} 135 155 0 0 0.15 0.15 {}
L 4 180 200 160 200 {}
B 5 177.5 197.5 182.5 202.5 {name=TAP13 dir=out}
T {TAP13} 135 195 0 0 0.15 0.15 {}
L 4 180 240 160 240 {}
B 5 177.5 237.5 182.5 242.5 {name=TAP14 dir=out}
T {TAP14} 135 235 0 0 0.15 0.15 {}
L 4 180 280 160 280 {}
B 5 177.5 277.5 182.5 282.5 {name=TAP15 dir=out}
T {TAP15} 135 275 0 0 0.15 0.15 {}
L 4 180 320 160 320 {}
B 5 177.5 317.5 182.5 322.5 {name=TAP16 dir=out}
T {TAP16} 135 315 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -335 0 0 0.2 0.2 {}
