# ----------------------------------------------------------------------------
# __main__.py: rows, gate nets and gate routes of a routed block
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from folio.block.deffile import DefError, macro_sizes, read_def
from folio.block.placement import check_rows
from folio.block.routes import ROUTE_LIMIT_OHM, gate_problems, route
from folio.kit import Kit, KitError

ROOT     = Path(__file__).resolve().parents[2]
ROWS_TCL = ROOT / "block/rows.tcl"


def halo(rows_tcl=ROWS_TCL):
    """The halo (x, y) in um that block/rows.tcl sets."""
    text = Path(rows_tcl).read_text()
    values = dict(re.findall(r"^set (\w+)\s+([\d.]+)\s*$", text, re.M))
    sums = dict(re.findall(r"^set (halo_[xy])\s+\[expr \{\$tgo_e \+ ([\d.]+)\}\]\s*$", text, re.M))
    if "tgo_e" not in values or set(sums) != {"halo_x", "halo_y"}:
        raise DefError(f"{rows_tcl}: tgo_e, halo_x or halo_y not read")
    tgo_e = float(values["tgo_e"])
    return tgo_e + float(sums["halo_x"]), tgo_e + float(sums["halo_y"])


def report(design, rows, routes, gates=()):
    lines = [f"block {design.name}",
             f"die {design.die[2] / design.units:.2f} x {design.die[3] / design.units:.2f} um",
             f"row cells {rows.cells}, fillers {rows.fillers}",
             f"row sites {rows.row_sites}, under blockages {rows.blocked_sites}, "
             f"row cells {rows.cell_sites}, fillers {rows.filler_sites}",
             f"utilisation {100 * rows.utilisation:.1f} % (row cell sites over row sites outside blockages)"]
    for gap in rows.gaps:
        lines.append(f"gap row {gap.row} site {gap.site} length {gap.length}"
                     f"{' under a placement blockage' if gap.blocked else ''}")
    lines.append(f"route limit {ROUTE_LIMIT_OHM:.0f} ohm")
    for item in routes:
        lines.append(f"route {item.net}: {item.length_um:.2f} um, {item.vias} vias, "
                     f"{item.resistance:.1f} ohm, {item.capacitance_ff:.2f} fF")
    for problem in rows.problems:
        lines.append(f"FAIL {problem}")
    for problem in gates:
        lines.append(f"FAIL {problem}")
    for item in routes:
        if item.resistance > ROUTE_LIMIT_OHM:
            lines.append(f"FAIL route {item.net}: {item.resistance:.1f} ohm over {ROUTE_LIMIT_OHM:.0f} ohm")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.block",
                                     description="Rows, gate nets and gate routes of a routed block.")
    parser.add_argument("definition", help="placed and routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--nets", nargs="+", required=True, help="all driver gate nets of the block")
    parser.add_argument("--report", help="file for the report")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)

    try:
        design = read_def(args.definition)
        sizes = macro_sizes(args.lef)
        rows = check_rows(design, sizes, halo())
        gates = gate_problems(design, sizes, args.nets)
        layers, vias = Kit(root=args.pdk_root).wire_figures()
        routes = [route(design, name, layers, vias) for name in args.nets]
    except (DefError, KitError, OSError) as error:
        print(f"folio.block: error: {error}", file=sys.stderr)
        return 1
    lines = report(design, rows, routes, gates)
    text = "\n".join(lines) + "\n"
    if args.report:
        Path(args.report).write_text(text)
    print(text, end="")
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
