* FILL4: row filler, no devices
.subckt FILL4 VDD VSS
.ends FILL4
