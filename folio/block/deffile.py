# ----------------------------------------------------------------------------
# deffile.py: what the block checks read of a DEF
# ----------------------------------------------------------------------------
# Rows, components, placement blockages, and the connections and regular wiring of
# nets. Anything else in those sections that this reader does not know stops it
# with DefError.

import re
from dataclasses import dataclass, field
from pathlib import Path


class DefError(Exception):
    """A DEF, LEF or argument that the block checks cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Segment:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    patches: int = 0


@dataclass
class Design:
    name: str
    units: int
    die: tuple
    rows: list
    components: list
    blockages: list
    nets: dict


def _section(text, keyword):
    match = re.search(rf"^\s*{keyword}\s+(\d+)\s*;(.*?)^\s*END\s+{keyword}\b", text, re.M | re.S)
    if not match:
        return None, ""
    return int(match.group(1)), match.group(2)


def _statements(body):
    """The '- ...' statements of a section, each as one string without its ';'."""
    statements = []
    for chunk in body.split(";"):
        chunk = " ".join(chunk.split())
        if not chunk:
            continue
        if not chunk.startswith("- "):
            raise DefError(f"unexpected text {chunk[:60]!r}")
        statements.append(chunk[2:])
    return statements


def _rows(text):
    rows = []
    pattern = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)"
                         r"\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;", re.M)
    for match in pattern.finditer(text):
        name, site, x, y, orient, count, step = match.groups()
        rows.append(Row(name, site, int(x), int(y), orient, int(count), int(step)))
    stated = len(re.findall(r"^\s*ROW\s", text, re.M))
    if stated != len(rows):
        raise DefError(f"{stated - len(rows)} ROW statement(s) not of the form "
                       f"'ROW name site x y orient DO n BY 1 STEP s 0 ;'")
    return rows


def _components(text):
    count, body = _section(text, "COMPONENTS")
    if count is None:
        raise DefError("no COMPONENTS section")
    components = []
    for statement in _statements(body):
        match = re.match(r"(\S+) (\S+)(?: \+ SOURCE \S+)?(?: \+ (PLACED|FIXED|COVER|UNPLACED)"
                         r"(?: \( (-?\d+) (-?\d+) \) (\S+))?)?$", statement)
        if not match:
            raise DefError(f"component {statement[:60]!r} not read")
        name, master, status, x, y, orient = match.groups()
        if status in (None, "UNPLACED"):
            raise DefError(f"component {name} is not placed")
        components.append(Component(name, master, status, int(x), int(y), orient))
    if len(components) != count:
        raise DefError(f"COMPONENTS says {count}, {len(components)} found")
    return components


def _blockages(text):
    count, body = _section(text, "BLOCKAGES")
    if count is None:
        return []
    boxes = []
    for statement in _statements(body):
        match = re.fullmatch(r"PLACEMENT RECT \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", statement)
        if not match:
            if statement.startswith("PLACEMENT"):
                raise DefError(f"blockage {statement[:60]!r} not read")
            continue
        boxes.append(tuple(int(value) for value in match.groups()))
    return boxes


_TOKEN = re.compile(r"RECT \( [^)]* \)|\( [^)]* \)|\S+")


def _wiring(net, text):
    """Wire segments and vias of one net's ROUTED wiring."""
    body = text.split("+ ROUTED", 1)[1]
    if re.search(r"\+ (?!ROUTED)", body):
        raise DefError(f"net {net.name}: an option after the wiring is not read")
    for element in body.split(" NEW "):
        tokens = _TOKEN.findall(element.strip())
        if not tokens or tokens[0].startswith("("):
            raise DefError(f"net {net.name}: routing element {element[:60]!r} has no layer")
        layer, last = tokens[0], None
        for token in tokens[1:]:
            if token.startswith("RECT"):
                net.patches += 1
            elif token.startswith("("):
                values = token[1:-1].split()
                if len(values) not in (2, 3) or (last is None and "*" in values[:2]):
                    raise DefError(f"net {net.name}: point {token!r} not read")
                try:
                    x = last[0] if values[0] == "*" else int(values[0])
                    y = last[1] if values[1] == "*" else int(values[1])
                except ValueError:
                    raise DefError(f"net {net.name}: point {token!r} not read") from None
                if last is not None:
                    if x != last[0] and y != last[1]:
                        raise DefError(f"net {net.name}: diagonal wire to {token!r}")
                    net.segments.append(Segment(layer, last[0], last[1], x, y))
                last = (x, y)
            elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token) and last is not None:
                net.vias.append(token)
            else:
                raise DefError(f"net {net.name}: {token!r} in a routing element not read")


def _connections(net, head):
    """The (component, pin) pairs of a net statement's head, PIN for a port."""
    pairs = re.findall(r"\( (\S+) (\S+) \)", head)
    if " ".join(f"( {a} {b} )" for a, b in pairs) != head:
        raise DefError(f"net {net.name}: connections {head[:60]!r} not read")
    net.pins.extend(pairs)


def _nets(text):
    count, body = _section(text, "NETS")
    if count is None:
        raise DefError("no NETS section")
    nets = {}
    for statement in _statements(body):
        name, _, rest = statement.partition(" ")
        net = Net(name)

        # connections, up to the first option
        _connections(net, f" {rest}".split(" + ", 1)[0].strip())
        if "+ NONDEFAULTRULE" in statement:
            raise DefError(f"net {name}: a non-default rule is not read")
        routed = statement.find("+ ROUTED")
        if routed >= 0:
            _wiring(net, statement[routed:])
        nets[name] = net
    if len(nets) != count:
        raise DefError(f"NETS says {count}, {len(nets)} found")
    return nets


def read_def(path):
    """The rows, components, placement blockages and net wiring of a DEF."""
    path = Path(path)
    if not path.is_file():
        raise DefError(f"{path} not found")
    text = path.read_text()
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    die = re.search(r"^\s*DIEAREA\s+\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s*;", text, re.M)
    if not (design and units and die):
        raise DefError(f"{path}: DESIGN, UNITS or a rectangular DIEAREA missing")
    return Design(design.group(1), int(units.group(1)), tuple(int(v) for v in die.groups()),
                  _rows(text), _components(text), _blockages(text), _nets(text))


# ----------------------------------------------------------------------------
# LEF: macro sizes
# ----------------------------------------------------------------------------

def macro_sizes(lef_files):
    """Macro and site names to (class, width um, height um) from the given LEF files;
    a site's class is SITE."""
    sizes = {}
    for path in lef_files:
        path = Path(path)
        if not path.is_file():
            raise DefError(f"{path} not found")
        text = path.read_text()
        for match in re.finditer(r"^SITE (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
            name, body = match.groups()
            size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
            if not size:
                raise DefError(f"{path}: site {name} has no SIZE")
            sizes[name] = ("SITE", float(size.group(1)), float(size.group(2)))
        for match in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
            name, body = match.groups()
            size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
            kind = re.search(r"CLASS ([A-Z ]+?) ;", body)
            if not (size and kind):
                raise DefError(f"{path}: macro {name} has no SIZE or CLASS")
            sizes[name] = (kind.group(1), float(size.group(1)), float(size.group(2)))
    return sizes
