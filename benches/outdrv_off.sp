FOLIO driver PAD current with the driver off
* ----------------------------------------------------------------------------
* outdrv_off.sp: OUTDRV PAD leakage with the driver off
* ----------------------------------------------------------------------------

* iteration bound of the operating point, with no stepping fallback
.options itl1=100 gminsteps=0 srcsteps=0

* supplies and gate levels
VDD  vdd  0 {vdd}
VSS  vss  0 0
VHI  high 0 {vdd}
VLO  low  0 0

* ----------------------------------------------------------------------------
* OUTDRV_S_16MA
* ----------------------------------------------------------------------------

* off: PG high, NG low, PAD held at 0 V and at VDD
XS_OFF_LOW   high low  s_off_low   vdd vss OUTDRV_S_16MA
XS_OFF_HIGH  high low  s_off_high  vdd vss OUTDRV_S_16MA
VS_OFF_LOW   s_off_low   0 0
VS_OFF_HIGH  s_off_high  0 {vdd}

* on, each way, with PAD at the far rail
* The on copies are read like the off ones and carry six decades more, so a
* bench that reads the wrong node or sign shows by its size.
XS_ON_SINK   high high s_on_sink   vdd vss OUTDRV_S_16MA
XS_ON_SOURCE low  low  s_on_source vdd vss OUTDRV_S_16MA
VS_ON_SINK   s_on_sink   0 {vdd}
VS_ON_SOURCE s_on_source 0 0

* ----------------------------------------------------------------------------
* OUTDRV_T_16MA
* ----------------------------------------------------------------------------

XT_OFF_LOW   high low  t_off_low   vdd vss OUTDRV_T_16MA
XT_OFF_HIGH  high low  t_off_high  vdd vss OUTDRV_T_16MA
VT_OFF_LOW   t_off_low   0 0
VT_OFF_HIGH  t_off_high  0 {vdd}

XT_ON_SINK   high high t_on_sink   vdd vss OUTDRV_T_16MA
XT_ON_SOURCE low  low  t_on_source vdd vss OUTDRV_T_16MA
VT_ON_SINK   t_on_sink   0 {vdd}
VT_ON_SOURCE t_on_source 0 0

.control
set num_threads = 1
optran 1 0 0 0 1u 0
op

* off current in nA, as a magnitude
* Limit 1 uA, the project's own bound: the kit's IO Liberty and datasheets give
* supply leakage power only, no PAD current with the output disabled. The worst
* here is 1.7 nA, through the PMOS with PAD at 0 V at ss and 125 C, near 600
* times below the limit, and 16 mA is four decades above it. A 100 kohm pull
* on PAD loses at most 0.1 V to it.
let s_off_low_na  = abs(i(vs_off_low))*1e9
let s_off_high_na = abs(i(vs_off_high))*1e9
let t_off_low_na  = abs(i(vt_off_low))*1e9
let t_off_high_na = abs(i(vt_off_high))*1e9

* on current in mA, as in drive.sp
let s_on_sink_ma   = -i(vs_on_sink)*1e3
let s_on_source_ma = i(vs_on_source)*1e3
let t_on_sink_ma   = -i(vt_on_sink)*1e3
let t_on_source_ma = i(vt_on_source)*1e3

print s_off_low_na s_off_high_na t_off_low_na t_off_high_na
print s_on_sink_ma s_on_source_ma t_on_sink_ma t_on_source_ma
.endc

.end
