FOLIO PREDRV break before make into OUTDRV
* ----------------------------------------------------------------------------
* predrv_bbm.sp: PREDRV gate order, shoot-through and delay into OUTDRV
* ----------------------------------------------------------------------------

* iteration bound of the operating point, with no stepping fallback
* The six copies below take more than 100 iterations at tt.
.options itl1=300 gminsteps=0 srcsteps=0

* Route between PREDRV and the driver, each of PG and NG: 100 um of Metal2 at
* 0.2 um (0.103 ohm/sq) and four Via1 (20 ohm each) give 132 ohm, and the gate
* comb adds 20 ohm (19.5 ohm on NG in an rc extraction of OUTDRV_S). The routed
* block keeps its PG and NG routes within this. The route's capacitance is left
* out, because PREDRV senses the near end, which moves faster without it.
.param route_r = 150

* supplies
VDD  vdd 0 {vdd}
VSS  vss 0 0

* A rises at 5 ns and falls at 30 ns with EN high. EN then falls and rises with
* A low (55 and 65 ns) and with A high (90 and 100 ns). Edges take 0.1 ns.
VA   a   0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
VEN  en  0 pwl(0 {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd}
+              90n {vdd} 90.1n 0 100n 0 100.1n {vdd})

* ----------------------------------------------------------------------------
* PREDRV, route and driver
* ----------------------------------------------------------------------------

* The driver's supply pins are fed through 0 V sources, for the shoot-through.
.subckt BBM_S a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_S
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S

.subckt BBM_T a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_T
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T

* two OUTDRV_S in parallel, the gate load of the 30 mA class
.subckt BBM_D a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER1 pgd ngd pad vdd vss OUTDRV_S
XDRIVER2 pgd ngd pad vdd vss OUTDRV_S
CPAD pad 0 {cload}
.ends BBM_D

XS15 a en pad_s15 vdd vss BBM_S cload=15p
XS01 a en pad_s01 vdd vss BBM_S cload=0.1p
XT15 a en pad_t15 vdd vss BBM_T cload=15p
XT01 a en pad_t01 vdd vss BBM_T cload=0.1p
XD15 a en pad_d15 vdd vss BBM_D cload=15p
XD01 a en pad_d01 vdd vss BBM_D cload=0.1p

* ----------------------------------------------------------------------------
* Off level
* ----------------------------------------------------------------------------

* Each device of OUTDRV_S alone, the other held off, PAD at the far rail.
VGN    gate_n 0 0
VPAD_N pad_n  0 {vdd}
XOFF_N vdd gate_n pad_n vdd vss OUTDRV_S
VGP    gate_p 0 {vdd}
VPAD_P pad_p  0 0
XOFF_P gate_p vss pad_p vdd vss OUTDRV_S

* The operating point starts from A low with EN high.
.nodeset v(xs15.pg)={vdd} v(xs15.ng)={vdd} v(xs01.pg)={vdd} v(xs01.ng)={vdd}
+        v(xt15.pg)={vdd} v(xt15.ng)={vdd} v(xt01.pg)={vdd} v(xt01.ng)={vdd}
+        v(xd15.pg)={vdd} v(xd15.ng)={vdd} v(xd01.pg)={vdd} v(xd01.ng)={vdd}

.control
set num_threads = 1

* Transient op is the last op fallback and runs on time steps outside itl1.
* A zero step size turns it off.
optran 1 0 0 0 1u 0

tran 10p 110n 0 10p

* Off level of both gates, from its rail. Below it each 16 mA output device
* carries less than 0.1 % of its on current at tt, ss, ff (cold and hot), sf and
* fs, which the sweep at the end of this deck shows. At 0.5 V the hot fast
* corner passes 0.1 %, and at 0.7 V each device still carries about 50 uA at tt.
let off = 0.45

let supply = v(vdd)[0]
let middle = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply
let pg_off = supply - off
let ng_off = off

* ----------------------------------------------------------------------------
* A rises: NG must be off before PG leaves its rail
* ----------------------------------------------------------------------------

