FOLIO drivers beside the kit's sg13g2_IOPadOut4mA, 16mA and 30mA, pad current
* ----------------------------------------------------------------------------
* kit_drive.sp: driver pad current against the kit pad cell of the same class
* ----------------------------------------------------------------------------
*
* Run by `python -m folio.bench benches/kit_drive.sp` as a command bench: the
* runner puts the models, the extracted drivers, the kit's sg13g2_io SPICE and
* vcore, the kit's core supply at this IO corner, above the body. Each kit
* cell's gates are driven from c2p through its own level shifter
* (sg13g2_GateLevelUpInv) on vcore, so they swing between iovss and iovdd as
* PG and NG do. The pad is held at the far rail (Vds = Vgs = VDD), at VOL =
* 0.4 V or at VOH = VDD - 0.4 V.

* iteration bound of the operating point, with no stepping fallback. With the
* drivers of the drive series in the deck, the ss point took more than 400.
.options itl1=1000 gminsteps=0 srcsteps=0

* supplies and gate levels
VIO   vio   0 {vdd}
VCORE vcore 0 {vcore}
VHI   high  0 {vdd}
VLO   low   0 0

* ----------------------------------------------------------------------------
* OUTDRV_S_16MA and OUTDRV_T_16MA: sink with PG and NG high, source with both low
* ----------------------------------------------------------------------------

XS_SINK     high high s_sink     vio 0 OUTDRV_S_16MA
XS_VOL      high high s_vol      vio 0 OUTDRV_S_16MA
XS_SOURCE   low  low  s_source   vio 0 OUTDRV_S_16MA
XS_VOH      low  low  s_voh      vio 0 OUTDRV_S_16MA
VS_SINK     s_sink     0 {vdd}
VS_VOL      s_vol      0 0.4
VS_SOURCE   s_source   0 0
VS_VOH      s_voh      0 {vdd - 0.4}

XT_SINK     high high t_sink     vio 0 OUTDRV_T_16MA
XT_VOL      high high t_vol      vio 0 OUTDRV_T_16MA
XT_SOURCE   low  low  t_source   vio 0 OUTDRV_T_16MA
XT_VOH      low  low  t_voh      vio 0 OUTDRV_T_16MA
VT_SINK     t_sink     0 {vdd}
VT_VOL      t_vol      0 0.4
VT_SOURCE   t_source   0 0
VT_VOH      t_voh      0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* sg13g2_IOPadOut16mA (vss vdd iovss iovdd c2p pad): sink with c2p low,
* source with c2p high
* ----------------------------------------------------------------------------

XK_SINK     0 vcore 0 vio 0     k_sink     sg13g2_IOPadOut16mA
XK_VOL      0 vcore 0 vio 0     k_vol      sg13g2_IOPadOut16mA
XK_SOURCE   0 vcore 0 vio vcore k_source   sg13g2_IOPadOut16mA
XK_VOH      0 vcore 0 vio vcore k_voh      sg13g2_IOPadOut16mA
VK_SINK     k_sink     0 {vdd}
VK_VOL      k_vol      0 0.4
VK_SOURCE   k_source   0 0
VK_VOH      k_voh      0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_S_4MA and OUTDRV_T_4MA: sink with PG and NG high, source with both low
* ----------------------------------------------------------------------------

XS4_SINK    high high s4_sink    vio 0 OUTDRV_S_4MA
XS4_VOL     high high s4_vol     vio 0 OUTDRV_S_4MA
XS4_SOURCE  low  low  s4_source  vio 0 OUTDRV_S_4MA
XS4_VOH     low  low  s4_voh     vio 0 OUTDRV_S_4MA
VS4_SINK    s4_sink    0 {vdd}
VS4_VOL     s4_vol     0 0.4
VS4_SOURCE  s4_source  0 0
VS4_VOH     s4_voh     0 {vdd - 0.4}

XT4_SINK    high high t4_sink    vio 0 OUTDRV_T_4MA
XT4_VOL     high high t4_vol     vio 0 OUTDRV_T_4MA
XT4_SOURCE  low  low  t4_source  vio 0 OUTDRV_T_4MA
XT4_VOH     low  low  t4_voh     vio 0 OUTDRV_T_4MA
VT4_SINK    t4_sink    0 {vdd}
VT4_VOL     t4_vol     0 0.4
VT4_SOURCE  t4_source  0 0
VT4_VOH     t4_voh     0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* sg13g2_IOPadOut4mA (vss vdd iovss iovdd c2p pad): sink with c2p low,
* source with c2p high
* ----------------------------------------------------------------------------

