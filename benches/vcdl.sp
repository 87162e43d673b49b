vcdl testbench: delay-line range, bands and overlap
* =============================================================================
* vcdl.sp                  delay-line range, band and overlap testbench
* =============================================================================

.include ../build/netlist/inbuf.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/tapbuf.spice
.include ../build/netlist/rbias.spice
.include ../build/netlist/combiner.spice
.include ../spice/vcdl.sp

* ----------------------------------------------------------------------------- parameters
.param bit0    = 0
.param bit1    = 0
.param float0  = {(1 - bit0)*(vdd - 0.5)}
.param float1  = {(1 - bit1)*(vdd - 0.5)}
.param float3  = {(1 - bit0*bit1)*(vdd - 0.5)}
.param float3s = {bit1*(1 - bit0)*(vdd - 0.5)}

* ----------------------------------------------------------------------------- supplies and control
vdd   vdd    0 {vdd}
vss   vss    0 0
vctl  vctrl  0 {0.5*vdd}
vb0   b0s    0 {bit0*vdd}
vb1   b1s    0 {bit1*vdd}
rb0   b0s    b0 1k
rb1   b1s    b1 1k

* ----------------------------------------------------------------------------- reference
vref  refs   0 pwl(0 0 0.5n 0 0.6n {vdd})
xref  refs vss vss vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------- delay line and bias
xinbuf ref_in p2 t0 vbpi vbni b0 b1 vdd vss inbuf
xline  t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn vbpd vbnd b0 b1 vdd vss vcdl
xbias  vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias

* Pump unit copies stand in for the pdcp load on pb and nb
xpbl  pbd pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.145 nrs=0.145
xnbl  nbd nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.29 nrs=0.29
vpbl  pbd vss 0.9
vnbl  nbd vss 0.9

* Logic clock driver on p0 and its twin on p8
xfan0 p0 vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_2
xfan8 p8 vss vss vdd vdd fan8 sky130_fd_sc_hd__clkbuf_2

* ----------------------------------------------------------------------------- combiner
xcomb t0 t1 t2 t3 t4 t5 t6 t7 comb vdd vss combiner
cw_comb comb vss 5f

* The dummy combiner on t8 is inside vcdl.

* ----------------------------------------------------------------------------- wires
* 0.1 fF per um of estimated route, 2 fF at least
cw_ref    ref_in vss 5f
cw_vctrl  vctrl  vss 10f
cw_vbp    vbp    vss 20f
cw_vbn    vbn    vss 20f
cw_vbpi   vbpi   vss 5f
cw_vbni   vbni   vss 5f
cw_vbpd   vbpd   vss 5f
cw_vbnd   vbnd   vss 5f
cw_pb     pb     vss 5f
cw_nb     nb     vss 5f
cw_b0     b0     vss 20f
cw_b1     b1     vss 20f
cw_lclk   lclk   vss 10f
cw_fan8   fan8   vss 10f

* ----------------------------------------------------------------------------- floating plates
* Off band capacitors float on their bottom plates. From a DC start every
* ramp node sits high, and a plate left at its DC level would clamp on the
* first fall and slow that edge by up to 0.5 ns a stage, so every plate
* starts at its periodic level instead. The band therefore changes through
* alterparam and reset.
.ic v(xinbuf.bp0)={float0} v(xinbuf.bp1)={float1} v(xinbuf.bp2)={float1} v(xinbuf.bp3)={float3} v(xinbuf.bs3)={float3s}
.ic v(xline.xst1.bp0)={float0} v(xline.xst1.bp1)={float1} v(xline.xst1.bp2)={float1} v(xline.xst1.bp3)={float3} v(xline.xst1.bs3)={float3s}
.ic v(xline.xst2.bp0)={float0} v(xline.xst2.bp1)={float1} v(xline.xst2.bp2)={float1} v(xline.xst2.bp3)={float3} v(xline.xst2.bs3)={float3s}
.ic v(xline.xst3.bp0)={float0} v(xline.xst3.bp1)={float1} v(xline.xst3.bp2)={float1} v(xline.xst3.bp3)={float3} v(xline.xst3.bs3)={float3s}
.ic v(xline.xst4.bp0)={float0} v(xline.xst4.bp1)={float1} v(xline.xst4.bp2)={float1} v(xline.xst4.bp3)={float3} v(xline.xst4.bs3)={float3s}
.ic v(xline.xst5.bp0)={float0} v(xline.xst5.bp1)={float1} v(xline.xst5.bp2)={float1} v(xline.xst5.bp3)={float3} v(xline.xst5.bs3)={float3s}
.ic v(xline.xst6.bp0)={float0} v(xline.xst6.bp1)={float1} v(xline.xst6.bp2)={float1} v(xline.xst6.bp3)={float3} v(xline.xst6.bs3)={float3s}
.ic v(xline.xst7.bp0)={float0} v(xline.xst7.bp1)={float1} v(xline.xst7.bp2)={float1} v(xline.xst7.bp3)={float3} v(xline.xst7.bs3)={float3s}
.ic v(xline.xst8.bp0)={float0} v(xline.xst8.bp1)={float1} v(xline.xst8.bp2)={float1} v(xline.xst8.bp3)={float3} v(xline.xst8.bs3)={float3s}
.ic v(xline.xdst.bp0)={float0} v(xline.xdst.bp1)={float1} v(xline.xdst.bp2)={float1} v(xline.xdst.bp3)={float3} v(xline.xdst.bs3)={float3s}

