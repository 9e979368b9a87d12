* ----------------------------------------------------------------------------
* PREDRV_X2.cdl: PREDRV with twice its output stages, for the 30 mA gate load
* ----------------------------------------------------------------------------

.SUBCKT PREDRV_X2 A EN PG NG VDD VSS
*.PININFO A:I EN:I PG:O NG:O VDD:B VSS:B

* EN inverter, two fingers each
MP0 ENB EN VDD VDD sg13_hv_pmos w=2.00u l=0.40u
MP1 ENB EN VDD VDD sg13_hv_pmos w=2.00u l=0.40u
MN0 ENB EN VSS VSS sg13_hv_nmos w=1.00u l=0.45u
MN1 ENB EN VSS VSS sg13_hv_nmos w=1.00u l=0.45u

* Set/reset senses. The command that moves a gate towards its on rail sets the
* block on the other gate's turn-on, and only the sense of the gate back within
* its off level clears it, with a slow edge that gives the route and the gate comb
* behind the pin time to follow. PGC and NGC are the gate commands, small gates
* with the inputs of PG and NG, skewed so that each moves before the gate it
* copies: a strong series stack against weak parallel fingers. PG's pin sits
* behind the route, so its own load is small, and a command that moved with it
* would set the block only after PG had left its rail.

* PGC = !(A & EN & NG_OFF), the PG command
MP2 PGC A VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MP3 PGC EN VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MP4 PGC NG_OFF VDD VDD sg13_hv_pmos w=0.50u l=0.40u
MN2 PGC NG_OFF CMDP1 VSS sg13_hv_nmos w=2.17u l=0.45u
MN3 CMDP1 A CMDP2 VSS sg13_hv_nmos w=2.17u l=0.45u
MN4 CMDP2 EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u

* NGC = !(A | ENB | PG_ON), the NG command
MN5 NGC A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN6 NGC ENB VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN7 NGC PG_ON VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP5 NGC PG_ON CMDN1 VDD sg13_hv_pmos w=2.17u l=0.40u
MP6 CMDN1 A CMDN2 VDD sg13_hv_pmos w=2.17u l=0.40u
MP7 CMDN2 ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u

* NG_OFF = !(NG | NGC): low at once when NG is commanded high, high only once NG
* is low and no longer commanded, through two weak series pull-ups that put the
* switching point low and slow the rise
MN8 NG_OFF NG VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN9 NG_OFF NGC VSS VSS sg13_hv_nmos w=2.00u l=0.45u
MP8 NG_OFF NG NGOFF1 VDD sg13_hv_pmos w=2.00u l=0.40u
MP9 NGOFF1 NGC VDD VDD sg13_hv_pmos w=2.00u l=0.40u

* PG_ON = !(PG & PGC): high at once when PG is commanded low, low only once PG is
* high and no longer commanded, through three weak series pull-downs that put the
* switching point high and slow the fall
MP10 PG_ON PG VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP11 PG_ON PGC VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MN10 PG_ON PG SENSE VSS sg13_hv_nmos w=0.80u l=0.45u
MN11 SENSE PG SENSE2 VSS sg13_hv_nmos w=0.80u l=0.45u
MN12 SENSE2 PGC VSS VSS sg13_hv_nmos w=0.80u l=0.45u

* PG = !(A & EN & NG_OFF) (twice PREDRV's)
* 12 A fingers turn the output PMOS off fast, and 4 EN fingers on disable.
* It turns on through 4 legs of three, NG_OFF next to PG because it arrives
* last.
MP12 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP13 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP14 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP15 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP16 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP17 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP18 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP19 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP20 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP21 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP22 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP23 PG A VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP24 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP25 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP26 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP27 PG EN VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP28 PG NG_OFF VDD VDD sg13_hv_pmos w=1.00u l=0.40u
MP29 PG NG_OFF VDD VDD sg13_hv_pmos w=1.00u l=0.40u
MN13 PG NG_OFF NAND1A VSS sg13_hv_nmos w=2.17u l=0.45u
MN14 NAND1A A NAND2A VSS sg13_hv_nmos w=2.17u l=0.45u
MN15 NAND2A EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN16 PG NG_OFF NAND1B VSS sg13_hv_nmos w=2.17u l=0.45u
MN17 NAND1B A NAND2B VSS sg13_hv_nmos w=2.17u l=0.45u
MN18 NAND2B EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN19 PG NG_OFF NAND1C VSS sg13_hv_nmos w=2.17u l=0.45u
MN20 NAND1C A NAND2C VSS sg13_hv_nmos w=2.17u l=0.45u
MN21 NAND2C EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN22 PG NG_OFF NAND1D VSS sg13_hv_nmos w=2.17u l=0.45u
MN23 NAND1D A NAND2D VSS sg13_hv_nmos w=2.17u l=0.45u
MN24 NAND2D EN VSS VSS sg13_hv_nmos w=2.17u l=0.45u

* NG = !(A | ENB | PG_ON) (twice PREDRV's)
* 6 A fingers turn the output NMOS off fast. It turns on through 8 legs of
* three, PG_ON next to NG.
MN25 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN26 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN27 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN28 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN29 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN30 NG A VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN31 NG ENB VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN32 NG ENB VSS VSS sg13_hv_nmos w=2.17u l=0.45u
MN33 NG PG_ON VSS VSS sg13_hv_nmos w=1.00u l=0.45u
MN34 NG PG_ON VSS VSS sg13_hv_nmos w=1.00u l=0.45u
MP30 NG PG_ON NOR1A VDD sg13_hv_pmos w=2.17u l=0.40u
MP31 NOR1A A NOR2A VDD sg13_hv_pmos w=2.17u l=0.40u
MP32 NOR2A ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP33 NG PG_ON NOR1B VDD sg13_hv_pmos w=2.17u l=0.40u
MP34 NOR1B A NOR2B VDD sg13_hv_pmos w=2.17u l=0.40u
MP35 NOR2B ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP36 NG PG_ON NOR1C VDD sg13_hv_pmos w=2.17u l=0.40u
MP37 NOR1C A NOR2C VDD sg13_hv_pmos w=2.17u l=0.40u
MP38 NOR2C ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP39 NG PG_ON NOR1D VDD sg13_hv_pmos w=2.17u l=0.40u
MP40 NOR1D A NOR2D VDD sg13_hv_pmos w=2.17u l=0.40u
MP41 NOR2D ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP42 NG PG_ON NOR1E VDD sg13_hv_pmos w=2.17u l=0.40u
MP43 NOR1E A NOR2E VDD sg13_hv_pmos w=2.17u l=0.40u
MP44 NOR2E ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP45 NG PG_ON NOR1F VDD sg13_hv_pmos w=2.17u l=0.40u
MP46 NOR1F A NOR2F VDD sg13_hv_pmos w=2.17u l=0.40u
MP47 NOR2F ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP48 NG PG_ON NOR1G VDD sg13_hv_pmos w=2.17u l=0.40u
MP49 NOR1G A NOR2G VDD sg13_hv_pmos w=2.17u l=0.40u
MP50 NOR2G ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
MP51 NG PG_ON NOR1H VDD sg13_hv_pmos w=2.17u l=0.40u
MP52 NOR1H A NOR2H VDD sg13_hv_pmos w=2.17u l=0.40u
MP53 NOR2H ENB VDD VDD sg13_hv_pmos w=2.17u l=0.40u
.ENDS
