# ----------------------------------------------------------------------------
# fallback.py: klayout.db logic cells where lclayout fails
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS, Kit, KitError
from folio.logic.netlist import Cell, NetlistError, read_cell
from folio.logic.post import SCRATCH_PSD, PassError, finish
from folio.logic.row import row

MODELS     = {"nmos": "N", "pmos": "P"}
ROWS       = ("N", "P")
BREAK      = 2      # slots between the last contact of one diffusion and the first of the next
DBU_UM     = 0.001


class FallbackError(ValueError):
    """A netlist that the fallback cannot read or draw in the row."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def row_of(device):
    """Row of a device, N or P."""
    return MODELS[device.channel]


def read_netlist(path, cell_name):
    """The subcircuit cell_name of an lclayout netlist, through the project's own reader."""
    try:
        return read_cell(path, "lclayout", cell_name)
    except NetlistError as error:
        raise FallbackError(str(error)) from None


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

@dataclass
class Geometry:
    """Drawing values in nm from the kit's rules and the row template."""
    template: object
    grid: int
    pitch: int               # column pitch, one site
    first_column: int        # x of slot 0
    track: int               # Metal1 track pitch
    first_track: int
    contact: int
    active_cover: int        # Cnt.c
    poly_cover: int          # Cnt.d
    poly_contact_space: int  # Cnt.e
    gate_extension: int      # Gat.c
    lengths: dict            # least gate length by row
    longest: int             # longest gate that keeps Cnt.f to both contacts
    widths: tuple            # (least, largest by row) finger width
    via: int
    metal1_half: int         # half width of a strap and of a pad around a cut
    metal1_space: int
    metal1_length: int       # least strap length for M1.d
    metal2_half: int
    metal2_end: int          # Metal2 beyond a Via1 centre
    metal2_space: int
    metal2_length: int       # least segment length for Mn.d

    @property
    def height(self):
        return self.template.height

    def x(self, slot):
        return self.first_column + slot * self.pitch

    def tracks(self):
        return list(self.template.tracks)

    def active(self, kind, width):
        """(bottom, top) of a finger's diffusion."""
        offset = self.template.transistor_offset
        if kind == "N":
            return offset, offset + width
        return self.height - offset - width, self.height - offset

    def metal_floor(self):
        """Lowest track for a Metal1 pad of a net other than VSS."""
        return self.template.rail // 2 + self.metal1_space + self.metal1_half

    def metal_ceiling(self):
        return self.height - self.metal_floor()

    def contact_rows(self, bottom, top):
        inset = self.contact // 2 + self.active_cover
        return [y for y in self.tracks() if bottom + inset <= y <= top - inset]


