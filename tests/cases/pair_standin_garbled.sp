* pair_standin_garbled.sp : an 8-finger stand-in whose drain capacitor has lost its value
.subckt diffpair_8 INP INN DA DB S VSS
Ra DA S 20k
Rb DB S 20k
Ca DA VSS
Cb DB VSS 10f
.ends
