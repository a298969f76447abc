* caiman_phase core: three geometric-mean cells and the summing mirrors

.subckt core vdda_a vdda_b vdda_c vdda_sum vss pd pd_b n1 n2 io_a io_b io_c sum iout vbn vbp vcn vcp vct

* integrator, reads V2 and sinks from node 1
Xgm_a vdda_a vss pd pd_b io_a n2 n1 vbn vbp vcn vcp gm_cell

* forward cell, reads V1, sources into node 2 through the mirror
Xgm_b vdda_b vss pd pd_b io_b n1 b_out vbn vbp vcn vcp gm_cell

* damping cell, reads V2, copied into node 2 and the sum
Xgm_c vdda_c vss pd pd_b io_c n2 c_out vbn vbp vcn vcp gm_cell

Xsum vdda_sum vss pd pd_b n2 b_out c_out sum iout vcn vcp vct sum_mirror

* wire load estimates
Cw_bout b_out vss 20f
Cw_cout c_out vss 20f
.ends core
