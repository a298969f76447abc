* tune: crossing at both ends of the declared I0 range
.include ../spice/caiman_analog.spice
.include i0_range.inc
.param i0set={i0_nom}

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
Ii0 0 i0 {i0set}
Ri0 i0 0 50meg

Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set i0_lo = "$&i0_lo"
set i0_hi = "$&i0_hi"

* bottom of the range
alterparam i0set = $i0_lo
reset
op
ac dec 40 10k 1meg
let phase = 180/pi*cph(i(vout))
let flo = 0
meas ac flo when phase=-180
* A state with no crossing prints no figure, so its row reads as not measured.
if flo > 0
  let f180_lo_khz = flo/1e3
  echo "f180_lo_khz = $&f180_lo_khz"
else
  echo "no -180 degree crossing from 10 kHz to 1 MHz at the bottom of the range"
end

* top of the range
alterparam i0set = $i0_hi
reset
op
ac dec 40 10k 1meg
let phase = 180/pi*cph(i(vout))
let fhi = 0
meas ac fhi when phase=-180
* A state with no crossing prints no figure, so its row reads as not measured.
if fhi > 0
  let f180_hi_khz = fhi/1e3
  echo "f180_hi_khz = $&f180_hi_khz"
else
  echo "no -180 degree crossing from 10 kHz to 1 MHz at the top of the range"
end

let i0_span = $i0_hi/$i0_lo
echo "i0_span = $&i0_span"
.endc
.end
