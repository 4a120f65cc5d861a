* npn_caps_netlist.sp : a small extracted pair with RC pieces and unequal collectors
.subckt npn_pair_2 CA CB BA BB E VSS
C0 CA E 9.9f
.ends npn_pair_2

.subckt npn_pair_4 CA CB BA BB E
+ VSS
XQA CA BA E VSS npn13g2 nx=4
XQB CB BB E VSS npn13g2 nx=4
* collector A: 1.0 + 0.25 + 0.005 fF, and its two pieces
Cw0 CA E 1.0e-15
Cw1 CA__1 VSS 0.25f
Cw2 CA CA__1 7f
Cw3 CA CB 5e-18
* collector B: 2.0 + 0.005 fF
Cw4 CB__2 E
+ 2e-15
Cw5 BA BB 3.2e-18
Cw6 E VSS 1.1e-15
.ends npn_pair_4
