FOLIO driver drain capacitance at 0 V drain bias
* ----------------------------------------------------------------------------
* drain_cap.sp: off driver PAD capacitance with and without its junction
* ----------------------------------------------------------------------------

* corner, temperature, supply, PAD bias and the two cells come from folio.drain_cap
.include setup.spice
.include cells.spice

* both slices off
VDD  vdd 0 {vdd}
VSS  vss 0 0
VPG  pg  0 {vdd}
VNG  ng  0 0

* PAD at 0 V across the measured junction
VEXT pad_ext 0 dc {vpad} ac 1
VNOJ pad_noj 0 dc {vpad} ac 1
XEXT pg ng pad_ext vdd vss DUT_EXT
XNOJ pg ng pad_noj vdd vss DUT_NOJ

.control
ac lin 1 1meg 1meg
let c_ext = -imag(i(VEXT)) / (2 * pi * 1e6)
let c_noj = -imag(i(VNOJ)) / (2 * pi * 1e6)
print c_ext c_noj
.endc

.end
