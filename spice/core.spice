* caiman_phase core: three geometric-mean cells, the summing mirrors and the state capacitors

.subckt core vdda_a vdda_b vdda_c vdda_sum vss pd pd_b n1 n2 io_a io_b io_c sum iout vbn vbp vcn vcp vct

* integrator, reads V2 and sinks from node 1
Xgm_a vdda_a vss pd pd_b io_a n2 n1 vbn vbp vcn vcp gm_cell

* forward cell, reads V1, sources into node 2 through the mirror
Xgm_b vdda_b vss pd pd_b io_b n1 b_out vbn vbp vcn vcp gm_cell

* damping cell, reads V2, copied into node 2 and the sum
Xgm_c vdda_c vss pd pd_b io_c n2 c_out vbn vbp vcn vcp gm_cell

Xsum vdda_sum vss pd pd_b n2 b_out c_out sum iout vcn vcp vct sum_mirror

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
* turns it into a gain step above f0. R2 C2 (about 0.18 us) cancels that delay to first
* order, so most of the lead sits here. R1 only trims Q, and a longer R1 lowers the gain
* at f0 (0.23 dB at typical for 4.1 to 6.15 um).
XR2 n2 c2 vss sky130_fd_pr__res_high_po_0p35 L=19
XC2_1 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_3 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_4 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XC2_5 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCP2_1 n2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends core
