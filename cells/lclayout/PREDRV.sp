* ----------------------------------------------------------------------------
* PREDRV.sp: interlocked PREDRV transistor netlist for lclayout
* ----------------------------------------------------------------------------

.subckt PREDRV A EN PG NG VDD VSS

* EN inverter
MP0 ENB EN VDD VDD pmos W=2.00u L=0.40u
MN0 ENB EN VSS VSS nmos W=1.00u L=0.45u

* NG sense, NG_OFF high once NG is low
* A weak pull-up against a strong pull-down puts the switching point low and
* slows the rise, so PG waits for the NG pin and the route behind it.
MP1 NG_OFF NG VDD VDD pmos W=0.64u L=0.40u
MN1 NG_OFF NG VSS VSS nmos W=2.17u L=0.45u

* PG sense, PG_ON low once PG is high
* Two series 0.5 um pull-downs against a strong pull-up, for the same reason.
MP2 PG_ON PG VDD VDD pmos W=2.17u L=0.40u
MN2 PG_ON PG SENSE VSS nmos W=0.50u L=0.45u
MN3 SENSE PG VSS VSS nmos W=0.50u L=0.45u

* PG = !(A & EN & NG_OFF)
* Six A fingers turn the output PMOS off fast, and two EN fingers on disable.
* It turns on through two legs of three, NG_OFF next to PG because it arrives
* last.
MP3 PG A VDD VDD pmos W=2.17u L=0.40u
MP4 PG A VDD VDD pmos W=2.17u L=0.40u
MP5 PG A VDD VDD pmos W=2.17u L=0.40u
MP6 PG A VDD VDD pmos W=2.17u L=0.40u
MP7 PG A VDD VDD pmos W=2.17u L=0.40u
MP8 PG A VDD VDD pmos W=2.17u L=0.40u
MP9 PG EN VDD VDD pmos W=2.17u L=0.40u
MP23 PG EN VDD VDD pmos W=2.17u L=0.40u
MP10 PG NG_OFF VDD VDD pmos W=1.00u L=0.40u
MN4 PG NG_OFF NAND1A VSS nmos W=2.17u L=0.45u
MN5 PG NG_OFF NAND1B VSS nmos W=2.17u L=0.45u
MN6 NAND1A A NAND2A VSS nmos W=2.17u L=0.45u
MN7 NAND1B A NAND2B VSS nmos W=2.17u L=0.45u
MN8 NAND2A EN VSS VSS nmos W=2.17u L=0.45u
MN9 NAND2B EN VSS VSS nmos W=2.17u L=0.45u

* NG = !(A | ENB | PG_ON)
* Three A fingers turn the output NMOS off fast. It turns on through four legs
* of three, PG_ON next to NG.
MN10 NG A VSS VSS nmos W=2.17u L=0.45u
MN11 NG A VSS VSS nmos W=2.17u L=0.45u
MN12 NG A VSS VSS nmos W=2.17u L=0.45u
MN13 NG ENB VSS VSS nmos W=2.17u L=0.45u
MN14 NG PG_ON VSS VSS nmos W=1.00u L=0.45u
MP11 NG PG_ON NOR1A VDD pmos W=2.17u L=0.40u
MP12 NG PG_ON NOR1B VDD pmos W=2.17u L=0.40u
MP13 NG PG_ON NOR1C VDD pmos W=2.17u L=0.40u
MP14 NG PG_ON NOR1D VDD pmos W=2.17u L=0.40u
MP15 NOR1A A NOR2A VDD pmos W=2.17u L=0.40u
MP16 NOR1B A NOR2B VDD pmos W=2.17u L=0.40u
MP17 NOR1C A NOR2C VDD pmos W=2.17u L=0.40u
MP18 NOR1D A NOR2D VDD pmos W=2.17u L=0.40u
MP19 NOR2A ENB VDD VDD pmos W=2.17u L=0.40u
MP20 NOR2B ENB VDD VDD pmos W=2.17u L=0.40u
MP21 NOR2C ENB VDD VDD pmos W=2.17u L=0.40u
MP22 NOR2D ENB VDD VDD pmos W=2.17u L=0.40u
.ends PREDRV
