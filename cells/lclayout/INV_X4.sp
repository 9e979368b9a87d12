* ----------------------------------------------------------------------------
* INV_X4.sp: INV_X4 transistor netlist for lclayout
* ----------------------------------------------------------------------------

.subckt INV_X4 A Y VDD VSS
MP0 Y A VDD VDD pmos W=2.17u L=0.40u
MP1 Y A VDD VDD pmos W=2.17u L=0.40u
MN0 Y A VSS VSS nmos W=1.00u L=0.45u
MN1 Y A VSS VSS nmos W=1.00u L=0.45u
.ends INV_X4
