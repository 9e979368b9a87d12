FOLIO driver sink and source current at the pad
* ----------------------------------------------------------------------------
* drive.sp: driver pad current, extracted, against a bare device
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

* sink: PG and NG high, PAD held at VDD and at VOL
XS_SINK   high high s_sink   vdd vss OUTDRV_S_16MA
XS_VOL    high high s_vol    vdd vss OUTDRV_S_16MA
VS_SINK   s_sink   0 {vdd}
VS_VOL    s_vol    0 0.4

* source: PG and NG low, PAD held at 0 V and at VOH
XS_SOURCE low  low  s_source vdd vss OUTDRV_S_16MA
XS_VOH    low  low  s_voh    vdd vss OUTDRV_S_16MA
VS_SOURCE s_source 0 0
VS_VOH    s_voh    0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_T_16MA
* ----------------------------------------------------------------------------

XT_SINK   high high t_sink   vdd vss OUTDRV_T_16MA
XT_VOL    high high t_vol    vdd vss OUTDRV_T_16MA
VT_SINK   t_sink   0 {vdd}
VT_VOL    t_vol    0 0.4

XT_SOURCE low  low  t_source vdd vss OUTDRV_T_16MA
XT_VOH    low  low  t_voh    vdd vss OUTDRV_T_16MA
VT_SOURCE t_source 0 0
VT_VOH    t_voh    0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_S_4MA
* ----------------------------------------------------------------------------

XS4_SINK    high high s4_sink    vdd vss OUTDRV_S_4MA
XS4_VOL     high high s4_vol     vdd vss OUTDRV_S_4MA
VS4_SINK    s4_sink    0 {vdd}
VS4_VOL     s4_vol     0 0.4

XS4_SOURCE  low  low  s4_source  vdd vss OUTDRV_S_4MA
XS4_VOH     low  low  s4_voh     vdd vss OUTDRV_S_4MA
VS4_SOURCE  s4_source  0 0
VS4_VOH     s4_voh     0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_T_4MA
* ----------------------------------------------------------------------------

XT4_SINK    high high t4_sink    vdd vss OUTDRV_T_4MA
XT4_VOL     high high t4_vol     vdd vss OUTDRV_T_4MA
VT4_SINK    t4_sink    0 {vdd}
VT4_VOL     t4_vol     0 0.4

XT4_SOURCE  low  low  t4_source  vdd vss OUTDRV_T_4MA
XT4_VOH     low  low  t4_voh     vdd vss OUTDRV_T_4MA
VT4_SOURCE  t4_source  0 0
VT4_VOH     t4_voh     0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_S_30MA
* ----------------------------------------------------------------------------

XS30_SINK   high high s30_sink   vdd vss OUTDRV_S_30MA
XS30_VOL    high high s30_vol    vdd vss OUTDRV_S_30MA
VS30_SINK   s30_sink   0 {vdd}
VS30_VOL    s30_vol    0 0.4

XS30_SOURCE low  low  s30_source vdd vss OUTDRV_S_30MA
XS30_VOH    low  low  s30_voh    vdd vss OUTDRV_S_30MA
VS30_SOURCE s30_source 0 0
VS30_VOH    s30_voh    0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_T_30MA
* ----------------------------------------------------------------------------

XT30_SINK   high high t30_sink   vdd vss OUTDRV_T_30MA
XT30_VOL    high high t30_vol    vdd vss OUTDRV_T_30MA
VT30_SINK   t30_sink   0 {vdd}
VT30_VOL    t30_vol    0 0.4

XT30_SOURCE low  low  t30_source vdd vss OUTDRV_T_30MA
XT30_VOH    low  low  t30_voh    vdd vss OUTDRV_T_30MA
VT30_SOURCE t30_source 0 0
VT30_VOH    t30_voh    0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* Reference devices
* ----------------------------------------------------------------------------

