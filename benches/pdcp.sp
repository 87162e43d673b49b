* pdcp static error: two tap buffers, comparator and pump, loop capacitor
* =============================================================================
* pdcp.sp                  comparator and pump static error, tap to vctrl
* =============================================================================

.include ../build/netlist/pdcp.spice
.include ../build/netlist/loopcap.spice
.include ../build/netlist/rbias.spice
.include ../build/netlist/tapbuf.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/combiner.spice
.include ../build/netlist/phsamp.spice

.option method=trap reltol=1e-5 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------------------- run plan
.param per=6.6667n edge=100p start=1n
.param offset=0 vcfrac=0.5
.param settle=3 cycles=6

* ---------------------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpre preset 0 0
vb0 b0 0 0
vb1 b1 0 0
vhalf half 0 {vdd/2}

* ---------------------------------------------------------------------------- reference
* One source for each side, so that the fb side can be moved by the offset.
* A stage copy gives each tap its own slow edge, as t0 and t8 have in the line.
vref ckr 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vfb  ckf 0 pulse(0 {vdd} {start+offset} {edge} {edge} {per/2-edge} {per})
xdrr ckr vss vss vdd vdd dr_r sky130_fd_sc_hd__clkbuf_4
xdrf ckf vss vss vdd vdd dr_f sky130_fd_sc_hd__clkbuf_4
cw_dr_r dr_r vss 5f
cw_dr_f dr_f vss 5f
xstr dr_r t0 vbp vbn b0 b1 vdd vss vcdl_stage
xstf dr_f t8 vbp vbn b0 b1 vdd vss vcdl_stage

* ---------------------------------------------------------------------------- tap loads
* Each tap carries what every tap of the line carries: a stage input whose
* output is loaded like a tap, a combiner input, its tap buffer and a wire.
xdsr t0 t0n vbp vbn b0 b1 vdd vss vcdl_stage
xdsf t8 t8n vbp vbn b0 b1 vdd vss vcdl_stage
xdtr t0n q0n vdd vss tapbuf
xdtf t8n q8n vdd vss tapbuf
cw_t0n t0n vss 5f
cw_t8n t8n vss 5f
xdcr t0 vss vss vss vss vss vss vss dcr vdd vss combiner
xdcf t8 vss vss vss vss vss vss vss dcf vdd vss combiner
cw_dcr dcr vss 2f
cw_dcf dcf vss 2f
cw_t0 t0 vss 5f
cw_t8 t8 vss 5f

* ---------------------------------------------------------------------------- tap buffers and their loads
* p0 and p8 drive the comparator, the phase samplers and a logic clock
* buffer (a twin on p8), as in dll_core.
xtb0 t0 p0 vdd vss tapbuf
xtb8 t8 p8 vdd vss tapbuf
xsamp p0 vss vss vss p8 early late hm2 hm3 vdd vss phsamp
xfan0 p0 vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2
xfan8 p8 vss vss vdd vdd fan8 sky130_fd_sc_hd__clkbuf_2
cw_p0 p0 vss 10f
cw_p8 p8 vss 10f
cw_lclk lclk vss 10f
cw_fan8 fan8 vss 10f
cw_early early vss 2f
cw_late late vss 2f
cw_hm2 hm2 vss 2f
cw_hm3 hm3 vss 2f

* ---------------------------------------------------------------------------- comparator, pump, bias
xpd p0 p8 en pb nb vctrl vdd vss pdcp
xcap vctrl preset vdd vss loopcap
xbias vctrl vbp vbn pb nb vdd vss rbias
cw_vctrl vctrl vss 10f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_pb pb vss 5f
cw_nb nb vss 5f

.ic v(vctrl)={vcfrac*vdd}

* ---------------------------------------------------------------------------- runs
* Each run holds one tap offset for settle + cycles periods. vctrl is read
* once a period, well away from the pump pulse, and its change over the
* last cycles periods gives the net pump charge. The offset is measured at
* the tap buffer inputs, where the line's taps are.
.control
set num_threads=1

* 0.5 vdd
alterparam vcfrac=0.5
alterparam offset=-20p
reset
tran 5p 62.5n 0 5p
meas tran va1 find v(vctrl) at=20n
meas tran vb1 find v(vctrl) at=60n
meas tran tr1 when v(t0)=v(half) rise=9
meas tran tf1 when v(t8)=v(half) rise=9
let dv1 = vb1 - va1
let dt1 = tf1 - tr1

alterparam offset=20p
reset
tran 5p 62.5n 0 5p
meas tran va2 find v(vctrl) at=20n
meas tran vb2 find v(vctrl) at=60n
meas tran tr2 when v(t0)=v(half) rise=9
meas tran tf2 when v(t8)=v(half) rise=9
let dv2 = vb2 - va2
let dt2 = tf2 - tr2

let static_error_ps = 1e12 * (dt1 - dv1 * (dt2 - dt1) / (dv2 - dv1))
let slope = (dv2 - dv1) / (dt2 - dt1)

* 0.2 vdd
alterparam vcfrac=0.2
alterparam offset=-20p
reset
tran 5p 62.5n 0 5p
meas tran va3 find v(vctrl) at=20n
meas tran vb3 find v(vctrl) at=60n
meas tran tr3 when v(t0)=v(half) rise=9
meas tran tf3 when v(t8)=v(half) rise=9
let dv3 = vb3 - va3
let dt3 = tf3 - tr3

alterparam offset=20p
reset
tran 5p 62.5n 0 5p
meas tran va4 find v(vctrl) at=20n
meas tran vb4 find v(vctrl) at=60n
meas tran tr4 when v(t0)=v(half) rise=9
meas tran tf4 when v(t8)=v(half) rise=9
let dv4 = vb4 - va4
let dt4 = tf4 - tr4

let static_error_low_ps = 1e12 * (dt3 - dv3 * (dt4 - dt3) / (dv4 - dv3))
let slope_low = (dv4 - dv3) / (dt4 - dt3)

* 0.8 vdd
alterparam vcfrac=0.8
alterparam offset=-20p
reset
tran 5p 62.5n 0 5p
meas tran va5 find v(vctrl) at=20n
meas tran vb5 find v(vctrl) at=60n
meas tran tr5 when v(t0)=v(half) rise=9
meas tran tf5 when v(t8)=v(half) rise=9
let dv5 = vb5 - va5
let dt5 = tf5 - tr5

alterparam offset=20p
reset
tran 5p 62.5n 0 5p
meas tran va6 find v(vctrl) at=20n
meas tran vb6 find v(vctrl) at=60n
meas tran tr6 when v(t0)=v(half) rise=9
meas tran tf6 when v(t8)=v(half) rise=9
let dv6 = vb6 - va6
let dt6 = tf6 - tr6

let static_error_high_ps = 1e12 * (dt5 - dv5 * (dt6 - dt5) / (dv6 - dv5))
let slope_high = (dv6 - dv5) / (dt6 - dt5)

print static_error_ps static_error_low_ps static_error_high_ps
.endc

.end
