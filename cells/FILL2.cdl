* FILL2: row filler, no devices
.subckt FILL2 VDD VSS
.ends FILL2
