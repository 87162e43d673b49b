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
.param vcfrac=0.5

* ---------------------------------------------------------------------------- supplies
* en, the band bits and both clocks are set in .control before each run,
* and the feedback clock again while the run is paused.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 1 0)
vpre preset 0 0
vb0 b0 0 0
vb1 b1 0 0
vhalf half 0 {vdd/2}

* ---------------------------------------------------------------------------- reference and feedback
* t0 comes from inbuf, whose copy stage takes a sharp edge. t8 comes from a
* stage driven by a stage, as in the line.
vref ckr 0 pwl(0 0 1 0)
vfb  ckf 0 pwl(0 0 1 0)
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
* Each point is one transient that holds vctrl on the loop capacitor. The
* pump stays disabled for the first 5.5 periods while the bias settles. The
* run is paused after taps 3 and 5, where the skew between the two paths is
* measured, and the feedback clock is rewritten so that t8 meets t0. One
* enabled event at zero offset follows, then the held offsets of -40 and
* +40 ps. The first event of each hold is left out, because part of an
* event's charge reaches vctrl during the next one. vctrl is read a quarter
* period before a reference edge, and each offset is measured at the tap
* buffer inputs, where the line's taps are.
* Code 0 and code 3 run as separate transients. Switching the band bits with
* en low moved vctrl by up to 1.3 mV over the next ten periods at tt, more
* than the charge of a held offset at code 3.
.control
set num_threads=1
save v(t0) v(t8) v(p0) v(p8) v(half) v(vctrl) v(xpd.up) v(xpd.dn)
let supply = @vdd[dc]

* point plan
* Point 0 is code 0 at mid-window with 150 MHz slopes. Point 1 is the loop's
* own lock point at 75 MHz and tt (band 2 at 0.39 vdd), which replaced code 3
* at mid-window, a lock point at ff alone. Points 2 and 3 sit at the ends of
* the tracking range, on the lock points whose error spread was the largest
* over a sweep of every band and vctrl (code 1 at 0.2 vdd and code 3 at
* 0.8 vdd, both at 75 MHz). Every corner and every mismatch sample runs all
* four. The sweep (make pdcp-sweep, outside CI) adds seven more points.
let points   = 4
if $?pdcp_sweep
  let points = 11
end
let fraction = 0 * vector(points)
let code     = 0 * vector(points)
let period   = 0 * vector(points)
let result   = 0 * vector(points)
let valid    = 0 * vector(points)
let fraction[0] = 0.5
let code[0]     = 0
let period[0]   = 6.6667n
let fraction[1] = 0.39
let code[1]     = 2
let period[1]   = 13.3333n
let fraction[2] = 0.2
let code[2]     = 1
let period[2]   = 13.3333n
let fraction[3] = 0.8
let code[3]     = 3
let period[3]   = 13.3333n
if $?pdcp_sweep
  let fraction[4] = 0.2
  let code[4]     = 0
  let period[4]   = 6.6667n
  let fraction[5] = 0.8
  let code[5]     = 0
  let period[5]   = 6.6667n
  let fraction[6] = 0.8
  let code[6]     = 1
  let period[6]   = 6.6667n
  let fraction[7] = 0.8
  let code[7]     = 1
  let period[7]   = 13.3333n
  let fraction[8] = 0.2
  let code[8]     = 2
  let period[8]   = 13.3333n
  let fraction[9] = 0.8
  let code[9]     = 2
  let period[9]   = 13.3333n
  let fraction[10] = 0.5
  let code[10]     = 3
  let period[10]   = 13.3333n
end

let edge   = 100p
let start  = 3n
let offa   = -40p
let offb   = 40p
let events = 2
let cycles = 8 + 2 * events
let fall   = 0 * vector(cycles)
let rise   = 0 * vector(cycles)
let shift  = 0 * vector(cycles)
let wref   = 0 * vector(2 + 8 * cycles)
let wfb    = 0 * vector(2 + 8 * cycles)
let wen    = 0 * vector(6)

let p = 0
while p < points

