FOLIO driver-off PAD capacitance beside the kit's sg13g2_IOPadTriOut16mA
* ----------------------------------------------------------------------------
* pad_cap.sp: PAD capacitance with the driver off, by AC admittance
* ----------------------------------------------------------------------------
*
* Run by `python -m folio.bench benches/pad_cap.sp` as a command bench: the
* runner puts the models, the extracted OUTDRV_S_16MA and OUTDRV_T_16MA, the kit's
* sg13g2_io SPICE and vcore above the body. The method is apart from the
* Liberty writer's charge over swing: at each of 11 PAD biases from 0 V to VDD
* the capacitance is the imaginary part of the PAD admittance at 1 MHz over
* 2 pi f, and the figure is its average over the bias with trapezoid weights
* (half at either end). The drivers are off with PG at VDD and NG at 0 V. The
* kit's sg13g2_IOPadOut16mA has no off state, so the kit cell of the class is
* its three-state form, sg13g2_IOPadTriOut16mA, with the same clamp devices and
* diodes, held off with c2p_en low.

* iteration bound of the operating point, with no stepping fallback
.options itl1=400 gminsteps=0 srcsteps=0

* supplies and gate levels
VIO   vio   0 {vdd}
VCORE vcore 0 {vcore}
VHI   high  0 {vdd}
VLO   low   0 0

* PAD of each cell at the bias, with a 1 V AC part
XS high low s_pad vio 0 OUTDRV_S_16MA
XT high low t_pad vio 0 OUTDRV_T_16MA
* sg13g2_IOPadTriOut16mA (vss vdd iovss iovdd c2p c2p_en pad)
XK 0 vcore 0 vio low low k_pad sg13g2_IOPadTriOut16mA
VS s_pad 0 dc 0 ac 1
VT t_pad 0 dc 0 ac 1
VK k_pad 0 dc 0 ac 1

.control
set num_threads = 1
optran 1 0 0 0 1u 0

* the sums live in the const plot, each AC run in a plot of its own
let points = 10
let s_sum = 0
let t_sum = 0
let k_sum = 0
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
  alter VK dc = $&bias
  ac lin 1 1e6 1e6
  let cs = -imag(i(vs)) / (2 * pi * 1e6)
  let ct = -imag(i(vt)) / (2 * pi * 1e6)
  let ck = -imag(i(vk)) / (2 * pi * 1e6)
  setplot const
  let weight = 1
  if k = 0
    let weight = 0.5
  end
  if k = points
    let weight = 0.5
  end
  let s_sum = s_sum + weight * ac1.cs
  let t_sum = t_sum + weight * ac1.ct
  let k_sum = k_sum + weight * ac1.ck
  let weights = weights + weight
  destroy ac1
  let k = k + 1
end

* trapezoid averages in fF
let s_pad_ff = real(s_sum / weights) * 1e15
let t_pad_ff = real(t_sum / weights) * 1e15
let k_pad_ff = real(k_sum / weights) * 1e15
print s_pad_ff t_pad_ff k_pad_ff
.endc

.end
