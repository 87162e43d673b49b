div2 testbench: highest input frequency that the divider halves
* =============================================================================
* div2.sp                  TSPC divider frequency-step testbench
* =============================================================================

.include ../build/netlist/div2.spice

* ----------------------------------------------------------------------------- supplies
vdd   vdd  0 {vdd}
vss   vss  0 0

* ----------------------------------------------------------------------------- one divider a frequency
* Every divider runs at its own input frequency in the same transient. Each is
* clocked through a kit clock buffer and loaded by the 0.1 pF clock-tree root.
.subckt divstep out vdd vss per=1n
.param edge = {min(100p, per/5)}
vclk  src  vss pulse(0 {vdd} 0.5n {edge} {edge} {per/2 - edge} {per})
xdrv  src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cw_clk clk vss 5f
xdut  clk out vdd vss div2
cl    out vss 0.1p
.ends divstep

x0   o0   vdd vss divstep per={1/600e6}
x1   o1   vdd vss divstep per={1/720e6}
x2   o2   vdd vss divstep per={1/800e6}
x3   o3   vdd vss divstep per={1/900e6}
x4   o4   vdd vss divstep per={1/1000e6}
x5   o5   vdd vss divstep per={1/1200e6}
x6   o6   vdd vss divstep per={1/1500e6}
x7   o7   vdd vss divstep per={1/2000e6}
x8   o8   vdd vss divstep per={1/2500e6}
x9   o9   vdd vss divstep per={1/3000e6}
x10  o10  vdd vss divstep per={1/3500e6}
x11  o11  vdd vss divstep per={1/4000e6}

.option method=trap
.tran 5p 26n

* ----------------------------------------------------------------------------- check
* An output divides when its rising edges after 6 ns come exactly two input
* periods apart on average (within 1 %, which one extra or missing edge
* exceeds) and it swings to within 10 % of both rails. Edges are taken from
* the samples, so that no measure can fail. fmax is the highest step below
* which every step divides.
.control
run
compose fin values 600 720 800 900 1000 1200 1500 2000 2500 3000 3500 4000
let vsup   = v(vdd)[0]
let npts   = length(time)
let late   = time[1,npts - 1]
let window = late gt 6n
let fmax   = 0
let ok     = 1
let k = 0
while k < length(fin)
  let fk     = fin[k]
  let wave   = v(o$&k)
  let high   = wave gt vsup/2
  let edges  = (high[1,npts - 1] - high[0,npts - 2]) gt 0.5 and window
  let rises  = mean(edges)*length(edges)
  let first  = vecmin(late*edges + 1*(1 - edges))
  let last   = vecmax(late*edges)
  let period = (last - first)/max(rises - 1, 1)
  let ratio  = period*fk*1e6/2
  let top    = vecmax(wave[1,npts - 1]*window)
  let bottom = vecmin(wave[1,npts - 1] + vsup*(1 - window))
  let good   = rises ge 4 and abs(ratio - 1) lt 0.01 and top gt 0.9*vsup and bottom lt 0.1*vsup
  if good = 0
    let ok = 0
  end
  if ok = 1
    let fmax = fk
  end
  echo "input $&fk MHz: $&rises rising edges, period $&ratio of two inputs, swing $&bottom to $&top V"
  let k = k + 1
end
let fmax_mhz = fmax
print fmax_mhz
.endc
.end
