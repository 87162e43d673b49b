pdcp overlap: charge per event against a small phase error, vctrl held
* =============================================================================
* pdcp_overlap.sp          comparator charge through zero error, vctrl held
* =============================================================================

* setup.inc holds the corner's models, the pdcp netlist under test, tapbuf and rbias
.include setup.inc

.option klu method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13
.param vdd=1.8 vcfrac=0.5 code0=0 code1=0 per=6.6667n offset=0

* ---------------------------------------------------------------------------- supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
vb0 b0 0 {code0*vdd}
vb1 b1 0 {code1*vdd}
vvc vctrl 0 {vcfrac*vdd}
xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd vss rbias
cw_pb pb vss 5f
cw_nb nb vss 5f

* ---------------------------------------------------------------------------- clocks
* Both clocks rise every period, the feedback clock offset ps later
vref ckr 0 pulse(0 {vdd} 1n 100p 100p {per/2-100p} {per})
vfb  ckf 0 pulse(0 {vdd} {1n+offset} 100p 100p {per/2-100p} {per})
xbr ckr ckrb vdd vss tapbuf
xbf ckf ckfb vdd vss tapbuf
xtr ckrb p0 vdd vss tapbuf
xtf ckfb p8 vdd vss tapbuf
cw_p0 p0 vss 30f
cw_p8 p8 vss 30f

xpd p0 p8 en b0 b1 pb nb vctrl vdd vss pdcp

* ---------------------------------------------------------------------------- runs
* Charge taken from vctrl over the fourth and fifth enabled periods, per event
.control
set num_threads=1
let offsets = vector(9)
let offsets[0] = -20
let offsets[1] = -10
let offsets[2] = -5
let offsets[3] = -2
let offsets[4] = 0
let offsets[5] = 2
let offsets[6] = 5
let offsets[7] = 10
let offsets[8] = 20
let n = length(offsets)
let charge = 0 * offsets
let wup = 0 * offsets
let wdn = 0 * offsets
let k = 0
let per = 6.6667n
let t1 = 1n + 4 * per - 0.25 * per
let t2 = t1 + 2 * per
let te = t2 + 0.1n
while k < n
  let off = 1e-12 * offsets[k]
  alterparam offset = $&off
  reset
  tran 10p $&te 0 10p
  let ivc = -i(vvc)
  meas tran q integ ivc from=$&t1 to=$&t2
  let tr = t1
  meas tran ur when v(xpd.up)=0.9 rise=1 td=$&tr
  meas tran uf when v(xpd.up)=0.9 fall=1 td=$&tr
  meas tran dr when v(xpd.dn)=0.9 rise=1 td=$&tr
  meas tran df when v(xpd.dn)=0.9 fall=1 td=$&tr
  let charge[k] = q / 2
  let wup[k] = uf - ur
  let wdn[k] = df - dr
  if k eq 4
*   reset loop stages and switch gates at zero error
    meas tran t_udb when v(xpd.udb)=0.9 fall=1 td=$&tr
    meas tran t_rst when v(xpd.rst)=0.9 rise=1 td=$&tr
    meas tran t_xa when v(xpd.xa)=0.9 fall=1 td=$&tr
    meas tran t_ya when v(xpd.ya)=0.9 rise=1 td=$&tr
    meas tran t_xb when v(xpd.xb)=0.9 fall=1 td=$&tr
    meas tran t_yb when v(xpd.yb)=0.9 rise=1 td=$&tr
    meas tran t_ml when v(xpd.upml)=0.9 fall=1 td=$&tr
    meas tran t_mh when v(xpd.dnmh)=0.9 rise=1 td=$&tr
    meas tran t_mlr when v(xpd.upml)=0.9 rise=1 td=$&t_ml
    meas tran t_mhf when v(xpd.dnmh)=0.9 fall=1 td=$&t_mh
    let stage_udb_ps = 1e12 * (t_udb - max(ur, dr))
    let stage_rst_ps = 1e12 * (t_rst - t_udb)
    let stage_xa_ps = 1e12 * (t_xa - t_rst)
    let stage_ya_ps = 1e12 * (t_ya - t_xa)
    let stage_up_ps = 1e12 * (uf - t_ya)
    let stage_xb_ps = 1e12 * (t_xb - t_rst)
    let stage_yb_ps = 1e12 * (t_yb - t_xb)
    let stage_dn_ps = 1e12 * (df - t_yb)
    let switch_up_on_ps = 1e12 * (t_ml - ur)
    let switch_dn_on_ps = 1e12 * (t_mh - dr)
    print stage_udb_ps stage_rst_ps stage_xa_ps stage_ya_ps stage_up_ps stage_xb_ps stage_yb_ps stage_dn_ps
    let switch_up_off_ps = 1e12 * (t_mlr - uf)
    let switch_dn_off_ps = 1e12 * (t_mhf - df)
    let switch_up_width_ps = 1e12 * (t_mlr - t_ml)
    let switch_dn_width_ps = 1e12 * (t_mhf - t_mh)
    print switch_up_on_ps switch_dn_on_ps switch_up_off_ps switch_dn_off_ps switch_up_width_ps switch_dn_width_ps
  end
  let k = k + 1
end
let offset_ps = offsets
let charge_fc = 1e15 * charge
let up_ps = 1e12 * wup
let dn_ps = 1e12 * wdn
print offset_ps charge_fc up_ps dn_ps
.endc
.end
