v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch : Vgs/R reference, trim mirror and bias pair, written by bias.py} 0 -500 0 0 0.4 0.4 {}
T {Trim mirror of 7 reference, 4 base and 1, 2, 4 switched units. Sizes from jiatap/tdc/sizing.py.} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSENSE
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MFOLLOW
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=P}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=Y}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MLOOP
l=1u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=P}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=Y}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VDD}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=XR1
w=0.5u
l=19.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=l480_-30 lab=X}
C {lab_pin.sym} 480 30 0 0 {name=l480_30 lab=R1}
C {sg13g2_pr/rppd.sym} 580 0 0 0 {name=XR2
w=0.5u
l=19.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 580 -30 0 0 {name=l580_-30 lab=R1}
C {lab_pin.sym} 580 30 0 0 {name=l580_30 lab=R2}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=XR3
w=0.5u
l=19.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -30 0 0 {name=l680_-30 lab=R2}
C {lab_pin.sym} 680 30 0 0 {name=l680_30 lab=R3}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=XR4
w=0.5u
l=19.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -30 0 0 {name=l780_-30 lab=R3}
C {lab_pin.sym} 780 30 0 0 {name=l780_30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPULL1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l20_270 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l-20_300 lab=PD}
C {lab_pin.sym} 20 330 0 0 {name=l20_330 lab=SA}
C {lab_pin.sym} 20 300 0 0 {name=l20_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MPULL2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 0 {name=l180_270 lab=SA}
C {lab_pin.sym} 140 300 0 0 {name=l140_300 lab=PD}
C {lab_pin.sym} 180 330 0 0 {name=l180_330 lab=S}
C {lab_pin.sym} 180 300 0 0 {name=l180_300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MSTART
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 0 {name=l340_270 lab=S}
C {lab_pin.sym} 300 300 0 0 {name=l300_300 lab=X}
C {lab_pin.sym} 340 330 0 0 {name=l340_330 lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l340_300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MKICK
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l500_270 lab=P}
C {lab_pin.sym} 460 300 0 0 {name=l460_300 lab=S}
C {lab_pin.sym} 500 330 0 0 {name=l500_330 lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l500_300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l20_570 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l-20_600 lab=PD}
C {lab_pin.sym} 20 630 0 0 {name=l20_630 lab=PDB}
C {lab_pin.sym} 20 600 0 0 {name=l20_600 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MPDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 570 0 0 {name=l180_570 lab=PDB}
C {lab_pin.sym} 140 600 0 0 {name=l140_600 lab=PD}
C {lab_pin.sym} 180 630 0 0 {name=l180_630 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l180_600 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MOFFP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 570 0 0 {name=l340_570 lab=VDD}
C {lab_pin.sym} 300 600 0 0 {name=l300_600 lab=PDB}
C {lab_pin.sym} 340 630 0 0 {name=l340_630 lab=P}
C {lab_pin.sym} 340 600 0 0 {name=l340_600 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MOFFY
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 0 {name=l500_570 lab=Y}
C {lab_pin.sym} 460 600 0 0 {name=l460_600 lab=PD}
C {lab_pin.sym} 500 630 0 0 {name=l500_630 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l500_600 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MOFFS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 570 0 0 {name=l660_570 lab=S}
C {lab_pin.sym} 620 600 0 0 {name=l620_600 lab=PD}
C {lab_pin.sym} 660 630 0 0 {name=l660_630 lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l660_600 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MOFFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l820_570 lab=VBN}
C {lab_pin.sym} 780 600 0 0 {name=l780_600 lab=PD}
C {lab_pin.sym} 820 630 0 0 {name=l820_630 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l820_600 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MOFFB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 570 0 0 {name=l980_570 lab=VDD}
C {lab_pin.sym} 940 600 0 0 {name=l940_600 lab=PDB}
C {lab_pin.sym} 980 630 0 0 {name=l980_630 lab=VBP}
C {lab_pin.sym} 980 600 0 0 {name=l980_600 lab=VDD}
C {mirror_trim.sym} 0 900 0 0 {name=xtrim}
C {lab_pin.sym} -80 860 0 0 {name=l-80_860 lab=P}
C {lab_pin.sym} 80 860 0 0 {name=l80_860 lab=VBN}
C {lab_pin.sym} 80 880 0 0 {name=l80_880 lab=G0}
C {lab_pin.sym} 80 900 0 0 {name=l80_900 lab=G1}
C {lab_pin.sym} 80 920 0 0 {name=l80_920 lab=G2}
C {lab_pin.sym} 0 820 0 0 {name=l0_820 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=MTRIM0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 870 0 0 {name=l340_870 lab=G0}
C {lab_pin.sym} 300 900 0 0 {name=l300_900 lab=TRIM0}
C {lab_pin.sym} 340 930 0 0 {name=l340_930 lab=VBN}
C {lab_pin.sym} 340 900 0 0 {name=l340_900 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MTRIM1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 870 0 0 {name=l500_870 lab=G1}
C {lab_pin.sym} 460 900 0 0 {name=l460_900 lab=TRIM1}
C {lab_pin.sym} 500 930 0 0 {name=l500_930 lab=VBN}
C {lab_pin.sym} 500 900 0 0 {name=l500_900 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 900 0 0 {name=MTRIM2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 870 0 0 {name=l660_870 lab=G2}
C {lab_pin.sym} 620 900 0 0 {name=l620_900 lab=TRIM2}
C {lab_pin.sym} 660 930 0 0 {name=l660_930 lab=VBN}
C {lab_pin.sym} 660 900 0 0 {name=l660_900 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MDIODEN
l=0.895u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l20_1170 lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l-20_1200 lab=VBN}
C {lab_pin.sym} 20 1230 0 0 {name=l20_1230 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l20_1200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 0 {name=MLEG
l=0.895u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1170 0 0 {name=l180_1170 lab=VBP}
C {lab_pin.sym} 140 1200 0 0 {name=l140_1200 lab=VBN}
C {lab_pin.sym} 180 1230 0 0 {name=l180_1230 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l180_1200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MDIODEP
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1170 0 0 {name=l340_1170 lab=VDD}
C {lab_pin.sym} 300 1200 0 0 {name=l300_1200 lab=VBP}
C {lab_pin.sym} 340 1230 0 0 {name=l340_1230 lab=VBP}
C {lab_pin.sym} 340 1200 0 0 {name=l340_1200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MDECAPN
l=1u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1170 0 0 {name=l500_1170 lab=VSS}
C {lab_pin.sym} 460 1200 0 0 {name=l460_1200 lab=VBN}
C {lab_pin.sym} 500 1230 0 0 {name=l500_1230 lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=l500_1200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MDECAPP
l=1u
w=44u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1170 0 0 {name=l660_1170 lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l620_1200 lab=VBP}
C {lab_pin.sym} 660 1230 0 0 {name=l660_1230 lab=VDD}
C {lab_pin.sym} 660 1200 0 0 {name=l660_1200 lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p0 lab=PD}
C {ipin.sym} -300 40 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -300 80 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=TRIM2}
C {opin.sym} -300 160 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 200 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VSS}
