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
* vctrl holds v0, steps by dv at 200 ns and back at 500 ns. The release run
* starts from vdd and falls to v0 at 10 mV/ns, the pump's slew on the loop
* capacitor, ending at 200 ns.
.param v0frac=0.5 dv=10m release=0
.param tstep1=200n tstep2=500n edge=100p
.param tfall={(1-v0frac)*vdd/10e6}

* ---------------------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vhalf half 0 {vdd/2}
vctrl vctrl 0 pwl(0 {v0frac*vdd + release*(1-v0frac)*vdd}
+ {tstep1 - release*tfall} {v0frac*vdd + release*(1-v0frac)*vdd}
+ {tstep1} {v0frac*vdd}
+ {tstep1 + 1n} {v0frac*vdd}
+ {tstep1 + 1n + edge} {v0frac*vdd + (1-release)*dv}
+ {tstep2} {v0frac*vdd + (1-release)*dv}
+ {tstep2 + edge} {v0frac*vdd})

* ---------------------------------------------------------------------------- loads
xst1 low s1 vbp vbn low low vdd vss vcdl_stage
xst2 low s2 vbp vbn low low vdd vss vcdl_stage
xst3 low s3 vbp vbn low low vdd vss vcdl_stage
xst4 low s4 vbp vbn low low vdd vss vcdl_stage
xst5 low s5 vbp vbn low low vdd vss vcdl_stage
xst6 low s6 vbp vbn low low vdd vss vcdl_stage
xst7 low s7 vbp vbn low low vdd vss vcdl_stage
xst8 low s8 vbp vbn low low vdd vss vcdl_stage
xin  low low s0 vbpi vbni low low vdd vss inbuf
xdum low s9 vbpd vbnd low low vdd vss vcdl_stage
xpd  low low low low low pb nb vctrl vdd vss pdcp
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
.control
set num_threads=1
let settle_ns = 0
let pump_settle_ns = 0
let balance_na = 0
let idle_mv = 0
let tband = 0.02

foreach frac 0.2 0.5 0.8
  foreach rel 0 1
    alterparam v0frac = $frac
    alterparam release = $rel
    reset
    tran 0.1n 800n 0 0.2n
    let in_ = i(vsn)
    let ip_ = i(vsp)
    let iu_ = 12 * i(vsu)
    let id_ = 6 * i(vsd)
    let bal_ = iu_ - id_
    let idl_ = v(xpd.idle) - v(vctrl)

    foreach win 1 2
      if $win = 1
        let t1 = 200n
        let t2 = 499n
      else
        let t1 = 500n
        let t2 = 799n
      end
      if $rel = 1
        let t0 = 0
      else
        let t0 = t1 - 1n
      end

      foreach sig in_ ip_
        meas tran before find $sig at=$&t0
        meas tran after find $sig at=$&t2
        let band = tband * abs(after - before)
        let late = (time gt t1) * (time lt t2) * (abs($sig - after) gt band)
        let ts = (vecmax(late * time) - t1) * 1e9
        if ts < 0
          let ts = 0
        end
        echo settle vctrl $frac vdd, release $rel, step $win, $sig $&ts ns
        if ts > settle_ns
          let settle_ns = ts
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
        echo settle vctrl $frac vdd, release $rel, step $win, $sig $&ts ns
        if ts > pump_settle_ns
          let pump_settle_ns = ts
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

print settle_ns
print pump_settle_ns
print balance_na
print idle_mv
.endc

.end
