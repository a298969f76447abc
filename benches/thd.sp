* thd: 4 uA-peak 50 kHz tone with I0 set for a 100 kHz crossing
.include ../spice/caiman_analog.spice
.include i0_range.inc

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpre pre 0 0
Vpreb pre_b 0 {vdd}

* pick-off model
Isrc 0 iin dc 10u ac 1 sin(10u 4u 50k)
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

* tone
tran 20n 100u 0 50n
let iout = i(vout)
wrdata thd.txt iout
let i0_ua = $i0*1e6
echo "i0_ua = $&i0_ua"
.endc
.end
