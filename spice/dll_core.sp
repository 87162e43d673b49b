* =============================================================================
* dll_core.sp              dll_x4 analog core: every block, logic ports
* =============================================================================
* Leaf cells and vcdl are included by the deck that uses this file.
* vctrl is brought out as an analog observation pin.

.subckt dll_core ref_in b0 b1 preset en clk_out clk_div2 lclk
+ early late hm2 hm3 vc_lo vc_hi vctrl vdd vss

* ---------------------------------------------------------------------------- delay line
xinbuf  ref_in p2 t0 vbpi vbni b0 b1 vdd vss inbuf
xline   t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn vbpd vbnd b0 b1 vdd vss vcdl
xbias   vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias

* ---------------------------------------------------------------------------- loop
xpd     p0 p8 en b0 b1 pb nb vctrl vdd vss pdcp
xcap    vctrl preset vdd vss loopcap
xwin    vctrl vc_lo vc_hi vdd vss vwin
xsamp   p0 p2 p3n p5n p8 early late hm2 hm3 vdd vss phsamp

* phsamp samples on the falling edges of its t3 and t5 inputs, while every
* tap now rises with the reference, so p3 and p5 are inverted.
xinv3   p3 vss vss vdd vdd p3n sky130_fd_sc_hd__inv_1
xinv5   p5 vss vss vdd vdd p5n sky130_fd_sc_hd__inv_1

* Logic clock driver on t0's tap buffer, and its twin on t8's
xfan0   p0 vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2
xfan8   p8 vss vss vdd vdd fan8 sky130_fd_sc_hd__clkbuf_2
cw_lclk lclk vss 10f
cw_fan8 fan8 vss 10f

* ---------------------------------------------------------------------------- output
xcomb   t0 t1 t2 t3 t4 t5 t6 t7 comb vdd vss combiner
xout    comb clk_out vdd vss outbuf
xdiv    comb clk_div2 vdd vss div2

* ---------------------------------------------------------------------------- wires
* 0.1 fF per um of estimated route, 2 fF at least
cw_vctrl  vctrl  vss 10f
cw_vbp    vbp    vss 20f
cw_vbn    vbn    vss 20f
cw_vbpi   vbpi   vss 5f
cw_vbni   vbni   vss 5f
cw_vbpd   vbpd   vss 5f
cw_vbnd   vbnd   vss 5f
cw_pb     pb     vss 5f
cw_nb     nb     vss 5f
cw_comb   comb   vss 5f
cw_p3n    p3n    vss 2f
cw_p5n    p5n    vss 2f
cw_b0     b0     vss 20f
cw_b1     b1     vss 20f
cw_en     en     vss 5f
cw_preset preset vss 5f
cw_early  early  vss 2f
cw_late   late   vss 2f
cw_hm2    hm2    vss 2f
cw_hm3    hm3    vss 2f
cw_vc_lo  vc_lo  vss 2f
cw_vc_hi  vc_hi  vss 2f
cw_ref    ref_in vss 5f
.ends dll_core