def _up(value, grid):
    return -(-value // grid) * grid


def geometry(kit=None):
    kit = kit or Kit()
    template = row(kit)
    rule = {name: int(round(kit.rule(name) * 1000)) for name in (
        "grid", "Act.a", "Act.b", "Act.c", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
        "Gat.b", "Gat.b1", "Gat.c", "Gat.a3", "Gat.a4", "M1.a", "M1.b", "M1.c1", "V1.a", "V1.b",
        "V1.c1", "Vn.c", "Vn.c1", "Mn.a", "Mn.b")}
    area = {name: int(round(kit.rule(name) * 1e6)) for name in ("M1.d", "Mn.d")}
    grid = rule["grid"]
    pitch = template.width
    track = template.pitch
    via = rule["V1.a"]
    metal1_half = _up(max(via // 2 + rule["V1.c1"], rule["Cnt.a"] // 2 + rule["M1.c1"],
                          rule["M1.a"] // 2), grid)
    metal2_half = _up(max(via // 2 + rule["Vn.c"], rule["Mn.a"] // 2), grid)
    least = max(rule["Act.a"], rule["Cnt.a"] + 2 * rule["Cnt.c"])
    longest = 2 * (pitch - rule["Cnt.a"] // 2 - rule["Cnt.f"])
    shape = Geometry(
        template=template, grid=grid, pitch=pitch,
        first_column=template.edge + rule["Cnt.c"] + rule["Cnt.a"] // 2,
        track=track, first_track=template.tracks[0],
        contact=rule["Cnt.a"], active_cover=rule["Cnt.c"], poly_cover=rule["Cnt.d"],
        poly_contact_space=rule["Cnt.e"],
        gate_extension=rule["Gat.c"],
        lengths={"N": rule["Gat.a3"], "P": rule["Gat.a4"]}, longest=longest,
        widths=(least, {"N": template.nmos_max, "P": template.pmos_max}),
        via=via, metal1_half=metal1_half, metal1_space=rule["M1.b"],
        metal1_length=_up(-(-area["M1.d"] // (2 * metal1_half)), grid),
        metal2_half=metal2_half, metal2_end=via // 2 + rule["Vn.c1"], metal2_space=rule["Mn.b"],
        metal2_length=_up(-(-area["Mn.d"] // (2 * metal2_half)), grid))

    # the scheme's fixed pitches against the rules they must meet
    diffusion = rule["Cnt.a"] + 2 * rule["Cnt.c"]
    widest = max(longest, rule["Cnt.a"] + 2 * rule["Cnt.d"])
    checks = {
        "M1.b between columns":  pitch - 2 * metal1_half >= rule["M1.b"],
        "Mn.b between tracks":   track - 2 * metal2_half >= rule["Mn.b"],
        "V1.b between columns":  pitch - via >= rule["V1.b"],
        "Cnt.b between tracks":  track - rule["Cnt.a"] >= rule["Cnt.b"],
        "Act.b across a break":  BREAK * pitch - diffusion >= rule["Act.b"],
        "Gat.b1 between gates":  2 * pitch - widest >= max(rule["Gat.b"], rule["Gat.b1"]),
        "Act.c beyond a gate":   pitch + diffusion // 2 - longest // 2 >= rule["Act.c"],
    }
    broken = [name for name, held in checks.items() if not held]
    if broken:
        raise FallbackError(f"the fallback scheme breaks {', '.join(broken)} with this rule table")
    return shape


def check_devices(netlist, shape):
    """Sizes and bulks against the row. Returns (power, ground) net names."""
    least, largest = shape.widths
    for device in netlist.devices:
        where = f"{netlist.name} {device.name}"
        if device.width % shape.grid or device.length % shape.grid:
            raise FallbackError(f"{where}: W {device.width} nm or L {device.length} nm is off "
                                f"the {shape.grid} nm grid")
        if not least <= device.width <= largest[row_of(device)]:
            raise FallbackError(f"{where}: W {device.width} nm is outside {least} to "
                                f"{largest[row_of(device)]} nm, the finger widths of the row")
        if not shape.lengths[row_of(device)] <= device.length <= shape.longest:
            raise FallbackError(f"{where}: L {device.length} nm is outside "
                                f"{shape.lengths[row_of(device)]} to {shape.longest} nm")

    bulks = {}
    for kind in ROWS:
        names = {device.bulk for device in netlist.devices if row_of(device) == kind}
        if len(names) != 1:
            raise FallbackError(f"{netlist.name}: the {kind}MOS bulks must be one port, "
                                f"not {sorted(names) or 'none'}")
        bulks[kind] = names.pop()
    power, ground = bulks["P"], bulks["N"]
    if power == ground or power not in netlist.ports or ground not in netlist.ports:
        raise FallbackError(f"{netlist.name}: bulks {power} and {ground} must be two ports")

    used = {net for device in netlist.devices
            for net in (device.drain, device.gate, device.source, device.bulk)}
    loose = [port for port in netlist.ports if port not in used]
    if loose:
        raise FallbackError(f"{netlist.name}: ports {', '.join(loose)} reach no device")
    return power, ground


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    """One gate column: an NMOS, a PMOS or a pair on the same gate net."""
    gate: str
    devices: dict       # row -> Device


@dataclass
class Placed:
    unit: Unit
    ends: dict          # row -> (left net, right net) or None
    slot: int = 0       # gate slot


def units_of(devices):
    """Pairs of NMOS and PMOS on the same gate net, then the devices left over."""
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, {"N": [], "P": []})[row_of(device)].append(device)
    units = []
    for gate, rows in by_gate.items():
        for index in range(max(len(rows["N"]), len(rows["P"]))):
            units.append(Unit(gate, {kind: rows[kind][index] for kind in ROWS
                                     if index < len(rows[kind])}))
    return units


def _orientations(unit):
    choices = {}
    for kind in ROWS:
        device = unit.devices.get(kind)
        choices[kind] = [None] if device is None else \
            list(dict.fromkeys([(device.drain, device.source), (device.source, device.drain)]))
    return [{"N": n, "P": p} for n in choices["N"] for p in choices["P"]]


def _joins(left, right):
    return all(left[kind] is None or right[kind] is None or left[kind][1] == right[kind][0]
               for kind in ROWS)


def _clash(nets, power, ground):
    """A contact column whose two straps must stay in their own halves."""
    lower, upper = nets.get("N"), nets.get("P")
    return lower is not None and upper is not None and lower != upper \
        and lower != ground and upper != power


def _boundary(left, right):
    nets = {}
    for kind in ROWS:
        if left is not None and left[kind] is not None:
            nets[kind] = left[kind][1]
        elif right is not None and right[kind] is not None:
            nets[kind] = right[kind][0]
    return nets


def _chain(units, first, ends, power, ground):
    chain = [Placed(units[first], ends)]
    left = [unit for index, unit in enumerate(units) if index != first]
    breaks = 0
    clashes = _clash(_boundary(None, ends), power, ground)
    while left:
        best = None
        for index, unit in enumerate(left):
            for option in _orientations(unit):
                joined = _joins(chain[-1].ends, option)
                if joined:
                    clash = _clash(_boundary(chain[-1].ends, option), power, ground)
                else:
                    clash = _clash(_boundary(chain[-1].ends, None), power, ground) + \
                        _clash(_boundary(None, option), power, ground)
                key = (not joined, clash, index)
                if best is None or key < best[0]:
                    best = (key, option)
        (broken, clash, index), option = best
        breaks += broken
        clashes += clash
        chain.append(Placed(left.pop(index), option))
    clashes += _clash(_boundary(chain[-1].ends, None), power, ground)
    return (breaks, clashes), chain


def place(units, power, ground):
    """Order and orient the units, fewest diffusion breaks first. Every unit is tried
    as the first, and each next unit is the one that joins best."""
    best = None
    for first, unit in enumerate(units):
        for ends in _orientations(unit):
            score, chain = _chain(units, first, ends, power, ground)
            if best is None or score < best[0]:
                best = (score, chain)
    chain = best[1]

    slot, free = 1, []
    for index, placed in enumerate(chain):
        if index:
            if _joins(chain[index - 1].ends, placed.ends):
                slot += 2
            else:
                free.append(slot + 2)
                slot += 2 + BREAK
        placed.slot = slot
    return chain, free


# ----------------------------------------------------------------------------
# Columns and nets
# ----------------------------------------------------------------------------

@dataclass
class Column:
    slot: int
    nets: dict = field(default_factory=dict)        # N, P, G or C -> net
    contacts: dict = field(default_factory=dict)    # N or P -> contact y list
    pad: int = None                                 # gate contact y


def _pad_row(shape, unit):
    """y of the gate contact: between the unit's fingers, Cnt.e from each."""
    low, high = shape.metal_floor(), shape.metal_ceiling()
    reach = shape.contact // 2 + shape.poly_contact_space
    if "N" in unit.devices:
        low = max(low, shape.active("N", unit.devices["N"].width)[1] + reach)
    if "P" in unit.devices:
        high = min(high, shape.active("P", unit.devices["P"].width)[0] - reach)
    rows = [y for y in shape.tracks() if low <= y <= high]
    if not rows:
        raise FallbackError(f"gate {unit.gate}: no track for the gate contact")
    if "N" in unit.devices and "P" in unit.devices:
        return min(rows, key=lambda y: (abs(2 * y - shape.height), y))
    return rows[0] if "N" in unit.devices else rows[-1]


def columns_of(shape, chain):
    columns = {}

    def column(slot):
        return columns.setdefault(slot, Column(slot))

    for placed in chain:
        unit = placed.unit
        gate = column(placed.slot)
        gate.nets["G"] = unit.gate
        gate.pad = _pad_row(shape, unit)
        for kind, device in unit.devices.items():
            bottom, top = shape.active(kind, device.width)
            rows = shape.contact_rows(bottom, top)
            for side, net in zip((-1, 1), placed.ends[kind]):
                contact = column(placed.slot + side)
                contact.nets[kind] = net
                known = contact.contacts.get(kind, [])
                contact.contacts[kind] = sorted(set(known) | set(rows))
    return columns


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

@dataclass
class Route:
    net: str
    zone: str           # N, P or any
    slots: list         # columns with a Via1 on this track
    track: int = None
    left: int = 0
    right: int = 0


def _zones(shape, columns):
    """Tracks of the lower and upper straps, split so that a strap of each half can
    share a column. Tracks between the halves are for nets that own their columns."""
    low_rows = [y for column in columns.values() for y in column.contacts.get("N", [])]
    high_rows = [y for column in columns.values() for y in column.contacts.get("P", [])]
    gap = 2 * shape.metal1_half + shape.metal1_space
    usable = [y for y in shape.tracks() if shape.metal_floor() <= y <= shape.metal_ceiling()]
    top_of_low = min(high_rows, default=shape.height) - gap
    bottom_of_high = max(low_rows, default=0) + gap

    best = None
    for split in usable:
        if split > top_of_low:
            continue
        low = [y for y in usable if y <= split]
        high = [y for y in usable if y >= max(split + gap, bottom_of_high)]
        key = (min(len(low), len(high)), len(low) + len(high))
        if best is None or key > best[0]:
            best = (key, low, high)
    if best is None or not best[1] or not best[2]:
        raise FallbackError("no tracks for the lower and upper halves")
    low, high = best[1], best[2]
    low_centre = sum(low_rows) / len(low_rows) if low_rows else shape.height / 4
    high_centre = sum(high_rows) / len(high_rows) if high_rows else 3 * shape.height / 4
    return {
        "N": sorted(low, key=lambda y: (abs(y - low_centre), y)),
        "P": sorted(high, key=lambda y: (abs(y - high_centre), y)),
        "any": sorted(usable, key=lambda y: (abs(2 * y - shape.height), y)),
    }


def _reach(columns, slot, kind, net, drawn):
    """N or P when the other strap of the column confines this one to its half."""
    if kind in ("G", "C"):
        return "any"
    other = columns[slot].nets.get("P" if kind == "N" else "N")
    if other is None or other == net or other not in drawn:
        return "any"
    return kind


def plan_routes(shape, columns, netlist, power, ground, free, last_slot):
    """Metal2 routes per net, adding the joining columns they need. Returns the routes,
    the nets that are drawn and the last slot used."""
    home = {ground: "N", power: "P"}
    terminals = {}
    for slot, column in sorted(columns.items()):
        for kind, net in column.nets.items():
            terminals.setdefault(net, []).append((slot, kind))

    signals = [port for port in netlist.ports if port not in home]
    drawn = {net for net, terms in terminals.items()
             if len(terms) > 1 or net in netlist.ports}

    routes, last, spare = [], last_slot, list(free)
    for net, terms in terminals.items():
        if net not in drawn:
            continue
        if all(home.get(net) == kind for _, kind in terms):
            continue
        if net not in signals and len({slot for slot, _ in terms}) == 1:
            continue

        reach = {term: _reach(columns, *term, net, drawn) for term in terms}
        lower = [term for term in terms if reach[term] == "N"]
        upper = [term for term in terms if reach[term] == "P"]
        if not (lower and upper):
            zone = "N" if lower else "P" if upper else "any"
            routes.append(Route(net, zone, sorted({slot for slot, _ in terms})))
            continue

        # one track in each half, joined in a column that the net owns from top to bottom
        joints = [term for term in terms if reach[term] == "any"]
        if joints:
            joint = joints[0]
        else:
            if spare:
                slot = spare.pop(0)
            else:
                last += 1
                slot = last
            columns[slot] = Column(slot, nets={"C": net})
            joint = (slot, "C")
            terms = terms + [joint]
        sides = {}
        for slot, kind in terms:
            if (slot, kind) == joint:
                sides[slot, kind] = ROWS
            elif kind in ROWS:
                sides[slot, kind] = (kind,)
            else:
                sides[slot, kind] = ("N",) if 2 * columns[slot].pad < shape.height else ("P",)
        for side in ROWS:
            routes.append(Route(net, side, sorted({slot for (slot, kind), chosen in sides.items()
                                                    if side in chosen})))
    return routes, drawn, last


def assign_tracks(shape, routes, zones, width):
    """Left-edge packing of the routes onto their zones' tracks."""
    margin = _up(-(-shape.metal2_space // 2), shape.grid)
    for route in routes:
        left = shape.x(route.slots[0]) - shape.metal2_end
        right = shape.x(route.slots[-1]) + shape.metal2_end
        short = shape.metal2_length - (right - left)
        if short > 0:
            left -= _up(short // 2, shape.grid)
            right = left + shape.metal2_length
        shift = max(0, margin - left) - max(0, right - (width - margin))
        route.left, route.right = left + shift, right + shift
        if route.left < margin or route.right > width - margin:
            raise FallbackError(f"net {route.net}: the cell is too narrow for its Metal2")

    # the two middle tracks stand apart for gate heads, so a wire there can come within
    # Mn.b of one on the next track as well as of one on its own
    clearance = 2 * shape.metal2_half + shape.metal2_space
    taken = {}
    order = sorted(routes, key=lambda route: (route.zone == "any", route.left, route.net))
    for route in order:
        for y in zones[route.zone]:
            near = [other for track, others in taken.items() if abs(track - y) < clearance
                    for other in others]
            if all(route.left >= other.right + shape.metal2_space or
                   other.left >= route.right + shape.metal2_space
                   for other in near):
                route.track = y
                taken.setdefault(y, []).append(route)
                break
        else:
            raise FallbackError(f"net {route.net}: no free Metal2 track in the "
                                f"{route.zone} zone")
    return routes


# ----------------------------------------------------------------------------
# Metal1 straps
# ----------------------------------------------------------------------------

def straps_of(shape, columns, routes, drawn, home):
    """Vertical Metal1 spans per column, (net, bottom, top), with M1.d met."""
    half = shape.metal1_half
    vias = {}
    for route in routes:
        for slot in route.slots:
            vias.setdefault((slot, route.net), []).append(route.track)

    straps = {}
    for slot, column in columns.items():
        spans = {}
        for kind, net in column.nets.items():
            if net not in drawn:
                continue
            points = list(column.contacts.get(kind, []))
            if kind == "G":
                points.append(column.pad)
            points += vias.get((slot, net), [])
            if not points:
                continue
            bottom, top = min(points) - half, max(points) + half
            if home.get(net) == kind:
                bottom, top = (0, top) if kind == "N" else (bottom, shape.height)
            if net in spans:
                bottom, top = min(bottom, spans[net][0]), max(top, spans[net][1])
            spans[net] = (bottom, top)
        straps[slot] = _grow(shape, slot, sorted((low, high, net) for net, (low, high)
                                                 in spans.items()))
    return straps


def _grow(shape, slot, spans):
    """Lengthen short spans up, then down, within their neighbours and the rails."""
    floor = shape.template.rail // 2 + shape.metal1_space
    grown = []
    for index, (bottom, top, net) in enumerate(spans):
        below = grown[-1][1] + shape.metal1_space if grown else floor
        above = spans[index + 1][0] - shape.metal1_space if index + 1 < len(spans) \
            else shape.height - floor
        short = shape.metal1_length - (top - bottom)
        if short > 0:
            up = min(short, max(0, above - top))
            top += up
            bottom -= short - up
            if bottom < below:
                raise FallbackError(f"net {net}: no room for the Metal1 area in column {slot}")
        grown.append((bottom, top, net))
    for (_, top, net), (bottom, _, other) in zip(grown, grown[1:]):
        if bottom - top < shape.metal1_space:
            raise FallbackError(f"nets {net} and {other} meet in column {slot}")
    return grown


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


@dataclass
class Plan:
    shape: Geometry
    netlist: Cell
    power: str
    ground: str
    chain: list
    columns: dict
    routes: list
    straps: dict
    drawn: set
    width: int


def plan_cell(cell_name, netlist_path, kit=None):
    """Placement and routing of a netlist, before anything is drawn."""
    shape = geometry(kit)
    netlist = read_netlist(netlist_path, cell_name)
    power, ground = check_devices(netlist, shape)
    chain, free = place(units_of(netlist.devices), power, ground)
    columns = columns_of(shape, chain)
    routes, drawn, last = plan_routes(shape, columns, netlist, power, ground, free,
                                      max(columns))
    width = _up(shape.x(last) + shape.first_column, shape.pitch)
    routes = assign_tracks(shape, routes, _zones(shape, columns), width)
    straps = straps_of(shape, columns, routes, drawn, {ground: "N", power: "P"})
    return Plan(shape, netlist, power, ground, chain, columns, routes, straps, drawn, width)


def _gate(shape, x, device, low, high):
    # an odd number of grid steps in L puts the extra step on the right
    left = x - device.length // 2 // shape.grid * shape.grid
    return db.Box(left, low, left + device.length, high)


def _devices(shape, plan, regions, marks):
    reach = shape.contact // 2 + shape.active_cover
    extension = shape.gate_extension
    for placed in plan.chain:
        x = shape.x(placed.slot)
        left, right = shape.x(placed.slot - 1) - reach, shape.x(placed.slot + 1) + reach
        pad = plan.columns[placed.slot].pad
        devices = placed.unit.devices
        for kind, device in devices.items():
            bottom, top = shape.active(kind, device.width)
            regions["Activ"].insert(db.Box(left, bottom, right, top))
            if kind == "P":
                marks.insert(db.Box(left, bottom, right, top))

            # a pair's gates meet at the gate contact, each at its own length
            if kind == "N":
                end = pad if "P" in devices else max(top + extension, pad)
                regions["GatPoly"].insert(_gate(shape, x, device, bottom - extension, end))
            else:
                end = pad if "N" in devices else min(bottom - extension, pad)
                regions["GatPoly"].insert(_gate(shape, x, device, end, top + extension))
        if placed.unit.gate in plan.drawn:
            regions["GatPoly"].insert(_square(x, pad, shape.contact // 2 + shape.poly_cover))
            regions["Cont"].insert(_square(x, pad, shape.contact // 2))

    for slot, column in plan.columns.items():
        for kind in ROWS:
            if column.nets.get(kind) in plan.drawn:
                for y in column.contacts[kind]:
                    regions["Cont"].insert(_square(shape.x(slot), y, shape.contact // 2))


def _wiring(shape, plan, regions):
    """Metal1, Via1 and Metal2. Returns the Metal2 boxes by net."""
    for slot, spans in plan.straps.items():
        x = shape.x(slot)
        for bottom, top, _ in spans:
            regions["Metal1"].insert(db.Box(x - shape.metal1_half, bottom,
                                            x + shape.metal1_half, top))
    tracks = {}
    for route in plan.routes:
        for slot in route.slots:
            regions["Via1"].insert(_square(shape.x(slot), route.track, shape.via // 2))
        box = db.Box(route.left, route.track - shape.metal2_half,
                     route.right, route.track + shape.metal2_half)
        regions["Metal2"].insert(box)
        tracks.setdefault(route.net, []).append(box)
    return tracks


def build(layout, cell_name, netlist_path, kit=None):
    """The cell as lclayout would leave it: no rails, taps, implants or wells."""
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise FallbackError(f"layout database unit {layout.dbu} um, the fallback draws in nm")
    if layout.cell(cell_name) is not None:
        raise FallbackError(f"cell {cell_name} is already in the layout")
    plan = plan_cell(cell_name, netlist_path, kit)
    shape = plan.shape

    regions = {name: db.Region() for name in LAYERS}
    marks = db.Region()
    _devices(shape, plan, regions, marks)
    tracks = _wiring(shape, plan, regions)

    cell = layout.create_cell(cell_name)
    for name, region in regions.items():
        if not region.is_empty():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    cell.shapes(layout.layer(*SCRATCH_PSD)).insert(marks.merged())

    # pins on Metal2, supply labels where finish draws the rails
    pins = cell.shapes(layout.layer(*LAYERS["Metal2.pin"]))
    texts = cell.shapes(layout.layer(*LAYERS["Metal2.text"]))
    for port in plan.netlist.ports:
        if port in (plan.power, plan.ground):
            continue
        for box in tracks[port]:
            pins.insert(box)
        texts.insert(db.Text(port, db.Trans(tracks[port][0].center())))
    rails = cell.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for net, y in ((plan.ground, 0), (plan.power, shape.height)):
        rails.insert(db.Text(net, db.Trans(db.Point(plan.width // 2, y))))
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(
        db.Box(0, 0, plan.width, shape.height))
    return cell


def draw(layout, cell_name, netlist_path, kit=None):
    """The finished row cell of an lclayout netlist, drawn without lclayout."""
    cell = build(layout, cell_name, netlist_path, kit)
    finish(layout, cell, kit)
    return cell


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.logic.fallback",
                                     description="Draw a logic cell without lclayout.")
    parser.add_argument("netlist", help="lclayout netlist")
    parser.add_argument("cell")
    parser.add_argument("out", help="GDS to write")
    args = parser.parse_args(argv)

    try:
        layout = db.Layout()
        layout.dbu = DBU_UM
        cell = draw(layout, args.cell, args.netlist)
    except (FallbackError, PassError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    sites = cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"])).width() // row().width
    print(f"wrote {out}: {args.cell}, {sites} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
