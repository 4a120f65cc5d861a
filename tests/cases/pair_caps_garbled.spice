* pair_caps_garbled.spice : the small stand-in with a capacitor line cut short
.subckt diffpair_8 INP INN DA DB S VSS
X0 DA__n1 INP__n1 S__n1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 S__n2 INN__n1 DB__n1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
Cw0 DA__n1 VSS 2e-15
Cw1 DA DB
Cw3 DB__n1 S__n2 1.2f
.ends diffpair_8
