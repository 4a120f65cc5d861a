v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_trim.sch : pmos trim mirror, weights IN 7, BASE 4, OUT1 1, OUT2 2, OUT4 4 on one centroid, written by mirrors.py} 0 -300 0 0 0.4 0.4 {}
T {One instance per unit transistor of the layout, row by row, with the dummy units and end fingers tied to VDD.} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD0_0
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20_-30 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l20_30 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l20_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MIN_1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l180_-30 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=IN}
C {lab_pin.sym} 180 30 0 0 {name=l180_30 lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=l180_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MBASE_1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l340_-30 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l300_0 lab=IN}
C {lab_pin.sym} 340 30 0 0 {name=l340_30 lab=BASE}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MOUT4_1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l500_-30 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l460_0 lab=IN}
C {lab_pin.sym} 500 30 0 0 {name=l500_30 lab=OUT4}
C {lab_pin.sym} 500 0 0 0 {name=l500_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MIN_2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l660_-30 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l620_0 lab=IN}
C {lab_pin.sym} 660 30 0 0 {name=l660_30 lab=IN}
C {lab_pin.sym} 660 0 0 0 {name=l660_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MOUT2_1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l820_-30 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l780_0 lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l820_30 lab=OUT2}
C {lab_pin.sym} 820 0 0 0 {name=l820_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MIN_3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l980_-30 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=IN}
C {lab_pin.sym} 980 30 0 0 {name=l980_30 lab=IN}
C {lab_pin.sym} 980 0 0 0 {name=l980_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MBASE_2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 0 {name=l1140_-30 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l1100_0 lab=IN}
C {lab_pin.sym} 1140 30 0 0 {name=l1140_30 lab=BASE}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MOUT4_2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l1300_-30 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l1260_0 lab=IN}
C {lab_pin.sym} 1300 30 0 0 {name=l1300_30 lab=OUT4}
C {lab_pin.sym} 1300 0 0 0 {name=l1300_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MIN_4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l1460_-30 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l1420_0 lab=IN}
C {lab_pin.sym} 1460 30 0 0 {name=l1460_30 lab=IN}
C {lab_pin.sym} 1460 0 0 0 {name=l1460_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MOUT1_1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l1620_-30 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l1580_0 lab=IN}
C {lab_pin.sym} 1620 30 0 0 {name=l1620_30 lab=OUT1}
C {lab_pin.sym} 1620 0 0 0 {name=l1620_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MBASE_3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 0 {name=l1780_-30 lab=VDD}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=IN}
C {lab_pin.sym} 1780 30 0 0 {name=l1780_30 lab=BASE}
C {lab_pin.sym} 1780 0 0 0 {name=l1780_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MIN_5
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 0 {name=l1940_-30 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l1900_0 lab=IN}
C {lab_pin.sym} 1940 30 0 0 {name=l1940_30 lab=IN}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MOUT4_3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l2100_-30 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l2060_0 lab=IN}
C {lab_pin.sym} 2100 30 0 0 {name=l2100_30 lab=OUT4}
C {lab_pin.sym} 2100 0 0 0 {name=l2100_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MOUT2_2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -30 0 0 {name=l2260_-30 lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l2220_0 lab=IN}
C {lab_pin.sym} 2260 30 0 0 {name=l2260_30 lab=OUT2}
C {lab_pin.sym} 2260 0 0 0 {name=l2260_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIN_6
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l2420_-30 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l2380_0 lab=IN}
C {lab_pin.sym} 2420 30 0 0 {name=l2420_30 lab=IN}
C {lab_pin.sym} 2420 0 0 0 {name=l2420_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MBASE_4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -30 0 0 {name=l2580_-30 lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=IN}
C {lab_pin.sym} 2580 30 0 0 {name=l2580_30 lab=BASE}
C {lab_pin.sym} 2580 0 0 0 {name=l2580_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MOUT4_4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 -30 0 0 {name=l2740_-30 lab=VDD}
C {lab_pin.sym} 2700 0 0 0 {name=l2700_0 lab=IN}
C {lab_pin.sym} 2740 30 0 0 {name=l2740_30 lab=OUT4}
C {lab_pin.sym} 2740 0 0 0 {name=l2740_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MIN_7
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2900 -30 0 0 {name=l2900_-30 lab=VDD}
C {lab_pin.sym} 2860 0 0 0 {name=l2860_0 lab=IN}
C {lab_pin.sym} 2900 30 0 0 {name=l2900_30 lab=IN}
C {lab_pin.sym} 2900 0 0 0 {name=l2900_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=MD0_19
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3060 -30 0 0 {name=l3060_-30 lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l3020_0 lab=VDD}
C {lab_pin.sym} 3060 30 0 0 {name=l3060_30 lab=VDD}
C {lab_pin.sym} 3060 0 0 0 {name=l3060_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=ME0_0
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 0 {name=l3220_-30 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l3180_0 lab=VDD}
C {lab_pin.sym} 3220 30 0 0 {name=l3220_30 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l3220_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=ME0_1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -30 0 0 {name=l3380_-30 lab=VDD}
C {lab_pin.sym} 3340 0 0 0 {name=l3340_0 lab=VDD}
C {lab_pin.sym} 3380 30 0 0 {name=l3380_30 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l3380_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MD1_0
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l20_270 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l-20_300 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l20_330 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l20_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MIN_8
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 0 {name=l180_270 lab=VDD}
C {lab_pin.sym} 140 300 0 0 {name=l140_300 lab=IN}
C {lab_pin.sym} 180 330 0 0 {name=l180_330 lab=IN}
C {lab_pin.sym} 180 300 0 0 {name=l180_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=MOUT4_5
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 0 {name=l340_270 lab=VDD}
C {lab_pin.sym} 300 300 0 0 {name=l300_300 lab=IN}
C {lab_pin.sym} 340 330 0 0 {name=l340_330 lab=OUT4}
C {lab_pin.sym} 340 300 0 0 {name=l340_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 300 0 0 {name=MBASE_5
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l500_270 lab=VDD}
C {lab_pin.sym} 460 300 0 0 {name=l460_300 lab=IN}
C {lab_pin.sym} 500 330 0 0 {name=l500_330 lab=BASE}
C {lab_pin.sym} 500 300 0 0 {name=l500_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=MIN_9
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 0 {name=l660_270 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l620_300 lab=IN}
C {lab_pin.sym} 660 330 0 0 {name=l660_330 lab=IN}
C {lab_pin.sym} 660 300 0 0 {name=l660_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MOUT2_3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l820_270 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l780_300 lab=IN}
C {lab_pin.sym} 820 330 0 0 {name=l820_330 lab=OUT2}
C {lab_pin.sym} 820 300 0 0 {name=l820_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MOUT4_6
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l980_270 lab=VDD}
C {lab_pin.sym} 940 300 0 0 {name=l940_300 lab=IN}
C {lab_pin.sym} 980 330 0 0 {name=l980_330 lab=OUT4}
C {lab_pin.sym} 980 300 0 0 {name=l980_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 300 0 0 {name=MIN_10
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 270 0 0 {name=l1140_270 lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l1100_300 lab=IN}
C {lab_pin.sym} 1140 330 0 0 {name=l1140_330 lab=IN}
C {lab_pin.sym} 1140 300 0 0 {name=l1140_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=MBASE_6
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 0 {name=l1300_270 lab=VDD}
C {lab_pin.sym} 1260 300 0 0 {name=l1260_300 lab=IN}
C {lab_pin.sym} 1300 330 0 0 {name=l1300_330 lab=BASE}
C {lab_pin.sym} 1300 300 0 0 {name=l1300_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MOUT1_2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 270 0 0 {name=l1460_270 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l1420_300 lab=IN}
C {lab_pin.sym} 1460 330 0 0 {name=l1460_330 lab=OUT1}
C {lab_pin.sym} 1460 300 0 0 {name=l1460_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MIN_11
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l1620_270 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l1580_300 lab=IN}
C {lab_pin.sym} 1620 330 0 0 {name=l1620_330 lab=IN}
C {lab_pin.sym} 1620 300 0 0 {name=l1620_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 300 0 0 {name=MOUT4_7
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 270 0 0 {name=l1780_270 lab=VDD}
C {lab_pin.sym} 1740 300 0 0 {name=l1740_300 lab=IN}
C {lab_pin.sym} 1780 330 0 0 {name=l1780_330 lab=OUT4}
C {lab_pin.sym} 1780 300 0 0 {name=l1780_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=MBASE_7
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 270 0 0 {name=l1940_270 lab=VDD}
C {lab_pin.sym} 1900 300 0 0 {name=l1900_300 lab=IN}
C {lab_pin.sym} 1940 330 0 0 {name=l1940_330 lab=BASE}
C {lab_pin.sym} 1940 300 0 0 {name=l1940_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=MIN_12
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 270 0 0 {name=l2100_270 lab=VDD}
C {lab_pin.sym} 2060 300 0 0 {name=l2060_300 lab=IN}
C {lab_pin.sym} 2100 330 0 0 {name=l2100_330 lab=IN}
C {lab_pin.sym} 2100 300 0 0 {name=l2100_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 0 {name=MOUT2_4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 270 0 0 {name=l2260_270 lab=VDD}
C {lab_pin.sym} 2220 300 0 0 {name=l2220_300 lab=IN}
C {lab_pin.sym} 2260 330 0 0 {name=l2260_330 lab=OUT2}
C {lab_pin.sym} 2260 300 0 0 {name=l2260_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MIN_13
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 0 {name=l2420_270 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l2380_300 lab=IN}
C {lab_pin.sym} 2420 330 0 0 {name=l2420_330 lab=IN}
C {lab_pin.sym} 2420 300 0 0 {name=l2420_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 300 0 0 {name=MOUT4_8
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 270 0 0 {name=l2580_270 lab=VDD}
C {lab_pin.sym} 2540 300 0 0 {name=l2540_300 lab=IN}
C {lab_pin.sym} 2580 330 0 0 {name=l2580_330 lab=OUT4}
C {lab_pin.sym} 2580 300 0 0 {name=l2580_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 300 0 0 {name=MBASE_8
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2740 270 0 0 {name=l2740_270 lab=VDD}
C {lab_pin.sym} 2700 300 0 0 {name=l2700_300 lab=IN}
C {lab_pin.sym} 2740 330 0 0 {name=l2740_330 lab=BASE}
C {lab_pin.sym} 2740 300 0 0 {name=l2740_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 300 0 0 {name=MIN_14
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2900 270 0 0 {name=l2900_270 lab=VDD}
C {lab_pin.sym} 2860 300 0 0 {name=l2860_300 lab=IN}
C {lab_pin.sym} 2900 330 0 0 {name=l2900_330 lab=IN}
C {lab_pin.sym} 2900 300 0 0 {name=l2900_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 300 0 0 {name=MD1_19
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3060 270 0 0 {name=l3060_270 lab=VDD}
C {lab_pin.sym} 3020 300 0 0 {name=l3020_300 lab=VDD}
C {lab_pin.sym} 3060 330 0 0 {name=l3060_330 lab=VDD}
C {lab_pin.sym} 3060 300 0 0 {name=l3060_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=ME1_0
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 270 0 0 {name=l3220_270 lab=VDD}
C {lab_pin.sym} 3180 300 0 0 {name=l3180_300 lab=VDD}
C {lab_pin.sym} 3220 330 0 0 {name=l3220_330 lab=VDD}
C {lab_pin.sym} 3220 300 0 0 {name=l3220_300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 300 0 0 {name=ME1_1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 270 0 0 {name=l3380_270 lab=VDD}
C {lab_pin.sym} 3340 300 0 0 {name=l3340_300 lab=VDD}
C {lab_pin.sym} 3380 330 0 0 {name=l3380_330 lab=VDD}
C {lab_pin.sym} 3380 300 0 0 {name=l3380_300 lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {opin.sym} -300 40 0 0 {name=p1 lab=BASE}
C {opin.sym} -300 80 0 0 {name=p2 lab=OUT1}
C {opin.sym} -300 120 0 0 {name=p3 lab=OUT2}
C {opin.sym} -300 160 0 0 {name=p4 lab=OUT4}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VDD}
