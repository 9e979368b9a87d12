* NAND2_T two-input NAND for the fallback tests
.subckt NAND2_T A B Y VDD VSS
M1 Y A N1 VSS nmos W=1.5u L=0.45u
M2 N1 B VSS VSS nmos W=1.5u L=0.45u
M3 Y A VDD VDD pmos W=1.2u L=0.4u
M4 Y B VDD VDD pmos W=1.2u L=0.4u
.ends NAND2_T
