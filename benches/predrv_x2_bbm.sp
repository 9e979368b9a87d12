FOLIO PREDRV_X2 break before make into two OUTDRV_S_16MA
* ----------------------------------------------------------------------------
* predrv_x2_bbm.sp: PREDRV_X2 gate order, shoot-through and delay into two OUTDRV_S_16MA
* ----------------------------------------------------------------------------

* PREDRV_X2 serves the 30 mA class. Until the 30 mA drivers exist, its load is two
* OUTDRV_S_16MA in parallel, the gate load of that class, behind one route.

* iteration bound of the operating point, with no stepping fallback
.options itl1=300 gminsteps=0 srcsteps=0

* Route between PREDRV_X2 and the drivers: the copies that judge the order put
* route_far on the outgoing gate and none on the incoming one; the copies that give
* delay, transition and the EN figures put route_r on both. route_far is kept at the
* 230 ohm of the drivers before the drive series, above the 120 ohm route bound,
* PREDRV_X2's pin and the 25 ohm comb of OUTDRV_S_16MA. route_near is the route
* bound, the pin and the 50 ohm comb limit of the drive series.
.param route_far  = 230
.param route_near = 178
.param route_r    = 150

* Supplies, A and EN as in benches/predrv_bbm.sp
VDD  vdd  0 dc 0 pwl(0 0 1n {vdd})
VDDO vddo 0 {vdd}
VSS  vss  0 0
VA   a   0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
VEN  en  0 pwl(0 0 1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd}
+              90n {vdd} 90.1n 0 100n 0 100.1n {vdd})

* ----------------------------------------------------------------------------
* PREDRV_X2, route and drivers
* ----------------------------------------------------------------------------

* The drivers' supply pins are fed through 0 V sources, for the shoot-through.
.subckt BBM_X a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER1 pgd ngd pad vdd_pin vss_pin OUTDRV_S_16MA
XDRIVER2 pgd ngd pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_X

* the longest path on NG, outgoing when A rises, and on PG, outgoing when A falls
.subckt BBM_X_R a en pad vdd vss cload=15p route=230
XPREDRV a en pg ng vdd vss PREDRV_X2
RNG  ng  ngd {route}
XDRIVER1 pg ngd pad vdd_pin vss_pin OUTDRV_S_16MA
XDRIVER2 pg ngd pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_X_R

.subckt BBM_X_F a en pad vdd vss cload=15p route=230
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route}
XDRIVER1 pgd ng pad vdd_pin vss_pin OUTDRV_S_16MA
XDRIVER2 pgd ng pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_X_F

* order, kicks and shoot-through
XX15R a en pad_x15r vdd vss BBM_X_R cload=15p  route={route_far}
XX15F a en pad_x15f vdd vss BBM_X_F cload=15p  route={route_far}
XX30R a en pad_x30r vdd vss BBM_X_R cload=30p  route={route_far}
XX30F a en pad_x30f vdd vss BBM_X_F cload=30p  route={route_far}
XX01R a en pad_x01r vdd vss BBM_X_R cload=0.1p route={route_far}
XX01F a en pad_x01f vdd vss BBM_X_F cload=0.1p route={route_far}

* margins at route_near, printed only
XN15R a en pad_n15r vdd vss BBM_X_R cload=15p  route={route_near}
XN15F a en pad_n15f vdd vss BBM_X_F cload=15p  route={route_near}
XN01R a en pad_n01r vdd vss BBM_X_R cload=0.1p route={route_near}
XN01F a en pad_n01f vdd vss BBM_X_F cload=0.1p route={route_near}

* delay, transition and EN
XX15 a en pad_x15 vdd vss BBM_X cload=15p
XX30 a en pad_x30 vdd vss BBM_X cload=30p

* ----------------------------------------------------------------------------
* Off level
* ----------------------------------------------------------------------------

* Each device of two OUTDRV_S_16MA alone, the other held off, PAD at the far rail.
VGN    gate_n 0 0
VPAD_N pad_n  0 {vdd}
XOFF_N1 vddo gate_n pad_n vddo vss OUTDRV_S_16MA
XOFF_N2 vddo gate_n pad_n vddo vss OUTDRV_S_16MA
VGP    gate_p 0 {vdd}
VPAD_P pad_p  0 0
XOFF_P1 gate_p vss pad_p vddo vss OUTDRV_S_16MA
XOFF_P2 gate_p vss pad_p vddo vss OUTDRV_S_16MA

