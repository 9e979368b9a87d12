# ----------------------------------------------------------------------------
# slice.py: straight-finger output transistor slice
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from folio.kit import LAYERS

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Drain ballast: the generator refuses a drain contact closer to the gate.
BALLAST_FLOOR = 1.0

# Gate comb and Metal2, nm
COMB_ROWS = 2       # contacts over each end of a gate
STRIPE    = 1000    # Metal2 over a via column
SPINE     = 1400    # gate Metal2 beside the fingers

NM = 1000


class RuleError(ValueError):
    """A slice request breaks a kit rule, the ballast floor or the G0 rule."""


def nm(value):
    return int(round(value * NM))


def um(value):
    return value / NM


@dataclass
class SliceSpec:
    device: str
    W: float
    w: float
    d: float
    S: float
    G0: float
    G1: float
    L: float
    group: int = None

    @property
    def fingers(self):
        return int(round(self.W / self.w))

    @property
    def model(self):
        return DEVICES[self.device]


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

class Rules:
    """Kit rule values in nm, read once through folio.kit."""

    NAMES = ("grid", "Act.a", "Act.b", "Gat.a3", "Gat.a4", "Gat.c", "Gat.d",
             "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
             "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.e", "pSD.f",
             "pSD.i1", "pSD.j1", "pSD.k",
             "NW.e1", "NW.f1", "NBL.a", "TGO.a", "LU.a", "LU.b",
             "M1.a", "M1.b", "M1.e", "V1.a", "V1.b", "V1.b1", "V1.c", "V1.c1",
             "Mn.a", "Mn.b", "Mn.f", "Vn.a", "Vn.b1", "Vn.c1")

    def __init__(self, kit):
        self.values = {name: nm(kit.rule(name)) for name in self.NAMES}

    def __getitem__(self, name):
        return self.values[name]


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def check_spec(spec, kit):
    rules = Rules(kit)
    grid = rules["grid"]

    if spec.device not in DEVICES:
        raise RuleError(f"device {spec.device!r}: expected one of {', '.join(DEVICES)}")

    for name in ("W", "w", "d", "S", "G0", "G1", "L"):
        value = getattr(spec, name)
        if value <= 0 or nm(value) % grid or abs(nm(value) - value * NM) > 1e-6:
            raise RuleError(f"grid: {name} = {value} um is not a positive multiple of "
                            f"the {um(grid)} um grid")

    ratio = spec.W / spec.w
    if abs(ratio - round(ratio)) > 1e-9:
        raise RuleError(f"finger count: W = {spec.W} um is not a multiple of w = {spec.w} um")
    if spec.fingers < 2 or spec.fingers % 2:
        raise RuleError(f"finger count: N = W/w = {spec.fingers} must be even, "
                        "so that both outer diffusions are sources")

    length_rule = "Gat.a3" if spec.device == "nmos" else "Gat.a4"
    if nm(spec.L) < rules[length_rule]:
        raise RuleError(f"{length_rule}: L = {spec.L} um is below the {spec.model} minimum "
                        f"of {um(rules[length_rule])} um")

    finger_min = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    if nm(spec.w) < finger_min:
        raise RuleError(f"Cnt.c: w = {spec.w} um cannot hold a {um(rules['Cnt.a'])} um "
                        f"contact with {um(rules['Cnt.c'])} um of Activ on each side "
                        f"({um(finger_min)} um)")

    if nm(spec.d) < nm(BALLAST_FLOOR):
        raise RuleError(f"ballast floor: d = {spec.d} um is below {BALLAST_FLOOR} um")

    if nm(spec.S) < rules["Cnt.f"]:
        raise RuleError(f"Cnt.f: S = {spec.S} um is below the contact to gate space "
                        f"of {um(rules['Cnt.f'])} um")

    ring_min = rules["NW.e1"] + rules["NW.f1"]
    if nm(spec.G1) < ring_min:
        raise RuleError(f"NW.e1 + NW.f1: G1 = {spec.G1} um is below {um(ring_min)} um, "
                        "the NWell enclosure of the ntap ring plus its space to the ptap ring")

    if spec.group is not None:
        group = spec.group
        if isinstance(group, bool) or not isinstance(group, int) or group < 2 or group % 2:
            raise RuleError(f"group: {group!r} fingers, must be an even count of 2 or more, "
                            "so that every group ends on sources")
        if spec.fingers % group:
            raise RuleError(f"group: N = {spec.fingers} fingers are not whole groups of {group}")
        if group == spec.fingers:
            raise RuleError(f"group: one group of all {group} fingers leaves no place for a tap island")

    plan = row_plan(spec, rules)
    if nm(spec.G0) <= plan.reach:
        served = "S" if not plan.islands else "island contact"
        raise RuleError(f"G0 rule: G0 = {spec.G0} um must exceed d + L + {served} = "
                        f"{um(plan.reach):.3f} um")

    # island implant must meet the minimum pSD area
    if plan.islands and spec.device == "nmos":
        left, right, _ = plan.islands[0]
        island = right - left
        height = nm(spec.w) + 2 * island_implant_end(rules)
        # pSD.k is an area in um2, held by Rules times 1000, so one more 1000 gives nm2
        if island * height < rules["pSD.k"] * NM:
            raise RuleError(f"pSD.k: the island pSD of {um(island):.3f} by {um(height):.3f} um is "
                            f"below {um(rules['pSD.k']):.3f} um2")

    # drain strap must hold a Via1 with its Metal1 ends
    rows, vias = drain_rows(nm(spec.w), rules)
    if not vias:
        strap = rows[-1] + rules["Cnt.a"] - rows[0] + 2 * rules["V1.c1"]
        raise RuleError(f"V1.a: w = {spec.w} um gives a {um(strap):.3f} um drain strap, too short "
                        f"for a {um(rules['V1.a'])} um Via1 with {um(rules['V1.c1'])} um of "
                        "Metal1 at each end")

    # latch-up: the centre of the fingers to the inner ring, islands not counted
    tie = "LU.a" if spec.device == "pmos" else "LU.b"
    reach = min(plan.width // 2 + ring_space(spec.device, rules), nm(spec.w) // 2 + nm(spec.G0))
    if reach > rules[tie]:
        raise RuleError(f"{tie}: the centre of the fingers lies {um(reach):.3f} um from the "
                        f"inner ring, more than {um(rules[tie])} um")

    # the source Metal2 rises from the inner columns
    if len(plan.sources) + len(plan.islands) < 3:
        raise RuleError(f"finger count: N = {spec.fingers} leaves no inner source column for "
                        "the source Metal2, at least 4 fingers are needed")

    return rules, plan


# ----------------------------------------------------------------------------
# Finger row
# ----------------------------------------------------------------------------

@dataclass
class RowPlan:
    """Finger row along x in nm. A source or island is (left, right, contact x)."""
    gates: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    width: int = 0
    reach: int = 0
    served: list = field(default_factory=list)


def island_sizes(device, rules):
    """Source strip, island width and contact inset of a tap island, in nm.

    The strip keeps the implant edge pSD.j1 (NMOS) or pSD.i1 (PMOS) from the gate, and the
    island holds its contact Cnt.g2 or Cnt.g1 inside that edge."""
    if device == "nmos":
        strip, inset, implant = rules["pSD.j1"], rules["Cnt.g2"], max(rules["pSD.e"], rules["pSD.a"])
    else:
        strip, inset, implant = rules["pSD.i1"], rules["Cnt.g1"], max(rules["pSD.f"], rules["pSD.b"])
    island = max(rules["Cnt.a"] + 2 * inset, implant)
    grid = rules["grid"]
    return tuple(-(-value // grid) * grid for value in (strip, island, inset))


def island_implant_end(rules):
    """pSD of an NMOS island beyond the finger Activ, in y, nm."""
    return max(rules["pSD.c1"], rules["Cnt.g2"] - rules["Cnt.c"])


def row_plan(spec, rules):
    c, ce = rules["Cnt.a"], rules["Cnt.c"]
    L, d, S = nm(spec.L), nm(spec.d), nm(spec.S)
    group = spec.group or spec.fingers
    strip, island, inset = island_sizes(spec.device, rules)
    plan = RowPlan()

    outer = S + c + ce
    plan.sources.append((0, outer, ce))
    x = outer
    for finger in range(spec.fingers):
        plan.gates.append((x, x + L))
        x += L
        if finger % 2 == 0:
            plan.drains.append((x, x + 2 * d + c, x + d))
            x += 2 * d + c
        elif finger == spec.fingers - 1:
            plan.sources.append((x, x + outer, x + S))
            x += outer
        elif (finger + 1) % group == 0:
            plan.islands.append((x + strip, x + strip + island, x + strip + inset))
            x += 2 * strip + island
        else:
            plan.sources.append((x, x + 2 * S + c, x + S))
            x += 2 * S + c
    plan.width = x

    plan.served = [strip + inset] if plan.islands else []
    plan.reach = d + L + max([S] + plan.served)
    return plan


def drain_rows(width, rules):
    """Lower edges of the contact rows and the Via1 rows of a finger, in nm."""
    grid, enclosure = rules["grid"], rules["V1.c1"]
    rows = _column(rules["Cnt.c"], width - rules["Cnt.c"], rules["Cnt.a"], rules["Cnt.b"], grid)
    if not rows:
        return rows, []
    low, high = rows[0] - enclosure, rows[-1] + rules["Cnt.a"] + enclosure
    return rows, _column(low + enclosure, high - enclosure, rules["V1.a"], rules["V1.b"], grid)


def finger_span(spec, rules):
    """Width of the finger diffusion in nm, outer source to outer source."""
    return row_plan(spec, rules).width


def ring_space(device, rules):
    """Space from the finger diffusion to the inner ring Activ, in nm."""
    if device == "pmos":
        space = max(rules["Act.b"], rules["pSD.c"] + max(rules["pSD.d1"], rules["Cnt.g1"] - rules["Cnt.c"]))
    else:
        space = max(rules["Act.b"], rules["pSD.d"] + rules["pSD.c1"])
    return -(-space // rules["grid"]) * rules["grid"]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _snap_down(value, grid):
    return (value // grid) * grid


def _column(low, high, size, space, grid):
    """Cut positions (lower edges) centred in [low, high]."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + _snap_down((high - low - used) // 2, grid)
    return [start + i * (size + space) for i in range(count)]


@dataclass
class SliceGeometry:
    """Coordinates in nm, in the slice cell. The drains are collected at the bottom, the
    sources at the top, and the gate spine runs up the left side."""
    box: db.Box = None
    activ: db.Box = None
    gates: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    inner_ring: db.Box = None      # outer edge of the inner ring Activ
    inner_ring_m1: tuple = None    # (inner box, outer box) of its Metal1 band
    outer_ring: db.Box = None
    outer_ring_m1: tuple = None
    comb_m1: tuple = None          # (bottom, top) Metal1 bars of the gate comb
    spine: db.Box = None           # gate Metal2, to the top edge of the slice
    drain_m2: db.Box = None        # drain plate, to the bottom edge
    source_m2: db.Box = None       # source plate, to the top edge
    stripes: list = field(default_factory=list)   # (net, Metal2 box) of every via column


class SliceDrawer:
    def __init__(self, spec, kit):
        self.spec = spec
        self.rules, self.plan = check_spec(spec, kit)

    def _box(self, cell, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def _region(self, cell, layer, region):
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def _ring(self, cell, layer, inner, outer):
        self._region(cell, layer, db.Region(outer) - db.Region(inner))

    def _ring_contacts(self, cell, outer, inner):
        r = self.rules
        size, space, enclosure, grid = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"], r["grid"]
        width = inner.left - outer.left
        offset = (width - size) // 2
        offset = _snap_down(offset, grid)
        cuts = []
        for x in _column(outer.left + enclosure, outer.right - enclosure, size, space, grid):
            cuts.append((x, outer.bottom + offset))
            cuts.append((x, outer.top - offset - size))
        low = outer.bottom + offset + size + space
        high = outer.top - offset - size - space
        for y in _column(low, high, size, space, grid):
            cuts.append((outer.left + offset, y))
            cuts.append((outer.right - offset - size, y))
        for x, y in cuts:
            self._box(cell, "Cont", x, y, x + size, y + size)

    def draw(self, layout, cell):
        self.layout = layout
        s, r = self.spec, self.rules
        grid = r["grid"]
        c, ce = r["Cnt.a"], r["Cnt.c"]
        w, G0, G1 = nm(s.w), nm(s.G0), nm(s.G1)
        enclosure = r["V1.c1"]             # metal over every cut, all four sides
        wide_m2 = r["Mn.f"]
        via = r["V1.a"]
        geometry = SliceGeometry()
        pmos = s.device == "pmos"

        # finger diffusion, gates, drains and sources along x
        plan = self.plan
        geometry.gates, geometry.drains, geometry.sources = plan.gates, plan.drains, plan.sources
        width = plan.width
        geometry.activ = db.Box(0, 0, width, w)
        edges = [0] + [x for left, right, _ in plan.islands for x in (left, right)] + [width]
        for left, right in zip(edges[::2], edges[1::2]):
            self._box(cell, "Activ", left, 0, right, w)

        # inner and outer rings
        ring_width = c + 2 * ce
        space_x = ring_space(s.device, r)
        inner_hole = db.Box(-space_x, -G0, width + space_x, w + G0)
        inner_edge = inner_hole.enlarged(ring_width, ring_width)
        geometry.inner_ring = inner_edge
        self._ring(cell, "Activ", inner_hole, inner_edge)
        self._ring_contacts(cell, inner_edge, inner_hole)
        outer_hole = inner_edge.enlarged(G1, G1)
        outer_edge = outer_hole.enlarged(ring_width, ring_width)
        geometry.outer_ring = outer_edge
        self._ring(cell, "Activ", outer_hole, outer_edge)
        self._ring_contacts(cell, outer_edge, outer_hole)

        # ring Metal1: the inner band widens into G1 to carry the outer sources
        trim = ce - enclosure
        inner_m1_hole = inner_hole.enlarged(trim, trim)
        outer_m1_hole = outer_hole.enlarged(trim, trim)
        inner_m1_edge = outer_m1_hole.enlarged(-r["M1.e"], -r["M1.e"])
        outer_m1_edge = outer_edge.enlarged(-trim, -trim)
        geometry.inner_ring_m1 = (inner_m1_hole, inner_m1_edge)
        geometry.outer_ring_m1 = (outer_m1_hole, outer_m1_edge)
        self._ring(cell, "Metal1", inner_m1_hole, inner_m1_edge)
        self._ring(cell, "Metal1", outer_m1_hole, outer_m1_edge)

        # contact columns, each strapped on Metal1
        rows, via_rows = drain_rows(w, r)
        column_low = rows[0] - enclosure
        column_high = rows[-1] + c + enclosure
        columns = [("drain", cx) for _, _, cx in plan.drains]
        columns += [("source", cx) for _, _, cx in plan.sources[1:-1]]
        columns += [("source", cx) for _, _, cx in plan.islands]
        for left, right, cx in plan.islands:
            geometry.islands.append((left, right, cx))
            self._box(cell, "Activ", left, 0, right, w)
            if not pmos:
                end = island_implant_end(r)
                self._box(cell, "pSD", left, -end, right, w + end)
        for _, _, cx in plan.drains + plan.sources + plan.islands:
            for y in rows:
                self._box(cell, "Cont", cx, y, cx + c, y + c)
            self._box(cell, "Metal1", cx - enclosure, column_low, cx + c + enclosure, column_high)

        # the outer sources join the inner ring on Metal1
        first, last = plan.sources[0][2], plan.sources[-1][2]
        self._box(cell, "Metal1", inner_m1_hole.left, column_low, first + c + enclosure, column_high)
        self._box(cell, "Metal1", last - enclosure, column_low, inner_m1_hole.right, column_high)

        # gate comb: a poly bar at each end of the fingers, contacted over every gate
        comb_gap = max(r["Gat.d"], r["Cnt.e"] - r["Cnt.d"],
                       r["M1.b"] + 2 * enclosure - ce - r["Cnt.d"])
        comb_gap = -(-comb_gap // grid) * grid
        bar = 2 * r["Cnt.d"] + COMB_ROWS * c + (COMB_ROWS - 1) * r["Cnt.b"]
        top_bar = (w + comb_gap, w + comb_gap + bar)
        bottom_bar = (-comb_gap - bar, -comb_gap)
        for x1, x2 in plan.gates:
            self._box(cell, "GatPoly", x1, bottom_bar[0], x2, top_bar[1])
        for low, high in (bottom_bar, top_bar):
            self._box(cell, "GatPoly", plan.gates[0][0], low, plan.gates[-1][1], high)
            for x1, x2 in plan.gates:
                cx = x1 + _snap_down((x2 - x1 - c) // 2, grid)
                for row in range(COMB_ROWS):
                    y = low + r["Cnt.d"] + row * (c + r["Cnt.b"])
                    self._box(cell, "Cont", cx, y, cx + c, y + c)

        # comb Metal1 over the contacts; it is as deep as the ring allows only under the
        # spine, because each um2 over the well adds to the gate's load
        m1_left = inner_m1_hole.left + r["M1.e"]
        m1_right = inner_m1_hole.right - r["M1.e"]
        top_m1 = db.Box(m1_left, top_bar[0] + r["Cnt.d"] - enclosure,
                        m1_right, top_bar[1] - r["Cnt.d"] + enclosure)
        bottom_m1 = db.Box(m1_left, bottom_bar[0] + r["Cnt.d"] - enclosure,
                           m1_right, bottom_bar[1] - r["Cnt.d"] + enclosure)
        geometry.comb_m1 = (bottom_m1, top_m1)
        for box in (bottom_m1, top_m1):
            self._box(cell, "Metal1", *_edges(box))
        top_deep = inner_m1_hole.top - r["M1.e"]
        bottom_deep = inner_m1_hole.bottom + r["M1.e"]

        # via columns and their Metal2 stripes: drains down, sources up
        half = STRIPE // 2
        stripe_low = via_rows[0] - r["Vn.c1"]
        stripe_high = via_rows[-1] + via + r["Vn.c1"]
        drain_plate_top = stripe_low - wide_m2
        source_plate_bottom = stripe_high + wide_m2
        for net, cx in sorted(columns, key=lambda column: column[1]):
            vx = _snap_down(cx + c // 2 - via // 2, grid)
            for y in via_rows:
                self._box(cell, "Via1", vx, y, vx + via, y + via)
            centre = _snap_down(cx + c // 2, grid)
            if net == "drain":
                stripe = db.Box(centre - half, drain_plate_top, centre + half, stripe_high)
            else:
                stripe = db.Box(centre - half, stripe_low, centre + half, source_plate_bottom)
            geometry.stripes.append((net, stripe))
            self._box(cell, "Metal2", *_edges(stripe))
        teeth = [box for net, box in geometry.stripes if net == "drain"]
        strips = [box for net, box in geometry.stripes if net == "source"]

        # implants and wells
        if pmos:
            psd_y = max(r["pSD.c"], r["pSD.i1"])
            top = max(w + psd_y, top_bar[1] + r["Cnt.d"])
            # an ntap island butts the P+ sources, so pSD stops at its edges
            implant = db.Region(db.Box(-r["pSD.c"], -(top - w), width + r["pSD.c"], top))
            for left, right, _ in plan.islands:
                implant -= db.Region(db.Box(left, -(top - w), right, top))
            self._region(cell, "pSD", implant)
            self._region(cell, "pSD", db.Region(outer_edge.enlarged(r["pSD.c1"], r["pSD.c1"]))
                         - db.Region(outer_hole.enlarged(-r["pSD.c1"], -r["pSD.c1"])))
            well = inner_edge.enlarged(r["NW.e1"], r["NW.e1"])
            self._box(cell, "NWell", *_edges(well))
        else:
            grow = max(r["pSD.c1"], r["Cnt.g2"] - ce)
            self._region(cell, "pSD", db.Region(inner_edge.enlarged(grow, grow))
                         - db.Region(inner_hole.enlarged(-grow, -grow)))
            well_outer = outer_edge.enlarged(r["NW.e1"], r["NW.e1"])
            well_inner = outer_hole.enlarged(-r["NW.e1"], -r["NW.e1"])
            if (well_outer.width() - well_inner.width()) // 2 < r["NBL.a"]:
                raise RuleError("NBL.a: the NWell of the outer ntap ring is narrower than "
                                f"{um(r['NBL.a'])} um")
            self._ring(cell, "NWell", well_inner, well_outer)
        box = cell.bbox()

        # plates to the bottom and top edges
        geometry.drain_m2 = db.Box(teeth[0].left, box.bottom, teeth[-1].right, drain_plate_top)
        geometry.source_m2 = db.Box(strips[0].left, source_plate_bottom, strips[-1].right, box.top)
        for plate in (geometry.drain_m2, geometry.source_m2):
            self._box(cell, "Metal2", *_edges(plate))

        # the inner ring joins the source plate over its top band
        band = db.Box(max(inner_m1_edge.left, geometry.source_m2.left), inner_m1_hole.top,
                      min(inner_m1_edge.right, geometry.source_m2.right), inner_m1_edge.top)
        self._via_array(cell, band)

        # gate spine on the left, with vias into both comb bars
        spine_right = min(teeth[0].left, strips[0].left) - wide_m2
        spine = db.Box(spine_right - SPINE, bottom_deep, spine_right, box.top)
        if spine.left < box.left:
            raise RuleError("spine: no room for the gate spine left of the fingers")
        top_tab = db.Box(spine.left, stripe_high + wide_m2, strips[0].left - wide_m2, top_deep)
        geometry.spine = spine
        for part in (spine, top_tab):
            self._box(cell, "Metal2", *_edges(part))
        bottom_pad = db.Box(m1_left, bottom_deep, spine.right, bottom_m1.top)
        top_pad = db.Box(m1_left, top_m1.bottom, top_tab.right, top_deep)
        for pad in (bottom_pad, top_pad):
            self._box(cell, "Metal1", *_edges(pad))
        self._via_array(cell, bottom_pad & spine)
        self._via_array(cell, top_pad & top_tab)
        geometry.box = cell.bbox()
        return geometry

    def _via_array(self, cell, box):
        """Via1 at the array space in a box that both metals cover."""
        r = self.rules
        size, space, grid = r["V1.a"], r["V1.b1"], r["grid"]
        inner = box.enlarged(-r["V1.c1"], -r["V1.c1"])
        if inner.empty() or inner.width() < size or inner.height() < size:
            raise RuleError(f"V1.a: no room for a Via1 in {box}")
        for x in _column(inner.left, inner.right, size, space, grid):
            for y in _column(inner.bottom, inner.top, size, space, grid):
                self._box(cell, "Via1", x, y, x + size, y + size)


def _edges(box):
    return box.left, box.bottom, box.right, box.top
