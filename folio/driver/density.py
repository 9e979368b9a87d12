# ----------------------------------------------------------------------------
# density.py: DC current density of a driver's straps, cuts and PAD metal
# ----------------------------------------------------------------------------
# Limits of the SG13G2 Process Specification, Section 2.15 (11 years at 105 C).
# Each finger carries an equal share of the rated current, the sink at VOL for the
# NMOS and the source at VOH for the PMOS, so a column between two gates carries two
# shares. A column strap takes its current in through its contacts and out through
# its Via1 cuts, spread along its length, so the Metal1 current at any height is the
# difference of the two sums below it. The outer sources are joined to the inner
# ring on Metal1 and reach the source plate through the ring's Via1 cuts.

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from folio import runfiles
from folio.kit import LAYERS

METAL1_MA_PER_UM = 1.0
METAL1_NARROW_UM = 0.36     # below this width a Metal1 line is held to 0.36 mA
METAL2_MA_PER_UM = 2.0
CONTACT_MA = 0.3
VIA1_MA = 0.4

SLICE_NAME = re.compile(r"__(nmos|pmos)\d+$")


class DensityError(Exception):
    """A layout or a rated current is missing or cannot be read."""


def metal1_limit(width_um):
    """Current limit in mA of a Metal1 line. Below 0.36 um the lower of 0.36 mA and
    the per-width limit holds, which is the per-width limit."""
    limit = METAL1_MA_PER_UM * width_um
    if width_um < METAL1_NARROW_UM:
        limit = min(limit, 0.36)
    return limit


def strap_current(contacts, vias, current):
    """Largest current in mA along a strap fed by contacts and drained by vias, both
    lists of y centres, the current shared equally within each list."""
    if not contacts or not vias:
        raise DensityError("a column strap without contacts or without Via1")
    events = sorted([(y, current / len(contacts)) for y in contacts]
                    + [(y, -current / len(vias)) for y in vias])
    flow, largest = 0.0, 0.0
    for _, step in events:
        flow += step
        largest = max(largest, abs(flow))
    return largest


# ----------------------------------------------------------------------------
# from the slice plan, for the shape search
# ----------------------------------------------------------------------------

def column_misses(spec, rules, plan, rated_ma):
    """What an inner column of the planned slice cannot carry at rated_ma, as text."""
    from folio.driver.slice import STRIPE, drain_rows
    rows, vias = drain_rows(int(round(spec.w * 1000)), rules)
    share = 2 * rated_ma / spec.fingers
    c, v = rules["Cnt.a"], rules["V1.a"]
    misses = []
    if len(rows) * CONTACT_MA < share:
        misses.append(f"{len(rows)} contacts carry {share:.3f} mA")
    if len(vias) * VIA1_MA < share:
        misses.append(f"{len(vias)} Via1 carry {share:.3f} mA")
    if STRIPE / 1000 * METAL2_MA_PER_UM < share:
        misses.append(f"a {STRIPE / 1000:g} um Metal2 stripe carries {share:.3f} mA")
    strap = (c + 2 * rules["V1.c1"]) / 1000
    flow = strap_current([y + c / 2 for y in rows], [y + v / 2 for y in vias], share)
    if flow > metal1_limit(strap):
        misses.append(f"a {strap:g} um Metal1 strap carries {flow:.3f} mA")
    return misses


# ----------------------------------------------------------------------------
# as drawn
# ----------------------------------------------------------------------------

@dataclass
class Item:
    what: str
    current: float      # mA
    limit: float        # mA

    @property
    def share(self):
        return self.current / self.limit if self.limit > 0 else float("inf")

    @property
    def passed(self):
        return self.current <= self.limit


