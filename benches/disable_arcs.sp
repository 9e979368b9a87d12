FOLIO driver disable arcs at one point of the Liberty tables
* ----------------------------------------------------------------------------
* disable_arcs.sp: one point of each three_state_disable table, simulated apart
* from the characteriser
* ----------------------------------------------------------------------------
*
* Run by `python -m folio.bench benches/disable_arcs.sp` (make disable-check),
* which puts the models, the extracted drivers and vcore above the body;
* `python -m folio.characterise.check disable` compares the figures with the
* Liberty tables at point_slew_ns and point_load_pf. The sign-off's arcs check
* does not simulate disable arcs.
*
* PG's arc: NG low, PG rises, PAD held by 1 kohm to VSS falls from its held
* level. NG's arc: PG high, NG falls, PAD held by 1 kohm to VDD rises. The delay
* runs from the gate at 50 % to PAD 10 % of VDD away from the level that it held
* before the edge. The transition is the time that the driver's own current
* takes to fall from 90 % to 10 % of its held value, in a copy whose PAD a
* source holds at that level, so that the pull's RC is left out. The current of
* a third copy, whose PAD sits at the rail of the device that turns off, is the
* gate ramp's displacement alone and is taken off. At 0.2 ns and 1 pF the
* delays of PG's and NG's arcs lie 10 % apart or more (the 4 mA drivers at tt),
* so tables exchanged between the arcs fail.

* iteration bound of the operating point, with no stepping fallback
.options itl1=400 gminsteps=0 srcsteps=0 method=gear reltol=1e-4

* the point: input slew 0.2 ns from 10 to 90 %, so a 0 to 100 % ramp of 0.25 ns
* from 1 ns, and 1 pF on PAD
.param ramp = 0.25n
.param load = 1p

VIO  vio  0 {vdd}
VHI  high 0 {vdd}
VLO  low  0 0
VPG  pg_up   0 pwl(0 0 1n 0 {1n + ramp} {vdd})
VNG  ng_down 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0)
VIO_OWN  vio_own 0 {vdd}
VSS_OWN  vss_own 0 0

* ----------------------------------------------------------------------------
* OUTDRV_S_16MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XS_PG        pg_up low s_pg_pad    vio     0       OUTDRV_S_16MA
RS_PG        s_pg_pad 0 1k
CS_PG        s_pg_pad 0 {load}
XS_PG_OWN    pg_up low s_pg_own    vio_own vss_own OUTDRV_S_16MA
VS_PG_OWN    s_pg_own 0 0
XS_PG_CGD    pg_up low s_pg_cgd    vio_own vss_own OUTDRV_S_16MA
VS_PG_CGD    s_pg_cgd vio_own 0

XS_NG        high ng_down s_ng_pad    vio     0       OUTDRV_S_16MA
RS_NG        s_ng_pad vio 1k
CS_NG        s_ng_pad 0 {load}
XS_NG_OWN    high ng_down s_ng_own    vio_own vss_own OUTDRV_S_16MA
VS_NG_OWN    s_ng_own 0 0
XS_NG_CGD    high ng_down s_ng_cgd    vio_own vss_own OUTDRV_S_16MA
VS_NG_CGD    s_ng_cgd vss_own 0

* ----------------------------------------------------------------------------
* OUTDRV_T_16MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XT_PG        pg_up low t_pg_pad    vio     0       OUTDRV_T_16MA
RT_PG        t_pg_pad 0 1k
CT_PG        t_pg_pad 0 {load}
XT_PG_OWN    pg_up low t_pg_own    vio_own vss_own OUTDRV_T_16MA
VT_PG_OWN    t_pg_own 0 0
XT_PG_CGD    pg_up low t_pg_cgd    vio_own vss_own OUTDRV_T_16MA
VT_PG_CGD    t_pg_cgd vio_own 0

XT_NG        high ng_down t_ng_pad    vio     0       OUTDRV_T_16MA
RT_NG        t_ng_pad vio 1k
CT_NG        t_ng_pad 0 {load}
XT_NG_OWN    high ng_down t_ng_own    vio_own vss_own OUTDRV_T_16MA
VT_NG_OWN    t_ng_own 0 0
XT_NG_CGD    high ng_down t_ng_cgd    vio_own vss_own OUTDRV_T_16MA
VT_NG_CGD    t_ng_cgd vss_own 0

