* sum_mirror alone: the four sum copies of GM_c against its node-2 copy
.include sum_copy.inc

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0

.control
set num_threads=1
op

* Copy ratio c of the fixture in sum_copy.inc, from small-signal currents at 1 kHz. The
* damping copy reaches iout through the sum cascode and the output mirror, so the gain
* from the sum port to iout is measured apart and divided out. Each analysis opens a new
* plot, so results are kept as shell variables.
alter @ic_s[acmag] = 1
ac lin 1 1k 1k
let copy_node2 = mag(i(vn2_s))
let copy_out = mag(i(vout_s))
set copy_from_c_node2 = "$&copy_node2"
set copy_from_c_out = "$&copy_out"
alter @ic_s[acmag] = 0
alter @itest_s[acmag] = 1
ac lin 1 1k 1k
let copy_out = mag(i(vout_s))
let ratio_c_pct = ($copy_from_c_out/(4*$copy_from_c_node2*copy_out) - 1)*100
let out_ratio_pct = (copy_out/2 - 1)*100
alter @itest_s[acmag] = 0
echo "ratio_c_pct = $&ratio_c_pct"
echo "out_ratio_pct = $&out_ratio_pct"
.endc
.end
