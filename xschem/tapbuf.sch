v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf.sch   squaring buffer on every tap} -600 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -600 -725 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -620 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -600 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sel=true lab=in}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l3 sel=true lab=mid}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 sel=true lab=vdd}
T {same pair as a combiner input, so every tap carries two equal inputs} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 sel=true lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l9 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l10 sel=true lab=mid}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l11 sel=true lab=out}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l12 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l13 sel=true lab=out}
C {devices/lab_pin.sym} 480 100 0 0 {name=l14 sel=true lab=mid}
C {devices/lab_pin.sym} 520 130 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 520 100 2 0 {name=l16 sel=true lab=vss}
T {drives a comparator input, the samplers and a fanout buffer} 560 80 0 0 0.2 0.2 {}