.option method=trap klu

* ----------------------------------------------------------------------------- sweep
* Each run holds vctrl and the band and times the third reference rising edge
* from t0 to t8, and the pulse's trailing edge after it. Two edges go first
* so that the bias has absorbed the line's switching charge (after a single
* edge the delay reads about 1 % short), and each tap is timed from half a
* period before its expected crossing. The last period equals the expected
* delay, so one period is in flight as in lock. The delay at vctrl = vdd
* (preset) is timed first.
*
* The step limit is D/320, 80 points an output cycle, as in the loop bench.
* Against D/800 at tt and D/400 at ff, on the same periods, no delay moved by
* more than 0.02 % and the pattern spur by no more than 0.1 dB.
.control
set num_threads=1
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
* Results of each analysis are copied into the const plot, which keeps them
* across runs, and the analysis plot is then dropped.
setplot const
let vsup  = 0
let dd    = 0
let edge  = vector(9)*0
let trail = vector(9)*0
op
let const.vsup[0] = v(vdd)
destroy $curplot
setplot const

let vlo   = 0.3*vsup + 0.05
let vhi   = 0.7*vsup - 0.05
let vh    = 0.5*vsup
let npt   = 5
let nrun  = 4*npt + 1
let dline = vector(4*npt)*0
let duty  = vector(4*npt)*0
let sprd  = vector(4*npt)*0
let split = vector(4*npt)*0
let spur  = vector(4*npt)*0
let vset  = vector(npt)*0
let k = 0
while k < npt
  let vset[k] = vhi - k*(vhi - vlo)/(npt - 1)
  let k = k + 1
end

* Band capacitor steps in fF as the ramp sees them, floating plates included,
* used only to guess the first period of a band
let cstep    = vector(4)*0
let cstep[1] = 49
let cstep[2] = 71
let cstep[3] = 81

let run  = 0
let redo = 0
let unsettled_points = 0
let dest = 6.6667n
while run < nrun
  if run = 0
    let band  = 0
    let point = 0
    let vcv   = vsup
  else
    let band  = floor((run - 1)/npt)
    let point = run - 1 - band*npt
    let vcv   = vset[point]
  end
  let b0v = band - 2*floor(band/2)
  let b1v = floor(band/2)
  if point = 0
    if redo = 0
      alterparam bit0 = $&b0v
      alterparam bit1 = $&b1v
      reset
    end
  end

  let w0  = 0.5n
  let w1  = w0 + 100p
  let w2  = w0 + 0.4*dest
  let w3  = w2 + 100p
  let w4  = w0 + dest
  let w5  = w4 + 100p
  let w6  = w4 + 0.5*dest
  let w7  = w6 + 100p
  let w8  = w4 + dest
  let w9  = w8 + 100p
  let w10 = w8 + 0.5*dest
  let w11 = w10 + 100p