meas tran s15_ng_off_at when v(xs15.ngd)=ng_off fall=1 td=5n
meas tran s15_pg_on_at  when v(xs15.pgd)=pg_off fall=1 td=5n
meas tran s01_ng_off_at when v(xs01.ngd)=ng_off fall=1 td=5n
meas tran s01_pg_on_at  when v(xs01.pgd)=pg_off fall=1 td=5n
meas tran t15_ng_off_at when v(xt15.ngd)=ng_off fall=1 td=5n
meas tran t15_pg_on_at  when v(xt15.pgd)=pg_off fall=1 td=5n
meas tran t01_ng_off_at when v(xt01.ngd)=ng_off fall=1 td=5n
meas tran t01_pg_on_at  when v(xt01.pgd)=pg_off fall=1 td=5n
meas tran d15_ng_off_at when v(xd15.ngd)=ng_off fall=1 td=5n
meas tran d15_pg_on_at  when v(xd15.pgd)=pg_off fall=1 td=5n
meas tran d01_ng_off_at when v(xd01.ngd)=ng_off fall=1 td=5n
meas tran d01_pg_on_at  when v(xd01.pgd)=pg_off fall=1 td=5n

* ----------------------------------------------------------------------------
* A falls: PG must be off before NG leaves its rail
* ----------------------------------------------------------------------------

meas tran s15_pg_off_at when v(xs15.pgd)=pg_off rise=1 td=30n
meas tran s15_ng_on_at  when v(xs15.ngd)=ng_off rise=1 td=30n
meas tran s01_pg_off_at when v(xs01.pgd)=pg_off rise=1 td=30n
meas tran s01_ng_on_at  when v(xs01.ngd)=ng_off rise=1 td=30n
meas tran t15_pg_off_at when v(xt15.pgd)=pg_off rise=1 td=30n
meas tran t15_ng_on_at  when v(xt15.ngd)=ng_off rise=1 td=30n
meas tran t01_pg_off_at when v(xt01.pgd)=pg_off rise=1 td=30n
meas tran t01_ng_on_at  when v(xt01.ngd)=ng_off rise=1 td=30n
meas tran d15_pg_off_at when v(xd15.pgd)=pg_off rise=1 td=30n
meas tran d15_ng_on_at  when v(xd15.ngd)=ng_off rise=1 td=30n
meas tran d01_pg_off_at when v(xd01.pgd)=pg_off rise=1 td=30n
meas tran d01_ng_on_at  when v(xd01.ngd)=ng_off rise=1 td=30n

* margins in ps
let s15_rise_margin_ps = (s15_pg_on_at - s15_ng_off_at)*1e12
let s01_rise_margin_ps = (s01_pg_on_at - s01_ng_off_at)*1e12
let t15_rise_margin_ps = (t15_pg_on_at - t15_ng_off_at)*1e12
let t01_rise_margin_ps = (t01_pg_on_at - t01_ng_off_at)*1e12
let d15_rise_margin_ps = (d15_pg_on_at - d15_ng_off_at)*1e12
let d01_rise_margin_ps = (d01_pg_on_at - d01_ng_off_at)*1e12
let s15_fall_margin_ps = (s15_ng_on_at - s15_pg_off_at)*1e12
let s01_fall_margin_ps = (s01_ng_on_at - s01_pg_off_at)*1e12
let t15_fall_margin_ps = (t15_ng_on_at - t15_pg_off_at)*1e12
let t01_fall_margin_ps = (t01_ng_on_at - t01_pg_off_at)*1e12
let d15_fall_margin_ps = (d15_ng_on_at - d15_pg_off_at)*1e12
let d01_fall_margin_ps = (d01_ng_on_at - d01_pg_off_at)*1e12

* ----------------------------------------------------------------------------
* Held-off gate while PAD moves, and while EN moves
* ----------------------------------------------------------------------------

* The held-off gate is watched from the moment PAD leaves its rail to the next
* edge, so a kick that crosses the off level late or twice is seen too.
meas tran s15_pad_rise_at when v(pad_s15)=low  rise=1 td=5n
meas tran s01_pad_rise_at when v(pad_s01)=low  rise=1 td=5n
meas tran t15_pad_rise_at when v(pad_t15)=low  rise=1 td=5n
meas tran t01_pad_rise_at when v(pad_t01)=low  rise=1 td=5n
meas tran s15_pad_fall_at when v(pad_s15)=high fall=1 td=30n
meas tran s01_pad_fall_at when v(pad_s01)=high fall=1 td=30n
meas tran t15_pad_fall_at when v(pad_t15)=high fall=1 td=30n
meas tran t01_pad_fall_at when v(pad_t01)=high fall=1 td=30n
let s15_ng_kick_v = vecmax(abs(v(xs15.ngd)) * (time ge s15_pad_rise_at) * (time le 30n))
let s01_ng_kick_v = vecmax(abs(v(xs01.ngd)) * (time ge s01_pad_rise_at) * (time le 30n))
let t15_ng_kick_v = vecmax(abs(v(xt15.ngd)) * (time ge t15_pad_rise_at) * (time le 30n))
let t01_ng_kick_v = vecmax(abs(v(xt01.ngd)) * (time ge t01_pad_rise_at) * (time le 30n))
let s15_pg_kick_v = vecmax(abs(supply - v(xs15.pgd)) * (time ge s15_pad_fall_at) * (time le 55n))
let s01_pg_kick_v = vecmax(abs(supply - v(xs01.pgd)) * (time ge s01_pad_fall_at) * (time le 55n))
let t15_pg_kick_v = vecmax(abs(supply - v(xt15.pgd)) * (time ge t15_pad_fall_at) * (time le 55n))
let t01_pg_kick_v = vecmax(abs(supply - v(xt01.pgd)) * (time ge t01_pad_fall_at) * (time le 55n))

