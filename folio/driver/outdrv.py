# ----------------------------------------------------------------------------
# outdrv.py: output driver assembly from two slices
# ----------------------------------------------------------------------------

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS
from folio.driver.density import METAL2_MA_PER_UM
from folio.driver.slice import RuleError, SliceDrawer, nm, um

PORTS = {
    "PG":  ("INPUT", "SIGNAL"),
    "NG":  ("INPUT", "SIGNAL"),
    "PAD": ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# Layers that no wire of a block may cross over a driver: the driver's own metal and
# the layer above it, where a wire would run over or beside the drain straps that
# carry PAD and the gate combs that PREDRV senses. Metal4 and up stay open, for supply
# straps and signals.
BLANKET = ("Metal1", "Metal2", "Metal3", "Via1", "Via2")

# Routing widths in nm
SUPPLY_WIRE = 1000
PIN_DEPTH   = 1000
EDGE_MARGIN = 500
PAD_OVERLAP = 1000
COLUMN_MIN  = 2000

def column_width(current_ma, grid=10):
    """Metal2 column width in nm that carries current_ma at the density check's Metal2
    limit."""
    width = int(-(-current_ma * 1000 // METAL2_MA_PER_UM))
    return max(COLUMN_MIN, -(-width // grid) * grid)


@dataclass(frozen=True)
class Plates:
    """Heights in nm of a slice's box and of its Metal2 plates from the box edges."""
    box: int
    drain: int      # drain plate, from the bottom edge
    source: int     # source plate, from the top edge


def plates(geometry):
    box = geometry.box
    return Plates(box.height(), geometry.drain_m2.top - box.bottom,
                  box.top - geometry.source_m2.bottom)


def side_by_side_rise(nmos, pmos, rated):
    """Height in nm of the slices' bottom edge above the outline's."""
    return max(EDGE_MARGIN, column_width(max(rated.values())) - min(nmos.drain, pmos.drain))


def stacked_rises(nmos, pmos, rated, gap, wide_space):
    """(base, between, head, lift, drop) in nm of stacked slices: the NMOS above the
    outline's bottom edge, the PMOS above the NMOS, the outline's top above the PMOS, and
    the growth of the VSS plate above the NMOS and of the PAD plate below the PMOS."""
    pad_column, vss_column = column_width(rated["pmos"]), column_width(rated["nmos"])

    # The NMOS source plate carries the sink current along its length to the VSS
    # column, the PMOS drain plate the source current to the PAD column and the PMOS
    # source plate the source current to the VDD pin, so each is grown to its column
    # width: VSS above the NMOS, PAD below the PMOS, VDD above the PMOS.
    lift = max(0, vss_column - nmos.source)
    drop = max(0, pad_column - pmos.drain)
    head = max(EDGE_MARGIN, pad_column - pmos.source)
    between = max(gap, lift + wide_space + drop) if lift or drop else gap

    # PAD may be tapped anywhere along its pin, so the PAD Metal2 under and beside the
    # NMOS drain plate carries the larger current of either slice along the pin
    base = max(EDGE_MARGIN, column_width(max(rated.values())) - nmos.drain)
    return base, between, head, lift, drop


def side_by_side_height(nmos, pmos, rated):
    return side_by_side_rise(nmos, pmos, rated) + max(nmos.box, pmos.box) + EDGE_MARGIN


def stacked_height(nmos, pmos, rated, gap, wide_space):
    base, between, head, _, _ = stacked_rises(nmos, pmos, rated, gap, wide_space)
    return base + nmos.box + between + pmos.box + head


def rated_currents(pad):
    """Rated sink and source current of the class whose pad cell is pad."""
    from folio.driver.cells import CLASSES
    for klass in CLASSES.values():
        if klass["pad"] == pad:
            return klass["rated_ma"]
    raise RuleError(f"{pad}: no drive class of this pad cell")


class Driver:
    def __init__(self, name, nmos, pmos, kit, pad="sg13g2_IOPadOut16mA", rated=None):
        self.name = name
        self.rated = rated
        self.kit = kit
        self.pad = pad
        self.specs = {"nmos": nmos, "pmos": pmos}
        self.drawers = {kind: SliceDrawer(spec, kit) for kind, spec in self.specs.items()}
        self.rules = self.drawers["nmos"].rules
        width, height = kit.macro_size(pad)
        self.width, self.height = nm(width), nm(height)

    # ------------------------------------------------------------------------
    # helpers
    # ------------------------------------------------------------------------

    def _layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def _box(self, layer, box):
        self.top.shapes(self._layer(layer)).insert(box)

    def _snap(self, value):
        grid = self.rules["grid"]
        return (value // grid) * grid

    def _cuts(self, layer, box, size, space, enclose_x, enclose_y):
        """An array of cuts centred in a box, at the array space."""
        inner = box.enlarged(-enclose_x, -enclose_y)
        if inner.width() < size or inner.height() < size:
            raise RuleError(f"{self.name}: no room for {layer} in {box}")
        columns = (inner.width() + space) // (size + space)
        rows = (inner.height() + space) // (size + space)
        x0 = inner.left + self._snap((inner.width() - columns * size - (columns - 1) * space) // 2)
        y0 = inner.bottom + self._snap((inner.height() - rows * size - (rows - 1) * space) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self._box(layer, db.Box(x, y, x + size, y + size))

    def _vias(self, box, across=False):
        """Via1 array where a horizontal Metal2 strap crosses a vertical Metal1 ring band,
        or a vertical strap a horizontal band (across)."""
        r = self.rules
        # array spacing everywhere, so no array needs a second look
        side, end = (r["V1.c1"], r["V1.c"]) if across else (r["V1.c"], r["V1.c1"])
        self._cuts("Via1", box, r["V1.a"], r["V1.b1"], side, end)

    def _via2(self, box):
        """Via2 array in a box that Metal2 and Metal3 both cover."""
        r = self.rules
        self._cuts("Via2", box, r["Vn.a"], r["Vn.b1"], r["Vn.c1"], r["Vn.c1"])

    def _pin(self, net, box):
        self._box("Metal2", box)
        if box.top == self.outline.top:
            pin = db.Box(box.left, max(box.bottom, box.top - PIN_DEPTH), box.right, box.top)
        else:
            pin = db.Box(box.left, box.bottom, box.right, min(box.top, box.bottom + PIN_DEPTH))
        self._box("Metal2.pin", pin)
        self.top.shapes(self._layer("Metal2.text")).insert(db.Text(net, db.Trans(pin.center())))

    # ------------------------------------------------------------------------
    # build
    # ------------------------------------------------------------------------

    def build(self):
        r = self.rules
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)

        cells, geometry = {}, {}
        for kind in ("nmos", "pmos"):
            cells[kind] = self.layout.create_cell(f"{self.name}__{kind}0")
            geometry[kind] = self.drawers[kind].draw(self.layout, cells[kind])

        # side by side: NMOS on the left, PMOS mirrored so that both spines face out
        nbox, pbox = geometry["nmos"].box, geometry["pmos"].box
        gap = r["NW.f1"]
        needed = EDGE_MARGIN + nbox.width() + gap + pbox.width() + EDGE_MARGIN
        self.geometry = geometry
        if needed > self.width:
            self.arrangement = "stacked"
            self._stack(cells, geometry, gap)
            activ = db.Region(self.top.begin_shapes_rec(self._layer("Activ")))
            grow = r["TGO.a"]
            self._box("ThickGateOx", activ.bbox().enlarged(grow, grow))
            self._box("prBoundary", self.outline)
            return self.layout
        self.arrangement = "side by side"
        # PAD may be tapped anywhere along its pin, so the bar under each drain plate
        # carries the current of the other slice; the slices stand higher where the
        # plates alone are too low for it
        rated = self.rated or rated_currents(self.pad)
        self.base = side_by_side_rise(plates(geometry["nmos"]), plates(geometry["pmos"]), rated)
        height = side_by_side_height(plates(geometry["nmos"]), plates(geometry["pmos"]), rated)
        if height > self.height:
            raise RuleError(f"{self.name}: the slices need {um(height):.3f} um of height, more "
                            f"than the {um(self.height):.3f} um of {self.pad}")
        x0 = self._snap((self.width - needed) // 2) + EDGE_MARGIN
        ntrans = db.Trans(0, False, x0 - nbox.left, self.base - nbox.bottom)
        ptrans = db.Trans(db.Trans.M90, x0 + nbox.width() + gap + pbox.right,
                          self.base - pbox.bottom)
        self.top.insert(db.CellInstArray(cells["nmos"].cell_index(), ntrans))
        self.top.insert(db.CellInstArray(cells["pmos"].cell_index(), ptrans))
        self.outline = db.Box(0, 0, self.width, height)
        self.placed = {"nmos": nbox.transformed(ntrans), "pmos": pbox.transformed(ptrans)}
        self.geometry = geometry
        self.transforms = {"nmos": ntrans, "pmos": ptrans}

        self._route(geometry, ntrans, ptrans)

        # thick oxide over both slices, and the outline
        activ = db.Region(self.top.begin_shapes_rec(self._layer("Activ")))
        grow = r["TGO.a"]
        self._box("ThickGateOx", activ.bbox().enlarged(grow, grow))
        self._box("prBoundary", self.outline)
        return self.layout

    def _stack(self, cells, geometry, gap):
        """NMOS below, PMOS above at the right edge. A Metal2 column right of the NMOS
        takes the PMOS drains down to PAD, and columns left of the PMOS take NG and VSS
        up to the top edge."""
        r = self.rules
        n, p = geometry["nmos"], geometry["pmos"]
        nbox, pbox = n.box, p.box
        rated = self.rated or rated_currents(self.pad)
        pad_column, vss_column = column_width(rated["pmos"]), column_width(rated["nmos"])
        space, wide_space = r["Mn.b"], r["Mn.f"]

        nplates, pplates = plates(n), plates(p)
        base, between, head, lift, drop = stacked_rises(nplates, pplates, rated, gap, wide_space)
        height = stacked_height(nplates, pplates, rated, gap, wide_space)
        area = sum(um(box.width()) * um(box.height()) for box in (nbox, pbox))
        if height > self.height:
            raise RuleError(f"{self.name}: the stacked slices need {um(height):.3f} um of height, "
                            f"more than the {um(self.height):.3f} um of {self.pad} "
                            f"(slice area {area:.1f} um2)")
        ntrans = db.Trans(0, False, EDGE_MARGIN - nbox.left, base - nbox.bottom)
        ptrans = db.Trans(0, False, self.width - EDGE_MARGIN - pbox.right,
                          base + nbox.height() + between - pbox.bottom)
        nplaced, pplaced = nbox.transformed(ntrans), pbox.transformed(ptrans)
        ndrain, pdrain = n.drain_m2.transformed(ntrans), p.drain_m2.transformed(ptrans)
        nsource = n.source_m2.transformed(ntrans)
        nspine, pspine = n.spine.transformed(ntrans), p.spine.transformed(ptrans)
        if lift:
            self._box("Metal2", db.Box(nsource.left, nplaced.top, nsource.right, nplaced.top + lift))
        if drop:
            pdrain = db.Box(pdrain.left, pplaced.bottom - drop, pdrain.right, pdrain.top)
            self._box("Metal2", pdrain)

        # the PAD column must land on the PMOS drain plate, the VSS column must clear
        # the PMOS spine
        column = db.Box(nplaced.right, 0, nplaced.right + pad_column, pdrain.top)
        if column.left < pdrain.left or column.right > pdrain.right:
            raise RuleError(f"{self.name}: the {um(pad_column):g} um PAD column right of the "
                            f"NMOS misses the PMOS drain plate, so the stacked slices do not fit "
                            f"the {um(self.width):.3f} um of {self.pad} (slice area {area:.1f} um2)")
        vss = db.Box(nsource.left, nsource.bottom, nsource.left + vss_column, 0)
        if vss.right + wide_space > pspine.left:
            raise RuleError(f"{self.name}: the {um(vss_column):g} um VSS column left of the PMOS "
                            f"meets its spine, so the stacked slices do not fit the "
                            f"{um(self.width):.3f} um of {self.pad} (slice area {area:.1f} um2)")

        self.top.insert(db.CellInstArray(cells["nmos"].cell_index(), ntrans))
        self.top.insert(db.CellInstArray(cells["pmos"].cell_index(), ptrans))
        self.outline = db.Box(0, 0, self.width, height)
        self.placed = {"nmos": nplaced, "pmos": pplaced}
        self.transforms = {"nmos": ntrans, "pmos": ptrans}
        top = self.outline.top

        # pins: PG and VDD straight up, NG and VSS up the columns, PAD along the bottom
        self._pin("PG", db.Box(pspine.left, pspine.bottom, pspine.right, top))
        psource = p.source_m2.transformed(ptrans)
        self._pin("VDD", db.Box(psource.left, psource.top - PIN_DEPTH, psource.right, top))
        self._pin("NG", db.Box(nspine.left, nspine.bottom, nspine.right, top))
        self._pin("VSS", db.Box(vss.left, nsource.top - PIN_DEPTH, vss.right, top))
        self._box("Metal2", column)
        self._pin("PAD", db.Box(ndrain.left, 0, column.right, ndrain.top))

        # PMOS outer ring to VSS: a stub from the VSS column across the ring's left band,
        # below the PMOS spine
        hole, edge = (box.transformed(ptrans) for box in p.outer_ring_m1)
        band = db.Box(edge.left, edge.bottom, hole.left, edge.top)
        stub = db.Box(vss.left, hole.bottom, max(vss.right, band.right), hole.bottom + SUPPLY_WIRE)
        if stub.top + space > pspine.bottom:
            raise RuleError(f"{self.name}: no room for the VSS stub of the PMOS outer ring")
        self._box("Metal2", stub)
        self._vias(db.Box(band.left, stub.bottom, band.right, stub.top))

        # NMOS outer ring to VDD: Metal3 over the PAD column, from the ring's top band
        # right of the source plate to the PMOS inner ring's bottom band right of the
        # drain plate
        nhole, nedge = (box.transformed(ntrans) for box in n.outer_ring_m1)
        phole, pedge = (box.transformed(ptrans) for box in p.inner_ring_m1)
        half = SUPPLY_WIRE // 2
        ties = []
        for left, right, low, high in ((nsource.right + wide_space, min(nedge.right, nplaced.right - wide_space),
                                        nhole.top, nedge.top),
                                       (pdrain.right + wide_space, pedge.right, pedge.bottom, phole.bottom)):
            centre = self._snap((low + high) // 2)
            metal = db.Box(left, centre - half, right, centre + half)
            if metal.width() < SUPPLY_WIRE:
                raise RuleError(f"{self.name}: no room for the VDD tie of the NMOS outer ring")
            self._box("Metal2", metal)
            self._vias(db.Box(metal.left, max(low, metal.bottom), metal.right, min(high, metal.top)),
                       across=True)
            self._via2(metal)
            ties.append(metal)
        if ties[0].top + wide_space > pdrain.bottom:
            raise RuleError(f"{self.name}: the VDD tie of the NMOS outer ring meets the PMOS drain plate")
        # an L of Metal3 over the PAD column, as narrow as the ties
        lower, upper = ties
        wire = db.Region(lower) + db.Region(db.Box(lower.left, lower.bottom, lower.left + SUPPLY_WIRE,
                                                   upper.top))
        wire += db.Region(db.Box(lower.left, upper.bottom, upper.right, upper.top))
        self.top.shapes(self._layer("Metal3")).insert(wire.merged())

    def _route(self, geometry, ntrans, ptrans):
        r = self.rules
        wide_space = r["Mn.f"]
        n, p = geometry["nmos"], geometry["pmos"]
        top = self.outline.top

        # gate spines and source plates up to the core edge
        for net, geo, trans in (("NG", n, ntrans), ("PG", p, ptrans)):
            spine = geo.spine.transformed(trans)
            self._pin(net, db.Box(spine.left, spine.bottom, spine.right, top))
        for net, plate in (("VSS", n.source_m2.transformed(ntrans)),
                           ("VDD", p.source_m2.transformed(ptrans))):
            self._pin(net, db.Box(plate.left, plate.top - PIN_DEPTH, plate.right, top))

        # the outer rings to the other supply: two straps across the gap, at the top of
        # the rings that face each other
        def band(ring_m1, trans, side):
            hole, edge = (b.transformed(trans) for b in ring_m1)
            if side == "right":
                return db.Box(hole.right, edge.bottom, edge.right, edge.top)
            return db.Box(edge.left, edge.bottom, hole.left, edge.top)

        n_inner, n_outer = band(n.inner_ring_m1, ntrans, "right"), band(n.outer_ring_m1, ntrans, "right")
        p_inner, p_outer = band(p.inner_ring_m1, ptrans, "left"), band(p.outer_ring_m1, ptrans, "left")
        # each strap stays below the top of both bands it lands on
        vdd = min(n_outer.top, p_outer.top, p_inner.top) - SUPPLY_WIRE
        vss = min(vdd - wide_space, n_inner.top, p_outer.top) - SUPPLY_WIRE
        straps = (("VDD", n_outer, p_inner, vdd), ("VSS", n_inner, p_outer, vss))
        for net, left, right, y in straps:
            self._box("Metal2", db.Box(left.left, y, right.right, y + SUPPLY_WIRE))
            for ring in (left, right):
                self._vias(db.Box(ring.left, y, ring.right, y + SUPPLY_WIRE))

        # PAD: both drain plates joined along the pad edge, and the gap between them
        # filled up to the straps, so that PAD may be tapped anywhere along its pin
        ndrain, pdrain = n.drain_m2.transformed(ntrans), p.drain_m2.transformed(ptrans)
        pad = db.Box(ndrain.left, 0, pdrain.right, self.base + PAD_OVERLAP)
        gap_top = straps[1][3] - wide_space
        if gap_top < pad.top:
            raise RuleError(f"{self.name}: no room for PAD between the slices")
        self._box("Metal2", db.Box(ndrain.right, 0, pdrain.left, gap_top))
        self._pin("PAD", pad)

    # ------------------------------------------------------------------------
    # outputs
    # ------------------------------------------------------------------------

    def request(self):
        slices = {}
        for kind, spec in self.specs.items():
            entry = asdict(spec)
            entry.pop("group")
            served = [um(value) for value in self.drawers[kind].plan.served]
            entry.update(device=spec.model, fingers=spec.fingers, S_served=served)
            slices[f"{self.name}__{kind}0"] = entry
        return {"cell": self.name, "grid": um(self.rules["grid"]), "pad": "PAD", "slices": slices}

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        layout = self.build()
        gds = folder / f"{self.name}.gds"
        layout.write(str(gds))
        (folder / f"{self.name}.g0.json").write_text(json.dumps(self.request(), indent=2) + "\n")
        return gds
