v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phsamp.sch   phase and harmonic-lock samplers} -400 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------------------------} -400 -725 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -660 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -380 -640 0 0 {name=p2 lab=t2}
C {devices/ipin.sym} -380 -620 0 0 {name=p3 lab=t3}
C {devices/ipin.sym} -380 -600 0 0 {name=p4 lab=t5}
C {devices/ipin.sym} -380 -580 0 0 {name=p5 lab=t8}
C {devices/opin.sym} -380 -560 0 0 {name=p6 lab=early}
C {devices/opin.sym} -380 -540 0 0 {name=p7 lab=late}
C {devices/opin.sym} -380 -520 0 0 {name=p8 lab=hm2}
C {devices/opin.sym} -380 -500 0 0 {name=p9 lab=hm3}
C {devices/iopin.sym} -380 -480 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -380 -460 0 0 {name=p11 lab=vss}
T {Truth table, phase (e = t8 edge - t0 edge at the pins)
e < -delta_early           early 1  late 0
-delta_early < e < delta_late  early 0  late 0
e > delta_late             early 0  late 1
delta = two inv_1 delays + dfxtp_1 setup: 62, 78, 110 ps at ff, tt, ss

Truth table, harmonic latch h (set by edge 0, cleared by edge 2)
edge k at k*D/8 mod T, rising on t0 t2, falling on t3 t5
D     edge 2   edge 3   edge 5   hm2  hm3
T     T/4      3T/8     5T/8     0    0
2T    T/2      3T/4     T/4      0    1
3T    3T/4     T/8      7T/8     1    0
every sample is at least T/8 from a latch edge, whatever the duty} -120 -680 0 0 0.25 0.25 {}
T {Phase samplers. Each flip-flop is clocked through two inv_1 and fed data through four, so
delta is two inverter delays plus the setup time at clean edges. The delay sits on the data side, so
the setup time can only widen delta and no flag is set in a perfect lock. t0 and t8 each drive two inv_1.} -400 -350 0 0 0.22 0.22 {}
C {sky130_stdcells/inv_1.sym} -300 -240 0 0 {name=xc0a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 -240 0 0 {name=l1 lab=t0}
C {devices/lab_pin.sym} -260 -240 2 0 {name=l2 lab=t0_cn}
T {clock chain, two inv_1} -360 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -140 -240 0 0 {name=xc0b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 -240 0 0 {name=l3 lab=t0_cn}
C {devices/lab_pin.sym} -100 -240 2 0 {name=l4 lab=t0_c}
C {sky130_stdcells/inv_1.sym} -140 -190 0 0 {name=xc0l VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 -190 0 0 {name=l5 lab=t0_cn}
C {devices/lab_pin.sym} -100 -190 2 0 {name=l6 lab=t0_load}
T {gate load only, centres delta (94 to 78 ps at tt)} -200 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -300 -140 0 0 {name=xd0a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 -140 0 0 {name=l7 lab=t0}
C {devices/lab_pin.sym} -260 -140 2 0 {name=l8 lab=t0_dn}
T {data chain, four inv_1} -360 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -140 -140 0 0 {name=xd0b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 -140 0 0 {name=l9 lab=t0_dn}
C {devices/lab_pin.sym} -100 -140 2 0 {name=l10 lab=t0_m}
C {sky130_stdcells/inv_1.sym} 20 -140 0 0 {name=xd0c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l11 lab=t0_m}
C {devices/lab_pin.sym} 60 -140 2 0 {name=l12 lab=t0_mn}
C {sky130_stdcells/inv_1.sym} 180 -140 0 0 {name=xd0d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 -140 0 0 {name=l13 lab=t0_mn}
C {devices/lab_pin.sym} 220 -140 2 0 {name=l14 lab=t0_d}
C {sky130_stdcells/inv_1.sym} -300 0 0 0 {name=xc8a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 0 0 0 {name=l15 lab=t8}
C {devices/lab_pin.sym} -260 0 2 0 {name=l16 lab=t8_cn}
C {sky130_stdcells/inv_1.sym} -140 0 0 0 {name=xc8b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 0 0 0 {name=l17 lab=t8_cn}
C {devices/lab_pin.sym} -100 0 2 0 {name=l18 lab=t8_c}
C {sky130_stdcells/inv_1.sym} -140 50 0 0 {name=xc8l VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 50 0 0 {name=l19 lab=t8_cn}
C {devices/lab_pin.sym} -100 50 2 0 {name=l20 lab=t8_load}
C {sky130_stdcells/inv_1.sym} -300 100 0 0 {name=xd8a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 100 0 0 {name=l21 lab=t8}
C {devices/lab_pin.sym} -260 100 2 0 {name=l22 lab=t8_dn}
C {sky130_stdcells/inv_1.sym} -140 100 0 0 {name=xd8b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 100 0 0 {name=l23 lab=t8_dn}
C {devices/lab_pin.sym} -100 100 2 0 {name=l24 lab=t8_m}
C {sky130_stdcells/inv_1.sym} 20 100 0 0 {name=xd8c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -20 100 0 0 {name=l25 lab=t8_m}
C {devices/lab_pin.sym} 60 100 2 0 {name=l26 lab=t8_mn}
C {sky130_stdcells/inv_1.sym} 180 100 0 0 {name=xd8d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 100 0 0 {name=l27 lab=t8_mn}
C {devices/lab_pin.sym} 220 100 2 0 {name=l28 lab=t8_d}
C {sky130_stdcells/dfxtp_1.sym} 450 -240 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l29 lab=t0_c}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l30 lab=t8_d}
C {devices/lab_pin.sym} 540 -250 2 0 {name=l31 lab=early}
T {smallest kit flip-flop, its setup is part of delta} 390 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 450 0 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l32 lab=t8_c}
C {devices/lab_pin.sym} 360 10 0 0 {name=l33 lab=t0_d}
C {devices/lab_pin.sym} 540 -10 2 0 {name=l34 lab=late}
C {sky130_stdcells/dfxtp_1.sym} 750 100 0 0 {name=xdummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 90 0 0 {name=l35 lab=t8_m}
C {devices/lab_pin.sym} 660 110 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 840 90 2 0 {name=l37 lab=dummy_q}
T {twin of the latch set CLK pin on t0_m} 690 140 0 0 0.2 0.2 {}
T {Harmonic latch h = set_q xor clear_q. On edge 0 set_q takes clear_n (h = 1), on edge 2
clear_q takes set_q (h = 0), so repeated edges of one kind leave h unchanged.} -400 210 0 0 0.22 0.22 {}
C {sky130_stdcells/inv_1.sym} -300 300 0 0 {name=xc2a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 300 0 0 {name=l38 lab=t2}
C {devices/lab_pin.sym} -260 300 2 0 {name=l39 lab=t2_n}
T {same two inv_1 as the set clock t0_m} -360 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -140 300 0 0 {name=xc2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 300 0 0 {name=l40 lab=t2_n}
C {devices/lab_pin.sym} -100 300 2 0 {name=l41 lab=t2_m}
C {sky130_stdcells/dfxtp_1.sym} 450 280 0 0 {name=xset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 270 0 0 {name=l42 lab=t0_m}
C {devices/lab_pin.sym} 360 290 0 0 {name=l43 lab=clear_n}
C {devices/lab_pin.sym} 540 270 2 0 {name=l44 lab=set_q}
C {sky130_stdcells/dfxbp_1.sym} 150 340 0 0 {name=xclear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 330 0 0 {name=l45 lab=t2_m}
C {devices/lab_pin.sym} 60 350 0 0 {name=l46 lab=set_q}
C {devices/lab_pin.sym} 240 330 2 0 {name=l47 lab=clear_q}
C {devices/lab_pin.sym} 240 350 2 0 {name=l48 lab=clear_n}
T {dfxbp_1 gives clear_n without an inverter} 90 380 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 800 310 0 0 {name=xstate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 290 0 0 {name=l49 lab=set_q}
C {devices/lab_pin.sym} 740 330 0 0 {name=l50 lab=clear_q}
C {devices/lab_pin.sym} 860 310 2 0 {name=l51 lab=h}
T {set_q and clear_q never change together} 740 350 0 0 0.2 0.2 {}
T {Edges 3 and 5 are the falling edges of t3 and t5. Two clkdlybuf4s50_1 delay the sampling clock by
about the latch delay (tap buffer rise against fall, inv pair, clk-to-q, xor). A sample then needs
at most 138 ps after and 120 ps before a latch edge at any corner, against T/8 = 833 ps at 150 MHz.} -400 470 0 0 0.22 0.22 {}
C {sky130_stdcells/inv_1.sym} -300 580 0 0 {name=x3a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 580 0 0 {name=l52 lab=t3}
C {devices/lab_pin.sym} -260 580 2 0 {name=l53 lab=edge3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -140 580 0 0 {name=x3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 580 0 0 {name=l54 lab=edge3}
C {devices/lab_pin.sym} -100 580 2 0 {name=l55 lab=edge3_m}
T {about 400 ps each at tt, tracks the latch path} -200 620 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 20 580 0 0 {name=x3c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -20 580 0 0 {name=l56 lab=edge3_m}
C {devices/lab_pin.sym} 60 580 2 0 {name=l57 lab=edge3_d}
C {sky130_stdcells/dfxtp_1.sym} 300 580 0 0 {name=xhm2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 570 0 0 {name=l58 lab=edge3_d}
C {devices/lab_pin.sym} 210 590 0 0 {name=l59 lab=h}
C {devices/lab_pin.sym} 390 570 2 0 {name=l60 lab=hm2}
C {sky130_stdcells/inv_1.sym} -300 720 0 0 {name=x5a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 720 0 0 {name=l61 lab=t5}
C {devices/lab_pin.sym} -260 720 2 0 {name=l62 lab=edge5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -140 720 0 0 {name=x5b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 720 0 0 {name=l63 lab=edge5}
C {devices/lab_pin.sym} -100 720 2 0 {name=l64 lab=edge5_m}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 20 720 0 0 {name=x5c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -20 720 0 0 {name=l65 lab=edge5_m}
C {devices/lab_pin.sym} 60 720 2 0 {name=l66 lab=edge5_d}
C {sky130_stdcells/dfxtp_1.sym} 300 720 0 0 {name=xhm3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 710 0 0 {name=l67 lab=edge5_d}
C {devices/lab_pin.sym} 210 730 0 0 {name=l68 lab=h}
C {devices/lab_pin.sym} 390 710 2 0 {name=l69 lab=hm3}
