pdcp static error: two tap buffers, comparator and pump, loop capacitor
* =============================================================================
* pdcp.sp                  comparator and pump static error, tap to vctrl
* =============================================================================

.include ../build/netlist/pdcp.spice
.include ../build/netlist/loopcap.spice
.include ../build/netlist/rbias.spice
.include ../build/netlist/tapbuf.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/combiner.spice
.include ../build/netlist/inbuf.spice

.option klu method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------------------- run plan
.param per=6.6667n edge=100p start=3n
.param offa=-40p offb=40p vcfrac=0.5 skew=0 enable=1

* ---------------------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 {start+5.5*per} 0 {start+5.5*per+edge} {enable*vdd})
vpre preset 0 0
vb0 b0 0 0
vb1 b1 0 0
* vhalf's AC magnitude carries the kit's mismatch switch into .control,
* where a .param can't be read. No analysis here uses it.
vhalf half 0 {vdd/2} ac {MC_MM_SWITCH}

* ---------------------------------------------------------------------------- reference and feedback
* t0 comes from inbuf, whose copy stage takes a sharp edge. t8 comes from a
* stage driven by a stage, as in the line. skew moves every fb edge so that
* t8 meets t0 when the offset is zero; the calibration run sets it. The two
* paths drift apart by up to 200 ps while the bias settles over the first
* cycles at 0.2 vdd, and they hold one and two starved stages, so vctrl must
* not move meanwhile. The pump is therefore enabled only after six cycles.
vref ckr 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
vfb  ckf 0 pwl(0 0
+ {start+0*per-skew} 0 {start+0*per-skew+edge} {vdd} {start+0*per-skew+per/2} {vdd} {start+0*per-skew+per/2+edge} 0
+ {start+1*per-skew} 0 {start+1*per-skew+edge} {vdd} {start+1*per-skew+per/2} {vdd} {start+1*per-skew+per/2+edge} 0
+ {start+2*per-skew} 0 {start+2*per-skew+edge} {vdd} {start+2*per-skew+per/2} {vdd} {start+2*per-skew+per/2+edge} 0
+ {start+3*per-skew} 0 {start+3*per-skew+edge} {vdd} {start+3*per-skew+per/2} {vdd} {start+3*per-skew+per/2+edge} 0
+ {start+4*per-skew} 0 {start+4*per-skew+edge} {vdd} {start+4*per-skew+per/2} {vdd} {start+4*per-skew+per/2+edge} 0
+ {start+5*per-skew} 0 {start+5*per-skew+edge} {vdd} {start+5*per-skew+per/2} {vdd} {start+5*per-skew+per/2+edge} 0
+ {start+6*per+offa-skew} 0 {start+6*per+offa-skew+edge} {vdd} {start+6*per+offa-skew+per/2} {vdd} {start+6*per+offa-skew+per/2+edge} 0
+ {start+7*per+offa-skew} 0 {start+7*per+offa-skew+edge} {vdd} {start+7*per+offa-skew+per/2} {vdd} {start+7*per+offa-skew+per/2+edge} 0
+ {start+8*per+offa-skew} 0 {start+8*per+offa-skew+edge} {vdd} {start+8*per+offa-skew+per/2} {vdd} {start+8*per+offa-skew+per/2+edge} 0
+ {start+9*per+offa-skew} 0 {start+9*per+offa-skew+edge} {vdd} {start+9*per+offa-skew+per/2} {vdd} {start+9*per+offa-skew+per/2+edge} 0
+ {start+10*per+offa-skew} 0 {start+10*per+offa-skew+edge} {vdd} {start+10*per+offa-skew+per/2} {vdd} {start+10*per+offa-skew+per/2+edge} 0
+ {start+11*per+offb-skew} 0 {start+11*per+offb-skew+edge} {vdd} {start+11*per+offb-skew+per/2} {vdd} {start+11*per+offb-skew+per/2+edge} 0
+ {start+12*per+offb-skew} 0 {start+12*per+offb-skew+edge} {vdd} {start+12*per+offb-skew+per/2} {vdd} {start+12*per+offb-skew+per/2+edge} 0
+ {start+13*per+offb-skew} 0 {start+13*per+offb-skew+edge} {vdd} {start+13*per+offb-skew+per/2} {vdd} {start+13*per+offb-skew+per/2+edge} 0
+ {start+14*per+offb-skew} 0 {start+14*per+offb-skew+edge} {vdd} {start+14*per+offb-skew+per/2} {vdd} {start+14*per+offb-skew+per/2+edge} 0
+ {start+15*per+offb-skew} 0 {start+15*per+offb-skew+edge} {vdd} {start+15*per+offb-skew+per/2} {vdd} {start+15*per+offb-skew+per/2+edge} 0)
xdrr ckr vss vss vdd vdd dr_r sky130_fd_sc_hd__clkbuf_4
xdrf ckf vss vss vdd vdd dr_f sky130_fd_sc_hd__clkbuf_4
cw_dr_r dr_r vss 5f
cw_dr_f dr_f vss 5f
xin  dr_r clr t0 vbpi vbni b0 b1 vdd vss inbuf
xst7 dr_f t7 vbp vbn b0 b1 vdd vss vcdl_stage
xst8 t7 t8 vbp vbn b0 b1 vdd vss vcdl_stage

