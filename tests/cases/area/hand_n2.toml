# Hand calculation of one small NMOS slice by Eqs. 1 to 4 of the output-transistor
# layout-styles paper (Section 2), with c = 0.16 um (Cnt.a). The junction values are the
# cjorbot, cjorsti and cjorgat of model sg13g2_hv_nmos_psp, each times its mos_tt factor
# of 1.0, as printed in the kit's model files.

[slice]
device = "nmos"
W  = 4.0
w  = 2.0
d  = 1.0
S  = 0.11
G0 = 2.0
G1 = 1.24
L  = 0.6
c  = 0.16

[junction]
cjorbot = 0.00085856        # F/m2
cjorsti = 2.4557e-11        # F/m
cjorgat = 1.3846e-11        # F/m

[expected]
# Eq. 1: ((d + L + S + c) N + 2 G1) (w + 2 (G0 + G1)) = (1.87 x 2 + 2.48) (2 + 6.48)
#        = 6.22 x 8.48
area_um2 = 52.7456

# Eq. 2: W (d + c/2) = 4 x 1.08
ad_um2 = 4.32

# Eq. 3: W + 2 N (d + c/2) = 4 + 4 x 1.08
pd_um = 8.32

# Eq. 4: cjorbot AD + cjorgat W + cjorsti (PD - W)
#        = 0.00085856 x 4.32e-12 + 1.3846e-11 x 4e-6 + 2.4557e-11 x 4.32e-6
#        = 3.7089792e-15 + 5.5384e-17 + 1.0608624e-16
cd_f = 3.87044944e-15
