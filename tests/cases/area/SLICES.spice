* ----------------------------------------------------------------------------
* SLICES.spice: hand-written test case, two slices of two fingers
* ----------------------------------------------------------------------------

.subckt SLICES PG NG PAD VDD VSS
X0 PAD PG VDD VDD sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X1 VSS NG PAD VSS sg13_hv_nmos ad=0.68p pd=4.68u as=2.16p ps=4.16u w=2u l=0.6u pre_layout=0 $ PAD on the source
X2 PAD PG VDD VDD sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X3 PAD NG VSS VSS sg13_hv_nmos ad=2.16p pd=4.16u as=0.68p ps=4.68u
+ w=2u l=0.6u pre_layout=0
Cw0 NG PAD 1.5e-15
.ends
