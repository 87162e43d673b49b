pump_release: idle node and pump balance after a release from preset
* =============================================================================
* pump_release.sp          idle node and pump balance after preset
* =============================================================================

* Development deck, outside CI. It runs behind a corner header as signoff
* writes one (models, .param vdd) and the kit's standard-cell netlist, from a
* folder beside build/.
.include ../build/netlist/rbias.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/inbuf.spice
.include ../build/netlist/pdcp.spice

.option klu method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------------------- run plan
* Preset holds vctrl at vdd with en low. At trel en rises and vctrl falls to
* v0 at 10 mV/ns, the pump's slew on the loop capacitor, then holds. The
* comparator sees no edges, so the pump stays idle.
.param v0frac=0.5 code=0
.param trel=50n edge=100p
.param tfall={(1-v0frac)*vdd/10e6}

* ---------------------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*floor(code/2)}
ven en 0 pwl(0 0 {trel} 0 {trel + edge} {vdd})
vctrl vctrl 0 pwl(0 {vdd} {trel} {vdd} {trel + tfall} {v0frac*vdd})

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
xpd  low low en b0 b1 pb nb vctrl vdd vss pdcp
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
* Copies of the pump's source and sink, 12 and 6 times smaller, with their
* drains held at vctrl, as in biasstep.sp
xsu  dsu xpd.pbig vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1
xsd  dsd xpd.ndrv vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1
vsu  dsu vctrl 0
vsd  vctrl dsd 0

* ---------------------------------------------------------------------------- runs
* The trail is the largest distance of idle from vctrl after the release.
* The balance departure is the largest distance of the up minus down current
* from its final value, over the same span.
.control
set num_threads=1
* Vectors made before the first analysis live in the const plot, so they
* outlast every run.
let trail_mv = 0
let balance_ua = 0
let vdd_v = 0
let stop_at = 0
op
let vdd_v = v(vdd)
foreach code 0 3
  foreach frac 0.2 0.5
    alterparam code = $code
    alterparam v0frac = $frac
    reset
    let stop_at = 50n + (1 - $frac) * vdd_v / 10e6 + 300n
    tran 0.1n $&stop_at 0 0.2n
    let bal = 12 * i(vsu) - 6 * i(vsd)
    let gap = v(xpd.idle) - v(vctrl)
    meas tran final find bal at=$&stop_at
    let after = time gt 50n
    let trail = 1e3 * vecmax(after * abs(gap))
    let depart = 1e6 * vecmax(after * abs(bal - final))
    let preset_mv = 1e3 * abs(gap[0])
    echo release code $code vctrl $frac vdd: preset gap $&preset_mv mV, trail $&trail mV, balance departure $&depart uA
    if trail > trail_mv
      let trail_mv = trail
    end
    if depart > balance_ua
      let balance_ua = depart
    end
  end
end
print trail_mv
print balance_ua
.endc

.end
