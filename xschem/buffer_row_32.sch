v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_row_32.sch : 32 delay stages, written by rows.py} 0 -300 0 0 0.4 0.4 {}
T {Stage 0 is the input replica and the last stage the end load.} 0 -260 0 0 0.25 0.25 {}
C {stage.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l-60_0 lab=IN}
C {lab_pin.sym} 60 -20 0 0 {name=l60_-20 lab=L0}
C {lab_pin.sym} 60 20 0 0 {name=l60_20 lab=TAP0}
C {lab_pin.sym} -20 80 0 0 {name=l-20_80 lab=VBN}
C {lab_pin.sym} 0 -80 0 0 {name=l0_-80 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l20_80 lab=VSS}
C {lab_pin.sym} -60 -40 0 0 {name=l-60_-40 lab=VDD}
C {lab_pin.sym} -60 40 0 0 {name=l-60_40 lab=VSS}
C {stage.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 0 0 0 {name=l140_0 lab=L0}
C {lab_pin.sym} 260 -20 0 0 {name=l260_-20 lab=L1}
C {lab_pin.sym} 260 20 0 0 {name=l260_20 lab=TAP1}
C {lab_pin.sym} 180 80 0 0 {name=l180_80 lab=VBN}
C {lab_pin.sym} 200 -80 0 0 {name=l200_-80 lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l220_80 lab=VSS}
C {lab_pin.sym} 140 -40 0 0 {name=l140_-40 lab=TAP0}
C {lab_pin.sym} 140 40 0 0 {name=l140_40 lab=TAP0}
C {stage.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l340_0 lab=L1}
C {lab_pin.sym} 460 -20 0 0 {name=l460_-20 lab=L2}
C {lab_pin.sym} 460 20 0 0 {name=l460_20 lab=TAP2}
C {lab_pin.sym} 380 80 0 0 {name=l380_80 lab=VBN}
C {lab_pin.sym} 400 -80 0 0 {name=l400_-80 lab=VDD}
C {lab_pin.sym} 420 80 0 0 {name=l420_80 lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l340_-40 lab=TAP1}
C {lab_pin.sym} 340 40 0 0 {name=l340_40 lab=TAP1}
C {stage.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=l540_0 lab=L2}
C {lab_pin.sym} 660 -20 0 0 {name=l660_-20 lab=L3}
C {lab_pin.sym} 660 20 0 0 {name=l660_20 lab=TAP3}
C {lab_pin.sym} 580 80 0 0 {name=l580_80 lab=VBN}
C {lab_pin.sym} 600 -80 0 0 {name=l600_-80 lab=VDD}
C {lab_pin.sym} 620 80 0 0 {name=l620_80 lab=VSS}
C {lab_pin.sym} 540 -40 0 0 {name=l540_-40 lab=TAP2}
C {lab_pin.sym} 540 40 0 0 {name=l540_40 lab=TAP2}
C {stage.sym} 800 0 0 0 {name=x4}
C {lab_pin.sym} 740 0 0 0 {name=l740_0 lab=L3}
C {lab_pin.sym} 860 -20 0 0 {name=l860_-20 lab=L4}
C {lab_pin.sym} 860 20 0 0 {name=l860_20 lab=TAP4}
C {lab_pin.sym} 780 80 0 0 {name=l780_80 lab=VBN}
C {lab_pin.sym} 800 -80 0 0 {name=l800_-80 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l820_80 lab=VSS}
C {lab_pin.sym} 740 -40 0 0 {name=l740_-40 lab=TAP3}
C {lab_pin.sym} 740 40 0 0 {name=l740_40 lab=TAP3}
C {stage.sym} 1000 0 0 0 {name=x5}
C {lab_pin.sym} 940 0 0 0 {name=l940_0 lab=L4}
C {lab_pin.sym} 1060 -20 0 0 {name=l1060_-20 lab=L5}
C {lab_pin.sym} 1060 20 0 0 {name=l1060_20 lab=TAP5}
C {lab_pin.sym} 980 80 0 0 {name=l980_80 lab=VBN}
C {lab_pin.sym} 1000 -80 0 0 {name=l1000_-80 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l1020_80 lab=VSS}
C {lab_pin.sym} 940 -40 0 0 {name=l940_-40 lab=TAP4}
C {lab_pin.sym} 940 40 0 0 {name=l940_40 lab=TAP4}
C {stage.sym} 1200 0 0 0 {name=x6}
C {lab_pin.sym} 1140 0 0 0 {name=l1140_0 lab=L5}
C {lab_pin.sym} 1260 -20 0 0 {name=l1260_-20 lab=L6}
C {lab_pin.sym} 1260 20 0 0 {name=l1260_20 lab=TAP6}
C {lab_pin.sym} 1180 80 0 0 {name=l1180_80 lab=VBN}
C {lab_pin.sym} 1200 -80 0 0 {name=l1200_-80 lab=VDD}
C {lab_pin.sym} 1220 80 0 0 {name=l1220_80 lab=VSS}
C {lab_pin.sym} 1140 -40 0 0 {name=l1140_-40 lab=TAP5}
C {lab_pin.sym} 1140 40 0 0 {name=l1140_40 lab=TAP5}
C {stage.sym} 1400 0 0 0 {name=x7}
C {lab_pin.sym} 1340 0 0 0 {name=l1340_0 lab=L6}
C {lab_pin.sym} 1460 -20 0 0 {name=l1460_-20 lab=L7}
C {lab_pin.sym} 1460 20 0 0 {name=l1460_20 lab=TAP7}
C {lab_pin.sym} 1380 80 0 0 {name=l1380_80 lab=VBN}
C {lab_pin.sym} 1400 -80 0 0 {name=l1400_-80 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l1420_80 lab=VSS}
C {lab_pin.sym} 1340 -40 0 0 {name=l1340_-40 lab=TAP6}
C {lab_pin.sym} 1340 40 0 0 {name=l1340_40 lab=TAP6}
C {stage.sym} 1600 0 0 0 {name=x8}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=L7}
C {lab_pin.sym} 1660 -20 0 0 {name=l1660_-20 lab=L8}
C {lab_pin.sym} 1660 20 0 0 {name=l1660_20 lab=TAP8}
C {lab_pin.sym} 1580 80 0 0 {name=l1580_80 lab=VBN}
C {lab_pin.sym} 1600 -80 0 0 {name=l1600_-80 lab=VDD}
C {lab_pin.sym} 1620 80 0 0 {name=l1620_80 lab=VSS}
C {lab_pin.sym} 1540 -40 0 0 {name=l1540_-40 lab=TAP7}
C {lab_pin.sym} 1540 40 0 0 {name=l1540_40 lab=TAP7}
C {stage.sym} 1800 0 0 0 {name=x9}
C {lab_pin.sym} 1740 0 0 0 {name=l1740_0 lab=L8}
C {lab_pin.sym} 1860 -20 0 0 {name=l1860_-20 lab=L9}
C {lab_pin.sym} 1860 20 0 0 {name=l1860_20 lab=TAP9}
C {lab_pin.sym} 1780 80 0 0 {name=l1780_80 lab=VBN}
C {lab_pin.sym} 1800 -80 0 0 {name=l1800_-80 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l1820_80 lab=VSS}
C {lab_pin.sym} 1740 -40 0 0 {name=l1740_-40 lab=TAP8}
C {lab_pin.sym} 1740 40 0 0 {name=l1740_40 lab=TAP8}
C {stage.sym} 2000 0 0 0 {name=x10}
C {lab_pin.sym} 1940 0 0 0 {name=l1940_0 lab=L9}
C {lab_pin.sym} 2060 -20 0 0 {name=l2060_-20 lab=L10}
C {lab_pin.sym} 2060 20 0 0 {name=l2060_20 lab=TAP10}
C {lab_pin.sym} 1980 80 0 0 {name=l1980_80 lab=VBN}
C {lab_pin.sym} 2000 -80 0 0 {name=l2000_-80 lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l2020_80 lab=VSS}
C {lab_pin.sym} 1940 -40 0 0 {name=l1940_-40 lab=TAP9}
C {lab_pin.sym} 1940 40 0 0 {name=l1940_40 lab=TAP9}
C {stage.sym} 2200 0 0 0 {name=x11}
C {lab_pin.sym} 2140 0 0 0 {name=l2140_0 lab=L10}
C {lab_pin.sym} 2260 -20 0 0 {name=l2260_-20 lab=L11}
C {lab_pin.sym} 2260 20 0 0 {name=l2260_20 lab=TAP11}
C {lab_pin.sym} 2180 80 0 0 {name=l2180_80 lab=VBN}
C {lab_pin.sym} 2200 -80 0 0 {name=l2200_-80 lab=VDD}
C {lab_pin.sym} 2220 80 0 0 {name=l2220_80 lab=VSS}
C {lab_pin.sym} 2140 -40 0 0 {name=l2140_-40 lab=TAP10}
C {lab_pin.sym} 2140 40 0 0 {name=l2140_40 lab=TAP10}
C {stage.sym} 2400 0 0 0 {name=x12}
C {lab_pin.sym} 2340 0 0 0 {name=l2340_0 lab=L11}
C {lab_pin.sym} 2460 -20 0 0 {name=l2460_-20 lab=L12}
C {lab_pin.sym} 2460 20 0 0 {name=l2460_20 lab=TAP12}
C {lab_pin.sym} 2380 80 0 0 {name=l2380_80 lab=VBN}
C {lab_pin.sym} 2400 -80 0 0 {name=l2400_-80 lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l2420_80 lab=VSS}
C {lab_pin.sym} 2340 -40 0 0 {name=l2340_-40 lab=TAP11}
C {lab_pin.sym} 2340 40 0 0 {name=l2340_40 lab=TAP11}
C {stage.sym} 2600 0 0 0 {name=x13}
C {lab_pin.sym} 2540 0 0 0 {name=l2540_0 lab=L12}
C {lab_pin.sym} 2660 -20 0 0 {name=l2660_-20 lab=L13}
C {lab_pin.sym} 2660 20 0 0 {name=l2660_20 lab=TAP13}
C {lab_pin.sym} 2580 80 0 0 {name=l2580_80 lab=VBN}
C {lab_pin.sym} 2600 -80 0 0 {name=l2600_-80 lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l2620_80 lab=VSS}
C {lab_pin.sym} 2540 -40 0 0 {name=l2540_-40 lab=TAP12}
C {lab_pin.sym} 2540 40 0 0 {name=l2540_40 lab=TAP12}
C {stage.sym} 2800 0 0 0 {name=x14}
C {lab_pin.sym} 2740 0 0 0 {name=l2740_0 lab=L13}
C {lab_pin.sym} 2860 -20 0 0 {name=l2860_-20 lab=L14}
C {lab_pin.sym} 2860 20 0 0 {name=l2860_20 lab=TAP14}
C {lab_pin.sym} 2780 80 0 0 {name=l2780_80 lab=VBN}
C {lab_pin.sym} 2800 -80 0 0 {name=l2800_-80 lab=VDD}
C {lab_pin.sym} 2820 80 0 0 {name=l2820_80 lab=VSS}
C {lab_pin.sym} 2740 -40 0 0 {name=l2740_-40 lab=TAP13}
C {lab_pin.sym} 2740 40 0 0 {name=l2740_40 lab=TAP13}
C {stage.sym} 3000 0 0 0 {name=x15}
C {lab_pin.sym} 2940 0 0 0 {name=l2940_0 lab=L14}
C {lab_pin.sym} 3060 -20 0 0 {name=l3060_-20 lab=L15}
C {lab_pin.sym} 3060 20 0 0 {name=l3060_20 lab=TAP15}
C {lab_pin.sym} 2980 80 0 0 {name=l2980_80 lab=VBN}
C {lab_pin.sym} 3000 -80 0 0 {name=l3000_-80 lab=VDD}
C {lab_pin.sym} 3020 80 0 0 {name=l3020_80 lab=VSS}
C {lab_pin.sym} 2940 -40 0 0 {name=l2940_-40 lab=TAP14}
C {lab_pin.sym} 2940 40 0 0 {name=l2940_40 lab=TAP14}
C {stage.sym} 3200 0 0 0 {name=x16}
C {lab_pin.sym} 3140 0 0 0 {name=l3140_0 lab=L15}
C {lab_pin.sym} 3260 -20 0 0 {name=l3260_-20 lab=L16}
C {lab_pin.sym} 3260 20 0 0 {name=l3260_20 lab=TAP16}
C {lab_pin.sym} 3180 80 0 0 {name=l3180_80 lab=VBN}
C {lab_pin.sym} 3200 -80 0 0 {name=l3200_-80 lab=VDD}
C {lab_pin.sym} 3220 80 0 0 {name=l3220_80 lab=VSS}
C {lab_pin.sym} 3140 -40 0 0 {name=l3140_-40 lab=TAP15}
C {lab_pin.sym} 3140 40 0 0 {name=l3140_40 lab=TAP15}
C {stage.sym} 3400 0 0 0 {name=x17}
C {lab_pin.sym} 3340 0 0 0 {name=l3340_0 lab=L16}
C {lab_pin.sym} 3460 -20 0 0 {name=l3460_-20 lab=L17}
C {lab_pin.sym} 3460 20 0 0 {name=l3460_20 lab=TAP17}
C {lab_pin.sym} 3380 80 0 0 {name=l3380_80 lab=VBN}
C {lab_pin.sym} 3400 -80 0 0 {name=l3400_-80 lab=VDD}
C {lab_pin.sym} 3420 80 0 0 {name=l3420_80 lab=VSS}
C {lab_pin.sym} 3340 -40 0 0 {name=l3340_-40 lab=TAP16}
C {lab_pin.sym} 3340 40 0 0 {name=l3340_40 lab=TAP16}
C {stage.sym} 3600 0 0 0 {name=x18}
C {lab_pin.sym} 3540 0 0 0 {name=l3540_0 lab=L17}
C {lab_pin.sym} 3660 -20 0 0 {name=l3660_-20 lab=L18}
C {lab_pin.sym} 3660 20 0 0 {name=l3660_20 lab=TAP18}
C {lab_pin.sym} 3580 80 0 0 {name=l3580_80 lab=VBN}
C {lab_pin.sym} 3600 -80 0 0 {name=l3600_-80 lab=VDD}
C {lab_pin.sym} 3620 80 0 0 {name=l3620_80 lab=VSS}
C {lab_pin.sym} 3540 -40 0 0 {name=l3540_-40 lab=TAP17}
C {lab_pin.sym} 3540 40 0 0 {name=l3540_40 lab=TAP17}
C {stage.sym} 3800 0 0 0 {name=x19}
C {lab_pin.sym} 3740 0 0 0 {name=l3740_0 lab=L18}
C {lab_pin.sym} 3860 -20 0 0 {name=l3860_-20 lab=L19}
C {lab_pin.sym} 3860 20 0 0 {name=l3860_20 lab=TAP19}
C {lab_pin.sym} 3780 80 0 0 {name=l3780_80 lab=VBN}
C {lab_pin.sym} 3800 -80 0 0 {name=l3800_-80 lab=VDD}
C {lab_pin.sym} 3820 80 0 0 {name=l3820_80 lab=VSS}
C {lab_pin.sym} 3740 -40 0 0 {name=l3740_-40 lab=TAP18}
C {lab_pin.sym} 3740 40 0 0 {name=l3740_40 lab=TAP18}
C {stage.sym} 4000 0 0 0 {name=x20}
C {lab_pin.sym} 3940 0 0 0 {name=l3940_0 lab=L19}
C {lab_pin.sym} 4060 -20 0 0 {name=l4060_-20 lab=L20}
C {lab_pin.sym} 4060 20 0 0 {name=l4060_20 lab=TAP20}
C {lab_pin.sym} 3980 80 0 0 {name=l3980_80 lab=VBN}
C {lab_pin.sym} 4000 -80 0 0 {name=l4000_-80 lab=VDD}
C {lab_pin.sym} 4020 80 0 0 {name=l4020_80 lab=VSS}
C {lab_pin.sym} 3940 -40 0 0 {name=l3940_-40 lab=TAP19}
C {lab_pin.sym} 3940 40 0 0 {name=l3940_40 lab=TAP19}
C {stage.sym} 4200 0 0 0 {name=x21}
C {lab_pin.sym} 4140 0 0 0 {name=l4140_0 lab=L20}
C {lab_pin.sym} 4260 -20 0 0 {name=l4260_-20 lab=L21}
C {lab_pin.sym} 4260 20 0 0 {name=l4260_20 lab=TAP21}
C {lab_pin.sym} 4180 80 0 0 {name=l4180_80 lab=VBN}
C {lab_pin.sym} 4200 -80 0 0 {name=l4200_-80 lab=VDD}
C {lab_pin.sym} 4220 80 0 0 {name=l4220_80 lab=VSS}
C {lab_pin.sym} 4140 -40 0 0 {name=l4140_-40 lab=TAP20}
C {lab_pin.sym} 4140 40 0 0 {name=l4140_40 lab=TAP20}
C {stage.sym} 4400 0 0 0 {name=x22}
C {lab_pin.sym} 4340 0 0 0 {name=l4340_0 lab=L21}
C {lab_pin.sym} 4460 -20 0 0 {name=l4460_-20 lab=L22}
C {lab_pin.sym} 4460 20 0 0 {name=l4460_20 lab=TAP22}
C {lab_pin.sym} 4380 80 0 0 {name=l4380_80 lab=VBN}
C {lab_pin.sym} 4400 -80 0 0 {name=l4400_-80 lab=VDD}
C {lab_pin.sym} 4420 80 0 0 {name=l4420_80 lab=VSS}
C {lab_pin.sym} 4340 -40 0 0 {name=l4340_-40 lab=TAP21}
C {lab_pin.sym} 4340 40 0 0 {name=l4340_40 lab=TAP21}
C {stage.sym} 4600 0 0 0 {name=x23}
C {lab_pin.sym} 4540 0 0 0 {name=l4540_0 lab=L22}
C {lab_pin.sym} 4660 -20 0 0 {name=l4660_-20 lab=L23}
C {lab_pin.sym} 4660 20 0 0 {name=l4660_20 lab=TAP23}
C {lab_pin.sym} 4580 80 0 0 {name=l4580_80 lab=VBN}
C {lab_pin.sym} 4600 -80 0 0 {name=l4600_-80 lab=VDD}
C {lab_pin.sym} 4620 80 0 0 {name=l4620_80 lab=VSS}
C {lab_pin.sym} 4540 -40 0 0 {name=l4540_-40 lab=TAP22}
C {lab_pin.sym} 4540 40 0 0 {name=l4540_40 lab=TAP22}
C {stage.sym} 4800 0 0 0 {name=x24}
C {lab_pin.sym} 4740 0 0 0 {name=l4740_0 lab=L23}
C {lab_pin.sym} 4860 -20 0 0 {name=l4860_-20 lab=L24}
C {lab_pin.sym} 4860 20 0 0 {name=l4860_20 lab=TAP24}
C {lab_pin.sym} 4780 80 0 0 {name=l4780_80 lab=VBN}
C {lab_pin.sym} 4800 -80 0 0 {name=l4800_-80 lab=VDD}
C {lab_pin.sym} 4820 80 0 0 {name=l4820_80 lab=VSS}
C {lab_pin.sym} 4740 -40 0 0 {name=l4740_-40 lab=TAP23}
C {lab_pin.sym} 4740 40 0 0 {name=l4740_40 lab=TAP23}
C {stage.sym} 5000 0 0 0 {name=x25}
C {lab_pin.sym} 4940 0 0 0 {name=l4940_0 lab=L24}
C {lab_pin.sym} 5060 -20 0 0 {name=l5060_-20 lab=L25}
C {lab_pin.sym} 5060 20 0 0 {name=l5060_20 lab=TAP25}
C {lab_pin.sym} 4980 80 0 0 {name=l4980_80 lab=VBN}
C {lab_pin.sym} 5000 -80 0 0 {name=l5000_-80 lab=VDD}
C {lab_pin.sym} 5020 80 0 0 {name=l5020_80 lab=VSS}
C {lab_pin.sym} 4940 -40 0 0 {name=l4940_-40 lab=TAP24}
C {lab_pin.sym} 4940 40 0 0 {name=l4940_40 lab=TAP24}
C {stage.sym} 5200 0 0 0 {name=x26}
C {lab_pin.sym} 5140 0 0 0 {name=l5140_0 lab=L25}
C {lab_pin.sym} 5260 -20 0 0 {name=l5260_-20 lab=L26}
C {lab_pin.sym} 5260 20 0 0 {name=l5260_20 lab=TAP26}
C {lab_pin.sym} 5180 80 0 0 {name=l5180_80 lab=VBN}
C {lab_pin.sym} 5200 -80 0 0 {name=l5200_-80 lab=VDD}
C {lab_pin.sym} 5220 80 0 0 {name=l5220_80 lab=VSS}
C {lab_pin.sym} 5140 -40 0 0 {name=l5140_-40 lab=TAP25}
C {lab_pin.sym} 5140 40 0 0 {name=l5140_40 lab=TAP25}
C {stage.sym} 5400 0 0 0 {name=x27}
C {lab_pin.sym} 5340 0 0 0 {name=l5340_0 lab=L26}
C {lab_pin.sym} 5460 -20 0 0 {name=l5460_-20 lab=L27}
C {lab_pin.sym} 5460 20 0 0 {name=l5460_20 lab=TAP27}
C {lab_pin.sym} 5380 80 0 0 {name=l5380_80 lab=VBN}
C {lab_pin.sym} 5400 -80 0 0 {name=l5400_-80 lab=VDD}
C {lab_pin.sym} 5420 80 0 0 {name=l5420_80 lab=VSS}
C {lab_pin.sym} 5340 -40 0 0 {name=l5340_-40 lab=TAP26}
C {lab_pin.sym} 5340 40 0 0 {name=l5340_40 lab=TAP26}
C {stage.sym} 5600 0 0 0 {name=x28}
C {lab_pin.sym} 5540 0 0 0 {name=l5540_0 lab=L27}
C {lab_pin.sym} 5660 -20 0 0 {name=l5660_-20 lab=L28}
C {lab_pin.sym} 5660 20 0 0 {name=l5660_20 lab=TAP28}
C {lab_pin.sym} 5580 80 0 0 {name=l5580_80 lab=VBN}
C {lab_pin.sym} 5600 -80 0 0 {name=l5600_-80 lab=VDD}
C {lab_pin.sym} 5620 80 0 0 {name=l5620_80 lab=VSS}
C {lab_pin.sym} 5540 -40 0 0 {name=l5540_-40 lab=TAP27}
C {lab_pin.sym} 5540 40 0 0 {name=l5540_40 lab=TAP27}
C {stage.sym} 5800 0 0 0 {name=x29}
C {lab_pin.sym} 5740 0 0 0 {name=l5740_0 lab=L28}
C {lab_pin.sym} 5860 -20 0 0 {name=l5860_-20 lab=L29}
C {lab_pin.sym} 5860 20 0 0 {name=l5860_20 lab=TAP29}
C {lab_pin.sym} 5780 80 0 0 {name=l5780_80 lab=VBN}
C {lab_pin.sym} 5800 -80 0 0 {name=l5800_-80 lab=VDD}
C {lab_pin.sym} 5820 80 0 0 {name=l5820_80 lab=VSS}
C {lab_pin.sym} 5740 -40 0 0 {name=l5740_-40 lab=TAP28}
C {lab_pin.sym} 5740 40 0 0 {name=l5740_40 lab=TAP28}
C {stage.sym} 6000 0 0 0 {name=x30}
C {lab_pin.sym} 5940 0 0 0 {name=l5940_0 lab=L29}
C {lab_pin.sym} 6060 -20 0 0 {name=l6060_-20 lab=L30}
C {lab_pin.sym} 6060 20 0 0 {name=l6060_20 lab=TAP30}
C {lab_pin.sym} 5980 80 0 0 {name=l5980_80 lab=VBN}
C {lab_pin.sym} 6000 -80 0 0 {name=l6000_-80 lab=VDD}
C {lab_pin.sym} 6020 80 0 0 {name=l6020_80 lab=VSS}
C {lab_pin.sym} 5940 -40 0 0 {name=l5940_-40 lab=TAP29}
C {lab_pin.sym} 5940 40 0 0 {name=l5940_40 lab=TAP29}
C {stage.sym} 6200 0 0 0 {name=x31}
C {lab_pin.sym} 6140 0 0 0 {name=l6140_0 lab=L30}
C {lab_pin.sym} 6260 -20 0 0 {name=l6260_-20 lab=L31}
C {lab_pin.sym} 6260 20 0 0 {name=l6260_20 lab=TAP31}
C {lab_pin.sym} 6180 80 0 0 {name=l6180_80 lab=VBN}
C {lab_pin.sym} 6200 -80 0 0 {name=l6200_-80 lab=VDD}
C {lab_pin.sym} 6220 80 0 0 {name=l6220_80 lab=VSS}
C {lab_pin.sym} 6140 -40 0 0 {name=l6140_-40 lab=TAP30}
C {lab_pin.sym} 6140 40 0 0 {name=l6140_40 lab=TAP30}
C {stage.sym} 6400 0 0 0 {name=x32}
C {lab_pin.sym} 6340 0 0 0 {name=l6340_0 lab=L31}
C {lab_pin.sym} 6460 -20 0 0 {name=l6460_-20 lab=L32}
C {lab_pin.sym} 6460 20 0 0 {name=l6460_20 lab=TAP32}
C {lab_pin.sym} 6380 80 0 0 {name=l6380_80 lab=VBN}
C {lab_pin.sym} 6400 -80 0 0 {name=l6400_-80 lab=VDD}
C {lab_pin.sym} 6420 80 0 0 {name=l6420_80 lab=VSS}
C {lab_pin.sym} 6340 -40 0 0 {name=l6340_-40 lab=TAP31}
C {lab_pin.sym} 6340 40 0 0 {name=l6340_40 lab=TAP31}
C {stage.sym} 6600 0 0 0 {name=x33}
C {lab_pin.sym} 6540 0 0 0 {name=l6540_0 lab=L32}
C {lab_pin.sym} 6660 -20 0 0 {name=l6660_-20 lab=L33}
C {lab_pin.sym} 6660 20 0 0 {name=l6660_20 lab=TAPE}
C {lab_pin.sym} 6580 80 0 0 {name=l6580_80 lab=VBN}
C {lab_pin.sym} 6600 -80 0 0 {name=l6600_-80 lab=VDD}
C {lab_pin.sym} 6620 80 0 0 {name=l6620_80 lab=VSS}
C {lab_pin.sym} 6540 -40 0 0 {name=l6540_-40 lab=TAP32}
C {lab_pin.sym} 6540 40 0 0 {name=l6540_40 lab=TAP32}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -200 0 0 {name=MPR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6820 -230 0 0 {name=l6820_-230 lab=VDD}
C {lab_pin.sym} 6780 -200 0 0 {name=l6780_-200 lab=VDD}
C {lab_pin.sym} 6820 -170 0 0 {name=l6820_-170 lab=TAPE}
C {lab_pin.sym} 6820 -200 0 0 {name=l6820_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 0 0 0 {name=MNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6820 -30 0 0 {name=l6820_-30 lab=TAPE}
C {lab_pin.sym} 6780 0 0 0 {name=l6780_0 lab=VSS}
C {lab_pin.sym} 6820 30 0 0 {name=l6820_30 lab=VSS}
C {lab_pin.sym} 6820 0 0 0 {name=l6820_0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 200 0 0 {name=MBL
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7020 170 0 0 {name=l7020_170 lab=VSS}
C {lab_pin.sym} 6980 200 0 0 {name=l6980_200 lab=VSS}
C {lab_pin.sym} 7020 230 0 0 {name=l7020_230 lab=VSS}
C {lab_pin.sym} 7020 200 0 0 {name=l7020_200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 200 0 0 {name=MBR
l=0.895u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7220 170 0 0 {name=l7220_170 lab=VSS}
C {lab_pin.sym} 7180 200 0 0 {name=l7180_200 lab=VSS}
C {lab_pin.sym} 7220 230 0 0 {name=l7220_230 lab=VSS}
C {lab_pin.sym} 7220 200 0 0 {name=l7220_200 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VSS}
C {opin.sym} -300 160 0 0 {name=p4 lab=TAP1}
C {opin.sym} -300 200 0 0 {name=p5 lab=TAP2}
C {opin.sym} -300 240 0 0 {name=p6 lab=TAP3}
C {opin.sym} -300 280 0 0 {name=p7 lab=TAP4}
C {opin.sym} -300 320 0 0 {name=p8 lab=TAP5}
C {opin.sym} -300 360 0 0 {name=p9 lab=TAP6}
C {opin.sym} -300 400 0 0 {name=p10 lab=TAP7}
C {opin.sym} -300 440 0 0 {name=p11 lab=TAP8}
C {opin.sym} -300 480 0 0 {name=p12 lab=TAP9}
C {opin.sym} -300 520 0 0 {name=p13 lab=TAP10}
C {opin.sym} -300 560 0 0 {name=p14 lab=TAP11}
C {opin.sym} -300 600 0 0 {name=p15 lab=TAP12}
C {opin.sym} -300 640 0 0 {name=p16 lab=TAP13}
C {opin.sym} -300 680 0 0 {name=p17 lab=TAP14}
C {opin.sym} -300 720 0 0 {name=p18 lab=TAP15}
C {opin.sym} -300 760 0 0 {name=p19 lab=TAP16}
C {opin.sym} -300 800 0 0 {name=p20 lab=TAP17}
C {opin.sym} -300 840 0 0 {name=p21 lab=TAP18}
C {opin.sym} -300 880 0 0 {name=p22 lab=TAP19}
C {opin.sym} -300 920 0 0 {name=p23 lab=TAP20}
C {opin.sym} -300 960 0 0 {name=p24 lab=TAP21}
C {opin.sym} -300 1000 0 0 {name=p25 lab=TAP22}
C {opin.sym} -300 1040 0 0 {name=p26 lab=TAP23}
C {opin.sym} -300 1080 0 0 {name=p27 lab=TAP24}
C {opin.sym} -300 1120 0 0 {name=p28 lab=TAP25}
C {opin.sym} -300 1160 0 0 {name=p29 lab=TAP26}
C {opin.sym} -300 1200 0 0 {name=p30 lab=TAP27}
C {opin.sym} -300 1240 0 0 {name=p31 lab=TAP28}
C {opin.sym} -300 1280 0 0 {name=p32 lab=TAP29}
C {opin.sym} -300 1320 0 0 {name=p33 lab=TAP30}
C {opin.sym} -300 1360 0 0 {name=p34 lab=TAP31}
C {opin.sym} -300 1400 0 0 {name=p35 lab=TAP32}
