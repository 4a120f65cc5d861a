* npn_standin_garbled.sp : a stand-in pair that lost its substrate port
.subckt npn_pair_4 CA CB BA BB E
XQA CA BA E 0 npn13G2 Nx=4
XQB CB BB E 0 npn13G2 Nx=
CwA CA E 2f 3f
.ends
