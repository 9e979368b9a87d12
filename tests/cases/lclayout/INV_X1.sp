* INV_X1: an inverter for the lclayout run test
.subckt INV_X1 A Y VDD VSS
M1 Y A VSS VSS nmos W=1.0u L=0.45u
M2 Y A VDD VDD pmos W=2.0u L=0.4u
.ends INV_X1
