* bias_reference.sp : Vgs/R reference core with its sense nfet swept
* ============================================================================
.include header.sp
.option rshunt=1e12

* The core of the bias chain's reference: the diode group of the trim
* mirror as one device, the loop leg, the sense nfet, the follower and the
* rppd segments. Start-up and power-down devices are left out.
Vdd  vdd 0 {vdd}
XMDIODE p p vdd vdd sg13_lv_pmos w={w_diode} l={l_unit} ng={ng_diode}
XMLOOP  y p vdd vdd sg13_lv_pmos w={w_loop} l={l_unit} ng={ng_loop}
XMSENSE y x 0 0 sg13_lv_nmos w={w_sense} l={l_sense} ng=1
XMFOLLOW p y x 0 sg13_lv_nmos w={w_follow} l={l_follow} ng=2
XR1 x r1 0 rppd w={w_r} l={l_r} b=0
XR2 r1 r2 0 rppd w={w_r} l={l_r} b=0
XR3 r2 r3 0 rppd w={w_r} l={l_r} b=0
XR4 r3 0 0 rppd w={w_r} l={l_r} b=0
.nodeset v(x)=0.4 v(y)=0.8 v(p)=0.75

.control
set num_threads=1
op
let reference_ua = @n.xmfollow.nsg13_lv_nmos[ids] * 1e6
let vgs_v = v(x)
let headroom_v = v(vdd) - v(y)
echo "reference_ua = $&reference_ua"
echo "vgs_v = $&vgs_v"
echo "headroom_v = $&headroom_v"
.endc
.end
