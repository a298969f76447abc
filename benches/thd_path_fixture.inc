* Path fixture: the analog level with both states held at the replica's level and every port split

* supplies; pre_b low keeps the precharge diode on, so vpre is live
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpreb pre_b 0 0

* Unit tone. The including deck scales it into the pick-off (amp_iin), the cell inputs
* (amp_a, amp_b, amp_c) and clean currents sunk from b_out, c_out and the sum (amp_ib,
* amp_ic, amp_is), and gives i0_set, the I0 of the filter's crossing at the corner.
Vtone tone 0 dc 0 sin(0 1 {freq})

* pick-off source
Isrc 0 iin dc 10u
Giin 0 giin tone 0 {amp_iin}
Vgiin giin iin 0
Rsrc iin 0 1meg
Csrc iin 0 2p

* input mirror
Xin 0 pd_b iin in_n2 in_sum vcn input_mirror
Vin_n2 n2 in_n2 0
Vin_sum sum in_sum 0

* replica bias
Ii0 0 i0 {i0_set}
Xbias vdda 0 pd pd_b pre_b i0 iin io_a io_b io_c bias_n1 bias_sum bias_n2 vpre vbn vbp vcn vcp vct replica_bias
Vbias_n1 n1 bias_n1 0
Vbias_n2 n2 bias_n2 0
Vbias_sum sum bias_sum 0

* states held at the replica's level
Evp vp 0 vpre 0 1
En1 n1 0 vpre 0 1
En2 n2 0 vpre 0 1

* cell inputs
Exa xa vp tone 0 {amp_a}
Exb xb vp tone 0 {amp_b}
Exc xc vp tone 0 {amp_c}
Vxa xa xa_in 0
Vxb xb xb_in 0
Vxc xc xc_in 0

* cells, each output split from its node
Xgm_a vdda 0 pd pd_b io_a xa_in a_cell vbn vbp vcn vcp gm_cell
Xgm_b vdda 0 pd pd_b io_b xb_in b_cell vbn vbp vcn vcp gm_cell
Xgm_c vdda 0 pd pd_b io_c xc_in c_cell vbn vbp vcn vcp gm_cell
Va n1 a_cell 0
Vb b_out b_cell 0
Vc c_out c_cell 0

* summing mirrors
Xsum vdda 0 pd pd_b sum_n2 b_out c_out sum iout vcn vcp vct sum_mirror
Vsum_n2 n2 sum_n2 0

* clean currents
Gib b_out gib tone 0 {amp_ib}
Vgib gib 0 0
Gic c_out gic tone 0 {amp_ic}
Vgic gic 0 0
Gis sum gis tone 0 {amp_is}
Vgis gis 0 0

* wire load estimates, as in core and caiman_analog
Cw_bout b_out 0 20f
Cw_cout c_out 0 20f
Cw_sum sum 0 40f
Cw_iout iout 0 30f
Cw_bias vbp 0 30f

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
