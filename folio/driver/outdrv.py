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
GATE_WIRE = 500
PAD_WIRE = 4000
SUPPLY_WIRE = 2000
PIN_DEPTH = 1000
EDGE_MARGIN = 500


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
        """Via1 array in a horizontal Metal1 band crossed by a Metal2 strap."""
        r = self.rules
        # array spacing everywhere, so no array needs a second look
        size, space, grid = r["V1.a"], r["V1.b1"], r["grid"]
        inner = box.enlarged(-r["V1.c1"], -r["V1.c"])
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

        # placement: NMOS mirrored so its comb faces the PAD edge
        nbox, pbox = geometry["nmos"].box, geometry["pmos"].box
        for kind, box in (("nmos", nbox), ("pmos", pbox)):
            if box.width() > self.width:
                raise RuleError(f"{self.name}: the {kind} slice is {um(box.width()):.3f} um wide, "
                                f"more than the {um(self.width):.3f} um of {self.pad} "
                                f"(slice area {um(box.width()) * um(box.height()):.1f} um2)")
        gap = r["NW.f1"]
        needed = EDGE_MARGIN + nbox.height() + gap + pbox.height() + EDGE_MARGIN
        if needed > self.height:
            area = sum(um(box.width()) * um(box.height()) for box in (nbox, pbox))
            raise RuleError(f"{self.name}: the slices need {um(needed):.3f} um of height, more "
                            f"than the {um(self.height):.3f} um of {self.pad} "
                            f"(slice area {area:.1f} um2)")
        ntrans = db.Trans(db.Trans.M0, self._snap((self.width - nbox.width()) // 2) - nbox.left,
                          EDGE_MARGIN + nbox.top)
        placed_n = nbox.transformed(ntrans)
        ptrans = db.Trans(0, False, self._snap((self.width - pbox.width()) // 2) - pbox.left,
                          placed_n.top + gap - pbox.bottom)
        placed_p = pbox.transformed(ptrans)
        self.top.insert(db.CellInstArray(cells["nmos"].cell_index(), ntrans))
        self.top.insert(db.CellInstArray(cells["pmos"].cell_index(), ptrans))
        self.outline = db.Box(0, 0, self.width, placed_p.top + EDGE_MARGIN)
        self.placed = {"nmos": placed_n, "pmos": placed_p}

        self._route(geometry, ntrans, ptrans)

        # thick oxide over both slices, and the outline
        activ = db.Region(self.top.begin_shapes_rec(self._layer("Activ")))
        grow = r["TGO.a"]
        self._box("ThickGateOx", activ.bbox().enlarged(grow, grow))
        self._box("prBoundary", self.outline)
        return self.layout

    def _route(self, geometry, ntrans, ptrans):
        r = self.rules

        # every pair of Metal2 nets is kept at the space of lines over 10 um
        wide_space = r["Mn.f"]
        via = r["V1.a"]
        n, p = geometry["nmos"], geometry["pmos"]

        # gate takeoffs at the first finger of each comb
        def gate_via(geo, trans):
            bar = geo.comb_m1.transformed(trans)
            x = bar.left + r["V1.c1"]
            cy = bar.center().y
            cut = db.Box(x, cy - via // 2, x + via, cy - via // 2 + via)
            self._box("Via1", cut)
            return bar, cut

        nbar, ncut = gate_via(n, ntrans)
        pbar, pcut = gate_via(p, ptrans)

        # NG: left along the comb, then up the left side
        pdrain = p.drain_m2.transformed(ptrans)
        ndrain = n.drain_m2.transformed(ntrans)
        trunk_right = min(ncut.left, pcut.left) - wide_space
        trunk = db.Box(trunk_right - GATE_WIRE, ncut.center().y - GATE_WIRE // 2,
                       trunk_right, self.outline.top)
        if trunk.left < 0:
            raise RuleError(f"{self.name}: no room left of the slices for the NG trunk")
        self._box("Metal2", db.Box(trunk.left, ncut.center().y - GATE_WIRE // 2,
                                   ncut.right + r["Vn.c1"], ncut.center().y + GATE_WIRE // 2))
        self._pin("NG", trunk)

        # PG: straight up from the PMOS comb
        self._pin("PG", db.Box(pcut.left - r["Vn.c1"], pcut.bottom - r["Vn.c1"],
                               pcut.left - r["Vn.c1"] + GATE_WIRE, self.outline.top))

        # PAD: the NMOS drain strap down to the pad edge, up to the PMOS strap
        left = max(ndrain.left, pdrain.left, ncut.right + wide_space)
        right = min(ndrain.right, pdrain.right)
        if right - left < PAD_WIRE:
            raise RuleError(f"{self.name}: the drain straps overlap by {um(right - left):.3f} um, "
                            f"less than the {um(PAD_WIRE)} um PAD trunk")
        centre = self._snap((left + right) // 2)
        pad_left, pad_right = centre - PAD_WIRE // 2, centre + PAD_WIRE // 2
        self._box("Metal2", db.Box(pad_left, ndrain.bottom, pad_right, pdrain.top))
        self._pin("PAD", db.Box(pad_left, 0, pad_right, ndrain.top))
        self.pad_trunk = (pad_left, pad_right)

        # supplies between the slices
        def band(ring_m1, trans, side):
            hole, edge = (b.transformed(trans) for b in ring_m1)
            if side == "top":
                return db.Box(edge.left, hole.top, edge.right, edge.top)
            return db.Box(edge.left, edge.bottom, edge.right, hole.bottom)

        n_inner_top = band(n.inner_ring_m1, ntrans, "top")
        n_outer_top = band(n.outer_ring_m1, ntrans, "top")
        p_inner_bottom = band(p.inner_ring_m1, ptrans, "bottom")
        p_outer_bottom = band(p.outer_ring_m1, ptrans, "bottom")
        p_inner_top = band(p.inner_ring_m1, ptrans, "top")
        p_outer_top = band(p.outer_ring_m1, ptrans, "top")

        low = max(n_inner_top.left, p_inner_bottom.left, trunk.right + wide_space)
        high = min(n_inner_top.right, p_inner_bottom.right)
        step = SUPPLY_WIRE + wide_space
        x, nets = low, ["VSS", "VDD"]
        placed = 0
        while x + SUPPLY_WIRE <= high:
            if x + SUPPLY_WIRE + wide_space > pad_left and x < pad_right + wide_space:
                x = pad_right + wide_space
                continue
            net = nets[placed % 2]
            if net == "VSS":
                lower, upper = n_inner_top, p_outer_bottom
            else:
                lower, upper = n_outer_top, p_inner_bottom
            strap = db.Box(x, lower.bottom, x + SUPPLY_WIRE, upper.top)
            self._box("Metal2", strap)
            self._vias(db.Box(x, lower.bottom, x + SUPPLY_WIRE, lower.top))
            self._vias(db.Box(x, upper.bottom, x + SUPPLY_WIRE, upper.top))
            placed += 1
            x += step
        if placed < 2:
            raise RuleError(f"{self.name}: no room for VDD and VSS straps between the slices")

        # supply pins from the PMOS rings to the core edge
        x_vdd = max(pcut.left - r["Vn.c1"] + GATE_WIRE + wide_space, p_inner_top.left)
        x_vss = x_vdd + SUPPLY_WIRE + wide_space
        self._vias(db.Box(x_vdd, p_inner_top.bottom, x_vdd + SUPPLY_WIRE, p_inner_top.top))
        self._pin("VDD", db.Box(x_vdd, p_inner_top.bottom, x_vdd + SUPPLY_WIRE, self.outline.top))
        self._vias(db.Box(x_vss, p_outer_top.bottom, x_vss + SUPPLY_WIRE, p_outer_top.top))
        self._pin("VSS", db.Box(x_vss, p_outer_top.bottom, x_vss + SUPPLY_WIRE, self.outline.top))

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
