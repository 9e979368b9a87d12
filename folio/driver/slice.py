# ----------------------------------------------------------------------------
# slice.py: straight-finger output transistor slice
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from folio.kit import LAYERS

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Drain ballast: the generator refuses a drain contact closer to the gate.
BALLAST_FLOOR = 1.0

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
             "NW.e1", "NW.f1", "NBL.a", "TGO.a", "LU.a", "LU.b", "Slt.c",
             "M1.a", "M1.b", "M1.e", "V1.a", "V1.b", "V1.b1", "V1.c", "V1.c1",
             "Mn.a", "Mn.b", "Mn.f", "Vn.c1")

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
    strap = vias[-1] + rules["V1.a"] - vias[0] + 2 * rules["Vn.c1"]

    # latch-up: the centre of the fingers to the inner ring, islands not counted
    tie = "LU.a" if spec.device == "pmos" else "LU.b"
    reach = min(plan.width // 2 + ring_space(spec.device, rules), nm(spec.w) // 2 + nm(spec.G0))
    if reach > rules[tie]:
        raise RuleError(f"{tie}: the centre of the fingers lies {um(reach):.3f} um from the "
                        f"inner ring, more than {um(rules[tie])} um")

    # a drain strap wider than Slt.c both ways would need slits
    drains = plan.drains[-1][2] - plan.drains[0][2] + rules["Cnt.a"] + 2 * rules["V1.c1"]
    if min(drains, strap) > rules["Slt.c"]:
        raise RuleError(f"Slt.c: the drain Metal2 would be {um(drains):.3f} by {um(strap):.3f} um, "
                        f"wider than {um(rules['Slt.c'])} um both ways without slits")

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
    """Coordinates in nm, in the slice cell."""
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
    comb_m1: db.Box = None
    comb_vias: list = field(default_factory=list)
    drain_m2: db.Box = None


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
        m1 = max(r["M1.a"], c)
        m1_enclosure = r["V1.c1"]          # Metal1 over every cut, all four sides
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

        # contact columns
        rows, via_rows = drain_rows(w, r)
        column_low = rows[0] - m1_enclosure
        column_high = rows[-1] + c + m1_enclosure
        for _, _, cx in geometry.drains + geometry.sources:
            for y in rows:
                self._box(cell, "Cont", cx, y, cx + c, y + c)

        # gate comb above the fingers
        comb_gap = max(r["Gat.d"], r["Cnt.e"] - r["Cnt.d"],
                       r["M1.b"] + 2 * m1_enclosure - ce - r["Cnt.d"])
        comb_gap = -(-comb_gap // grid) * grid
        comb_low = w + comb_gap
        comb_high = comb_low + c + 2 * r["Cnt.d"]
        for x1, x2 in geometry.gates:
            self._box(cell, "GatPoly", x1, -r["Gat.c"], x2, comb_high)
        self._box(cell, "GatPoly", geometry.gates[0][0], comb_low, geometry.gates[-1][1], comb_high)
        comb_cuts = []
        for x1, x2 in geometry.gates:
            cx = x1 + _snap_down((x2 - x1 - c) // 2, grid)
            comb_cuts.append(cx)
            self._box(cell, "Cont", cx, comb_low + r["Cnt.d"], cx + c, comb_low + r["Cnt.d"] + c)
        geometry.comb_m1 = db.Box(comb_cuts[0] - m1_enclosure, comb_low + r["Cnt.d"] - m1_enclosure,
                                  comb_cuts[-1] + c + m1_enclosure,
                                  comb_low + r["Cnt.d"] + c + m1_enclosure)
        self._box(cell, "Metal1", *_edges(geometry.comb_m1))

        # inner ring
        ring_width = c + 2 * ce
        space_x = ring_space(s.device, r)
        inner_hole = db.Box(-space_x, -G0, width + space_x, w + G0)
        inner_edge = inner_hole.enlarged(ring_width, ring_width)
        geometry.inner_ring = inner_edge
        self._ring(cell, "Activ", inner_hole, inner_edge)
        self._ring_contacts(cell, inner_edge, inner_hole)

        # outer ring
        outer_hole = inner_edge.enlarged(G1, G1)
        outer_edge = outer_hole.enlarged(ring_width, ring_width)
        geometry.outer_ring = outer_edge
        self._ring(cell, "Activ", outer_hole, outer_edge)
        self._ring_contacts(cell, outer_edge, outer_hole)

        # ring Metal1: the inner band widens into G1 to carry the source current
        trim = ce - m1_enclosure
        inner_m1_hole = inner_hole.enlarged(trim, trim)
        outer_m1_hole = outer_hole.enlarged(trim, trim)
        wide_space = r["M1.e"]
        inner_m1_edge = outer_m1_hole.enlarged(-wide_space, -wide_space)
        outer_m1_edge = outer_edge.enlarged(-trim, -trim)
        geometry.inner_ring_m1 = (inner_m1_hole, inner_m1_edge)
        geometry.outer_ring_m1 = (outer_m1_hole, outer_m1_edge)
        self._ring(cell, "Metal1", inner_m1_hole, inner_m1_edge)
        self._ring(cell, "Metal1", outer_m1_hole, outer_m1_edge)

        # source straps to the inner ring below the fingers
        for _, _, cx in geometry.sources:
            self._box(cell, "Metal1", cx - m1_enclosure, inner_m1_hole.bottom - m1,
                      cx + c + m1_enclosure, column_high)

        # tap islands: Activ, contacts and a strap to the inner ring, as the sources
        holes = []
        for left, right, cx in plan.islands:
            geometry.islands.append((left, right, cx))
            self._box(cell, "Activ", left, 0, right, w)
            for y in rows:
                self._box(cell, "Cont", cx, y, cx + c, y + c)
            self._box(cell, "Metal1", cx - m1_enclosure, inner_m1_hole.bottom - m1,
                      cx + c + m1_enclosure, column_high)
            if pmos:
                holes.append((left, right))
            else:
                end = island_implant_end(r)
                self._box(cell, "pSD", left, -end, right, w + end)

        # drain straps, vias and the drain Metal2
        via = r["V1.a"]
        for _, _, cx in geometry.drains:
            self._box(cell, "Metal1", cx - m1_enclosure, column_low, cx + c + m1_enclosure, column_high)
            vx = cx + c // 2 - via // 2
            vx = _snap_down(vx, grid)
            for y in via_rows:
                self._box(cell, "Via1", vx, y, vx + via, y + via)
        first, last = geometry.drains[0][2], geometry.drains[-1][2]
        # the rule table has no Mn.c1, so the Metal2 end over Via1 takes Vn.c1 (same value)
        geometry.drain_m2 = db.Box(first - m1_enclosure, via_rows[0] - r["Vn.c1"],
                                   last + c + m1_enclosure, via_rows[-1] + via + r["Vn.c1"])
        self._box(cell, "Metal2", *_edges(geometry.drain_m2))

        # implants and wells
        if pmos:
            psd_y = max(r["pSD.c"], r["pSD.i1"])
            top = max(w + psd_y, comb_high + r["Cnt.d"])
            # an ntap island butts the P+ sources, so pSD stops at its edges
            implant = db.Region(db.Box(-r["pSD.c"], -psd_y, width + r["pSD.c"], top))
            for left, right in holes:
                implant -= db.Region(db.Box(left, -psd_y, right, top))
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

        geometry.comb_vias = comb_cuts
        geometry.box = cell.bbox()
        return geometry


def _edges(box):
    return box.left, box.bottom, box.right, box.top
