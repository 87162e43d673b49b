v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin.sch   control-voltage window comparators} -600 -900 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -600 -865 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -820 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -580 -800 0 0 {name=p2 lab=vc_lo}
C {devices/opin.sym} -580 -780 0 0 {name=p3 lab=vc_hi}
C {devices/iopin.sym} -580 -760 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -580 -740 0 0 {name=p5 lab=vss}
T {vc_hi = 1 above 0.7*vdd, clears below 0.7*vdd - h
vc_lo = 1 below 0.3*vdd, clears above 0.3*vdd + h
h = 0.011*vdd (20 mV) from the ladder, so the hysteresis is a resistor ratio and acts inward.
Each comparator compares vctrl with its reference tap. Its own output moves the tap by h,
which gives the hysteresis and a clean transition.} -300 -830 0 0 0.25 0.25 {}
T {Ladder, 900 kOhm, 2 uA, res_high_po 0.35 um wide. Lengths give
0.3 : h : 0.4-2h : h : 0.3 with the 720 Ohm head of each piece.
res_high_po is linear. The voltage coefficient of res_xhigh_po lets a short piece
go negative at tens of volts, and the operating point then found a false solution.} -580 -680 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -540 0 0 {name=RT L=269.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -570 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -560 -510 0 0 {name=l2 lab=tap_h}
C {devices/lab_pin.sym} -580 -540 0 0 {name=l3 lab=vss}
T {0.3 of the ladder, 0.2 % mismatch} -530 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -440 0 0 {name=RH2 L=8.96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -470 0 0 {name=l4 lab=tap_h}
C {devices/lab_pin.sym} -560 -410 0 0 {name=l5 lab=tap_hh}
C {devices/lab_pin.sym} -580 -440 0 0 {name=l6 lab=vss}
T {h = 0.011 of the ladder} -530 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -340 0 0 {name=RM L=340.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -370 0 0 {name=l7 lab=tap_hh}
C {devices/lab_pin.sym} -560 -310 0 0 {name=l8 lab=tap_lh}
C {devices/lab_pin.sym} -580 -340 0 0 {name=l9 lab=vss}
T {0.4 - 2h of the ladder} -530 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -240 0 0 {name=RH1 L=8.96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -270 0 0 {name=l10 lab=tap_lh}
C {devices/lab_pin.sym} -560 -210 0 0 {name=l11 lab=tap_l}
C {devices/lab_pin.sym} -580 -240 0 0 {name=l12 lab=vss}
T {h = 0.011 of the ladder} -530 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -140 0 0 {name=RB L=269.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -170 0 0 {name=l13 lab=tap_l}
C {devices/lab_pin.sym} -560 -110 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -580 -140 0 0 {name=l15 lab=vss}
T {0.3 of the ladder} -530 -160 0 0 0.2 0.2 {}
T {Bias, 0.5 uA a branch: (vdd - Vgs)/Rbias, on nb and pb} -580 -20 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -560 80 0 0 {name=RBIAS L=325 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 50 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -560 110 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} -580 80 0 0 {name=l18 lab=vss}
T {2.4 MOhm, 0.5 uA} -530 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 200 0 0 {name=MNB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 170 2 0 {name=l19 lab=nb}
C {devices/lab_pin.sym} -580 200 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} -540 230 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -540 200 2 0 {name=l22 lab=vss}
T {diode, L 4 for mirror matching} -500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 200 0 0 {name=MNP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 170 2 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} -360 200 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} -320 230 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -320 200 2 0 {name=l26 lab=vss}
T {feeds the pb diode} -280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 80 0 0 {name=MPB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 50 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -360 80 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} -320 110 2 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} -320 80 2 0 {name=l30 lab=vdd}
T {pb diode} -280 60 0 0 0.2 0.2 {}
T {High comparator, nfet input at 0.7*vdd} -20 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPDH W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l32 lab=dh}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l33 lab=dh}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l34 lab=vdd}
T {mirror load, L 4 keeps its offset share small} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MPOH W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -630 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l36 lab=dh}
C {devices/lab_pin.sym} 280 -570 2 0 {name=l37 lab=o1h}
C {devices/lab_pin.sym} 280 -600 2 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -470 0 0 {name=MNIH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l39 lab=dh}
C {devices/lab_pin.sym} -20 -470 0 0 {name=l40 lab=vctrl}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l41 lab=tail_h}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l42 lab=vss}
T {input pair, 8 um2 each for offset} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -470 0 0 {name=MNRH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 2 0 {name=l43 lab=o1h}
C {devices/lab_pin.sym} 240 -470 0 0 {name=l44 lab=ref_h}
C {devices/lab_pin.sym} 280 -440 2 0 {name=l45 lab=tail_h}
C {devices/lab_pin.sym} 280 -470 2 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 130 -340 0 0 {name=MNTH W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -370 2 0 {name=l47 lab=tail_h}
C {devices/lab_pin.sym} 110 -340 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 150 -310 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 150 -340 2 0 {name=l50 lab=vss}
T {tail, 0.5 uA} 190 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=MPCH W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -630 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l52 lab=o1h}
C {devices/lab_pin.sym} 540 -570 2 0 {name=l53 lab=o2h}
C {devices/lab_pin.sym} 540 -600 2 0 {name=l54 lab=vdd}
T {W/L twice MPOH, small gate for speed} 580 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -470 0 0 {name=MNCH W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -500 2 0 {name=l55 lab=o2h}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 540 -440 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 540 -470 2 0 {name=l58 lab=vss}
T {0.5 uA load} 580 -490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 760 -540 0 0 {name=XIH1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 720 -540 0 0 {name=l59 lab=o2h}
C {devices/lab_pin.sym} 800 -540 2 0 {name=l60 lab=vc_hi}
C {sky130_stdcells/inv_1.sym} 920 -540 0 0 {name=XIH2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l61 lab=vc_hi}
C {devices/lab_pin.sym} 960 -540 2 0 {name=l62 lab=vc_hi_n}
C {sky130_fd_pr/pfet_01v8.sym} 760 -380 0 0 {name=MPSH1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -410 2 0 {name=l63 lab=tap_h}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l64 lab=vc_hi}
C {devices/lab_pin.sym} 780 -350 2 0 {name=l65 lab=ref_h}
C {devices/lab_pin.sym} 780 -380 2 0 {name=l66 lab=vdd}
T {tap 0.7 while vc_hi = 0} 820 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -380 0 0 {name=MPSH2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -410 2 0 {name=l67 lab=tap_hh}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l68 lab=vc_hi_n}
C {devices/lab_pin.sym} 1040 -350 2 0 {name=l69 lab=ref_h}
C {devices/lab_pin.sym} 1040 -380 2 0 {name=l70 lab=vdd}
T {tap 0.7 - h while vc_hi = 1} 1080 -400 0 0 0.2 0.2 {}
T {Low comparator, pfet input at 0.3*vdd} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 130 0 0 0 {name=MPTL W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 110 0 0 0 {name=l72 lab=pb}
C {devices/lab_pin.sym} 150 30 2 0 {name=l73 lab=tail_l}
C {devices/lab_pin.sym} 150 0 2 0 {name=l74 lab=vdd}
T {tail, 0.5 uA} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 130 0 0 {name=MPIL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 2 0 {name=l75 lab=tail_l}
C {devices/lab_pin.sym} -20 130 0 0 {name=l76 lab=vctrl}
C {devices/lab_pin.sym} 20 160 2 0 {name=l77 lab=dl}
C {devices/lab_pin.sym} 20 130 2 0 {name=l78 lab=vdd}
T {input pair, 8 um2 each for offset} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 130 0 0 {name=MPRL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 2 0 {name=l79 lab=tail_l}
C {devices/lab_pin.sym} 240 130 0 0 {name=l80 lab=ref_l}
C {devices/lab_pin.sym} 280 160 2 0 {name=l81 lab=o1l}
C {devices/lab_pin.sym} 280 130 2 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNDL W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l83 lab=dl}
C {devices/lab_pin.sym} -20 260 0 0 {name=l84 lab=dl}
C {devices/lab_pin.sym} 20 290 2 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 20 260 2 0 {name=l86 lab=vss}
T {mirror load, L 4} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MNOL W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 2 0 {name=l87 lab=o1l}
C {devices/lab_pin.sym} 240 260 0 0 {name=l88 lab=dl}
C {devices/lab_pin.sym} 280 290 2 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 280 260 2 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 130 0 0 {name=MPCL W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 100 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 500 130 0 0 {name=l92 lab=pb}
C {devices/lab_pin.sym} 540 160 2 0 {name=l93 lab=o2l}
C {devices/lab_pin.sym} 540 130 2 0 {name=l94 lab=vdd}
T {0.5 uA load} 580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MNCL W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 2 0 {name=l95 lab=o2l}
C {devices/lab_pin.sym} 500 260 0 0 {name=l96 lab=o1l}
C {devices/lab_pin.sym} 540 290 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 540 260 2 0 {name=l98 lab=vss}
T {W/L twice MNOL, small gate for speed} 580 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 760 190 0 0 {name=XIL1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 720 190 0 0 {name=l99 lab=o2l}
C {devices/lab_pin.sym} 800 190 2 0 {name=l100 lab=vc_lo_n}
C {sky130_stdcells/inv_1.sym} 920 190 0 0 {name=XIL2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 190 0 0 {name=l101 lab=vc_lo_n}
C {devices/lab_pin.sym} 960 190 2 0 {name=l102 lab=vc_lo}
C {sky130_fd_pr/nfet_01v8.sym} 760 360 0 0 {name=MNSL1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 330 2 0 {name=l103 lab=ref_l}
C {devices/lab_pin.sym} 740 360 0 0 {name=l104 lab=vc_lo_n}
C {devices/lab_pin.sym} 780 390 2 0 {name=l105 lab=tap_l}
C {devices/lab_pin.sym} 780 360 2 0 {name=l106 lab=vss}
T {tap 0.3 while vc_lo = 0} 820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=MNSL2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 330 2 0 {name=l107 lab=ref_l}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l108 lab=vc_lo}
C {devices/lab_pin.sym} 1040 390 2 0 {name=l109 lab=tap_lh}
C {devices/lab_pin.sym} 1040 360 2 0 {name=l110 lab=vss}
T {tap 0.3 + h while vc_lo = 1} 1080 340 0 0 0.2 0.2 {}
