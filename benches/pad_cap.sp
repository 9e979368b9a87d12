FOLIO driver-off PAD capacitance beside the kit's three-state pad cells
* ----------------------------------------------------------------------------
* pad_cap.sp: PAD capacitance with the driver off, by AC admittance
* ----------------------------------------------------------------------------
*
* Run by `python -m folio.bench benches/pad_cap.sp` as a command bench: the
* runner puts the models, the extracted drivers, the kit's sg13g2_io SPICE and
* vcore above the body. The method is apart from the Liberty writer's charge
* over swing: at each of 11 PAD biases from 0 V to VDD the capacitance is the
* imaginary part of the PAD admittance at 1 MHz over 2 pi f, and the figure is
* its average over the bias with trapezoid weights (half at either end). The
* drivers are off with PG at VDD and NG at 0 V. The kit's sg13g2_IOPadOut cells
* have no off state, so the kit cell of each class is its three-state form,
* sg13g2_IOPadTriOut4mA, 16mA or 30mA, with the same clamp devices and diodes,
* held off with c2p_en low.

* iteration bound of the operating point, with no stepping fallback
.options itl1=400 gminsteps=0 srcsteps=0

* supplies and gate levels
VIO   vio   0 {vdd}
VCORE vcore 0 {vcore}
VHI   high  0 {vdd}
VLO   low   0 0

* PAD of each cell at the bias, with a 1 V AC part
XS   high low s_pad   vio 0 OUTDRV_S_16MA
XT   high low t_pad   vio 0 OUTDRV_T_16MA
XS4  high low s4_pad  vio 0 OUTDRV_S_4MA
XT4  high low t4_pad  vio 0 OUTDRV_T_4MA
XS30 high low s30_pad vio 0 OUTDRV_S_30MA
XT30 high low t30_pad vio 0 OUTDRV_T_30MA
* sg13g2_IOPadTriOut4mA, 16mA and 30mA (vss vdd iovss iovdd c2p c2p_en pad)
XK   0 vcore 0 vio low low k_pad   sg13g2_IOPadTriOut16mA
XK4  0 vcore 0 vio low low k4_pad  sg13g2_IOPadTriOut4mA
XK30 0 vcore 0 vio low low k30_pad sg13g2_IOPadTriOut30mA
VS   s_pad   0 dc 0 ac 1
VT   t_pad   0 dc 0 ac 1
VS4  s4_pad  0 dc 0 ac 1
VT4  t4_pad  0 dc 0 ac 1
VS30 s30_pad 0 dc 0 ac 1
VT30 t30_pad 0 dc 0 ac 1
VK   k_pad   0 dc 0 ac 1
VK4  k4_pad  0 dc 0 ac 1
VK30 k30_pad 0 dc 0 ac 1

.control
set num_threads = 1
optran 1 0 0 0 1u 0

* the sums live in the const plot, each AC run in a plot of its own
let points = 10
let s_sum = 0
let t_sum = 0
let s4_sum = 0
let t4_sum = 0
let s30_sum = 0
let t30_sum = 0
let k_sum = 0
let k4_sum = 0
let k30_sum = 0
let weights = 0
let k = 0
op
let supply = v(vio)
setplot const
let swing = op1.supply
destroy op1
while k <= points
  let bias = swing * k / points
  alter VS dc = $&bias
  alter VT dc = $&bias
  alter VS4 dc = $&bias
  alter VT4 dc = $&bias
  alter VS30 dc = $&bias
  alter VT30 dc = $&bias
  alter VK dc = $&bias
  alter VK4 dc = $&bias
  alter VK30 dc = $&bias
  ac lin 1 1e6 1e6
  let cs   = -imag(i(vs)) / (2 * pi * 1e6)
  let ct   = -imag(i(vt)) / (2 * pi * 1e6)
  let cs4  = -imag(i(vs4)) / (2 * pi * 1e6)
  let ct4  = -imag(i(vt4)) / (2 * pi * 1e6)
  let cs30 = -imag(i(vs30)) / (2 * pi * 1e6)
  let ct30 = -imag(i(vt30)) / (2 * pi * 1e6)
  let ck   = -imag(i(vk)) / (2 * pi * 1e6)
  let ck4  = -imag(i(vk4)) / (2 * pi * 1e6)
  let ck30 = -imag(i(vk30)) / (2 * pi * 1e6)
  setplot const
  let weight = 1
  if k = 0
    let weight = 0.5
  end
  if k = points
    let weight = 0.5
  end
  let s_sum   = s_sum   + weight * ac1.cs
  let t_sum   = t_sum   + weight * ac1.ct
  let s4_sum  = s4_sum  + weight * ac1.cs4
  let t4_sum  = t4_sum  + weight * ac1.ct4
  let s30_sum = s30_sum + weight * ac1.cs30
  let t30_sum = t30_sum + weight * ac1.ct30
  let k_sum   = k_sum   + weight * ac1.ck
  let k4_sum  = k4_sum  + weight * ac1.ck4
  let k30_sum = k30_sum + weight * ac1.ck30
  let weights = weights + weight
  destroy ac1
  let k = k + 1
end

* trapezoid averages in fF
let s_pad_ff   = real(s_sum / weights) * 1e15
let t_pad_ff   = real(t_sum / weights) * 1e15
let s4_pad_ff  = real(s4_sum / weights) * 1e15
let t4_pad_ff  = real(t4_sum / weights) * 1e15
let s30_pad_ff = real(s30_sum / weights) * 1e15
let t30_pad_ff = real(t30_sum / weights) * 1e15
let k_pad_ff   = real(k_sum / weights) * 1e15
let k4_pad_ff  = real(k4_sum / weights) * 1e15
let k30_pad_ff = real(k30_sum / weights) * 1e15
print s_pad_ff t_pad_ff k_pad_ff
print s4_pad_ff t4_pad_ff k4_pad_ff
print s30_pad_ff t30_pad_ff k30_pad_ff
.endc

.end
