* trim_standin_garbled.sp : a trim stand-in that lost its VDD port
.subckt mirror_trim IN BASE OUT1 OUT2 OUT4
Rin IN 0 50k
Gbase 0 BASE IN 0 {4/7/50k}
.ends
