Runner test: a resistor across each supply
* the runner gives vdd from the header and vcore from the kit's IO corner
VIO   vio   0 {vdd}
VCORE vcore 0 {vcore}
RIO   vio   0 1k
RCORE vcore 0 1k
.control
op
let io_ma = -i(vio)*1e3
let core_ma = -i(vcore)*1e3
print io_ma core_ma
.endc
.end
