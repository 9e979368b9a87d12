* ----------------------------------------------------------------------------
* flat.spice: hand-written test case, Magic's netlist of SLICES
* ----------------------------------------------------------------------------

.subckt flat
X0 label2x label1x label3x label3x sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u
X1 label4x label0x label2x label4x sg13_hv_nmos ad=0.68p pd=4.68u as=2.16p ps=4.16u w=2u l=0.6u
X2 label2x label1x label3x label3x sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u
X3 label2x label0x label4x label4x sg13_hv_nmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u
C0 label2x label0x 1.5f
.ends
