* HAND_N2: hand-written netlist of the slice in hand_n2.toml, as an NMOS and a PMOS
* slice of two 2 um fingers on one PAD. Each finger carries half of the shared drain
* (2 x 1.08 = 2.16 um2, 2 + 2 x 1.08 = 4.16 um) and one outer source of 0.34 um.
.subckt HAND_N2 PG NG PAD VDD VSS
X1 PAD NG VSS VSS sg13_hv_nmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u
X2 VSS NG PAD VSS sg13_hv_nmos ad=0.68p pd=4.68u as=2.16p ps=4.16u w=2u l=0.6u
X3 PAD PG VDD VDD sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u
X4 VDD PG PAD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=2.16p ps=4.16u w=2u l=0.6u
C1 PAD VSS 1f
C2 PAD VDD 0.5f
.ends HAND_N2
