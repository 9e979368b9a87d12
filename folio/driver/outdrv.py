# ----------------------------------------------------------------------------
# outdrv.py: output driver assembly from two slices
# ----------------------------------------------------------------------------

import json
from dataclasses import asdict
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS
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


class Driver:
    def __init__(self, name, nmos, pmos, kit, pad="sg13g2_IOPadOut16mA"):
        self.name = name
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

    def _vias(self, box):
        """Via1 array where a horizontal Metal2 strap crosses a vertical Metal1 ring band."""
        r = self.rules
        # array spacing everywhere, so no array needs a second look
        size, space, grid = r["V1.a"], r["V1.b1"], r["grid"]
        inner = box.enlarged(-r["V1.c"], -r["V1.c1"])
        if inner.width() < size or inner.height() < size:
            raise RuleError(f"{self.name}: no room for Via1 in {box}")
        columns = (inner.width() + space) // (size + space)
        rows = (inner.height() + space) // (size + space)
        x0 = inner.left + self._snap((inner.width() - columns * size - (columns - 1) * space) // 2)
        y0 = inner.bottom + self._snap((inner.height() - rows * size - (rows - 1) * space) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self._box("Via1", db.Box(x, y, x + size, y + size))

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
        if needed > self.width:
            area = sum(um(box.width()) * um(box.height()) for box in (nbox, pbox))
            raise RuleError(f"{self.name}: the slices need {um(needed):.3f} um side by side, more "
                            f"than the {um(self.width):.3f} um of {self.pad}, and stacked slices "
                            f"are not drawn (slice area {area:.1f} um2)")
        height = EDGE_MARGIN + max(nbox.height(), pbox.height()) + EDGE_MARGIN
        if height > self.height:
            raise RuleError(f"{self.name}: the slices need {um(height):.3f} um of height, more "
                            f"than the {um(self.height):.3f} um of {self.pad}")
        x0 = self._snap((self.width - needed) // 2) + EDGE_MARGIN
        ntrans = db.Trans(0, False, x0 - nbox.left, EDGE_MARGIN - nbox.bottom)
        ptrans = db.Trans(db.Trans.M90, x0 + nbox.width() + gap + pbox.right,
                          EDGE_MARGIN - pbox.bottom)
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
        high = min(n_outer.top, p_outer.top)
        straps = (("VDD", n_outer, p_inner, high - SUPPLY_WIRE),
                  ("VSS", n_inner, p_outer, high - 2 * SUPPLY_WIRE - wide_space))
        for net, left, right, y in straps:
            self._box("Metal2", db.Box(left.left, y, right.right, y + SUPPLY_WIRE))
            for ring in (left, right):
                self._vias(db.Box(ring.left, y, ring.right, y + SUPPLY_WIRE))

        # PAD: both drain plates joined along the pad edge, and the gap between them
        # filled up to the straps, so that PAD may be tapped anywhere along its pin
        ndrain, pdrain = n.drain_m2.transformed(ntrans), p.drain_m2.transformed(ptrans)
        pad = db.Box(ndrain.left, 0, pdrain.right, EDGE_MARGIN + PAD_OVERLAP)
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
