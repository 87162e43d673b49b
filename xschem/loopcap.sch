v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopcap: loop capacitor and preset switch} -1000 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -1000 -580 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} -1000 -560 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -1000 -540 0 0 {name=p4 lab=vss}
T {loop capacitor} -60 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -560 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 2 0 {name=l1 sel=true lab=vctrl}
C {devices/lab_pin.sym} 0 -530 2 0 {name=l2 sel=true lab=vss}
T {four 18 x 18 um units, 2.6 pF in all: K = 0.05 at 150 MHz with Icp = 2 I} 90 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -420 0 0 {name=C2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -450 2 0 {name=l3 sel=true lab=vctrl}
C {devices/lab_pin.sym} 0 -390 2 0 {name=l4 sel=true lab=vss}
T {top plate on vctrl, bottom plate on vss} 90 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=C3 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 2 0 {name=l5 sel=true lab=vctrl}
C {devices/lab_pin.sym} 0 -250 2 0 {name=l6 sel=true lab=vss}
T {top plate on vctrl, bottom plate on vss} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=C4 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 2 0 {name=l7 sel=true lab=vctrl}
C {devices/lab_pin.sym} 0 -110 2 0 {name=l8 sel=true lab=vss}
T {top plate on vctrl, bottom plate on vss} 90 -150 0 0 0.2 0.2 {}
T {preset} -60 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l9 sel=true lab=presetb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 sel=true lab=preset}
C {devices/lab_pin.sym} 20 10 2 0 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 40 2 0 {name=l12 sel=true lab=vdd}
T {preset is active high, so it is inverted for the pmos gate} 90 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 2 0 {name=l13 sel=true lab=presetb}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 sel=true lab=preset}
C {devices/lab_pin.sym} 20 210 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} 20 180 2 0 {name=l16 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 2 0 {name=l17 sel=true lab=vctrl}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 sel=true lab=presetb}
C {devices/lab_pin.sym} 20 290 2 0 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 320 2 0 {name=l20 sel=true lab=vdd}
T {pulls 2.6 pF to vdd in about 20 ns; off leakage onto vctrl is below 0.1 nA at 105 C (under 0.03 ps of error)} 90 310 0 0 0.2 0.2 {}
