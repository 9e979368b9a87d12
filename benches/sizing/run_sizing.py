#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_sizing.py: driver sizing run and result table, one deck per drive class
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from folio.driver.cells import CLASSES, DRIVERS, STYLES  # noqa: E402
from folio.driver.slice import RuleError, SliceDrawer, SliceSpec, nm  # noqa: E402
from folio import ngspice  # noqa: E402
from folio.kit import DEFAULT_KIT, Kit, KitError  # noqa: E402
from folio.ngspice import SpiceError  # noqa: E402

RUN_DIR   = ROOT / "build/sizing"
COMMAND   = ".venv/bin/python benches/sizing/run_sizing.py"
MARGIN    = 1.15


@dataclass(frozen=True)
class Sizing:
    """One drive class: its deck, result file, target current and pad cell."""
    klass: str

    @property
    def current(self):
        return float(self.klass[:-2])

    @property
    def target(self):
        return self.current * MARGIN

    @property
    def deck(self):
        return ROOT / f"benches/sizing/outdrv_{self.klass.lower()}.sp"

    @property
    def result(self):
        return ROOT / f"benches/sizing/outdrv_{self.klass.lower()}.result"

    @property
    def pad(self):
        return CLASSES[self.klass]["pad"]

    @property
    def cell(self):
        return f"OUTDRV_S_{self.klass}"


# the 16 mA class, which the names below keep for the tests of the first deck
DEFAULT       = Sizing("16MA")
DECK          = DEFAULT.deck
RESULT        = DEFAULT.result
CLASS_CURRENT = DEFAULT.current
TARGET        = DEFAULT.target
PAD_CELL      = DEFAULT.pad

