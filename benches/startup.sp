* startup: supplies ramp from zero with every node at zero, PD falls 50 us later
.include ../spice/caiman_phase.spice
.include i0_range.inc
.include ../build/clock.inc

* both supplies ramp over 10 us
Vdda vdda 0 PWL(0 0 10u {vdd})
Vddd vddd 0 PWL(0 0 10u {vddd})

* PD follows the digital supply up, is held 50 us, then falls mid-way between clock edges
Vpd pd 0 PWL(0 0 10u {vddd} 60u {vddd} 60.005u 0)

* pick-off model with the tone, present from the start
Isrc 0 isrc dc 10u sin(10u 4u 100k) ac 1
Vsrc isrc iin 0
Rsrc iin 0 1meg
Csrc iin 0 2p

* tuning current from a bench reference
Ii0 0 i0 {i0_nom}
Ri0 i0 0 50meg

Xdut vdda vddd 0 pd clk iin i0 iout ready caiman_phase

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* I0 search on the analog level alone, off during the transient
Vdds vdds 0 {vdd}
Vpds pds 0 0
Vpres pres 0 0
Vprebs prebs 0 {vdd}
Iss 0 iins dc 10u ac 1
Rss iins 0 1meg
Css iins 0 2p
Iis 0 i0s {i0_nom}
Ris i0s 0 50meg
Xsearch vdds vdds vdds vdds vdds 0 pds pres prebs iins i0s iouts caiman_analog
Vouts iouts ilds 0
XMloads ilds ilds 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* I0 search, f0 follows sqrt(I0)
* I0 is changed with alter and no reset, so every operating point starts from the last one.
* A pass whose measure finds nothing keeps the last I0, and the final figures show it.
set i0_lo = "$&i0_lo"
set i0_hi = "$&i0_hi"
set i0 = "$&i0_nom"
alter iis dc = $i0
op
foreach pass 1 2 3 4 5
  ac dec 40 30k 300k
  let phase = 180/pi*cph(i(vouts))
  let fsearch = 0
  meas ac fsearch when phase=-180
  if fsearch > 0
    let next = min(max($i0*(100e3/fsearch)^2, $i0_lo), $i0_hi)
    set i0 = "$&next"
    alter iis dc = $i0
    op
  end
end

* power-up from zero: uic skips the operating point, so the replica filter starts empty
alter ii0 dc = $i0
alter vdds dc = 0
alter vprebs dc = 0
alter iss dc = 0
alter iis dc = 0
save v(pd) i(vsrc) i(vout)
tran 20n 110u 0 50n uic
let iin_ac = i(vsrc)
let iout = i(vout)
wrdata startup.txt v(pd) iin_ac iout
let i0_ua = $i0*1e6
echo "i0_ua = $&i0_ua"
.endc
.end
