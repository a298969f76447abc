* cell: one geometric-mean cell alone, vx 0.1 V peak at 50 kHz about its resting state
.include i0_range.inc

Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}

* bias lines as the replica sets them, one reference device each
Ibp vbp 0 0.625u
XPBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ibn vdda vbn 0.625u
XNBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
Icn vdda vcn 0.625u
XNCN2 vcn vcn vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCN1 vcm vcm 0 0 sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Icp vcp 0 2.5u
XPCP vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tuning current drawn from the cell's I0 diode
Ii0 io 0 {i0_nom}

* state input
Vx vx 0 dc 0.8 sin(0.8 0.1 50k)

Xgm vdda 0 pd pd_b io vx out vbn vbp vcn vcp gm_cell

* output into a node held like node 1
Vout out 0 1.1

.control
set num_threads=1

* resting state: vx where the expander carries I_R, so the output equals sqrt(I0 I_R)
set i0 = "$&i0_nom"
let rest = sqrt($i0*2.5e-6)
dc vx 0.3 1.4 2m
let iout = -i(vout)
meas dc vrest when iout=rest
alter vx sin = [ $&vrest 0.1 50k ]
alter vx dc = $&vrest
echo "vrest_v = $&vrest"

print v(vbn) v(vbp) v(vcn) v(vcp)
tran 20n 100u 0 50n
let iout = -i(vout)
wrdata thd.txt iout
.endc
.end
