* OUTDRV_S_4MA: 4 mA output stage, straight fingers

.SUBCKT OUTDRV_S_4MA PG NG PAD VDD VSS
*.PININFO PG:I NG:I PAD:B VDD:B VSS:B
* pull-down: 6 fingers of 1.75 um
MN0 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
MN1 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
MN2 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
MN3 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
MN4 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
MN5 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u
* pull-up: 12 fingers of 2.625 um
MP0 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP1 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP2 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP3 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP4 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP5 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP6 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP7 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP8 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP9 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP10 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
MP11 PAD PG VDD VDD sg13_hv_pmos w=2.625u l=0.6u
.ENDS
