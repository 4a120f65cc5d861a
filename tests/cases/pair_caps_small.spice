* pair_caps_small.spice : two-finger stand-in of the extracted pair, DA carrying 0.5 fF more wiring than DB
.subckt diffpair_8 INP INN DA DB S VSS
X0 DA__n1 INP__n1 S__n1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 S__n2 INN__n1 DB__n1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 S__n3 VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
Rw0 DA DA__n1 10.5
Rw1 DB DB__n1 10.5
Rw2 S S__n1 4.2
Cw0 DA__n1 VSS 2e-15
Cw1 DA DB 0.5f
Cw2 DA__n1 DA 1f
Cw3 DB__n1 S__n2 1.2f
Cw4 DB VSS 3e-16
Cw5 DAX VSS 5f
Cw6 INP__n1 S 0.7f
.ends diffpair_8