DEVICES  = ("nmos", "pmos")
KIND     = {"nmos": "sink", "pmos": "source"}
FIGURE   = re.compile(r"^(sweep|chosen|shape)\s+(tt|ss)\s+(nmos|pmos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SECTION  = re.compile(r"^\[(.+)\]$")
SWEEP    = "{device} {kind} current at tt, mA"
SMALLEST = "smallest N per finger width"
CHOSEN   = "recommended"
REFUSED  = "refused by the slice generator"
SHAPES   = "every finger count of the class width at tt"
SHAPE_COLUMNS = ["device", "w_um", "N", "W_um", "tt_mA"]
SMALLEST_COLUMNS = ["device", "w_um", "N", "W_um", "slice_um", "tt_mA"]
CHOSEN_COLUMNS   = ["device", "w_um", "N", "W_um", "slice_um", "tt_mA", "ss_mA"]

class SizingError(Exception):
    """The run failed, or a log or result file cannot be read."""


@dataclass
class Size:
    w: float
    fingers: int
    current: float
    slice: int = None       # drawn width in nm, None when refused
    refusal: str = None


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a number") from None


def count(text, where):
    value = number(text, where)
    if value != int(value) or value < 2 or int(value) % 2:
        raise SizingError(f"{where}: finger count {text!r} is not an even number of 2 or more")
    return int(value)


# ----------------------------------------------------------------------------
# kit and slice generator
# ----------------------------------------------------------------------------

def open_kit(name=DEFAULT_KIT):
    try:
        return Kit(name)
    except KitError as error:
        raise SizingError(str(error)) from None


def pad_width(kit, cell=PAD_CELL):
    """Width of the kit pad cell in nm, the limit of a slice."""
    try:
        return nm(kit.macro_size(cell)[0])
    except KitError as error:
        raise SizingError(str(error)) from None


def drawn_width(device, w, fingers, kit):
    """Slice width in nm, drawn with the spacings of the S style. RuleError if refused."""
    spec = SliceSpec(device, W=w * fingers, w=w, **STYLES["S"])
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        geometry = SliceDrawer(spec, kit).draw(layout, layout.create_cell("SLICE"))
    except KitError as error:
        raise SizingError(str(error)) from None
    return geometry.box.width()


def measure(device, sizes, kit):
    for size in sizes:
        try:
            size.slice = drawn_width(device, size.w, size.fingers, kit)
        except RuleError as error:
            size.refusal = " ".join(str(error).split())
    return sizes


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------

def run_deck(kit, deck=DECK, run_dir=RUN_DIR):
    """Run the deck in run_dir and return its log text."""
    try:
        return ngspice.run(kit, deck, run_dir)
    except SpiceError as error:
        raise SizingError(str(error)) from None


def parse_log(text):
    """Figures of the log as {(kind, corner, device, w, N): (W, current_mA)}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        kind, corner, device, w, fingers, width, current = match.groups()
        where = f"log line {line.strip()!r}"
        key = (kind, corner, device, number(w, where), count(fingers, where))
        figures[key] = (number(width, where), number(current, where))
    if not figures:
        raise SizingError("ngspice printed no figure")
    return figures


# ----------------------------------------------------------------------------
# size choice
# ----------------------------------------------------------------------------

def sweep_table(figures, device):
    """{w: {N: current_mA}} of the typical sweep for one device."""
    table = {}
    for (kind, corner, name, w, fingers), (_, current) in figures.items():
        if kind == "sweep" and corner == "tt" and name == device:
            table.setdefault(w, {})[fingers] = current
    if not table:
        raise SizingError(f"no {device} sweep in the log")
    if len({tuple(sorted(currents)) for currents in table.values()}) != 1:
        raise SizingError(f"{device} sweep is incomplete")
    return table


def smallest_sizes(table, target=TARGET):
    """Sizes with the smallest N that meets the target, one per w."""
    sizes = []
    for w, currents in sorted(table.items()):
        meeting = [fingers for fingers, current in currents.items() if current >= target]
        if not meeting:
            raise SizingError(f"w = {w:g} um never reaches {target:.2f} mA, extend the sweep")
        fingers = min(meeting)
        sizes.append(Size(w, fingers, currents[fingers]))
    return sizes


def recommend(sizes, limit, preferred=None):
    """The drawn size narrower than limit (nm) of smallest W, then of the preferred finger
    width (the cell table's, from the shape search), then of fewest fingers."""
    for size in sizes:
        if size.slice is None and size.refusal is None:
            raise SizingError(f"w = {size.w:g} um, N = {size.fingers} has no slice width")
    narrow = [size for size in sizes if size.slice is not None and size.slice < limit]
    if not narrow:
        raise SizingError(f"no size fits a {limit / 1000:g} um slice")
    return min(narrow, key=lambda size: (round(size.w * size.fingers, 6), size.w != preferred,
                                         size.fingers))


# ----------------------------------------------------------------------------
# result file
# ----------------------------------------------------------------------------

def header(columns):
    return f"{columns[0]:<8}" + "".join(f"{column:>10}" for column in columns[1:])


def slice_text(size):
    return "refused" if size.slice is None else f"{size.slice / 1000:.3f}"


def format_result(tables, smallest, chosen, limit, sizing=DEFAULT, shapes=None):
    command = COMMAND if sizing == DEFAULT else f"{COMMAND} --class {sizing.klass}"
    lines = [
        f"# Generated by `{command}` from benches/sizing/{sizing.deck.name}. Do not edit.",
        "",
        f"{sizing.cell} schematic sizing of sg13_hv_nmos and sg13_hv_pmos at L = 0.6 um,",
        "with the drain and source area and perimeter of the drawn fingers.",
        "tt is mos_tt at 25 C with Vds = Vgs = 3.3 V, ss is mos_ss at 125 C with 3.0 V.",
        f"The target is {sizing.target:.2f} mA at tt, the {sizing.current:.1f} mA class plus "
        f"{round((MARGIN - 1) * 100)} % for the extracted netlist.",
        f"The slice width is drawn by folio/driver/slice.py with d, S, G0, G1 and L of {sizing.cell}.",
        f"It must stay below {limit / 1000:g} um, the width of {sizing.pad}.",
    ]

    for device in DEVICES:
        table = tables[device]
        widths = sorted(table)
        lines += ["", f"[{SWEEP.format(device=device, kind=KIND[device])}]",
                  "N   " + "".join(f"{f'w={w:g}':>10}" for w in widths)]
        for fingers in sorted(table[widths[0]]):
            lines.append(f"{fingers:<4}" + "".join(f"{table[w][fingers]:>10.3f}" for w in widths))

    lines += ["", f"[{SMALLEST}]", header(SMALLEST_COLUMNS)]
    for device in DEVICES:
        for size in smallest[device]:
            lines.append(f"{device:<8}{size.w:>10g}{size.fingers:>10}{size.w * size.fingers:>10g}"
                         f"{slice_text(size):>10}{size.current:>10.3f}")

    lines += ["", f"[{CHOSEN}]", header(CHOSEN_COLUMNS)]
    for device in DEVICES:
        size, slow = chosen[device]
        lines.append(f"{device:<8}{size.w:>10g}{size.fingers:>10}{size.w * size.fingers:>10g}"
                     f"{slice_text(size):>10}{size.current:>10.3f}{slow:>10.3f}")

    lines += ["", f"[{SHAPES}]", header(SHAPE_COLUMNS)]
    for device in DEVICES:
        for fingers, (w, current) in sorted((shapes or {}).get(device, {}).items()):
            lines.append(f"{device:<8}{w:>10g}{fingers:>10}{w * fingers:>10g}{current:>10.3f}")

    refused = [(device, size) for device in DEVICES for size in smallest[device] if size.refusal]
    if refused:
        lines += ["", f"[{REFUSED}]"]
        for device, size in refused:
            lines.append(f"{device:<8}{size.w:>10g}{size.fingers:>10}  {size.refusal}")
    return "\n".join(lines) + "\n"


def parse_result(text):
    """Tables of a result file: {"sweep": {device: {w: {N: mA}}}, "smallest": [...],
    "recommended": {device: {column: value}}}. A refused slice_um is None."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise SizingError("result: first line does not say how it was generated")

    sections, name = {}, None
    for line_number, line in enumerate(lines[1:], start=2):
        match = SECTION.match(line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise SizingError(f"result line {line_number}: section [{name}] repeated")
            sections[name] = []
        elif name is not None and line.strip():
            sections[name].append((line_number, line.split()))

    known = {SWEEP.format(device=device, kind=KIND[device]) for device in DEVICES}
    unknown = set(sections) - known - {SMALLEST, CHOSEN, REFUSED, SHAPES}
    if unknown:
        raise SizingError(f"result: unknown section [{sorted(unknown)[0]}]")

    result = {"sweep": {}, "smallest": [], "recommended": {}}
    for device in DEVICES:
        rows = sections.get(SWEEP.format(device=device, kind=KIND[device]))
        if not rows:
            raise SizingError(f"result: no {device} sweep")
        (_, header), body = rows[0], rows[1:]
        if header[0] != "N" or not all(column.startswith("w=") for column in header[1:]):
            raise SizingError(f"result: {device} sweep header {' '.join(header)!r}")
        widths = [number(column[2:], f"result {device} sweep header") for column in header[1:]]
        table = {w: {} for w in widths}
        for line_number, fields in body:
            where = f"result line {line_number}"
            if len(fields) != len(header):
                raise SizingError(f"{where}: {len(fields)} fields, expected {len(header)}")
            fingers = count(fields[0], where)
            for w, field in zip(widths, fields[1:]):
                table[w][fingers] = number(field, where)
        if not body:
            raise SizingError(f"result: {device} sweep has no rows")
        result["sweep"][device] = table

    for key, name, columns in (("smallest", SMALLEST, SMALLEST_COLUMNS),
                               ("recommended", CHOSEN, CHOSEN_COLUMNS)):
        rows = sections.get(name)
        if not rows or rows[0][1] != columns:
            raise SizingError(f"result: section [{name}] missing or without its header")
        for line_number, fields in rows[1:]:
            where = f"result line {line_number}"
            if len(fields) != len(columns) or fields[0] not in DEVICES:
                raise SizingError(f"{where}: not a {name} row")
            row = {"device": fields[0], "N": count(fields[2], where)}
            for column, field in zip(columns[1:], fields[1:]):
                if column == "slice_um" and field == "refused" and key == "smallest":
                    row[column] = None
                elif column != "N":
                    row[column] = number(field, where)
            if abs(row["w_um"] * row["N"] - row["W_um"]) > 1e-6:
                raise SizingError(f"{where}: W is not w x N")
            swept = result["sweep"][row["device"]].get(row["w_um"], {}).get(row["N"])
            if swept is None or abs(swept - row["tt_mA"]) > 1e-3:
                raise SizingError(f"{where}: tt current differs from the sweep")
            if key == "smallest":
                result[key].append(row)
            elif row["device"] in result[key]:
                raise SizingError(f"{where}: second recommendation for {row['device']}")
            else:
                result[key][row["device"]] = row

    rows = sections.get(SHAPES)
    if not rows or rows[0][1] != SHAPE_COLUMNS:
        raise SizingError(f"result: section [{SHAPES}] missing or without its header")
    result["shapes"] = {device: {} for device in DEVICES}
    for line_number, fields in rows[1:]:
        where = f"result line {line_number}"
        if len(fields) != len(SHAPE_COLUMNS) or fields[0] not in DEVICES:
            raise SizingError(f"{where}: not a {SHAPES} row")
        w, fingers = number(fields[1], where), count(fields[2], where)
        width, current = number(fields[3], where), number(fields[4], where)
        if abs(w * fingers - width) > 1e-6:
            raise SizingError(f"{where}: W is not w x N")
        result["shapes"][fields[0]][fingers] = (w, current)
    widths = {device: {round(w * n, 6) for n, (w, _) in table.items()}
              for device, table in result["shapes"].items()}
    for device in DEVICES:
        if len(widths[device]) != 1:
            raise SizingError(f"result: the {device} shapes are not of one class width")

    missing = set(DEVICES) - set(result["recommended"])
    if missing:
        raise SizingError(f"result: no recommendation for {', '.join(sorted(missing))}")

    # every refused size carries its reason
    reasons = set()
    for line_number, fields in sections.get(REFUSED, []):
        where = f"result line {line_number}"
        if len(fields) < 4 or fields[0] not in DEVICES:
            raise SizingError(f"{where}: not a {REFUSED} row")
        reasons.add((fields[0], number(fields[1], where), count(fields[2], where)))
    refused = {(row["device"], row["w_um"], row["N"])
               for row in result["smallest"] if row["slice_um"] is None}
    if reasons != refused:
        raise SizingError("result: refused sizes and their reasons differ")
    return result


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def size(log, kit, sizing=DEFAULT):
    """Result text from a log, checked against the sizes the deck chose."""
    figures = parse_log(log)
    limit = pad_width(kit, sizing.pad)
    preferred = DRIVERS.get(sizing.cell)
    tables, smallest, chosen = {}, {}, {}
    for device in DEVICES:
        tables[device] = sweep_table(figures, device)
        smallest[device] = measure(device, smallest_sizes(tables[device], sizing.target), kit)
        best = recommend(smallest[device], limit, preferred[device].w if preferred else None)
        w, fingers = best.w, best.fingers

        # the deck holds the chosen sizes for its slow-corner run
        ran = {(key[3], key[4]) for key in figures if key[0] == "chosen" and key[2] == device}
        if ran != {(w, fingers)}:
            raise SizingError(f"deck chose {device} (w, N) {sorted(ran)}, the sweep recommends "
                              f"({w:g}, {fingers}): update the chosen sizes in {sizing.deck.name}")
        slow = figures.get(("chosen", "ss", device, w, fingers))
        if slow is None:
            raise SizingError(f"no ss figure for {device}")
        chosen[device] = (best, slow[1])
    shapes = {device: {} for device in DEVICES}
    for (kind, corner, device, w, fingers), (_, current) in figures.items():
        if kind == "shape":
            shapes[device][fingers] = (w, current)
    for device in DEVICES:
        if not shapes[device]:
            raise SizingError(f"no {device} shape of the class width in the log")
    return format_result(tables, smallest, chosen, limit, sizing, shapes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sizing deck of one drive class.")
    parser.add_argument("--class", dest="klass", default=DEFAULT.klass, choices=sorted(CLASSES))
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args(argv)
    sizing = Sizing(arguments.klass)
    # the first class keeps the module's deck, which a test may replace
    deck = DECK if sizing == DEFAULT else sizing.deck
    output = arguments.output or sizing.result

    try:
        kit = open_kit()
        text = size(run_deck(kit, deck, arguments.run_dir / sizing.klass.lower()), kit, sizing)
        result = parse_result(text)
    except SizingError as error:
        print(f"run_sizing: {error}", file=sys.stderr)
        return 1

    output.write_text(text)
    for device, row in result["recommended"].items():
        print(f"{device}: w = {row['w_um']:g} um, N = {row['N']}, W = {row['W_um']:g} um, "
              f"tt {row['tt_mA']:.3f} mA, ss {row['ss_mA']:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
