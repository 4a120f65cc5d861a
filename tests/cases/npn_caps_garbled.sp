* npn_caps_garbled.sp : a capacitor with a value that cannot be read
.subckt npn_pair_4 CA CB BA BB E VSS
Cw0 CA E 1.0e-15
Cw1 CB E two_femto
.ends npn_pair_4
