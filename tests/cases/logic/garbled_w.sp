* INV_T with a width that is not a SPICE number
.subckt INV_T A Y VDD VSS
M1 Y A VSS VSS nmos W=1.0.u L=0.45u
M2 Y A VDD VDD pmos W=2.0u L=0.4u
.ends INV_T