* ----------------------------------------------------------------------------
* OUTDRV_S_4MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XS4_PG       pg_up low s4_pg_pad   vio     0       OUTDRV_S_4MA
RS4_PG       s4_pg_pad 0 1k
CS4_PG       s4_pg_pad 0 {load}
XS4_PG_OWN   pg_up low s4_pg_own   vio_own vss_own OUTDRV_S_4MA
VS4_PG_OWN   s4_pg_own 0 0
XS4_PG_CGD   pg_up low s4_pg_cgd   vio_own vss_own OUTDRV_S_4MA
VS4_PG_CGD   s4_pg_cgd vio_own 0

XS4_NG       high ng_down s4_ng_pad   vio     0       OUTDRV_S_4MA
RS4_NG       s4_ng_pad vio 1k
CS4_NG       s4_ng_pad 0 {load}
XS4_NG_OWN   high ng_down s4_ng_own   vio_own vss_own OUTDRV_S_4MA
VS4_NG_OWN   s4_ng_own 0 0
XS4_NG_CGD   high ng_down s4_ng_cgd   vio_own vss_own OUTDRV_S_4MA
VS4_NG_CGD   s4_ng_cgd vss_own 0

* ----------------------------------------------------------------------------
* OUTDRV_T_4MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XT4_PG       pg_up low t4_pg_pad   vio     0       OUTDRV_T_4MA
RT4_PG       t4_pg_pad 0 1k
CT4_PG       t4_pg_pad 0 {load}
XT4_PG_OWN   pg_up low t4_pg_own   vio_own vss_own OUTDRV_T_4MA
VT4_PG_OWN   t4_pg_own 0 0
XT4_PG_CGD   pg_up low t4_pg_cgd   vio_own vss_own OUTDRV_T_4MA
VT4_PG_CGD   t4_pg_cgd vio_own 0

XT4_NG       high ng_down t4_ng_pad   vio     0       OUTDRV_T_4MA
RT4_NG       t4_ng_pad vio 1k
CT4_NG       t4_ng_pad 0 {load}
XT4_NG_OWN   high ng_down t4_ng_own   vio_own vss_own OUTDRV_T_4MA
VT4_NG_OWN   t4_ng_own 0 0
XT4_NG_CGD   high ng_down t4_ng_cgd   vio_own vss_own OUTDRV_T_4MA
VT4_NG_CGD   t4_ng_cgd vss_own 0

* ----------------------------------------------------------------------------
* OUTDRV_S_30MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XS30_PG      pg_up low s30_pg_pad  vio     0       OUTDRV_S_30MA
RS30_PG      s30_pg_pad 0 1k
CS30_PG      s30_pg_pad 0 {load}
XS30_PG_OWN  pg_up low s30_pg_own  vio_own vss_own OUTDRV_S_30MA
VS30_PG_OWN  s30_pg_own 0 0
XS30_PG_CGD  pg_up low s30_pg_cgd  vio_own vss_own OUTDRV_S_30MA
VS30_PG_CGD  s30_pg_cgd vio_own 0

XS30_NG      high ng_down s30_ng_pad  vio     0       OUTDRV_S_30MA
RS30_NG      s30_ng_pad vio 1k
CS30_NG      s30_ng_pad 0 {load}
XS30_NG_OWN  high ng_down s30_ng_own  vio_own vss_own OUTDRV_S_30MA
VS30_NG_OWN  s30_ng_own 0 0
XS30_NG_CGD  high ng_down s30_ng_cgd  vio_own vss_own OUTDRV_S_30MA
VS30_NG_CGD  s30_ng_cgd vss_own 0

* ----------------------------------------------------------------------------
* OUTDRV_T_30MA: the pulled, held and displacement copies of each arc
* ----------------------------------------------------------------------------

XT30_PG      pg_up low t30_pg_pad  vio     0       OUTDRV_T_30MA
RT30_PG      t30_pg_pad 0 1k
CT30_PG      t30_pg_pad 0 {load}
XT30_PG_OWN  pg_up low t30_pg_own  vio_own vss_own OUTDRV_T_30MA
VT30_PG_OWN  t30_pg_own 0 0
XT30_PG_CGD  pg_up low t30_pg_cgd  vio_own vss_own OUTDRV_T_30MA
VT30_PG_CGD  t30_pg_cgd vio_own 0