.control
set num_threads = 1

* Transient op is the last op fallback and runs on time steps outside itl1.
* A zero step size turns it off.
optran 1 0 0 0 1u 0

tran 10p 110n 0 10p

* off level of both gates from its rail, as in benches/predrv_bbm.sp
let off = 0.45

let supply = vecmax(v(vdd))
let middle = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply
let pg_off = supply - off
let ng_off = off
* ----------------------------------------------------------------------------
* A rises: NG must be off before PG leaves its rail; A falls: PG before NG
* ----------------------------------------------------------------------------

meas tran x15_ng_off_at when v(xx15r.ngd)=ng_off fall=1 td=5n
meas tran x15_pg_on_at  when v(xx15r.pg)=pg_off fall=1 td=5n
meas tran x15_pg_off_at when v(xx15f.pgd)=pg_off rise=1 td=30n
meas tran x15_ng_on_at  when v(xx15f.ng)=ng_off rise=1 td=30n
meas tran x30_ng_off_at when v(xx30r.ngd)=ng_off fall=1 td=5n
meas tran x30_pg_on_at  when v(xx30r.pg)=pg_off fall=1 td=5n
meas tran x30_pg_off_at when v(xx30f.pgd)=pg_off rise=1 td=30n
meas tran x30_ng_on_at  when v(xx30f.ng)=ng_off rise=1 td=30n
meas tran x01_ng_off_at when v(xx01r.ngd)=ng_off fall=1 td=5n
meas tran x01_pg_on_at  when v(xx01r.pg)=pg_off fall=1 td=5n
meas tran x01_pg_off_at when v(xx01f.pgd)=pg_off rise=1 td=30n
meas tran x01_ng_on_at  when v(xx01f.ng)=ng_off rise=1 td=30n
meas tran n15_ng_off_at when v(xn15r.ngd)=ng_off fall=1 td=5n
meas tran n15_pg_on_at  when v(xn15r.pg)=pg_off fall=1 td=5n
meas tran n15_pg_off_at when v(xn15f.pgd)=pg_off rise=1 td=30n
meas tran n15_ng_on_at  when v(xn15f.ng)=ng_off rise=1 td=30n
meas tran n01_ng_off_at when v(xn01r.ngd)=ng_off fall=1 td=5n
meas tran n01_pg_on_at  when v(xn01r.pg)=pg_off fall=1 td=5n
meas tran n01_pg_off_at when v(xn01f.pgd)=pg_off rise=1 td=30n
meas tran n01_ng_on_at  when v(xn01f.ng)=ng_off rise=1 td=30n

let x15_rise_margin_ps = (x15_pg_on_at - x15_ng_off_at)*1e12
let x15_fall_margin_ps = (x15_ng_on_at - x15_pg_off_at)*1e12
let x30_rise_margin_ps = (x30_pg_on_at - x30_ng_off_at)*1e12
let x30_fall_margin_ps = (x30_ng_on_at - x30_pg_off_at)*1e12
let x01_rise_margin_ps = (x01_pg_on_at - x01_ng_off_at)*1e12
let x01_fall_margin_ps = (x01_ng_on_at - x01_pg_off_at)*1e12
let n15_rise_margin_ps = (n15_pg_on_at - n15_ng_off_at)*1e12
let n15_fall_margin_ps = (n15_ng_on_at - n15_pg_off_at)*1e12
let n01_rise_margin_ps = (n01_pg_on_at - n01_ng_off_at)*1e12
let n01_fall_margin_ps = (n01_ng_on_at - n01_pg_off_at)*1e12

* ----------------------------------------------------------------------------
* Held-off gate while PAD moves, and while EN moves
* ----------------------------------------------------------------------------

