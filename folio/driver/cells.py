# ----------------------------------------------------------------------------
# cells.py: driver cell table
# ----------------------------------------------------------------------------

from folio.driver.slice import SliceSpec

# 16 mA class, fingers only
OUTDRV_S = {
    "nmos": SliceSpec("nmos", W=42.0, w=7.0, d=1.0, S=0.11, G0=2.0, G1=1.24, L=0.6),
    "pmos": SliceSpec("pmos", W=126.0, w=7.0, d=1.0, S=0.11, G0=2.0, G1=1.24, L=0.6),
}

# 16 mA class, a tap island after every two fingers; G0 clears the island contact
# at d + L + 0.49 um
OUTDRV_T = {
    "nmos": SliceSpec("nmos", W=42.0, w=7.0, d=1.0, S=0.11, G0=2.1, G1=1.24, L=0.6, group=2),
    "pmos": SliceSpec("pmos", W=126.0, w=7.0, d=1.0, S=0.11, G0=2.1, G1=1.24, L=0.6, group=2),
}

DRIVERS = {"OUTDRV_S": OUTDRV_S, "OUTDRV_T": OUTDRV_T}
