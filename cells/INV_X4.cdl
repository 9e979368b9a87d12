* ----------------------------------------------------------------------------
* INV_X4.cdl: inverter, four times drive
* ----------------------------------------------------------------------------

.SUBCKT INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP1 Y A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u
MN1 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u
.ENDS
