# ----------------------------------------------------------------------------
# cells.py: driver cell table
# ----------------------------------------------------------------------------

from folio.driver.slice import SliceSpec

# Drive classes: total W of each slice from the sizing deck, the kit pad cell whose
# footprint a driver fills, and the rated DC current that sets the current-density
# limit (sink at VOL = 0.4 V, source at VOH = VDD - 0.4 V, tt), rounded up from the
# drive bench of the sign-off of commit b593744 (8.07 and 6.52 mA)
CLASSES = {
    "16MA": {
        "pad":      "sg13g2_IOPadOut16mA",
        "W":        {"nmos": 42.0, "pmos": 126.0},
        "rated_ma": {"nmos": 8.1, "pmos": 6.6},
    },
}

# Spacings of each style. G0 of the island style clears the island contact at
# d + L + 0.49 um.
STYLES = {
    "S": {"d": 1.0, "S": 0.11, "G0": 2.0, "G1": 1.24, "L": 0.6},
    "T": {"d": 1.0, "S": 0.11, "G0": 2.1, "G1": 1.24, "L": 0.6},
}


def driver(klass, style, nmos, pmos):
    """Slices of a cell from the finger width and group size of each, as (w, group)."""
    return {kind: SliceSpec(kind, W=CLASSES[klass]["W"][kind], w=w, group=group, **STYLES[style])
            for kind, (w, group) in (("nmos", nmos), ("pmos", pmos))}


# class and style of every driver
KINDS = {
    "OUTDRV_S_16MA": ("16MA", "S"),
    "OUTDRV_T_16MA": ("16MA", "T"),
}

# finger widths and groups of least driver height, as python -m folio.driver.shapes finds them
DRIVERS = {
    "OUTDRV_S_16MA": driver("16MA", "S", nmos=(3.5, None), pmos=(5.25, None)),
    "OUTDRV_T_16MA": driver("16MA", "T", nmos=(4.2, 2), pmos=(5.25, 8)),
}


def pad_cell(name):
    return CLASSES[KINDS[name][0]]["pad"]
