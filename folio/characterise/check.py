# ----------------------------------------------------------------------------
# check.py: Liberty figures against benches simulated apart from the characteriser
# ----------------------------------------------------------------------------
#
#   python -m folio.characterise.check pad-cap FIGURES --lib-dir DIR
#   python -m folio.characterise.check disable FIGURES --lib-dir DIR
#
# FIGURES is the JSON file that `python -m folio.bench` writes: figures by corner.
# Each corner of the specification must be in it, and each Liberty file of a corner
# is compared with the figures of that corner. A figure beyond TOLERANCE of the bench,
# a missing figure, a missing or unreadable Liberty file, pin or table fails.

import argparse
import json
import sys
from pathlib import Path

from folio import libparse, runfiles
from folio.libparse import LibertyError
from folio.runfiles import RunFileError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = runfiles.LIMITS

TOLERANCE = 0.05

# bench prefix of each driver
DRIVERS = {
    "s":   "OUTDRV_S_16MA",
    "t":   "OUTDRV_T_16MA",
    "s4":  "OUTDRV_S_4MA",
    "t4":  "OUTDRV_T_4MA",
    "s30": "OUTDRV_S_30MA",
    "t30": "OUTDRV_T_30MA",
}

# disable arcs: bench prefix, related pin, delay and transition tables
DISABLE_ARCS = {"pg": ("PG", "cell_fall", "fall_transition"),
                "ng": ("NG", "cell_rise", "rise_transition")}


class CheckError(Exception):
    """The figures or the Liberty cannot be read."""


def corner_libraries(limits=None):
    """Liberty path of each corner of the specification, relative to a lib dir."""
    try:
        return {corner.name: corner.lib for corner in runfiles.corners(limits)}
    except RunFileError as error:
        raise CheckError(str(error)) from None


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} not found")
    try:
        corners = json.loads(path.read_text())["corners"]
        return {name: {key: float(value) for key, value in figures.items()}
                for name, figures in corners.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise CheckError(f"{path}: not a figures file ({error!r})") from None


def figure(figures, corner, name):
    if name not in figures:
        raise CheckError(f"{corner}: the bench printed no {name}")
    return figures[name]


def departure(liberty, bench):
    """(Liberty - bench) / bench; a bench figure that is not positive fails."""
    if not bench > 0:
        raise CheckError(f"bench figure {bench:g} is not positive")
    return (liberty - bench) / bench


# ----------------------------------------------------------------------------
# Comparisons, one row per figure: (label, Liberty, bench, departure)
# ----------------------------------------------------------------------------

def pad_cap_rows(corner, figures, library):
    rows = []
    for prefix, cell in DRIVERS.items():
        bench = figure(figures, corner, f"{prefix}_pad_ff")
        liberty = libparse.pin(library, cell, "PAD").number("capacitance") * 1e3
        rows.append((f"{corner} {cell} PAD capacitance, fF", liberty, bench,
                     departure(liberty, bench)))
    return rows


def disable_rows(corner, figures, library):
    slew = figure(figures, corner, "point_slew_ns")
    load = figure(figures, corner, "point_load_pf")
    templates = libparse.templates(library)
    rows = []
    for prefix, cell in DRIVERS.items():
        for arc, (related, delay_key, slew_key) in DISABLE_ARCS.items():
            group = libparse.timing(library, cell, "PAD", related, "three_state_disable")
            for kind, key in (("delay", delay_key), ("transition", slew_key)):
                bench = figure(figures, corner, f"{prefix}_{arc}_{kind}_ns")
                liberty = libparse.table(group, key, templates).at(slew, load)
                rows.append((f"{corner} {cell} {related} {key} at {slew:g} ns, {load:g} pF",
                             liberty, bench, departure(liberty, bench)))
    return rows


CHECKS = {"pad-cap": pad_cap_rows, "disable": disable_rows}


def compare(check, figures, lib_dir, limits=None):
    """Every row of a check over the corners of the specification, and the lines of
    the rows beyond TOLERANCE."""
    rows = []
    for corner, relative in corner_libraries(limits or LIMITS).items():
        if corner not in figures:
            raise CheckError(f"the figures hold no corner {corner}")
        library = libparse.read(Path(lib_dir) / relative)
        rows += CHECKS[check](corner, figures[corner], library)
    misses = [f"{label}: {liberty:.4g} in the Liberty, {bench:.4g} by the bench, "
              f"{100 * error:+.1f} %, beyond {100 * TOLERANCE:g} %"
              for label, liberty, bench, error in rows if not abs(error) <= TOLERANCE]
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.characterise.check")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("figures", type=Path)
    parser.add_argument("--lib-dir", type=Path, default=ROOT,
                        help="the Liberty paths of the corners are taken below this")
    arguments = parser.parse_args(argv)
    try:
        rows, misses = compare(arguments.check, read_figures(arguments.figures),
                               arguments.lib_dir)
    except (CheckError, LibertyError) as error:
        print(f"check {arguments.check}: {error}", file=sys.stderr)
        return 1
    for label, liberty, bench, error in rows:
        print(f"{label:<58}{liberty:>10.4g}{bench:>10.4g}{100 * error:>+8.2f} %")
    if misses:
        print("\n".join(misses), file=sys.stderr)
        return 1
    print(f"every figure within {100 * TOLERANCE:g} % of the bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
