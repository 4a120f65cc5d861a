* sampler_trip.sp : trip point of the sampler's input inverter
* ============================================================================
.include header.sp
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vss vss 0 0

* input and output tied, so the operating point sits at the trip point
XMP trip trip vdd vdd sg13_lv_pmos w={w_in_p} l=0.13u ng=1 m=1
XMN trip trip vss vss sg13_lv_nmos w={w_in_n} l=0.13u ng=1 m=1

.control
set num_threads=1
op
let trip_v = v(trip)
let gm_n_us = @n.xmn.nsg13_lv_nmos[gm] * 1e6
let gm_p_us = @n.xmp.nsg13_lv_pmos[gm] * 1e6
echo "trip_v = $&trip_v"
echo "gm_n_us = $&gm_n_us"
echo "gm_p_us = $&gm_p_us"
.endc
.end