@dataclass
class Result:
    cell: str
    items: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.items, key=lambda item: item.share)

    @property
    def failures(self):
        return [item for item in self.items if not item.passed]


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def measure_slice(layout, cell, rated_ma):
    """Items of one slice cell: every column, its outer sources and ring cuts."""
    activ = _region(layout, cell, "Activ")
    poly = _region(layout, cell, "GatPoly")
    contacts = _region(layout, cell, "Cont")
    metal1 = _region(layout, cell, "Metal1").merged()
    via1 = _region(layout, cell, "Via1")
    metal2 = _region(layout, cell, "Metal2").merged()
    box = cell.bbox()
    dbu = layout.dbu

    gates = (activ & poly).merged()
    fingers = gates.count()
    if fingers < 2:
        raise DensityError(f"{cell.name}: {fingers} gates")
    row = activ.interacting(poly).merged()
    pieces = (row - poly).merged()
    unit = rated_ma / fingers
    items, ring = [], None
    for piece in pieces.each():
        region = db.Region(piece)
        share = gates.interacting(region.sized(1)).count() * unit
        cuts = contacts.inside(region)
        if cuts.is_empty():
            continue
        strap = metal1.interacting(cuts)
        if strap.count() != 1:
            raise DensityError(f"{cell.name}: a column's contacts lie on {strap.count()} Metal1 shapes")
        frame = piece.bbox()
        x = frame.center().x
        name = f"column at x = {x * dbu:.2f} um"
        vias = via1.inside(strap)
        items.append(Item(f"{name}: {cuts.count()} contacts", share, cuts.count() * CONTACT_MA))
        strap_box = strap.bbox()
        if strap_box.width() <= frame.width() + 200 and not vias.is_empty():
            # a plain column strap with its own Via1 and Metal2 stripe
            width = strap_box.width() * dbu
            flow = strap_current([p.y for p in _centres(cuts)], [p.y for p in _centres(vias)], share)
            items.append(Item(f"{name}: Metal1 strap {width:.2f} um", flow, metal1_limit(width)))
            items.append(Item(f"{name}: {vias.count()} Via1", share, vias.count() * VIA1_MA))
            middle = vias.bbox().center().y
            line = metal2 & db.Region(db.Box(frame.left - 5000, middle - 1, frame.right + 5000, middle + 1))
            stripe = [part.bbox() for part in line.each() if part.bbox().left <= x <= part.bbox().right]
            if len(stripe) != 1:
                raise DensityError(f"{cell.name}: {name} has no Metal2 stripe")
            width = stripe[0].width() * dbu
            items.append(Item(f"{name}: Metal2 stripe {width:.2f} um", share, width * METAL2_MA_PER_UM))
        else:
            # an outer source, joined to the inner ring: the bridge, the ring band beside it
            # and the ring's cuts to the source plate, which also take the other outer source
            bridge = frame.height() * dbu
            items.append(Item(f"{name}: Metal1 to the ring, {bridge:.2f} um", share, metal1_limit(bridge)))
            band = _band_width(strap, frame, box) * dbu
            items.append(Item(f"{name}: ring Metal1 band {band:.2f} um", share, metal1_limit(band)))
            ring = via1.inside(strap).interacting(metal2).count()
    if ring is None:
        raise DensityError(f"{cell.name}: no outer source joined to the inner ring")
    items.append(Item(f"ring: {ring} Via1 to the source plate", 2 * unit, ring * VIA1_MA))
    return items


def _band_width(ring, frame, box):
    """Width along x of the ring's Metal1 band beside a column, taken above the fingers,
    where no bridge joins it."""
    y = frame.top + 500
    line = ring & db.Region(db.Box(box.left, y - 1, box.right, y + 1))
    x = frame.center().x
    parts = [part.bbox() for part in line.each()]
    if not parts:
        raise DensityError("no ring band beside an outer source")
    return min(parts, key=lambda part: abs(part.center().x - x)).width()


def _pins(layout, top):
    """Metal2 of each labelled pin of the top cell: (pin box, the Metal2 polygon under it)."""
    pins = _region(layout, top, "Metal2.pin").merged()
    metal2 = _region(layout, top, "Metal2").merged()
    index = layout.find_layer(*LAYERS["Metal2.text"])
    found = {}
    if index is None:
        return found
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp.to_p()
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        hit = pins.interacting(probe)
        if hit.count() == 1:
            found[shape.text.string] = (hit.bbox(), metal2.interacting(probe))
    return found


def _height_at(metal, x):
    """Vertical extent in nm of a Metal2 polygon along the line at x, the least of its
    pieces there."""
    frame = metal.bbox()
    line = metal & db.Region(db.Box(x - 1, frame.bottom, x + 1, frame.top))
    if line.is_empty():
        return 0
    return min(part.bbox().height() for part in line.each())


