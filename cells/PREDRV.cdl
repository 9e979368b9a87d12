* ----------------------------------------------------------------------------
* PREDRV.cdl: break-before-make predriver for OUTDRV
* ----------------------------------------------------------------------------

.SUBCKT PREDRV A EN PG NG VDD VSS
*.PININFO A:I EN:I PG:O NG:O VDD:B VSS:B

* EN inverter
MP0 ENB        EN  VDD        VDD sg13_hv_pmos w=2.00u l=0.40u
MN0 ENB        EN  VSS        VSS sg13_hv_nmos w=1.00u l=0.45u

* PG = !(A & EN)
* Four A fingers pull PG up against one series pair pulling it down, so the
* output PMOS turns off faster than it turns on.
MP1 PG         A   VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MP2 PG         A   VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MP3 PG         A   VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MP4 PG         A   VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MP5 PG         EN  VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MN1 PG         A   NAND_STACK VSS sg13_hv_nmos w=2.17u l=0.45u
MN2 NAND_STACK EN  VSS        VSS sg13_hv_nmos w=2.17u l=0.45u

* NG = !A & EN
* A series PMOS pair pulls NG up against a single A finger pulling it down, so
* the output NMOS turns off faster than it turns on.
MP6 NG         A   NOR_STACK  VDD sg13_hv_pmos w=2.17u l=0.40u
MP7 NOR_STACK  ENB VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MP8 NOR_STACK  ENB VDD        VDD sg13_hv_pmos w=2.17u l=0.40u
MN3 NG         A   VSS        VSS sg13_hv_nmos w=2.17u l=0.45u
MN4 NG         ENB VSS        VSS sg13_hv_nmos w=1.00u l=0.45u
.ENDS
