* loop_behavioural.sp   dll_x4 loop on behavioural stand-ins (development only)

* ---------------------------------------------------------------------------- parameters
.param vdd=1.8 fref=150e6 tref={1/fref}
.param ifloor=12.6u rlin=100k beta=2 cloop=2.5p
.param cstage=30f vscale=0.866
.param vstart=1.0

* ---------------------------------------------------------------------------- stand-ins
* Inverting stage whose delay is ln2*cstage*vscale/I, with I = ifloor + vctrl/rlin.
.subckt bstage in out vctrl vdd=1.8
bdrive n1 0 v = {vdd}/2*(1 - tanh(40*(v(in) - {vdd}/2)))
bstarve n1 out i = (v(n1) - v(out))*(ifloor + max(v(vctrl), 0)/rlin)/vscale
cnode out 0 {cstage}
.ends

* Phase-frequency detector: ref sets up, fb sets dn, both reset after 200 ps.
.subckt bpfd ref fb en up dn
aref [ref fb en] [refd fbd end] adc
aup one refd zero rst upd upn dff
adn one fbd zero rst dnd dnn dff
arst [upd dnd] both and200
ainv end enb inv
aclr [both enb] rst clear
aout [upd dnd] [up dn] dac
aone one tiehi
azero zero tielo
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and200 d_and(rise_delay=200p fall_delay=1p)
.model clear d_or(input_load=0 rise_delay=1p fall_delay=1p)
.model tiehi d_pullup
.model tielo d_pulldown
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.ends

* ---------------------------------------------------------------------------- loop
vref ref 0 pulse(0 {vdd} 0 100p 100p {tref/2-100p} {tref})
xin ref t0b vctrl bstage
xinv t0b t0 vctrl bstage
x1 t0 t1 vctrl bstage
x2 t1 t2 vctrl bstage
x3 t2 t3 vctrl bstage
x4 t3 t4 vctrl bstage
x5 t4 t5 vctrl bstage
x6 t5 t6 vctrl bstage
x7 t6 t7 vctrl bstage
x8 t7 t8 vctrl bstage
* en rises just after the first rising edge of t0, so the first event is a t8 edge.
ven en 0 pwl(0 0 3n 0 3.1n {vdd})
xpfd t0 t8 en up dn bpfd
* Pump: line too fast puts t8 ahead of t0, dn wins and vctrl falls.
bpump 0 vctrl i = beta*(ifloor + max(v(vctrl), 0)/rlin)*(v(up) - v(dn))
cloop vctrl 0 {cloop}
.ic v(vctrl)={vstart}

.option method=trap
.tran 20p 2u
.control
run
wrdata loop_behavioural.txt v(t0) v(t8) v(vctrl)
.endc
.end
