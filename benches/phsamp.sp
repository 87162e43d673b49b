phsamp testbench: early/late thresholds and harmonic-lock readout
* =============================================================================
* phsamp.sp                phase and harmonic sampler testbench
* =============================================================================

.include ../build/netlist/tapbuf.spice
.include ../build/netlist/phsamp.spice

* ----------------------------------------------------------------------------- supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------- taps
* Every source is rewritten by the control section before each run. The stage
* output resistance is stood in for by 2 kOhm.
vs0  s0 0 pulse(0 {vdd} 0.5n 1.3n 1.3n 2n 6.667n)
vs2  s2 0 pulse(0 {vdd} 2.2n 1.3n 1.3n 2n 6.667n)
vs3  s3 0 pulse({vdd} 0 3.0n 1.3n 1.3n 2n 6.667n)
vs5  s5 0 pulse({vdd} 0 4.7n 1.3n 1.3n 2n 6.667n)
vs8  s8 0 pwl(0 0 0.5n 0 1.8n {vdd} 3.3n {vdd} 4.6n 0 7.2n 0 8.5n {vdd} 10n {vdd} 11.3n 0)

rs0  s0 t0 2k
rs2  s2 t2 2k
rs3  s3 t3 2k
rs5  s5 t5 2k
rs8  s8 t8 2k
cw_t0 t0 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t5 t5 vss 5f
cw_t8 t8 vss 5f

xtb0 t0 p0 vdd vss tapbuf
xtb2 t2 p2 vdd vss tapbuf
xtb3 t3 p3 vdd vss tapbuf
xtb5 t5 p5 vdd vss tapbuf
xtb8 t8 p8 vdd vss tapbuf

* ----------------------------------------------------------------------------- loads on p0 and p8
* pdcp input gates, the logic clock driver and its twin, as in dll_core
.subckt pdcp_input in vdd vss
xmp x in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmn y in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends pdcp_input

xpd0  p0 vdd vss pdcp_input
xpd8  p8 vdd vss pdcp_input
xfan0 p0 vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2
xfan8 p8 vss vss vdd vdd fan8 sky130_fd_sc_hd__clkbuf_2
cw_lclk lclk vss 10f
cw_fan8 fan8 vss 10f
cw_p0 p0 vss 10f
cw_p2 p2 vss 10f
cw_p3 p3 vss 10f
cw_p5 p5 vss 10f
cw_p8 p8 vss 10f

* ----------------------------------------------------------------------------- device under test
xdut p0 p2 p3 p5 p8 early late hm2 hm3 vdd vss phsamp

cw_early early vss 2f
cw_late  late  vss 2f
cw_hm2   hm2   vss 2f
cw_hm3   hm3   vss 2f

* Device bypass skips the flip-flops that do not switch in a step and saves a
* third of the run time for under 1 ps of threshold change.
.option method=trap bypass=1

