* sum_mirror alone: the four sum copies of GM_c against its node-2 copy

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}

* Cascode lines built as in the replica bias: vcn is a two-diode stack on 0.6 uA and vcp
* an lvt pfet diode on 2.5 uA.
Icn vdda vcn 0.6u
XMCN1 vcm vcm 0 0 sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN2 vcn vcn vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icp vcp 0 2.5u
XMCP vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GM_c's raw output sinks 4.4 uA; GM_b is idle, so node 2 takes the damping copy alone
Ic c_out 0 dc 4.4u ac 1
Rc c_out 0 100meg
Ib b_out 0 0
Rb b_out 0 100meg

* node 2 held at the state's level
Vn2 n2 0 0.9

* The sum port gets three of the four copies from outside, so the sum cascode carries
* what the node-2 cascode carries and both hold their copies at one drain voltage.
It4 vdda sum 13.2u
Itest vdda sum dc 0 ac 0

Xdut vdda 0 pd pd_b n2 b_out c_out sum iout vcn vcp sum_mirror

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Small-signal ratios at 1 kHz. The damping copy reaches iout through the sum cascode
* and the output mirror, so the gain from the sum port to iout is measured apart and
* divided out. Each analysis opens a new plot, so results are kept as shell variables.
ac lin 1 1k 1k
let node2 = mag(i(vn2))
let out = mag(i(vout))
set from_c_node2 = "$&node2"
set from_c_out = "$&out"
alter @ic[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 1k 1k
let out = mag(i(vout))
let ratio_c_pct = ($from_c_out/(4*$from_c_node2*out) - 1)*100
let out_ratio_pct = (out/2 - 1)*100
echo "ratio_c_pct = $&ratio_c_pct"
echo "out_ratio_pct = $&out_ratio_pct"
.endc
.end
