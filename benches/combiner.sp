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
* vctrl puts the band 0 line delay 3 % below one period at tt. Mismatch moves
* D by up to 8 %, and the post script scales the pattern to D = T. Above
* 8T/7 the last pulse of a period would merge with the next period's first.
.param duty   = 0.5
.param per    = {1/150e6}
.param tedge  = 100p
.param vcset  = 0.95

* ----------------------------------------------------------------------------- supplies and control
* The combiner, outbuf and div2 have supplies of their own for their power.
vdd   vdd    0 {vdd}
vcomb vddc   0 {vdd}
vout  vddo   0 {vdd}
vdiv  vddd   0 {vdd}
vss   vss    0 0
vctl  vctrl  0 {vcset}
vb0   b0s    0 0
vb1   b1s    0 0
xbb0  b0s vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1  b1s vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------- reference
vref  refs   0 pulse(0 {vdd} 1n {tedge} {tedge} {duty*per - tedge} {per})
xref  refs vss vss vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------- delay line and bias
xinbuf ref_in t0 vbp vbn b0 b1 vdd vss inbuf
xline  t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn b0 b1 vdd vss vcdl
xbias  vctrl vbp vbn pb nb vdd vss rbias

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
cw_pb     pb     vss 5f
cw_nb     nb     vss 5f
cw_b0     b0     vss 20f
cw_b1     b1     vss 20f
cw_lclk   lclk   vss 10f
cw_fan8   fan8   vss 10f
cw_comb   comb   vss 5f

.option method=trap
.tran 8p {1n + 9.5*per}

* ----------------------------------------------------------------------------- figures
* Five periods settle the bias and the floating band plates. Output edges are
* counted from the first t0 edge after that to the fourth t0 edge after it,
* so that the count does not depend on where the edges sit in the reference
* period (a line that stops counts over periods 5 to 9). Edges are found on the samples, so that no measure can fail. The
* taps and the load go to the run folder for the post script, which times the
* pattern and the line delay.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let vsup   = v(vdd)[0]
let tref   = (time[length(time) - 1] - 1n)/9.5
let npts   = length(time)
let late   = time[1,npts - 1]
let tap    = v(t0) gt vsup/2
let falls  = (tap[0,npts - 2] - tap[1,npts - 1]) gt 0.5
let hits   = falls and (late gt 1n + 5*tref)
let first  = vecmin(late*hits + 1*(1 - hits))
let hits   = falls and (late gt first + 3.5*tref)
let last   = vecmin(late*hits + 1*(1 - hits))
if last gt time[npts - 1]
  let first = 1n + 5*tref
  let last  = 1n + 9*tref
end
let high   = v(clk_out) gt vsup/2
let edges  = (high[1,npts - 1] - high[0,npts - 2]) gt 0.5 and (late gt first) and (late le last)
let cycles_per_ref = mean(edges)*length(edges)/4
print cycles_per_ref

let span   = late gt first and late le last
let step   = (late - time[0,npts - 2])*span
let combiner_mw = -vsup*1e3*mean(step*(i(vcomb)[1,npts - 1] + i(vcomb)[0,npts - 2])/2)*length(step)/(last - first)
let outbuf_mw   = -vsup*1e3*mean(step*(i(vout)[1,npts - 1] + i(vout)[0,npts - 2])/2)*length(step)/(last - first)
let div2_mw     = -vsup*1e3*mean(step*(i(vdiv)[1,npts - 1] + i(vdiv)[0,npts - 2])/2)*length(step)/(last - first)
print combiner_mw outbuf_mw div2_mw

wrdata combiner_edges.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(clk_out)
.endc
.end
