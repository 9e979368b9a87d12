# ----------------------------------------------------------------------------
# __main__.py: characterise the library into Liberty and Verilog
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from folio import runfiles
from folio.characterise import liberty, verilog
from folio.characterise.cells import CELLS
from folio.characterise.sim import (CharacteriseError, Corner, capacitance_deck, figures,
                                    leakage_deck, pad_capacitance_deck, run, timing_deck,
                                    turnoff_deck)
from folio.kit import Kit, KitError
from folio.ngspice import SpiceError
from folio.runfiles import RunFileError

ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = runfiles.LIMITS
EXTRACTED = ROOT / "build/extracted"
LEF       = ROOT / "lef"
RUN_DIR   = ROOT / "build/char"

# drivers: the crowbar state PG = 0 with NG = 1 is never entered
SIDE_STATES = {"PG": [{"NG": 0}], "NG": [{"PG": 1}]}


def corners(path=LIMITS):
    """[(Corner, Liberty path)] of the specification."""
    try:
        return [(Corner(corner.name, corner.process, corner.vdd, corner.temp), corner.lib)
                for corner in runfiles.corners(path)]
    except RunFileError as error:
        raise CharacteriseError(str(error)) from None


def ports(netlist, cell):
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if match is None:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell}, run `signoff extract "
                                f"signoff/folio.toml {cell}` first")
    return match.group(1).split()


def area(cell, lef=LEF):
    path = Path(lef) / f"{cell}.lef"
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text()) \
        if path.is_file() else None
    if match is None:
        raise CharacteriseError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def side_states(spec, pin):
    if pin in SIDE_STATES and spec.name.startswith("OUTDRV"):
        return SIDE_STATES[pin]
    others = [name for name in spec.inputs if name != pin]
    unique = []
    for state in spec.states:
        part = {name: state[name] for name in others}
        if part not in unique:
            unique.append(part)
    return unique or [{}]


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def timing_job(kit, spec, cell_ports, arc, edge, corner, netlist, folder):
    tag = f"{arc.kind}_{arc.related}_{arc.output}_{edge}"
    text = run(kit, timing_deck(spec, cell_ports, arc, edge, corner, netlist),
               Path(folder) / tag, tag)
    rows, columns = len(spec.slews), len(spec.loads)
    disable = arc.kind == "three_state_disable"
    names = [f"{kind}_{i}_{j}" for kind in ("dq" if disable else "dsq")
             for i in range(rows) for j in range(columns)]
    values = figures(text, names)
    rising = edge == "rise"
    delay = [[values[f"d_{i}_{j}"] * 1e9 for j in range(columns)] for i in range(rows)]
    if disable:
        # the driver's own turn-off, the same at every load
        text = run(kit, turnoff_deck(spec, cell_ports, arc, edge, corner, netlist),
                   Path(folder) / f"{tag}_turnoff", f"{tag}_turnoff")
        turnoff = figures(text, [f"s_{i}" for i in range(rows)])
        slew = [[turnoff[f"s_{i}"] * 1e9] * columns for i in range(rows)]
    else:
        slew = [[values[f"s_{i}_{j}"] * 1e9 for j in range(columns)] for i in range(rows)]
    energy = [[energy_pj(values[f"q_{i}_{j}"], corner.vdd, load, rising)
               for j, load in enumerate(spec.loads)] for i in range(rows)]
    # a delay can be negative, where a slow input turns a large device on long before
    # it reaches half its swing; a slew cannot
    if any(value <= 0 for row in slew for value in row):
        raise CharacteriseError(f"{spec.name} {tag}: a slew is not positive")
    return (arc, edge), (delay, slew, energy)


def energy_pj(charge, vdd, load_pf, rising):
    """Energy from the supply over the edge, less what the supply puts into the load
    when the output rises, in pJ. The supply's own current is negative when it
    delivers."""
    energy = -charge * vdd * 1e12
    return energy - load_pf * vdd * vdd if rising else energy


def capacitance_job(kit, spec, cell_ports, pin, corner, netlist, folder):
    charges = []
    for k, state in enumerate(side_states(spec, pin)):
        tag = f"cap_{pin}_{k}"
        text = run(kit, capacitance_deck(spec, cell_ports, pin, state, corner, netlist),
                   Path(folder) / tag, tag)
        values = figures(text, ["qr", "qf"])
        charges += [abs(values["qr"]), abs(values["qf"])]
    return pin, sum(charges) / len(charges) / corner.vdd * 1e12


def leakage_job(kit, spec, cell_ports, corner, netlist, folder):
    leakage = {}
    for k, state in enumerate(spec.states):
        tag = f"leakage_{k}"
        text = run(kit, leakage_deck(spec, cell_ports, state, corner, netlist),
                   Path(folder) / tag, tag)
        leakage[tuple(sorted(state.items()))] = abs(figures(text, ["leak"])["leak"]) \
            * corner.vdd * 1e9
    return leakage


def devices(netlist):
    """Device count of an extracted netlist, a measure of a run's length."""
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")


def priority(kind, size):
    """Order of submission to the pool: the timing decks of the largest cells first,
    so that the runs that finish last are short ones. A predriver deck takes two to
    four minutes, a driver deck about one."""
    return (0 if kind == "tables" else 1, -size)


