# ----------------------------------------------------------------------------
# extraction.py: extracted netlist and Magic device positions
# ----------------------------------------------------------------------------

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
GEOMETRY = ("w", "l", "ad", "pd", "as", "ps")
MULTIPLIERS = ("m", "nf", "ng")

# matching of Magic's records with the written netlist, which prints fewer digits
MATCH_TOLERANCE = 1e-3


class ExtractionError(ValueError):
    """An extraction file is missing, cannot be parsed, or does not agree with another."""


def spice_number(text, where):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} not found")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nets: list          # drain, gate, source, bulk
    model: str
    params: dict        # SI units
    x: float = None     # um, from Magic's record
    y: float = None

    def value(self, key):
        return self.params[key]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)     # (name, net, net, F)


def read_netlist(path, cell=None):
    """The one subcircuit of a flat extracted netlist: MOS instances and capacitors."""
    text = read_text(path)
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(" $", 1)[0]
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    netlist = None
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if netlist is not None or len(words) < 2:
                raise ExtractionError(f"{where}: a second or empty .subckt")
            netlist = Netlist(words[1], words[2:])
        elif keyword == ".ends":
            if netlist is None:
                raise ExtractionError(f"{where}: .ends without .subckt")
            break
        elif netlist is None:
            raise ExtractionError(f"{where}: {line.strip()!r} outside a subcircuit")
        elif keyword.startswith("x"):
            netlist.devices.append(_instance(words, where))
        elif keyword.startswith("c") and len(words) == 4:
            netlist.capacitors.append((words[0], words[1], words[2],
                                       spice_number(words[3], where)))
        else:
            raise ExtractionError(f"{where}: cannot read {line.strip()!r}")
    else:
        raise ExtractionError(f"{path}: no complete subcircuit")

    if cell is not None and netlist.name != cell:
        raise ExtractionError(f"{path}: subcircuit {netlist.name}, expected {cell}")
    if not netlist.devices:
        raise ExtractionError(f"{path}: no devices")
    return netlist


def _instance(words, where):
    positional = [word for word in words if "=" not in word]
    assignments = [word for word in words if "=" in word]
    if len(positional) != 6 or words[:6] != positional:
        raise ExtractionError(f"{where}: expected name, four nets and a model in "
                              f"{' '.join(words)!r}")
    params = {}
    for word in assignments:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ExtractionError(f"{where}: cannot read {word!r}")
        params[key.lower()] = spice_number(value, where) if key.lower() in GEOMETRY else value
    missing = [key for key in GEOMETRY if key not in params]
    if missing:
        raise ExtractionError(f"{where}: {words[0]} has no {', '.join(missing)}")

    # a line stands for one finger in every sum, so a multiplier is refused
    for key in MULTIPLIERS:
        if key in params and spice_number(params[key], where) != 1:
            raise ExtractionError(f"{where}: {words[0]} has {key}={params[key]}, "
                                  "only single devices are read")
    return Device(words[0], positional[1:5], positional[5], params)


# ----------------------------------------------------------------------------
# Magic .ext
# ----------------------------------------------------------------------------

@dataclass
class Record:
    """One device of a Magic .ext file, lengths in um. A terminal is (node, area, perimeter)."""
    model: str
    x: float
    y: float
    substrate: str
    gate: str
    source: tuple
    drain: tuple
    params: dict


def read_ext(path):
    """Device records of a flat Magic .ext file."""
    text = read_text(path)
    unit, slots, records = None, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = shlex.split(line) if line.strip() else []
        if not words:
            continue
        if words[0] == "scale":
            # the third value is the length unit in centimicrons
            try:
                unit = float(words[3]) * 0.01 if len(words) == 4 else None
            except ValueError:
                unit = None
            if not unit or unit <= 0:
                raise ExtractionError(f"{where}: cannot read {line.strip()!r}")
        elif words[0] == "parameters":
            pairs = [word.split("=", 1) for word in words[2:]]
            if len(words) < 3 or any(len(pair) != 2 or not all(pair) for pair in pairs):
                raise ExtractionError(f"{where}: cannot read {line.strip()!r}")
            slots[words[1]] = dict(pairs)
        elif words[0] == "device":
            if unit is None:
                raise ExtractionError(f"{where}: device before the scale line")
            records.append(_record(words, unit, slots, where))
    if not records:
        raise ExtractionError(f"{path}: no devices")
    return records


