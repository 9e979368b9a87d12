# ----------------------------------------------------------------------------
# bench.py: runner of the benches that hold a kit sg13g2_io cell beside the drivers
# ----------------------------------------------------------------------------
#
# A `deck =` bench of the sign-off has its own sg13g2_ subcircuits removed and looks
# for kit cells in the standard-cell netlist only, so a deck that instances
# sg13g2_IOPadOut16mA cannot run there (design review R4-2). These decks run as
# `command =` benches instead: this module puts the sign-off's header and netlist,
# the kit's sg13g2_io SPICE and the core supply of the kit's IO corner between the
# deck's title line and its body, runs ngspice in the sign-off's run folder and prints
# every figure that the deck printed as "name = value".
#
# Without the sign-off (make pad-cap, make disable-check) it writes the same header
# itself from the specification's corners, takes the cells that the deck instances from
# build/extracted, runs every corner and writes the figures by corner to a JSON file.
# Either way a cell that the deck instances and the netlist lacks stops the run before
# ngspice, with its name.

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from folio import ngspice, runfiles
from folio.kit import IO_SPICE, Kit, KitError
from folio.ngspice import SpiceError
from folio.runfiles import RunFileError

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"

# model sections of the kit's ngspice corner files, by process corner
SECTIONS = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
            ("cornerRES.lib", "res_typ"), ("cornerDIO.lib", "dio_{process}"))

# a whole printed figure: "name = number" and nothing else on the line
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# name prefixes of kit devices (sg13_hv_nmos) and kit IO cells (sg13g2_IOPadOut4mA)
KIT_PREFIX    = "sg13"
KIT_IO_PREFIX = "sg13g2_"


class BenchError(Exception):
    """A bench cannot be set up, run or read."""


def figures(text):
    """Every "name = number" line of a log, in order; a name printed twice, a number
    that is not finite, or a log with no figure fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"log line {line.strip()!r} holds no number") from None
        if not math.isfinite(number):
            raise BenchError(f"log line {line.strip()!r} holds no finite number")
        if name in found:
            raise BenchError(f"ngspice printed {name} twice")
        found[name] = number
    if not found:
        raise BenchError("ngspice printed no figure")
    return found


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def deck_cells(text):
    """(project cells, kit cells) that the instance lines of a deck name, each once and in
    order, leaving out the subcircuits that the deck defines itself. The subcircuit is the
    last word of the line that is not a parameter."""
    own, kit = [], []
    body = re.split(r"(?im)^\.control\b", text)[0]
    body = re.sub(r"\n\+", " ", body)
    local = subcircuits(body)
    for line in body.splitlines()[1:]:
        words = line.split("*")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise BenchError(f"instance line {line.strip()!r} names no subcircuit")
        name = names[-1]
        if name.lower() in local:
            continue
        found = kit if name.lower().startswith(KIT_PREFIX) else own
        if name not in found:
            found.append(name)
    return own, kit


def require_cells(bench_text, netlist, io_spice):
    """Fail unless the netlist defines every cell of the deck and the kit's IO SPICE
    every kit IO cell, so a cell left off a list is named before ngspice runs."""
    own, kit = deck_cells(bench_text)
    defined = subcircuits(Path(netlist).read_text())
    missing = [cell for cell in own if cell.lower() not in defined]
    if missing:
        raise BenchError(f"{netlist} holds no subcircuit {', '.join(missing)}, which the bench "
                         f"instances: add it to the bench's cell list")
    kit_defined = subcircuits(Path(io_spice).read_text())
    missing = [cell for cell in kit
               if cell.startswith(KIT_IO_PREFIX) and cell.lower() not in kit_defined]
    if missing:
        raise BenchError(f"{io_spice} holds no subcircuit {', '.join(missing)}")


def own_header(kit, corner):
    """The models, temperature and supply of a corner, as the sign-off's header gives
    them for the devices these benches hold."""
    models = kit.path / "libs.tech/ngspice/models"
    lines = [f"* {corner.name}"]
    for name, section in SECTIONS:
        path = models / name
        if not path.is_file():
            raise BenchError(f"{path} not found")
        lines.append(f".lib {path} {section.format(process=corner.process)}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def deck_text(bench, header, netlist, io_spice, core):
    """The bench with the header, the cells, the kit's IO cells and the core supply
    between its title line and its body."""
    title, _, body = bench.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise BenchError("the bench has no title line")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {io_spice}", f".param vcore={core:g}",
                      body.rstrip("\n")]) + "\n"


def run(kit, bench, header, netlist, folder, vdd, temp):
    """Figures of one run of the bench in folder."""
    _, core = kit.io_liberty(vdd, temp)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / Path(bench).name
    text = Path(bench).read_text()
    io_spice = kit.file(IO_SPICE).resolve()
    require_cells(text, netlist, io_spice)

    # ngspice runs in the folder, so every include is taken by its full path
    deck.write_text(deck_text(text, Path(header).resolve(), Path(netlist).resolve(), io_spice,
                              core))
    return figures(ngspice.run(kit, deck, folder))


# ----------------------------------------------------------------------------
# Under the sign-off
# ----------------------------------------------------------------------------

def under_signoff(kit, bench):
    """One run in the sign-off's folder, on its header and netlist."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off's environment lacks {error}") from None
    return run(kit, bench, header, netlist, folder, vdd, temp)


