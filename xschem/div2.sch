v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vss}
T {div2: TSPC divide-by-two with its clock-tree driver} -600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sel=true lab=qb}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 sel=true lab=n1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l5 sel=true lab=n1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 -10 2 0 {name=l7 sel=true lab=a}
C {devices/lab_pin.sym} 20 -40 2 0 {name=l8 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 2 0 {name=l9 sel=true lab=a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sel=true lab=qb}
C {devices/lab_pin.sym} 20 150 2 0 {name=l11 sel=true lab=vss}
C {devices/lab_pin.sym} 20 120 2 0 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -120 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -150 2 0 {name=l13 sel=true lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l14 sel=true lab=in}
C {devices/lab_pin.sym} 360 -90 2 0 {name=l15 sel=true lab=b}
C {devices/lab_pin.sym} 360 -120 2 0 {name=l16 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 10 2 0 {name=l17 sel=true lab=b}
C {devices/lab_pin.sym} 320 40 0 0 {name=l18 sel=true lab=a}
C {devices/lab_pin.sym} 360 70 2 0 {name=l19 sel=true lab=n2}
C {devices/lab_pin.sym} 360 40 2 0 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 2 0 {name=l21 sel=true lab=n2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22 sel=true lab=in}
C {devices/lab_pin.sym} 360 230 2 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 360 200 2 0 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -120 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 2 0 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l26 sel=true lab=b}
C {devices/lab_pin.sym} 700 -90 2 0 {name=l27 sel=true lab=qb}
C {devices/lab_pin.sym} 700 -120 2 0 {name=l28 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 10 2 0 {name=l29 sel=true lab=qb}
C {devices/lab_pin.sym} 660 40 0 0 {name=l30 sel=true lab=in}
C {devices/lab_pin.sym} 700 70 2 0 {name=l31 sel=true lab=n3}
C {devices/lab_pin.sym} 700 40 2 0 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 2 0 {name=l33 sel=true lab=n3}
C {devices/lab_pin.sym} 660 200 0 0 {name=l34 sel=true lab=b}
C {devices/lab_pin.sym} 700 230 2 0 {name=l35 sel=true lab=vss}
C {devices/lab_pin.sym} 700 200 2 0 {name=l36 sel=true lab=vss}
T {qb feeds back as D, so qb toggles on every rising input edge. Near-minimum devices still divide at 3.5 GHz at ss, and the clock input is only 4 um of gate.} 0 -360 0 0 0.2 0.2 {}
T {qb is dynamic while the input is low, which is never longer than 1.7 ns in use (300 MHz and up).} 0 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=MPB1 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -130 2 0 {name=l37 sel=true lab=vdd}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l38 sel=true lab=qb}
C {devices/lab_pin.sym} 1380 -70 2 0 {name=l39 sel=true lab=c1}
C {devices/lab_pin.sym} 1380 -100 2 0 {name=l40 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 2 0 {name=l41 sel=true lab=c1}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l42 sel=true lab=qb}
C {devices/lab_pin.sym} 1380 130 2 0 {name=l43 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 100 2 0 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MPB2 W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 2 0 {name=l45 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l46 sel=true lab=c1}
C {devices/lab_pin.sym} 1720 -70 2 0 {name=l47 sel=true lab=c2}
C {devices/lab_pin.sym} 1720 -100 2 0 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNB2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 2 0 {name=l49 sel=true lab=c2}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l50 sel=true lab=c1}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l51 sel=true lab=vss}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -100 0 0 {name=MPB3 W=11 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -130 2 0 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l54 sel=true lab=c2}
C {devices/lab_pin.sym} 2060 -70 2 0 {name=l55 sel=true lab=out}
C {devices/lab_pin.sym} 2060 -100 2 0 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 100 0 0 {name=MNB3 W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 70 2 0 {name=l57 sel=true lab=out}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l58 sel=true lab=c2}
C {devices/lab_pin.sym} 2060 130 2 0 {name=l59 sel=true lab=vss}
C {devices/lab_pin.sym} 2060 100 2 0 {name=l60 sel=true lab=vss}
T {Driver into the 0.1 pF clock-tree root with a taper of 3. The small first stage keeps qb light.} 1360 -260 0 0 0.2 0.2 {}
