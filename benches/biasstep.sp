biasstep: vctrl steps into rbias and pdcp with their loads
* =============================================================================
* biasstep.sp              bias and pump settling after vctrl steps
* =============================================================================

.include ../build/netlist/rbias.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/inbuf.spice
.include ../build/netlist/pdcp.spice

.option klu method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------------------- run plan
* vctrl holds v0, steps by dv at tstep1 and back 300 ns later. The release run
* starts from vdd and falls to v0 at 10 mV/ns, the pump's slew on the loop
* capacitor, ending at tstep1. Both run at band codes 0 and 3, the ends of
* the pump's current steps.
.param v0frac=0.5 dv=10m release=0 code=0
.param hold=10n edge=100p
.param tfall={(1-v0frac)*vdd/10e6}
.param tstep1={hold + release*tfall} tstep2={tstep1 + 300n}

* ---------------------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vhalf half 0 {vdd/2}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*floor(code/2)}
vctrl vctrl 0 pwl(0 {v0frac*vdd + release*(1-v0frac)*vdd}
+ {tstep1 - release*tfall} {v0frac*vdd + release*(1-v0frac)*vdd}
+ {tstep1} {v0frac*vdd}
+ {tstep1 + 1n} {v0frac*vdd}
+ {tstep1 + 1n + edge} {v0frac*vdd + (1-release)*dv}
+ {tstep2} {v0frac*vdd + (1-release)*dv}
+ {tstep2 + edge} {v0frac*vdd})

* ---------------------------------------------------------------------------- loads
xst1 low s1 vbp vbn b0 b1 vdd vss vcdl_stage
xst2 low s2 vbp vbn b0 b1 vdd vss vcdl_stage
xst3 low s3 vbp vbn b0 b1 vdd vss vcdl_stage
xst4 low s4 vbp vbn b0 b1 vdd vss vcdl_stage
xst5 low s5 vbp vbn b0 b1 vdd vss vcdl_stage
xst6 low s6 vbp vbn b0 b1 vdd vss vcdl_stage
xst7 low s7 vbp vbn b0 b1 vdd vss vcdl_stage
xst8 low s8 vbp vbn b0 b1 vdd vss vcdl_stage
xin  low low s0 vbpi vbni b0 b1 vdd vss inbuf
xdum low s9 vbpd vbnd b0 b1 vdd vss vcdl_stage
xpd  low low low b0 b1 pb nb vctrl vdd vss pdcp
xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias

cw_vbp  vbp  vss 20f
cw_vbn  vbn  vss 20f
cw_vbpi vbpi vss 5f
cw_vbni vbni vss 5f
cw_vbpd vbpd vss 5f
cw_vbnd vbnd vss 5f
cw_pb   pb   vss 5f
cw_nb   nb   vss 5f

* ---------------------------------------------------------------------------- current probes
* Scaled copies of the starve devices and of the pump's source and sink read
* the currents with their drains held at mid-supply and at vctrl. They are
* small so that their gates hardly load the nodes they read.
xsn  dsn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
xsp  dsp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.75 W=12 nf=1
xsu  dsu xpd.pbig vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1
xsd  dsd xpd.ndrv vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1
vsn  half dsn 0
vsp  dsp half 0
vsu  dsu vctrl 0
vsd  vctrl dsd 0

* ---------------------------------------------------------------------------- runs
* A current has settled once it stays within 2 % of its own step around its
* final value. Up and down currents are scaled to the pump's own devices (12
* and 6 times the probes). Their difference, the balance, and the idle node's
* distance from vctrl hardly move with a 10 mV step, so they are printed as
* the largest departure from their final values later than 20 ns after it.
* The step run starts from its operating point, so it holds v0 for 10 ns only.
* The release run has one window, because nothing steps after it.
.control
set num_threads=1

* Vectors made before the first analysis live in the const plot, so they
* outlast every run.
let vdd_v = 0
let settle_ns = 0
let pump_settle_ns = 0
let settle_code0_ns = 0
let settle_code3_ns = 0
let pump_settle_code0_ns = 0
let pump_settle_code3_ns = 0
let code_settle = 0
let code_pump = 0
let step_at = 0
let stop_at = 0
let balance_na = 0
let idle_mv = 0
let tband = 0.02
op
let vdd_v = v(vdd)

foreach code 0 3
  let code_settle = 0
  let code_pump = 0
  alterparam code = $code

  foreach frac 0.2 0.5 0.8
    foreach rel 0 1
      alterparam v0frac = $frac
      alterparam release = $rel
      reset
      let step_at = 10n + $rel * (1 - $frac) * vdd_v / 10e6
      if $rel = 1
        let stop_at = step_at + 300n
      else
        let stop_at = step_at + 600n
      end
      tran 0.1n $&stop_at 0 0.2n
      let in_ = i(vsn)
      let ip_ = i(vsp)
      let iu_ = 12 * i(vsu)
      let id_ = 6 * i(vsd)
      let bal_ = iu_ - id_
      let idl_ = v(xpd.idle) - v(vctrl)

      foreach win 1 2
        if $win = 1
          let t1 = step_at
        else
          let t1 = step_at + 300n
        end
        let t2 = t1 + 299n
        if $rel = 1
          let t0 = 0
        else
          let t0 = t1 - 1n
        end

        if t2 < stop_at
          foreach sig in_ ip_
            meas tran before find $sig at=$&t0
            meas tran after find $sig at=$&t2
            let band = tband * abs(after - before)
            let late = (time gt t1) * (time lt t2) * (abs($sig - after) gt band)
            let ts = (vecmax(late * time) - t1) * 1e9
            if ts < 0
              let ts = 0
            end
            echo settle code $code, vctrl $frac vdd, release $rel, step $win, $sig $&ts ns
            if ts > code_settle
              let code_settle = ts
            end
          end
          foreach sig iu_ id_
            meas tran before find $sig at=$&t0
            meas tran after find $sig at=$&t2
            let band = tband * abs(after - before)
            let late = (time gt t1) * (time lt t2) * (abs($sig - after) gt band)
            let ts = (vecmax(late * time) - t1) * 1e9
            if ts < 0
              let ts = 0
            end
            echo settle code $code, vctrl $frac vdd, release $rel, step $win, $sig $&ts ns
            if ts > code_pump
              let code_pump = ts
            end
          end

          meas tran after find bal_ at=$&t2
          let late = (time gt t1 + 20n) * (time lt t2) * abs(bal_ - after)
          let dev = vecmax(late) * 1e9
          if dev > balance_na
            let balance_na = dev
          end
          meas tran after find idl_ at=$&t2
          let late = (time gt t1 + 20n) * (time lt t2) * abs(idl_ - after)
          let dev = vecmax(late) * 1e3
          if dev > idle_mv
            let idle_mv = dev
          end
        end
      end
    end
  end

  if $code = 0
    let settle_code0_ns = code_settle
    let pump_settle_code0_ns = code_pump
  else
    let settle_code3_ns = code_settle
    let pump_settle_code3_ns = code_pump
  end
  if code_settle > settle_ns
    let settle_ns = code_settle
  end
  if code_pump > pump_settle_ns
    let pump_settle_ns = code_pump
  end
end

print settle_code0_ns
print settle_code3_ns
print settle_ns
print pump_settle_code0_ns
print pump_settle_code3_ns
print pump_settle_ns
print balance_na
print idle_mv
.endc

.end
