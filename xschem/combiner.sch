v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {combiner.sch   four output cycles from the rising tap edges} -600 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -600 -725 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -600 -620 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -600 -600 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -600 -560 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -600 -540 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -600 -520 0 0 {name=p7 lab=t6}
C {devices/ipin.sym} -600 -500 0 0 {name=p8 lab=t7}
C {devices/opin.sym} -600 -480 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -600 -460 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -270 0 0 {name=MPI0 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l2 sel=true lab=t0}
C {devices/lab_pin.sym} 20 -240 2 0 {name=l3 sel=true lab=tn0}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=MNI0 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 2 0 {name=l5 sel=true lab=tn0}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l6 sel=true lab=t0}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -270 0 0 {name=MPI1 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -300 2 0 {name=l9 sel=true lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l10 sel=true lab=t1}
C {devices/lab_pin.sym} 360 -240 2 0 {name=l11 sel=true lab=tn1}
C {devices/lab_pin.sym} 360 -270 2 0 {name=l12 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -130 0 0 {name=MNI1 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -160 2 0 {name=l13 sel=true lab=tn1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l14 sel=true lab=t1}
C {devices/lab_pin.sym} 360 -100 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 360 -130 2 0 {name=l16 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -270 0 0 {name=MPI2 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 2 0 {name=l17 sel=true lab=vdd}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l18 sel=true lab=t2}
C {devices/lab_pin.sym} 700 -240 2 0 {name=l19 sel=true lab=tn2}
C {devices/lab_pin.sym} 700 -270 2 0 {name=l20 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -130 0 0 {name=MNI2 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -160 2 0 {name=l21 sel=true lab=tn2}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l22 sel=true lab=t2}
C {devices/lab_pin.sym} 700 -100 2 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 700 -130 2 0 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -270 0 0 {name=MPI3 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -300 2 0 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l26 sel=true lab=t3}
C {devices/lab_pin.sym} 1040 -240 2 0 {name=l27 sel=true lab=tn3}
C {devices/lab_pin.sym} 1040 -270 2 0 {name=l28 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -130 0 0 {name=MNI3 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -160 2 0 {name=l29 sel=true lab=tn3}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l30 sel=true lab=t3}
C {devices/lab_pin.sym} 1040 -100 2 0 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 1040 -130 2 0 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -270 0 0 {name=MPI4 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l33 sel=true lab=vdd}
C {devices/lab_pin.sym} 1340 -270 0 0 {name=l34 sel=true lab=t4}
C {devices/lab_pin.sym} 1380 -240 2 0 {name=l35 sel=true lab=tn4}
C {devices/lab_pin.sym} 1380 -270 2 0 {name=l36 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -130 0 0 {name=MNI4 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -160 2 0 {name=l37 sel=true lab=tn4}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l38 sel=true lab=t4}
C {devices/lab_pin.sym} 1380 -100 2 0 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 -130 2 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -270 0 0 {name=MPI5 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -300 2 0 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 -270 0 0 {name=l42 sel=true lab=t5}
C {devices/lab_pin.sym} 1720 -240 2 0 {name=l43 sel=true lab=tn5}
C {devices/lab_pin.sym} 1720 -270 2 0 {name=l44 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -130 0 0 {name=MNI5 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -160 2 0 {name=l45 sel=true lab=tn5}
C {devices/lab_pin.sym} 1680 -130 0 0 {name=l46 sel=true lab=t5}
C {devices/lab_pin.sym} 1720 -100 2 0 {name=l47 sel=true lab=vss}
C {devices/lab_pin.sym} 1720 -130 2 0 {name=l48 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -270 0 0 {name=MPI6 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -300 2 0 {name=l49 sel=true lab=vdd}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l50 sel=true lab=t6}
C {devices/lab_pin.sym} 2060 -240 2 0 {name=l51 sel=true lab=tn6}
C {devices/lab_pin.sym} 2060 -270 2 0 {name=l52 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -130 0 0 {name=MNI6 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -160 2 0 {name=l53 sel=true lab=tn6}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l54 sel=true lab=t6}
C {devices/lab_pin.sym} 2060 -100 2 0 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 2060 -130 2 0 {name=l56 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -270 0 0 {name=MPI7 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -300 2 0 {name=l57 sel=true lab=vdd}
C {devices/lab_pin.sym} 2360 -270 0 0 {name=l58 sel=true lab=t7}
C {devices/lab_pin.sym} 2400 -240 2 0 {name=l59 sel=true lab=tn7}
C {devices/lab_pin.sym} 2400 -270 2 0 {name=l60 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -130 0 0 {name=MNI7 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -160 2 0 {name=l61 sel=true lab=tn7}
C {devices/lab_pin.sym} 2360 -130 0 0 {name=l62 sel=true lab=t7}
C {devices/lab_pin.sym} 2400 -100 2 0 {name=l63 sel=true lab=vss}
C {devices/lab_pin.sym} 2400 -130 2 0 {name=l64 sel=true lab=vss}
T {One inverter on each tap and nothing else, so every tap sees the same load. The LVT PMOS at L 0.5 against the NMOS at L 0.4 holds the threshold near vdd/2. About 5 mV (1 sigma) is under 1 ps on a restored tap edge, and a light input keeps the stage's fixed delay short.} 0 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l65 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l66 sel=true lab=tn0}
C {devices/lab_pin.sym} 20 30 2 0 {name=l67 sel=true lab=te0}
C {devices/lab_pin.sym} 20 0 2 0 {name=l68 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNE0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 2 0 {name=l69 sel=true lab=te0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l70 sel=true lab=tn0}
C {devices/lab_pin.sym} 360 30 2 0 {name=l71 sel=true lab=vss}
C {devices/lab_pin.sym} 360 0 2 0 {name=l72 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPE1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 2 0 {name=l73 sel=true lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l74 sel=true lab=tn2}
C {devices/lab_pin.sym} 700 30 2 0 {name=l75 sel=true lab=te2}
C {devices/lab_pin.sym} 700 0 2 0 {name=l76 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNE1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 2 0 {name=l77 sel=true lab=te2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l78 sel=true lab=tn2}
C {devices/lab_pin.sym} 1040 30 2 0 {name=l79 sel=true lab=vss}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l80 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPE2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 2 0 {name=l81 sel=true lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l82 sel=true lab=tn4}
C {devices/lab_pin.sym} 1380 30 2 0 {name=l83 sel=true lab=te4}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l84 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNE2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 2 0 {name=l85 sel=true lab=te4}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l86 sel=true lab=tn4}
C {devices/lab_pin.sym} 1720 30 2 0 {name=l87 sel=true lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l88 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=MPE3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 2 0 {name=l89 sel=true lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l90 sel=true lab=tn6}
C {devices/lab_pin.sym} 2060 30 2 0 {name=l91 sel=true lab=te6}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l92 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=MNE3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l93 sel=true lab=te6}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l94 sel=true lab=tn6}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l95 sel=true lab=vss}
C {devices/lab_pin.sym} 2400 0 2 0 {name=l96 sel=true lab=vss}
T {Even taps pass a second inverter, so both edges of a pulse are rising tap edges. Its delay shortens every pulse alike and adds no pattern.} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPA0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l97 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l98 sel=true lab=te0}
C {devices/lab_pin.sym} 20 230 2 0 {name=l99 sel=true lab=pn0}
C {devices/lab_pin.sym} 20 200 2 0 {name=l100 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 200 0 0 {name=MPB0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 2 0 {name=l101 sel=true lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l102 sel=true lab=tn1}
C {devices/lab_pin.sym} 360 230 2 0 {name=l103 sel=true lab=pn0}
C {devices/lab_pin.sym} 360 200 2 0 {name=l104 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNA0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 2 0 {name=l105 sel=true lab=pn0}
C {devices/lab_pin.sym} -20 360 0 0 {name=l106 sel=true lab=te0}
C {devices/lab_pin.sym} 20 390 2 0 {name=l107 sel=true lab=sn0}
C {devices/lab_pin.sym} 20 360 2 0 {name=l108 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNB0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 2 0 {name=l109 sel=true lab=sn0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l110 sel=true lab=tn1}
C {devices/lab_pin.sym} 20 550 2 0 {name=l111 sel=true lab=vss}
C {devices/lab_pin.sym} 20 520 2 0 {name=l112 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MPA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 2 0 {name=l113 sel=true lab=vdd}
C {devices/lab_pin.sym} 660 200 0 0 {name=l114 sel=true lab=te2}
C {devices/lab_pin.sym} 700 230 2 0 {name=l115 sel=true lab=pn1}
C {devices/lab_pin.sym} 700 200 2 0 {name=l116 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 2 0 {name=l117 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l118 sel=true lab=tn3}
C {devices/lab_pin.sym} 1040 230 2 0 {name=l119 sel=true lab=pn1}
C {devices/lab_pin.sym} 1040 200 2 0 {name=l120 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 360 0 0 {name=MNA1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 2 0 {name=l121 sel=true lab=pn1}
C {devices/lab_pin.sym} 660 360 0 0 {name=l122 sel=true lab=te2}
C {devices/lab_pin.sym} 700 390 2 0 {name=l123 sel=true lab=sn1}
C {devices/lab_pin.sym} 700 360 2 0 {name=l124 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MNB1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 490 2 0 {name=l125 sel=true lab=sn1}
C {devices/lab_pin.sym} 660 520 0 0 {name=l126 sel=true lab=tn3}
C {devices/lab_pin.sym} 700 550 2 0 {name=l127 sel=true lab=vss}
C {devices/lab_pin.sym} 700 520 2 0 {name=l128 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MPA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 170 2 0 {name=l129 sel=true lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l130 sel=true lab=te4}
C {devices/lab_pin.sym} 1380 230 2 0 {name=l131 sel=true lab=pn2}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l132 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPB2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 2 0 {name=l133 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l134 sel=true lab=tn5}
C {devices/lab_pin.sym} 1720 230 2 0 {name=l135 sel=true lab=pn2}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l136 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 360 0 0 {name=MNA2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 330 2 0 {name=l137 sel=true lab=pn2}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l138 sel=true lab=te4}
C {devices/lab_pin.sym} 1380 390 2 0 {name=l139 sel=true lab=sn2}
C {devices/lab_pin.sym} 1380 360 2 0 {name=l140 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MNB2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 2 0 {name=l141 sel=true lab=sn2}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l142 sel=true lab=tn5}
C {devices/lab_pin.sym} 1380 550 2 0 {name=l143 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 520 2 0 {name=l144 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 200 0 0 {name=MPA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 170 2 0 {name=l145 sel=true lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l146 sel=true lab=te6}
C {devices/lab_pin.sym} 2060 230 2 0 {name=l147 sel=true lab=pn3}
C {devices/lab_pin.sym} 2060 200 2 0 {name=l148 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 200 0 0 {name=MPB3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 2 0 {name=l149 sel=true lab=vdd}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l150 sel=true lab=tn7}
C {devices/lab_pin.sym} 2400 230 2 0 {name=l151 sel=true lab=pn3}
C {devices/lab_pin.sym} 2400 200 2 0 {name=l152 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 360 0 0 {name=MNA3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 330 2 0 {name=l153 sel=true lab=pn3}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l154 sel=true lab=te6}
C {devices/lab_pin.sym} 2060 390 2 0 {name=l155 sel=true lab=sn3}
C {devices/lab_pin.sym} 2060 360 2 0 {name=l156 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 520 0 0 {name=MNB3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 490 2 0 {name=l157 sel=true lab=sn3}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l158 sel=true lab=tn7}
C {devices/lab_pin.sym} 2060 550 2 0 {name=l159 sel=true lab=vss}
C {devices/lab_pin.sym} 2060 520 2 0 {name=l160 sel=true lab=vss}
T {pn(m) is low from the rise of t(2m) to the rise of t(2m+1). The even input arrives last and sits next to the output.} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPO0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l161 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 sel=true lab=pn0}
C {devices/lab_pin.sym} 20 830 2 0 {name=l163 sel=true lab=out}
C {devices/lab_pin.sym} 20 800 2 0 {name=l164 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 800 0 0 {name=MPO1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 2 0 {name=l165 sel=true lab=vdd}
C {devices/lab_pin.sym} 320 800 0 0 {name=l166 sel=true lab=pn1}
C {devices/lab_pin.sym} 360 830 2 0 {name=l167 sel=true lab=out}
C {devices/lab_pin.sym} 360 800 2 0 {name=l168 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 800 0 0 {name=MPO2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 2 0 {name=l169 sel=true lab=vdd}
C {devices/lab_pin.sym} 660 800 0 0 {name=l170 sel=true lab=pn2}
C {devices/lab_pin.sym} 700 830 2 0 {name=l171 sel=true lab=out}
C {devices/lab_pin.sym} 700 800 2 0 {name=l172 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 800 0 0 {name=MPO3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 2 0 {name=l173 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l174 sel=true lab=pn3}
C {devices/lab_pin.sym} 1040 830 2 0 {name=l175 sel=true lab=out}
C {devices/lab_pin.sym} 1040 800 2 0 {name=l176 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN00 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l177 sel=true lab=out}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l178 sel=true lab=pn0}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l179 sel=true lab=sa0}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l180 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MN01 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l181 sel=true lab=sa0}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l182 sel=true lab=pn1}
C {devices/lab_pin.sym} 20 1190 2 0 {name=l183 sel=true lab=sb0}
C {devices/lab_pin.sym} 20 1160 2 0 {name=l184 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN02 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l185 sel=true lab=sb0}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l186 sel=true lab=pn2}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l187 sel=true lab=sc0}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l188 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MN03 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 2 0 {name=l189 sel=true lab=sc0}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l190 sel=true lab=pn3}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l191 sel=true lab=vss}
C {devices/lab_pin.sym} 20 1480 2 0 {name=l192 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=MN10 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 970 2 0 {name=l193 sel=true lab=out}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l194 sel=true lab=pn1}
C {devices/lab_pin.sym} 360 1030 2 0 {name=l195 sel=true lab=sa1}
C {devices/lab_pin.sym} 360 1000 2 0 {name=l196 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1160 0 0 {name=MN11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1130 2 0 {name=l197 sel=true lab=sa1}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l198 sel=true lab=pn2}
C {devices/lab_pin.sym} 360 1190 2 0 {name=l199 sel=true lab=sb1}
C {devices/lab_pin.sym} 360 1160 2 0 {name=l200 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1320 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1290 2 0 {name=l201 sel=true lab=sb1}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l202 sel=true lab=pn3}
C {devices/lab_pin.sym} 360 1350 2 0 {name=l203 sel=true lab=sc1}
C {devices/lab_pin.sym} 360 1320 2 0 {name=l204 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1480 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1450 2 0 {name=l205 sel=true lab=sc1}
C {devices/lab_pin.sym} 320 1480 0 0 {name=l206 sel=true lab=pn0}
C {devices/lab_pin.sym} 360 1510 2 0 {name=l207 sel=true lab=vss}
C {devices/lab_pin.sym} 360 1480 2 0 {name=l208 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1000 0 0 {name=MN20 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 2 0 {name=l209 sel=true lab=out}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l210 sel=true lab=pn2}
C {devices/lab_pin.sym} 700 1030 2 0 {name=l211 sel=true lab=sa2}
C {devices/lab_pin.sym} 700 1000 2 0 {name=l212 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1160 0 0 {name=MN21 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1130 2 0 {name=l213 sel=true lab=sa2}
C {devices/lab_pin.sym} 660 1160 0 0 {name=l214 sel=true lab=pn3}
C {devices/lab_pin.sym} 700 1190 2 0 {name=l215 sel=true lab=sb2}
C {devices/lab_pin.sym} 700 1160 2 0 {name=l216 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1320 0 0 {name=MN22 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1290 2 0 {name=l217 sel=true lab=sb2}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l218 sel=true lab=pn0}
C {devices/lab_pin.sym} 700 1350 2 0 {name=l219 sel=true lab=sc2}
C {devices/lab_pin.sym} 700 1320 2 0 {name=l220 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1480 0 0 {name=MN23 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1450 2 0 {name=l221 sel=true lab=sc2}
C {devices/lab_pin.sym} 660 1480 0 0 {name=l222 sel=true lab=pn1}
C {devices/lab_pin.sym} 700 1510 2 0 {name=l223 sel=true lab=vss}
C {devices/lab_pin.sym} 700 1480 2 0 {name=l224 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1000 0 0 {name=MN30 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 2 0 {name=l225 sel=true lab=out}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l226 sel=true lab=pn3}
C {devices/lab_pin.sym} 1040 1030 2 0 {name=l227 sel=true lab=sa3}
C {devices/lab_pin.sym} 1040 1000 2 0 {name=l228 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1160 0 0 {name=MN31 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1130 2 0 {name=l229 sel=true lab=sa3}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=l230 sel=true lab=pn0}
C {devices/lab_pin.sym} 1040 1190 2 0 {name=l231 sel=true lab=sb3}
C {devices/lab_pin.sym} 1040 1160 2 0 {name=l232 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1320 0 0 {name=MN32 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1290 2 0 {name=l233 sel=true lab=sb3}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l234 sel=true lab=pn1}
C {devices/lab_pin.sym} 1040 1350 2 0 {name=l235 sel=true lab=sc3}
C {devices/lab_pin.sym} 1040 1320 2 0 {name=l236 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1480 0 0 {name=MN33 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1450 2 0 {name=l237 sel=true lab=sc3}
C {devices/lab_pin.sym} 1000 1480 0 0 {name=l238 sel=true lab=pn2}
C {devices/lab_pin.sym} 1040 1510 2 0 {name=l239 sel=true lab=vss}
C {devices/lab_pin.sym} 1040 1480 2 0 {name=l240 sel=true lab=vss}
T {NAND4 of four rotated stacks. Each pulse takes every stack position once, so every rising output edge meets the same stack charge.} 0 720 0 0 0.2 0.2 {}