* The first run's pulses are one 150 MHz period apart, so that the pulse former
* resets at every corner, and its edges are looked for about a 4 ns delay
  let dwin = dest
  if run = 0
    let dwin = 4n
  end
  let tstopv = w8 + 2n + 1.7*dest
  let tmaxv  = dwin/320
  alter vctl dc = $&vcv
  alter @vref[pwl] = [ 0 0 $&w0 0 $&w1 $&vsup $&w2 $&vsup $&w3 0 $&w4 0 $&w5 $&vsup $&w6 $&vsup $&w7 0 $&w8 0 $&w9 $&vsup $&w10 $&vsup $&w11 0 ]

  let edge  = vector(9)*0 - 1
  let trail = vector(9)*0 - 1
  tran $&tmaxv $&tstopv 0 $&tmaxv
  let td0 = w8 + 0*dwin/8 - 0.5*dwin
  let td1 = w8 + 1*dwin/8 - 0.5*dwin
  let td2 = w8 + 2*dwin/8 - 0.5*dwin
  let td3 = w8 + 3*dwin/8 - 0.5*dwin
  let td4 = w8 + 4*dwin/8 - 0.5*dwin
  let td5 = w8 + 5*dwin/8 - 0.5*dwin
  let td6 = w8 + 6*dwin/8 - 0.5*dwin
  let td7 = w8 + 7*dwin/8 - 0.5*dwin
  let td8 = w8 + 8*dwin/8 - 0.5*dwin
  meas tran e0 when v(t0)=$&const.vh rise=1 td=$&td0
  meas tran e1 when v(t1)=$&const.vh rise=1 td=$&td1
  meas tran e2 when v(t2)=$&const.vh rise=1 td=$&td2
  meas tran e3 when v(t3)=$&const.vh rise=1 td=$&td3
  meas tran e4 when v(t4)=$&const.vh rise=1 td=$&td4
  meas tran e5 when v(t5)=$&const.vh rise=1 td=$&td5
  meas tran e6 when v(t6)=$&const.vh rise=1 td=$&td6
  meas tran e7 when v(t7)=$&const.vh rise=1 td=$&td7
  meas tran e8 when v(t8)=$&const.vh rise=1 td=$&td8
  meas tran f0 when v(t0)=$&const.vh fall=1 td=$&e0
  meas tran f1 when v(t1)=$&const.vh fall=1 td=$&e1
  meas tran f2 when v(t2)=$&const.vh fall=1 td=$&e2
  meas tran f3 when v(t3)=$&const.vh fall=1 td=$&e3
  meas tran f4 when v(t4)=$&const.vh fall=1 td=$&e4
  meas tran f5 when v(t5)=$&const.vh fall=1 td=$&e5
  meas tran f6 when v(t6)=$&const.vh fall=1 td=$&e6
  meas tran f7 when v(t7)=$&const.vh fall=1 td=$&e7
  meas tran f8 when v(t8)=$&const.vh fall=1 td=$&e8
  let const.edge[0] = e0
  let const.edge[1] = e1
  let const.edge[2] = e2
  let const.edge[3] = e3
  let const.edge[4] = e4
  let const.edge[5] = e5
  let const.edge[6] = e6
  let const.edge[7] = e7
  let const.edge[8] = e8
  let const.trail[0] = f0
  let const.trail[1] = f1
  let const.trail[2] = f2
  let const.trail[3] = f3
  let const.trail[4] = f4
  let const.trail[5] = f5
  let const.trail[6] = f6
  let const.trail[7] = f7
  let const.trail[8] = f8
  destroy $curplot
  setplot const
  let dd = edge[8] - edge[0]
  echo "run $&run band $&band vctrl $&vcv delay $&dd period $&dest"

* A point runs again, up to four times, until its period is within 0.5 % of
* the delay, so that the pulse in flight sits where it would in lock. A point
* that still misses, or whose edge was not found, is counted, and its row fails.
  let miss = abs(dd/dest - 1)
  if vecmin(edge) < 0 | vecmin(trail) < 0
    let miss = 1
    let redo = 4
    echo "edge not found: band $&band vctrl $&vcv"
  end
  if run > 0 & redo < 4 & miss > 0.005
    let redo = redo + 1
    let dest = dd
  else
    if miss > 0.005 & (run > 0 | miss = 1)
      let unsettled_points = unsettled_points + 1
      echo "unsettled point: band $&band vctrl $&vcv delay $&dd period $&dest"
    end
    let redo = 0
    if run = 0
      let dmin = dd
      let dest = 1.45*dd
    else
      let slot    = run - 1
      let step    = edge[1,8] - edge[0,7]
      let high    = step[0] + step[2] + step[4] + step[6]
      let low     = step[1] + step[3] + step[5] + step[7]
      let dline[slot] = dd
      let duty[slot]  = 100*high/(high + low)
      let sprd[slot]  = 100*(vecmax(step) - vecmin(step))/mean(step)

* The split is the trailing edge's time through the line against the leading
* edge's, negative when it is faster. It narrows or widens the pulse but
* moves no rising tap edge.
      let split[slot] = 100*(trail[8] - trail[0] - dd)/dd

