* INV_T with a PMOS finger wider than the upper half of the row
.subckt INV_T A Y VDD VSS
M1 Y A VSS VSS nmos W=1.0u L=0.45u
M2 Y A VDD VDD pmos W=3.0u L=0.4u
.ends INV_T
