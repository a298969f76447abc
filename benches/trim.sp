* trim: I0 searched for a 100 kHz crossing, then the crossing and the ripple
.include ../spice/caiman_analog.spice
.include i0_range.inc
.include sum_copy.inc

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpre pre 0 0
Vpreb pre_b 0 {vdd}

* pick-off model
Isrc 0 iin dc 10u ac 1
Rsrc iin 0 1meg
Csrc iin 0 2p

* tuning current from a bench reference
Ii0 0 i0 {i0_nom}
Ri0 i0 0 50meg

Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* I0 search, f0 follows sqrt(I0)
* I0 is changed with alter and no reset, so every operating point starts from the last one.
* A pass whose measure finds nothing keeps the last I0, and the final figures show it.
set i0_lo = "$&i0_lo"
set i0_hi = "$&i0_hi"
set i0 = "$&i0_nom"
alter ii0 dc = $i0
op
foreach pass 1 2 3 4 5
  ac dec 40 30k 300k
  let phase = 180/pi*cph(i(vout))
  let fsearch = 0
  meas ac fsearch when phase=-180
  if fsearch > 0
    let next = min(max($i0*(100e3/fsearch)^2, $i0_lo), $i0_hi)
    set i0 = "$&next"
    alter ii0 dc = $i0
    op
  end
end

* final sweep
ac dec 50 1k 1meg
let phase = 180/pi*cph(i(vout))
let mag = db(i(vout))
meas ac f180 when phase=-180
meas ac mag_max max mag from=1k to=1meg
meas ac mag_min min mag from=1k to=1meg
let f180_khz = f180/1e3
let ripple_db = mag_max - mag_min
let i0_ua = $i0*1e6
echo "f180_khz = $&f180_khz"
echo "ripple_db = $&ripple_db"
echo "i0_ua = $&i0_ua"

* depth ratios, each against its nominal
* w: node-2 copy over the input (1/4), c: each sum copy of GM_c over its node-2 copy (1),
* a: the input's sum copy over the input (1/2); the depth 2 w c / a is 1 when all hold
* w and a are read at the operating point. c is read on the sum_mirror fixture, through
* its ports, because a drawn block's devices are renumbered and cannot be probed.
op
let i_pin = 10e-6 - v(iin)/1e6
let i_n2 = @m.xdut.xin.xmn.msky130_fd_pr__nfet_01v8[id]
let i_sum = @m.xdut.xin.xms1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xin.xms2.msky130_fd_pr__nfet_01v8[id]
let ratio_w_pct = (4*i_n2/i_pin - 1)*100
let ratio_a_pct = (2*i_sum/i_pin - 1)*100
let out_dc_pct = (i(vout)/i_pin - 1)*100
echo "ratio_w_pct = $&ratio_w_pct"
echo "ratio_a_pct = $&ratio_a_pct"
set ratio_w = "$&ratio_w_pct"
set ratio_a = "$&ratio_a_pct"

* output DC against the bias that reaches the pin
echo "out_dc_pct = $&out_dc_pct"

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
let depth_pct = ((1 + $ratio_w/100)*(1 + ratio_c_pct/100)/(1 + $ratio_a/100) - 1)*100
echo "ratio_c_pct = $&ratio_c_pct"
echo "depth_pct = $&depth_pct"
.endc
.end
