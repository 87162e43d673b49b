combiner testbench: output cycles a reference period and edge pattern
* =============================================================================
* combiner.sp              open-loop line, combiner and outbuf testbench
* =============================================================================

.include ../build/netlist/inbuf.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/tapbuf.spice
.include ../build/netlist/rbias.spice
.include ../build/netlist/combiner.spice
.include ../build/netlist/outbuf.spice
.include ../build/netlist/div2.spice
.include ../spice/vcdl.sp

* ----------------------------------------------------------------------------- parameters
.param duty    = 0.5
.param tedge   = 100p
.param bit0    = 0
.param bit1    = 0
.param float0  = {(1 - bit0)*(vdd - 0.5)}
.param float1  = {(1 - bit1)*(vdd - 0.5)}
.param float3  = {(1 - bit0*bit1)*(vdd - 0.5)}
.param float3s = {bit1*(1 - bit0)*(vdd - 0.5)}

* ----------------------------------------------------------------------------- supplies and control
* The combiner, outbuf and div2 have supplies of their own for their power.
vdd   vdd    0 {vdd}
vcomb vddc   0 {vdd}
vout  vddo   0 {vdd}
vdiv  vddd   0 {vdd}
vss   vss    0 0
vduty dutyn  0 {duty}
vctl  vctrl  0 {0.5*vdd}
vmm   mmsw   0 {MC_MM_SWITCH}
vb0   b0s    0 {bit0*vdd}
vb1   b1s    0 {bit1*vdd}
xbb0  b0s vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1  b1s vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------- reference
vref  refs   0 pulse(0 {vdd} 1n {tedge} {tedge} {duty/150e6 - tedge} {1/150e6})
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

* ----------------------------------------------------------------------------- output chain
xcomb t0 t1 t2 t3 t4 t5 t6 t7 comb vddc vss combiner
xout  comb clk_out vddo vss outbuf
xdiv  comb clk_div2 vddd vss div2
cl_out clk_out vss 0.5p
cl_div clk_div2 vss 0.1p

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
cw_comb   comb   vss 5f

* ----------------------------------------------------------------------------- floating plates
* Off band capacitors start at their periodic level, as in the delay-line
* testbench, band 3's plate and its series switch node included. The band
* therefore changes through alterparam and reset.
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

.option method=trap

* ----------------------------------------------------------------------------- runs
* Each reference frequency, 150 MHz and then 75 MHz, gets its own band and
* vctrl. Two short runs at 0.4 and 0.6 vdd time the second wavefront from t0
* to t8, and vctrl for D = T follows from 1/D, which is linear in the stage
* current. The first band whose lock voltage lies inside the usable window
* is taken (0 or 1 at 150 MHz, 2 or 3 at 75 MHz). The long run then holds
* that vctrl for 9.5 periods.
*
* A mismatch sample runs both frequencies (band 0 and band 2 at tt) with
* 200 points an output cycle. The worst sample (seed 10) lies at 75 MHz,
* where 100 points moved the spur of seed 4 by 0.8 dB. The duty runs only
* count output cycles, so they take 100 points an output cycle, and the
* pattern spur that they print moves by up to 0.9 dB against 200 points.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(dutyn) v(mmsw) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(clk_out)
save i(vcomb) i(vout) i(vdiv)

setplot const
let vsup   = 0
let dfrac  = 0
let vh     = 0
let mm     = 0
let points = 400
op
let const.vsup[0]  = v(vdd)
let const.dfrac[0] = v(dutyn)
let const.mm[0]    = v(mmsw)
destroy $curplot
setplot const
if mm > 0.5
  let points = 833
end
let vh     = vsup/2

let vlo    = 0.3*vsup + 0.05
let vhi    = 0.7*vsup - 0.05
let vtry   = vector(2)
let vtry[0] = 0.4*vsup
let vtry[1] = 0.6*vsup
let dtry   = vector(2)*0
let dnow   = 0
let edge   = 0
let fref   = vector(2)
let fref[0] = 150e6
let fref[1] = 75e6
let cycles = vector(2)*0
let power  = vector(3)*0
let vlock  = vector(2)*0
let bandat = vector(2)*0

let run = 0
while run < 2
  let per   = 1/fref[run]
  let hi    = dfrac*per - 100p
  let first = 2*run
  let band  = first
  let found = 0
  while band < first + 2 & found = 0
    let b0v = band - 2*floor(band/2)
    let b1v = floor(band/2)
    alterparam bit0 = $&b0v
    alterparam bit1 = $&b1v
    reset
    alter @vref[pulse] = [ 0 $&vsup 1n 100p 100p $&hi $&per ]