* ---------------------------------------------------------------------------- tap loads
* Each tap carries what every tap of the line carries: a stage input whose
* output is loaded like a tap, a combiner input, its tap buffer and a wire.
* t0 drives stage 1, t8 the dummy on its own bias leg, and t7 drives t8.
xdsr t0 t0n vbp vbn b0 b1 vdd vss vcdl_stage
xdsf t8 t8n vbpd vbnd b0 b1 vdd vss vcdl_stage
xdtr t0n q0n vdd vss tapbuf
xdtf t8n q8n vdd vss tapbuf
cw_t0n t0n vss 5f
cw_t8n t8n vss 5f
xdcr t0 vss vss vss vss vss vss vss dcr vdd vss combiner
xdcf t8 vss vss vss vss vss vss vss dcf vdd vss combiner
xdc7 t7 vss vss vss vss vss vss vss dc7 vdd vss combiner
xtb7 t7 p7 vdd vss tapbuf
cw_dcr dcr vss 2f
cw_dcf dcf vss 2f
cw_dc7 dc7 vss 2f
cw_p7 p7 vss 10f
cw_t0 t0 vss 5f

* inbuf's clear comes from t2's tap buffer, two stages on, as in the line
xc2  t0n t2c vbp vbn b0 b1 vdd vss vcdl_stage
xtc2 t2c clr vdd vss tapbuf
cw_t2c t2c vss 5f
cw_clr clr vss 10f
cw_t7 t7 vss 5f
cw_t8 t8 vss 5f

* ---------------------------------------------------------------------------- tap buffers and their loads
* p0 and p8 drive the comparator, the phase samplers and a logic clock
* buffer (a twin on p8), as in dll_core. The samplers take each of p0 and p8
* on two kit inverters, modelled here with their own fanout.
xtb0 t0 p0 vdd vss tapbuf
xtb8 t8 p8 vdd vss tapbuf
xsc0 p0 vss vss vdd vdd sc0 sky130_fd_sc_hd__inv_1
xsd0 p0 vss vss vdd vdd sd0 sky130_fd_sc_hd__inv_1
xsc8 p8 vss vss vdd vdd sc8 sky130_fd_sc_hd__inv_1
xsd8 p8 vss vss vdd vdd sd8 sky130_fd_sc_hd__inv_1
xlc0 sc0 vss vss vdd vdd lc0 sky130_fd_sc_hd__inv_2
xld0 sd0 vss vss vdd vdd ld0 sky130_fd_sc_hd__inv_1
xlc8 sc8 vss vss vdd vdd lc8 sky130_fd_sc_hd__inv_2
xld8 sd8 vss vss vdd vdd ld8 sky130_fd_sc_hd__inv_1
xfan0 p0 vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2
xfan8 p8 vss vss vdd vdd fan8 sky130_fd_sc_hd__clkbuf_2
cw_p0 p0 vss 10f
cw_p8 p8 vss 10f
cw_lclk lclk vss 10f
cw_fan8 fan8 vss 10f
cw_sc0 sc0 vss 2f
cw_sd0 sd0 vss 2f
cw_sc8 sc8 vss 2f
cw_sd8 sd8 vss 2f
cw_lc0 lc0 vss 2f
cw_ld0 ld0 vss 2f
cw_lc8 lc8 vss 2f
cw_ld8 ld8 vss 2f