* One finger of each type per pad bias and driver, sized as that driver's fingers and
* multiplied by their count with the kit device's own m, outside any cell. The
* extraction has no wire resistance, so a driver must match it. A single device of
* ng fingers departs from its separate fingers by up to 0.079 % at tt (28 fingers).
XREF_S_N    ref_s_n   high 0   0   sg13_hv_nmos w=3.5u l=0.6u m=12
XREF_S_VOL  ref_s_vol high 0   0   sg13_hv_nmos w=3.5u l=0.6u m=12
XREF_S_P    ref_s_p   low  vdd vdd sg13_hv_pmos w=5.25u l=0.6u m=24
XREF_S_VOH  ref_s_voh low  vdd vdd sg13_hv_pmos w=5.25u l=0.6u m=24
VREF_S_N    ref_s_n   0 {vdd}
VREF_S_VOL  ref_s_vol 0 0.4
VREF_S_P    ref_s_p   0 0
VREF_S_VOH  ref_s_voh 0 {vdd - 0.4}

XREF_T_N    ref_t_n   high 0   0   sg13_hv_nmos w=4.2u l=0.6u m=10
XREF_T_VOL  ref_t_vol high 0   0   sg13_hv_nmos w=4.2u l=0.6u m=10
XREF_T_P    ref_t_p   low  vdd vdd sg13_hv_pmos w=5.25u l=0.6u m=24
XREF_T_VOH  ref_t_voh low  vdd vdd sg13_hv_pmos w=5.25u l=0.6u m=24
VREF_T_N    ref_t_n   0 {vdd}
VREF_T_VOL  ref_t_vol 0 0.4
VREF_T_P    ref_t_p   0 0
VREF_T_VOH  ref_t_voh 0 {vdd - 0.4}

XREF_S4_N     ref_s4_n    high 0   0   sg13_hv_nmos w=1.75u l=0.6u m=6
XREF_S4_VOL   ref_s4_vol  high 0   0   sg13_hv_nmos w=1.75u l=0.6u m=6
XREF_S4_P     ref_s4_p    low  vdd vdd sg13_hv_pmos w=2.625u l=0.6u m=12
XREF_S4_VOH   ref_s4_voh  low  vdd vdd sg13_hv_pmos w=2.625u l=0.6u m=12
VREF_S4_N     ref_s4_n    0 {vdd}
VREF_S4_VOL   ref_s4_vol  0 0.4
VREF_S4_P     ref_s4_p    0 0
VREF_S4_VOH   ref_s4_voh  0 {vdd - 0.4}

XREF_T4_N     ref_t4_n    high 0   0   sg13_hv_nmos w=1.75u l=0.6u m=6
XREF_T4_VOL   ref_t4_vol  high 0   0   sg13_hv_nmos w=1.75u l=0.6u m=6
XREF_T4_P     ref_t4_p    low  vdd vdd sg13_hv_pmos w=1.575u l=0.6u m=20
XREF_T4_VOH   ref_t4_voh  low  vdd vdd sg13_hv_pmos w=1.575u l=0.6u m=20
VREF_T4_N     ref_t4_n    0 {vdd}
VREF_T4_VOL   ref_t4_vol  0 0.4
VREF_T4_P     ref_t4_p    0 0
VREF_T4_VOH   ref_t4_voh  0 {vdd - 0.4}

XREF_S30_N    ref_s30_n   high 0   0   sg13_hv_nmos w=2.75u l=0.6u m=28
XREF_S30_VOL  ref_s30_vol high 0   0   sg13_hv_nmos w=2.75u l=0.6u m=28
XREF_S30_P    ref_s30_p   low  vdd vdd sg13_hv_pmos w=8.5u l=0.6u m=28
XREF_S30_VOH  ref_s30_voh low  vdd vdd sg13_hv_pmos w=8.5u l=0.6u m=28
VREF_S30_N    ref_s30_n   0 {vdd}
VREF_S30_VOL  ref_s30_vol 0 0.4
VREF_S30_P    ref_s30_p   0 0
VREF_S30_VOH  ref_s30_voh 0 {vdd - 0.4}

XREF_T30_N    ref_t30_n   high 0   0   sg13_hv_nmos w=2.75u l=0.6u m=28
XREF_T30_VOL  ref_t30_vol high 0   0   sg13_hv_nmos w=2.75u l=0.6u m=28
XREF_T30_P    ref_t30_p   low  vdd vdd sg13_hv_pmos w=8.5u l=0.6u m=28
XREF_T30_VOH  ref_t30_voh low  vdd vdd sg13_hv_pmos w=8.5u l=0.6u m=28
VREF_T30_N    ref_t30_n   0 {vdd}
VREF_T30_VOL  ref_t30_vol 0 0.4
VREF_T30_P    ref_t30_p   0 0
VREF_T30_VOH  ref_t30_voh 0 {vdd - 0.4}

