* sim_divider.sp : resistive divider at one operating point
* ============================================================================
.include header.sp
V1  top 0 1.2
R1  top mid {rtop}
R2  mid 0   3k
C1  mid 0   1p

.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
