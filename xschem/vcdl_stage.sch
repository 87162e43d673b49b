v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=b1}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
T {vcdl_stage: current-starved inverter with a 2-bit switched load} -600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS W=48 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l1 sel=true lab=sp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 sel=true lab=vdd}
T {pull-up starve at vbp, 3.2 times the rbias replica. 36 um2 for about 1 mV sigma Vt, so under 1 percent current error} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l5 sel=true lab=out}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l7 sel=true lab=sp}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l8 sel=true lab=vdd}
T {minimum length: the PMOS threshold is 0.9 V at L = 0.3 and 0.67 V here, near the NMOS, so rising and falling edges match} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l9 sel=true lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sel=true lab=in}
C {devices/lab_pin.sym} 20 130 2 0 {name=l11 sel=true lab=sn}
C {devices/lab_pin.sym} 20 100 2 0 {name=l12 sel=true lab=vss}
T {twice minimum length for flicker noise} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l13 sel=true lab=sn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sel=true lab=vbn}
C {devices/lab_pin.sym} 20 330 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l16 sel=true lab=vss}
T {pull-down starve at vbn, 3.2 times the rbias replica. 24 um2 for about 0.7 mV sigma Vt} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=CB0 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l17 sel=true lab=out}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l18 sel=true lab=bp0}
T {band unit, about 62 fF of MIM. b1 switches two units, b0 one} 410 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 100 0 0 {name=MS0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 70 2 0 {name=l19 sel=true lab=bp0}
C {devices/lab_pin.sym} 330 100 0 0 {name=l20 sel=true lab=b0}
C {devices/lab_pin.sym} 370 130 2 0 {name=l21 sel=true lab=vss}
C {devices/lab_pin.sym} 370 100 2 0 {name=l22 sel=true lab=vss}
T {bottom-plate switch, on when its bit is 1. About 30 ps of RC with its unit} 410 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -100 0 0 {name=CB1A model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l23 sel=true lab=out}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l24 sel=true lab=bp1}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 70 2 0 {name=l25 sel=true lab=bp1}
C {devices/lab_pin.sym} 630 100 0 0 {name=l26 sel=true lab=b1}
C {devices/lab_pin.sym} 670 130 2 0 {name=l27 sel=true lab=vss}
C {devices/lab_pin.sym} 670 100 2 0 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -100 0 0 {name=CB1B model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l29 sel=true lab=out}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l30 sel=true lab=bp2}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 70 2 0 {name=l31 sel=true lab=bp2}
C {devices/lab_pin.sym} 930 100 0 0 {name=l32 sel=true lab=b1}
C {devices/lab_pin.sym} 970 130 2 0 {name=l33 sel=true lab=vss}
C {devices/lab_pin.sym} 970 100 2 0 {name=l34 sel=true lab=vss}
