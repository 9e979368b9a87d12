# ----------------------------------------------------------------------------
# cells.py: driver cell table
# ----------------------------------------------------------------------------

from folio.driver.slice import SliceSpec

# Drive classes: total W of each slice from the class's sizing deck, the kit pad cell
# whose footprint a driver fills, and the rated DC current that sets the current-density
# limits (sink at VOL = 0.4 V, source at VOH = VDD - 0.4 V, tt), rounded up over both
# styles from the drive bench: of the sign-off of commit b593744 for 16 mA (8.07 and
# 6.52 mA), of a spec run on the tree of the drive series' second step for 4 mA (1.944,
# and 1.687 and 1.732 mA) and 30 mA (14.480 and 12.270 mA)
CLASSES = {
    "4MA": {
        "pad":      "sg13g2_IOPadOut4mA",
        "W":        {"nmos": 10.5, "pmos": 31.5},
        "rated_ma": {"nmos": 2.0, "pmos": 1.8},
    },
    "16MA": {
        "pad":      "sg13g2_IOPadOut16mA",
        "W":        {"nmos": 42.0, "pmos": 126.0},
        "rated_ma": {"nmos": 8.1, "pmos": 6.6},
    },
    "30MA": {
        "pad":      "sg13g2_IOPadOut30mA",
        "W":        {"nmos": 77.0, "pmos": 238.0},
        "rated_ma": {"nmos": 14.5, "pmos": 12.3},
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
    "OUTDRV_S_4MA":  ("4MA", "S"),
    "OUTDRV_T_4MA":  ("4MA", "T"),
    "OUTDRV_S_16MA": ("16MA", "S"),
    "OUTDRV_T_16MA": ("16MA", "T"),
    "OUTDRV_S_30MA": ("30MA", "S"),
    "OUTDRV_T_30MA": ("30MA", "T"),
}

# finger widths and groups of least driver height, as python -m folio.driver.shapes finds them
DRIVERS = {
    "OUTDRV_S_4MA":  driver("4MA", "S", nmos=(1.75, None), pmos=(2.625, None)),
    "OUTDRV_T_4MA":  driver("4MA", "T", nmos=(1.75, 2), pmos=(1.575, 2)),
    "OUTDRV_S_16MA": driver("16MA", "S", nmos=(3.5, None), pmos=(5.25, None)),
    "OUTDRV_T_16MA": driver("16MA", "T", nmos=(4.2, 2), pmos=(5.25, 8)),
    "OUTDRV_S_30MA": driver("30MA", "S", nmos=(2.75, None), pmos=(8.5, None)),
    "OUTDRV_T_30MA": driver("30MA", "T", nmos=(2.75, 2), pmos=(8.5, 4)),
}


def pad_cell(name):
    return CLASSES[KINDS[name][0]]["pad"]