* The harmonic latch's clear flip-flop is bistable and at ss_cold the DC solution
* leaves it half switched; start it cleared, as after its first clear edge.
.nodeset v(xdut.clear_q)=0 v(xdut.clear_n)={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------- run plan
* Every run starts from the operating point, in which all flip-flops hold 0, so
* a run needs only the cycles it checks. Edge k of the reference starts at
* start + k*D/8 (mod T), falling on the odd taps, and its ramp lasts 0.2*T.
* t8 is offset by offset_a in cycle 0 and by offset_b in cycle 1. A flag is
* read settle after the edge that sets it (3.3 ns needed at ss and 75 MHz),
* hm2 and hm3 half a nanosecond later for their clock delay.
let vsup   = @vdd[dc]
let half   = vsup/2
let start  = 0.3e-9
let settle = 2.5e-9
compose frac2    values 0.25  0.5  0.75
compose frac3    values 0.375 0.75 0.125
compose frac5    values 0.625 0.25 0.875
compose last     values 0.625 0.75 0.875
compose cycles   values 2 2 1
compose want_hm2 values 0 0 1
compose want_hm3 values 0 1 0
let offset_a    = vector(3)*0
let offset_a[1] = -40e-12
let offset_a[2] = 150e-12
let offset_b    = vector(3)*0
let offset_b[0] = 40e-12
let offset_b[1] = -150e-12
let errors = 0

* ----------------------------------------------------------------------------- thresholds
* Bisection at 150 MHz and 50 % duty, one edge pair a run: early is tried with
* t8 at -x, late with t8 at +x. t2, t3 and t5 are held still.
let p     = 6.667e-9
let rise  = 0.2*p
let high  = 0.5*p
let width = high - rise
let tstep = p/800
alter @vs0[pulse] = [ 0 $&vsup $&start $&rise $&rise $&width $&p ]
alter @vs2[pulse] = [ 0 $&vsup 1e-6 $&rise $&rise $&width $&p ]
alter @vs3[pulse] = [ $&vsup 0 1e-6 $&rise $&rise $&width $&p ]
alter @vs5[pulse] = [ $&vsup 0 1e-6 $&rise $&rise $&width $&p ]
let sign    = vector(2)*0 + 1
let sign[1] = -1
let bound_lo = vector(2)*0 + 36e-12
let bound_hi = vector(2)*0 + 164e-12
foreach side 0 1
  repeat 5
    let x  = (bound_lo[$side] + bound_hi[$side])/2
    let a0 = start - sign[$side]*x
    let a1 = a0 + rise
    let a2 = a0 + high
    let a3 = a2 + rise
    alter @vs8[pwl] = [ 0 0 $&a0 0 $&a1 $&vsup $&a2 $&vsup $&a3 0 ]
    let t_end = start + x + rise/2 + settle
    tran $&tstep $&t_end
    let flag = v(early)[length(time) - 1] gt half
    if $side = 1
      let flag = v(late)[length(time) - 1] gt half
    end
    set got = "$&flag"
    destroy all
    if $got = 1
      let bound_hi[$side] = x
    else
      let bound_lo[$side] = x
    end
  end
end
let delta_early = (bound_lo[0] + bound_hi[0])/2*1e12
let delta_late  = (bound_lo[1] + bound_hi[1])/2*1e12

* ----------------------------------------------------------------------------- readout
* The readout only reads flags after they settle, so it takes half the points
* of the threshold runs.
foreach period 6.667e-9 13.333e-9
  foreach duty 0.25 0.5 0.75
    foreach h 0 1 2
      let p     = $period
      let rise  = 0.2*p
      let high  = $duty*p
      let width = high - rise
      let d2    = start + frac2[$h]*p
      let d3    = start + frac3[$h]*p
      let d5    = start + frac5[$h]*p
      alter @vs0[pulse] = [ 0 $&vsup $&start $&rise $&rise $&width $&p ]
      alter @vs2[pulse] = [ 0 $&vsup $&d2 $&rise $&rise $&width $&p ]
      alter @vs3[pulse] = [ $&vsup 0 $&d3 $&rise $&rise $&width $&p ]
      alter @vs5[pulse] = [ $&vsup 0 $&d5 $&rise $&rise $&width $&p ]

      let off_a = offset_a[$h]
      let off_b = offset_b[$h]
      let a0 = start + off_a
      let a1 = a0 + rise
      let a2 = a0 + high
      let a3 = a2 + rise
      let b0 = start + p + off_b
      let b1 = b0 + rise
      let b2 = b0 + high
      let b3 = b2 + rise
      alter @vs8[pwl] = [ 0 0 $&a0 0 $&a1 $&vsup $&a2 $&vsup $&a3 0 $&b0 0 $&b1 $&vsup $&b2 $&vsup $&b3 0 ]

      let tstep = p/400
      let t_a   = start + 150e-12 + rise/2 + settle
      let t_b   = t_a + p
      let t_h   = start + last[$h]*p + rise/2 + settle + 0.5e-9
      let t_end = t_h
      if cycles[$h] > 1
        if t_b > t_h
          let t_end = t_b
        end
      end
      let t_end = t_end + 20e-12
      tran $&tstep $&t_end
      let k_a      = length(time) - mean(time ge t_a)*length(time)
      let k_b      = length(time) - mean(time ge t_b)*length(time)
      let k_h      = length(time) - mean(time ge t_h)*length(time)
      if k_b > length(time) - 1
        let k_b = length(time) - 1
      end
      let early_a  = v(early)[k_a] gt half
      let late_a   = v(late)[k_a] gt half
      let early_b  = v(early)[k_b] gt half
      let late_b   = v(late)[k_b] gt half
      let hm2_h    = v(hm2)[k_h] gt half
      let hm3_h    = v(hm3)[k_h] gt half
      let start_ok = (v(xdut.clear_q)[0] gt half) ne (v(xdut.clear_n)[0] gt half)
      set got_early_a = "$&early_a"
      set got_late_a  = "$&late_a"
      set got_early_b = "$&early_b"
      set got_late_b  = "$&late_b"
      set got_hm2     = "$&hm2_h"
      set got_hm3     = "$&hm3_h"
      set got_start   = "$&start_ok"
      destroy all

      let bad = ($got_early_a ne (off_a lt -100e-12)) + ($got_late_a ne (off_a gt 100e-12))
      let bad = bad + ($got_hm2 ne want_hm2[$h]) + ($got_hm3 ne want_hm3[$h]) + (1 - $got_start)
      if cycles[$h] > 1
        let bad = bad + ($got_early_b ne (off_b lt -100e-12)) + ($got_late_b ne (off_b gt 100e-12))
      end
      let errors = errors + bad
      let mhz  = 1e-6/p
      let lock = $h + 1
      let ps_a = off_a*1e12
      let ps_b = off_b*1e12
      if cycles[$h] > 1
        echo "run $&mhz MHz duty $duty D $&lock T, t8 at $&ps_a and $&ps_b ps: wrong outputs $&bad"
      else
        echo "run $&mhz MHz duty $duty D $&lock T, t8 at $&ps_a ps: wrong outputs $&bad"
      end
    end
  end
end

* ----------------------------------------------------------------------------- figures
echo "phsamp_errors = $&errors"
echo "delta_early_ps = $&delta_early"
echo "delta_late_ps = $&delta_late"
.endc
.end
