* sim_unknown_cell.sp : divider on a subcircuit that nobody defines
* ============================================================================
.include header.sp
V1  top 0 1.2
X1  top mid nokit_divider

.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
