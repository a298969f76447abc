* power: active power from both supplies, block by block
.include ../spice/caiman_analog.spice
.include ../build/wake_seq/wake_seq.spice
.include i0_range.inc
* the clock's first edge is 0.25 us in, and PD falls at 2 us
.param clock_start=0.25u
.include clock.inc
.csparam supply_a={vdd}
.csparam supply_d={vddd}

* analog level, one source for each block's supply
Vda vda 0 {vdd}
Vdb vdb 0 {vdd}
Vdc vdc 0 {vdd}
Vds vds 0 {vdd}
Vdbias vdbias 0 {vdd}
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

Xdut vda vdb vdc vds vdbias 0 pd pre pre_b iin i0 iout caiman_analog

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sequencer on its own supply, clocked and awake, loaded as in the top
Vddd vddd 0 {vddd}
Vpdd pdd 0 PWL(0 {vddd} 2u {vddd} 2.005u 0)
Xseq clk pdd preq preq_b ready vddd 0 wake_seq
Cpre preq 0 20f
Cpreb preq_b 0 20f

.control
set num_threads=1

set supply_a = "$&supply_a"
set supply_d = "$&supply_d"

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

* The analog level is static, so its currents come from the operating point.
* The sequencer's come from a transient once it is awake.
tran 20n 30u 0 100n
meas tran i_gm_a avg i(vda) from=20u to=30u
meas tran i_gm_b avg i(vdb) from=20u to=30u
meas tran i_gm_c avg i(vdc) from=20u to=30u
meas tran i_sum avg i(vds) from=20u to=30u
meas tran i_bias avg i(vdbias) from=20u to=30u
meas tran i_seq avg i(vddd) from=20u to=30u
let gm_a_ua = -i_gm_a*1e6
let gm_b_ua = -i_gm_b*1e6
let gm_c_ua = -i_gm_c*1e6
let sum_mirror_ua = -i_sum*1e6
let replica_bias_ua = -i_bias*1e6
let wake_seq_ua = -i_seq*1e6
let p_uw = (gm_a_ua + gm_b_ua + gm_c_ua + sum_mirror_ua + replica_bias_ua)*$supply_a + wake_seq_ua*$supply_d
echo "gm_a_ua = $&gm_a_ua"
echo "gm_b_ua = $&gm_b_ua"
echo "gm_c_ua = $&gm_c_ua"
echo "sum_mirror_ua = $&sum_mirror_ua"
echo "replica_bias_ua = $&replica_bias_ua"
echo "wake_seq_ua = $&wake_seq_ua"
echo "p_uw = $&p_uw"
.endc
.end
