FOLIO PREDRV edges into the OUTDRV_S gates
* ----------------------------------------------------------------------------
* predrv_load.sp: PREDRV schematic driving the extracted OUTDRV_S
* ----------------------------------------------------------------------------

* corner, temperature and supply, then PREDRV and OUTDRV_S, from folio.logic.netlist
.include setup.spice
.include cells.spice

* iteration bound of the operating point, with no stepping fallback
.options itl1=100 gminsteps=0 srcsteps=0

* supplies, enable asserted
VDD  vdd 0 {vdd}
VSS  vss 0 0
VEN  en  0 {vdd}

* A rises at 2 ns and falls at 32.2 ns, each edge in 0.2 ns
VA   a   0 pulse(0 {vdd} 2n 0.2n 0.2n 30n 60n)

* PREDRV into the output stage
* The pad carries 15 pF, the largest load of the kit's 16 mA tables, so that
* the gates see the Miller charge of a moving pad.
XPREDRV a en pg ng vdd vss PREDRV
XDRIVER pg ng pad vdd vss OUTDRV_S
CPAD    pad 0 15p

* The operating point starts from the state of A low. From a zero start, some
* PREDRV sizings do not converge within itl1.
.nodeset v(pg)={vdd} v(ng)={vdd} v(pad)=0

* ----------------------------------------------------------------------------
* Gate load
* ----------------------------------------------------------------------------

* Each gate of a further OUTDRV_S is stepped from 0 to VDD with the other gate
* off and PAD held low or high. The charge drawn over the step gives the load.
VPG_LOW   pg_low   0 pwl(0 0 2n 0 2.2n {vdd})
VPG_HIGH  pg_high  0 pwl(0 0 2n 0 2.2n {vdd})
VNG_LOW   ng_low   0 pwl(0 0 2n 0 2.2n {vdd})
VNG_HIGH  ng_high  0 pwl(0 0 2n 0 2.2n {vdd})
VPAD_LOW  pad_low  0 0
VPAD_HIGH pad_high 0 {vdd}
XLOAD_PG_LOW  pg_low  vss     pad_low  vdd vss OUTDRV_S
XLOAD_PG_HIGH pg_high vss     pad_high vdd vss OUTDRV_S
XLOAD_NG_LOW  vdd     ng_low  pad_low  vdd vss OUTDRV_S
XLOAD_NG_HIGH vdd     ng_high pad_high vdd vss OUTDRV_S

.control
set num_threads = 1

* Transient op is the last op fallback and runs on time steps outside itl1.
* A zero step size turns it off.
optran 1 0 0 0 1u 0

* fixed 5 ps step
tran 5p 62n 0 5p

let supply = v(vdd)[0]
let low    = 0.1*supply
let middle = 0.5*supply
let high   = 0.9*supply

* transition times, 10 to 90 %
meas tran pg_rise trig v(pg) val=low  rise=1 targ v(pg) val=high rise=1
meas tran pg_fall trig v(pg) val=high fall=1 targ v(pg) val=low  fall=1
meas tran ng_rise trig v(ng) val=low  rise=1 targ v(ng) val=high rise=1
meas tran ng_fall trig v(ng) val=high fall=1 targ v(ng) val=low  fall=1

* delays from A, 50 %
meas tran pg_rise_delay trig v(a) val=middle fall=1 targ v(pg) val=middle rise=1
meas tran pg_fall_delay trig v(a) val=middle rise=1 targ v(pg) val=middle fall=1
meas tran ng_rise_delay trig v(a) val=middle fall=1 targ v(ng) val=middle rise=1
meas tran ng_fall_delay trig v(a) val=middle rise=1 targ v(ng) val=middle fall=1

* gate charge over the step
meas tran pg_charge_low  integ i(vpg_low)  from=1n to=30n
meas tran pg_charge_high integ i(vpg_high) from=1n to=30n
meas tran ng_charge_low  integ i(vng_low)  from=1n to=30n
meas tran ng_charge_high integ i(vng_high) from=1n to=30n

let pg_rise_ns       = pg_rise*1e9
let pg_fall_ns       = pg_fall*1e9
let ng_rise_ns       = ng_rise*1e9
let ng_fall_ns       = ng_fall*1e9
let pg_rise_delay_ns = pg_rise_delay*1e9
let pg_fall_delay_ns = pg_fall_delay*1e9
let ng_rise_delay_ns = ng_rise_delay*1e9
let ng_fall_delay_ns = ng_fall_delay*1e9

* break before make at 50 %: the output device that turns off leads
let pg_lead_ns = ng_rise_delay_ns - pg_rise_delay_ns
let ng_lead_ns = pg_fall_delay_ns - ng_fall_delay_ns

* a source current is negative while it charges its node
let pg_load_low_ff  = -pg_charge_low/supply*1e15
let pg_load_high_ff = -pg_charge_high/supply*1e15
let ng_load_low_ff  = -ng_charge_low/supply*1e15
let ng_load_high_ff = -ng_charge_high/supply*1e15

print pg_load_low_ff pg_load_high_ff ng_load_low_ff ng_load_high_ff
print pg_rise_ns pg_fall_ns ng_rise_ns ng_fall_ns
print pg_rise_delay_ns pg_fall_delay_ns ng_rise_delay_ns ng_fall_delay_ns
print pg_lead_ns ng_lead_ns
.endc

.end
