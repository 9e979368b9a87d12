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
XS_OFF_LOW     high low  s_off_low      vdd vss OUTDRV_S_16MA
XS_OFF_HIGH    high low  s_off_high     vdd vss OUTDRV_S_16MA
VS_OFF_LOW     s_off_low      0 0
VS_OFF_HIGH    s_off_high     0 {vdd}

* on, each way, with PAD at the far rail
* The on copies are read like the off ones and carry six decades more, so a
* bench that reads the wrong node or sign shows by its size.
XS_ON_SINK     high high s_on_sink      vdd vss OUTDRV_S_16MA
XS_ON_SOURCE   low  low  s_on_source    vdd vss OUTDRV_S_16MA
VS_ON_SINK     s_on_sink      0 {vdd}
VS_ON_SOURCE   s_on_source    0 0

* ----------------------------------------------------------------------------
* OUTDRV_T_16MA
* ----------------------------------------------------------------------------

XT_OFF_LOW     high low  t_off_low      vdd vss OUTDRV_T_16MA
XT_OFF_HIGH    high low  t_off_high     vdd vss OUTDRV_T_16MA
VT_OFF_LOW     t_off_low      0 0
VT_OFF_HIGH    t_off_high     0 {vdd}

XT_ON_SINK     high high t_on_sink      vdd vss OUTDRV_T_16MA
XT_ON_SOURCE   low  low  t_on_source    vdd vss OUTDRV_T_16MA
VT_ON_SINK     t_on_sink      0 {vdd}
VT_ON_SOURCE   t_on_source    0 0

* ----------------------------------------------------------------------------
* OUTDRV_S_4MA
* ----------------------------------------------------------------------------

XS4_OFF_LOW    high low  s4_off_low     vdd vss OUTDRV_S_4MA
XS4_OFF_HIGH   high low  s4_off_high    vdd vss OUTDRV_S_4MA
VS4_OFF_LOW    s4_off_low     0 0
VS4_OFF_HIGH   s4_off_high    0 {vdd}

XS4_ON_SINK    high high s4_on_sink     vdd vss OUTDRV_S_4MA
XS4_ON_SOURCE  low  low  s4_on_source   vdd vss OUTDRV_S_4MA
VS4_ON_SINK    s4_on_sink     0 {vdd}
VS4_ON_SOURCE  s4_on_source   0 0

* ----------------------------------------------------------------------------
* OUTDRV_T_4MA
* ----------------------------------------------------------------------------

XT4_OFF_LOW    high low  t4_off_low     vdd vss OUTDRV_T_4MA
XT4_OFF_HIGH   high low  t4_off_high    vdd vss OUTDRV_T_4MA
VT4_OFF_LOW    t4_off_low     0 0
VT4_OFF_HIGH   t4_off_high    0 {vdd}

XT4_ON_SINK    high high t4_on_sink     vdd vss OUTDRV_T_4MA
XT4_ON_SOURCE  low  low  t4_on_source   vdd vss OUTDRV_T_4MA
VT4_ON_SINK    t4_on_sink     0 {vdd}
VT4_ON_SOURCE  t4_on_source   0 0

* ----------------------------------------------------------------------------
* OUTDRV_S_30MA
* ----------------------------------------------------------------------------

XS30_OFF_LOW   high low  s30_off_low    vdd vss OUTDRV_S_30MA
XS30_OFF_HIGH  high low  s30_off_high   vdd vss OUTDRV_S_30MA
VS30_OFF_LOW   s30_off_low    0 0
VS30_OFF_HIGH  s30_off_high   0 {vdd}

XS30_ON_SINK   high high s30_on_sink    vdd vss OUTDRV_S_30MA
XS30_ON_SOURCE low  low  s30_on_source  vdd vss OUTDRV_S_30MA
VS30_ON_SINK   s30_on_sink    0 {vdd}
VS30_ON_SOURCE s30_on_source  0 0

* ----------------------------------------------------------------------------
* OUTDRV_T_30MA
* ----------------------------------------------------------------------------

XT30_OFF_LOW   high low  t30_off_low    vdd vss OUTDRV_T_30MA
XT30_OFF_HIGH  high low  t30_off_high   vdd vss OUTDRV_T_30MA
VT30_OFF_LOW   t30_off_low    0 0
VT30_OFF_HIGH  t30_off_high   0 {vdd}

XT30_ON_SINK   high high t30_on_sink    vdd vss OUTDRV_T_30MA
XT30_ON_SOURCE low  low  t30_on_source  vdd vss OUTDRV_T_30MA
VT30_ON_SINK   t30_on_sink    0 {vdd}
VT30_ON_SOURCE t30_on_source  0 0

.control
set num_threads = 1
optran 1 0 0 0 1u 0
op

* off current in nA, as a magnitude
* Limit 1 uA, the project's own bound: the kit's IO Liberty and datasheets give
* supply leakage power only, no PAD current with the output disabled. The worst
* here is 3.2 nA, through the PMOS of the 30 mA drivers with PAD at 0 V at ss
* and 125 C, 300 times below the limit, and the 4 mA class is three decades
* above it. A 100 kohm pull on PAD loses at most 0.1 V to it.
let s_off_low_na     = abs(i(vs_off_low))*1e9
let s_off_high_na    = abs(i(vs_off_high))*1e9
let t_off_low_na     = abs(i(vt_off_low))*1e9
let t_off_high_na    = abs(i(vt_off_high))*1e9
let s4_off_low_na    = abs(i(vs4_off_low))*1e9
let s4_off_high_na   = abs(i(vs4_off_high))*1e9
let t4_off_low_na    = abs(i(vt4_off_low))*1e9
let t4_off_high_na   = abs(i(vt4_off_high))*1e9
let s30_off_low_na   = abs(i(vs30_off_low))*1e9
let s30_off_high_na  = abs(i(vs30_off_high))*1e9
let t30_off_low_na   = abs(i(vt30_off_low))*1e9
let t30_off_high_na  = abs(i(vt30_off_high))*1e9

* on current in mA, as in drive.sp
let s_on_sink_ma     = -i(vs_on_sink)*1e3
let s_on_source_ma   = i(vs_on_source)*1e3
let t_on_sink_ma     = -i(vt_on_sink)*1e3
let t_on_source_ma   = i(vt_on_source)*1e3
let s4_on_sink_ma    = -i(vs4_on_sink)*1e3
let s4_on_source_ma  = i(vs4_on_source)*1e3
let t4_on_sink_ma    = -i(vt4_on_sink)*1e3
let t4_on_source_ma  = i(vt4_on_source)*1e3
let s30_on_sink_ma   = -i(vs30_on_sink)*1e3
let s30_on_source_ma = i(vs30_on_source)*1e3
let t30_on_sink_ma   = -i(vt30_on_sink)*1e3
let t30_on_source_ma = i(vt30_on_source)*1e3

print s_off_low_na s_off_high_na s_on_sink_ma s_on_source_ma
print t_off_low_na t_off_high_na t_on_sink_ma t_on_source_ma
print s4_off_low_na s4_off_high_na s4_on_sink_ma s4_on_source_ma
print t4_off_low_na t4_off_high_na t4_on_sink_ma t4_on_source_ma
print s30_off_low_na s30_off_high_na s30_on_sink_ma s30_on_source_ma
print t30_off_low_na t30_off_high_na t30_on_sink_ma t30_on_source_ma
.endc

.end