* ---------------------------------------------------------------------------- comparator, pump, bias
xpd p0 p8 en b0 b1 pb nb vctrl vdd vss pdcp
xcap vctrl preset vdd vss loopcap
xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias
cw_vctrl vctrl vss 10f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vbpi vbpi vss 5f
cw_vbni vbni vss 5f
cw_vbpd vbpd vss 5f
cw_vbnd vbnd vss 5f
cw_pb pb vss 5f
cw_nb nb vss 5f

.ic v(vctrl)={vcfrac*vdd}

* ---------------------------------------------------------------------------- runs
* A run at zero offset through the settling cycles first finds the skew
* between the two paths. Edges are picked by time and not by count, because
* inbuf's pulse former may drop its first pulse while the bias starts.
* Each run holds one tap offset for five periods. vctrl is read once a
* period, well away from the pump pulse, and its change over the last three
* periods of each offset gives the net pump charge. The offset is measured
* at the tap buffer inputs, where the line's taps are.
.control
set num_threads=1
save v(t0) v(t8) v(half) v(vctrl)
let mismatch = @vhalf[acmag]
let period = 0
let stop = 0
let ta = 0
let tb = 0
let tc = 0
let td = 0
let tx = 0
let ty = 0

* 0.5 vdd
alterparam vcfrac=0.5
alterparam per=6.6667n
alterparam offa=0
alterparam offb=0
alterparam skew=0
reset
let period = 6.6667n
let stop = 3n + 6.5 * period
let tx = 3n + 5.5 * period
let ty = 3n + 5 * period
tran 20p $&stop 0 20p
meas tran rs1 when v(t0)=v(half) rise=1 td=$&tx
meas tran fs1 when v(t8)=v(half) rise=1 td=$&ty
let sk1 = fs1 - rs1
alterparam skew=$&sk1
alterparam offa=-40p
alterparam offb=40p
reset
let period = 6.6667n
let stop = 4n + 15 * period
let ta = 4n + 7.5 * period
let tb = 4n + 10.5 * period
let tc = 4n + 11.5 * period
let td = 4n + 14.5 * period
tran 20p $&stop 0 20p
meas tran va1 find v(vctrl) at=$&ta
meas tran vb1 find v(vctrl) at=$&tb
meas tran vc1 find v(vctrl) at=$&tc
meas tran vd1 find v(vctrl) at=$&td
let tx = 3n + 10.5 * period
meas tran ra1 when v(t0)=v(half) rise=1 td=$&tx
let ty = ra1 - period / 2
meas tran fa1 when v(t8)=v(half) rise=1 td=$&ty
let tx = 3n + 14.5 * period
meas tran rb1 when v(t0)=v(half) rise=1 td=$&tx
let ty = rb1 - period / 2
meas tran fb1 when v(t8)=v(half) rise=1 td=$&ty
let dva1 = vb1 - va1
let dvb1 = vd1 - vc1
let dta1 = fa1 - ra1
let dtb1 = fb1 - rb1
let static_error_ps = 1e12 * (dta1 - dva1 * (dtb1 - dta1) / (dvb1 - dva1))
print static_error_ps

