v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Geometric-mean cell: out sinks sqrt(I0 Ix) = g (vx - VT) with g = sqrt(I0 beta)} 0 -500 0 0 0.4 0.4 {}
T {The loop M1-M2-M3-M4 holds sqrt(Ix) + sqrt(I0) = 2 sqrt(Iz), with M1 and M4 sharing node r and M2 and M3 sharing node q,
so their body effects cancel in pairs. The output forms 2 Iz - (Ix + I0)/2. Every loop device is the same unit (W=3 L=10),
because the kit's models bin on total width and an odd width would not track.} 0 -460 0 0 0.25 0.25 {}
T {pins} -500 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -480 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -480 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -260 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -480 -240 0 0 {name=p4 lab=pd_b}
C {devices/iopin.sym} -480 -220 0 0 {name=p5 lab=io}
C {devices/ipin.sym} -480 -200 0 0 {name=p6 lab=vx}
C {devices/iopin.sym} -480 -180 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -480 -160 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -480 -140 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -480 -120 0 0 {name=p10 lab=vcn}
C {devices/ipin.sym} -480 -100 0 0 {name=p11 lab=vcp}
T {expander} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ME W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=exs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vx}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {loop unit; V_ov 0.4 V at I_R, 30 um2 for speed} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=SE W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=ex}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=exs}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {opens the expander in power-down; the state gate stays live.\nW=4: at 1.7 V its threshold sets ME's drain, and ME's V_DS should stay near M1's} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=PX1 W=18 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 lab=ex}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=exk}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -280 0 0 {name=PX2 W=18 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l9b lab=vdda}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l10b lab=ex}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l11b lab=exk}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l12b lab=vdda}
T {pfet mirror unit, two units so a half copy is one unit;\nW/L = 3 keeps the copies saturated at 85 C and 1.7 V, and L = 5 holds the crossing spread} 40 -270 0 0 0.2 0.2 {}
T {compressor} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -280 0 0 {name=PA1 W=18 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l14 lab=ex}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l15 lab=ak}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -280 0 0 {name=PA2 W=18 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l13b lab=vdda}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l14b lab=ex}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l15b lab=ak}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l16b lab=vdda}
T {Ix into the compressor, through KA} 440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=r}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {exact copy of ME: same W, L, nf, orientation and source node} 440 10 0 0 0.2 0.2 {}
T {I0 input} 800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -280 0 0 {name=PI1 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l22 lab=io}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l23 lab=io}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -280 0 0 {name=PI2 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l21b lab=vdda}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l22b lab=io}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l23b lab=io}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l24b lab=vdda}
T {two wide units, I0 pulled out by the bias block; saturated at 10 uA each with b near 1.45 V} 840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=PB1 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l26 lab=io}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -150 0 0 {name=PB2 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l25b lab=vdda}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l26b lab=io}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l27b lab=b}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l28b lab=vdda}
T {I0 into M3} 840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=q}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {loop unit} 840 10 0 0 0.2 0.2 {}
T {forcing loop: M2 carries exactly the current of M4} 1200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=d2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=q}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
T {loop unit, FVF follower} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M4 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=p4k}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=r}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {loop unit, carries Iz} 1240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -280 0 0 {name=P41 W=20 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l42 lab=p4}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l43 lab=p4}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -280 0 0 {name=P42 W=20 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l41b lab=vdda}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l42b lab=p4}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l43b lab=p4}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l44b lab=vdda}
T {Iz sense. Short units: with L = 6 the drain conductance of M2 closed a positive loop\nthrough q, b and M4 whenever the q loop was opened, and the return ratio read -180 degrees at DC.} 1240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=P4C1 W=20 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l46 lab=p4}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l47 lab=d2}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=P4C2 W=20 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l45b lab=vdda}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l46b lab=p4}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l47b lab=d2}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l48b lab=vdda}
T {Iz forced into the follower} 1240 -140 0 0 0.2 0.2 {}
T {q-node FVF sink} 1600 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MLS W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l50 lab=d2}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l51 lab=g}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l52 lab=vss}
T {Level shift of about 0.5 V keeps M2 saturated.
A plain FVF leaves the follower at most VT of drain-source voltage.} 1640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLB W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l53 lab=g}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 lab=ld}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l56 lab=vss}
T {Iz/4 for the level shifter, from vss: a copy on node r left triode once r rose,\nand a fixed bias slowed the cell and doubled the ripple} 1640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MQ W=160 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l58 lab=g}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l60 lab=vss}
T {wide and short: q sits near 0.12 V at slow_cold, 85 C and it needs 50 mV of headroom;\nthe doubled shifter bias keeps the second pole of the q loop high} 1640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=CD W=18 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l62 lab=d2z}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l64 lab=vss}
T {About 3 pF of MOS capacitance sets the dominant pole of the q loop.
Without it the cell oscillates near 1.2 MHz.} 1640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RZ L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l137 lab=d2}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l138 lab=d2z}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l139 lab=vss}
T {About 22 kOhm: its zero near the loop's unity gain lifts the q-loop margin above 50 degrees.\nMore capacitance here bought margin but slowed the cell: 1.6 dB of ripple became 2.7 dB.} 1640 610 0 0 0.2 0.2 {}
T {r-node FVF} 2000 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -280 0 0 {name=PBF W=10 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l67 lab=yr}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l68 lab=vdda}
T {one bias unit, about 0.6 uA} 2040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MRF W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l69 lab=yr}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l71 lab=r}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l72 lab=vss}
T {follower; r = vbn - VGS, near 0.15 V} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MRS W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l73 lab=r}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l74 lab=yr}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l76 lab=vss}
T {sinks up to 40 uA; L=1 keeps 50 mV of headroom with r near 0.17 V} 2040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=CY1 W=9 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l78 lab=yr}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=CY2 W=9 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l77b lab=vss}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l78b lab=yr}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l79b lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l80b lab=vss}
T {dominant pole of the r loop, about 3 pF: with 6 pF node r carried 2.5 mV of the\nsignal at 50 kHz and the cell's HD2 rose 20 dB a decade} 2040 310 0 0 0.2 0.2 {}
T {output, 2 Iz - (Ix + I0)/2} 2400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -280 0 0 {name=PXO W=18 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l82 lab=ex}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l83 lab=oxk}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l84 lab=vdda}
T {Ix/2: one of two units} 2440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=PIO W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l86 lab=io}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l87 lab=oh}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l88 lab=vdda}
T {I0/2: one of two units} 2440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -20 0 0 {name=KP W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l89 lab=oh}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l90 lab=kb}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l92 lab=vdda}
T {Cascode of the I0/2 copy: node 1 takes this output directly, and any output conductance makes its integrator lossy.
Its gate is the local kb line: the shared vcp line held node 1 under about 1.1 V.} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 150 0 0 {name=KN W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l94 lab=b}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l95 lab=ol}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l96 lab=vss}
T {lvt cascode on b: V_DS of MO follows r and Iz} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MO1 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l97 lab=ol}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l98 lab=b}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l99 lab=r}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MO2 W=3 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l97b lab=ol}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l98b lab=b}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l99b lab=r}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l100b lab=vss}
T {2 Iz: two loop units, copies of M4} 2440 310 0 0 0.2 0.2 {}
T {power-down clamps} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=UX W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l101 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l102 lab=pd_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l103 lab=ex}
C {devices/lab_pin.sym} 20 300 0 1 {name=l104 lab=vdda}
T {minimum pull-ups turn the lvt mirrors off} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=UI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 380 300 0 0 {name=l106 lab=pd_b}
C {devices/lab_pin.sym} 420 330 0 1 {name=l107 lab=io}
C {devices/lab_pin.sym} 420 300 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=U4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l109 lab=vdda}
C {devices/lab_pin.sym} 780 300 0 0 {name=l110 lab=pd_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l111 lab=p4}
C {devices/lab_pin.sym} 820 300 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=DY W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l113 lab=yr}
C {devices/lab_pin.sym} -20 500 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l116 lab=vss}
T {minimum pull-downs hold the FVF gates off} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=DD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l117 lab=d2}
C {devices/lab_pin.sym} 380 500 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 420 530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l120 lab=vss}
T {cascode bias} 2800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -280 0 0 {name=MKB W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 1 {name=l140 lab=vdda}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=l141 lab=kb}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=l142 lab=kb}
C {devices/lab_pin.sym} 2820 -280 0 1 {name=l143 lab=vdda}
T {narrow diode: kb splits the room over n1 between the Ix and I0 units and their cascodes;\nwith every Ix unit under a cascode, W = 2 leaves KA and KXO about 120 mV more at 85 C and 1.7 V than W = 1} 2840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MKS W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l144 lab=kb}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l146 lab=r}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l147 lab=vss}
T {one bias unit like MRF; off in power-down with vbn} 2840 -90 0 0 0.2 0.2 {}
T {shifter bias} 3200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -280 0 0 {name=P4D W=10 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -310 0 1 {name=l150 lab=vdda}
C {devices/lab_pin.sym} 3180 -280 0 0 {name=l151 lab=p4}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l152 lab=ld}
C {devices/lab_pin.sym} 3220 -280 0 1 {name=l153 lab=vdda}
T {half a P4 unit: Iz/4; a quarter unit left the q loop at 44 degrees with the wide MQ} 3240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MLD W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l154 lab=ld}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l155 lab=ld}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l157 lab=vss}
T {diode for MLB, same size} 3240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=KA W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=lka1 lab=ak}
C {devices/lab_pin.sym} 480 -150 0 0 {name=lka2 lab=kb}
C {devices/lab_pin.sym} 520 -120 0 1 {name=lka3 lab=a}
C {devices/lab_pin.sym} 520 -150 0 1 {name=lka4 lab=vdda}
T {cascode at the density of KX and KXO: PX, PA and PXO see one V_SD,\nso the compressor and the output take exact copies of Ix at any supply} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -20 0 0 {name=KXO W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=lkxo5 lab=oxk}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=lkxo6 lab=kb}
C {devices/lab_pin.sym} 2620 10 0 1 {name=lkxo7 lab=out}
C {devices/lab_pin.sym} 2620 -20 0 1 {name=lkxo8 lab=vdda}
T {cascode of the Ix/2 copy} 2640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=K4 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=lk49 lab=p4}
C {devices/lab_pin.sym} 1380 100 0 0 {name=lk410 lab=b}
C {devices/lab_pin.sym} 1420 130 0 1 {name=lk411 lab=p4k}
C {devices/lab_pin.sym} 1420 100 0 1 {name=lk412 lab=vss}
T {lvt cascode on b at KN's density: M4's V_DS matches MO's,\nso the 2 Iz copy holds as the supply moves} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -150 0 0 {name=KX W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=lkx1 lab=exk}
C {devices/lab_pin.sym} 230 -150 0 0 {name=lkx2 lab=kb}
C {devices/lab_pin.sym} 270 -120 0 1 {name=lkx3 lab=ex}
C {devices/lab_pin.sym} 270 -150 0 1 {name=lkx4 lab=vdda}
T {cascoded diode: PX sits at the V_SD of PA and PXO} 290 -140 0 0 0.2 0.2 {}
