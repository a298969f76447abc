* core: ripple and band-pass state on node 2 at the I0 of the 100 kHz crossing
.include ../spice/caiman_analog.spice
.include i0_range.inc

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

* I0 search, as in the trim bench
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
ac dec 200 1k 1meg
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

* band-pass centre
* Node 2 takes its copy of the input through a sink, so v(n2) against the input current
* runs from -90 degrees well below f0 towards -270 above it, and its centre is -180.
let bp_phase = 180/pi*cph(v(xdut.n2))
meas ac bp_f0 when bp_phase=-180
let bp_f0_khz = bp_f0/1e3
echo "bp_f0_khz = $&bp_f0_khz"

* band-pass peak, the largest point refined by a parabola in log frequency
let bp_db = db(v(xdut.n2))
let top = 1
let k = 2
let last = length(bp_db) - 1
while k < last
  if bp_db[k] > bp_db[top]
    let top = k
  end
  let k = k + 1
end
let below = bp_db[top - 1]
let above = bp_db[top + 1]
let offset = 0.5*(ln(10)/200)*(below - above)/(below - 2*bp_db[top] + above)
let bp_peak_khz = real(frequency[top])*exp(offset)/1e3
echo "bp_peak_khz = $&bp_peak_khz"
.endc
.end
