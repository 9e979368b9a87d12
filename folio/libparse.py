# ----------------------------------------------------------------------------
# libparse.py: reader of Liberty groups, attributes and tables
# ----------------------------------------------------------------------------
#
# Reads the project's Liberty and the kit's sg13g2_io Liberty far enough for the
# project's own checks and reports: groups with their arguments, simple attributes
# and complex attributes, and the lookup tables of a timing group. Text that is not
# Liberty stops it with the line where it was found.

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


class LibertyError(Exception):
    """A Liberty file is missing, cannot be parsed, or lacks what is asked for."""


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)      # simple: name -> text
    complex: dict = field(default_factory=dict)         # name -> [args]
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """Child groups of a kind, and of a first argument if name is given."""
        return [group for group in self.groups if group.kind == kind
                and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None, where=""):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{where or self.label}: {len(found)} groups {label}, "
                               "one expected")
        return found[0]

    @property
    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.label}: no attribute {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.label}: {name} is not a number "
                               f"({self.attributes[name]!r})") from None


def _tokens(text):
    line, position = 1, 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: unreadable text {text[position:match.start()]!r}")
        position = match.end()
        token = match.group()
        if not token.isspace() and not token.startswith("/*") and token != "\\\n":
            yield token, line
        line += token.count("\n")
    if position != len(text):
        raise LibertyError(f"line {line}: unreadable text")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text))
    k = 0

    def expect(value):
        nonlocal k
        if k >= len(tokens) or tokens[k][0] != value:
            where = tokens[k][1] if k < len(tokens) else "end"
            got = tokens[k][0] if k < len(tokens) else "the end of the file"
            raise LibertyError(f"line {where}: {value!r} expected, found {got!r}")
        k += 1

    def statement(parent):
        nonlocal k
        name, line = tokens[k]
        k += 1
        if k >= len(tokens):
            raise LibertyError(f"line {line}: {name} ends the file")
        token = tokens[k][0]
        if token == ":":
            k += 1
            values = []
            while k < len(tokens) and tokens[k][0] not in (";", "}"):
                values.append(_unquote(tokens[k][0]))
                k += 1
            if not values:
                raise LibertyError(f"line {line}: attribute {name} has no value")
            if k < len(tokens) and tokens[k][0] == ";":
                k += 1
            parent.attributes[name] = " ".join(values)
            return
        if token != "(":
            raise LibertyError(f"line {line}: {name} is followed by {token!r}")
        k += 1
        args = []
        while k < len(tokens) and tokens[k][0] != ")":
            if tokens[k][0] != ",":
                args.append(_unquote(tokens[k][0]))
            k += 1
        expect(")")
        if k < len(tokens) and tokens[k][0] == "{":
            k += 1
            group = Group(name, args)
            while k < len(tokens) and tokens[k][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if k < len(tokens) and tokens[k][0] == ";":
                k += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("file", [])
    while k < len(tokens):
        statement(root)
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError("the text holds no single library group")
    return root.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} not found")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Pins and tables
# ----------------------------------------------------------------------------

def pin(library, cell, name):
    return library.one("cell", cell, where=f"library {library.args[0]}").one(
        "pin", name, where=f"cell {cell}")


def timing(library, cell, pin_name, related, timing_type):
    """The timing group of a pin from a related pin of a type."""
    found = [group for group in pin(library, cell, pin_name).find("timing")
             if group.attributes.get("related_pin") == related
             and group.attributes.get("timing_type", "combinational") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"cell {cell} pin {pin_name}: {len(found)} {timing_type} arcs "
                           f"from {related}, one expected")
    return found[0]


def internal_power(library, cell, pin_name, related):
    """The internal_power groups of a pin from a related pin, one per supply pin."""
    found = [group for group in pin(library, cell, pin_name).find("internal_power")
             if group.attributes.get("related_pin") == related]
    if not found:
        raise LibertyError(f"cell {cell} pin {pin_name}: no internal_power from {related}")
    return found


def _floats(text, where):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} holds a value that is not a number") from None


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple       # rows by slew

    def at(self, slew, load):
        """Bilinear interpolation inside the index range; outside it fails."""
        for value, index, name in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
                raise LibertyError(f"{name} {value:g} outside the table's "
                                   f"{index[0]:g} to {index[-1]:g}")

        def span(index, value):
            k = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
            return k, (value - index[k]) / (index[k + 1] - index[k])

        if len(self.slews) == 1 or len(self.loads) == 1:
            raise LibertyError("a table of one row or column is not interpolated")
        i, u = span(self.slews, slew)
        j, v = span(self.loads, load)
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def table(group, name, templates=None):
    """A lookup table of a timing group. Its index comes from the group or, where it
    gives none, from its template among templates (library groups by name)."""
    found = group.find(name)
    if len(found) != 1:
        raise LibertyError(f"{group.label}: {len(found)} tables {name}, one expected")
    table_group = found[0]
    where = f"{group.attributes.get('related_pin', '')} {name}"
    indices = []
    for key in ("index_1", "index_2"):
        source = table_group
        if key not in source.complex and templates is not None:
            source = templates.get(table_group.args[0] if table_group.args else "")
        if source is None or key not in source.complex:
            raise LibertyError(f"{where}: no {key}")
        indices.append(tuple(_floats(" ".join(source.complex[key][0]), where)))
    if "values" not in table_group.complex:
        raise LibertyError(f"{where}: no values")
    rows = tuple(tuple(_floats(row, where)) for row in table_group.complex["values"][0])
    slews, loads = indices
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: {len(rows)} rows against an index of {len(slews)} "
                           f"by {len(loads)}")
    return Table(slews, loads, rows)


def templates(library):
    return {group.args[0]: group for group in library.find("lu_table_template") if group.args}
