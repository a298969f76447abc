* gmlin: one geometric-mean cell, vx 0.1 V peak at 50 kHz about V_pre, biased by the replica
.include i0_range.inc

* supplies; pre_b low keeps the precharge diode on, so vpre is live
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpreb pre_b 0 0

* input bias for the replica, through the input mirror as in the filter
Isrc 0 iin dc 10u
Rsrc iin 0 1meg
Xin 0 pd_b iin n2 sum vcn input_mirror
Vn2 n2 0 1.1
Vsum sum 0 1.1

Ii0 0 i0 {i0_nom}
Xbias vdda 0 pd pd_b pre_b i0 iin io_a io_b io_c it1 it_sum is vpre vbn vbp vcn vcp vct replica_bias
Vb io_b 0 1.0
Vc io_c 0 1.0
Vt1 it1 0 1.1
Vts it_sum 0 1.1
Vis is 0 1.1

* the state input rides on the replica's own V_pre
Bvx vx 0 V = v(vpre) + 0.1*sin(2*3.14159265*50e3*time)
Xgm vdda 0 pd pd_b io_a vx out vbn vbp vcn vcp gm_cell

* output into a node held like node 1
Vout out 0 1.1

.control
set num_threads=1
tran 20n 100u 0 50n
let iout = -i(vout)
wrdata thd.txt iout
.endc
.end
