* made-up kit cells
.subckt tiny_fill VGND VNB VPB VPWR
.ends

.subckt tiny_tap VGND VPWR
.ends

.subckt tiny_buf A X VGND VNB VPB VPWR
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