.control
set num_threads = 1
optran 1 0 0 0 1u 0
op

* pad current in mA, sink as current out of the pad
let s_sink_ma      = -i(vs_sink)*1e3
let s_sink_vol_ma  = -i(vs_vol)*1e3
let s_source_ma    = i(vs_source)*1e3
let s_source_voh_ma = i(vs_voh)*1e3
let t_sink_ma      = -i(vt_sink)*1e3
let t_sink_vol_ma  = -i(vt_vol)*1e3
let t_source_ma    = i(vt_source)*1e3
let t_source_voh_ma = i(vt_voh)*1e3
let s4_sink_ma        = -i(vs4_sink)*1e3
let s4_sink_vol_ma    = -i(vs4_vol)*1e3
let s4_source_ma      = i(vs4_source)*1e3
let s4_source_voh_ma  = i(vs4_voh)*1e3
let t4_sink_ma        = -i(vt4_sink)*1e3
let t4_sink_vol_ma    = -i(vt4_vol)*1e3
let t4_source_ma      = i(vt4_source)*1e3
let t4_source_voh_ma  = i(vt4_voh)*1e3
let s30_sink_ma       = -i(vs30_sink)*1e3
let s30_sink_vol_ma   = -i(vs30_vol)*1e3
let s30_source_ma     = i(vs30_source)*1e3
let s30_source_voh_ma = i(vs30_voh)*1e3
let t30_sink_ma       = -i(vt30_sink)*1e3
let t30_sink_vol_ma   = -i(vt30_vol)*1e3
let t30_source_ma     = i(vt30_source)*1e3
let t30_source_voh_ma = i(vt30_voh)*1e3
let ref_s_sink_ma   = -i(vref_s_n)*1e3
let ref_s_source_ma = i(vref_s_p)*1e3
let ref_s_vol_ma    = -i(vref_s_vol)*1e3
let ref_s_voh_ma    = i(vref_s_voh)*1e3
let ref_t_sink_ma   = -i(vref_t_n)*1e3
let ref_t_source_ma = i(vref_t_p)*1e3
let ref_t_vol_ma    = -i(vref_t_vol)*1e3
let ref_t_voh_ma    = i(vref_t_voh)*1e3
let ref_s4_sink_ma    = -i(vref_s4_n)*1e3
let ref_s4_source_ma  = i(vref_s4_p)*1e3
let ref_s4_vol_ma     = -i(vref_s4_vol)*1e3
let ref_s4_voh_ma     = i(vref_s4_voh)*1e3
let ref_t4_sink_ma    = -i(vref_t4_n)*1e3
let ref_t4_source_ma  = i(vref_t4_p)*1e3
let ref_t4_vol_ma     = -i(vref_t4_vol)*1e3
let ref_t4_voh_ma     = i(vref_t4_voh)*1e3
let ref_s30_sink_ma   = -i(vref_s30_n)*1e3
let ref_s30_source_ma = i(vref_s30_p)*1e3
let ref_s30_vol_ma    = -i(vref_s30_vol)*1e3
let ref_s30_voh_ma    = i(vref_s30_voh)*1e3
let ref_t30_sink_ma   = -i(vref_t30_n)*1e3
let ref_t30_source_ma = i(vref_t30_p)*1e3
let ref_t30_vol_ma    = -i(vref_t30_vol)*1e3
let ref_t30_voh_ma    = i(vref_t30_voh)*1e3