* rising output edges at taps 0, 2, 4 and 6 of a line locked to D = T,
* their error pattern's first two harmonics and the sideband in dBc
      let x0 = 0
      let x1 = edge[2] - edge[0] - dd/4
      let x2 = edge[4] - edge[0] - dd/2
      let x3 = edge[6] - edge[0] - 3*dd/4
      let amp1 = sqrt((x0 - x2)^2 + (x3 - x1)^2)/2 + 1e-18
      let amp2 = abs(x0 - x1 + x2 - x3)/4 + 1e-18
      let amp = amp1
      if amp2 > amp1
        let amp = amp2
      end
      let spur[slot] = 20*log10(pi*4*amp/dd)


* Period guess for the next point. The stage current, and so 1/D, is close
* to linear in vctrl, so 1/D is extrapolated along the band, shaped like the
* band before it. A band's first point follows the capacitor steps.
      let next  = slot + 1
      if next < 4*npt
        let nband = floor(next/npt)
        let npnt  = next - nband*npt
        let here  = nband*npt
        let prev  = here - npt
        if npnt = 0
          if nband = 1
            let dest = 1.36*dline[0]
          end
          if nband > 1
            let dest = dline[prev] + (dline[prev] - dline[prev - npt])*cstep[nband]/cstep[nband - 1]
          end
        end
        if npnt = 1
          if nband = 0
            let dest = 1.094*dline[0]
          else
            let dest = dline[here]*dline[prev + 1]/dline[prev]
          end
        end
        if npnt > 1
          let inow = 1/dline[next - 1]
          let ione = 1/dline[next - 2]
          if nband = 0
            if npnt = 2
              let dest = 1/(2*inow - ione)
            else
              let dest = 1/(3*inow - 3*ione + 1/dline[next - 3])
            end
          else
            let ia = 1/dline[prev + npnt]
            let ib = 1/dline[prev + npnt - 1]
            let ic = 1/dline[prev + npnt - 2]
            let dest = 1/(inow + (inow - ione)*(ia - ib)/(ib - ic))
          end
        end
      end
    end
    let run = run + 1
  end
end

* band ranges in output frequency, 4/D
let fmin = vector(4)*0
let fmax = vector(4)*0
let kv   = vector(4)*0
let band = 0
while band < 4
  let first = band*npt
  let last  = first + npt - 1
  let dband = dline[first,last]
  let fmin[band] = 4/vecmax(dband)/1e6
  let fmax[band] = 4/vecmin(dband)/1e6
  let kv[band]   = (dline[last] - dline[first])/(vset[0] - vset[npt - 1])/1e-9
  let band = band + 1
end

* overlap of neighbouring bands, share of the narrower range
let ovl  = vector(3)*0
let band = 0
while band < 3
  let narrow = fmax[band] - fmin[band]
  let other  = fmax[band + 1] - fmin[band + 1]
  if other < narrow
    let narrow = other
  end
  let ovl[band] = 100*(fmax[band + 1] - fmin[band])/narrow
  let band = band + 1
end

let fout_low_mhz       = fmin[3]
let fout_high_mhz      = fmax[0]
let overlap_min_pct    = vecmin(ovl)
let min_delay_ns       = dmin/1e-9
let band0_fmin_mhz     = fmin[0]
let band0_fmax_mhz     = fmax[0]
let band1_fmin_mhz     = fmin[1]
let band1_fmax_mhz     = fmax[1]
let band2_fmin_mhz     = fmin[2]
let band2_fmax_mhz     = fmax[2]
let band3_fmin_mhz     = fmin[3]
let band3_fmax_mhz     = fmax[3]
let kv_band0_ns_per_v  = kv[0]
let kv_band1_ns_per_v  = kv[1]
let kv_band2_ns_per_v  = kv[2]
let kv_band3_ns_per_v  = kv[3]
let tap_duty_min_pct   = vecmin(duty)
let tap_duty_max_pct   = vecmax(duty)
let tap_spread_max_pct = vecmax(sprd)
let split_min_pct      = vecmin(split)
let split_max_pct      = vecmax(split)
let pattern_spur_dbc   = vecmax(spur)
print fout_low_mhz fout_high_mhz overlap_min_pct min_delay_ns
print band0_fmin_mhz band0_fmax_mhz band1_fmin_mhz band1_fmax_mhz
print band2_fmin_mhz band2_fmax_mhz band3_fmin_mhz band3_fmax_mhz
print kv_band0_ns_per_v kv_band1_ns_per_v kv_band2_ns_per_v kv_band3_ns_per_v
print tap_duty_min_pct tap_duty_max_pct tap_spread_max_pct
print split_min_pct split_max_pct pattern_spur_dbc
print unsettled_points
.endc
.end
