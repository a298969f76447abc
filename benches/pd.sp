* pd: analog supply current in power-down, entered from the active state
.include ../spice/caiman_analog.spice
.include i0_range.inc

* Each block's supply runs through its own source, summed below.
Vda vda 0 {vdd}
Vdb vdb 0 {vdd}
Vdc vdc 0 {vdd}
Vds vds 0 {vdd}
Vdbias vdbias 0 {vdd}

* PD rises at 5 us with IIN and I0 still driven; pre follows PD as the sequencer drives it
Vpd pd 0 PWL(0 0 5u 0 5.005u {vdd})
Vpre pre 0 PWL(0 0 5u 0 5.005u {vdd})
Vpreb pre_b 0 PWL(0 {vdd} 5u {vdd} 5.005u 0)

* pick-off model
Isrc 0 iin dc 10u
Rsrc iin 0 1meg
Csrc iin 0 2p

* tuning current at the top of the declared range, where leakage paths carry most
Ii0 0 i0 {i0_hi}
Ri0 i0 0 50meg

Xdut vda vdb vdc vds vdbias 0 pd pre pre_b iin i0 iout caiman_analog

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 20n 60u 0 200n
let idd = -(i(vda) + i(vdb) + i(vdc) + i(vds) + i(vdbias))
meas tran idd_active avg idd from=3u to=5u
meas tran idd_pd avg idd from=50u to=60u
let idd_na = idd_pd*1e9
let idd_active_ua = idd_active*1e6
echo "idd_na = $&idd_na"
echo "idd_active_ua = $&idd_active_ua"
.endc
.end