XT30_NG      high ng_down t30_ng_pad  vio     0       OUTDRV_T_30MA
RT30_NG      t30_ng_pad vio 1k
CT30_NG      t30_ng_pad 0 {load}
XT30_NG_OWN  high ng_down t30_ng_own  vio_own vss_own OUTDRV_T_30MA
VT30_NG_OWN  t30_ng_own 0 0
XT30_NG_CGD  high ng_down t30_ng_cgd  vio_own vss_own OUTDRV_T_30MA
VT30_NG_CGD  t30_ng_cgd vss_own 0

.control
set num_threads = 1
optran 1 0 0 0 1u 0

* hold each copy's PAD at the level that the pull leaves on the other
op
let s_pg_level = v(s_pg_pad)
let s_ng_level = v(s_ng_pad)
alter VS_PG_OWN dc = $&s_pg_level
alter VS_NG_OWN dc = $&s_ng_level
let t_pg_level = v(t_pg_pad)
let t_ng_level = v(t_ng_pad)
alter VT_PG_OWN dc = $&t_pg_level
alter VT_NG_OWN dc = $&t_ng_level
let s4_pg_level = v(s4_pg_pad)
let s4_ng_level = v(s4_ng_pad)
alter VS4_PG_OWN dc = $&s4_pg_level
alter VS4_NG_OWN dc = $&s4_ng_level
let t4_pg_level = v(t4_pg_pad)
let t4_ng_level = v(t4_ng_pad)
alter VT4_PG_OWN dc = $&t4_pg_level
alter VT4_NG_OWN dc = $&t4_ng_level
let s30_pg_level = v(s30_pg_pad)
let s30_ng_level = v(s30_ng_pad)
alter VS30_PG_OWN dc = $&s30_pg_level
alter VS30_NG_OWN dc = $&s30_ng_level
let t30_pg_level = v(t30_pg_pad)
let t30_ng_level = v(t30_ng_pad)
alter VT30_PG_OWN dc = $&t30_pg_level
alter VT30_NG_OWN dc = $&t30_ng_level

tran 1p 8n 0 1p
let half = v(vio)[0] / 2
let move = v(vio)[0] / 10

* OUTDRV_S_16MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let s_pg_i = i(vs_pg_own) - i(vs_pg_cgd)
meas tran s_pg_held find v(s_pg_pad) at=1n
meas tran s_pg_on find s_pg_i at=1n
let s_level = s_pg_held - move
let s_high = 0.9 * s_pg_on
let s_low = 0.1 * s_pg_on
meas tran s_pg_d trig v(pg_up) val=$&half rise=1 targ v(s_pg_pad) val=$&s_level fall=1
meas tran s_pg_s trig s_pg_i val=$&s_high fall=1 targ s_pg_i val=$&s_low fall=1

* OUTDRV_S_16MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let s_ng_i = i(vs_ng_own) - i(vs_ng_cgd)
meas tran s_ng_held find v(s_ng_pad) at=1n
meas tran s_ng_on find s_ng_i at=1n
let s_level = s_ng_held + move
let s_high = 0.9 * s_ng_on
let s_low = 0.1 * s_ng_on
meas tran s_ng_d trig v(ng_down) val=$&half fall=1 targ v(s_ng_pad) val=$&s_level rise=1
meas tran s_ng_s trig s_ng_i val=$&s_high rise=1 targ s_ng_i val=$&s_low rise=1

* OUTDRV_T_16MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let t_pg_i = i(vt_pg_own) - i(vt_pg_cgd)
meas tran t_pg_held find v(t_pg_pad) at=1n
meas tran t_pg_on find t_pg_i at=1n
let t_level = t_pg_held - move
let t_high = 0.9 * t_pg_on
let t_low = 0.1 * t_pg_on
meas tran t_pg_d trig v(pg_up) val=$&half rise=1 targ v(t_pg_pad) val=$&t_level fall=1
meas tran t_pg_s trig t_pg_i val=$&t_high fall=1 targ t_pg_i val=$&t_low fall=1