# ----------------------------------------------------------------------------
# Without the sign-off
# ----------------------------------------------------------------------------

def netlist_of(cells, extracted, folder):
    """One file that holds the extracted subcircuit of every cell."""
    texts = []
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} not found, run `signoff extract signoff/folio.toml "
                             f"{cell}` first")
        text = path.read_text()
        if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
            raise BenchError(f"{path} holds no subcircuit {cell}")
        texts.append(text.rstrip("\n"))
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(texts) + "\n")
    return path


def own_runs(kit, bench, cells, run_dir, extracted=EXTRACTED, limits=None):
    """Figures by corner name, every corner in a thread of its own. Without cells, the
    project cells that the deck instances are taken."""
    run_dir = Path(run_dir)
    cells = cells or deck_cells(Path(bench).read_text())[0]

    def one(corner):
        folder = run_dir / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(own_header(kit, corner))
        netlist = netlist_of(cells, extracted, folder)
        return run(kit, bench, header, netlist, folder, corner.vdd, corner.temp)

    try:
        table = runfiles.corners(limits)
    except RunFileError as error:
        raise BenchError(str(error)) from None
    with ThreadPoolExecutor(max_workers=len(table)) as pool:
        futures = {corner.name: pool.submit(one, corner) for corner in table}
    results, errors = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (BenchError, SpiceError, KitError, OSError) as error:
            errors.append(f"{name}: {error}")
    if errors:
        raise BenchError("; ".join(errors))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.bench")
    parser.add_argument("bench", type=Path)
    parser.add_argument("--cells", nargs="+",
                        help="without the sign-off: the extracted cells that the bench holds, "
                             "by default those that it instances")
    parser.add_argument("--output", type=Path,
                        help="without the sign-off: the JSON file of the figures by corner")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.bench.is_file():
            raise BenchError(f"{arguments.bench} not found")
        kit = Kit()
        if "SIGNOFF_DIR" in os.environ:
            for name, value in under_signoff(kit, arguments.bench).items():
                print(f"{name} = {value:.6g}")
            return 0
        if not arguments.output:
            raise BenchError("without the sign-off, --output is needed")
        run_dir = arguments.output.parent / arguments.output.stem
        cells = arguments.cells or deck_cells(arguments.bench.read_text())[0]
        results = own_runs(kit, arguments.bench, cells, run_dir, arguments.extracted)
        arguments.output.write_text(json.dumps(
            {"bench": str(arguments.bench), "cells": cells, "corners": results}, indent=1) + "\n")
        print(f"wrote {arguments.output}")
    except (BenchError, SpiceError, KitError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