def _record(words, unit, slots, where):
    try:
        if words[1] != "msubckt":
            raise ExtractionError(f"{where}: device class {words[1]} is not read")
        model = words[2]
        x, y = int(words[3]) * unit, int(words[4]) * unit
        rest = words[7:]
        params = {}
        while rest and "=" in rest[0]:
            key, _, value = rest.pop(0).partition("=")
            params[key] = int(value) * unit
        if "w" not in params or "l" not in params:
            raise ExtractionError(f"{where}: the device has no w or l")
        substrate, rest = rest[0], rest[1:]
        if len(rest) % 3 or len(rest) < 9:
            raise ExtractionError(f"{where}: expected a gate and two terminals")
        gate = rest[0]
        terminals = []
        for index in range(3, len(rest), 3):
            node, attributes = rest[index], rest[index + 2]
            area, perimeter = (int(value) for value in attributes.split(","))
            terminals.append((node, area * unit * unit, perimeter * unit))
    except ExtractionError:
        raise
    except (IndexError, ValueError):
        raise ExtractionError(f"{where}: cannot read the device {' '.join(words)!r}") from None
    return Record(model, x, y, substrate, gate, *_roles(terminals, slots.get(model), where),
                  params)


def _roles(terminals, slots, where):
    """Source and drain terminal by the a1=as, p1=ps ... line of the model."""
    if slots is None:
        raise ExtractionError(f"{where}: no parameters line for the device")
    roles = {}
    for role, area, perimeter in (("source", "as", "ps"), ("drain", "ad", "pd")):
        keys = [key for key, value in slots.items() if value == area]
        index = int(keys[0][1:]) - 1 if len(keys) == 1 and re.fullmatch(r"a\d+", keys[0]) else None
        if index is None or index >= len(terminals) or slots.get(f"p{index + 1}") != perimeter:
            raise ExtractionError(f"{where}: the parameters line names no terminal for "
                                  f"{area} and {perimeter}")
        roles[role] = terminals[index]
    return roles["source"], roles["drain"]


def as_device(record, names):
    """A record as a netlist device, nets renamed by names."""
    params = {"w": record.params["w"] * 1e-6, "l": record.params["l"] * 1e-6,
              "as": record.source[1] * 1e-12, "ps": record.source[2] * 1e-6,
              "ad": record.drain[1] * 1e-12, "pd": record.drain[2] * 1e-6}
    nets = [names[record.drain[0]], names[record.gate], names[record.source[0]],
            names[record.substrate]]
    return Device("", nets, record.model, params, record.x, record.y)


# ----------------------------------------------------------------------------
# Positions
# ----------------------------------------------------------------------------

def _same(first, second):
    for key in GEOMETRY:
        a, b = first.params[key], second.params[key]
        if abs(a - b) > MATCH_TOLERANCE * max(abs(a), abs(b)):
            return False
    return True


def net_names(magic, netlist):
    """Magic's node names to the netlist's, from the two netlists in the same device order."""
    if len(magic.devices) != len(netlist.devices):
        raise ExtractionError(f"Magic's netlist has {len(magic.devices)} devices, "
                              f"the written one {len(netlist.devices)}")
    names, back = {}, {}
    for raw, written in zip(magic.devices, netlist.devices):
        if raw.model != written.model or not _same(raw, written):
            raise ExtractionError(f"{raw.name} of Magic's netlist differs from {written.name} "
                                  "of the written one")
        for node, net in zip(raw.nets, written.nets):
            if names.setdefault(node, net) != net or back.setdefault(net, node) != node:
                raise ExtractionError(f"node {node} is both {names[node]} and {net}")
    return names


def locate(netlist, magic, records):
    """Netlist devices with the positions of Magic's records.

    Magic's netlist is written in another device order than its .ext file, so each record
    is matched to an equal netlist device. Equal devices are interchangeable."""
    names = net_names(magic, netlist)
    free = list(netlist.devices)
    located = []
    for record in records:
        try:
            candidate = as_device(record, names=names)
        except KeyError as error:
            raise ExtractionError(f"node {error} of the .ext is in no netlist device") from None
        for index, device in enumerate(free):
            if device.model == candidate.model and device.nets == candidate.nets \
                    and _same(device, candidate):
                break
        else:
            raise ExtractionError(f"the {record.model} at ({record.x:.3f}, {record.y:.3f}) um "
                                  "matches no device of the netlist")
        device = free.pop(index)
        located.append(Device(device.name, device.nets, device.model, device.params,
                              record.x, record.y))
    if free:
        raise ExtractionError(f"{', '.join(device.name for device in free)} of the netlist "
                              "match no record of the .ext")
    return located
