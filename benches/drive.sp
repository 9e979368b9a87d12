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
* Reference devices
* ----------------------------------------------------------------------------

* One multi-finger device of each type per pad bias and driver, sized as that
* driver, outside any cell. The extraction has no wire resistance, so a driver must
* match it.
XREF_S_N    ref_s_n   high 0   0   sg13_hv_nmos w=42u  l=0.6u ng=12
XREF_S_VOL  ref_s_vol high 0   0   sg13_hv_nmos w=42u  l=0.6u ng=12
XREF_S_P    ref_s_p   low  vdd vdd sg13_hv_pmos w=126u l=0.6u ng=24
XREF_S_VOH  ref_s_voh low  vdd vdd sg13_hv_pmos w=126u l=0.6u ng=24
VREF_S_N    ref_s_n   0 {vdd}
VREF_S_VOL  ref_s_vol 0 0.4
VREF_S_P    ref_s_p   0 0
VREF_S_VOH  ref_s_voh 0 {vdd - 0.4}

XREF_T_N    ref_t_n   high 0   0   sg13_hv_nmos w=42u  l=0.6u ng=10
XREF_T_VOL  ref_t_vol high 0   0   sg13_hv_nmos w=42u  l=0.6u ng=10
XREF_T_P    ref_t_p   low  vdd vdd sg13_hv_pmos w=126u l=0.6u ng=24
XREF_T_VOH  ref_t_voh low  vdd vdd sg13_hv_pmos w=126u l=0.6u ng=24
VREF_T_N    ref_t_n   0 {vdd}
VREF_T_VOL  ref_t_vol 0 0.4
VREF_T_P    ref_t_p   0 0
VREF_T_VOH  ref_t_voh 0 {vdd - 0.4}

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
let ref_s_sink_ma   = -i(vref_s_n)*1e3
let ref_s_source_ma = i(vref_s_p)*1e3
let ref_s_vol_ma    = -i(vref_s_vol)*1e3
let ref_s_voh_ma    = i(vref_s_voh)*1e3
let ref_t_sink_ma   = -i(vref_t_n)*1e3
let ref_t_source_ma = i(vref_t_p)*1e3
let ref_t_vol_ma    = -i(vref_t_vol)*1e3
let ref_t_voh_ma    = i(vref_t_voh)*1e3

* departure from the reference device in percent
let s_sink_error_pct   = 100*(s_sink_ma - ref_s_sink_ma)/ref_s_sink_ma
let s_source_error_pct = 100*(s_source_ma - ref_s_source_ma)/ref_s_source_ma
let t_sink_error_pct   = 100*(t_sink_ma - ref_t_sink_ma)/ref_t_sink_ma
let t_source_error_pct = 100*(t_source_ma - ref_t_source_ma)/ref_t_source_ma
let s_vol_error_pct    = 100*(s_sink_vol_ma - ref_s_vol_ma)/ref_s_vol_ma
let s_voh_error_pct    = 100*(s_source_voh_ma - ref_s_voh_ma)/ref_s_voh_ma
let t_vol_error_pct    = 100*(t_sink_vol_ma - ref_t_vol_ma)/ref_t_vol_ma
let t_voh_error_pct    = 100*(t_source_voh_ma - ref_t_voh_ma)/ref_t_voh_ma

print s_sink_ma s_source_ma s_sink_vol_ma s_source_voh_ma
print t_sink_ma t_source_ma t_sink_vol_ma t_source_voh_ma
print ref_s_sink_ma ref_s_source_ma ref_s_vol_ma ref_s_voh_ma
print ref_t_sink_ma ref_t_source_ma ref_t_vol_ma ref_t_voh_ma
print s_sink_error_pct s_source_error_pct t_sink_error_pct t_source_error_pct
print s_vol_error_pct s_voh_error_pct t_vol_error_pct t_voh_error_pct
.endc

.end