* Mismatch samples are judged on the mid-window error alone, so they end here.
if mismatch = 0

* 0.2 vdd
alterparam vcfrac=0.2
alterparam per=13.3333n
alterparam offa=0
alterparam offb=0
alterparam skew=0
reset
let period = 13.3333n
let stop = 3n + 6.5 * period
let tx = 3n + 5.5 * period
let ty = 3n + 5 * period
tran 20p $&stop 0 20p
meas tran rs2 when v(t0)=v(half) rise=1 td=$&tx
meas tran fs2 when v(t8)=v(half) rise=1 td=$&ty
let sk2 = fs2 - rs2
alterparam skew=$&sk2
alterparam offa=-40p
alterparam offb=40p
reset
let period = 13.3333n
let stop = 4n + 15 * period
let ta = 4n + 7.5 * period
let tb = 4n + 10.5 * period
let tc = 4n + 11.5 * period
let td = 4n + 14.5 * period
tran 20p $&stop 0 20p
meas tran va2 find v(vctrl) at=$&ta
meas tran vb2 find v(vctrl) at=$&tb
meas tran vc2 find v(vctrl) at=$&tc
meas tran vd2 find v(vctrl) at=$&td
let tx = 3n + 10.5 * period
meas tran ra2 when v(t0)=v(half) rise=1 td=$&tx
let ty = ra2 - period / 2
meas tran fa2 when v(t8)=v(half) rise=1 td=$&ty
let tx = 3n + 14.5 * period
meas tran rb2 when v(t0)=v(half) rise=1 td=$&tx
let ty = rb2 - period / 2
meas tran fb2 when v(t8)=v(half) rise=1 td=$&ty
let dva2 = vb2 - va2
let dvb2 = vd2 - vc2
let dta2 = fa2 - ra2
let dtb2 = fb2 - rb2
let static_error_low_ps = 1e12 * (dta2 - dva2 * (dtb2 - dta2) / (dvb2 - dva2))
print static_error_low_ps

* 0.8 vdd
alterparam vcfrac=0.8
alterparam per=6.6667n
alterparam offa=0
alterparam offb=0
alterparam skew=0
reset
let period = 6.6667n
let stop = 3n + 6.5 * period
let tx = 3n + 5.5 * period
let ty = 3n + 5 * period
tran 20p $&stop 0 20p
meas tran rs3 when v(t0)=v(half) rise=1 td=$&tx
meas tran fs3 when v(t8)=v(half) rise=1 td=$&ty
let sk3 = fs3 - rs3
alterparam skew=$&sk3
alterparam offa=-40p
alterparam offb=40p
reset
let period = 6.6667n
let stop = 4n + 15 * period
let ta = 4n + 7.5 * period
let tb = 4n + 10.5 * period
let tc = 4n + 11.5 * period
let td = 4n + 14.5 * period
tran 20p $&stop 0 20p
meas tran va3 find v(vctrl) at=$&ta
meas tran vb3 find v(vctrl) at=$&tb
meas tran vc3 find v(vctrl) at=$&tc
meas tran vd3 find v(vctrl) at=$&td
let tx = 3n + 10.5 * period
meas tran ra3 when v(t0)=v(half) rise=1 td=$&tx
let ty = ra3 - period / 2
meas tran fa3 when v(t8)=v(half) rise=1 td=$&ty
let tx = 3n + 14.5 * period
meas tran rb3 when v(t0)=v(half) rise=1 td=$&tx
let ty = rb3 - period / 2
meas tran fb3 when v(t8)=v(half) rise=1 td=$&ty
let dva3 = vb3 - va3
let dvb3 = vd3 - vc3
let dta3 = fa3 - ra3
let dtb3 = fb3 - rb3
let static_error_high_ps = 1e12 * (dta3 - dva3 * (dtb3 - dta3) / (dvb3 - dva3))
print static_error_high_ps

end
.endc

.end
