v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair_8.sch : nmos pair of 8 fingers a side, ABBA on one strip, written by diffpairs.py} 0 -300 0 0 0.4 0.4 {}
T {One instance per unit of 2 fingers as drawn left to right, and one for each end dummy finger with its gate on VSS.} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MA_1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=DA}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=INP}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=S}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB_1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=DB}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=INN}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=S}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MB_2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l500_-30 lab=DB}
C {lab_pin.sym} 460 0 0 0 {name=l460_0 lab=INN}
C {lab_pin.sym} 500 30 0 0 {name=l500_30 lab=S}
C {lab_pin.sym} 500 0 0 0 {name=l500_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MA_2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l660_-30 lab=DA}
C {lab_pin.sym} 620 0 0 0 {name=l620_0 lab=INP}
C {lab_pin.sym} 660 30 0 0 {name=l660_30 lab=S}
C {lab_pin.sym} 660 0 0 0 {name=l660_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA_3
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l820_-30 lab=DA}
C {lab_pin.sym} 780 0 0 0 {name=l780_0 lab=INP}
C {lab_pin.sym} 820 30 0 0 {name=l820_30 lab=S}
C {lab_pin.sym} 820 0 0 0 {name=l820_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MB_3
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l980_-30 lab=DB}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=INN}
C {lab_pin.sym} 980 30 0 0 {name=l980_30 lab=S}
C {lab_pin.sym} 980 0 0 0 {name=l980_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MB_4
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l1140_-30 lab=DB}
C {lab_pin.sym} 1100 0 0 0 {name=l1100_0 lab=INN}
C {lab_pin.sym} 1140 30 0 0 {name=l1140_30 lab=S}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MA_4
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l1300_-30 lab=DA}
C {lab_pin.sym} 1260 0 0 0 {name=l1260_0 lab=INP}
C {lab_pin.sym} 1300 30 0 0 {name=l1300_30 lab=S}
C {lab_pin.sym} 1300 0 0 0 {name=l1300_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD_1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MD_2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l1460_-30 lab=S}
C {lab_pin.sym} 1420 0 0 0 {name=l1420_0 lab=VSS}
C {lab_pin.sym} 1460 30 0 0 {name=l1460_30 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l1460_0 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p1 lab=INN}
C {opin.sym} -300 80 0 0 {name=p2 lab=DA}
C {opin.sym} -300 120 0 0 {name=p3 lab=DB}
C {iopin.sym} -300 160 0 0 {name=p4 lab=S}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
