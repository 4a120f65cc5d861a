v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -1320 200 -1320 {}
L 4 0 1320 200 1320 {}
L 4 0 -1320 0 1320 {}
L 4 200 -1320 200 1320 {}
L 4 -20 -1300 0 -1300 {}
B 5 -22.5 -1302.5 -17.5 -1297.5 {name=T1 dir=in}
T {T1} -15 -1305 0 0 0.15 0.15 {}
L 4 -20 -1260 0 -1260 {}
B 5 -22.5 -1262.5 -17.5 -1257.5 {name=T2 dir=in}
T {T2} -15 -1265 0 0 0.15 0.15 {}
L 4 -20 -1220 0 -1220 {}
B 5 -22.5 -1222.5 -17.5 -1217.5 {name=T3 dir=in}
T {T3} -15 -1225 0 0 0.15 0.15 {}
L 4 -20 -1180 0 -1180 {}
B 5 -22.5 -1182.5 -17.5 -1177.5 {name=T4 dir=in}
T {T4} -15 -1185 0 0 0.15 0.15 {}
L 4 -20 -1140 0 -1140 {}
B 5 -22.5 -1142.5 -17.5 -1137.5 {name=T5 dir=in}
T {T5} -15 -1145 0 0 0.15 0.15 {}
L 4 -20 -1100 0 -1100 {}
B 5 -22.5 -1102.5 -17.5 -1097.5 {name=T6 dir=in}
T {T6} -15 -1105 0 0 0.15 0.15 {}
L 4 -20 -1060 0 -1060 {}
B 5 -22.5 -1062.5 -17.5 -1057.5 {name=T7 dir=in}
T {T7} -15 -1065 0 0 0.15 0.15 {}
L 4 -20 -1020 0 -1020 {}
B 5 -22.5 -1022.5 -17.5 -1017.5 {name=T8 dir=in}
T {T8} -15 -1025 0 0 0.15 0.15 {}
L 4 -20 -980 0 -980 {}
B 5 -22.5 -982.5 -17.5 -977.5 {name=T9 dir=in}
T {T9} -15 -985 0 0 0.15 0.15 {}
L 4 -20 -940 0 -940 {}
B 5 -22.5 -942.5 -17.5 -937.5 {name=T10 dir=in}
T {T10} -15 -945 0 0 0.15 0.15 {}
L 4 -20 -900 0 -900 {}
B 5 -22.5 -902.5 -17.5 -897.5 {name=T11 dir=in}
T {T11} -15 -905 0 0 0.15 0.15 {}
L 4 -20 -860 0 -860 {}
B 5 -22.5 -862.5 -17.5 -857.5 {name=T12 dir=in}
T {T12} -15 -865 0 0 0.15 0.15 {}
L 4 -20 -820 0 -820 {}
B 5 -22.5 -822.5 -17.5 -817.5 {name=T13 dir=in}
T {T13} -15 -825 0 0 0.15 0.15 {}
L 4 -20 -780 0 -780 {}
B 5 -22.5 -782.5 -17.5 -777.5 {name=T14 dir=in}
T {T14} -15 -785 0 0 0.15 0.15 {}
L 4 -20 -740 0 -740 {}
B 5 -22.5 -742.5 -17.5 -737.5 {name=T15 dir=in}
T {T15} -15 -745 0 0 0.15 0.15 {}
L 4 -20 -700 0 -700 {}
B 5 -22.5 -702.5 -17.5 -697.5 {name=T16 dir=in}
T {T16} -15 -705 0 0 0.15 0.15 {}
L 4 -20 -660 0 -660 {}
B 5 -22.5 -662.5 -17.5 -657.5 {name=T17 dir=in}
T {T17} -15 -665 0 0 0.15 0.15 {}
L 4 -20 -620 0 -620 {}
B 5 -22.5 -622.5 -17.5 -617.5 {name=T18 dir=in}
T {T18} -15 -625 0 0 0.15 0.15 {}
L 4 -20 -580 0 -580 {}
B 5 -22.5 -582.5 -17.5 -577.5 {name=T19 dir=in}
T {T19} -15 -585 0 0 0.15 0.15 {}
L 4 -20 -540 0 -540 {}
B 5 -22.5 -542.5 -17.5 -537.5 {name=T20 dir=in}
T {T20} -15 -545 0 0 0.15 0.15 {}
L 4 -20 -500 0 -500 {}
B 5 -22.5 -502.5 -17.5 -497.5 {name=T21 dir=in}
T {T21} -15 -505 0 0 0.15 0.15 {}
L 4 -20 -460 0 -460 {}
B 5 -22.5 -462.5 -17.5 -457.5 {name=T22 dir=in}
T {T22} -15 -465 0 0 0.15 0.15 {}
L 4 -20 -420 0 -420 {}
B 5 -22.5 -422.5 -17.5 -417.5 {name=T23 dir=in}
T {T23} -15 -425 0 0 0.15 0.15 {}
L 4 -20 -380 0 -380 {}
B 5 -22.5 -382.5 -17.5 -377.5 {name=T24 dir=in}
T {T24} -15 -385 0 0 0.15 0.15 {}
L 4 -20 -340 0 -340 {}
B 5 -22.5 -342.5 -17.5 -337.5 {name=T25 dir=in}
T {T25} -15 -345 0 0 0.15 0.15 {}
L 4 -20 -300 0 -300 {}
B 5 -22.5 -302.5 -17.5 -297.5 {name=T26 dir=in}
T {T26} -15 -305 0 0 0.15 0.15 {}
L 4 -20 -260 0 -260 {}
B 5 -22.5 -262.5 -17.5 -257.5 {name=T27 dir=in}
T {T27} -15 -265 0 0 0.15 0.15 {}
L 4 -20 -220 0 -220 {}
B 5 -22.5 -222.5 -17.5 -217.5 {name=T28 dir=in}
T {T28} -15 -225 0 0 0.15 0.15 {}
L 4 -20 -180 0 -180 {}
B 5 -22.5 -182.5 -17.5 -177.5 {name=T29 dir=in}
T {T29} -15 -185 0 0 0.15 0.15 {}
L 4 -20 -140 0 -140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=T30 dir=in}
T {T30} -15 -145 0 0 0.15 0.15 {}
L 4 -20 -100 0 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=T31 dir=in}
T {T31} -15 -105 0 0 0.15 0.15 {}
L 4 -20 -60 0 -60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=T32 dir=in}
T {T32} -15 -65 0 0 0.15 0.15 {}
L 4 -20 -20 0 -20 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=TB1 dir=in}
T {TB1} -15 -25 0 0 0.15 0.15 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=TB2 dir=in}
T {TB2} -15 15 0 0 0.15 0.15 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=TB3 dir=in}
T {TB3} -15 55 0 0 0.15 0.15 {}
L 4 -20 100 0 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=TB4 dir=in}
T {TB4} -15 95 0 0 0.15 0.15 {}
L 4 -20 140 0 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=TB5 dir=in}
T {TB5} -15 135 0 0 0.15 0.15 {}
L 4 -20 180 0 180 {}
B 5 -22.5 177.5 -17.5 182.5 {name=TB6 dir=in}
T {TB6} -15 175 0 0 0.15 0.15 {}
L 4 -20 220 0 220 {}
B 5 -22.5 217.5 -17.5 222.5 {name=TB7 dir=in}
T {TB7} -15 215 0 0 0.15 0.15 {}
L 4 -20 260 0 260 {}
B 5 -22.5 257.5 -17.5 262.5 {name=TB8 dir=in}
T {TB8} -15 255 0 0 0.15 0.15 {}
L 4 -20 300 0 300 {}
B 5 -22.5 297.5 -17.5 302.5 {name=TB9 dir=in}
T {TB9} -15 295 0 0 0.15 0.15 {}
L 4 -20 340 0 340 {}
B 5 -22.5 337.5 -17.5 342.5 {name=TB10 dir=in}
T {TB10} -15 335 0 0 0.15 0.15 {}
L 4 -20 380 0 380 {}
B 5 -22.5 377.5 -17.5 382.5 {name=TB11 dir=in}
T {TB11} -15 375 0 0 0.15 0.15 {}
L 4 -20 420 0 420 {}
B 5 -22.5 417.5 -17.5 422.5 {name=TB12 dir=in}
T {TB12} -15 415 0 0 0.15 0.15 {}
L 4 -20 460 0 460 {}
B 5 -22.5 457.5 -17.5 462.5 {name=TB13 dir=in}
T {TB13} -15 455 0 0 0.15 0.15 {}
L 4 -20 500 0 500 {}
B 5 -22.5 497.5 -17.5 502.5 {name=TB14 dir=in}
T {TB14} -15 495 0 0 0.15 0.15 {}
L 4 -20 540 0 540 {}
B 5 -22.5 537.5 -17.5 542.5 {name=TB15 dir=in}
T {TB15} -15 535 0 0 0.15 0.15 {}
L 4 -20 580 0 580 {}
B 5 -22.5 577.5 -17.5 582.5 {name=TB16 dir=in}
T {TB16} -15 575 0 0 0.15 0.15 {}
L 4 -20 620 0 620 {}
B 5 -22.5 617.5 -17.5 622.5 {name=TB17 dir=in}
T {TB17} -15 615 0 0 0.15 0.15 {}
L 4 -20 660 0 660 {}
B 5 -22.5 657.5 -17.5 662.5 {name=TB18 dir=in}
T {TB18} -15 655 0 0 0.15 0.15 {}
L 4 -20 700 0 700 {}
B 5 -22.5 697.5 -17.5 702.5 {name=TB19 dir=in}
T {TB19} -15 695 0 0 0.15 0.15 {}
L 4 -20 740 0 740 {}
B 5 -22.5 737.5 -17.5 742.5 {name=TB20 dir=in}
T {TB20} -15 735 0 0 0.15 0.15 {}
L 4 -20 780 0 780 {}
B 5 -22.5 777.5 -17.5 782.5 {name=TB21 dir=in}
T {TB21} -15 775 0 0 0.15 0.15 {}
L 4 -20 820 0 820 {}
B 5 -22.5 817.5 -17.5 822.5 {name=TB22 dir=in}
T {TB22} -15 815 0 0 0.15 0.15 {}
L 4 -20 860 0 860 {}
B 5 -22.5 857.5 -17.5 862.5 {name=TB23 dir=in}
T {TB23} -15 855 0 0 0.15 0.15 {}
L 4 -20 900 0 900 {}
B 5 -22.5 897.5 -17.5 902.5 {name=TB24 dir=in}
T {TB24} -15 895 0 0 0.15 0.15 {}
L 4 -20 940 0 940 {}
B 5 -22.5 937.5 -17.5 942.5 {name=TB25 dir=in}
T {TB25} -15 935 0 0 0.15 0.15 {}
L 4 -20 980 0 980 {}
B 5 -22.5 977.5 -17.5 982.5 {name=TB26 dir=in}
T {TB26} -15 975 0 0 0.15 0.15 {}
L 4 -20 1020 0 1020 {}
B 5 -22.5 1017.5 -17.5 1022.5 {name=TB27 dir=in}
T {TB27} -15 1015 0 0 0.15 0.15 {}
L 4 -20 1060 0 1060 {}
B 5 -22.5 1057.5 -17.5 1062.5 {name=TB28 dir=in}
T {TB28} -15 1055 0 0 0.15 0.15 {}
L 4 -20 1100 0 1100 {}
B 5 -22.5 1097.5 -17.5 1102.5 {name=TB29 dir=in}
T {TB29} -15 1095 0 0 0.15 0.15 {}
L 4 -20 1140 0 1140 {}
B 5 -22.5 1137.5 -17.5 1142.5 {name=TB30 dir=in}
T {TB30} -15 1135 0 0 0.15 0.15 {}
L 4 -20 1180 0 1180 {}
B 5 -22.5 1177.5 -17.5 1182.5 {name=TB31 dir=in}
T {TB31} -15 1175 0 0 0.15 0.15 {}
L 4 -20 1220 0 1220 {}
B 5 -22.5 1217.5 -17.5 1222.5 {name=TB32 dir=in}
T {TB32} -15 1215 0 0 0.15 0.15 {}
L 4 -20 1260 0 1260 {}
B 5 -22.5 1257.5 -17.5 1262.5 {name=EVALN dir=in}
T {EVALN} -15 1255 0 0 0.15 0.15 {}
L 4 -20 1300 0 1300 {}
B 5 -22.5 1297.5 -17.5 1302.5 {name=LATCH dir=in}
T {LATCH} -15 1295 0 0 0.15 0.15 {}
L 4 220 -1300 200 -1300 {}
B 5 217.5 -1302.5 222.5 -1297.5 {name=CODE0 dir=out}
T {CODE0} 175 -1305 0 0 0.15 0.15 {}
L 4 220 -1260 200 -1260 {}
B 5 217.5 -1262.5 222.5 -1257.5 {name=CODE1 dir=out}
T {CODE1} 175 -1265 0 0 0.15 0.15 {}
L 4 220 -1220 200 -1220 {}
B 5 217.5 -1222.5 222.5 -1217.5 {name=CODE2 dir=out}
T {CODE2} 175 -1225 0 0 0.15 0.15 {}
L 4 220 -1180 200 -1180 {}
B 5 217.5 -1182.5 222.5 -1177.5 {name=CODE3 dir=out}
T {CODE3} 175 -1185 0 0 0.15 0.15 {}
L 4 220 -1140 200 -1140 {}
B 5 217.5 -1142.5 222.5 -1137.5 {name=CODE4 dir=out}
T {CODE4} 175 -1145 0 0 0.15 0.15 {}
L 4 220 -1100 200 -1100 {}
B 5 217.5 -1102.5 222.5 -1097.5 {name=CODE5 dir=out}
T {CODE5} 175 -1105 0 0 0.15 0.15 {}
L 4 40 -1340 40 -1320 {}
B 5 37.5 -1342.5 42.5 -1337.5 {name=VDD dir=inout}
T {VDD} 45 -1345 0 0 0.15 0.15 {}
L 4 80 1340 80 1320 {}
B 5 77.5 1337.5 82.5 1342.5 {name=VSS dir=inout}
T {VSS} 85 1335 0 0 0.15 0.15 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 10 -1315 0 0 0.2 0.2 {}
