* fixed: crossing at the nominal I0, before any trim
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
ac dec 100 50k 200k
let phase = 180/pi*cph(i(vout))
meas ac f180 when phase=-180
let f180_khz = f180/1e3
echo "f180_khz = $&f180_khz"
.endc
.end
