FOLIO PREDRV_X2 break before make into OUTDRV_S_30MA and OUTDRV_T_30MA
* ----------------------------------------------------------------------------
* predrv_x2_bbm.sp: PREDRV_X2 gate order, shoot-through and delay into the 30 mA drivers
* ----------------------------------------------------------------------------

* iteration bound of the operating point, with no stepping fallback
.options itl1=300 gminsteps=0 srcsteps=0

* Route between PREDRV_X2 and the driver, as in benches/predrv_bbm.sp: the copies
* that judge the order put the longest path on the outgoing gate and none on the
* incoming one, the copies that give delay, transition and the EN figures route_r
* on both. The longest path is the 120 ohm route bound, PREDRV_X2's Metal2 pin of
* that gate from end to end, and the driver's comb from its pin to the farthest
* gate, rounded up to 0.1 ohm.
.param route_block = 120
.param pin_pg      = 29.1
.param pin_ng      = 15.3
.param comb_s30_pg = 38.5
.param comb_s30_ng = 23.4
.param comb_t30_pg = 38.9
.param comb_t30_ng = 24.3
.param route_r     = 150

* Supplies, A and EN as in benches/predrv_bbm.sp
VDD  vdd  0 dc 0 pwl(0 0 1n {vdd})
VDDO vddo 0 {vdd}
VSS  vss  0 0
VA   a   0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
VEN  en  0 pwl(0 0 1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd}
+              90n {vdd} 90.1n 0 100n 0 100.1n {vdd})

* ----------------------------------------------------------------------------
* PREDRV_X2, route and driver
* ----------------------------------------------------------------------------

* The driver's supply pins are fed through 0 V sources, for the shoot-through.
.subckt BBM_S a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_S_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S

.subckt BBM_T a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_T_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T