meas tran x15_pad_rise_at when v(pad_x15r)=low  rise=1 td=5n
meas tran x15_pad_fall_at when v(pad_x15f)=high fall=1 td=30n
meas tran x30_pad_rise_at when v(pad_x30r)=low  rise=1 td=5n
meas tran x30_pad_fall_at when v(pad_x30f)=high fall=1 td=30n
meas tran x01_pad_rise_at when v(pad_x01r)=low  rise=1 td=5n
meas tran x01_pad_fall_at when v(pad_x01f)=high fall=1 td=30n
let x15_ng_kick_v = vecmax(abs(v(xx15r.ngd)) * (time ge x15_pad_rise_at) * (time le 30n))
let x15_pg_kick_v = vecmax(abs(supply - v(xx15f.pgd)) * (time ge x15_pad_fall_at) * (time le 55n))
let x30_ng_kick_v = vecmax(abs(v(xx30r.ngd)) * (time ge x30_pad_rise_at) * (time le 30n))
let x30_pg_kick_v = vecmax(abs(supply - v(xx30f.pgd)) * (time ge x30_pad_fall_at) * (time le 55n))
let x01_ng_kick_v = vecmax(abs(v(xx01r.ngd)) * (time ge x01_pad_rise_at) * (time le 30n))
let x01_pg_kick_v = vecmax(abs(supply - v(xx01f.pgd)) * (time ge x01_pad_fall_at) * (time le 55n))

* EN low with A low, enable with A low (NG turns on, PG must stay off), then
* EN low with A high, enable with A high (PG turns on, NG must stay off)
let x15_en_pg_kick_v = vecmax(abs(supply - v(xx15.pgd)) * (time ge 55n) * (time le 80n))
let x15_en_ng_kick_v = vecmax(abs(v(xx15.ngd)) * (time ge 91n) * (time le 110n))
let x30_en_pg_kick_v = vecmax(abs(supply - v(xx30.pgd)) * (time ge 55n) * (time le 80n))
let x30_en_ng_kick_v = vecmax(abs(v(xx30.ngd)) * (time ge 91n) * (time le 110n))

* disable: both gates off after EN falls, in ns from the EN edge
meas tran x15_disable_ng when v(xx15.ngd)=ng_off fall=1 td=55n
meas tran x15_disable_pg when v(xx15.pgd)=pg_off rise=1 td=90n
let x15_disable_ng_ns = (x15_disable_ng - 55n)*1e9
let x15_disable_pg_ns = (x15_disable_pg - 90n)*1e9

* ----------------------------------------------------------------------------
* Overlap and shoot-through, as in benches/predrv_bbm.sp
* ----------------------------------------------------------------------------

let x15r_both = (v(xx15r.ngd) gt ng_off) * (v(xx15r.pg) lt pg_off)
let x15f_both = (v(xx15f.ng) gt ng_off) * (v(xx15f.pgd) lt pg_off)
meas tran x15r_both_s integ x15r_both from=4n to=110n
meas tran x15f_both_s integ x15f_both from=4n to=110n
let x15_overlap_ps = (x15r_both_s + x15f_both_s)*1e12
let x15_rise_pin = i(v.xx15r.vss_pin) * x15r_both
let x15_fall_pin = i(v.xx15f.vdd_pin) * x15f_both
meas tran x15_q_rise integ x15_rise_pin from=5n to=30n
meas tran x15_q_fall integ x15_fall_pin from=30n to=55n
let x15_shoot_rise_fc = x15_q_rise*1e15
let x15_shoot_fall_fc = x15_q_fall*1e15
let x30r_both = (v(xx30r.ngd) gt ng_off) * (v(xx30r.pg) lt pg_off)
let x30f_both = (v(xx30f.ng) gt ng_off) * (v(xx30f.pgd) lt pg_off)
meas tran x30r_both_s integ x30r_both from=4n to=110n
meas tran x30f_both_s integ x30f_both from=4n to=110n
let x30_overlap_ps = (x30r_both_s + x30f_both_s)*1e12
let x30_rise_pin = i(v.xx30r.vss_pin) * x30r_both
let x30_fall_pin = i(v.xx30f.vdd_pin) * x30f_both
meas tran x30_q_rise integ x30_rise_pin from=5n to=30n
meas tran x30_q_fall integ x30_fall_pin from=30n to=55n
let x30_shoot_rise_fc = x30_q_rise*1e15
let x30_shoot_fall_fc = x30_q_fall*1e15
let x01r_both = (v(xx01r.ngd) gt ng_off) * (v(xx01r.pg) lt pg_off)
let x01f_both = (v(xx01f.ng) gt ng_off) * (v(xx01f.pgd) lt pg_off)
meas tran x01r_both_s integ x01r_both from=4n to=110n
meas tran x01f_both_s integ x01f_both from=4n to=110n
let x01_overlap_ps = (x01r_both_s + x01f_both_s)*1e12
let x01_rise_pin = i(v.xx01r.vss_pin) * x01r_both
let x01_fall_pin = i(v.xx01f.vdd_pin) * x01f_both
meas tran x01_q_rise integ x01_rise_pin from=5n to=30n
meas tran x01_q_fall integ x01_fall_pin from=30n to=55n
let x01_shoot_rise_fc = x01_q_rise*1e15
let x01_shoot_fall_fc = x01_q_fall*1e15

