* thd_path_refer: transfers that refer each path's harmonic to the output, and the whole filter's own tones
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

* Test currents sunk from the analog level's own nets. ngspice flattens the instance
* into nets named xdut.n1 and so on, and these sources join them.
Itest_n1 xdut.n1 0 dc 0 ac 0
Itest_n2 xdut.n2 0 dc 0 ac 0
Itest_sum xdut.sum 0 dc 0 ac 0
Itest_b xdut.xcore.b_out 0 dc 0 ac 0
Itest_c xdut.xcore.c_out 0 dc 0 ac 0

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* I0 search as in the thd bench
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
let i0_ua = $i0*1e6
echo "i0_ua = $&i0_ua"

* from the input: the states and the output at the tones and their harmonics
ac lin 4 50k 200k
wrdata refer_ac_iin.txt i(vout) v(xdut.n1) v(xdut.n2)
alter @isrc[acmag] = 0

* from each test current to the output
foreach node n1 n2 sum b c
  alter @itest_{$node}[acmag] = 1
  ac lin 4 50k 200k
  set file = refer_ac_{$node}.txt
  wrdata $file i(vout)
  alter @itest_{$node}[acmag] = 0
end

* whole filter at each tone, harmonics over the last four periods as in the thd bench
foreach f 50e3 100e3
  alter @isrc[sin] = [ 10u 4u $f ]
  tran 20n 100u 0 50n
  let drive = 4e-6*sin(2*pi*$f*time)
  set file = refer_tone_{$f}.txt
  wrdata $file drive i(vout)
end
.endc
.end
