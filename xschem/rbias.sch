v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=vbpi}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=vbni}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=vbpd}
C {devices/opin.sym} -600 -280 0 0 {name=p7 lab=vbnd}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=pb}
C {devices/opin.sym} -600 -240 0 0 {name=p9 lab=nb}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
T {rbias: I = I_floor + vctrl/R, replica bias for the line and the pump} -600 -520 0 0 0.4 0.4 {}
T {nb and pb units each carry I/4. Every leg runs at 4 I so that vbp and vbn settle in a few ns after the line switches} -600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sel=true lab=pref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=pref}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sel=true lab=vdd}
T {reference diode} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 250 0 0 {name=RB L=72 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 2 0 {name=l5 sel=true lab=pref}
C {devices/lab_pin.sym} 0 280 2 0 {name=l6 sel=true lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sel=true lab=vss}
T {Iref = (vdd - Vsg)/RB, about 2 uA; I_floor = 2 Iref} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPR W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=l8 sel=true lab=nref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sel=true lab=pref}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l10 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 0 2 0 {name=l11 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNR W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 2 0 {name=l12 sel=true lab=nref}
C {devices/lab_pin.sym} 380 250 0 0 {name=l13 sel=true lab=nref}
C {devices/lab_pin.sym} 420 280 2 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 420 250 2 0 {name=l15 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNC W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 2 0 {name=l16 sel=true lab=pcas}
C {devices/lab_pin.sym} 780 250 0 0 {name=l17 sel=true lab=nref}
C {devices/lab_pin.sym} 820 280 2 0 {name=l18 sel=true lab=vss}
C {devices/lab_pin.sym} 820 250 2 0 {name=l19 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPC W=1 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 2 0 {name=l20 sel=true lab=pcas}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 sel=true lab=pcas}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 0 2 0 {name=l23 sel=true lab=vdd}
T {cascode bias, keeps the folding nodes about 0.3 V below vdd} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 500 0 0 {name=MA1 W=5 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l24 sel=true lab=f1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l25 sel=true lab=x}
C {devices/lab_pin.sym} 1220 530 2 0 {name=l26 sel=true lab=tail}
C {devices/lab_pin.sym} 1220 500 2 0 {name=l27 sel=true lab=vss}
T {native pair: Vgs near 0 V, so the tail keeps headroom at 0.2 vdd, and the folded load keeps the drains above vctrl at 0.8 vdd} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 500 0 0 {name=MA2 W=5 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l28 sel=true lab=f2}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l29 sel=true lab=vctrl}
C {devices/lab_pin.sym} 1620 530 2 0 {name=l30 sel=true lab=tail}
C {devices/lab_pin.sym} 1620 500 2 0 {name=l31 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MAT W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 2 0 {name=l32 sel=true lab=tail}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l33 sel=true lab=nref}
C {devices/lab_pin.sym} 1220 780 2 0 {name=l34 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l35 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l36 sel=true lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l37 sel=true lab=pref}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l38 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l39 sel=true lab=vdd}
T {folded branch sources and tail at 4 Iref, so the amplifier keeps its unity gain with the leg gates on o} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l40 sel=true lab=f2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l41 sel=true lab=pref}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l42 sel=true lab=vdd}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l43 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=MC1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 280 2 0 {name=l44 sel=true lab=g1}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l45 sel=true lab=pcas}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l46 sel=true lab=f1}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l47 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 250 0 0 {name=MC2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 280 2 0 {name=l48 sel=true lab=o}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l49 sel=true lab=pcas}
C {devices/lab_pin.sym} 2420 220 2 0 {name=l50 sel=true lab=f2}
C {devices/lab_pin.sym} 2420 250 2 0 {name=l51 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MM1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 2 0 {name=l52 sel=true lab=g1}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l53 sel=true lab=g1}
C {devices/lab_pin.sym} 2020 780 2 0 {name=l54 sel=true lab=vss}
C {devices/lab_pin.sym} 2020 750 2 0 {name=l55 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MM2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 2 0 {name=l56 sel=true lab=o}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l57 sel=true lab=g1}
C {devices/lab_pin.sym} 2420 780 2 0 {name=l58 sel=true lab=vss}
C {devices/lab_pin.sym} 2420 750 2 0 {name=l59 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MX W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 2 0 {name=l65 sel=true lab=x}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l66 sel=true lab=o}
C {devices/lab_pin.sym} 3220 -30 2 0 {name=l67 sel=true lab=vdd}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l68 sel=true lab=vdd}
T {forces vctrl across R. L = 2 keeps the copy within 3 percent up to 0.8 vdd} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 250 0 0 {name=R L=101 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 220 2 0 {name=l69 sel=true lab=x}
C {devices/lab_pin.sym} 3200 280 2 0 {name=l70 sel=true lab=vss}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l71 sel=true lab=vss}
T {R, about 101 kOhm, gm = 1/R. res_high_po, because the voltage coefficient of res_xhigh_po allowed a DC solution with x near -400 V} 3260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MXC W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 2 0 {name=l72 sel=true lab=nb}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l73 sel=true lab=o}
C {devices/lab_pin.sym} 3620 -30 2 0 {name=l74 sel=true lab=vdd}
C {devices/lab_pin.sym} 3620 0 2 0 {name=l75 sel=true lab=vdd}
T {copy of vctrl/R} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MPF W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 2 0 {name=l76 sel=true lab=nb}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l77 sel=true lab=pref}
C {devices/lab_pin.sym} 4020 -30 2 0 {name=l78 sel=true lab=vdd}
C {devices/lab_pin.sym} 4020 0 2 0 {name=l79 sel=true lab=vdd}
T {I_floor = 2 Iref} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MNB0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 2 0 {name=l80 sel=true lab=nb}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l81 sel=true lab=nb}
C {devices/lab_pin.sym} 3620 530 2 0 {name=l82 sel=true lab=vss}
C {devices/lab_pin.sym} 3620 500 2 0 {name=l83 sel=true lab=vss}
T {nb unit, I/4} 3660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=MNB1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 470 2 0 {name=l84 sel=true lab=nb}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l85 sel=true lab=nb}
C {devices/lab_pin.sym} 4020 530 2 0 {name=l86 sel=true lab=vss}
C {devices/lab_pin.sym} 4020 500 2 0 {name=l87 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 500 0 0 {name=MNB2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 470 2 0 {name=l88 sel=true lab=nb}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l89 sel=true lab=nb}
C {devices/lab_pin.sym} 4420 530 2 0 {name=l90 sel=true lab=vss}
C {devices/lab_pin.sym} 4420 500 2 0 {name=l91 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 500 0 0 {name=MNB3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 470 2 0 {name=l92 sel=true lab=nb}
C {devices/lab_pin.sym} 4780 500 0 0 {name=l93 sel=true lab=nb}
C {devices/lab_pin.sym} 4820 530 2 0 {name=l94 sel=true lab=vss}
C {devices/lab_pin.sym} 4820 500 2 0 {name=l95 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 500 0 0 {name=MNP0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 470 2 0 {name=l96 sel=true lab=pb}
C {devices/lab_pin.sym} 5180 500 0 0 {name=l97 sel=true lab=nb}
C {devices/lab_pin.sym} 5220 530 2 0 {name=l98 sel=true lab=vss}
C {devices/lab_pin.sym} 5220 500 2 0 {name=l99 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MPP0 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 30 2 0 {name=l100 sel=true lab=pb}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l101 sel=true lab=pb}
C {devices/lab_pin.sym} 5220 -30 2 0 {name=l102 sel=true lab=vdd}
C {devices/lab_pin.sym} 5220 0 2 0 {name=l103 sel=true lab=vdd}
T {pb unit, I/4} 5260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 500 0 0 {name=MNP1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 470 2 0 {name=l104 sel=true lab=pb}
C {devices/lab_pin.sym} 5580 500 0 0 {name=l105 sel=true lab=nb}
C {devices/lab_pin.sym} 5620 530 2 0 {name=l106 sel=true lab=vss}
C {devices/lab_pin.sym} 5620 500 2 0 {name=l107 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MPP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 30 2 0 {name=l108 sel=true lab=pb}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l109 sel=true lab=pb}
C {devices/lab_pin.sym} 5620 -30 2 0 {name=l110 sel=true lab=vdd}
C {devices/lab_pin.sym} 5620 0 2 0 {name=l111 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 0 0 0 {name=MPV W=64 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 0 0 0 {name=MPFL W=64 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6220 30 2 0 {name=l228 sel=true lab=vbn}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l229 sel=true lab=pref}
C {devices/lab_pin.sym} 6220 -30 2 0 {name=l230 sel=true lab=vdd}
C {devices/lab_pin.sym} 6220 0 2 0 {name=l231 sel=true lab=vdd}
C {devices/lab_pin.sym} 6020 30 2 0 {name=l112 sel=true lab=vbn}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l113 sel=true lab=o}
C {devices/lab_pin.sym} 6020 -30 2 0 {name=l114 sel=true lab=vdd}
C {devices/lab_pin.sym} 6020 0 2 0 {name=l115 sel=true lab=vdd}
T {each leg copies four MX and four MPF for 4 I (eight for 8 I on vbn), straight from o, so the stage currents follow vctrl through one pole. Their gates on o compensate the amplifier} 6060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 500 0 0 {name=MRNI W=5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 470 2 0 {name=l116 sel=true lab=vbn}
C {devices/lab_pin.sym} 5980 500 0 0 {name=l117 sel=true lab=vdd}
C {devices/lab_pin.sym} 6020 530 2 0 {name=l118 sel=true lab=ns}
C {devices/lab_pin.sym} 6020 500 2 0 {name=l119 sel=true lab=vss}
T {replica inverter NMOS} 6060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 750 0 0 {name=MRNS W=7.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 720 2 0 {name=l120 sel=true lab=ns}
C {devices/lab_pin.sym} 5980 750 0 0 {name=l121 sel=true lab=vbn}
C {devices/lab_pin.sym} 6020 780 2 0 {name=l122 sel=true lab=vss}
C {devices/lab_pin.sym} 6020 750 2 0 {name=l123 sel=true lab=vss}
T {replica starve NMOS at 8 I, 1/1.6 of a stage. The L 2 starve devices run at twice the overdrive, so this leg takes twice the current to keep the vbn pole} 6060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1000 0 0 {name=MRPS W=12 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 1030 2 0 {name=l124 sel=true lab=ps}
C {devices/lab_pin.sym} 6780 1000 0 0 {name=l125 sel=true lab=vbp}
C {devices/lab_pin.sym} 6820 970 2 0 {name=l126 sel=true lab=vdd}
C {devices/lab_pin.sym} 6820 1000 2 0 {name=l127 sel=true lab=vdd}
T {replica half-stage at 1/3.20 of a delay stage and 4 I. PMOS at 1/1.25 more, so the stage pull-up runs 25 percent above pull-down against the late PMOS threshold} 6860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1250 0 0 {name=MRPI W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 1280 2 0 {name=l128 sel=true lab=vbp}
C {devices/lab_pin.sym} 6780 1250 0 0 {name=l129 sel=true lab=vss}
C {devices/lab_pin.sym} 6820 1220 2 0 {name=l130 sel=true lab=ps}
C {devices/lab_pin.sym} 6820 1250 2 0 {name=l131 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6800 1500 0 0 {name=MRNI2 W=2.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 1470 2 0 {name=l132 sel=true lab=vbp}
C {devices/lab_pin.sym} 6780 1500 0 0 {name=l133 sel=true lab=vdd}
C {devices/lab_pin.sym} 6820 1530 2 0 {name=l134 sel=true lab=ns2}
C {devices/lab_pin.sym} 6820 1500 2 0 {name=l135 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6800 1750 0 0 {name=MRNS2 W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 1720 2 0 {name=l136 sel=true lab=ns2}
C {devices/lab_pin.sym} 6780 1750 0 0 {name=l137 sel=true lab=vbn}
C {devices/lab_pin.sym} 6820 1780 2 0 {name=l138 sel=true lab=vss}
C {devices/lab_pin.sym} 6820 1750 2 0 {name=l139 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 0 0 0 {name=MPVI W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8200 0 0 0 {name=MPFLI W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8220 30 2 0 {name=l232 sel=true lab=vbni}
C {devices/lab_pin.sym} 8180 0 0 0 {name=l233 sel=true lab=pref}
C {devices/lab_pin.sym} 8220 -30 2 0 {name=l234 sel=true lab=vdd}
C {devices/lab_pin.sym} 8220 0 2 0 {name=l235 sel=true lab=vdd}
C {devices/lab_pin.sym} 8020 30 2 0 {name=l140 sel=true lab=vbni}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l141 sel=true lab=o}
C {devices/lab_pin.sym} 8020 -30 2 0 {name=l142 sel=true lab=vdd}
C {devices/lab_pin.sym} 8020 0 2 0 {name=l143 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8000 500 0 0 {name=MRNII W=2.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 470 2 0 {name=l144 sel=true lab=vbni}
C {devices/lab_pin.sym} 7980 500 0 0 {name=l145 sel=true lab=vdd}
C {devices/lab_pin.sym} 8020 530 2 0 {name=l146 sel=true lab=nsi}
C {devices/lab_pin.sym} 8020 500 2 0 {name=l147 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 750 0 0 {name=MRNSI W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 720 2 0 {name=l148 sel=true lab=nsi}
C {devices/lab_pin.sym} 7980 750 0 0 {name=l149 sel=true lab=vbni}
C {devices/lab_pin.sym} 8020 780 2 0 {name=l150 sel=true lab=vss}
C {devices/lab_pin.sym} 8020 750 2 0 {name=l151 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8800 1000 0 0 {name=MRPSI W=12 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1030 2 0 {name=l152 sel=true lab=psi}
C {devices/lab_pin.sym} 8780 1000 0 0 {name=l153 sel=true lab=vbpi}
C {devices/lab_pin.sym} 8820 970 2 0 {name=l154 sel=true lab=vdd}
C {devices/lab_pin.sym} 8820 1000 2 0 {name=l155 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8800 1250 0 0 {name=MRPII W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1280 2 0 {name=l156 sel=true lab=vbpi}
C {devices/lab_pin.sym} 8780 1250 0 0 {name=l157 sel=true lab=vss}
C {devices/lab_pin.sym} 8820 1220 2 0 {name=l158 sel=true lab=psi}
C {devices/lab_pin.sym} 8820 1250 2 0 {name=l159 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8800 1500 0 0 {name=MRNI2I W=2.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1470 2 0 {name=l160 sel=true lab=vbpi}
C {devices/lab_pin.sym} 8780 1500 0 0 {name=l161 sel=true lab=vdd}
C {devices/lab_pin.sym} 8820 1530 2 0 {name=l162 sel=true lab=ns2i}
C {devices/lab_pin.sym} 8820 1500 2 0 {name=l163 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8800 1750 0 0 {name=MRNS2I W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1720 2 0 {name=l164 sel=true lab=ns2i}
C {devices/lab_pin.sym} 8780 1750 0 0 {name=l165 sel=true lab=vbni}
C {devices/lab_pin.sym} 8820 1780 2 0 {name=l166 sel=true lab=vss}
C {devices/lab_pin.sym} 8820 1750 2 0 {name=l167 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 0 0 0 {name=MPVD W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10200 0 0 0 {name=MPFLD W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 10220 30 2 0 {name=l236 sel=true lab=vbnd}
C {devices/lab_pin.sym} 10180 0 0 0 {name=l237 sel=true lab=pref}
C {devices/lab_pin.sym} 10220 -30 2 0 {name=l238 sel=true lab=vdd}
C {devices/lab_pin.sym} 10220 0 2 0 {name=l239 sel=true lab=vdd}
C {devices/lab_pin.sym} 10020 30 2 0 {name=l168 sel=true lab=vbnd}
C {devices/lab_pin.sym} 9980 0 0 0 {name=l169 sel=true lab=o}
C {devices/lab_pin.sym} 10020 -30 2 0 {name=l170 sel=true lab=vdd}
C {devices/lab_pin.sym} 10020 0 2 0 {name=l171 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10000 500 0 0 {name=MRNID W=2.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 470 2 0 {name=l172 sel=true lab=vbnd}
C {devices/lab_pin.sym} 9980 500 0 0 {name=l173 sel=true lab=vdd}
C {devices/lab_pin.sym} 10020 530 2 0 {name=l174 sel=true lab=nsd}
C {devices/lab_pin.sym} 10020 500 2 0 {name=l175 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10000 750 0 0 {name=MRNSD W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 720 2 0 {name=l176 sel=true lab=nsd}
C {devices/lab_pin.sym} 9980 750 0 0 {name=l177 sel=true lab=vbnd}
C {devices/lab_pin.sym} 10020 780 2 0 {name=l178 sel=true lab=vss}
C {devices/lab_pin.sym} 10020 750 2 0 {name=l179 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 10800 1000 0 0 {name=MRPSD W=12 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10820 1030 2 0 {name=l180 sel=true lab=psd}
C {devices/lab_pin.sym} 10780 1000 0 0 {name=l181 sel=true lab=vbpd}
C {devices/lab_pin.sym} 10820 970 2 0 {name=l182 sel=true lab=vdd}
C {devices/lab_pin.sym} 10820 1000 2 0 {name=l183 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10800 1250 0 0 {name=MRPID W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10820 1280 2 0 {name=l184 sel=true lab=vbpd}
C {devices/lab_pin.sym} 10780 1250 0 0 {name=l185 sel=true lab=vss}
C {devices/lab_pin.sym} 10820 1220 2 0 {name=l186 sel=true lab=psd}
C {devices/lab_pin.sym} 10820 1250 2 0 {name=l187 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10800 1500 0 0 {name=MRNI2D W=2.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10820 1470 2 0 {name=l188 sel=true lab=vbpd}
C {devices/lab_pin.sym} 10780 1500 0 0 {name=l189 sel=true lab=vdd}
C {devices/lab_pin.sym} 10820 1530 2 0 {name=l190 sel=true lab=ns2d}
C {devices/lab_pin.sym} 10820 1500 2 0 {name=l191 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10800 1750 0 0 {name=MRNS2D W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10820 1720 2 0 {name=l192 sel=true lab=ns2d}
C {devices/lab_pin.sym} 10780 1750 0 0 {name=l193 sel=true lab=vbnd}
C {devices/lab_pin.sym} 10820 1780 2 0 {name=l194 sel=true lab=vss}
C {devices/lab_pin.sym} 10820 1750 2 0 {name=l195 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 13000 250 0 0 {name=CDN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 13000 220 0 0 {name=l212 sel=true lab=vbn}
C {devices/lab_pin.sym} 13000 280 0 0 {name=l213 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 13400 250 0 0 {name=CDP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 13400 220 0 0 {name=l214 sel=true lab=vbp}
C {devices/lab_pin.sym} 13400 280 0 0 {name=l215 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15400 250 0 0 {name=CDB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 15400 220 0 0 {name=l224 sel=true lab=nb}
C {devices/lab_pin.sym} 15400 280 0 0 {name=l225 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15800 250 0 0 {name=CDPB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 15800 220 0 0 {name=l226 sel=true lab=pb}
C {devices/lab_pin.sym} 15800 280 0 0 {name=l227 sel=true lab=vdd}
T {decoupling, each bias node to the rail its devices take as source} 13000 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 15000 500 0 0 {name=MCNI W=40 L=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 15020 470 2 0 {name=l240 sel=true lab=vss}
C {devices/lab_pin.sym} 14980 500 0 0 {name=l241 sel=true lab=vbni}
C {devices/lab_pin.sym} 15020 530 2 0 {name=l242 sel=true lab=vss}
C {devices/lab_pin.sym} 15020 500 2 0 {name=l243 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 15400 500 0 0 {name=MCPI W=56 L=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 15420 530 2 0 {name=l244 sel=true lab=vdd}
C {devices/lab_pin.sym} 15380 500 0 0 {name=l245 sel=true lab=vbpi}
C {devices/lab_pin.sym} 15420 470 2 0 {name=l246 sel=true lab=vdd}
C {devices/lab_pin.sym} 15420 500 2 0 {name=l247 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 15800 500 0 0 {name=MCND W=40 L=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 15820 470 2 0 {name=l248 sel=true lab=vss}
C {devices/lab_pin.sym} 15780 500 0 0 {name=l249 sel=true lab=vbnd}
C {devices/lab_pin.sym} 15820 530 2 0 {name=l250 sel=true lab=vss}
C {devices/lab_pin.sym} 15820 500 2 0 {name=l251 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 16200 500 0 0 {name=MCPD W=56 L=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 16220 530 2 0 {name=l252 sel=true lab=vdd}
C {devices/lab_pin.sym} 16180 500 0 0 {name=l253 sel=true lab=vbpd}
C {devices/lab_pin.sym} 16220 470 2 0 {name=l254 sel=true lab=vdd}
C {devices/lab_pin.sym} 16220 500 2 0 {name=l255 sel=true lab=vdd}
T {MOS decoupling of the single-stage legs, sized so that the edge of the input buffer copy or of the dummy moves its bias about as much as a stage moves the shared vbp and vbn} 15000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=MK W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 2 0 {name=l256 sel=true lab=x}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l257 sel=true lab=x}
C {devices/lab_pin.sym} 3220 530 2 0 {name=l258 sel=true lab=o}
C {devices/lab_pin.sym} 3220 500 2 0 {name=l259 sel=true lab=vss}
T {clamp: holds o about one threshold below x once vctrl is above the range (preset), so MX stays near saturation and o starts near its working level on release. Off by 0.5 V at 0.8 vdd} 3260 480 0 0 0.2 0.2 {}
