# ----------------------------------------------------------------------------
# __main__.py: build the logic cells
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS, Kit, KitError
from folio.lef import LefError, write_lef
from folio.logic import lclayout_run
from folio.logic.fallback import FallbackError, draw
from folio.logic.filler import site
from folio.logic.post import PASS_DRAWS, PassError, finish
from folio.logic.row import row

ROOT     = Path(__file__).resolve().parents[2]
PORTS = {
    "INV_X4": {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
               "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
    "PREDRV": {"A": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"),
               "PG": ("OUTPUT", "SIGNAL"), "NG": ("OUTPUT", "SIGNAL"),
               "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
    "PREDRV_X2": {"A": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"),
                  "PG": ("OUTPUT", "SIGNAL"), "NG": ("OUTPUT", "SIGNAL"),
                  "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
}
CELLS    = tuple(PORTS)
NETLISTS = ROOT / "cells/lclayout"
PENDING  = ROOT / "signoff/pending"
MISS_KEY = "library:lclayout:"
FORCED   = ("drc:", "not run:")


class BuildError(Exception):
    """A cell cannot be built, or the miss list disagrees with the build."""


def pending_misses(path=PENDING):
    """Reasons by cell of the lclayout fallbacks that signoff/pending lists."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path} not found")
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(MISS_KEY):
            cells[words[0][len(MISS_KEY):]] = words[1].strip() if len(words) > 1 else ""
    return cells


def forced(listed):
    """Cells that the fallback draws without an lclayout run: those whose lclayout layout
    broke a rule in signoff's drc ('drc: RULE ...'), and those on which lclayout spends
    longer than a build can wait before it exhausts a limit ('not run: ...')."""
    return {cell for cell, reason in listed.items() if reason.startswith(FORCED)}


def check_misses(results, listed, known=CELLS):
    """Every fallback stands in the miss list with its reason first, every listed cell of
    this build falls back, and no row names a cell that is not an lclayout cell."""
    lines = [f"signoff/pending lists {MISS_KEY}{cell}, which is not an lclayout cell"
             for cell in sorted(set(listed) - set(known))]
    for cell, result in sorted(results.items()):
        fell = result["source"] == "fallback"
        if fell and cell not in listed:
            lines.append(f"{cell}: fell back ({result['reason']}) but signoff/pending has no "
                         f"{MISS_KEY}{cell} row")
        elif fell and not listed[cell].startswith(result["reason"]):
            lines.append(f"{cell}: fell back ({result['reason']}) but its signoff/pending row "
                         f"gives {listed[cell]!r}")
        elif not fell and cell in listed:
            lines.append(f"{cell}: signoff/pending lists {MISS_KEY}{cell}, but lclayout built it")
    return lines


def fall_back(cell, netlist, reason, line):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, cell, netlist)
    return layout, {"source": "fallback", "reason": reason, "line": line}


def build_cell(cell, netlist, run, kit, reason=None):
    """The finished layout of one cell and how it was made. A reason forces the fallback,
    and then run may be None."""
    if reason is not None:
        return fall_back(cell, netlist, reason, "listed in signoff/pending")
    outcome, gds = run
    if outcome.ok:
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(cell)
        if top is None:
            raise BuildError(f"{gds}: no cell {cell}")
        try:
            finish(layout, top, kit)
            return layout, {"source": "lclayout", "reason": "", "line": "",
                            "seconds": outcome.seconds}
        except PassError as error:
            return fall_back(cell, netlist, "the pass after lclayout refused the cell", str(error))
    return fall_back(cell, netlist, outcome.reason, outcome.line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.logic")
    parser.add_argument("folder", help="output folder for GDS")
    parser.add_argument("--lef", help="output folder for LEF abstracts")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the lclayout netlists")
    parser.add_argument("--runs", default="build/logic", help="one run folder per cell under this")
    parser.add_argument("--jobs", type=int, default=len(CELLS))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_intermixed_args(argv)

    try:
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown:
            raise BuildError(f"{', '.join(unknown)}: not an lclayout cell ({', '.join(CELLS)})")
        kit = Kit()
        netlists = {cell: Path(args.netlists) / f"{cell}.sp" for cell in args.cells}
        missing = [str(path) for path in netlists.values() if not path.is_file()]
        if missing:
            raise BuildError(f"{', '.join(missing)} not found")

        # lclayout runs in parallel, one process and one folder per cell
        listed = pending_misses(args.pending)
        redrawn = forced(listed)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = {cell: pool.submit(lclayout_run.run, cell, netlists[cell],
                                      Path(args.runs) / cell)
                    for cell in args.cells if cell not in redrawn}
            runs = {cell: future.result() for cell, future in runs.items()}
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        results = {}
        for cell in args.cells:
            layout, result = build_cell(cell, netlists[cell], runs.get(cell), kit,
                                        listed[cell] if cell in redrawn else None)
            top = layout.cell(cell)
            result["pass"] = PASS_DRAWS
            result["sites"] = top.bbox_per_layer(layout.layer(*LAYERS["prBoundary"])).width() \
                // row(kit).width
            gds = folder / f"{cell}.gds"
            layout.write(str(gds))
            if args.lef:
                write_lef(gds, cell, PORTS[cell], Path(args.lef) / f"{cell}.lef", "CORE",
                          site(row(kit)))
            results[cell] = result
            made = (f"lclayout in {result['seconds']:.1f} s" if result["source"] == "lclayout"
                    else f"fallback: {result['reason']} ({result['line']})")
            print(f"wrote {folder / (cell + '.gds')}: {result['sites']} sites, {made}")

        Path(args.runs).mkdir(parents=True, exist_ok=True)
        (Path(args.runs) / "results.json").write_text(json.dumps(results, indent=2) + "\n")
        lines = check_misses(results, listed)
    except (BuildError, FallbackError, KitError, LefError, PassError,
            lclayout_run.LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"error: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