def characterise(kit, corners, cells, extracted=EXTRACTED, run_dir=RUN_DIR, jobs=None):
    """Per corner name and cell: spec, area, capacitance, leakage and tables. Every run
    of every corner shares one pool."""
    results = {corner.name: {} for corner in corners}
    work = []
    for corner in corners:
        for cell in cells:
            spec = CELLS[cell]
            results[corner.name][cell] = {"spec": spec, "area": area(cell), "capacitance": {},
                                          "leakage": {}, "tables": {}}
            if not spec.arcs:
                continue
            netlist = Path(extracted) / f"{cell}.spice"
            cell_ports = ports(netlist, cell)
            size = devices(netlist)
            folder = Path(run_dir) / corner.name / cell
            where = (corner.name, cell)
            for arc in spec.arcs:
                for edge in arc.edges:
                    work.append((priority("tables", size), where, "tables", timing_job,
                                 (kit, spec, cell_ports, arc, edge, corner, netlist, folder)))
            pins = spec.inputs + [pin.name for pin in spec.pins if pin.three_state]
            for pin in pins:
                if pin == "PAD":
                    work.append((priority("capacitance", size), where, "capacitance", pad_job,
                                 (kit, spec, cell_ports, corner, netlist, folder)))
                else:
                    work.append((priority("capacitance", size), where, "capacitance",
                                 capacitance_job,
                                 (kit, spec, cell_ports, pin, corner, netlist, folder)))
            work.append((priority("leakage", size), where, "leakage", leakage_job,
                         (kit, spec, cell_ports, corner, netlist, folder)))
    work.sort(key=lambda item: item[0])

    errors = []
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = [(pool.submit(function, *arguments), where, part)
                   for _, where, part, function, arguments in work]
        for future, (corner, cell), part in futures:
            try:
                value = future.result()
            except (CharacteriseError, SpiceError) as error:
                errors.append(f"{corner} {cell}: {error}")
                continue
            if part == "leakage":
                results[corner][cell]["leakage"] = value
            else:
                key, data = value
                results[corner][cell][part][key] = data
    if errors:
        raise CharacteriseError("; ".join(errors))
    return results


def pad_job(kit, spec, cell_ports, corner, netlist, folder):
    """PAD with the driver off, charge over swing."""
    text = run(kit, pad_capacitance_deck(spec, cell_ports, corner, netlist),
               Path(folder) / "cap_PAD", "cap_PAD")
    values = figures(text, ["qr", "qf"])
    return "PAD", (abs(values["qr"]) + abs(values["qf"])) / 2 / corner.vdd * 1e12


# ----------------------------------------------------------------------------
# Saved results
# ----------------------------------------------------------------------------

def save_results(results, path):
    """The figures of one corner as JSON, from which the Liberty is written again."""
    cells = {}
    for cell, data in results.items():
        spec = data["spec"]
        cells[cell] = {
            "area": data["area"],
            "capacitance": data["capacitance"],
            "leakage": [[dict(state), value] for state, value in data["leakage"].items()],
            "tables": [{"arc": spec.arcs.index(arc), "edge": edge, "delay": delay,
                        "slew": slew, "energy": energy}
                       for (arc, edge), (delay, slew, energy) in data["tables"].items()]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(cells, indent=1) + "\n")


def load_results(path, cells):
    """The results of save_results for cells; a missing file, cell or table fails."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} not found, run make characterise first")
    try:
        saved = json.loads(path.read_text())
        results = {}
        for cell in cells:
            entry, spec = saved[cell], CELLS[cell]
            tables = {(spec.arcs[table["arc"]], table["edge"]):
                      (table["delay"], table["slew"], table["energy"])
                      for table in entry["tables"]}
            missing = [f"{arc.kind} {arc.related} {edge}" for arc in spec.arcs
                       for edge in arc.edges if (arc, edge) not in tables]
            if missing:
                raise CharacteriseError(f"{path}: {cell} has no table {missing[0]}")
            for (arc, edge), grids in tables.items():
                if any(len(grid) != len(spec.slews) or
                       any(len(row) != len(spec.loads) for row in grid) for grid in grids):
                    raise CharacteriseError(f"{path}: {cell} {arc.kind} {arc.related} {edge} "
                                            f"is not {len(spec.slews)} by {len(spec.loads)}")
            results[cell] = {"spec": spec, "area": float(entry["area"]),
                             "capacitance": dict(entry["capacitance"]),
                             "leakage": {tuple(sorted(state.items())): value
                                         for state, value in entry["leakage"]},
                             "tables": tables}
    except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: not readable ({error!r})") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.characterise")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--lib-dir", type=Path, default=ROOT,
                        help="the Liberty paths of the corners are taken below this")
    parser.add_argument("--verilog-dir", type=Path, default=ROOT / "verilog")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--from-results", action="store_true",
                        help="write the views from the results that the last run saved in "
                             "the run folder, without simulating")
    arguments = parser.parse_args(argv)

    try:
        unknown = [cell for cell in arguments.cells if cell not in CELLS]
        if unknown:
            raise CharacteriseError(f"{', '.join(unknown)}: not a characterised cell")
        kit = Kit()
        typical = None
        table = corners()
        if arguments.from_results:
            by_corner = {corner.name: load_results(arguments.run_dir / f"{corner.name}.json",
                                                   arguments.cells) for corner, _ in table}
        else:
            by_corner = characterise(kit, [corner for corner, _ in table], arguments.cells,
                                     arguments.extracted, arguments.run_dir)
            for name, results in by_corner.items():
                save_results(results, arguments.run_dir / f"{name}.json")
        for corner, path in table:
            results = by_corner[corner.name]
            target = arguments.lib_dir / path
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(liberty.library(Path(path).stem, corner, results))
            print(f"wrote {target}")
            typical = typical or results
        arguments.verilog_dir.mkdir(parents=True, exist_ok=True)
        for cell, data in typical.items():
            target = arguments.verilog_dir / f"{cell}.v"
            target.write_text(verilog.module(data["spec"], data["tables"]))
            print(f"wrote {target}")
    except (CharacteriseError, KitError, SpiceError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
