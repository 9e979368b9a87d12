# ----------------------------------------------------------------------------
# netlist.py: logic cell netlists and the PREDRV load bench
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from folio import ngspice
from folio.kit import Kit, KitError
from folio.logic.row import row
from folio.ngspice import SpiceError

ROOT     = Path(__file__).resolve().parents[2]
CELLS    = ROOT / "cells"
LCLAYOUT = CELLS / "lclayout"
DECK     = ROOT / "benches/predrv_load.sp"
RESULT   = ROOT / "benches/predrv_load.result"
LIMITS   = ROOT / "signoff/folio.limits.toml"
DRIVER   = ROOT / "build/extracted/OUTDRV_S.spice"
RUN_DIR  = ROOT / "build/predrv_load"

# model names and size keys of each form, by channel type
MODELS = {
    "cdl":      {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"},
    "lclayout": {"nmos": "nmos", "pmos": "pmos"},
}
SIZE_KEYS = {"cdl": ("w", "l"), "lclayout": ("W", "L")}
KIT_MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

LENGTH_RULES = {"nmos": "Gat.a3", "pmos": "Gat.a4"}
WIDTH_RULE   = "Act.a"

MICRONS = re.compile(r"(\d+(?:\.\d+)?|\.\d+)u")


class NetlistError(ValueError):
    """A logic netlist cannot be read, breaks a device limit, or differs between its forms."""


class BenchError(Exception):
    """The load bench cannot be set up or read, or its figures break the edge order."""


@dataclass(frozen=True)
class Device:
    name: str
    channel: str    # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    width: int      # nm
    length: int     # nm


@dataclass
class Cell:
    name: str
    ports: list
    devices: list


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _lines(text):
    """(line number, text) of each card, continuations joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))
    return cards


def _nanometres(text, where):
    match = MICRONS.fullmatch(text)
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a size in microns such as 2.17u")
    value = Decimal(match.group(1)) * 1000
    if value != value.to_integral_value() or value <= 0:
        raise NetlistError(f"{where}: {text!r} is not a positive whole number of nm")
    return int(value)


def _device(words, form, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS[form]:
        raise NetlistError(f"{where}: model {model!r} is not one of "
                           f"{', '.join(MODELS[form])}")

    width_key, length_key = SIZE_KEYS[form]
    sizes = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            raise NetlistError(f"{where}: cannot read parameter {word!r}")
        if key.lower() == "m":
            raise NetlistError(f"{where}: {word} found, repeat the device instead")
        if key not in (width_key, length_key):
            raise NetlistError(f"{where}: parameter {key!r} found, only "
                               f"{width_key}= and {length_key}= are written")
        if key in sizes:
            raise NetlistError(f"{where}: {key}= given twice")
        sizes[key] = _nanometres(value, f"{where}: {key}")
    missing = [key for key in (width_key, length_key) if key not in sizes]
    if missing:
        raise NetlistError(f"{where}: no {' and '.join(missing)}")
    return Device(name, MODELS[form][model], drain, gate, source, bulk,
                  sizes[width_key], sizes[length_key])


def read(path, form):
    """Every subcircuit of a CDL ("cdl") or lclayout ("lclayout") netlist, by name."""
    if form not in MODELS:
        raise NetlistError(f"unknown netlist form {form!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None

    cells, cell = {}, None
    for number, line in _lines(text):
        where = f"{path}:{number}"
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside {cell.name}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: a .subckt line takes a name and ports only")
            cell = Cell(words[1], words[2:], [])
            if len(set(cell.ports)) != len(cell.ports):
                raise NetlistError(f"{where}: {cell.name} repeats a port")
            if cell.name in cells:
                raise NetlistError(f"{where}: {cell.name} defined twice")
        elif keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != cell.name:
                raise NetlistError(f"{where}: .ends {words[1]} closes {cell.name}")
            if not cell.devices:
                raise NetlistError(f"{where}: {cell.name} holds no device")
            cells[cell.name] = cell
            cell = None
        elif cell is None:
            raise NetlistError(f"{where}: {words[0]!r} outside a subcircuit")
        elif keyword.startswith("m"):
            device = _device(words, form, where)
            if any(device.name == other.name for other in cell.devices):
                raise NetlistError(f"{where}: device {device.name} named twice")
            cell.devices.append(device)
        else:
            raise NetlistError(f"{where}: only MOS devices are written, not {words[0]!r}")
    if cell is not None:
        raise NetlistError(f"{path}: {cell.name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def read_cell(path, form, name):
    cells = read(path, form)
    if name not in cells:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return cells[name]


def cell_pair(name, cells=CELLS, lclayout=LCLAYOUT):
    """The CDL and lclayout forms of a cell, checked to hold the same circuit."""
    schematic = read_cell(Path(cells) / f"{name}.cdl", "cdl", name)
    placed = read_cell(Path(lclayout) / f"{name}.sp", "lclayout", name)
    compare(schematic, placed)
    return schematic, placed


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def compare(first, second):
    """NetlistError unless both cells hold the same ports, devices, nets and sizes."""
    lines = []
    if first.name != second.name:
        lines.append(f"names {first.name} and {second.name}")
    if first.ports != second.ports:
        lines.append(f"ports {' '.join(first.ports)} and {' '.join(second.ports)}")
    ones = {device.name: device for device in first.devices}
    others = {device.name: device for device in second.devices}
    for name in sorted(ones.keys() ^ others.keys()):
        lines.append(f"{name} in one form only")
    for name in sorted(ones.keys() & others.keys()):
        if ones[name] != others[name]:
            lines.append(f"{ones[name]} and {others[name]}")
    if lines:
        raise NetlistError(f"{first.name}: the two forms differ: " + "; ".join(lines))


def check_limits(cell, kit=None, template=None):
    """NetlistError unless every device has the least L of its type, a W from Act.a up to
    the row template's finger, and sizes on the grid."""
    kit = kit or Kit()
    template = template or row(kit)
    nm = lambda rule: int(round(kit.rule(rule) * 1000))
    grid = nm("grid")
    widest = {"nmos": template.nmos_max, "pmos": template.pmos_max}

    lines = []
    for device in cell.devices:
        where = f"{cell.name} {device.name}"
        length = nm(LENGTH_RULES[device.channel])
        if device.length != length:
            lines.append(f"{where}: L = {device.length} nm, {LENGTH_RULES[device.channel]} "
                         f"asks for {length} nm")
        if not nm(WIDTH_RULE) <= device.width <= widest[device.channel]:
            lines.append(f"{where}: W = {device.width} nm outside {nm(WIDTH_RULE)} nm "
                         f"({WIDTH_RULE}) to {widest[device.channel]} nm (row)")
        if device.width % grid or device.length % grid:
            lines.append(f"{where}: W or L off the {grid} nm grid")
    if lines:
        raise NetlistError("; ".join(lines))


# ----------------------------------------------------------------------------
# ngspice form
# ----------------------------------------------------------------------------

def _microns(nm):
    return f"{nm / 1000:g}u"


def spice(cell):
    """The cell as an ngspice subcircuit. The kit's MOS models are subcircuits, so every
    device becomes an X instance."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} "
                     f"{device.bulk} {KIT_MODELS[device.channel]} "
                     f"w={_microns(device.width)} l={_microns(device.length)}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def groups(cell):
    """Devices of the same type, nets and size, in order: (device, count)."""
    counted = {}
    for device in cell.devices:
        key = (device.channel, device.drain, device.gate, device.source, device.width,
               device.length)
        first, count = counted.get(key, (device, 0))
        counted[key] = (first, count + 1)
    return list(counted.values())


# ----------------------------------------------------------------------------
# PREDRV load bench
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)$")

# printed figure, label, unit
ROWS = [
    ("pg_load_low_ff",   "PG load, PAD low",          "fF"),
    ("pg_load_high_ff",  "PG load, PAD high",         "fF"),
    ("ng_load_low_ff",   "NG load, PAD low",          "fF"),
    ("ng_load_high_ff",  "NG load, PAD high",         "fF"),
    ("pg_rise_ns",       "PG rise, 10-90 %",          "ns"),
    ("pg_fall_ns",       "PG fall, 90-10 %",          "ns"),
    ("ng_rise_ns",       "NG rise, 10-90 %",          "ns"),
    ("ng_fall_ns",       "NG fall, 90-10 %",          "ns"),
    ("pg_rise_delay_ns", "A fall to PG rise, 50 %",   "ns"),
    ("pg_fall_delay_ns", "A rise to PG fall, 50 %",   "ns"),
    ("ng_rise_delay_ns", "A fall to NG rise, 50 %",   "ns"),
    ("ng_fall_delay_ns", "A rise to NG fall, 50 %",   "ns"),
    ("pg_lead_ns",       "PG rise leads NG rise",     "ns"),
    ("ng_lead_ns",       "NG fall leads PG fall",     "ns"),
]

# break before make: each pair must hold as (faster, slower) at every corner
ORDER = [("pg_rise_ns", "pg_fall_ns"), ("ng_fall_ns", "ng_rise_ns"),
         ("pg_rise_delay_ns", "ng_rise_delay_ns"), ("ng_fall_delay_ns", "pg_fall_delay_ns")]


def corners(limits=LIMITS):
    """[(name, process, vdd, temperature)] of the specification's corners."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
        return [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
                for corner in table["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no readable corners ({error})") from None


def parse_log(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"log line {line.strip()!r} holds no number") from None
    missing = [name for name, _, _ in ROWS if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return figures


def order_failures(figures):
    """A line for each pair of the break-before-make order that does not hold."""
    return [f"{faster} = {figures[faster]:.3f} is not below {slower} = {figures[slower]:.3f}"
            for faster, slower in ORDER if not figures[faster] < figures[slower]]


def run_bench(kit, run_dir=RUN_DIR, deck=DECK, driver=DRIVER, limits=LIMITS):
    """Figures of the load bench by corner name."""
    schematic, _ = cell_pair("PREDRV")
    driver = Path(driver)
    if not driver.is_file():
        raise BenchError(f"{driver} not found, run `signoff extract signoff/folio.toml "
                         "OUTDRV_S` first")
    cells = "\n".join(["* written by folio.logic.netlist from cells/PREDRV.cdl",
                       spice(schematic), driver.read_text()])

    results = {}
    for name, process, vdd, temperature in corners(limits):
        folder = Path(run_dir) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(cells)
        (folder / "setup.spice").write_text("\n".join([
            "* written by folio.logic.netlist",
            f".lib cornerMOShv.lib mos_{process}",
            f".temp {temperature:g}",
            f".param vdd = {vdd:g}"]) + "\n")
        figures = parse_log(ngspice.run(kit, deck, folder))
        failures = order_failures(figures)
        if failures:
            raise BenchError(f"{name}: break before make fails: " + "; ".join(failures))
        results[name] = (process, vdd, temperature, figures)
    return results, schematic


def format_result(results, schematic):
    names = list(results)
    lines = ["# Generated by `.venv/bin/python -m folio.logic.netlist` from "
             "benches/predrv_load.sp. Do not edit.",
             "",
             "PREDRV schematic (cells/PREDRV.cdl) driving the extracted OUTDRV_S, PAD on 15 pF,",
             "EN high, A stepped in 0.2 ns. Loads are charge over a 0 to VDD gate step with",
             "the other gate off."]
    lines += [f"{name} is mos_{process} at {vdd:.1f} V and {temperature:g} C."
              for name, (process, vdd, temperature, _) in results.items()]

    lines += ["", "[devices]",
              f"{'type':<6}{'drain':<12}{'gate':<6}{'source':<12}{'count':>6}"
              f"{'w_um':>8}{'l_um':>8}"]
    for device, count in groups(schematic):
        lines.append(f"{device.channel:<6}{device.drain:<12}{device.gate:<6}"
                     f"{device.source:<12}{count:>6}{device.width / 1000:>8.2f}"
                     f"{device.length / 1000:>8.2f}")

    lines += ["", "[figures]",
              f"{'figure':<28}{'unit':<6}" + "".join(f"{name:>9}" for name in names)]
    for key, label, unit in ROWS:
        decimals = 1 if unit == "fF" else 3
        lines.append(f"{label:<28}{unit:<6}" + "".join(
            f"{results[name][3][key]:>9.{decimals}f}" for name in names))
    return "\n".join(lines) + "\n"


def read_result(text):
    """(device rows, figures by corner) of a result file."""
    sections, current = {}, None
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("["):
            current = line.strip().strip("[]")
            sections[current] = []
        elif current is not None:
            sections[current].append(line.split())
    if not sections.get("devices") or not sections.get("figures"):
        raise BenchError("result: no [devices] or no [figures] table")

    try:
        devices = [(words[0], words[1], words[2], words[3], int(words[4]),
                    _nanometres(words[5] + "u", "result"), _nanometres(words[6] + "u", "result"))
                   for words in sections["devices"][1:]]
    except (IndexError, ValueError, NetlistError) as error:
        raise BenchError(f"result: unreadable device row ({error})") from None

    header, *rows = sections["figures"]
    names = header[2:]
    keys = {label: key for key, label, _ in ROWS}
    figures = {name: {} for name in names}
    for words in rows:
        label = " ".join(words[:-len(names) - 1])
        if label not in keys:
            raise BenchError(f"result: unknown figure {label!r}")
        try:
            for name, value in zip(names, words[-len(names):]):
                figures[name][keys[label]] = float(value)
        except ValueError:
            raise BenchError(f"result: {label} holds no number") from None
    return devices, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.logic.netlist",
                                     description="Run the PREDRV load bench at every corner.")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--output", type=Path, default=RESULT)
    parser.add_argument("--driver", type=Path, default=DRIVER)
    arguments = parser.parse_args(argv)

    try:
        results, schematic = run_bench(Kit(), arguments.run_dir, driver=arguments.driver)
    except (NetlistError, BenchError, SpiceError, KitError) as error:
        print(f"predrv_load: {error}", file=sys.stderr)
        return 1

    text = format_result(results, schematic)
    arguments.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