* EN low with A low, enable with A low (NG turns on, PG must stay off), then
* EN low with A high, enable with A high (PG turns on, NG must stay off)
let s01_en_pg_kick_v = vecmax(abs(supply - v(xs01.pgd)) * (time ge 55n) * (time le 80n))
let s01_en_ng_kick_v = vecmax(abs(v(xs01.ngd)) * (time ge 91n) * (time le 110n))
let s15_en_pg_kick_v = vecmax(abs(supply - v(xs15.pgd)) * (time ge 55n) * (time le 80n))
let s15_en_ng_kick_v = vecmax(abs(v(xs15.ngd)) * (time ge 91n) * (time le 110n))

* disable: both gates off after EN falls, in ns from the EN edge
meas tran s01_disable_ng when v(xs01.ngd)=ng_off fall=1 td=55n
meas tran s01_disable_pg when v(xs01.pgd)=pg_off rise=1 td=90n
let s01_disable_ng_ns = (s01_disable_ng - 55n)*1e9
let s01_disable_pg_ns = (s01_disable_pg - 90n)*1e9

* ----------------------------------------------------------------------------
* Overlap and shoot-through
* ----------------------------------------------------------------------------

* Both gates past their off levels at once, over the whole run, in ps, and the
* charge in the supply pin of the outgoing device while they are, per A edge,
* in fC. The outgoing device carries the incoming one's current then, while the
* PAD it holds has barely moved.
let s15_both = (v(xs15.ngd) gt ng_off) * (v(xs15.pgd) lt pg_off)
let s01_both = (v(xs01.ngd) gt ng_off) * (v(xs01.pgd) lt pg_off)
let t15_both = (v(xt15.ngd) gt ng_off) * (v(xt15.pgd) lt pg_off)
let t01_both = (v(xt01.ngd) gt ng_off) * (v(xt01.pgd) lt pg_off)
let d15_both = (v(xd15.ngd) gt ng_off) * (v(xd15.pgd) lt pg_off)
let d01_both = (v(xd01.ngd) gt ng_off) * (v(xd01.pgd) lt pg_off)
meas tran s15_both_s integ s15_both from=0 to=110n
meas tran s01_both_s integ s01_both from=0 to=110n
meas tran t15_both_s integ t15_both from=0 to=110n
meas tran t01_both_s integ t01_both from=0 to=110n
meas tran d15_both_s integ d15_both from=0 to=110n
meas tran d01_both_s integ d01_both from=0 to=110n
let s15_overlap_ps = s15_both_s*1e12
let s01_overlap_ps = s01_both_s*1e12
let t15_overlap_ps = t15_both_s*1e12
let t01_overlap_ps = t01_both_s*1e12
let d15_overlap_ps = d15_both_s*1e12
let d01_overlap_ps = d01_both_s*1e12
let s15_rise_pin = i(v.xs15.vss_pin) * s15_both
let s15_fall_pin = i(v.xs15.vdd_pin) * s15_both
let s01_rise_pin = i(v.xs01.vss_pin) * s01_both
let s01_fall_pin = i(v.xs01.vdd_pin) * s01_both
let t15_rise_pin = i(v.xt15.vss_pin) * t15_both
let t15_fall_pin = i(v.xt15.vdd_pin) * t15_both
let t01_rise_pin = i(v.xt01.vss_pin) * t01_both
let t01_fall_pin = i(v.xt01.vdd_pin) * t01_both
meas tran s15_q_rise integ s15_rise_pin from=5n to=30n
meas tran s15_q_fall integ s15_fall_pin from=30n to=55n
meas tran s01_q_rise integ s01_rise_pin from=5n to=30n
meas tran s01_q_fall integ s01_fall_pin from=30n to=55n
meas tran t15_q_rise integ t15_rise_pin from=5n to=30n
meas tran t15_q_fall integ t15_fall_pin from=30n to=55n
meas tran t01_q_rise integ t01_rise_pin from=5n to=30n
meas tran t01_q_fall integ t01_fall_pin from=30n to=55n
let s15_shoot_rise_fc = s15_q_rise*1e15
let s15_shoot_fall_fc = s15_q_fall*1e15
let s01_shoot_rise_fc = s01_q_rise*1e15
let s01_shoot_fall_fc = s01_q_fall*1e15
let t15_shoot_rise_fc = t15_q_rise*1e15
let t15_shoot_fall_fc = t15_q_fall*1e15
let t01_shoot_rise_fc = t01_q_rise*1e15
let t01_shoot_fall_fc = t01_q_fall*1e15

