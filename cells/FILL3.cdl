* FILL3: row filler, no devices
.subckt FILL3 VDD VSS
.ends FILL3
