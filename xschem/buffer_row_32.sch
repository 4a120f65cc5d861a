v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_32.sch : 32 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
T {Three lead stages, the replica with TAP0, the stages and two end stages.} 0 -260 0 0 0.25 0.25 {}
C {stage.sym} 0 0 0 0 {name=xl1}
C {lab_pin.sym} -60 0 0 0 {name=l-60_0 lab=IN}
C {lab_pin.sym} 60 -20 0 0 {name=l60_-20 lab=L0}
C {lab_pin.sym} 60 20 0 0 {name=l60_20 lab=TAPL1}
C {lab_pin.sym} -20 -80 0 0 {name=l-20_-80 lab=VBP}
C {lab_pin.sym} -20 80 0 0 {name=l-20_80 lab=VBN}
C {lab_pin.sym} 20 -80 0 0 {name=l20_-80 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l20_80 lab=VSS}
C {stage.sym} 200 0 0 0 {name=xl2}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=L0}
C {lab_pin.sym} 260 -20 0 0 {name=l260_-20 lab=L1}
C {lab_pin.sym} 260 20 0 0 {name=l260_20 lab=TAPL2}
C {lab_pin.sym} 180 -80 0 0 {name=l180_-80 lab=VBP}
C {lab_pin.sym} 180 80 0 0 {name=l180_80 lab=VBN}
C {lab_pin.sym} 220 -80 0 0 {name=l220_-80 lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l220_80 lab=VSS}
C {stage.sym} 400 0 0 0 {name=xl3}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=L1}
C {lab_pin.sym} 460 -20 0 0 {name=l460_-20 lab=L2}
C {lab_pin.sym} 460 20 0 0 {name=l460_20 lab=TAPL3}
C {lab_pin.sym} 380 -80 0 0 {name=l380_-80 lab=VBP}
C {lab_pin.sym} 380 80 0 0 {name=l380_80 lab=VBN}
C {lab_pin.sym} 420 -80 0 0 {name=l420_-80 lab=VDD}
C {lab_pin.sym} 420 80 0 0 {name=l420_80 lab=VSS}
C {stage.sym} 600 0 0 0 {name=x0}
C {lab_pin.sym} 540 0 0 0 {name=l540_0 lab=L2}
C {lab_pin.sym} 660 -20 0 0 {name=l660_-20 lab=L3}
C {lab_pin.sym} 660 20 0 0 {name=l660_20 lab=TAP0}
C {lab_pin.sym} 580 -80 0 0 {name=l580_-80 lab=VBP}
C {lab_pin.sym} 580 80 0 0 {name=l580_80 lab=VBN}
C {lab_pin.sym} 620 -80 0 0 {name=l620_-80 lab=VDD}
C {lab_pin.sym} 620 80 0 0 {name=l620_80 lab=VSS}
C {stage.sym} 800 0 0 0 {name=x1}
C {lab_pin.sym} 740 0 0 0 {name=l740_0 lab=L3}
C {lab_pin.sym} 860 -20 0 0 {name=l860_-20 lab=L4}
C {lab_pin.sym} 860 20 0 0 {name=l860_20 lab=TAP1}
C {lab_pin.sym} 780 -80 0 0 {name=l780_-80 lab=VBP}
C {lab_pin.sym} 780 80 0 0 {name=l780_80 lab=VBN}
C {lab_pin.sym} 820 -80 0 0 {name=l820_-80 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l820_80 lab=VSS}
C {stage.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=L4}
C {lab_pin.sym} 1060 -20 0 0 {name=l1060_-20 lab=L5}
C {lab_pin.sym} 1060 20 0 0 {name=l1060_20 lab=TAP2}
C {lab_pin.sym} 980 -80 0 0 {name=l980_-80 lab=VBP}
C {lab_pin.sym} 980 80 0 0 {name=l980_80 lab=VBN}
C {lab_pin.sym} 1020 -80 0 0 {name=l1020_-80 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l1020_80 lab=VSS}
C {stage.sym} 1200 0 0 0 {name=x3}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=L5}
C {lab_pin.sym} 1260 -20 0 0 {name=l1260_-20 lab=L6}
C {lab_pin.sym} 1260 20 0 0 {name=l1260_20 lab=TAP3}
C {lab_pin.sym} 1180 -80 0 0 {name=l1180_-80 lab=VBP}
C {lab_pin.sym} 1180 80 0 0 {name=l1180_80 lab=VBN}
C {lab_pin.sym} 1220 -80 0 0 {name=l1220_-80 lab=VDD}
C {lab_pin.sym} 1220 80 0 0 {name=l1220_80 lab=VSS}
C {stage.sym} 1400 0 0 0 {name=x4}
C {lab_pin.sym} 1340 0 0 0 {name=l1340_0 lab=L6}
C {lab_pin.sym} 1460 -20 0 0 {name=l1460_-20 lab=L7}
C {lab_pin.sym} 1460 20 0 0 {name=l1460_20 lab=TAP4}
C {lab_pin.sym} 1380 -80 0 0 {name=l1380_-80 lab=VBP}
C {lab_pin.sym} 1380 80 0 0 {name=l1380_80 lab=VBN}
C {lab_pin.sym} 1420 -80 0 0 {name=l1420_-80 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l1420_80 lab=VSS}
C {stage.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=L7}
C {lab_pin.sym} 1660 -20 0 0 {name=l1660_-20 lab=L8}
C {lab_pin.sym} 1660 20 0 0 {name=l1660_20 lab=TAP5}
C {lab_pin.sym} 1580 -80 0 0 {name=l1580_-80 lab=VBP}
C {lab_pin.sym} 1580 80 0 0 {name=l1580_80 lab=VBN}
C {lab_pin.sym} 1620 -80 0 0 {name=l1620_-80 lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l1620_80 lab=VSS}
C {stage.sym} 1800 0 0 0 {name=x6}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=L8}
C {lab_pin.sym} 1860 -20 0 0 {name=l1860_-20 lab=L9}
C {lab_pin.sym} 1860 20 0 0 {name=l1860_20 lab=TAP6}
C {lab_pin.sym} 1780 -80 0 0 {name=l1780_-80 lab=VBP}
C {lab_pin.sym} 1780 80 0 0 {name=l1780_80 lab=VBN}
C {lab_pin.sym} 1820 -80 0 0 {name=l1820_-80 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l1820_80 lab=VSS}
C {stage.sym} 2000 0 0 0 {name=x7}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=L9}
C {lab_pin.sym} 2060 -20 0 0 {name=l2060_-20 lab=L10}
C {lab_pin.sym} 2060 20 0 0 {name=l2060_20 lab=TAP7}
C {lab_pin.sym} 1980 -80 0 0 {name=l1980_-80 lab=VBP}
C {lab_pin.sym} 1980 80 0 0 {name=l1980_80 lab=VBN}
C {lab_pin.sym} 2020 -80 0 0 {name=l2020_-80 lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l2020_80 lab=VSS}
C {stage.sym} 2200 0 0 0 {name=x8}
C {lab_pin.sym} 2140 0 0 0 {name=l2140_0 lab=L10}
C {lab_pin.sym} 2260 -20 0 0 {name=l2260_-20 lab=L11}
C {lab_pin.sym} 2260 20 0 0 {name=l2260_20 lab=TAP8}
C {lab_pin.sym} 2180 -80 0 0 {name=l2180_-80 lab=VBP}
C {lab_pin.sym} 2180 80 0 0 {name=l2180_80 lab=VBN}
C {lab_pin.sym} 2220 -80 0 0 {name=l2220_-80 lab=VDD}
C {lab_pin.sym} 2220 80 0 0 {name=l2220_80 lab=VSS}
C {stage.sym} 2400 0 0 0 {name=x9}
C {lab_pin.sym} 2340 0 0 0 {name=l2340_0 lab=L11}
C {lab_pin.sym} 2460 -20 0 0 {name=l2460_-20 lab=L12}
C {lab_pin.sym} 2460 20 0 0 {name=l2460_20 lab=TAP9}
C {lab_pin.sym} 2380 -80 0 0 {name=l2380_-80 lab=VBP}
C {lab_pin.sym} 2380 80 0 0 {name=l2380_80 lab=VBN}
C {lab_pin.sym} 2420 -80 0 0 {name=l2420_-80 lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l2420_80 lab=VSS}
C {stage.sym} 2600 0 0 0 {name=x10}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=L12}
C {lab_pin.sym} 2660 -20 0 0 {name=l2660_-20 lab=L13}
C {lab_pin.sym} 2660 20 0 0 {name=l2660_20 lab=TAP10}
C {lab_pin.sym} 2580 -80 0 0 {name=l2580_-80 lab=VBP}
C {lab_pin.sym} 2580 80 0 0 {name=l2580_80 lab=VBN}
C {lab_pin.sym} 2620 -80 0 0 {name=l2620_-80 lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l2620_80 lab=VSS}
C {stage.sym} 2800 0 0 0 {name=x11}
C {lab_pin.sym} 2740 0 0 0 {name=l2740_0 lab=L13}
C {lab_pin.sym} 2860 -20 0 0 {name=l2860_-20 lab=L14}
C {lab_pin.sym} 2860 20 0 0 {name=l2860_20 lab=TAP11}
C {lab_pin.sym} 2780 -80 0 0 {name=l2780_-80 lab=VBP}
C {lab_pin.sym} 2780 80 0 0 {name=l2780_80 lab=VBN}
C {lab_pin.sym} 2820 -80 0 0 {name=l2820_-80 lab=VDD}
C {lab_pin.sym} 2820 80 0 0 {name=l2820_80 lab=VSS}
C {stage.sym} 3000 0 0 0 {name=x12}
C {lab_pin.sym} 2940 0 0 0 {name=l2940_0 lab=L14}
C {lab_pin.sym} 3060 -20 0 0 {name=l3060_-20 lab=L15}
C {lab_pin.sym} 3060 20 0 0 {name=l3060_20 lab=TAP12}
C {lab_pin.sym} 2980 -80 0 0 {name=l2980_-80 lab=VBP}
C {lab_pin.sym} 2980 80 0 0 {name=l2980_80 lab=VBN}
C {lab_pin.sym} 3020 -80 0 0 {name=l3020_-80 lab=VDD}
C {lab_pin.sym} 3020 80 0 0 {name=l3020_80 lab=VSS}
C {stage.sym} 3200 0 0 0 {name=x13}
C {lab_pin.sym} 3140 0 0 0 {name=l3140_0 lab=L15}
C {lab_pin.sym} 3260 -20 0 0 {name=l3260_-20 lab=L16}
C {lab_pin.sym} 3260 20 0 0 {name=l3260_20 lab=TAP13}
C {lab_pin.sym} 3180 -80 0 0 {name=l3180_-80 lab=VBP}
C {lab_pin.sym} 3180 80 0 0 {name=l3180_80 lab=VBN}
C {lab_pin.sym} 3220 -80 0 0 {name=l3220_-80 lab=VDD}
C {lab_pin.sym} 3220 80 0 0 {name=l3220_80 lab=VSS}
C {stage.sym} 3400 0 0 0 {name=x14}
C {lab_pin.sym} 3340 0 0 0 {name=l3340_0 lab=L16}
C {lab_pin.sym} 3460 -20 0 0 {name=l3460_-20 lab=L17}
C {lab_pin.sym} 3460 20 0 0 {name=l3460_20 lab=TAP14}
C {lab_pin.sym} 3380 -80 0 0 {name=l3380_-80 lab=VBP}
C {lab_pin.sym} 3380 80 0 0 {name=l3380_80 lab=VBN}
C {lab_pin.sym} 3420 -80 0 0 {name=l3420_-80 lab=VDD}
C {lab_pin.sym} 3420 80 0 0 {name=l3420_80 lab=VSS}
C {stage.sym} 3600 0 0 0 {name=x15}
C {lab_pin.sym} 3540 0 0 0 {name=l3540_0 lab=L17}
C {lab_pin.sym} 3660 -20 0 0 {name=l3660_-20 lab=L18}
C {lab_pin.sym} 3660 20 0 0 {name=l3660_20 lab=TAP15}
C {lab_pin.sym} 3580 -80 0 0 {name=l3580_-80 lab=VBP}
C {lab_pin.sym} 3580 80 0 0 {name=l3580_80 lab=VBN}
C {lab_pin.sym} 3620 -80 0 0 {name=l3620_-80 lab=VDD}
C {lab_pin.sym} 3620 80 0 0 {name=l3620_80 lab=VSS}
C {stage.sym} 3800 0 0 0 {name=x16}
C {lab_pin.sym} 3740 0 0 0 {name=l3740_0 lab=L18}
C {lab_pin.sym} 3860 -20 0 0 {name=l3860_-20 lab=L19}
C {lab_pin.sym} 3860 20 0 0 {name=l3860_20 lab=TAP16}
C {lab_pin.sym} 3780 -80 0 0 {name=l3780_-80 lab=VBP}
C {lab_pin.sym} 3780 80 0 0 {name=l3780_80 lab=VBN}
C {lab_pin.sym} 3820 -80 0 0 {name=l3820_-80 lab=VDD}
C {lab_pin.sym} 3820 80 0 0 {name=l3820_80 lab=VSS}
C {stage.sym} 4000 0 0 0 {name=x17}
C {lab_pin.sym} 3940 0 0 0 {name=l3940_0 lab=L19}
C {lab_pin.sym} 4060 -20 0 0 {name=l4060_-20 lab=L20}
C {lab_pin.sym} 4060 20 0 0 {name=l4060_20 lab=TAP17}
C {lab_pin.sym} 3980 -80 0 0 {name=l3980_-80 lab=VBP}
C {lab_pin.sym} 3980 80 0 0 {name=l3980_80 lab=VBN}
C {lab_pin.sym} 4020 -80 0 0 {name=l4020_-80 lab=VDD}
C {lab_pin.sym} 4020 80 0 0 {name=l4020_80 lab=VSS}
C {stage.sym} 4200 0 0 0 {name=x18}
C {lab_pin.sym} 4140 0 0 0 {name=l4140_0 lab=L20}
C {lab_pin.sym} 4260 -20 0 0 {name=l4260_-20 lab=L21}
C {lab_pin.sym} 4260 20 0 0 {name=l4260_20 lab=TAP18}
C {lab_pin.sym} 4180 -80 0 0 {name=l4180_-80 lab=VBP}
C {lab_pin.sym} 4180 80 0 0 {name=l4180_80 lab=VBN}
C {lab_pin.sym} 4220 -80 0 0 {name=l4220_-80 lab=VDD}
C {lab_pin.sym} 4220 80 0 0 {name=l4220_80 lab=VSS}
C {stage.sym} 4400 0 0 0 {name=x19}
C {lab_pin.sym} 4340 0 0 0 {name=l4340_0 lab=L21}
C {lab_pin.sym} 4460 -20 0 0 {name=l4460_-20 lab=L22}
C {lab_pin.sym} 4460 20 0 0 {name=l4460_20 lab=TAP19}
C {lab_pin.sym} 4380 -80 0 0 {name=l4380_-80 lab=VBP}
C {lab_pin.sym} 4380 80 0 0 {name=l4380_80 lab=VBN}
C {lab_pin.sym} 4420 -80 0 0 {name=l4420_-80 lab=VDD}
C {lab_pin.sym} 4420 80 0 0 {name=l4420_80 lab=VSS}
C {stage.sym} 4600 0 0 0 {name=x20}
C {lab_pin.sym} 4540 0 0 0 {name=l4540_0 lab=L22}
C {lab_pin.sym} 4660 -20 0 0 {name=l4660_-20 lab=L23}
C {lab_pin.sym} 4660 20 0 0 {name=l4660_20 lab=TAP20}
C {lab_pin.sym} 4580 -80 0 0 {name=l4580_-80 lab=VBP}
C {lab_pin.sym} 4580 80 0 0 {name=l4580_80 lab=VBN}
C {lab_pin.sym} 4620 -80 0 0 {name=l4620_-80 lab=VDD}
C {lab_pin.sym} 4620 80 0 0 {name=l4620_80 lab=VSS}
C {stage.sym} 4800 0 0 0 {name=x21}
C {lab_pin.sym} 4740 0 0 0 {name=l4740_0 lab=L23}
C {lab_pin.sym} 4860 -20 0 0 {name=l4860_-20 lab=L24}
C {lab_pin.sym} 4860 20 0 0 {name=l4860_20 lab=TAP21}
C {lab_pin.sym} 4780 -80 0 0 {name=l4780_-80 lab=VBP}
C {lab_pin.sym} 4780 80 0 0 {name=l4780_80 lab=VBN}
C {lab_pin.sym} 4820 -80 0 0 {name=l4820_-80 lab=VDD}
C {lab_pin.sym} 4820 80 0 0 {name=l4820_80 lab=VSS}
C {stage.sym} 5000 0 0 0 {name=x22}
C {lab_pin.sym} 4940 0 0 0 {name=l4940_0 lab=L24}
C {lab_pin.sym} 5060 -20 0 0 {name=l5060_-20 lab=L25}
C {lab_pin.sym} 5060 20 0 0 {name=l5060_20 lab=TAP22}
C {lab_pin.sym} 4980 -80 0 0 {name=l4980_-80 lab=VBP}
C {lab_pin.sym} 4980 80 0 0 {name=l4980_80 lab=VBN}
C {lab_pin.sym} 5020 -80 0 0 {name=l5020_-80 lab=VDD}
C {lab_pin.sym} 5020 80 0 0 {name=l5020_80 lab=VSS}
C {stage.sym} 5200 0 0 0 {name=x23}
C {lab_pin.sym} 5140 0 0 0 {name=l5140_0 lab=L25}
C {lab_pin.sym} 5260 -20 0 0 {name=l5260_-20 lab=L26}
C {lab_pin.sym} 5260 20 0 0 {name=l5260_20 lab=TAP23}
C {lab_pin.sym} 5180 -80 0 0 {name=l5180_-80 lab=VBP}
C {lab_pin.sym} 5180 80 0 0 {name=l5180_80 lab=VBN}
C {lab_pin.sym} 5220 -80 0 0 {name=l5220_-80 lab=VDD}
C {lab_pin.sym} 5220 80 0 0 {name=l5220_80 lab=VSS}
C {stage.sym} 5400 0 0 0 {name=x24}
C {lab_pin.sym} 5340 0 0 0 {name=l5340_0 lab=L26}
C {lab_pin.sym} 5460 -20 0 0 {name=l5460_-20 lab=L27}
C {lab_pin.sym} 5460 20 0 0 {name=l5460_20 lab=TAP24}
C {lab_pin.sym} 5380 -80 0 0 {name=l5380_-80 lab=VBP}
C {lab_pin.sym} 5380 80 0 0 {name=l5380_80 lab=VBN}
C {lab_pin.sym} 5420 -80 0 0 {name=l5420_-80 lab=VDD}
C {lab_pin.sym} 5420 80 0 0 {name=l5420_80 lab=VSS}
C {stage.sym} 5600 0 0 0 {name=x25}
C {lab_pin.sym} 5540 0 0 0 {name=l5540_0 lab=L27}
C {lab_pin.sym} 5660 -20 0 0 {name=l5660_-20 lab=L28}
C {lab_pin.sym} 5660 20 0 0 {name=l5660_20 lab=TAP25}
C {lab_pin.sym} 5580 -80 0 0 {name=l5580_-80 lab=VBP}
C {lab_pin.sym} 5580 80 0 0 {name=l5580_80 lab=VBN}
C {lab_pin.sym} 5620 -80 0 0 {name=l5620_-80 lab=VDD}
C {lab_pin.sym} 5620 80 0 0 {name=l5620_80 lab=VSS}
C {stage.sym} 5800 0 0 0 {name=x26}
C {lab_pin.sym} 5740 0 0 0 {name=l5740_0 lab=L28}
C {lab_pin.sym} 5860 -20 0 0 {name=l5860_-20 lab=L29}
C {lab_pin.sym} 5860 20 0 0 {name=l5860_20 lab=TAP26}
C {lab_pin.sym} 5780 -80 0 0 {name=l5780_-80 lab=VBP}
C {lab_pin.sym} 5780 80 0 0 {name=l5780_80 lab=VBN}
C {lab_pin.sym} 5820 -80 0 0 {name=l5820_-80 lab=VDD}
C {lab_pin.sym} 5820 80 0 0 {name=l5820_80 lab=VSS}
C {stage.sym} 6000 0 0 0 {name=x27}
C {lab_pin.sym} 5940 0 0 0 {name=l5940_0 lab=L29}
C {lab_pin.sym} 6060 -20 0 0 {name=l6060_-20 lab=L30}
C {lab_pin.sym} 6060 20 0 0 {name=l6060_20 lab=TAP27}
C {lab_pin.sym} 5980 -80 0 0 {name=l5980_-80 lab=VBP}
C {lab_pin.sym} 5980 80 0 0 {name=l5980_80 lab=VBN}
C {lab_pin.sym} 6020 -80 0 0 {name=l6020_-80 lab=VDD}
C {lab_pin.sym} 6020 80 0 0 {name=l6020_80 lab=VSS}
C {stage.sym} 6200 0 0 0 {name=x28}
C {lab_pin.sym} 6140 0 0 0 {name=l6140_0 lab=L30}
C {lab_pin.sym} 6260 -20 0 0 {name=l6260_-20 lab=L31}
C {lab_pin.sym} 6260 20 0 0 {name=l6260_20 lab=TAP28}
C {lab_pin.sym} 6180 -80 0 0 {name=l6180_-80 lab=VBP}
C {lab_pin.sym} 6180 80 0 0 {name=l6180_80 lab=VBN}
C {lab_pin.sym} 6220 -80 0 0 {name=l6220_-80 lab=VDD}
C {lab_pin.sym} 6220 80 0 0 {name=l6220_80 lab=VSS}
C {stage.sym} 6400 0 0 0 {name=x29}
C {lab_pin.sym} 6340 0 0 0 {name=l6340_0 lab=L31}
C {lab_pin.sym} 6460 -20 0 0 {name=l6460_-20 lab=L32}
C {lab_pin.sym} 6460 20 0 0 {name=l6460_20 lab=TAP29}
C {lab_pin.sym} 6380 -80 0 0 {name=l6380_-80 lab=VBP}
C {lab_pin.sym} 6380 80 0 0 {name=l6380_80 lab=VBN}
C {lab_pin.sym} 6420 -80 0 0 {name=l6420_-80 lab=VDD}
C {lab_pin.sym} 6420 80 0 0 {name=l6420_80 lab=VSS}
C {stage.sym} 6600 0 0 0 {name=x30}
C {lab_pin.sym} 6540 0 0 0 {name=l6540_0 lab=L32}
C {lab_pin.sym} 6660 -20 0 0 {name=l6660_-20 lab=L33}
C {lab_pin.sym} 6660 20 0 0 {name=l6660_20 lab=TAP30}
C {lab_pin.sym} 6580 -80 0 0 {name=l6580_-80 lab=VBP}
C {lab_pin.sym} 6580 80 0 0 {name=l6580_80 lab=VBN}
C {lab_pin.sym} 6620 -80 0 0 {name=l6620_-80 lab=VDD}
C {lab_pin.sym} 6620 80 0 0 {name=l6620_80 lab=VSS}
C {stage.sym} 6800 0 0 0 {name=x31}
C {lab_pin.sym} 6740 0 0 0 {name=l6740_0 lab=L33}
C {lab_pin.sym} 6860 -20 0 0 {name=l6860_-20 lab=L34}
C {lab_pin.sym} 6860 20 0 0 {name=l6860_20 lab=TAP31}
C {lab_pin.sym} 6780 -80 0 0 {name=l6780_-80 lab=VBP}
C {lab_pin.sym} 6780 80 0 0 {name=l6780_80 lab=VBN}
C {lab_pin.sym} 6820 -80 0 0 {name=l6820_-80 lab=VDD}
C {lab_pin.sym} 6820 80 0 0 {name=l6820_80 lab=VSS}
C {stage.sym} 7000 0 0 0 {name=x32}
C {lab_pin.sym} 6940 0 0 0 {name=l6940_0 lab=L34}
C {lab_pin.sym} 7060 -20 0 0 {name=l7060_-20 lab=L35}
C {lab_pin.sym} 7060 20 0 0 {name=l7060_20 lab=TAP32}
C {lab_pin.sym} 6980 -80 0 0 {name=l6980_-80 lab=VBP}
C {lab_pin.sym} 6980 80 0 0 {name=l6980_80 lab=VBN}
C {lab_pin.sym} 7020 -80 0 0 {name=l7020_-80 lab=VDD}
C {lab_pin.sym} 7020 80 0 0 {name=l7020_80 lab=VSS}
C {stage.sym} 7200 0 0 0 {name=xe1}
C {lab_pin.sym} 7140 0 0 0 {name=l7140_0 lab=L35}
C {lab_pin.sym} 7260 -20 0 0 {name=l7260_-20 lab=L36}
C {lab_pin.sym} 7260 20 0 0 {name=l7260_20 lab=TAPE1}
C {lab_pin.sym} 7180 -80 0 0 {name=l7180_-80 lab=VBP}
C {lab_pin.sym} 7180 80 0 0 {name=l7180_80 lab=VBN}
C {lab_pin.sym} 7220 -80 0 0 {name=l7220_-80 lab=VDD}
C {lab_pin.sym} 7220 80 0 0 {name=l7220_80 lab=VSS}
C {stage.sym} 7400 0 0 0 {name=xe2}
C {lab_pin.sym} 7340 0 0 0 {name=l7340_0 lab=L36}
C {lab_pin.sym} 7460 -20 0 0 {name=l7460_-20 lab=L37}
C {lab_pin.sym} 7460 20 0 0 {name=l7460_20 lab=TAPE2}
C {lab_pin.sym} 7380 -80 0 0 {name=l7380_-80 lab=VBP}
C {lab_pin.sym} 7380 80 0 0 {name=l7380_80 lab=VBN}
C {lab_pin.sym} 7420 -80 0 0 {name=l7420_-80 lab=VDD}
C {lab_pin.sym} 7420 80 0 0 {name=l7420_80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 200 0 0 {name=MD0
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7620 170 0 0 {name=l7620_170 lab=VDD}
C {lab_pin.sym} 7580 200 0 0 {name=l7580_200 lab=VDD}
C {lab_pin.sym} 7620 230 0 0 {name=l7620_230 lab=VDD}
C {lab_pin.sym} 7620 200 0 0 {name=l7620_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 200 0 0 {name=MD1
l=0.895u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7820 170 0 0 {name=l7820_170 lab=VDD}
C {lab_pin.sym} 7780 200 0 0 {name=l7780_200 lab=VDD}
C {lab_pin.sym} 7820 230 0 0 {name=l7820_230 lab=VDD}
C {lab_pin.sym} 7820 200 0 0 {name=l7820_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 200 0 0 {name=MD2
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8020 170 0 0 {name=l8020_170 lab=VDD}
C {lab_pin.sym} 7980 200 0 0 {name=l7980_200 lab=VDD}
C {lab_pin.sym} 8020 230 0 0 {name=l8020_230 lab=VDD}
C {lab_pin.sym} 8020 200 0 0 {name=l8020_200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 200 0 0 {name=MD3
l=0.13u
w=0.775u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8220 170 0 0 {name=l8220_170 lab=VDD}
C {lab_pin.sym} 8180 200 0 0 {name=l8180_200 lab=VDD}
C {lab_pin.sym} 8220 230 0 0 {name=l8220_230 lab=VDD}
C {lab_pin.sym} 8220 200 0 0 {name=l8220_200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 200 0 0 {name=MD4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8420 170 0 0 {name=l8420_170 lab=VSS}
C {lab_pin.sym} 8380 200 0 0 {name=l8380_200 lab=VSS}
C {lab_pin.sym} 8420 230 0 0 {name=l8420_230 lab=VSS}
C {lab_pin.sym} 8420 200 0 0 {name=l8420_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 200 0 0 {name=MD5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8620 170 0 0 {name=l8620_170 lab=VSS}
C {lab_pin.sym} 8580 200 0 0 {name=l8580_200 lab=VSS}
C {lab_pin.sym} 8620 230 0 0 {name=l8620_230 lab=VSS}
C {lab_pin.sym} 8620 200 0 0 {name=l8620_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 200 0 0 {name=MD6
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8820 170 0 0 {name=l8820_170 lab=VSS}
C {lab_pin.sym} 8780 200 0 0 {name=l8780_200 lab=VSS}
C {lab_pin.sym} 8820 230 0 0 {name=l8820_230 lab=VSS}
C {lab_pin.sym} 8820 200 0 0 {name=l8820_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 200 0 0 {name=MD7
l=0.895u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9020 170 0 0 {name=l9020_170 lab=VSS}
C {lab_pin.sym} 8980 200 0 0 {name=l8980_200 lab=VSS}
C {lab_pin.sym} 9020 230 0 0 {name=l9020_230 lab=VSS}
C {lab_pin.sym} 9020 200 0 0 {name=l9020_200 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBP}
C {ipin.sym} -300 80 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VSS}
C {opin.sym} -300 200 0 0 {name=p5 lab=TAP0}
C {opin.sym} -300 240 0 0 {name=p6 lab=TAP1}
C {opin.sym} -300 280 0 0 {name=p7 lab=TAP2}
C {opin.sym} -300 320 0 0 {name=p8 lab=TAP3}
C {opin.sym} -300 360 0 0 {name=p9 lab=TAP4}
C {opin.sym} -300 400 0 0 {name=p10 lab=TAP5}
C {opin.sym} -300 440 0 0 {name=p11 lab=TAP6}
C {opin.sym} -300 480 0 0 {name=p12 lab=TAP7}
C {opin.sym} -300 520 0 0 {name=p13 lab=TAP8}
C {opin.sym} -300 560 0 0 {name=p14 lab=TAP9}
C {opin.sym} -300 600 0 0 {name=p15 lab=TAP10}
C {opin.sym} -300 640 0 0 {name=p16 lab=TAP11}
C {opin.sym} -300 680 0 0 {name=p17 lab=TAP12}
C {opin.sym} -300 720 0 0 {name=p18 lab=TAP13}
C {opin.sym} -300 760 0 0 {name=p19 lab=TAP14}
C {opin.sym} -300 800 0 0 {name=p20 lab=TAP15}
C {opin.sym} -300 840 0 0 {name=p21 lab=TAP16}
C {opin.sym} -300 880 0 0 {name=p22 lab=TAP17}
C {opin.sym} -300 920 0 0 {name=p23 lab=TAP18}
C {opin.sym} -300 960 0 0 {name=p24 lab=TAP19}
C {opin.sym} -300 1000 0 0 {name=p25 lab=TAP20}
C {opin.sym} -300 1040 0 0 {name=p26 lab=TAP21}
C {opin.sym} -300 1080 0 0 {name=p27 lab=TAP22}
C {opin.sym} -300 1120 0 0 {name=p28 lab=TAP23}
C {opin.sym} -300 1160 0 0 {name=p29 lab=TAP24}
C {opin.sym} -300 1200 0 0 {name=p30 lab=TAP25}
C {opin.sym} -300 1240 0 0 {name=p31 lab=TAP26}
C {opin.sym} -300 1280 0 0 {name=p32 lab=TAP27}
C {opin.sym} -300 1320 0 0 {name=p33 lab=TAP28}
C {opin.sym} -300 1360 0 0 {name=p34 lab=TAP29}
C {opin.sym} -300 1400 0 0 {name=p35 lab=TAP30}
C {opin.sym} -300 1440 0 0 {name=p36 lab=TAP31}
C {opin.sym} -300 1480 0 0 {name=p37 lab=TAP32}