* The second wavefront leaves t8 within 2.5 periods in every band tried
* (slowest at ss, 0.4 vdd), so 3.5 periods bound the run. It is left paused
* at the second rise of t8, which is all that the search reads.
    let tstopv = 1n + 3.5*per
    let tmaxv  = per/200
    let point  = 0
    while point < 2
      let vcv = vtry[point]
      alter vctl dc = $&vcv
      delete all
      stop when v(t8) < $&const.vh
      tran $&tmaxv $&tstopv 0 $&tmaxv
* pause at each crossing of t8 up to its second rise
      let const.edge[0] = 0
      while const.edge < 3
        delete all
        if const.edge = 1
          stop when v(t8) < $&const.vh
        else
          stop when v(t8) > $&const.vh
        end
        resume
        let const.edge[0] = const.edge + 1
      end
      delete all
      meas tran a2 when v(t0)=$&const.vh rise=2
      meas tran b2 when v(t8)=$&const.vh rise=2
      let const.dnow[0] = b2 - a2
      destroy $curplot
      setplot const
      let dtry[point] = dnow
      let point = point + 1
    end
    let slope = (1/dtry[1] - 1/dtry[0])/(vtry[1] - vtry[0])
    let vcv   = vtry[0] + (1/per - 1/dtry[0])/slope
    let fnow = fref[run]
    let d0   = dtry[0]
    let d1   = dtry[1]
    echo "fref $&fnow band $&band delay $&d0 $&d1 vctrl for D = T $&vcv"
    if vcv > vlo & vcv < vhi
      let found = 1
    else
      let band = band + 1
    end
  end
  if found = 0
    let band = band - 1
    if vcv < vlo
      let vcv = vlo
    end
    if vcv > vhi
      let vcv = vhi
    end
  end
  let vlock[run]  = vcv
  let bandat[run] = band

* long run
  alter vctl dc = $&vcv
  let tstopv = 1n + 9.5*per
  let tmaxv  = per/points
  tran $&tmaxv $&tstopv 0 $&tmaxv

* Five periods settle the bias and the floating band plates. Output edges
* are counted from the first t0 edge after that to the fourth t0 edge after
* it, so that the count does not depend on where the edges sit in the
* reference period (a line that stops counts over periods 5 to 9). Edges are
* found on the samples, so that no measure can fail.
  let npts   = length(time)
  let late   = time[1,npts - 1]
  let tap    = v(t0) gt const.vsup/2
  let rises  = (tap[1,npts - 1] - tap[0,npts - 2]) gt 0.5
  let hits   = rises and (late gt 1n + 5*const.per)
  let start  = vecmin(late*hits + 1*(1 - hits))
  let hits   = rises and (late gt start + 3.5*const.per)
  let stop   = vecmin(late*hits + 1*(1 - hits))
  if stop gt time[npts - 1]
    let start = 1n + 5*const.per
    let stop  = 1n + 9*const.per
  end
  let high   = v(clk_out) gt const.vsup/2
  let edges  = (high[1,npts - 1] - high[0,npts - 2]) gt 0.5 and (late gt start) and (late le stop)
  let const.cycles[const.run] = mean(edges)*length(edges)/4

* supply power of the output blocks at 150 MHz in, 600 MHz out
  if const.run = 0
    let span = late gt start and late le stop
    let step = (late - time[0,npts - 2])*span
    define blockmw(cur) -const.vsup*1e3*mean(step*(cur[1,npts - 1] + cur[0,npts - 2])/2)*length(step)/(stop - start)
    let const.power[0] = blockmw(i(vcomb))
    let const.power[1] = blockmw(i(vout))
    let const.power[2] = blockmw(i(vdiv))
  end

* The taps and the load go to the run folder for the post script, which
* times the pattern and the line delay.
  if const.run = 0
    wrdata combiner_edges_150.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(clk_out)
  else
    wrdata combiner_edges_75.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(clk_out)
  end
  destroy $curplot
  setplot const
  let run = run + 1
end

let cycles_per_ref  = vecmin(cycles)
let cycles_150      = cycles[0]
let cycles_75       = cycles[1]
let band_150        = bandat[0]
let band_75         = bandat[1]
let vctrl_150       = vlock[0]
let vctrl_75        = vlock[1]
let combiner_mw     = power[0]
let outbuf_mw       = power[1]
let div2_mw         = power[2]
print cycles_per_ref cycles_150 cycles_75
print band_150 vctrl_150 band_75 vctrl_75
print combiner_mw outbuf_mw div2_mw
.endc
.end
