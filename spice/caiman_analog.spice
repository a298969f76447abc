* caiman_phase analog level: core, input mirror, bias, precharge and the state capacitors

.include core.spice

* Each block keeps its own supply port, so the power bench can read the currents
* block by block. The top ties them all to VDDA.
.subckt caiman_analog vdda_a vdda_b vdda_c vdda_sum vdda_bias vss pd pre pre_b iin i0 iout

Xcore vdda_a vdda_b vdda_c vdda_sum vss pd pd_b n1 n2 io_a io_b io_c sum iout vbn vbp vcn vcp vct core
Xin vss pd_b iin n2 sum vcn input_mirror
Xbias vdda_bias vss pd pd_b pre_b i0 iin io_a io_b io_c n1 sum n2 vpre vbn vbp vcn vcp vct replica_bias
Xpre vdda_bias vss pre pre_b n1 n2 vpre precharge

* C1, node 1: 11 units in series with the lead resistor, 3 units straight to ground
* The lead resistor cancels the cells' excess phase below a few hundred kHz, and the
* grounded units stop the lead before it flattens the integrator at 1 MHz.
XR1 n1 c1 vss sky130_fd_pr__res_high_po_0p35 L=4.1
XC1_1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_2 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_3 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_4 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_5 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_6 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_7 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_8 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_9 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCP1_1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCP1_2 n1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCP1_3 n1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* C2, node 2: Q = 0.7 needs C2 near 0.49 C1 with the cell inputs counted
* The band-pass tail reaches the output through GM_c and its turn-round, and their delay
* turns it into a gain step above f0. R2 C2 (about 0.2 us) cancels that delay to first
* order, so most of the lead sits here. R1 only trims Q, and a longer R1 lowers the gain
* at f0 (0.23 dB at typical for 4.1 to 6.15 um).
XR2 n2 c2 vss sky130_fd_pr__res_high_po_0p35 L=20.6
XC2_1 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_3 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_4 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_5 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCP2_1 n2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* wire load estimates
Cw_n1 n1 vss 50f
Cw_n2 n2 vss 50f
Cw_sum sum vss 40f
Cw_iout iout vss 30f
Cw_bias vbp vss 30f
.ends caiman_analog
