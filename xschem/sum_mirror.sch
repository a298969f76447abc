v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summing mirrors: GM_b into node 2, GM_c as damping into node 2 and four copies into the sum, sum mirrored 1:2 into iout} 0 -600 0 0 0.4 0.4 {}
T {GM_c's reference NC sits with its node-2 copy and its four sum copies in one array.
A pfet error ahead of NC scales the damping and the sum alike, so it leaves the all-pass depth alone.
The sum port is held one cascode below vcn, like ck and the input's node-2 copy, so every nfet copy
that reaches node 2 or the sum works at the same drain voltage.} 0 -560 0 0 0.25 0.25 {}
T {pins} -400 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -380 -340 0 0 {name=p4 lab=pd_b}
C {devices/iopin.sym} -380 -320 0 0 {name=p5 lab=n2}
C {devices/iopin.sym} -380 -300 0 0 {name=p6 lab=b_out}
C {devices/iopin.sym} -380 -280 0 0 {name=p7 lab=c_out}
C {devices/iopin.sym} -380 -260 0 0 {name=p8 lab=sum}
C {devices/iopin.sym} -380 -240 0 0 {name=p9 lab=iout}
C {devices/ipin.sym} -380 -220 0 0 {name=p10 lab=vcn}
C {devices/ipin.sym} -380 -200 0 0 {name=p11 lab=vcp}
C {devices/ipin.sym} -380 -180 0 0 {name=p11_vct lab=vct}
T {GM_b into node 2} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=PB[1:0] W=3.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=b_out}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l3 lab=pbx}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l4 lab=vdda}
T {Small turn-round units: every gate on b_out and c_out delays the loop,
and the turn-round error cancels in the depth. L=3 sets b_out low enough for the cell's KP at 85 C.} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=KPB W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=pbx}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=vct}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=b_out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdda}
T {cascoded diode: PB sees the drain voltage of PBC.\nW=40 cascodes sit near moderate inversion and leave PB and PBC about 70 mV more V_SD} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=PBC[1:0] W=3.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=b_out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=bk}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdda}
T {1:1 copy} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=KB W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l13 lab=bk}
C {devices/lab_pin.sym} -20 80 0 0 {name=l14 lab=vct}
C {devices/lab_pin.sym} 20 110 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 20 80 0 1 {name=l16 lab=vdda}
T {cascode: node 2 must stay lossless; the size of KPB} 40 90 0 0 0.2 0.2 {}
T {GM_c turn-round} 400 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -340 0 0 {name=PC[1:0] W=3.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l18 lab=c_out}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l19 lab=pcx}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l20 lab=vdda}
T {takes GM_c's raw output} 440 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=KPC W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 lab=pcx}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=vct}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 lab=c_out}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=vdda}
T {Cascoded diode: PC and PCC see the same drain voltage,
so the sum's DC copy of GM_c tracks I_T.} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=PCC[1:0] W=3.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l26 lab=c_out}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l27 lab=pccx}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l28 lab=vdda}
T {1:1 copy into the nfet array} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 80 0 0 {name=KPCC W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l29 lab=pccx}
C {devices/lab_pin.sym} 380 80 0 0 {name=l30 lab=vct}
C {devices/lab_pin.sym} 420 110 0 1 {name=l31 lab=nc}
C {devices/lab_pin.sym} 420 80 0 1 {name=l32 lab=vdda}
T {cascode, the size of KPC} 440 90 0 0 0.2 0.2 {}
T {nfet array, one common centroid with dummies} 800 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=NCA W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l33a lab=nc}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l34a lab=nc}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l35a lab=vss}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l36a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=NCB W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l33b lab=nc}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l34b lab=nc}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l35b lab=vss}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l36b lab=vss}
T {Each copy is two W=3 L=3 halves, so the drawn array can be a common centroid.
Short units keep the array pole high: its delay is part of the damping loop, and W=6 L=20
put a pole near 1.4 MHz that peaked the response.} 1040 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=NN2A W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l37a lab=ck}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l38a lab=nc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l39a lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l40a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=NN2B W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37b lab=ck}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38b lab=nc}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39b lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40b lab=vss}
T {damping copy into node 2} 1040 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=KC W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l43 lab=ck}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l44 lab=vss}
T {cascode} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=NS1A W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l45a lab=sum}
C {devices/lab_pin.sym} 780 80 0 0 {name=l46a lab=nc}
C {devices/lab_pin.sym} 820 110 0 1 {name=l47a lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l48a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=NS1B W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l45b lab=sum}
C {devices/lab_pin.sym} 980 80 0 0 {name=l46b lab=nc}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l47b lab=vss}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l48b lab=vss}
T {2/w = 8 at half scale: four copies} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=NS2A W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l49a lab=sum}
C {devices/lab_pin.sym} 780 220 0 0 {name=l50a lab=nc}
C {devices/lab_pin.sym} 820 250 0 1 {name=l51a lab=vss}
C {devices/lab_pin.sym} 820 220 0 1 {name=l52a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=NS2B W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l49b lab=sum}
C {devices/lab_pin.sym} 980 220 0 0 {name=l50b lab=nc}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l51b lab=vss}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l52b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=NS3A W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l53a lab=sum}
C {devices/lab_pin.sym} 780 360 0 0 {name=l54a lab=nc}
C {devices/lab_pin.sym} 820 390 0 1 {name=l55a lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l56a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=NS3B W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l53b lab=sum}
C {devices/lab_pin.sym} 980 360 0 0 {name=l54b lab=nc}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l55b lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l56b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=NS4A W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57a lab=sum}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58a lab=nc}
C {devices/lab_pin.sym} 820 530 0 1 {name=l59a lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=NS4B W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l57b lab=sum}
C {devices/lab_pin.sym} 980 500 0 0 {name=l58b lab=nc}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l59b lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l60b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=KS W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l61 lab=sd}
C {devices/lab_pin.sym} 780 640 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 820 670 0 1 {name=l63 lab=sum}
C {devices/lab_pin.sym} 820 640 0 1 {name=l64 lab=vss}
T {Sum cascode, the size of KC: it holds the sum port near ck and carries half the output.} 840 650 0 0 0.2 0.2 {}
T {sum and output} 1200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -340 0 0 {name=PS[1:0] W=10 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l66 lab=sd}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l67 lab=psx}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l68 lab=vdda}
T {sum diode, half scale} 1240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=KPS W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l69 lab=psx}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l70 lab=vcp}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l71 lab=sd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l72 lab=vdda}
T {one wide cascode for each 5 uA} 1240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -60 0 0 {name=PO[3:0] W=10 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l74 lab=sd}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l75 lab=pox}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l76 lab=vdda}
T {1:2 into the demodulator input} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 80 0 0 {name=KPO[1:0] W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l77 lab=pox}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l78 lab=vcp}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l79 lab=iout}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l80 lab=vdda}
T {output cascode, two units} 1240 90 0 0 0.2 0.2 {}
T {power-down clamps} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=UB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} -20 360 0 0 {name=l82 lab=pd_b}
C {devices/lab_pin.sym} 20 390 0 1 {name=l83 lab=b_out}
C {devices/lab_pin.sym} 20 360 0 1 {name=l84 lab=vdda}
T {minimum pull-ups} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=UC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} -20 500 0 0 {name=l86 lab=pd_b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l87 lab=c_out}
C {devices/lab_pin.sym} 20 500 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=US W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} -20 640 0 0 {name=l90 lab=pd_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l91 lab=sd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=DC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l93 lab=nc}
C {devices/lab_pin.sym} 380 360 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 420 390 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l96 lab=vss}
T {minimum pull-down} 440 370 0 0 0.2 0.2 {}