XK4_SINK    0 vcore 0 vio 0     k4_sink    sg13g2_IOPadOut4mA
XK4_VOL     0 vcore 0 vio 0     k4_vol     sg13g2_IOPadOut4mA
XK4_SOURCE  0 vcore 0 vio vcore k4_source  sg13g2_IOPadOut4mA
XK4_VOH     0 vcore 0 vio vcore k4_voh     sg13g2_IOPadOut4mA
VK4_SINK    k4_sink    0 {vdd}
VK4_VOL     k4_vol     0 0.4
VK4_SOURCE  k4_source  0 0
VK4_VOH     k4_voh     0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* OUTDRV_S_30MA and OUTDRV_T_30MA: sink with PG and NG high, source with both low
* ----------------------------------------------------------------------------

XS30_SINK   high high s30_sink   vio 0 OUTDRV_S_30MA
XS30_VOL    high high s30_vol    vio 0 OUTDRV_S_30MA
XS30_SOURCE low  low  s30_source vio 0 OUTDRV_S_30MA
XS30_VOH    low  low  s30_voh    vio 0 OUTDRV_S_30MA
VS30_SINK   s30_sink   0 {vdd}
VS30_VOL    s30_vol    0 0.4
VS30_SOURCE s30_source 0 0
VS30_VOH    s30_voh    0 {vdd - 0.4}

XT30_SINK   high high t30_sink   vio 0 OUTDRV_T_30MA
XT30_VOL    high high t30_vol    vio 0 OUTDRV_T_30MA
XT30_SOURCE low  low  t30_source vio 0 OUTDRV_T_30MA
XT30_VOH    low  low  t30_voh    vio 0 OUTDRV_T_30MA
VT30_SINK   t30_sink   0 {vdd}
VT30_VOL    t30_vol    0 0.4
VT30_SOURCE t30_source 0 0
VT30_VOH    t30_voh    0 {vdd - 0.4}

* ----------------------------------------------------------------------------
* sg13g2_IOPadOut30mA (vss vdd iovss iovdd c2p pad): sink with c2p low,
* source with c2p high
* ----------------------------------------------------------------------------

XK30_SINK   0 vcore 0 vio 0     k30_sink   sg13g2_IOPadOut30mA
XK30_VOL    0 vcore 0 vio 0     k30_vol    sg13g2_IOPadOut30mA
XK30_SOURCE 0 vcore 0 vio vcore k30_source sg13g2_IOPadOut30mA
XK30_VOH    0 vcore 0 vio vcore k30_voh    sg13g2_IOPadOut30mA
VK30_SINK   k30_sink   0 {vdd}
VK30_VOL    k30_vol    0 0.4
VK30_SOURCE k30_source 0 0
VK30_VOH    k30_voh    0 {vdd - 0.4}

.control
set num_threads = 1
optran 1 0 0 0 1u 0
op

* pad current in mA, sink as current out of the pad
let s_sink_ma                = -i(vs_sink)*1e3
let s_sink_vol_ma            = -i(vs_vol)*1e3
let s_source_ma              = i(vs_source)*1e3
let s_source_voh_ma          = i(vs_voh)*1e3
let t_sink_ma                = -i(vt_sink)*1e3
let t_sink_vol_ma            = -i(vt_vol)*1e3
let t_source_ma              = i(vt_source)*1e3
let t_source_voh_ma          = i(vt_voh)*1e3
let k_sink_ma                = -i(vk_sink)*1e3
let k_sink_vol_ma            = -i(vk_vol)*1e3
let k_source_ma              = i(vk_source)*1e3
let k_source_voh_ma          = i(vk_voh)*1e3
let s4_sink_ma               = -i(vs4_sink)*1e3
let s4_sink_vol_ma           = -i(vs4_vol)*1e3
let s4_source_ma             = i(vs4_source)*1e3
let s4_source_voh_ma         = i(vs4_voh)*1e3
let t4_sink_ma               = -i(vt4_sink)*1e3
let t4_sink_vol_ma           = -i(vt4_vol)*1e3
let t4_source_ma             = i(vt4_source)*1e3
let t4_source_voh_ma         = i(vt4_voh)*1e3
let k4_sink_ma               = -i(vk4_sink)*1e3
let k4_sink_vol_ma           = -i(vk4_vol)*1e3
let k4_source_ma             = i(vk4_source)*1e3
let k4_source_voh_ma         = i(vk4_voh)*1e3
let s30_sink_ma              = -i(vs30_sink)*1e3
let s30_sink_vol_ma          = -i(vs30_vol)*1e3
let s30_source_ma            = i(vs30_source)*1e3
let s30_source_voh_ma        = i(vs30_voh)*1e3
let t30_sink_ma              = -i(vt30_sink)*1e3
let t30_sink_vol_ma          = -i(vt30_vol)*1e3
let t30_source_ma            = i(vt30_source)*1e3
let t30_source_voh_ma        = i(vt30_voh)*1e3
let k30_sink_ma              = -i(vk30_sink)*1e3
let k30_sink_vol_ma          = -i(vk30_vol)*1e3
let k30_source_ma            = i(vk30_source)*1e3
let k30_source_voh_ma        = i(vk30_voh)*1e3