* OUTDRV_T_16MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let t_ng_i = i(vt_ng_own) - i(vt_ng_cgd)
meas tran t_ng_held find v(t_ng_pad) at=1n
meas tran t_ng_on find t_ng_i at=1n
let t_level = t_ng_held + move
let t_high = 0.9 * t_ng_on
let t_low = 0.1 * t_ng_on
meas tran t_ng_d trig v(ng_down) val=$&half fall=1 targ v(t_ng_pad) val=$&t_level rise=1
meas tran t_ng_s trig t_ng_i val=$&t_high rise=1 targ t_ng_i val=$&t_low rise=1

* OUTDRV_S_4MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let s4_pg_i = i(vs4_pg_own) - i(vs4_pg_cgd)
meas tran s4_pg_held find v(s4_pg_pad) at=1n
meas tran s4_pg_on find s4_pg_i at=1n
let s4_level = s4_pg_held - move
let s4_high = 0.9 * s4_pg_on
let s4_low = 0.1 * s4_pg_on
meas tran s4_pg_d trig v(pg_up) val=$&half rise=1 targ v(s4_pg_pad) val=$&s4_level fall=1
meas tran s4_pg_s trig s4_pg_i val=$&s4_high fall=1 targ s4_pg_i val=$&s4_low fall=1

* OUTDRV_S_4MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let s4_ng_i = i(vs4_ng_own) - i(vs4_ng_cgd)
meas tran s4_ng_held find v(s4_ng_pad) at=1n
meas tran s4_ng_on find s4_ng_i at=1n
let s4_level = s4_ng_held + move
let s4_high = 0.9 * s4_ng_on
let s4_low = 0.1 * s4_ng_on
meas tran s4_ng_d trig v(ng_down) val=$&half fall=1 targ v(s4_ng_pad) val=$&s4_level rise=1
meas tran s4_ng_s trig s4_ng_i val=$&s4_high rise=1 targ s4_ng_i val=$&s4_low rise=1

* OUTDRV_T_4MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let t4_pg_i = i(vt4_pg_own) - i(vt4_pg_cgd)
meas tran t4_pg_held find v(t4_pg_pad) at=1n
meas tran t4_pg_on find t4_pg_i at=1n
let t4_level = t4_pg_held - move
let t4_high = 0.9 * t4_pg_on
let t4_low = 0.1 * t4_pg_on
meas tran t4_pg_d trig v(pg_up) val=$&half rise=1 targ v(t4_pg_pad) val=$&t4_level fall=1
meas tran t4_pg_s trig t4_pg_i val=$&t4_high fall=1 targ t4_pg_i val=$&t4_low fall=1

* OUTDRV_T_4MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let t4_ng_i = i(vt4_ng_own) - i(vt4_ng_cgd)
meas tran t4_ng_held find v(t4_ng_pad) at=1n
meas tran t4_ng_on find t4_ng_i at=1n
let t4_level = t4_ng_held + move
let t4_high = 0.9 * t4_ng_on
let t4_low = 0.1 * t4_ng_on
meas tran t4_ng_d trig v(ng_down) val=$&half fall=1 targ v(t4_ng_pad) val=$&t4_level rise=1
meas tran t4_ng_s trig t4_ng_i val=$&t4_high rise=1 targ t4_ng_i val=$&t4_low rise=1

* OUTDRV_S_30MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let s30_pg_i = i(vs30_pg_own) - i(vs30_pg_cgd)
meas tran s30_pg_held find v(s30_pg_pad) at=1n
meas tran s30_pg_on find s30_pg_i at=1n
let s30_level = s30_pg_held - move
let s30_high = 0.9 * s30_pg_on
let s30_low = 0.1 * s30_pg_on
meas tran s30_pg_d trig v(pg_up) val=$&half rise=1 targ v(s30_pg_pad) val=$&s30_level fall=1
meas tran s30_pg_s trig s30_pg_i val=$&s30_high fall=1 targ s30_pg_i val=$&s30_low fall=1