* ----------------------------------------------------------------------------
* A to PAD delay and PAD transitions, 50 % and 10 to 90 %, in ns
* ----------------------------------------------------------------------------

meas tran x15_rise_delay trig v(a) val=middle rise=1 targ v(pad_x15) val=middle rise=1
meas tran x15_fall_delay trig v(a) val=middle fall=1 targ v(pad_x15) val=middle fall=1
meas tran x15_rise_slew  trig v(pad_x15) val=low  rise=1 targ v(pad_x15) val=high rise=1
meas tran x15_fall_slew  trig v(pad_x15) val=high fall=1 targ v(pad_x15) val=low  fall=1
meas tran x30_rise_delay trig v(a) val=middle rise=1 targ v(pad_x30) val=middle rise=1
meas tran x30_fall_delay trig v(a) val=middle fall=1 targ v(pad_x30) val=middle fall=1
meas tran x30_rise_slew  trig v(pad_x30) val=low  rise=1 targ v(pad_x30) val=high rise=1
meas tran x30_fall_slew  trig v(pad_x30) val=high fall=1 targ v(pad_x30) val=low  fall=1
let x15_rise_delay_ns = x15_rise_delay*1e9
let x15_fall_delay_ns = x15_fall_delay*1e9
let x15_rise_slew_ns = x15_rise_slew*1e9
let x15_fall_slew_ns = x15_fall_slew*1e9
let x30_rise_delay_ns = x30_rise_delay*1e9
let x30_fall_delay_ns = x30_fall_delay*1e9
let x30_rise_slew_ns = x30_rise_slew*1e9
let x30_fall_slew_ns = x30_fall_slew*1e9

print x15_rise_margin_ps x30_rise_margin_ps x01_rise_margin_ps n15_rise_margin_ps n01_rise_margin_ps
print x15_fall_margin_ps x30_fall_margin_ps x01_fall_margin_ps n15_fall_margin_ps n01_fall_margin_ps
print x15_ng_kick_v x15_pg_kick_v x30_ng_kick_v x30_pg_kick_v x01_ng_kick_v x01_pg_kick_v
print x15_en_pg_kick_v x15_en_ng_kick_v x30_en_pg_kick_v x30_en_ng_kick_v
print x15_disable_ng_ns x15_disable_pg_ns
print x15_overlap_ps x30_overlap_ps x01_overlap_ps
print x15_shoot_rise_fc x15_shoot_fall_fc x30_shoot_rise_fc x30_shoot_fall_fc x01_shoot_rise_fc x01_shoot_fall_fc
print x15_rise_delay_ns x15_fall_delay_ns x15_rise_slew_ns x15_fall_slew_ns
print x30_rise_delay_ns x30_fall_delay_ns x30_rise_slew_ns x30_fall_slew_ns

* ----------------------------------------------------------------------------
* Off level against the on current, in percent
* ----------------------------------------------------------------------------

* the sweeps make plots of their own, so the levels go over as variables
set top = $&supply
set n_level = $&ng_off
set p_level = $&pg_off

dc vgn 0 $top 0.01
meas dc n_at_off find i(vpad_n) at=$n_level
let n_on = vecmax(abs(i(vpad_n)))
let n_off_pct = 100*abs(n_at_off)/n_on
print n_off_pct

dc vgp 0 $top 0.01
meas dc p_at_off find i(vpad_p) at=$p_level
let p_on = vecmax(abs(i(vpad_p)))
let p_off_pct = 100*abs(p_at_off)/p_on
print p_off_pct
.endc

.end