* margins, FOLIO less the kit cell of the class
let s_sink_margin_ma         = s_sink_ma - k_sink_ma
let s_source_margin_ma       = s_source_ma - k_source_ma
let s_sink_vol_margin_ma     = s_sink_vol_ma - k_sink_vol_ma
let s_source_voh_margin_ma   = s_source_voh_ma - k_source_voh_ma
let t_sink_margin_ma         = t_sink_ma - k_sink_ma
let t_source_margin_ma       = t_source_ma - k_source_ma
let t_sink_vol_margin_ma     = t_sink_vol_ma - k_sink_vol_ma
let t_source_voh_margin_ma   = t_source_voh_ma - k_source_voh_ma
let s4_sink_margin_ma        = s4_sink_ma - k4_sink_ma
let s4_source_margin_ma      = s4_source_ma - k4_source_ma
let s4_sink_vol_margin_ma    = s4_sink_vol_ma - k4_sink_vol_ma
let s4_source_voh_margin_ma  = s4_source_voh_ma - k4_source_voh_ma
let t4_sink_margin_ma        = t4_sink_ma - k4_sink_ma
let t4_source_margin_ma      = t4_source_ma - k4_source_ma
let t4_sink_vol_margin_ma    = t4_sink_vol_ma - k4_sink_vol_ma
let t4_source_voh_margin_ma  = t4_source_voh_ma - k4_source_voh_ma
let s30_sink_margin_ma       = s30_sink_ma - k30_sink_ma
let s30_source_margin_ma     = s30_source_ma - k30_source_ma
let s30_sink_vol_margin_ma   = s30_sink_vol_ma - k30_sink_vol_ma
let s30_source_voh_margin_ma = s30_source_voh_ma - k30_source_voh_ma
let t30_sink_margin_ma       = t30_sink_ma - k30_sink_ma
let t30_source_margin_ma     = t30_source_ma - k30_source_ma
let t30_sink_vol_margin_ma   = t30_sink_vol_ma - k30_sink_vol_ma
let t30_source_voh_margin_ma = t30_source_voh_ma - k30_source_voh_ma

print s_sink_ma s_source_ma s_sink_vol_ma s_source_voh_ma
print t_sink_ma t_source_ma t_sink_vol_ma t_source_voh_ma
print k_sink_ma k_source_ma k_sink_vol_ma k_source_voh_ma
print s_sink_margin_ma s_source_margin_ma s_sink_vol_margin_ma s_source_voh_margin_ma
print t_sink_margin_ma t_source_margin_ma t_sink_vol_margin_ma t_source_voh_margin_ma
print s4_sink_ma s4_source_ma s4_sink_vol_ma s4_source_voh_ma
print t4_sink_ma t4_source_ma t4_sink_vol_ma t4_source_voh_ma
print k4_sink_ma k4_source_ma k4_sink_vol_ma k4_source_voh_ma
print s4_sink_margin_ma s4_source_margin_ma s4_sink_vol_margin_ma s4_source_voh_margin_ma
print t4_sink_margin_ma t4_source_margin_ma t4_sink_vol_margin_ma t4_source_voh_margin_ma
print s30_sink_ma s30_source_ma s30_sink_vol_ma s30_source_voh_ma
print t30_sink_ma t30_source_ma t30_sink_vol_ma t30_source_voh_ma
print k30_sink_ma k30_source_ma k30_sink_vol_ma k30_source_voh_ma
print s30_sink_margin_ma s30_source_margin_ma s30_sink_vol_margin_ma s30_source_voh_margin_ma
print t30_sink_margin_ma t30_source_margin_ma t30_sink_vol_margin_ma t30_source_voh_margin_ma
.endc

.end
