# ----------------------------------------------------------------------------
# __main__.py: characterise the library into Liberty and Verilog
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from folio.characterise import liberty, verilog
from folio.characterise.cells import CELLS
from folio.characterise.sim import (CharacteriseError, Corner, capacitance_deck, figures,
                                    leakage_deck, pad_capacitance_deck, run, timing_deck)
from folio.kit import Kit, KitError
from folio.ngspice import SpiceError

ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff/folio.limits.toml"
EXTRACTED = ROOT / "build/extracted"
LEF       = ROOT / "lef"
RUN_DIR   = ROOT / "build/char"

# drivers: the crowbar state PG = 0 with NG = 1 is never entered
SIDE_STATES = {"PG": [{"NG": 0}], "NG": [{"PG": 1}]}


def corners(path=LIMITS):
    """[(Corner, Liberty path)] of the specification."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
        return [(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                        float(entry["temp"])), entry["lib"][0]) for entry in table["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: no readable corners ({error})") from None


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
    names = [f"{kind}_{i}_{j}" for kind in "dsq" for i in range(rows) for j in range(columns)]
    values = figures(text, names)
    rising = edge == "rise"
    delay = [[values[f"d_{i}_{j}"] * 1e9 for j in range(columns)] for i in range(rows)]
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


def characterise(kit, corner, cells, extracted=EXTRACTED, run_dir=RUN_DIR, jobs=None):
    """Per cell: spec, area, capacitance, leakage and tables at one corner."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {}
        for cell in cells:
            spec = CELLS[cell]
            results[cell] = {"spec": spec, "area": area(cell), "capacitance": {},
                             "leakage": {}, "tables": {}}
            if not spec.arcs:
                continue
            netlist = Path(extracted) / f"{cell}.spice"
            cell_ports = ports(netlist, cell)
            folder = Path(run_dir) / corner.name / cell
            for arc in spec.arcs:
                for edge in arc.edges:
                    futures[pool.submit(timing_job, kit, spec, cell_ports, arc, edge, corner,
                                        netlist, folder)] = (cell, "tables")
            pins = spec.inputs + [pin.name for pin in spec.pins if pin.three_state]
            for pin in pins:
                if pin == "PAD":
                    futures[pool.submit(pad_job, kit, spec, cell_ports, corner, netlist,
                                        folder)] = (cell, "capacitance")
                else:
                    futures[pool.submit(capacitance_job, kit, spec, cell_ports, pin, corner,
                                        netlist, folder)] = (cell, "capacitance")
            futures[pool.submit(leakage_job, kit, spec, cell_ports, corner, netlist,
                                folder)] = (cell, "leakage")
        errors = []
        for future, (cell, part) in futures.items():
            try:
                value = future.result()
            except (CharacteriseError, SpiceError) as error:
                errors.append(f"{corner.name} {cell}: {error}")
                continue
            if part == "leakage":
                results[cell]["leakage"] = value
            else:
                key, data = value
                results[cell][part][key] = data
    if errors:
        raise CharacteriseError("; ".join(errors))
    return results


def pad_job(kit, spec, cell_ports, corner, netlist, folder):
    """PAD with the driver off, charge over swing."""
    text = run(kit, pad_capacitance_deck(spec, cell_ports, corner, netlist),
               Path(folder) / "cap_PAD", "cap_PAD")
    values = figures(text, ["qr", "qf"])
    return "PAD", (abs(values["qr"]) + abs(values["qf"])) / 2 / corner.vdd * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.characterise")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--lib-dir", type=Path, default=ROOT,
                        help="the Liberty paths of the corners are taken below this")
    parser.add_argument("--verilog-dir", type=Path, default=ROOT / "verilog")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    arguments = parser.parse_args(argv)

    try:
        unknown = [cell for cell in arguments.cells if cell not in CELLS]
        if unknown:
            raise CharacteriseError(f"{', '.join(unknown)}: not a characterised cell")
        kit = Kit()
        typical = None
        for corner, path in corners():
            results = characterise(kit, corner, arguments.cells, arguments.extracted,
                                   arguments.run_dir)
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
