FOLIO PREDRV break before make into OUTDRV
* ----------------------------------------------------------------------------
* predrv_bbm.sp: PREDRV gate order, shoot-through and delay into OUTDRV
* ----------------------------------------------------------------------------

* iteration bound of the operating point, with no stepping fallback
.options itl1=300 gminsteps=0 srcsteps=0

* Route between PREDRV and the driver. The gate comb is distributed, so the copies
* that judge the order put the longest path on the outgoing gate and none on the
* incoming one: its nearest finger on a route of no length. The longest path is a
* route of 120 ohm, the bound of the routed block, PREDRV's own Metal2 pin of that
* gate from end to end, and the driver's comb from its pin to the farthest gate.
* The combs come from python -m folio.driver.comb on the drawn drivers, rounded up
* to 0.1 ohm, and make comb-check fails when one lies below its extraction. The
* copies that give delay, transition and the EN figures put route_r on both gates,
* the route bound with 30 ohm for the comb. The route's capacitance is left out,
* because PREDRV senses the near end, which moves faster without it.
.param route_block = 120
.param pin_pg      = 17.8
.param pin_ng      = 10.8
.param comb_s4_pg  = 17.8
.param comb_s4_ng  = 14.1
.param comb_t4_pg  = 17.1
.param comb_t4_ng  = 14.1
.param comb_s16_pg = 28.0
.param comb_s16_ng = 20.5
.param comb_t16_pg = 28.0
.param comb_t16_ng = 22.3
.param route_r     = 150

* Supplies. The copies' supply and EN rise from 0 V in the first 1 ns, and the
* supply is 0 V in every operating point and DC sweep, because thirteen copies
* at full supply did not converge at ffh within 1000 iterations, with or without
* stepping. The off-level devices have a supply of their own.
VDD  vdd  0 dc 0 pwl(0 0 1n {vdd})
VDDO vddo 0 {vdd}
VSS  vss  0 0

* A rises at 5 ns and falls at 30 ns with EN high. EN then falls and rises with
* A low (55 and 65 ns) and with A high (90 and 100 ns). Edges take 0.1 ns.
VA   a   0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
VEN  en  0 pwl(0 0 1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd}
+              90n {vdd} 90.1n 0 100n 0 100.1n {vdd})

* ----------------------------------------------------------------------------
* PREDRV, route and driver
* ----------------------------------------------------------------------------

* The driver's supply pins are fed through 0 V sources, for the shoot-through.
.subckt BBM_S a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S

.subckt BBM_T a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_T_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T

.subckt BBM_S4 a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_S_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S4

.subckt BBM_T4 a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_r}
RNG  ng  ngd {route_r}
XDRIVER pgd ngd pad vdd_pin vss_pin OUTDRV_T_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T4

