v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf.sch   reference squarer, pulse former and stage copy} -600 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -600 -725 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -620 0 0 {name=p2 lab=clr}
C {devices/opin.sym} -600 -600 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -600 -560 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -600 -540 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -600 -520 0 0 {name=p7 lab=b1}
C {devices/iopin.sym} -600 -500 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2400 -100 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2380 -130 2 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -2420 -100 0 0 {name=l2 sel=true lab=in}
C {devices/lab_pin.sym} -2380 -70 2 0 {name=l3 sel=true lab=r1}
C {devices/lab_pin.sym} -2380 -100 2 0 {name=l4 sel=true lab=vdd}
T {squaring inverters} -2340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2400 100 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2380 70 2 0 {name=l5 sel=true lab=r1}
C {devices/lab_pin.sym} -2420 100 0 0 {name=l6 sel=true lab=in}
C {devices/lab_pin.sym} -2380 130 2 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} -2380 100 2 0 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2100 -100 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 -130 2 0 {name=l9 sel=true lab=vdd}
C {devices/lab_pin.sym} -2120 -100 0 0 {name=l10 sel=true lab=r1}
C {devices/lab_pin.sym} -2080 -70 2 0 {name=l11 sel=true lab=r2}
C {devices/lab_pin.sym} -2080 -100 2 0 {name=l12 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -2100 100 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 70 2 0 {name=l13 sel=true lab=r2}
C {devices/lab_pin.sym} -2120 100 0 0 {name=l14 sel=true lab=r1}
C {devices/lab_pin.sym} -2080 130 2 0 {name=l15 sel=true lab=vss}
C {devices/lab_pin.sym} -2080 100 2 0 {name=l16 sel=true lab=vss}
C {sky130_stdcells/dfrbp_1.sym} -1700 0 0 0 {name=xform VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1790 -20 0 0 {name=l17 sel=true lab=r2}
C {devices/lab_pin.sym} -1790 0 0 0 {name=l18 sel=true lab=qn}
C {devices/lab_pin.sym} -1790 20 0 0 {name=l19 sel=true lab=clrn}
C {devices/lab_pin.sym} -1610 -20 2 0 {name=l20 sel=true lab=q}
C {devices/lab_pin.sym} -1610 0 2 0 {name=l21 sel=true lab=qn}
T {toggles on each reference rise. A pulse that no clear ended is cleared there} -1780 50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -1700 300 0 0 {name=xclrd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1740 300 0 0 {name=l22 sel=true lab=clr}
C {devices/lab_pin.sym} -1660 300 2 0 {name=l23 sel=true lab=clrd}
C {sky130_stdcells/inv_1.sym} -1500 300 0 0 {name=xclri VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1540 300 0 0 {name=l24 sel=true lab=clrd}
C {devices/lab_pin.sym} -1460 300 2 0 {name=l25 sel=true lab=clrdn}
C {sky130_stdcells/nand2_1.sym} -1250 300 0 0 {name=xclrp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1310 280 0 0 {name=l26 sel=true lab=clr}
C {devices/lab_pin.sym} -1310 320 0 0 {name=l27 sel=true lab=clrdn}
C {devices/lab_pin.sym} -1190 300 2 0 {name=l28 sel=true lab=clrn}
T {reset pulse of about 0.4 ns on each rise of clr} -1330 350 0 0 0.2 0.2 {}
T {clr comes from t2's tap buffer. With the stage copy in front of t0, t2 lies 3D/8 after the set, so the clear stays ahead of the next set up to D = 2T and the line still carries one pulse a period at a lock to 2T.} -2400 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS W=43 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l29 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l30 sel=true lab=vbp}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l31 sel=true lab=sp}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l32 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l33 sel=true lab=sp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 sel=true lab=q}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l35 sel=true lab=ramp}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l36 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l37 sel=true lab=ramp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l38 sel=true lab=q}
C {devices/lab_pin.sym} 20 130 2 0 {name=l39 sel=true lab=sn}
C {devices/lab_pin.sym} 20 100 2 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l41 sel=true lab=sn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 sel=true lab=vbn}
C {devices/lab_pin.sym} 20 330 2 0 {name=l43 sel=true lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=CF model=cap_mim_m3_1 W=6.12 L=6.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l45 sel=true lab=ramp}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l46 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CB0 model=cap_mim_m3_1 W=4.83 L=4.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l47 sel=true lab=ramp}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l48 sel=true lab=bp0}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 2 0 {name=l49 sel=true lab=bp0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l50 sel=true lab=b0}
C {devices/lab_pin.sym} 720 130 2 0 {name=l51 sel=true lab=vss}
C {devices/lab_pin.sym} 720 100 2 0 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CB1A model=cap_mim_m3_1 W=5.30 L=5.30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l53 sel=true lab=ramp}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l54 sel=true lab=bp1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l55 sel=true lab=bp1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l56 sel=true lab=b1}
C {devices/lab_pin.sym} 1020 130 2 0 {name=l57 sel=true lab=vss}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l58 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CB1B model=cap_mim_m3_1 W=5.30 L=5.30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l59 sel=true lab=ramp}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l60 sel=true lab=bp2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=l61 sel=true lab=bp2}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l62 sel=true lab=b1}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l63 sel=true lab=vss}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 0 {name=MPR W=10 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 2 0 {name=l65 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l66 sel=true lab=ramp}
C {devices/lab_pin.sym} 1720 -70 2 0 {name=l67 sel=true lab=out}
C {devices/lab_pin.sym} 1720 -100 2 0 {name=l68 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNR W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 2 0 {name=l69 sel=true lab=out}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l70 sel=true lab=ramp}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l71 sel=true lab=vss}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l72 sel=true lab=vss}
T {Stage copy: the devices and sizes of vcdl_stage on its own bias leg and the band, driven by the flip-flop's restored edge as every stage is driven by a tap.} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=CB3 model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l73 sel=true lab=ramp}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l74 sel=true lab=bp3}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MS3A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 2 0 {name=l75 sel=true lab=bp3}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l76 sel=true lab=b1}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l77 sel=true lab=bs3}
C {devices/lab_pin.sym} 2320 100 2 0 {name=l78 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MS3B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l79 sel=true lab=bs3}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l80 sel=true lab=b0}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l81 sel=true lab=vss}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l82 sel=true lab=vss}