* OUTDRV_S_30MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let s30_ng_i = i(vs30_ng_own) - i(vs30_ng_cgd)
meas tran s30_ng_held find v(s30_ng_pad) at=1n
meas tran s30_ng_on find s30_ng_i at=1n
let s30_level = s30_ng_held + move
let s30_high = 0.9 * s30_ng_on
let s30_low = 0.1 * s30_ng_on
meas tran s30_ng_d trig v(ng_down) val=$&half fall=1 targ v(s30_ng_pad) val=$&s30_level rise=1
meas tran s30_ng_s trig s30_ng_i val=$&s30_high rise=1 targ s30_ng_i val=$&s30_low rise=1

* OUTDRV_T_30MA: PG's arc, PAD falls and the PMOS current out of the cell falls
let t30_pg_i = i(vt30_pg_own) - i(vt30_pg_cgd)
meas tran t30_pg_held find v(t30_pg_pad) at=1n
meas tran t30_pg_on find t30_pg_i at=1n
let t30_level = t30_pg_held - move
let t30_high = 0.9 * t30_pg_on
let t30_low = 0.1 * t30_pg_on
meas tran t30_pg_d trig v(pg_up) val=$&half rise=1 targ v(t30_pg_pad) val=$&t30_level fall=1
meas tran t30_pg_s trig t30_pg_i val=$&t30_high fall=1 targ t30_pg_i val=$&t30_low fall=1

* OUTDRV_T_30MA: NG's arc, PAD rises and the NMOS current into the cell, negative
* here, rises to 0
let t30_ng_i = i(vt30_ng_own) - i(vt30_ng_cgd)
meas tran t30_ng_held find v(t30_ng_pad) at=1n
meas tran t30_ng_on find t30_ng_i at=1n
let t30_level = t30_ng_held + move
let t30_high = 0.9 * t30_ng_on
let t30_low = 0.1 * t30_ng_on
meas tran t30_ng_d trig v(ng_down) val=$&half fall=1 targ v(t30_ng_pad) val=$&t30_level rise=1
meas tran t30_ng_s trig t30_ng_i val=$&t30_high rise=1 targ t30_ng_i val=$&t30_low rise=1

* figures in ns and pF
let point_slew_ns = 0.2
let point_load_pf = 1
let s_pg_delay_ns = s_pg_d * 1e9
let s_pg_transition_ns = s_pg_s * 1e9
let s_ng_delay_ns = s_ng_d * 1e9
let s_ng_transition_ns = s_ng_s * 1e9
let t_pg_delay_ns = t_pg_d * 1e9
let t_pg_transition_ns = t_pg_s * 1e9
let t_ng_delay_ns = t_ng_d * 1e9
let t_ng_transition_ns = t_ng_s * 1e9
let s4_pg_delay_ns = s4_pg_d * 1e9
let s4_pg_transition_ns = s4_pg_s * 1e9
let s4_ng_delay_ns = s4_ng_d * 1e9
let s4_ng_transition_ns = s4_ng_s * 1e9
let t4_pg_delay_ns = t4_pg_d * 1e9
let t4_pg_transition_ns = t4_pg_s * 1e9
let t4_ng_delay_ns = t4_ng_d * 1e9
let t4_ng_transition_ns = t4_ng_s * 1e9
let s30_pg_delay_ns = s30_pg_d * 1e9
let s30_pg_transition_ns = s30_pg_s * 1e9
let s30_ng_delay_ns = s30_ng_d * 1e9
let s30_ng_transition_ns = s30_ng_s * 1e9
let t30_pg_delay_ns = t30_pg_d * 1e9
let t30_pg_transition_ns = t30_pg_s * 1e9
let t30_ng_delay_ns = t30_ng_d * 1e9
let t30_ng_transition_ns = t30_ng_s * 1e9
print point_slew_ns point_load_pf
print s_pg_delay_ns s_pg_transition_ns s_ng_delay_ns s_ng_transition_ns
print t_pg_delay_ns t_pg_transition_ns t_ng_delay_ns t_ng_transition_ns
print s4_pg_delay_ns s4_pg_transition_ns s4_ng_delay_ns s4_ng_transition_ns
print t4_pg_delay_ns t4_pg_transition_ns t4_ng_delay_ns t4_ng_transition_ns
print s30_pg_delay_ns s30_pg_transition_ns s30_ng_delay_ns s30_ng_transition_ns
print t30_pg_delay_ns t30_pg_transition_ns t30_ng_delay_ns t30_ng_transition_ns
.endc

.end
