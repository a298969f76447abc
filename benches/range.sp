* range: crossing against I0 on a geometric grid, for the declared-range generator
.include ../spice/caiman_analog.spice
.param i0set=4u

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

* 0.4 uA to 32 uA in 26 steps of 2^(1/4)
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let current = 0.4e-6*2^($step/4)
  alterparam i0set = $&current
  reset
  ac dec 40 10k 1meg
  let phase = 180/pi*cph(i(vout))

  * A measure that finds nothing keeps its old value, so a miss is preset to -1.
  let crossing = -1e3
  meas ac crossing when phase=-180
  let f_khz = crossing/1e3
  let i_ua = current*1e6
  echo "grid_i0_ua_$step = $&i_ua"
  echo "grid_f180_khz_$step = $&f_khz"
end
.endc
.end
