vwin testbench: window thresholds, hysteresis and supply current
* =============================================================================
* vwin.sp                  control-voltage window comparator testbench
* =============================================================================

.include ../build/netlist/vwin.spice

* ----------------------------------------------------------------------------- supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------- control voltage
* vctrl goes from 0.2*vdd up to 0.8*vdd and back, at 0.5 mV/us across the four
* thresholds and 50 mV/us between them, through the pump's side of the loop
* capacitor (10 kOhm into 2.5 pF).
.param slow  = 0.5e3
.param fast  = 50e3
.param below = 0.05
.param above = 0.08
.param lo_a  = {0.3*vdd - below}
.param lo_b  = {0.3*vdd + above}
.param hi_a  = {0.7*vdd - above}
.param hi_b  = {0.7*vdd + below}
.param t1    = {10u + (lo_a - 0.2*vdd)/fast}
.param t2    = {t1 + (lo_b - lo_a)/slow}
.param t3    = {t2 + (hi_a - lo_b)/fast}
.param t4    = {t3 + (hi_b - hi_a)/slow}
.param t5    = {t4 + (0.8*vdd - hi_b)/fast}
.param t6    = {t5 + 10u}
.param t7    = {t6 + (0.8*vdd - hi_b)/fast}
.param t8    = {t7 + (hi_b - hi_a)/slow}
.param t9    = {t8 + (hi_a - lo_b)/fast}
.param t10   = {t9 + (lo_b - lo_a)/slow}
.param t11   = {t10 + (lo_a - 0.2*vdd)/fast}
vramp ramp 0 pwl(0 {0.2*vdd} 10u {0.2*vdd} {t1} {lo_a} {t2} {lo_b} {t3} {hi_a} {t4} {hi_b} {t5} {0.8*vdd}
+ {t6} {0.8*vdd} {t7} {hi_b} {t8} {hi_a} {t9} {lo_b} {t10} {lo_a} {t11} {0.2*vdd})
rramp ramp vctrl 10k
cloop vctrl vss 2.5p
cw_vctrl vctrl vss 10f

* ----------------------------------------------------------------------------- device under test
xdut vctrl vc_lo vc_hi vdd vss vwin

* synchroniser inputs of the logic
xsy1 vc_lo vss vss vdd vdd sy1 sky130_fd_sc_hd__inv_1
xsy2 vc_hi vss vss vdd vdd sy2 sky130_fd_sc_hd__inv_1
cw_vc_lo vc_lo vss 2f
cw_vc_hi vc_hi vss 2f

.option method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------- ramps
let vsup = @vdd[dc]
let half = vsup/2
tran 100n 1.2m
meas tran vc_hi_rise_v find v(vctrl) when v(vc_hi)=$&half rise=1
meas tran vc_hi_fall_v find v(vctrl) when v(vc_hi)=$&half fall=1
meas tran vc_lo_fall_v find v(vctrl) when v(vc_lo)=$&half fall=1
meas tran vc_lo_rise_v find v(vctrl) when v(vc_lo)=$&half rise=1
meas tran supply_a avg i(vdd) from=0 to=1.1m
let usable_low  = (vc_lo_fall_v + vc_lo_rise_v + abs(vc_lo_fall_v - vc_lo_rise_v))/2
let usable_high = (vc_hi_fall_v + vc_hi_rise_v - abs(vc_hi_fall_v - vc_hi_rise_v))/2
let low_error_mv  = (usable_low - 0.3*vsup)*1e3
let high_error_mv = (0.7*vsup - usable_high)*1e3
let current_ua = -supply_a*1e6
echo "usable_low_v = $&usable_low"
echo "usable_high_v = $&usable_high"
echo "low_error_mv = $&low_error_mv"
echo "high_error_mv = $&high_error_mv"
echo "current_ua = $&current_ua"

* ----------------------------------------------------------------------------- input current
op
let input_pa = -i(vramp)*1e12
echo "input_pa = $&input_pa"
.endc
.end
