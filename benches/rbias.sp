rbias start-up: supply ramped from 0 with its loads
* =============================================================================
* rbias.sp                 bias start-up from a supply ramp
* =============================================================================

.include ../build/netlist/rbias.spice
.include ../build/netlist/vcdl_stage.spice
.include ../build/netlist/inbuf.spice
.include ../build/netlist/pdcp.spice
.include ../build/netlist/tapbuf.spice

.option klu method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13

* ---------------------------------------------------------------------------- run plan
.param ramp=100n vcfrac=0.5 guess=0 clock=0 per=6.6667n

* ---------------------------------------------------------------------------- supplies
* The ramp sets the start-up runs, and the dc values set the operating
* points. The ripple run starts from the operating point.
vdd   vdd   0 dc {vdd}         pwl(0 {clock*vdd} {ramp} {vdd})
vss   vss   0 0
vctrl vctrl 0 dc {vcfrac*vdd}  pwl(0 {clock*vcfrac*vdd} {ramp} {vcfrac*vdd})
vlow  low   0 0

* ---------------------------------------------------------------------------- loads
* inbuf, eight stages and the t8 dummy as in the line, each tap with a tap
* buffer. Both comparator inputs take p0, so the pump fires as in lock. The
* reference is held low and the comparator disabled until the ripple run.
* Before that run the reference also starts after the end of the run,
* because the edges of a pulse held at zero still cut the time step and
* made the start-up runs four times longer.
vref ref 0 pulse(0 {clock*vdd} {1n + (1 - clock)*10u} 100p 100p {per/2-100p} {per})
ven  en  0 {clock*vdd}
xin  ref q2 t0 vbpi vbni low low vdd vss inbuf
xst1 t0 t1 vbp vbn low low vdd vss vcdl_stage
xst2 t1 t2 vbp vbn low low vdd vss vcdl_stage
xst3 t2 t3 vbp vbn low low vdd vss vcdl_stage
xst4 t3 t4 vbp vbn low low vdd vss vcdl_stage
xst5 t4 t5 vbp vbn low low vdd vss vcdl_stage
xst6 t5 t6 vbp vbn low low vdd vss vcdl_stage
xst7 t6 t7 vbp vbn low low vdd vss vcdl_stage
xst8 t7 t8 vbp vbn low low vdd vss vcdl_stage
xdum t8 t9 vbpd vbnd low low vdd vss vcdl_stage
xtb0 t0 p0 vdd vss tapbuf
xtb1 t1 q1 vdd vss tapbuf
xtb2 t2 q2 vdd vss tapbuf
xtb3 t3 q3 vdd vss tapbuf
xtb4 t4 q4 vdd vss tapbuf
xtb5 t5 q5 vdd vss tapbuf
xtb6 t6 q6 vdd vss tapbuf
xtb7 t7 q7 vdd vss tapbuf
xtb8 t8 p8 vdd vss tapbuf
xpd  p0 p0 en low low pb nb vctrl vdd vss pdcp
xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias

* ---------------------------------------------------------------------------- wires
cw_vbp  vbp  vss 20f
cw_vbn  vbn  vss 20f
cw_vbpi vbpi vss 5f
cw_vbni vbni vss 5f
cw_vbpd vbpd vss 5f
cw_vbnd vbnd vss 5f
cw_pb   pb   vss 5f
cw_nb   nb   vss 5f
cw_t0   t0   vss 5f
cw_t1   t1   vss 5f
cw_t2   t2   vss 5f
cw_t3   t3   vss 5f
cw_t4   t4   vss 5f
cw_t5   t5   vss 5f
cw_t6   t6   vss 5f
cw_t7   t7   vss 5f
cw_t8   t8   vss 5f
cw_t9   t9   vss 5f
cw_p0   p0   vss 10f
cw_p8   p8   vss 10f

* ---------------------------------------------------------------------------- initial guesses
* guess 0 starts the DC solution from mid-supply, guess 1 with every bias leg
* off, guess 2 with every leg fully on and the resistor node below ground,
* guess 3 from ground everywhere. The earlier cell reached x = -398 V from
* every one of these guesses at vctrl = 0.8 vdd (tt).
.nodeset v(vbn)={guess == 2 ? vdd : (guess == 0 ? vdd/2 : 0)}
+ v(vbp)={guess == 1 ? vdd : (guess == 0 ? vdd/2 : 0)}
+ v(xbias.o)={guess == 1 ? vdd : (guess == 0 ? vdd/2 : 0)}
+ v(xbias.x)={guess == 2 ? -5 : (guess == 0 ? vdd/2 : 0)}

* ---------------------------------------------------------------------------- runs
* Each vctrl state is ramped up once. The state held at the end of the ramp
* run is the reference, and every bias node must come within 2 mV of it. The
* DC solution from each initial guess must land on it within 2 mV. Vectors
* that outlive a plot are made before the first analysis.
.control
set num_threads=1
let start_ns = 0
let wrong_points = 0
let tol = 2e-3
let ripple_mv = 0
foreach node vbp vbn vbpi vbni vbpd vbnd pb nb
  let ref_$node = 0
end

foreach frac 0 0.5 0.8 1
  alterparam vcfrac = $frac
  alterparam guess = 0
  reset
  tran 0.5n 3u 0 2n
  foreach node vbp vbn vbpi vbni vbpd vbnd pb nb
    let final = v($node)[length(v($node)) - 1]
    let err = abs(v($node) - final)
    meas tran tlast when err=$&tol cross=last
    if tlast * 1e9 > start_ns
      let start_ns = tlast * 1e9
    end
    let ref_$node = final
  end
  foreach g 0 1 2 3
    alterparam guess = $g
    reset
    op
    foreach node vbp vbn vbpi vbni vbpd vbnd pb nb
      if abs(v($node) - ref_$node) > tol
        let wrong_points = wrong_points + 1
        echo wrong point: vctrl $frac vdd, guess $g, $node
      end
    end
  end
end

* ripple: 150 MHz through the line, comparator enabled, vctrl at mid-window
* The ripple read at 200 ns lies 0.02 mV below that at 300 ns.
alterparam vcfrac = 0.5
alterparam guess = 0
alterparam clock = 1
reset
tran 10p 200n 0 10p
foreach node vbp vbn vbpi vbni vbpd vbnd pb nb
  meas tran top max v($node) from=186.667n to=193.333n
  meas tran bottom min v($node) from=186.667n to=193.333n
  let pp = (top - bottom) * 1e3
  echo ripple $node $&pp mV
  if pp > ripple_mv
    let ripple_mv = pp
  end
end

print start_ns
print wrong_points
print ripple_mv
.endc

.end
