* caiman_phase analog level: core, input mirror, bias and precharge

* Each block keeps its own supply port, so the power bench can read the currents
* block by block. The top ties them all to VDDA.
.subckt caiman_analog vdda_a vdda_b vdda_c vdda_sum vdda_bias vss pd pre pre_b iin i0 iout

Xcore vdda_a vdda_b vdda_c vdda_sum vss pd pd_b n1 n2 io_a io_b io_c sum iout vbn vbp vcn vcp vct core
Xin vss pd_b iin n2 sum vcn input_mirror
Xbias vdda_bias vss pd pd_b pre_b i0 iin io_a io_b io_c n1 sum n2 vpre vbn vbp vcn vcp vct replica_bias
Xpre vdda_bias vss pre pre_b n1 n2 vpre precharge

* wire load estimates
Cw_n1 n1 vss 50f
Cw_n2 n2 vss 50f
Cw_sum sum vss 40f
Cw_iout iout vss 30f
Cw_bias vbp vss 30f
.ends caiman_analog
