v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flop.sch : arm and stop flip-flop, written by logic.py} 0 -500 0 0 0.4 0.4 {}
T {The sampler's register with an asynchronous clear (CLR high gives Q low). It captures D on the falling edge of CKN. Sizes from jiatap/tdc/sizing.py.} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK1
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=CKN}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=C1}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNCK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l20_210 lab=C1}
C {lab_pin.sym} -20 240 0 0 {name=l-20_240 lab=CKN}
C {lab_pin.sym} 20 270 0 0 {name=l20_270 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l20_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPCK2
l=0.13u
w=0.69u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=C1}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=C2}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=MNCK2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 210 0 0 {name=l180_210 lab=C2}
C {lab_pin.sym} 140 240 0 0 {name=l140_240 lab=C1}
C {lab_pin.sym} 180 270 0 0 {name=l180_270 lab=VSS}
C {lab_pin.sym} 180 240 0 0 {name=l180_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPCK3
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=C2}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=C3}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MNCK3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 210 0 0 {name=l340_210 lab=C3}
C {lab_pin.sym} 300 240 0 0 {name=l300_240 lab=C2}
C {lab_pin.sym} 340 270 0 0 {name=l340_270 lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l340_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPIN
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l500_-30 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l460_0 lab=D}
C {lab_pin.sym} 500 30 0 0 {name=l500_30 lab=DB}
C {lab_pin.sym} 500 0 0 0 {name=l500_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 210 0 0 {name=l500_210 lab=DB}
C {lab_pin.sym} 460 240 0 0 {name=l460_240 lab=D}
C {lab_pin.sym} 500 270 0 0 {name=l500_270 lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l500_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPG1
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l660_-30 lab=DB}
C {lab_pin.sym} 620 0 0 0 {name=l620_0 lab=C3}
C {lab_pin.sym} 660 30 0 0 {name=l660_30 lab=M}
C {lab_pin.sym} 660 0 0 0 {name=l660_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MNG1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 210 0 0 {name=l660_210 lab=M}
C {lab_pin.sym} 620 240 0 0 {name=l620_240 lab=C2}
C {lab_pin.sym} 660 270 0 0 {name=l660_270 lab=DB}
C {lab_pin.sym} 660 240 0 0 {name=l660_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPMA
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l820_-30 lab=M_p}
C {lab_pin.sym} 780 0 0 0 {name=l780_0 lab=M}
C {lab_pin.sym} 820 30 0 0 {name=l820_30 lab=MB}
C {lab_pin.sym} 820 0 0 0 {name=l820_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MNMA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 210 0 0 {name=l820_210 lab=MB}
C {lab_pin.sym} 780 240 0 0 {name=l780_240 lab=M}
C {lab_pin.sym} 820 270 0 0 {name=l820_270 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l820_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPMB
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l980_-30 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=CLR}
C {lab_pin.sym} 980 30 0 0 {name=l980_30 lab=M_p}
C {lab_pin.sym} 980 0 0 0 {name=l980_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNMB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 210 0 0 {name=l980_210 lab=MB}
C {lab_pin.sym} 940 240 0 0 {name=l940_240 lab=CLR}
C {lab_pin.sym} 980 270 0 0 {name=l980_270 lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l980_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MPMF
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l1140_-30 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l1100_0 lab=MB}
C {lab_pin.sym} 1140 30 0 0 {name=l1140_30 lab=MF}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=MNMF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 210 0 0 {name=l1140_210 lab=MF}
C {lab_pin.sym} 1100 240 0 0 {name=l1100_240 lab=MB}
C {lab_pin.sym} 1140 270 0 0 {name=l1140_270 lab=VSS}
C {lab_pin.sym} 1140 240 0 0 {name=l1140_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPG2
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l1300_-30 lab=MF}
C {lab_pin.sym} 1260 0 0 0 {name=l1260_0 lab=C2}
C {lab_pin.sym} 1300 30 0 0 {name=l1300_30 lab=M}
C {lab_pin.sym} 1300 0 0 0 {name=l1300_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MNG2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 210 0 0 {name=l1300_210 lab=M}
C {lab_pin.sym} 1260 240 0 0 {name=l1260_240 lab=C3}
C {lab_pin.sym} 1300 270 0 0 {name=l1300_270 lab=MF}
C {lab_pin.sym} 1300 240 0 0 {name=l1300_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPMS
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l1460_-30 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l1420_0 lab=MB}
C {lab_pin.sym} 1460 30 0 0 {name=l1460_30 lab=MS}
C {lab_pin.sym} 1460 0 0 0 {name=l1460_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MNMS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 210 0 0 {name=l1460_210 lab=MS}
C {lab_pin.sym} 1420 240 0 0 {name=l1420_240 lab=MB}
C {lab_pin.sym} 1460 270 0 0 {name=l1460_270 lab=VSS}
C {lab_pin.sym} 1460 240 0 0 {name=l1460_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPG3
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l1620_-30 lab=MS}
C {lab_pin.sym} 1580 0 0 0 {name=l1580_0 lab=C2}
C {lab_pin.sym} 1620 30 0 0 {name=l1620_30 lab=S}
C {lab_pin.sym} 1620 0 0 0 {name=l1620_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNG3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 210 0 0 {name=l1620_210 lab=S}
C {lab_pin.sym} 1580 240 0 0 {name=l1580_240 lab=C1}
C {lab_pin.sym} 1620 270 0 0 {name=l1620_270 lab=MS}
C {lab_pin.sym} 1620 240 0 0 {name=l1620_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPSA
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 0 {name=l1780_-30 lab=S_p}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=S}
C {lab_pin.sym} 1780 30 0 0 {name=l1780_30 lab=SB}
C {lab_pin.sym} 1780 0 0 0 {name=l1780_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=MNSA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 210 0 0 {name=l1780_210 lab=SB}
C {lab_pin.sym} 1740 240 0 0 {name=l1740_240 lab=S}
C {lab_pin.sym} 1780 270 0 0 {name=l1780_270 lab=VSS}
C {lab_pin.sym} 1780 240 0 0 {name=l1780_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MPSB
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 0 {name=l1940_-30 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l1900_0 lab=CLR}
C {lab_pin.sym} 1940 30 0 0 {name=l1940_30 lab=S_p}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=MNSB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 210 0 0 {name=l1940_210 lab=SB}
C {lab_pin.sym} 1900 240 0 0 {name=l1900_240 lab=CLR}
C {lab_pin.sym} 1940 270 0 0 {name=l1940_270 lab=VSS}
C {lab_pin.sym} 1940 240 0 0 {name=l1940_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPSF
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l2100_-30 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l2060_0 lab=SB}
C {lab_pin.sym} 2100 30 0 0 {name=l2100_30 lab=SF}
C {lab_pin.sym} 2100 0 0 0 {name=l2100_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=MNSF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 210 0 0 {name=l2100_210 lab=SF}
C {lab_pin.sym} 2060 240 0 0 {name=l2060_240 lab=SB}
C {lab_pin.sym} 2100 270 0 0 {name=l2100_270 lab=VSS}
C {lab_pin.sym} 2100 240 0 0 {name=l2100_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPG4
l=0.13u
w=0.46u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -30 0 0 {name=l2260_-30 lab=SF}
C {lab_pin.sym} 2220 0 0 0 {name=l2220_0 lab=C1}
C {lab_pin.sym} 2260 30 0 0 {name=l2260_30 lab=S}
C {lab_pin.sym} 2260 0 0 0 {name=l2260_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=MNG4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 210 0 0 {name=l2260_210 lab=S}
C {lab_pin.sym} 2220 240 0 0 {name=l2220_240 lab=C2}
C {lab_pin.sym} 2260 270 0 0 {name=l2260_270 lab=SF}
C {lab_pin.sym} 2260 240 0 0 {name=l2260_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPQ
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l2420_-30 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l2380_0 lab=S}
C {lab_pin.sym} 2420 30 0 0 {name=l2420_30 lab=Q}
C {lab_pin.sym} 2420 0 0 0 {name=l2420_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MNQ
l=0.13u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 210 0 0 {name=l2420_210 lab=Q}
C {lab_pin.sym} 2380 240 0 0 {name=l2380_240 lab=S}
C {lab_pin.sym} 2420 270 0 0 {name=l2420_270 lab=VSS}
C {lab_pin.sym} 2420 240 0 0 {name=l2420_240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MPQN
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -30 0 0 {name=l2580_-30 lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=SB}
C {lab_pin.sym} 2580 30 0 0 {name=l2580_30 lab=QN}
C {lab_pin.sym} 2580 0 0 0 {name=l2580_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 240 0 0 {name=MNQN
l=0.13u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 210 0 0 {name=l2580_210 lab=QN}
C {lab_pin.sym} 2540 240 0 0 {name=l2540_240 lab=SB}
C {lab_pin.sym} 2580 270 0 0 {name=l2580_270 lab=VSS}
C {lab_pin.sym} 2580 240 0 0 {name=l2580_240 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=D}
C {ipin.sym} -300 40 0 0 {name=p1 lab=CKN}
C {ipin.sym} -300 80 0 0 {name=p2 lab=CLR}
C {opin.sym} -300 120 0 0 {name=p3 lab=Q}
C {opin.sym} -300 160 0 0 {name=p4 lab=QN}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VSS}
