v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -660 160 -660 {}
L 4 0 660 160 660 {}
L 4 0 -660 0 660 {}
L 4 160 -660 160 660 {}
L 4 -20 -640 0 -640 {}
B 5 -22.5 -642.5 -17.5 -637.5 {name=IN dir=in}
T {IN} -15 -645 0 0 0.15 0.15 {}
L 4 -20 -600 0 -600 {}
B 5 -22.5 -602.5 -17.5 -597.5 {name=VBP dir=in}
T {VBP} -15 -605 0 0 0.15 0.15 {}
L 4 -20 -560 0 -560 {}
B 5 -22.5 -562.5 -17.5 -557.5 {name=VBN dir=in}
T {VBN} -15 -565 0 0 0.15 0.15 {}
L 4 40 -680 40 -660 {}
B 5 37.5 -682.5 42.5 -677.5 {name=VDD dir=inout}
T {VDD} 45 -685 0 0 0.15 0.15 {}
L 4 80 680 80 660 {}
B 5 77.5 677.5 82.5 682.5 {name=VSS dir=inout}
T {VSS} 85 675 0 0 0.15 0.15 {}
L 4 180 -640 160 -640 {}
B 5 177.5 -642.5 182.5 -637.5 {name=TAP0 dir=out}
T {TAP0} 135 -645 0 0 0.15 0.15 {}
L 4 180 -600 160 -600 {}
B 5 177.5 -602.5 182.5 -597.5 {name=TAP1 dir=out}
T {TAP1} 135 -605 0 0 0.15 0.15 {}
L 4 180 -560 160 -560 {}
B 5 177.5 -562.5 182.5 -557.5 {name=TAP2 dir=out}
T {TAP2} 135 -565 0 0 0.15 0.15 {}
L 4 180 -520 160 -520 {}
B 5 177.5 -522.5 182.5 -517.5 {name=TAP3 dir=out}
T {TAP3} 135 -525 0 0 0.15 0.15 {}
L 4 180 -480 160 -480 {}
B 5 177.5 -482.5 182.5 -477.5 {name=TAP4 dir=out}
T {TAP4} 135 -485 0 0 0.15 0.15 {}
L 4 180 -440 160 -440 {}
B 5 177.5 -442.5 182.5 -437.5 {name=TAP5 dir=out}
T {TAP5} 135 -445 0 0 0.15 0.15 {}
L 4 180 -400 160 -400 {}
B 5 177.5 -402.5 182.5 -397.5 {name=TAP6 dir=out}
T {TAP6} 135 -405 0 0 0.15 0.15 {}
L 4 180 -360 160 -360 {}
B 5 177.5 -362.5 182.5 -357.5 {name=TAP7 dir=out}
T {TAP7} 135 -365 0 0 0.15 0.15 {}
L 4 180 -320 160 -320 {}
B 5 177.5 -322.5 182.5 -317.5 {name=TAP8 dir=out}
T {TAP8} 135 -325 0 0 0.15 0.15 {}
L 4 180 -280 160 -280 {}
B 5 177.5 -282.5 182.5 -277.5 {name=TAP9 dir=out}
T {TAP9} 135 -285 0 0 0.15 0.15 {}
L 4 180 -240 160 -240 {}
B 5 177.5 -242.5 182.5 -237.5 {name=TAP10 dir=out}
T {TAP10} 135 -245 0 0 0.15 0.15 {}
L 4 180 -200 160 -200 {}
B 5 177.5 -202.5 182.5 -197.5 {name=TAP11 dir=out}
T {TAP11} 135 -205 0 0 0.15 0.15 {}
L 4 180 -160 160 -160 {}
B 5 177.5 -162.5 182.5 -157.5 {name=TAP12 dir=out}
T {TAP12} 135 -165 0 0 0.15 0.15 {}
L 4 180 -120 160 -120 {}
B 5 177.5 -122.5 182.5 -117.5 {name=TAP13 dir=out}
T {TAP13} 135 -125 0 0 0.15 0.15 {}
L 4 180 -80 160 -80 {}
B 5 177.5 -82.5 182.5 -77.5 {name=TAP14 dir=out}
T {TAP14} 135 -85 0 0 0.15 0.15 {}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=TAP15 dir=out}
T {TAP15} 135 -45 0 0 0.15 0.15 {}
L 4 180 0 160 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=TAP16 dir=out}
T {TAP16} 135 -5 0 0 0.15 0.15 {}
L 4 180 40 160 40 {}
B 5 177.5 37.5 182.5 42.5 {name=TAP17 dir=out}
T {TAP17} 135 35 0 0 0.15 0.15 {}
L 4 180 80 160 80 {}
B 5 177.5 77.5 182.5 82.5 {name=TAP18 dir=out}
T {TAP18} 135 75 0 0 0.15 0.15 {}
L 4 180 120 160 120 {}
B 5 177.5 117.5 182.5 122.5 {name=TAP19 dir=out}
T {TAP19} 135 115 0 0 0.15 0.15 {}
L 4 180 160 160 160 {}
B 5 177.5 157.5 182.5 162.5 {name=TAP20 dir=out}
T {TAP20} 135 155 0 0 0.15 0.15 {}
L 4 180 200 160 200 {}
B 5 177.5 197.5 182.5 202.5 {name=TAP21 dir=out}
T {TAP21} 135 195 0 0 0.15 0.15 {}
L 4 180 240 160 240 {}
B 5 177.5 237.5 182.5 242.5 {name=TAP22 dir=out}
T {TAP22} 135 235 0 0 0.15 0.15 {}
L 4 180 280 160 280 {}
B 5 177.5 277.5 182.5 282.5 {name=TAP23 dir=out}
T {TAP23} 135 275 0 0 0.15 0.15 {}
L 4 180 320 160 320 {}
B 5 177.5 317.5 182.5 322.5 {name=TAP24 dir=out}
T {TAP24} 135 315 0 0 0.15 0.15 {}
L 4 180 360 160 360 {}
B 5 177.5 357.5 182.5 362.5 {name=TAP25 dir=out}
T {TAP25} 135 355 0 0 0.15 0.15 {}
L 4 180 400 160 400 {}
B 5 177.5 397.5 182.5 402.5 {name=TAP26 dir=out}
T {TAP26} 135 395 0 0 0.15 0.15 {}
L 4 180 440 160 440 {}
B 5 177.5 437.5 182.5 442.5 {name=TAP27 dir=out}
T {TAP27} 135 435 0 0 0.15 0.15 {}
L 4 180 480 160 480 {}
B 5 177.5 477.5 182.5 482.5 {name=TAP28 dir=out}
T {TAP28} 135 475 0 0 0.15 0.15 {}
L 4 180 520 160 520 {}
B 5 177.5 517.5 182.5 522.5 {name=TAP29 dir=out}
T {TAP29} 135 515 0 0 0.15 0.15 {}
L 4 180 560 160 560 {}
B 5 177.5 557.5 182.5 562.5 {name=TAP30 dir=out}
T {TAP30} 135 555 0 0 0.15 0.15 {}
L 4 180 600 160 600 {}
B 5 177.5 597.5 182.5 602.5 {name=TAP31 dir=out}
T {TAP31} 135 595 0 0 0.15 0.15 {}
L 4 180 640 160 640 {}
B 5 177.5 637.5 182.5 642.5 {name=TAP32 dir=out}
T {TAP32} 135 635 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -655 0 0 0.2 0.2 {}