* the longest path on NG, outgoing when A rises, and on PG, outgoing when A falls
.subckt BBM_S_R a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RNG  ng  ngd {route_block + pin_ng + comb_s30_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_S_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S_R

.subckt BBM_S_F a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route_block + pin_pg + comb_s30_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_S_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S_F

.subckt BBM_T_R a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RNG  ng  ngd {route_block + pin_ng + comb_t30_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_T_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T_R

.subckt BBM_T_F a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV_X2
RPG  pg  pgd {route_block + pin_pg + comb_t30_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_T_30MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T_F

* order, kicks and shoot-through, at the kit's 15 pF and 30 pF and at 0.1 pF
XS15R a en pad_s15r vdd vss BBM_S_R cload=15p
XS15F a en pad_s15f vdd vss BBM_S_F cload=15p
XS30R a en pad_s30r vdd vss BBM_S_R cload=30p
XS30F a en pad_s30f vdd vss BBM_S_F cload=30p
XS01R a en pad_s01r vdd vss BBM_S_R cload=0.1p
XS01F a en pad_s01f vdd vss BBM_S_F cload=0.1p
XT15R a en pad_t15r vdd vss BBM_T_R cload=15p
XT15F a en pad_t15f vdd vss BBM_T_F cload=15p
XT30R a en pad_t30r vdd vss BBM_T_R cload=30p
XT30F a en pad_t30f vdd vss BBM_T_F cload=30p
XT01R a en pad_t01r vdd vss BBM_T_R cload=0.1p
XT01F a en pad_t01f vdd vss BBM_T_F cload=0.1p

* delay, transition and EN
XS15 a en pad_s15 vdd vss BBM_S cload=15p
XS30 a en pad_s30 vdd vss BBM_S cload=30p
XT15 a en pad_t15 vdd vss BBM_T cload=15p
XT30 a en pad_t30 vdd vss BBM_T cload=30p

* ----------------------------------------------------------------------------
* Off level
* ----------------------------------------------------------------------------

* Each device of OUTDRV_S_30MA alone, the other held off, PAD at the far rail.
* OUTDRV_T_30MA holds fingers of the same widths.
VGN    gate_n 0 0
VPAD_N pad_n  0 {vdd}
XOFF_N vddo gate_n pad_n vddo vss OUTDRV_S_30MA
VGP    gate_p 0 {vdd}
VPAD_P pad_p  0 0
XOFF_P gate_p vss pad_p vddo vss OUTDRV_S_30MA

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

meas tran s15_ng_off_at when v(xs15r.ngd)=ng_off fall=1 td=5n
meas tran s15_pg_on_at  when v(xs15r.pg)=pg_off  fall=1 td=5n
meas tran s15_pg_off_at when v(xs15f.pgd)=pg_off rise=1 td=30n
meas tran s15_ng_on_at  when v(xs15f.ng)=ng_off  rise=1 td=30n
meas tran s30_ng_off_at when v(xs30r.ngd)=ng_off fall=1 td=5n
meas tran s30_pg_on_at  when v(xs30r.pg)=pg_off  fall=1 td=5n
meas tran s30_pg_off_at when v(xs30f.pgd)=pg_off rise=1 td=30n
meas tran s30_ng_on_at  when v(xs30f.ng)=ng_off  rise=1 td=30n
meas tran s01_ng_off_at when v(xs01r.ngd)=ng_off fall=1 td=5n
meas tran s01_pg_on_at  when v(xs01r.pg)=pg_off  fall=1 td=5n
meas tran s01_pg_off_at when v(xs01f.pgd)=pg_off rise=1 td=30n
meas tran s01_ng_on_at  when v(xs01f.ng)=ng_off  rise=1 td=30n
meas tran t15_ng_off_at when v(xt15r.ngd)=ng_off fall=1 td=5n
meas tran t15_pg_on_at  when v(xt15r.pg)=pg_off  fall=1 td=5n
meas tran t15_pg_off_at when v(xt15f.pgd)=pg_off rise=1 td=30n
meas tran t15_ng_on_at  when v(xt15f.ng)=ng_off  rise=1 td=30n
meas tran t30_ng_off_at when v(xt30r.ngd)=ng_off fall=1 td=5n
meas tran t30_pg_on_at  when v(xt30r.pg)=pg_off  fall=1 td=5n
meas tran t30_pg_off_at when v(xt30f.pgd)=pg_off rise=1 td=30n
meas tran t30_ng_on_at  when v(xt30f.ng)=ng_off  rise=1 td=30n
meas tran t01_ng_off_at when v(xt01r.ngd)=ng_off fall=1 td=5n
meas tran t01_pg_on_at  when v(xt01r.pg)=pg_off  fall=1 td=5n
meas tran t01_pg_off_at when v(xt01f.pgd)=pg_off rise=1 td=30n
meas tran t01_ng_on_at  when v(xt01f.ng)=ng_off  rise=1 td=30n

let s15_rise_margin_ps = (s15_pg_on_at - s15_ng_off_at)*1e12
let s15_fall_margin_ps = (s15_ng_on_at - s15_pg_off_at)*1e12
let s30_rise_margin_ps = (s30_pg_on_at - s30_ng_off_at)*1e12
let s30_fall_margin_ps = (s30_ng_on_at - s30_pg_off_at)*1e12
let s01_rise_margin_ps = (s01_pg_on_at - s01_ng_off_at)*1e12
let s01_fall_margin_ps = (s01_ng_on_at - s01_pg_off_at)*1e12
let t15_rise_margin_ps = (t15_pg_on_at - t15_ng_off_at)*1e12
let t15_fall_margin_ps = (t15_ng_on_at - t15_pg_off_at)*1e12
let t30_rise_margin_ps = (t30_pg_on_at - t30_ng_off_at)*1e12
let t30_fall_margin_ps = (t30_ng_on_at - t30_pg_off_at)*1e12
let t01_rise_margin_ps = (t01_pg_on_at - t01_ng_off_at)*1e12
let t01_fall_margin_ps = (t01_ng_on_at - t01_pg_off_at)*1e12

* ----------------------------------------------------------------------------
* Held-off gate while PAD moves, and while EN moves
* ----------------------------------------------------------------------------

meas tran s15_pad_rise_at when v(pad_s15r)=low  rise=1 td=5n
meas tran s15_pad_fall_at when v(pad_s15f)=high fall=1 td=30n
meas tran s30_pad_rise_at when v(pad_s30r)=low  rise=1 td=5n
meas tran s30_pad_fall_at when v(pad_s30f)=high fall=1 td=30n
meas tran s01_pad_rise_at when v(pad_s01r)=low  rise=1 td=5n
meas tran s01_pad_fall_at when v(pad_s01f)=high fall=1 td=30n
meas tran t15_pad_rise_at when v(pad_t15r)=low  rise=1 td=5n
meas tran t15_pad_fall_at when v(pad_t15f)=high fall=1 td=30n
meas tran t30_pad_rise_at when v(pad_t30r)=low  rise=1 td=5n
meas tran t30_pad_fall_at when v(pad_t30f)=high fall=1 td=30n
meas tran t01_pad_rise_at when v(pad_t01r)=low  rise=1 td=5n
meas tran t01_pad_fall_at when v(pad_t01f)=high fall=1 td=30n
let s15_ng_kick_v = vecmax(abs(v(xs15r.ngd)) * (time ge s15_pad_rise_at) * (time le 30n))
let s15_pg_kick_v = vecmax(abs(supply - v(xs15f.pgd)) * (time ge s15_pad_fall_at) * (time le 55n))
let s30_ng_kick_v = vecmax(abs(v(xs30r.ngd)) * (time ge s30_pad_rise_at) * (time le 30n))
let s30_pg_kick_v = vecmax(abs(supply - v(xs30f.pgd)) * (time ge s30_pad_fall_at) * (time le 55n))
let s01_ng_kick_v = vecmax(abs(v(xs01r.ngd)) * (time ge s01_pad_rise_at) * (time le 30n))
let s01_pg_kick_v = vecmax(abs(supply - v(xs01f.pgd)) * (time ge s01_pad_fall_at) * (time le 55n))
let t15_ng_kick_v = vecmax(abs(v(xt15r.ngd)) * (time ge t15_pad_rise_at) * (time le 30n))
let t15_pg_kick_v = vecmax(abs(supply - v(xt15f.pgd)) * (time ge t15_pad_fall_at) * (time le 55n))
let t30_ng_kick_v = vecmax(abs(v(xt30r.ngd)) * (time ge t30_pad_rise_at) * (time le 30n))
let t30_pg_kick_v = vecmax(abs(supply - v(xt30f.pgd)) * (time ge t30_pad_fall_at) * (time le 55n))
let t01_ng_kick_v = vecmax(abs(v(xt01r.ngd)) * (time ge t01_pad_rise_at) * (time le 30n))
let t01_pg_kick_v = vecmax(abs(supply - v(xt01f.pgd)) * (time ge t01_pad_fall_at) * (time le 55n))

* EN low with A low, enable with A low (NG turns on, PG must stay off), then
* EN low with A high, enable with A high (PG turns on, NG must stay off)
let s15_en_pg_kick_v = vecmax(abs(supply - v(xs15.pgd)) * (time ge 55n) * (time le 80n))
let s15_en_ng_kick_v = vecmax(abs(v(xs15.ngd)) * (time ge 91n) * (time le 110n))
let s30_en_pg_kick_v = vecmax(abs(supply - v(xs30.pgd)) * (time ge 55n) * (time le 80n))
let s30_en_ng_kick_v = vecmax(abs(v(xs30.ngd)) * (time ge 91n) * (time le 110n))
let t15_en_pg_kick_v = vecmax(abs(supply - v(xt15.pgd)) * (time ge 55n) * (time le 80n))
let t15_en_ng_kick_v = vecmax(abs(v(xt15.ngd)) * (time ge 91n) * (time le 110n))
let t30_en_pg_kick_v = vecmax(abs(supply - v(xt30.pgd)) * (time ge 55n) * (time le 80n))
let t30_en_ng_kick_v = vecmax(abs(v(xt30.ngd)) * (time ge 91n) * (time le 110n))

* disable: both gates off after EN falls, in ns from the EN edge
meas tran s15_disable_ng when v(xs15.ngd)=ng_off fall=1 td=55n
meas tran s15_disable_pg when v(xs15.pgd)=pg_off rise=1 td=90n
meas tran t15_disable_ng when v(xt15.ngd)=ng_off fall=1 td=55n
meas tran t15_disable_pg when v(xt15.pgd)=pg_off rise=1 td=90n
let s15_disable_ng_ns = (s15_disable_ng - 55n)*1e9
let s15_disable_pg_ns = (s15_disable_pg - 90n)*1e9
let t15_disable_ng_ns = (t15_disable_ng - 55n)*1e9
let t15_disable_pg_ns = (t15_disable_pg - 90n)*1e9

* ----------------------------------------------------------------------------
* Overlap and shoot-through, as in benches/predrv_bbm.sp
* ----------------------------------------------------------------------------

let s15r_both = (v(xs15r.ngd) gt ng_off) * (v(xs15r.pg) lt pg_off)
let s15f_both = (v(xs15f.ng) gt ng_off) * (v(xs15f.pgd) lt pg_off)
let s30r_both = (v(xs30r.ngd) gt ng_off) * (v(xs30r.pg) lt pg_off)
let s30f_both = (v(xs30f.ng) gt ng_off) * (v(xs30f.pgd) lt pg_off)
let s01r_both = (v(xs01r.ngd) gt ng_off) * (v(xs01r.pg) lt pg_off)
let s01f_both = (v(xs01f.ng) gt ng_off) * (v(xs01f.pgd) lt pg_off)
let t15r_both = (v(xt15r.ngd) gt ng_off) * (v(xt15r.pg) lt pg_off)
let t15f_both = (v(xt15f.ng) gt ng_off) * (v(xt15f.pgd) lt pg_off)
let t30r_both = (v(xt30r.ngd) gt ng_off) * (v(xt30r.pg) lt pg_off)
let t30f_both = (v(xt30f.ng) gt ng_off) * (v(xt30f.pgd) lt pg_off)
let t01r_both = (v(xt01r.ngd) gt ng_off) * (v(xt01r.pg) lt pg_off)
let t01f_both = (v(xt01f.ng) gt ng_off) * (v(xt01f.pgd) lt pg_off)
meas tran s15r_both_s integ s15r_both from=4n to=110n
meas tran s15f_both_s integ s15f_both from=4n to=110n
meas tran s30r_both_s integ s30r_both from=4n to=110n
meas tran s30f_both_s integ s30f_both from=4n to=110n
meas tran s01r_both_s integ s01r_both from=4n to=110n
meas tran s01f_both_s integ s01f_both from=4n to=110n
meas tran t15r_both_s integ t15r_both from=4n to=110n
meas tran t15f_both_s integ t15f_both from=4n to=110n
meas tran t30r_both_s integ t30r_both from=4n to=110n
meas tran t30f_both_s integ t30f_both from=4n to=110n
meas tran t01r_both_s integ t01r_both from=4n to=110n
meas tran t01f_both_s integ t01f_both from=4n to=110n
let s15_overlap_ps = (s15r_both_s + s15f_both_s)*1e12
let s30_overlap_ps = (s30r_both_s + s30f_both_s)*1e12
let s01_overlap_ps = (s01r_both_s + s01f_both_s)*1e12
let t15_overlap_ps = (t15r_both_s + t15f_both_s)*1e12
let t30_overlap_ps = (t30r_both_s + t30f_both_s)*1e12
let t01_overlap_ps = (t01r_both_s + t01f_both_s)*1e12
let s15_rise_pin = i(v.xs15r.vss_pin) * s15r_both
let s15_fall_pin = i(v.xs15f.vdd_pin) * s15f_both
let s30_rise_pin = i(v.xs30r.vss_pin) * s30r_both
let s30_fall_pin = i(v.xs30f.vdd_pin) * s30f_both
let s01_rise_pin = i(v.xs01r.vss_pin) * s01r_both
let s01_fall_pin = i(v.xs01f.vdd_pin) * s01f_both
let t15_rise_pin = i(v.xt15r.vss_pin) * t15r_both
let t15_fall_pin = i(v.xt15f.vdd_pin) * t15f_both
let t30_rise_pin = i(v.xt30r.vss_pin) * t30r_both
let t30_fall_pin = i(v.xt30f.vdd_pin) * t30f_both
let t01_rise_pin = i(v.xt01r.vss_pin) * t01r_both
let t01_fall_pin = i(v.xt01f.vdd_pin) * t01f_both
meas tran s15_q_rise integ s15_rise_pin from=5n  to=30n
meas tran s15_q_fall integ s15_fall_pin from=30n to=55n
meas tran s30_q_rise integ s30_rise_pin from=5n  to=30n
meas tran s30_q_fall integ s30_fall_pin from=30n to=55n
meas tran s01_q_rise integ s01_rise_pin from=5n  to=30n
meas tran s01_q_fall integ s01_fall_pin from=30n to=55n
meas tran t15_q_rise integ t15_rise_pin from=5n  to=30n
meas tran t15_q_fall integ t15_fall_pin from=30n to=55n
meas tran t30_q_rise integ t30_rise_pin from=5n  to=30n
meas tran t30_q_fall integ t30_fall_pin from=30n to=55n
meas tran t01_q_rise integ t01_rise_pin from=5n  to=30n
meas tran t01_q_fall integ t01_fall_pin from=30n to=55n
let s15_shoot_rise_fc = s15_q_rise*1e15
let s15_shoot_fall_fc = s15_q_fall*1e15
let s30_shoot_rise_fc = s30_q_rise*1e15
let s30_shoot_fall_fc = s30_q_fall*1e15
let s01_shoot_rise_fc = s01_q_rise*1e15
let s01_shoot_fall_fc = s01_q_fall*1e15
let t15_shoot_rise_fc = t15_q_rise*1e15
let t15_shoot_fall_fc = t15_q_fall*1e15
let t30_shoot_rise_fc = t30_q_rise*1e15
let t30_shoot_fall_fc = t30_q_fall*1e15
let t01_shoot_rise_fc = t01_q_rise*1e15
let t01_shoot_fall_fc = t01_q_fall*1e15

* ----------------------------------------------------------------------------
* A to PAD delay and PAD transitions, 50 % and 10 to 90 %, in ns
* ----------------------------------------------------------------------------

meas tran s15_rise_delay trig v(a) val=middle rise=1 targ v(pad_s15) val=middle rise=1
meas tran s15_fall_delay trig v(a) val=middle fall=1 targ v(pad_s15) val=middle fall=1
meas tran s15_rise_slew  trig v(pad_s15) val=low  rise=1 targ v(pad_s15) val=high rise=1
meas tran s15_fall_slew  trig v(pad_s15) val=high fall=1 targ v(pad_s15) val=low  fall=1
meas tran s30_rise_delay trig v(a) val=middle rise=1 targ v(pad_s30) val=middle rise=1
meas tran s30_fall_delay trig v(a) val=middle fall=1 targ v(pad_s30) val=middle fall=1
meas tran s30_rise_slew  trig v(pad_s30) val=low  rise=1 targ v(pad_s30) val=high rise=1
meas tran s30_fall_slew  trig v(pad_s30) val=high fall=1 targ v(pad_s30) val=low  fall=1
meas tran t15_rise_delay trig v(a) val=middle rise=1 targ v(pad_t15) val=middle rise=1
meas tran t15_fall_delay trig v(a) val=middle fall=1 targ v(pad_t15) val=middle fall=1
meas tran t15_rise_slew  trig v(pad_t15) val=low  rise=1 targ v(pad_t15) val=high rise=1
meas tran t15_fall_slew  trig v(pad_t15) val=high fall=1 targ v(pad_t15) val=low  fall=1
meas tran t30_rise_delay trig v(a) val=middle rise=1 targ v(pad_t30) val=middle rise=1
meas tran t30_fall_delay trig v(a) val=middle fall=1 targ v(pad_t30) val=middle fall=1
meas tran t30_rise_slew  trig v(pad_t30) val=low  rise=1 targ v(pad_t30) val=high rise=1
meas tran t30_fall_slew  trig v(pad_t30) val=high fall=1 targ v(pad_t30) val=low  fall=1
let s15_rise_delay_ns = s15_rise_delay*1e9
let s15_fall_delay_ns = s15_fall_delay*1e9
let s15_rise_slew_ns  = s15_rise_slew*1e9
let s15_fall_slew_ns  = s15_fall_slew*1e9
let s30_rise_delay_ns = s30_rise_delay*1e9
let s30_fall_delay_ns = s30_fall_delay*1e9
let s30_rise_slew_ns  = s30_rise_slew*1e9
let s30_fall_slew_ns  = s30_fall_slew*1e9
let t15_rise_delay_ns = t15_rise_delay*1e9
let t15_fall_delay_ns = t15_fall_delay*1e9
let t15_rise_slew_ns  = t15_rise_slew*1e9
let t15_fall_slew_ns  = t15_fall_slew*1e9
let t30_rise_delay_ns = t30_rise_delay*1e9
let t30_fall_delay_ns = t30_fall_delay*1e9
let t30_rise_slew_ns  = t30_rise_slew*1e9
let t30_fall_slew_ns  = t30_fall_slew*1e9

print s15_rise_margin_ps s30_rise_margin_ps s01_rise_margin_ps
print t15_rise_margin_ps t30_rise_margin_ps t01_rise_margin_ps
print s15_fall_margin_ps s30_fall_margin_ps s01_fall_margin_ps
print t15_fall_margin_ps t30_fall_margin_ps t01_fall_margin_ps
print s15_ng_kick_v s15_pg_kick_v s30_ng_kick_v s30_pg_kick_v s01_ng_kick_v s01_pg_kick_v
print t15_ng_kick_v t15_pg_kick_v t30_ng_kick_v t30_pg_kick_v t01_ng_kick_v t01_pg_kick_v
print s15_en_pg_kick_v s15_en_ng_kick_v s30_en_pg_kick_v s30_en_ng_kick_v
print t15_en_pg_kick_v t15_en_ng_kick_v t30_en_pg_kick_v t30_en_ng_kick_v
print s15_disable_ng_ns s15_disable_pg_ns t15_disable_ng_ns t15_disable_pg_ns
print s15_overlap_ps s30_overlap_ps s01_overlap_ps t15_overlap_ps t30_overlap_ps t01_overlap_ps
print s15_shoot_rise_fc s15_shoot_fall_fc s30_shoot_rise_fc s30_shoot_fall_fc s01_shoot_rise_fc s01_shoot_fall_fc
print t15_shoot_rise_fc t15_shoot_fall_fc t30_shoot_rise_fc t30_shoot_fall_fc t01_shoot_rise_fc t01_shoot_fall_fc
print s15_rise_delay_ns s15_fall_delay_ns s15_rise_slew_ns s15_fall_slew_ns
print s30_rise_delay_ns s30_fall_delay_ns s30_rise_slew_ns s30_fall_slew_ns
print t15_rise_delay_ns t15_fall_delay_ns t15_rise_slew_ns t15_fall_slew_ns
print t30_rise_delay_ns t30_fall_delay_ns t30_rise_slew_ns t30_fall_slew_ns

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