* cycle plan
  let frac = fraction[p]
  let per = period[p]
  let bit1 = supply * floor(code[p] / 2)
  let bit0 = supply * (code[p] - 2 * floor(code[p] / 2))
  alterparam vcfrac=$&frac
  reset
  let c = 0
  while c < cycles
    let fall[c] = start + c * per
    let rise[c] = fall[c] + per / 2
    let shift[c] = 0
    let c = c + 1
  end
  let ending = start + (cycles + 0.25) * per + 0.2n

* enable and reference clock
  let wen[2] = rise[5]
  let wen[4] = rise[5] + edge
  let wen[5] = supply
  let wref[1] = supply
  let c = 0
  while c < cycles
    let i = 2 + 8 * c
    let wref[i]     = fall[c]
    let wref[i + 1] = supply
    let wref[i + 2] = fall[c] + edge
    let wref[i + 3] = 0
    let wref[i + 4] = rise[c]
    let wref[i + 5] = 0
    let wref[i + 6] = rise[c] + edge
    let wref[i + 7] = supply
    let c = c + 1
  end

* Pass 0 starts the run. Passes 1 and 2 measure the skew at taps 3 and 5
* and move every feedback edge after it. Tap 4 is left out, because the
* first moved edge changes the next path delay by up to 560 ps in code 3.
  let j = 0
  while j <= 2
    if j > 0
      let k = 1 + 2 * j
      let id = 10 * p + k
      let tr = rise[k]
      let tf = rise[k] + shift[k]
      meas tran cr$&id when v(t0)=v(half) rise=1 td=$&tr
      meas tran cf$&id when v(t8)=v(half) rise=1 td=$&tf
      let skew = (cf$&id - tf) - (cr$&id - tr)
      let c = k + 1
      while c < cycles
        let shift[c] = -skew + offa * (c ge 6) * (c lt 7 + events) + offb * (c ge 7 + events)
        let c = c + 1
      end
    end

*   feedback clock
    let c = 0
    while c < cycles
      let i = 2 + 8 * c
      let tf = rise[c] + shift[c]
      let wfb[i]     = tf
      let wfb[i + 1] = 0
      let wfb[i + 2] = tf + edge
      let wfb[i + 3] = supply
      let wfb[i + 4] = tf + per / 2
      let wfb[i + 5] = supply
      let wfb[i + 6] = tf + per / 2 + edge
      let wfb[i + 7] = 0
      let c = c + 1
    end
    alter vfb pwl = [ $&wfb ]

*   pause just before the next feedback edge
    delete all
    if j < 2
      let c = 4 + 2 * j
      let tpause = rise[c] + shift[c] - 0.1 * per
      stop when time > $&tpause
    end
    if j eq 0
      alter vb0 dc = $&bit0
      alter vb1 dc = $&bit1
      alter ven pwl = [ $&wen ]
      alter vref pwl = [ $&wref ]
      tran 20p $&ending 0 20p
    else
      resume
    end
    let j = j + 1
  end

