* mirror.sp : output to input current ratio of the 1:4 mirror, equal drains
* ============================================================================

.option rshunt=1e12
* two units of the diode at 5 uA each
.param iref=10u

* ---------------------------------------------------------------- supplies

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ---------------------------------------------------------------- mirror

* OUT follows IN through an ideal buffer, so both drains sit at the same
* voltage at the ports. The two zero-volt sources read the port currents.
Iref  vdd feed {iref}
Vin   feed in 0
Ehold hold 0 in 0 1
Vout  hold out 0

Xdut in out vss mirror_1x4

.control
set num_threads=1
op

let current_in = i(vin)
let current_out = i(vout)
let drain_in = v(in)
let drain_out = v(out)
let source = v(vss)

* ---------------------------------------------------------------- figures

* An input that draws no current leaves the ratio undefined, so the error is
* printed as 100 % rather than as a quotient of noise.
let nominal = 4
let ratio = 0
let error = 100
if abs(current_in) > 1e-9
  let ratio = current_out / current_in
  let error = abs(ratio / nominal - 1) * 100
end

let current_in_ua = current_in * 1e6
let current_out_ua = current_out * 1e6
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
echo "current_in_ua = $&current_in_ua"
echo "current_out_ua = $&current_out_ua"
echo "drain_in_v = $&drain_in"
echo "drain_out_v = $&drain_out"
echo "source_v = $&source"
.endc
.end