* ----------------------------------------------------------------------------
* A to PAD delay and PAD transitions, 50 % and 10 to 90 %, in ns
* ----------------------------------------------------------------------------

meas tran s15_rise_delay trig v(a) val=middle rise=1 targ v(pad_s15) val=middle rise=1
meas tran s15_fall_delay trig v(a) val=middle fall=1 targ v(pad_s15) val=middle fall=1
meas tran s15_rise_slew  trig v(pad_s15) val=low  rise=1 targ v(pad_s15) val=high rise=1
meas tran s15_fall_slew  trig v(pad_s15) val=high fall=1 targ v(pad_s15) val=low  fall=1
meas tran t15_rise_delay trig v(a) val=middle rise=1 targ v(pad_t15) val=middle rise=1
meas tran t15_fall_delay trig v(a) val=middle fall=1 targ v(pad_t15) val=middle fall=1
meas tran t15_rise_slew  trig v(pad_t15) val=low  rise=1 targ v(pad_t15) val=high rise=1
meas tran t15_fall_slew  trig v(pad_t15) val=high fall=1 targ v(pad_t15) val=low  fall=1
meas tran d15_rise_delay trig v(a) val=middle rise=1 targ v(pad_d15) val=middle rise=1
meas tran d15_fall_delay trig v(a) val=middle fall=1 targ v(pad_d15) val=middle fall=1
meas tran d15_rise_slew  trig v(pad_d15) val=low  rise=1 targ v(pad_d15) val=high rise=1
meas tran d15_fall_slew  trig v(pad_d15) val=high fall=1 targ v(pad_d15) val=low  fall=1
let s15_rise_delay_ns = s15_rise_delay*1e9
let s15_fall_delay_ns = s15_fall_delay*1e9
let s15_rise_slew_ns  = s15_rise_slew*1e9
let s15_fall_slew_ns  = s15_fall_slew*1e9
let t15_rise_delay_ns = t15_rise_delay*1e9
let t15_fall_delay_ns = t15_fall_delay*1e9
let t15_rise_slew_ns  = t15_rise_slew*1e9
let t15_fall_slew_ns  = t15_fall_slew*1e9
let d15_rise_delay_ns = d15_rise_delay*1e9
let d15_fall_delay_ns = d15_fall_delay*1e9
let d15_rise_slew_ns  = d15_rise_slew*1e9
let d15_fall_slew_ns  = d15_fall_slew*1e9

print s15_rise_margin_ps s01_rise_margin_ps t15_rise_margin_ps t01_rise_margin_ps
print d15_rise_margin_ps d01_rise_margin_ps
print s15_fall_margin_ps s01_fall_margin_ps t15_fall_margin_ps t01_fall_margin_ps
print d15_fall_margin_ps d01_fall_margin_ps
print s15_ng_kick_v s01_ng_kick_v t15_ng_kick_v t01_ng_kick_v
print s15_pg_kick_v s01_pg_kick_v t15_pg_kick_v t01_pg_kick_v
print s01_en_pg_kick_v s01_en_ng_kick_v s15_en_pg_kick_v s15_en_ng_kick_v
print s01_disable_ng_ns s01_disable_pg_ns
print s15_overlap_ps s01_overlap_ps t15_overlap_ps t01_overlap_ps
print d15_overlap_ps d01_overlap_ps
print s15_shoot_rise_fc s15_shoot_fall_fc s01_shoot_rise_fc s01_shoot_fall_fc
print t15_shoot_rise_fc t15_shoot_fall_fc t01_shoot_rise_fc t01_shoot_fall_fc
print s15_rise_delay_ns s15_fall_delay_ns s15_rise_slew_ns s15_fall_slew_ns
print t15_rise_delay_ns t15_fall_delay_ns t15_rise_slew_ns t15_fall_slew_ns
print d15_rise_delay_ns d15_fall_delay_ns d15_rise_slew_ns d15_fall_slew_ns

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
