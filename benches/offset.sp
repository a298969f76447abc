* offset: output DC error against the input bias, before trim
.include ../spice/caiman_analog.spice
.include i0_range.inc
.param i0set={i0_nom}

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpre pre 0 0
Vpreb pre_b 0 {vdd}

* pick-off model
Isrc 0 isrc dc 10u ac 1
Vsrc isrc iin 0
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

* The reference is the bias that reaches the pin, after the 1 MOhm of the source.
op
let iin_pin = i(vsrc) - v(iin)/1meg
let iout_err_na = (i(vout) - iin_pin)*1e9
echo "iout_err_na = $&iout_err_na"
.endc
.end
