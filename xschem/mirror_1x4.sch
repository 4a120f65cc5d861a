v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_1x4.sch : nmos mirror 1:4, two rows on one centroid, written by mirrors.py} 0 -300 0 0 0.4 0.4 {}
T {One instance per unit transistor of the layout, row by row, with the dummy units and end fingers tied to VSS.} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD0_0
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MOUT_1
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=IN}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MOUT_2
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=IN}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MIN_1
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l500_-30 lab=IN}
C {lab_pin.sym} 460 0 0 0 {name=l460_0 lab=IN}
C {lab_pin.sym} 500 30 0 0 {name=l500_30 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l500_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MOUT_3
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l660_-30 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l620_0 lab=IN}
C {lab_pin.sym} 660 30 0 0 {name=l660_30 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l660_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MOUT_4
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l820_-30 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l780_0 lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l820_30 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l820_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MD0_6
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l980_-30 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=VSS}
C {lab_pin.sym} 980 30 0 0 {name=l980_30 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l980_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=ME0_0
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l1140_-30 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l1100_0 lab=VSS}
C {lab_pin.sym} 1140 30 0 0 {name=l1140_30 lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=ME0_1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l1300_-30 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l1260_0 lab=VSS}
C {lab_pin.sym} 1300 30 0 0 {name=l1300_30 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l1300_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD1_0
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l20_270 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l-20_300 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l20_330 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=MOUT_5
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 0 {name=l180_270 lab=OUT}
C {lab_pin.sym} 140 300 0 0 {name=l140_300 lab=IN}
C {lab_pin.sym} 180 330 0 0 {name=l180_330 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l180_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MOUT_6
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 0 {name=l340_270 lab=OUT}
C {lab_pin.sym} 300 300 0 0 {name=l300_300 lab=IN}
C {lab_pin.sym} 340 330 0 0 {name=l340_330 lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l340_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MIN_2
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l500_270 lab=IN}
C {lab_pin.sym} 460 300 0 0 {name=l460_300 lab=IN}
C {lab_pin.sym} 500 330 0 0 {name=l500_330 lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l500_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=MOUT_7
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 0 {name=l660_270 lab=OUT}
C {lab_pin.sym} 620 300 0 0 {name=l620_300 lab=IN}
C {lab_pin.sym} 660 330 0 0 {name=l660_330 lab=VSS}
C {lab_pin.sym} 660 300 0 0 {name=l660_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MOUT_8
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l820_270 lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=l780_300 lab=IN}
C {lab_pin.sym} 820 330 0 0 {name=l820_330 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l820_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MD1_6
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l980_270 lab=VSS}
C {lab_pin.sym} 940 300 0 0 {name=l940_300 lab=VSS}
C {lab_pin.sym} 980 330 0 0 {name=l980_330 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l980_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=ME1_0
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 270 0 0 {name=l1140_270 lab=VSS}
C {lab_pin.sym} 1100 300 0 0 {name=l1100_300 lab=VSS}
C {lab_pin.sym} 1140 330 0 0 {name=l1140_330 lab=VSS}
C {lab_pin.sym} 1140 300 0 0 {name=l1140_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=ME1_1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 0 {name=l1300_270 lab=VSS}
C {lab_pin.sym} 1260 300 0 0 {name=l1260_300 lab=VSS}
C {lab_pin.sym} 1300 330 0 0 {name=l1300_330 lab=VSS}
C {lab_pin.sym} 1300 300 0 0 {name=l1300_300 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {opin.sym} -300 40 0 0 {name=p1 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VSS}
