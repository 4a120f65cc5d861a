* mirror_standin_garbled.sp : a 1:4 stand-in that lost its source port
.subckt mirror_1x4 IN OUT
Rin IN 0 50k
Gout OUT 0 IN 0 {4/50k}
.ends
