# ----------------------------------------------------------------------------
# netlist.py: logic cell netlists
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from folio.kit import Kit
from folio.logic.row import row

ROOT     = Path(__file__).resolve().parents[2]
CELLS    = ROOT / "cells"
LCLAYOUT = CELLS / "lclayout"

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
