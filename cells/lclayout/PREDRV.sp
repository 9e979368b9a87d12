* ----------------------------------------------------------------------------
* PREDRV.sp: PREDRV transistor netlist for lclayout
* ----------------------------------------------------------------------------

.subckt PREDRV A EN PG NG VDD VSS

* EN inverter
MP0 ENB        EN  VDD        VDD pmos W=2.00u L=0.40u
MN0 ENB        EN  VSS        VSS nmos W=1.00u L=0.45u

* PG = !(A & EN)
* Four A fingers pull PG up against one series pair pulling it down, so the
* output PMOS turns off faster than it turns on.
MP1 PG         A   VDD        VDD pmos W=2.17u L=0.40u
MP2 PG         A   VDD        VDD pmos W=2.17u L=0.40u
MP3 PG         A   VDD        VDD pmos W=2.17u L=0.40u
MP4 PG         A   VDD        VDD pmos W=2.17u L=0.40u
MP5 PG         EN  VDD        VDD pmos W=2.17u L=0.40u
MN1 PG         A   NAND_STACK VSS nmos W=2.17u L=0.45u
MN2 NAND_STACK EN  VSS        VSS nmos W=2.17u L=0.45u

* NG = !A & EN
* A series PMOS pair pulls NG up against a single A finger pulling it down, so
* the output NMOS turns off faster than it turns on.
MP6 NG         A   NOR_STACK  VDD pmos W=2.17u L=0.40u
MP7 NOR_STACK  ENB VDD        VDD pmos W=2.17u L=0.40u
MP8 NOR_STACK  ENB VDD        VDD pmos W=2.17u L=0.40u
MN3 NG         A   VSS        VSS nmos W=2.17u L=0.45u
MN4 NG         ENB VSS        VSS nmos W=1.00u L=0.45u
.ends PREDRV
