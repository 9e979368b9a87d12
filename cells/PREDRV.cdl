* ----------------------------------------------------------------------------
* PREDRV.cdl: break-before-make predriver for OUTDRV, with set/reset senses
* ----------------------------------------------------------------------------

.SUBCKT PREDRV A EN PG NG VDD VSS
*.PININFO A:I EN:I PG:O NG:O VDD:B VSS:B

* EN inverter
MP0 ENB EN VDD VDD sg13_hv_pmos w=2.00u l=0.40u
MN0 ENB EN VSS VSS sg13_hv_nmos w=1.00u l=0.45u

* Set/reset senses. The command that moves a gate towards its on rail sets the
* block on the other gate's turn-on, and only the sense of the gate back within
* its off level clears it, with a slow edge that gives the route and the gate comb
* behind the pin time to follow. PGC and NGC are the gate commands, small gates
* with the inputs of PG and NG, skewed so that each moves before the gate it
* copies: a strong series stack against weak parallel fingers. PG's pin sits
* behind the route, so its own load is small, and a command that moved with it
* would set the block only after PG had left its rail.

* PGC = !(A & EN & NG_OFF), the PG command
MP1 PGC A VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MP2 PGC EN VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MP3 PGC NG_OFF VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MN1 PGC NG_OFF CMDP1 VSS sg13_hv_nmos w=2.17u l=0.45u
MN2 CMDP1 A CMDP2 VSS sg13_hv_nmos w=2.17u l=0.45u
MN3 CMDP2 EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u

* NGC = !(A | ENB | PG_ON), the NG command
MN4 NGC A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN5 NGC ENB VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN6 NGC PG_ON VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP4 NGC PG_ON CMDN1 VDD sg13_hv_pmos w=2.17u l=0.40u
MP5 CMDN1 A CMDN2 VDD sg13_hv_pmos w=2.17u l=0.40u
MP6 CMDN2 ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u

* NG_OFF = !(NG | NGC): low at once when NG is commanded high, high only once NG
* is low and no longer commanded, through two weak series pull-ups that put the
* switching point low and slow the rise
MN7 NG_OFF NG VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN8 NG_OFF NGC VSS VSS sg13_hv_nmos w=2.00u l=0.45u
MP7 NG_OFF NG NGOFF1 VDD sg13_hv_pmos w=2.00u l=0.40u
MP8 NGOFF1 NGC VDD VDD sg13_hv_pmos w=2.00u l=0.40u

* PG_ON = !(PG & PGC): high at once when PG is commanded low, low only once PG is
* high and no longer commanded, through three weak series pull-downs that put the
* switching point high and slow the fall
MP9 PG_ON PG VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP10 PG_ON PGC VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MN9 PG_ON PG SENSE VSS sg13_hv_nmos w=1.20u l=0.45u
MN10 SENSE PG SENSE2 VSS sg13_hv_nmos w=1.20u l=0.45u
MN11 SENSE2 PGC VSS VSS sg13_hv_nmos w=1.20u l=0.45u

* PG = !(A & EN & NG_OFF)
* 6 A fingers turn the output PMOS off fast, and 2 EN fingers on disable.
* It turns on through 2 legs of three, NG_OFF next to PG because it arrives
* last.
MP11 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP12 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP13 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP14 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP15 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP16 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP17 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP18 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP19 PG NG_OFF VDD VDD sg13_hv_pmos w=1.00u l=0.40u
MN12 PG NG_OFF NAND1A VSS sg13_hv_nmos w=2.17u l=0.45u
MN13 NAND1A A NAND2A VSS sg13_hv_nmos w=2.17u l=0.45u
MN14 NAND2A EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN15 PG NG_OFF NAND1B VSS sg13_hv_nmos w=2.17u l=0.45u
MN16 NAND1B A NAND2B VSS sg13_hv_nmos w=2.17u l=0.45u
MN17 NAND2B EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u

* NG = !(A | ENB | PG_ON)
* 3 A fingers turn the output NMOS off fast. It turns on through 4 legs of
* three, PG_ON next to NG.
MN18 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN19 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN20 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN21 NG ENB VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN22 NG PG_ON VSS VSS sg13_hv_nmos w=1.00u l=0.45u
MP20 NG PG_ON NOR1A VDD sg13_hv_pmos w=2.17u l=0.40u
MP21 NOR1A A NOR2A VDD sg13_hv_pmos w=2.17u l=0.40u
MP22 NOR2A ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP23 NG PG_ON NOR1B VDD sg13_hv_pmos w=2.17u l=0.40u
MP24 NOR1B A NOR2B VDD sg13_hv_pmos w=2.17u l=0.40u
MP25 NOR2B ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP26 NG PG_ON NOR1C VDD sg13_hv_pmos w=2.17u l=0.40u
MP27 NOR1C A NOR2C VDD sg13_hv_pmos w=2.17u l=0.40u
MP28 NOR2C ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP29 NG PG_ON NOR1D VDD sg13_hv_pmos w=2.17u l=0.40u
MP30 NOR1D A NOR2D VDD sg13_hv_pmos w=2.17u l=0.40u
MP31 NOR2D ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
.ENDS