* held offsets
  let read = start + 7.25 * per
  meas tran va$&p find v(vctrl) at=$&read
  let read = start + (7.25 + events) * per
  meas tran vb$&p find v(vctrl) at=$&read
  let read = start + (8.25 + events) * per
  meas tran vc$&p find v(vctrl) at=$&read
  let read = start + (8.25 + 2 * events) * per
  meas tran vd$&p find v(vctrl) at=$&read
  let id = 100 + 10 * p
  let sa$&id = 0
  let sb$&id = 0
  let wu$&id = 0
  let wd$&id = 0
  let n = 0
  while n < events
    let next = id + 1
    let ca = 7 + n
    let cb = 8 + events + n
    let tr = rise[ca]
    let tf = rise[ca] + shift[ca]
    meas tran ra$&next when v(t0)=v(half) rise=1 td=$&tr
    meas tran fa$&next when v(t8)=v(half) rise=1 td=$&tf
    let tr = rise[cb]
    let tf = rise[cb] + shift[cb]
    meas tran rb$&next when v(t0)=v(half) rise=1 td=$&tr
    meas tran fb$&next when v(t8)=v(half) rise=1 td=$&tf
    let sa$&next = sa$&id + fa$&next - ra$&next
    let sb$&next = sb$&id + fb$&next - rb$&next
    if p < 2
      let ea = ra$&next
      let eb = fa$&next
      let ec = rb$&next
      let ed = fb$&next
      meas tran pa$&next when v(p0)=v(half) rise=1 td=$&ea
      meas tran qa$&next when v(p8)=v(half) rise=1 td=$&eb
      meas tran ua$&next when v(xpd.up)=v(half) rise=1 td=$&ea
      meas tran da$&next when v(xpd.dn)=v(half) rise=1 td=$&eb
      meas tran pb$&next when v(p0)=v(half) rise=1 td=$&ec
      meas tran qb$&next when v(p8)=v(half) rise=1 td=$&ed
      meas tran ub$&next when v(xpd.up)=v(half) rise=1 td=$&ec
      meas tran db$&next when v(xpd.dn)=v(half) rise=1 td=$&ed
      let ea = ua$&next
      let eb = da$&next
      let ec = ub$&next
      let ed = db$&next
      meas tran uc$&next when v(xpd.up)=v(half) fall=1 td=$&ea
      meas tran dc$&next when v(xpd.dn)=v(half) fall=1 td=$&eb
      meas tran ud$&next when v(xpd.up)=v(half) fall=1 td=$&ec
      meas tran dd$&next when v(xpd.dn)=v(half) fall=1 td=$&ed
      let pina = qa$&next - pa$&next
      let pinb = qb$&next - pb$&next
      let wu$&next = wu$&id + uc$&next - ua$&next - pina * (pina gt 0) + ud$&next - ub$&next - pinb * (pinb gt 0)
      let wd$&next = wd$&id + dc$&next - da$&next + pina * (pina lt 0) + dd$&next - db$&next + pinb * (pinb lt 0)
    end
    let id = next
    let n = n + 1
  end

* Every name below is new to this point, so a failed measure leaves the
* error undefined instead of reusing an older value.
  let c3 = 10 * p + 3
  let c5 = 10 * p + 5
  let dva$&p = vb$&p - va$&p
  let dvb$&p = vd$&p - vc$&p
  let dta$&p = sa$&id / events
  let dtb$&p = sb$&id / events
  let check$&p = 0 * (cr$&c3 + cf$&c3 + cr$&c5 + cf$&c5)
  let error$&p = 1e12 * (dta$&p - dva$&p * (dtb$&p - dta$&p) / (dvb$&p - dva$&p)) + check$&p

* A zero-charge point outside the two held offsets would be an extrapolation
* over an unknown slope, so that point prints no figure and its row fails.
  let inside = 0
  let inside = (1e-12 * error$&p - dta$&p) * (1e-12 * error$&p - dtb$&p) le 0
  if inside eq 1
    let result[p] = error$&p
    let valid[p] = 1
  end

* figures
  if valid[p] eq 1
    let value = result[p]
    if p eq 0
      let static_error_code0_ps = value
      print static_error_code0_ps
    end
    if p eq 1
      let static_error_code2_ps = value
      print static_error_code2_ps
      if valid[0] eq 1
        let first = result[0]
        let static_error_ps = first * (abs(first) ge abs(value)) + value * (abs(first) lt abs(value))
        print static_error_ps
      end
    end
    if p < 2
      let width_up = 1e12 * wu$&id / (2 * events)
      let width_dn = 1e12 * wd$&id / (2 * events)
      if p eq 0
        let up_width_code0_ps = width_up
        let dn_width_code0_ps = width_dn
        print up_width_code0_ps
        print dn_width_code0_ps
      else
        let up_width_code2_ps = width_up
        let dn_width_code2_ps = width_dn
        print up_width_code2_ps
        print dn_width_code2_ps
      end
    end
    if p eq 2
      let static_error_low_ps = value
      print static_error_low_ps
    end
    if p eq 3
      let static_error_high_ps = value
      print static_error_high_ps
    end
    if p gt 3
      let sweep$&p = value
      print sweep$&p
    end
  end

  let p = p + 1
end
.endc

.end