* the longest path on NG, outgoing when A rises, and on PG, outgoing when A falls
.subckt BBM_S_R a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RNG  ng  ngd {route_block + pin_ng + comb_s16_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S_R

.subckt BBM_S_F a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_block + pin_pg + comb_s16_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_S_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S_F

.subckt BBM_T_R a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RNG  ng  ngd {route_block + pin_ng + comb_t16_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_T_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T_R

.subckt BBM_T_F a en pad vdd vss cload=15p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_block + pin_pg + comb_t16_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_T_16MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T_F

.subckt BBM_S4_R a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RNG  ng  ngd {route_block + pin_ng + comb_s4_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_S_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S4_R

.subckt BBM_S4_F a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_block + pin_pg + comb_s4_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_S_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_S4_F

.subckt BBM_T4_R a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RNG  ng  ngd {route_block + pin_ng + comb_t4_ng}
XDRIVER pg ngd pad vdd_pin vss_pin OUTDRV_T_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T4_R

.subckt BBM_T4_F a en pad vdd vss cload=10p
XPREDRV a en pg ng vdd vss PREDRV
RPG  pg  pgd {route_block + pin_pg + comb_t4_pg}
XDRIVER pgd ng pad vdd_pin vss_pin OUTDRV_T_4MA
VDD_PIN vdd vdd_pin 0
VSS_PIN vss_pin vss 0
CPAD pad 0 {cload}
.ends BBM_T4_F

* 16 mA: order, kicks and shoot-through
XS15R a en pad_s15r vdd vss BBM_S_R cload=15p
XS15F a en pad_s15f vdd vss BBM_S_F cload=15p
XS01R a en pad_s01r vdd vss BBM_S_R cload=0.1p
XS01F a en pad_s01f vdd vss BBM_S_F cload=0.1p
XT15R a en pad_t15r vdd vss BBM_T_R cload=15p
XT15F a en pad_t15f vdd vss BBM_T_F cload=15p
XT01R a en pad_t01r vdd vss BBM_T_R cload=0.1p
XT01F a en pad_t01f vdd vss BBM_T_F cload=0.1p

* 16 mA: delay, transition and EN
XS15 a en pad_s15 vdd vss BBM_S cload=15p
XS01 a en pad_s01 vdd vss BBM_S cload=0.1p
XT15 a en pad_t15 vdd vss BBM_T cload=15p

* 4 mA: order, kicks and shoot-through, at 10 pF, the largest load of the kit's
* 4 mA tables
XS4_10R a en pad_s4_10r vdd vss BBM_S4_R cload=10p
XS4_10F a en pad_s4_10f vdd vss BBM_S4_F cload=10p
XS4_01R a en pad_s4_01r vdd vss BBM_S4_R cload=0.1p
XS4_01F a en pad_s4_01f vdd vss BBM_S4_F cload=0.1p
XT4_10R a en pad_t4_10r vdd vss BBM_T4_R cload=10p
XT4_10F a en pad_t4_10f vdd vss BBM_T4_F cload=10p
XT4_01R a en pad_t4_01r vdd vss BBM_T4_R cload=0.1p
XT4_01F a en pad_t4_01f vdd vss BBM_T4_F cload=0.1p

* 4 mA: delay, transition and EN
XS4_10 a en pad_s4_10 vdd vss BBM_S4 cload=10p
XT4_10 a en pad_t4_10 vdd vss BBM_T4 cload=10p

* ----------------------------------------------------------------------------
* Off level
* ----------------------------------------------------------------------------

* Each device of OUTDRV_S_16MA and OUTDRV_S_4MA alone, the other held off, PAD at
* the far rail.
VGN     gate_n  0 0
VPAD_N  pad_n   0 {vdd}
VPAD_N4 pad_n4  0 {vdd}
XOFF_N  vddo gate_n pad_n  vddo vss OUTDRV_S_16MA
XOFF_N4 vddo gate_n pad_n4 vddo vss OUTDRV_S_4MA
VGP     gate_p  0 {vdd}
VPAD_P  pad_p   0 0
VPAD_P4 pad_p4  0 0
XOFF_P  gate_p vss pad_p  vddo vss OUTDRV_S_16MA
XOFF_P4 gate_p vss pad_p4 vddo vss OUTDRV_S_4MA

.control
set num_threads = 1

* Transient op is the last op fallback and runs on time steps outside itl1.
* A zero step size turns it off.
optran 1 0 0 0 1u 0

tran 10p 110n 0 10p

* Off level of both gates, from its rail. Below it each output device of the 4
* and 16 mA classes carries less than 0.1 % of its on current at tt, ss, ff (cold
* and hot), sf and fs, which the sweep at the end of this deck shows. At 0.5 V
* the hot fast corner passes 0.1 %, and at 0.7 V each 16 mA device still carries
* about 50 uA at tt.
let off = 0.45

let supply = vecmax(v(vdd))
let middle = 0.5*supply
let low    = 0.1*supply
let high   = 0.9*supply
let pg_off = supply - off
let ng_off = off

* ----------------------------------------------------------------------------
* A rises: NG must be off before PG leaves its rail
* ----------------------------------------------------------------------------

meas tran s15_ng_off_at   when v(xs15r.ngd)=ng_off   fall=1 td=5n
meas tran s15_pg_on_at    when v(xs15r.pg)=pg_off    fall=1 td=5n
meas tran s01_ng_off_at   when v(xs01r.ngd)=ng_off   fall=1 td=5n
meas tran s01_pg_on_at    when v(xs01r.pg)=pg_off    fall=1 td=5n
meas tran t15_ng_off_at   when v(xt15r.ngd)=ng_off   fall=1 td=5n
meas tran t15_pg_on_at    when v(xt15r.pg)=pg_off    fall=1 td=5n
meas tran t01_ng_off_at   when v(xt01r.ngd)=ng_off   fall=1 td=5n
meas tran t01_pg_on_at    when v(xt01r.pg)=pg_off    fall=1 td=5n
meas tran s4_10_ng_off_at when v(xs4_10r.ngd)=ng_off fall=1 td=5n
meas tran s4_10_pg_on_at  when v(xs4_10r.pg)=pg_off  fall=1 td=5n
meas tran s4_01_ng_off_at when v(xs4_01r.ngd)=ng_off fall=1 td=5n
meas tran s4_01_pg_on_at  when v(xs4_01r.pg)=pg_off  fall=1 td=5n
meas tran t4_10_ng_off_at when v(xt4_10r.ngd)=ng_off fall=1 td=5n
meas tran t4_10_pg_on_at  when v(xt4_10r.pg)=pg_off  fall=1 td=5n
meas tran t4_01_ng_off_at when v(xt4_01r.ngd)=ng_off fall=1 td=5n
meas tran t4_01_pg_on_at  when v(xt4_01r.pg)=pg_off  fall=1 td=5n

* ----------------------------------------------------------------------------
* A falls: PG must be off before NG leaves its rail
* ----------------------------------------------------------------------------

meas tran s15_pg_off_at   when v(xs15f.pgd)=pg_off   rise=1 td=30n
meas tran s15_ng_on_at    when v(xs15f.ng)=ng_off    rise=1 td=30n
meas tran s01_pg_off_at   when v(xs01f.pgd)=pg_off   rise=1 td=30n
meas tran s01_ng_on_at    when v(xs01f.ng)=ng_off    rise=1 td=30n
meas tran t15_pg_off_at   when v(xt15f.pgd)=pg_off   rise=1 td=30n
meas tran t15_ng_on_at    when v(xt15f.ng)=ng_off    rise=1 td=30n
meas tran t01_pg_off_at   when v(xt01f.pgd)=pg_off   rise=1 td=30n
meas tran t01_ng_on_at    when v(xt01f.ng)=ng_off    rise=1 td=30n
meas tran s4_10_pg_off_at when v(xs4_10f.pgd)=pg_off rise=1 td=30n
meas tran s4_10_ng_on_at  when v(xs4_10f.ng)=ng_off  rise=1 td=30n
meas tran s4_01_pg_off_at when v(xs4_01f.pgd)=pg_off rise=1 td=30n
meas tran s4_01_ng_on_at  when v(xs4_01f.ng)=ng_off  rise=1 td=30n
meas tran t4_10_pg_off_at when v(xt4_10f.pgd)=pg_off rise=1 td=30n
meas tran t4_10_ng_on_at  when v(xt4_10f.ng)=ng_off  rise=1 td=30n
meas tran t4_01_pg_off_at when v(xt4_01f.pgd)=pg_off rise=1 td=30n
meas tran t4_01_ng_on_at  when v(xt4_01f.ng)=ng_off  rise=1 td=30n

* margins in ps
let s15_rise_margin_ps   = (s15_pg_on_at - s15_ng_off_at)*1e12
let s01_rise_margin_ps   = (s01_pg_on_at - s01_ng_off_at)*1e12
let t15_rise_margin_ps   = (t15_pg_on_at - t15_ng_off_at)*1e12
let t01_rise_margin_ps   = (t01_pg_on_at - t01_ng_off_at)*1e12
let s4_10_rise_margin_ps = (s4_10_pg_on_at - s4_10_ng_off_at)*1e12
let s4_01_rise_margin_ps = (s4_01_pg_on_at - s4_01_ng_off_at)*1e12
let t4_10_rise_margin_ps = (t4_10_pg_on_at - t4_10_ng_off_at)*1e12
let t4_01_rise_margin_ps = (t4_01_pg_on_at - t4_01_ng_off_at)*1e12
let s15_fall_margin_ps   = (s15_ng_on_at - s15_pg_off_at)*1e12
let s01_fall_margin_ps   = (s01_ng_on_at - s01_pg_off_at)*1e12
let t15_fall_margin_ps   = (t15_ng_on_at - t15_pg_off_at)*1e12
let t01_fall_margin_ps   = (t01_ng_on_at - t01_pg_off_at)*1e12
let s4_10_fall_margin_ps = (s4_10_ng_on_at - s4_10_pg_off_at)*1e12
let s4_01_fall_margin_ps = (s4_01_ng_on_at - s4_01_pg_off_at)*1e12
let t4_10_fall_margin_ps = (t4_10_ng_on_at - t4_10_pg_off_at)*1e12
let t4_01_fall_margin_ps = (t4_01_ng_on_at - t4_01_pg_off_at)*1e12

* ----------------------------------------------------------------------------
* Held-off gate while PAD moves, and while EN moves
* ----------------------------------------------------------------------------

* The held-off gate is watched from the moment PAD leaves its rail to the next
* edge, so a kick that crosses the off level late or twice is seen too. It is
* watched at the driver end of the longest path.
meas tran s15_pad_rise_at   when v(pad_s15r)=low    rise=1 td=5n
meas tran s01_pad_rise_at   when v(pad_s01r)=low    rise=1 td=5n
meas tran t15_pad_rise_at   when v(pad_t15r)=low    rise=1 td=5n
meas tran t01_pad_rise_at   when v(pad_t01r)=low    rise=1 td=5n
meas tran s4_10_pad_rise_at when v(pad_s4_10r)=low  rise=1 td=5n
meas tran s4_01_pad_rise_at when v(pad_s4_01r)=low  rise=1 td=5n
meas tran t4_10_pad_rise_at when v(pad_t4_10r)=low  rise=1 td=5n
meas tran t4_01_pad_rise_at when v(pad_t4_01r)=low  rise=1 td=5n
meas tran s15_pad_fall_at   when v(pad_s15f)=high   fall=1 td=30n
meas tran s01_pad_fall_at   when v(pad_s01f)=high   fall=1 td=30n
meas tran t15_pad_fall_at   when v(pad_t15f)=high   fall=1 td=30n
meas tran t01_pad_fall_at   when v(pad_t01f)=high   fall=1 td=30n
meas tran s4_10_pad_fall_at when v(pad_s4_10f)=high fall=1 td=30n
meas tran s4_01_pad_fall_at when v(pad_s4_01f)=high fall=1 td=30n
meas tran t4_10_pad_fall_at when v(pad_t4_10f)=high fall=1 td=30n
meas tran t4_01_pad_fall_at when v(pad_t4_01f)=high fall=1 td=30n
let s15_ng_kick_v   = vecmax(abs(v(xs15r.ngd)) * (time ge s15_pad_rise_at) * (time le 30n))
let s01_ng_kick_v   = vecmax(abs(v(xs01r.ngd)) * (time ge s01_pad_rise_at) * (time le 30n))
let t15_ng_kick_v   = vecmax(abs(v(xt15r.ngd)) * (time ge t15_pad_rise_at) * (time le 30n))
let t01_ng_kick_v   = vecmax(abs(v(xt01r.ngd)) * (time ge t01_pad_rise_at) * (time le 30n))
let s4_10_ng_kick_v = vecmax(abs(v(xs4_10r.ngd)) * (time ge s4_10_pad_rise_at) * (time le 30n))
let s4_01_ng_kick_v = vecmax(abs(v(xs4_01r.ngd)) * (time ge s4_01_pad_rise_at) * (time le 30n))
let t4_10_ng_kick_v = vecmax(abs(v(xt4_10r.ngd)) * (time ge t4_10_pad_rise_at) * (time le 30n))
let t4_01_ng_kick_v = vecmax(abs(v(xt4_01r.ngd)) * (time ge t4_01_pad_rise_at) * (time le 30n))
let s15_pg_kick_v   = vecmax(abs(supply - v(xs15f.pgd)) * (time ge s15_pad_fall_at) * (time le 55n))
let s01_pg_kick_v   = vecmax(abs(supply - v(xs01f.pgd)) * (time ge s01_pad_fall_at) * (time le 55n))
let t15_pg_kick_v   = vecmax(abs(supply - v(xt15f.pgd)) * (time ge t15_pad_fall_at) * (time le 55n))
let t01_pg_kick_v   = vecmax(abs(supply - v(xt01f.pgd)) * (time ge t01_pad_fall_at) * (time le 55n))
let s4_10_pg_kick_v = vecmax(abs(supply - v(xs4_10f.pgd)) * (time ge s4_10_pad_fall_at) * (time le 55n))
let s4_01_pg_kick_v = vecmax(abs(supply - v(xs4_01f.pgd)) * (time ge s4_01_pad_fall_at) * (time le 55n))
let t4_10_pg_kick_v = vecmax(abs(supply - v(xt4_10f.pgd)) * (time ge t4_10_pad_fall_at) * (time le 55n))
let t4_01_pg_kick_v = vecmax(abs(supply - v(xt4_01f.pgd)) * (time ge t4_01_pad_fall_at) * (time le 55n))

* EN low with A low, enable with A low (NG turns on, PG must stay off), then
* EN low with A high, enable with A high (PG turns on, NG must stay off)
let s01_en_pg_kick_v   = vecmax(abs(supply - v(xs01.pgd)) * (time ge 55n) * (time le 80n))
let s01_en_ng_kick_v   = vecmax(abs(v(xs01.ngd)) * (time ge 91n) * (time le 110n))
let s15_en_pg_kick_v   = vecmax(abs(supply - v(xs15.pgd)) * (time ge 55n) * (time le 80n))
let s15_en_ng_kick_v   = vecmax(abs(v(xs15.ngd)) * (time ge 91n) * (time le 110n))
let s4_10_en_pg_kick_v = vecmax(abs(supply - v(xs4_10.pgd)) * (time ge 55n) * (time le 80n))
let s4_10_en_ng_kick_v = vecmax(abs(v(xs4_10.ngd)) * (time ge 91n) * (time le 110n))

* disable: both gates off after EN falls, in ns from the EN edge
meas tran s01_disable_ng   when v(xs01.ngd)=ng_off   fall=1 td=55n
meas tran s01_disable_pg   when v(xs01.pgd)=pg_off   rise=1 td=90n
meas tran s4_10_disable_ng when v(xs4_10.ngd)=ng_off fall=1 td=55n
meas tran s4_10_disable_pg when v(xs4_10.pgd)=pg_off rise=1 td=90n
let s01_disable_ng_ns   = (s01_disable_ng - 55n)*1e9
let s01_disable_pg_ns   = (s01_disable_pg - 90n)*1e9
let s4_10_disable_ng_ns = (s4_10_disable_ng - 55n)*1e9
let s4_10_disable_pg_ns = (s4_10_disable_pg - 90n)*1e9

* ----------------------------------------------------------------------------
* Overlap and shoot-through
* ----------------------------------------------------------------------------

* Both gates past their off levels at once, from 4 ns to the end and in both
* copies, in ps, and the charge in the supply pin of the outgoing device while
* they are, per A edge, in fC. The outgoing device carries the incoming one's
* current then, while the PAD it holds has barely moved.
let s15r_both   = (v(xs15r.ngd) gt ng_off) * (v(xs15r.pg) lt pg_off)
let s15f_both   = (v(xs15f.ng) gt ng_off) * (v(xs15f.pgd) lt pg_off)
let s01r_both   = (v(xs01r.ngd) gt ng_off) * (v(xs01r.pg) lt pg_off)
let s01f_both   = (v(xs01f.ng) gt ng_off) * (v(xs01f.pgd) lt pg_off)
let t15r_both   = (v(xt15r.ngd) gt ng_off) * (v(xt15r.pg) lt pg_off)
let t15f_both   = (v(xt15f.ng) gt ng_off) * (v(xt15f.pgd) lt pg_off)
let t01r_both   = (v(xt01r.ngd) gt ng_off) * (v(xt01r.pg) lt pg_off)
let t01f_both   = (v(xt01f.ng) gt ng_off) * (v(xt01f.pgd) lt pg_off)
let s4_10r_both = (v(xs4_10r.ngd) gt ng_off) * (v(xs4_10r.pg) lt pg_off)
let s4_10f_both = (v(xs4_10f.ng) gt ng_off) * (v(xs4_10f.pgd) lt pg_off)
let s4_01r_both = (v(xs4_01r.ngd) gt ng_off) * (v(xs4_01r.pg) lt pg_off)
let s4_01f_both = (v(xs4_01f.ng) gt ng_off) * (v(xs4_01f.pgd) lt pg_off)
let t4_10r_both = (v(xt4_10r.ngd) gt ng_off) * (v(xt4_10r.pg) lt pg_off)
let t4_10f_both = (v(xt4_10f.ng) gt ng_off) * (v(xt4_10f.pgd) lt pg_off)
let t4_01r_both = (v(xt4_01r.ngd) gt ng_off) * (v(xt4_01r.pg) lt pg_off)
let t4_01f_both = (v(xt4_01f.ng) gt ng_off) * (v(xt4_01f.pgd) lt pg_off)
meas tran s15r_both_s   integ s15r_both   from=4n to=110n
meas tran s15f_both_s   integ s15f_both   from=4n to=110n
meas tran s01r_both_s   integ s01r_both   from=4n to=110n
meas tran s01f_both_s   integ s01f_both   from=4n to=110n
meas tran t15r_both_s   integ t15r_both   from=4n to=110n
meas tran t15f_both_s   integ t15f_both   from=4n to=110n
meas tran t01r_both_s   integ t01r_both   from=4n to=110n
meas tran t01f_both_s   integ t01f_both   from=4n to=110n
meas tran s4_10r_both_s integ s4_10r_both from=4n to=110n
meas tran s4_10f_both_s integ s4_10f_both from=4n to=110n
meas tran s4_01r_both_s integ s4_01r_both from=4n to=110n
meas tran s4_01f_both_s integ s4_01f_both from=4n to=110n
meas tran t4_10r_both_s integ t4_10r_both from=4n to=110n
meas tran t4_10f_both_s integ t4_10f_both from=4n to=110n
meas tran t4_01r_both_s integ t4_01r_both from=4n to=110n
meas tran t4_01f_both_s integ t4_01f_both from=4n to=110n
let s15_overlap_ps   = (s15r_both_s + s15f_both_s)*1e12
let s01_overlap_ps   = (s01r_both_s + s01f_both_s)*1e12
let t15_overlap_ps   = (t15r_both_s + t15f_both_s)*1e12
let t01_overlap_ps   = (t01r_both_s + t01f_both_s)*1e12
let s4_10_overlap_ps = (s4_10r_both_s + s4_10f_both_s)*1e12
let s4_01_overlap_ps = (s4_01r_both_s + s4_01f_both_s)*1e12
let t4_10_overlap_ps = (t4_10r_both_s + t4_10f_both_s)*1e12
let t4_01_overlap_ps = (t4_01r_both_s + t4_01f_both_s)*1e12
let s15_rise_pin   = i(v.xs15r.vss_pin) * s15r_both
let s15_fall_pin   = i(v.xs15f.vdd_pin) * s15f_both
let s01_rise_pin   = i(v.xs01r.vss_pin) * s01r_both
let s01_fall_pin   = i(v.xs01f.vdd_pin) * s01f_both
let t15_rise_pin   = i(v.xt15r.vss_pin) * t15r_both
let t15_fall_pin   = i(v.xt15f.vdd_pin) * t15f_both
let t01_rise_pin   = i(v.xt01r.vss_pin) * t01r_both
let t01_fall_pin   = i(v.xt01f.vdd_pin) * t01f_both
let s4_10_rise_pin = i(v.xs4_10r.vss_pin) * s4_10r_both
let s4_10_fall_pin = i(v.xs4_10f.vdd_pin) * s4_10f_both
let s4_01_rise_pin = i(v.xs4_01r.vss_pin) * s4_01r_both
let s4_01_fall_pin = i(v.xs4_01f.vdd_pin) * s4_01f_both
let t4_10_rise_pin = i(v.xt4_10r.vss_pin) * t4_10r_both
let t4_10_fall_pin = i(v.xt4_10f.vdd_pin) * t4_10f_both
let t4_01_rise_pin = i(v.xt4_01r.vss_pin) * t4_01r_both
let t4_01_fall_pin = i(v.xt4_01f.vdd_pin) * t4_01f_both
meas tran s15_q_rise   integ s15_rise_pin   from=5n  to=30n
meas tran s15_q_fall   integ s15_fall_pin   from=30n to=55n
meas tran s01_q_rise   integ s01_rise_pin   from=5n  to=30n
meas tran s01_q_fall   integ s01_fall_pin   from=30n to=55n
meas tran t15_q_rise   integ t15_rise_pin   from=5n  to=30n
meas tran t15_q_fall   integ t15_fall_pin   from=30n to=55n
meas tran t01_q_rise   integ t01_rise_pin   from=5n  to=30n
meas tran t01_q_fall   integ t01_fall_pin   from=30n to=55n
meas tran s4_10_q_rise integ s4_10_rise_pin from=5n  to=30n
meas tran s4_10_q_fall integ s4_10_fall_pin from=30n to=55n
meas tran s4_01_q_rise integ s4_01_rise_pin from=5n  to=30n
meas tran s4_01_q_fall integ s4_01_fall_pin from=30n to=55n
meas tran t4_10_q_rise integ t4_10_rise_pin from=5n  to=30n
meas tran t4_10_q_fall integ t4_10_fall_pin from=30n to=55n
meas tran t4_01_q_rise integ t4_01_rise_pin from=5n  to=30n
meas tran t4_01_q_fall integ t4_01_fall_pin from=30n to=55n
let s15_shoot_rise_fc   = s15_q_rise*1e15
let s15_shoot_fall_fc   = s15_q_fall*1e15
let s01_shoot_rise_fc   = s01_q_rise*1e15
let s01_shoot_fall_fc   = s01_q_fall*1e15
let t15_shoot_rise_fc   = t15_q_rise*1e15
let t15_shoot_fall_fc   = t15_q_fall*1e15
let t01_shoot_rise_fc   = t01_q_rise*1e15
let t01_shoot_fall_fc   = t01_q_fall*1e15
let s4_10_shoot_rise_fc = s4_10_q_rise*1e15
let s4_10_shoot_fall_fc = s4_10_q_fall*1e15
let s4_01_shoot_rise_fc = s4_01_q_rise*1e15
let s4_01_shoot_fall_fc = s4_01_q_fall*1e15
let t4_10_shoot_rise_fc = t4_10_q_rise*1e15
let t4_10_shoot_fall_fc = t4_10_q_fall*1e15
let t4_01_shoot_rise_fc = t4_01_q_rise*1e15
let t4_01_shoot_fall_fc = t4_01_q_fall*1e15

* ----------------------------------------------------------------------------
* A to PAD delay and PAD transitions, 50 % and 10 to 90 %, in ns
* ----------------------------------------------------------------------------

meas tran s15_rise_delay   trig v(a) val=middle rise=1 targ v(pad_s15) val=middle rise=1
meas tran s15_fall_delay   trig v(a) val=middle fall=1 targ v(pad_s15) val=middle fall=1
meas tran s15_rise_slew    trig v(pad_s15) val=low  rise=1 targ v(pad_s15) val=high rise=1
meas tran s15_fall_slew    trig v(pad_s15) val=high fall=1 targ v(pad_s15) val=low  fall=1
meas tran t15_rise_delay   trig v(a) val=middle rise=1 targ v(pad_t15) val=middle rise=1
meas tran t15_fall_delay   trig v(a) val=middle fall=1 targ v(pad_t15) val=middle fall=1
meas tran t15_rise_slew    trig v(pad_t15) val=low  rise=1 targ v(pad_t15) val=high rise=1
meas tran t15_fall_slew    trig v(pad_t15) val=high fall=1 targ v(pad_t15) val=low  fall=1
meas tran s4_10_rise_delay trig v(a) val=middle rise=1 targ v(pad_s4_10) val=middle rise=1
meas tran s4_10_fall_delay trig v(a) val=middle fall=1 targ v(pad_s4_10) val=middle fall=1
meas tran s4_10_rise_slew  trig v(pad_s4_10) val=low  rise=1 targ v(pad_s4_10) val=high rise=1
meas tran s4_10_fall_slew  trig v(pad_s4_10) val=high fall=1 targ v(pad_s4_10) val=low  fall=1
meas tran t4_10_rise_delay trig v(a) val=middle rise=1 targ v(pad_t4_10) val=middle rise=1
meas tran t4_10_fall_delay trig v(a) val=middle fall=1 targ v(pad_t4_10) val=middle fall=1
meas tran t4_10_rise_slew  trig v(pad_t4_10) val=low  rise=1 targ v(pad_t4_10) val=high rise=1
meas tran t4_10_fall_slew  trig v(pad_t4_10) val=high fall=1 targ v(pad_t4_10) val=low  fall=1
let s15_rise_delay_ns   = s15_rise_delay*1e9
let s15_fall_delay_ns   = s15_fall_delay*1e9
let s15_rise_slew_ns    = s15_rise_slew*1e9
let s15_fall_slew_ns    = s15_fall_slew*1e9
let t15_rise_delay_ns   = t15_rise_delay*1e9
let t15_fall_delay_ns   = t15_fall_delay*1e9
let t15_rise_slew_ns    = t15_rise_slew*1e9
let t15_fall_slew_ns    = t15_fall_slew*1e9
let s4_10_rise_delay_ns = s4_10_rise_delay*1e9
let s4_10_fall_delay_ns = s4_10_fall_delay*1e9
let s4_10_rise_slew_ns  = s4_10_rise_slew*1e9
let s4_10_fall_slew_ns  = s4_10_fall_slew*1e9
let t4_10_rise_delay_ns = t4_10_rise_delay*1e9
let t4_10_fall_delay_ns = t4_10_fall_delay*1e9
let t4_10_rise_slew_ns  = t4_10_rise_slew*1e9
let t4_10_fall_slew_ns  = t4_10_fall_slew*1e9

print s15_rise_margin_ps s01_rise_margin_ps t15_rise_margin_ps t01_rise_margin_ps
print s15_fall_margin_ps s01_fall_margin_ps t15_fall_margin_ps t01_fall_margin_ps
print s15_ng_kick_v s01_ng_kick_v t15_ng_kick_v t01_ng_kick_v
print s15_pg_kick_v s01_pg_kick_v t15_pg_kick_v t01_pg_kick_v
print s01_en_pg_kick_v s01_en_ng_kick_v s15_en_pg_kick_v s15_en_ng_kick_v
print s01_disable_ng_ns s01_disable_pg_ns
print s15_overlap_ps s01_overlap_ps t15_overlap_ps t01_overlap_ps
print s15_shoot_rise_fc s15_shoot_fall_fc s01_shoot_rise_fc s01_shoot_fall_fc
print t15_shoot_rise_fc t15_shoot_fall_fc t01_shoot_rise_fc t01_shoot_fall_fc
print s15_rise_delay_ns s15_fall_delay_ns s15_rise_slew_ns s15_fall_slew_ns
print t15_rise_delay_ns t15_fall_delay_ns t15_rise_slew_ns t15_fall_slew_ns
print s4_10_rise_margin_ps s4_01_rise_margin_ps t4_10_rise_margin_ps t4_01_rise_margin_ps
print s4_10_fall_margin_ps s4_01_fall_margin_ps t4_10_fall_margin_ps t4_01_fall_margin_ps
print s4_10_ng_kick_v s4_01_ng_kick_v t4_10_ng_kick_v t4_01_ng_kick_v
print s4_10_pg_kick_v s4_01_pg_kick_v t4_10_pg_kick_v t4_01_pg_kick_v
print s4_10_en_pg_kick_v s4_10_en_ng_kick_v
print s4_10_disable_ng_ns s4_10_disable_pg_ns
print s4_10_overlap_ps s4_01_overlap_ps t4_10_overlap_ps t4_01_overlap_ps
print s4_10_shoot_rise_fc s4_10_shoot_fall_fc s4_01_shoot_rise_fc s4_01_shoot_fall_fc
print t4_10_shoot_rise_fc t4_10_shoot_fall_fc t4_01_shoot_rise_fc t4_01_shoot_fall_fc
print s4_10_rise_delay_ns s4_10_fall_delay_ns s4_10_rise_slew_ns s4_10_fall_slew_ns
print t4_10_rise_delay_ns t4_10_fall_delay_ns t4_10_rise_slew_ns t4_10_fall_slew_ns

* ----------------------------------------------------------------------------
* Off level against the on current, in percent
* ----------------------------------------------------------------------------

* the sweeps make plots of their own, so the levels go over as variables
set top = $&supply
set n_level = $&ng_off
set p_level = $&pg_off

dc vgn 0 $top 0.01
meas dc n_at_off  find i(vpad_n)  at=$n_level
meas dc n4_at_off find i(vpad_n4) at=$n_level
let n_on  = vecmax(abs(i(vpad_n)))
let n4_on = vecmax(abs(i(vpad_n4)))
let n_off_pct  = 100*abs(n_at_off)/n_on
let n4_off_pct = 100*abs(n4_at_off)/n4_on
print n_off_pct n4_off_pct

dc vgp 0 $top 0.01
meas dc p_at_off  find i(vpad_p)  at=$p_level
meas dc p4_at_off find i(vpad_p4) at=$p_level
let p_on  = vecmax(abs(i(vpad_p)))
let p4_on = vecmax(abs(i(vpad_p4)))
let p_off_pct  = 100*abs(p_at_off)/p_on
let p4_off_pct = 100*abs(p4_at_off)/p4_on
print p_off_pct p4_off_pct
.endc

.end