* departure from the reference device in percent
let s_sink_error_pct   = 100*(s_sink_ma - ref_s_sink_ma)/ref_s_sink_ma
let s_source_error_pct = 100*(s_source_ma - ref_s_source_ma)/ref_s_source_ma
let t_sink_error_pct   = 100*(t_sink_ma - ref_t_sink_ma)/ref_t_sink_ma
let t_source_error_pct = 100*(t_source_ma - ref_t_source_ma)/ref_t_source_ma
let s_vol_error_pct    = 100*(s_sink_vol_ma - ref_s_vol_ma)/ref_s_vol_ma
let s_voh_error_pct    = 100*(s_source_voh_ma - ref_s_voh_ma)/ref_s_voh_ma
let t_vol_error_pct    = 100*(t_sink_vol_ma - ref_t_vol_ma)/ref_t_vol_ma
let t_voh_error_pct    = 100*(t_source_voh_ma - ref_t_voh_ma)/ref_t_voh_ma
let s4_sink_error_pct    = 100*(s4_sink_ma - ref_s4_sink_ma)/ref_s4_sink_ma
let s4_source_error_pct  = 100*(s4_source_ma - ref_s4_source_ma)/ref_s4_source_ma
let s4_vol_error_pct     = 100*(s4_sink_vol_ma - ref_s4_vol_ma)/ref_s4_vol_ma
let s4_voh_error_pct     = 100*(s4_source_voh_ma - ref_s4_voh_ma)/ref_s4_voh_ma
let t4_sink_error_pct    = 100*(t4_sink_ma - ref_t4_sink_ma)/ref_t4_sink_ma
let t4_source_error_pct  = 100*(t4_source_ma - ref_t4_source_ma)/ref_t4_source_ma
let t4_vol_error_pct     = 100*(t4_sink_vol_ma - ref_t4_vol_ma)/ref_t4_vol_ma
let t4_voh_error_pct     = 100*(t4_source_voh_ma - ref_t4_voh_ma)/ref_t4_voh_ma
let s30_sink_error_pct   = 100*(s30_sink_ma - ref_s30_sink_ma)/ref_s30_sink_ma
let s30_source_error_pct = 100*(s30_source_ma - ref_s30_source_ma)/ref_s30_source_ma
let s30_vol_error_pct    = 100*(s30_sink_vol_ma - ref_s30_vol_ma)/ref_s30_vol_ma
let s30_voh_error_pct    = 100*(s30_source_voh_ma - ref_s30_voh_ma)/ref_s30_voh_ma
let t30_sink_error_pct   = 100*(t30_sink_ma - ref_t30_sink_ma)/ref_t30_sink_ma
let t30_source_error_pct = 100*(t30_source_ma - ref_t30_source_ma)/ref_t30_source_ma
let t30_vol_error_pct    = 100*(t30_sink_vol_ma - ref_t30_vol_ma)/ref_t30_vol_ma
let t30_voh_error_pct    = 100*(t30_source_voh_ma - ref_t30_voh_ma)/ref_t30_voh_ma

print s_sink_ma s_source_ma s_sink_vol_ma s_source_voh_ma
print t_sink_ma t_source_ma t_sink_vol_ma t_source_voh_ma
print ref_s_sink_ma ref_s_source_ma ref_s_vol_ma ref_s_voh_ma
print ref_t_sink_ma ref_t_source_ma ref_t_vol_ma ref_t_voh_ma
print s_sink_error_pct s_source_error_pct t_sink_error_pct t_source_error_pct
print s_vol_error_pct s_voh_error_pct t_vol_error_pct t_voh_error_pct
print s4_sink_ma s4_source_ma s4_sink_vol_ma s4_source_voh_ma
print ref_s4_sink_ma ref_s4_source_ma ref_s4_vol_ma ref_s4_voh_ma
print s4_sink_error_pct s4_source_error_pct s4_vol_error_pct s4_voh_error_pct
print t4_sink_ma t4_source_ma t4_sink_vol_ma t4_source_voh_ma
print ref_t4_sink_ma ref_t4_source_ma ref_t4_vol_ma ref_t4_voh_ma
print t4_sink_error_pct t4_source_error_pct t4_vol_error_pct t4_voh_error_pct
print s30_sink_ma s30_source_ma s30_sink_vol_ma s30_source_voh_ma
print ref_s30_sink_ma ref_s30_source_ma ref_s30_vol_ma ref_s30_voh_ma
print s30_sink_error_pct s30_source_error_pct s30_vol_error_pct s30_voh_error_pct
print t30_sink_ma t30_source_ma t30_sink_vol_ma t30_source_voh_ma
print ref_t30_sink_ma ref_t30_source_ma ref_t30_vol_ma ref_t30_voh_ma
print t30_sink_error_pct t30_source_error_pct t30_vol_error_pct t30_voh_error_pct
.endc

.end
