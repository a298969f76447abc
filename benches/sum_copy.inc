* sum_mirror on its own fixture: GM_c's output sinks 4.4 uA, node 2 is held at the
* state's level, and GM_b is idle, so node 2 takes the damping copy alone. The deck that
* includes this gives vdda and pd.

* Cascode lines built as in the replica bias: vcn is a two-diode stack on 0.6 uA, vcp
* an lvt pfet diode on 2.5 uA and vct the same diode on a quarter of I_T.
Icn_s vdda vcn_s 0.6u
XMCN1_s vcm_s vcm_s 0 0 sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN2_s vcn_s vcn_s vcm_s 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icp_s vcp_s 0 2.5u
XMCP_s vcp_s vcp_s vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Ict_s vct_s 0 1.1u
XMCT_s vct_s vct_s vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vpdb_s pd_b_s 0 {vdd}

Ic_s c_out_s 0 dc 4.4u ac 0
Rc_s c_out_s 0 100meg
Ib_s b_out_s 0 0
Rb_s b_out_s 0 100meg
Vn2_s n2_s 0 0.9

* The sum port gets three of the four copies from outside, so the sum cascode carries
* what the node-2 cascode carries and both hold their copies at one drain voltage.
It4_s vdda sum_s 13.2u
Itest_s vdda sum_s dc 0 ac 0

Xcopy vdda 0 pd pd_b_s n2_s b_out_s c_out_s sum_s iout_s vcn_s vcp_s vct_s sum_mirror

* demodulator input device
Vout_s iout_s ild_s 0
XMload_s ild_s ild_s 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
