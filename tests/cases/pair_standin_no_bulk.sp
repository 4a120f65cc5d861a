* pair_standin_no_bulk.sp : an 8-finger stand-in that lost its bulk port
.subckt diffpair_8 INP INN DA DB S
Ra DA S 20k
Rb DB S 20k
Ca DA 0 10f
Cb DB 0 10f
.ends
