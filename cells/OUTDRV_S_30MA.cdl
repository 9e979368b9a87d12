* OUTDRV_S_30MA: 30 mA output stage, straight fingers

.SUBCKT OUTDRV_S_30MA PG NG PAD VDD VSS
*.PININFO PG:I NG:I PAD:B VDD:B VSS:B
* pull-down: 28 fingers of 2.75 um
MN0 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN1 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN2 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN3 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN4 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN5 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN6 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN7 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN8 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN9 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN10 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN11 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN12 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN13 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN14 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN15 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN16 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN17 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN18 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN19 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN20 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN21 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN22 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN23 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN24 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN25 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN26 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
MN27 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u
* pull-up: 28 fingers of 8.5 um
MP0 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP1 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP2 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP3 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP4 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP5 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP6 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP7 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP8 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP9 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP10 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP11 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP12 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP13 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP14 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP15 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP16 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP17 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP18 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP19 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP20 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP21 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP22 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP23 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP24 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP25 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP26 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
MP27 PAD PG VDD VDD sg13_hv_pmos w=8.5u l=0.6u
.ENDS