def _height_through(metal, x, y):
    """Vertical extent in nm of the piece of a Metal2 polygon on the line at x that holds
    the point (x, y)."""
    frame = metal.bbox()
    line = metal & db.Region(db.Box(x - 1, frame.bottom, x + 1, frame.top))
    for part in line.each():
        box = part.bbox()
        if box.bottom <= y <= box.top:
            return box.height()
    return 0


def _width_at(metal, y):
    """Summed horizontal extent in nm of a Metal2 polygon along the line at y."""
    frame = metal.bbox()
    line = metal & db.Region(db.Box(frame.left, y - 1, frame.right, y + 1))
    return sum(part.bbox().width() for part in line.each())


def along_pin(pin, metal, entries, dbu, step=200):
    """The PAD Metal2 along its pin at the x where it is most loaded. PAD may be tapped
    anywhere along the pin and one slice is on at a time, whose current enters evenly
    over (left, right) of entries, so the current across x is the larger share of one
    slice's entries on either side of x."""
    worst = None
    for x in range(pin.left + step // 2, pin.right - step // 2 + 1, step):
        height = _height_through(metal, x, pin.bottom + 1) * dbu
        current = 0.0
        for amount, left, right in entries:
            if right <= left:
                raise DensityError("a slice whose current enters PAD over no width")
            beyond = max(min((right - x) / (right - left), 1.0), 0.0)
            before = max(min((x - left) / (right - left), 1.0), 0.0)
            current = max(current, amount * max(beyond, before))
        item = Item(f"PAD Metal2 along the pin, {height:.2f} um high at x = {x * dbu:.2f} um",
                    current, height * METAL2_MA_PER_UM)
        if worst is None or item.share > worst.share:
            worst = item
    if worst is None:
        raise DensityError("the PAD pin is too short to walk along")
    return worst


def measure(path, sink_ma, source_ma):
    """Items of a driver at its rated sink (NMOS) and source (PMOS) current."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"layout {path} not found")
    for value, what in ((sink_ma, "sink"), (source_ma, "source")):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise DensityError(f"{path}: rated {what} current {value!r} is not a positive number")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DensityError(f"layout {path}: not readable ({error})") from None
    top = layout.top_cells()
    if len(top) != 1:
        raise DensityError(f"layout {path}: {len(top)} top cells")
    top = top[0]
    result = Result(top.name)
    kinds = {}
    for cell in layout.each_cell():
        match = SLICE_NAME.search(cell.name)
        if match:
            kinds[match.group(1)] = cell
    if set(kinds) != {"nmos", "pmos"}:
        raise DensityError(f"layout {path}: slice cells {sorted(kinds)}, expected nmos and pmos")
    for kind, rated in (("nmos", sink_ma), ("pmos", source_ma)):
        for item in measure_slice(layout, kinds[kind], rated):
            item.what = f"{kind} {item.what}"
            result.items.append(item)
    # PAD may be tapped anywhere along its pin, so the current of either slice may cross
    # the gap between them; a supply plate carries its slice's current along its length
    # to a tie at either end
    pins = _pins(layout, top)
    for net in ("PAD", "VSS", "VDD"):
        if net not in pins:
            raise DensityError(f"layout {path}: no {net} pin on Metal2")
    dbu = layout.dbu
    boxes = sorted((inst.bbox() for inst in top.each_inst()), key=lambda box: box.left)
    pad_box, pad_metal = pins["PAD"]
    slices = {kind: next(inst.bbox() for inst in top.each_inst() if inst.cell.cell_index()
                         == kinds[kind].cell_index()) for kind in kinds}
    entries = [(sink_ma, slices["nmos"].left, slices["nmos"].right),
               (source_ma, slices["pmos"].left, slices["pmos"].right)]
    if boxes[0].right <= boxes[-1].left:
        gap = (boxes[0].right + boxes[-1].left) // 2
        height = _height_at(pad_metal, gap) * dbu
        result.items.append(Item(f"PAD Metal2 {height:.2f} um high between the slices",
                                 max(sink_ma, source_ma), height * METAL2_MA_PER_UM))
    else:
        # stacked: the PMOS current comes down the PAD column and the NMOS current goes up
        # the VSS column, both crossing the gap between the slices, and the plates carry
        # their slice's current along their length to those columns
        lower, upper = sorted(boxes, key=lambda box: box.bottom)
        levels = range(lower.top + 50, upper.bottom - 49, 100)
        # the PMOS current reaches the pin down the PAD column
        level = min(levels, key=lambda y: _width_at(pad_metal, y))
        column = (pad_metal & db.Region(db.Box(lower.left, level - 1, upper.right, level + 1))).bbox()
        entries[1] = (source_ma, column.left, column.right)
        for net, metal, current in (("PAD", pad_metal, source_ma), ("VSS", pins["VSS"][1], sink_ma)):
            width = min(_width_at(metal, y) for y in levels) * dbu
            result.items.append(Item(f"{net} column Metal2 {width:.2f} um wide between the slices",
                                     current, width * METAL2_MA_PER_UM))
        for net, metal, y, current, kind in (("VSS", pins["VSS"][1], lower.top - 50, sink_ma, "NMOS"),
                                             ("PAD", pad_metal, upper.bottom + 50, source_ma, "PMOS")):
            plate = (metal & db.Region(db.Box(lower.left, y - 1, upper.right, y + 1))).bbox()
            if plate.empty():
                raise DensityError(f"layout {path}: no {net} plate along the {kind}")
            steps = range(plate.left + 100, plate.right - 99, 200)
            height = min(_height_through(metal, x, y) for x in steps) * dbu
            result.items.append(Item(f"{net} plate Metal2 {height:.2f} um high along the {kind}",
                                     current, height * METAL2_MA_PER_UM))
    result.items.append(along_pin(pad_box, pad_metal, entries, dbu))
    width = pad_box.width() * dbu
    result.items.append(Item(f"PAD pin Metal2 {width:.2f} um", max(sink_ma, source_ma),
                             width * METAL2_MA_PER_UM))
    # the VSS pin of stacked slices tops a column, measured above, not a plate
    plated = (("VSS", sink_ma), ("VDD", source_ma)) if boxes[0].right <= boxes[-1].left \
        else (("VDD", source_ma),)
    for net, current in plated:
        box, metal = pins[net]
        steps = range(box.left + 100, box.right - 99, 200)
        height = min(_height_at(metal, x) for x in steps) * dbu
        result.items.append(Item(f"{net} plate Metal2 {height:.2f} um high", current,
                                 height * METAL2_MA_PER_UM))
        width = box.width() * dbu
        result.items.append(Item(f"{net} pin Metal2 {width:.2f} um", current,
                                 width * METAL2_MA_PER_UM))
    return result


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def rated_currents(values_csv, cell, prefix):
    """(sink at VOL, source at VOH) in mA at tt of a driver, from the sign-off's values
    table (rows outdrv_PREFIX_sink_vol and outdrv_PREFIX_source_voh)."""
    try:
        values = runfiles.values(values_csv)
    except runfiles.RunFileError as error:
        raise DensityError(str(error)) from None
    found = []
    for row in (f"outdrv_{prefix}_sink_vol", f"outdrv_{prefix}_source_voh"):
        if (row, "tt") not in values:
            raise DensityError(f"{values_csv}: no row {row} at tt for {cell}")
        found.append(values[row, "tt"])
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.driver.density")
    parser.add_argument("values", help="the sign-off's spec/values.csv")
    parser.add_argument("drivers", nargs="+", help="CELL=GDS=PREFIX, PREFIX of the drive rows")
    parser.add_argument("--json", help="write the results here")
    args = parser.parse_args(argv)
    results = {}
    try:
        for entry in args.drivers:
            parts = entry.split("=")
            if len(parts) != 3:
                raise DensityError(f"{entry!r}: expected CELL=GDS=PREFIX")
            cell, gds, prefix = parts
            sink, source = rated_currents(args.values, cell, prefix)
            results[cell] = (measure(gds, sink, source), sink, source)
    except DensityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = False
    for cell, (result, sink, source) in results.items():
        worst = result.worst
        print(f"{cell}: sink {sink:.2f} mA, source {source:.2f} mA, {len(result.items)} items, "
              f"largest {worst.share * 100:.0f} % ({worst.what}, {worst.current:.3f} of {worst.limit:.3f} mA)")
        for item in result.failures:
            failed = True
            print(f"FAIL {cell} {item.what}: {item.current:.3f} mA, limit {item.limit:.3f} mA")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps({
            cell: {"sink_ma": sink, "source_ma": source,
                   "largest_share": round(result.worst.share, 4), "largest": result.worst.what,
                   "failures": [item.what for item in result.failures]}
            for cell, (result, sink, source) in results.items()}, indent=2) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
