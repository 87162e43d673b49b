v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage.sch   starved delay stage with restored output} -600 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -600 -725 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -620 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -600 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 -560 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -600 -540 0 0 {name=p6 lab=b1}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -500 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS W=43 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l3 sel=true lab=sp}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 sel=true lab=vdd}
T {pull-up starve at 3.6 times the rbias replica, so the trailing edge of a pulse keeps pace with its leading edge} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l5 sel=true lab=sp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l7 sel=true lab=ramp}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l8 sel=true lab=vdd}
T {switch only, its input is a restored edge} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l9 sel=true lab=ramp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sel=true lab=in}
C {devices/lab_pin.sym} 20 130 2 0 {name=l11 sel=true lab=sn}
C {devices/lab_pin.sym} 20 100 2 0 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l13 sel=true lab=sn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sel=true lab=vbn}
C {devices/lab_pin.sym} 20 330 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l16 sel=true lab=vss}
T {pull-down starve at 12.8 I, mirrored from the rbias replica. It times every rising tap edge. L 2 at about 0.45 V of overdrive halves its current spread (0.27 %, 1 sigma) on the gate area of W 24 L 1} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=CF model=cap_mim_m3_1 W=6.12 L=6.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l17 sel=true lab=ramp}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l18 sel=true lab=vss}
T {fixed ramp load, about 79 fF. With the restoring input it keeps the stage current of the first line. Trimmed from 6.15 um so that band 0 keeps its delay beside the floating plate of CB3} 410 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CB0 model=cap_mim_m3_1 W=4.83 L=4.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l19 sel=true lab=ramp}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l20 sel=true lab=bp0}
T {b0 switches about 49 fF, b1 two units of 63 fF. Steps of 1 to 2.6 rather than 1 to 2 keep every band overlap above 10 % at ss and at ff, 105 C, 1.71 V, while fout reaches 600 MHz at ss} 760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 2 0 {name=l21 sel=true lab=bp0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l22 sel=true lab=b0}
C {devices/lab_pin.sym} 720 130 2 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 720 100 2 0 {name=l24 sel=true lab=vss}
T {bottom-plate switch} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CB1A model=cap_mim_m3_1 W=5.30 L=5.30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l25 sel=true lab=ramp}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l26 sel=true lab=bp1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l27 sel=true lab=bp1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l28 sel=true lab=b1}
C {devices/lab_pin.sym} 1020 130 2 0 {name=l29 sel=true lab=vss}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l30 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CB1B model=cap_mim_m3_1 W=5.30 L=5.30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l31 sel=true lab=ramp}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l32 sel=true lab=bp2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=l33 sel=true lab=bp2}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l34 sel=true lab=b1}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l35 sel=true lab=vss}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 0 {name=MPR W=10 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 2 0 {name=l37 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l38 sel=true lab=ramp}
C {devices/lab_pin.sym} 1720 -70 2 0 {name=l39 sel=true lab=out}
C {devices/lab_pin.sym} 1720 -100 2 0 {name=l40 sel=true lab=vdd}
T {restoring inverter. 4 and 2.4 um2 hold its threshold to 2.1 mV (1 sigma), under 2 ps on the ramp} 1760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNR W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 2 0 {name=l41 sel=true lab=out}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l42 sel=true lab=ramp}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l43 sel=true lab=vss}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l44 sel=true lab=vss}
T {short and wide for gain, so the tap load adds little fixed delay. Threshold 0.89 V at tt} 1760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=CB3 model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l45 sel=true lab=ramp}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l46 sel=true lab=bp3}
T {band 3 only, about 35 fF through two series switches, so that band 3 reaches 300 MHz at ff, 105 C and 1.71 V. The b1 switch sits on the plate side and both are W 1, so that bands 0 and 1 see only one small drain on the floating plate} 2360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MS3A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 2 0 {name=l47 sel=true lab=bp3}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l48 sel=true lab=b1}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l49 sel=true lab=bs3}
C {devices/lab_pin.sym} 2320 100 2 0 {name=l50 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MS3B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l51 sel=true lab=bs3}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l52 sel=true lab=b0}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l53 sel=true lab=vss}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l54 sel=true lab=vss}
