# ----------------------------------------------------------------------------
# shapes.py: finger shapes of least driver height in the pad cell
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from folio.kit import Kit, KitError
from folio.driver import density
from folio.driver import outdrv
from folio.driver.outdrv import EDGE_MARGIN
from folio.driver.slice import RuleError, SliceDrawer, nm, um


@dataclass(frozen=True)
class Slice:
    spec: object
    width: int          # drawn slice box, nm
    height: int
    islands: int
    plates: object = None   # outdrv.Plates of the drawn slice

    @property
    def area(self):
        return self.width * self.height


@dataclass(frozen=True)
class Pair:
    nmos: Slice
    pmos: Slice
    arrangement: str    # "side by side" or "stacked"
    width: int          # driver outline, nm
    height: int

    @property
    def area(self):
        return self.nmos.area + self.pmos.area

    @property
    def islands(self):
        return self.nmos.islands + self.pmos.islands


class ShapeError(ValueError):
    """No shape of a class fits the pad cell within the rules."""


# ----------------------------------------------------------------------------
# candidates
# ----------------------------------------------------------------------------

def finger_counts(W, grid, finger_min):
    """Even finger counts N whose width W/N lies on the grid and holds a contact."""
    total = nm(W)
    counts = []
    for fingers in range(2, total // finger_min + 1, 2):
        if total % fingers == 0 and (total // fingers) % grid == 0:
            counts.append(fingers)
    return counts


def sizing_module():
    """benches/sizing/run_sizing.py as a module, which reads the sizing results."""
    import importlib.util
    script = Path(__file__).resolve().parents[2] / "benches/sizing/run_sizing.py"
    specification = importlib.util.spec_from_file_location("run_sizing", script)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def sizing(klass):
    """(target in mA, {device: {N: (w, mA)}}) of the class's sizing result, the current at
    tt of every finger count of the class width."""
    module = sizing_module()
    deck = module.Sizing(klass)
    if not deck.result.is_file():
        raise ShapeError(f"{deck.result} not found")
    try:
        result = module.parse_result(deck.result.read_text())
    except module.SizingError as error:
        raise ShapeError(f"{deck.result}: {error}") from None
    return deck.target, result["shapes"]


def slice_shapes(base, kit, rated_ma, islands=False, currents=None, target=None):
    """Every drawable slice of base's W and spacings that carries rated_ma within the
    current-density limits, and that reaches target (mA at tt, by currents {N: (w, mA)})
    where given: one per finger count, or per finger count and group size."""
    rules = SliceDrawer(base, kit).rules
    finger_min = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    shapes = []
    for fingers in finger_counts(base.W, rules["grid"], finger_min):
        w = um(nm(base.W) // fingers)
        if currents is not None:
            if fingers not in currents or abs(currents[fingers][0] - w) > 1e-6:
                raise ShapeError(f"the sizing deck holds no {base.device} figure for "
                                 f"w = {w:g} um x {fingers}")
            if currents[fingers][1] < target:
                continue
        groups = [g for g in range(2, fingers, 2) if fingers % g == 0] if islands else [None]
        for group in groups:
            spec = replace(base, w=w, group=group)
            try:
                drawer = SliceDrawer(spec, kit)
            except RuleError:
                continue
            if density.column_misses(spec, drawer.rules, drawer.plan, rated_ma):
                continue
            layout = db.Layout()
            layout.dbu = 0.001
            geometry = drawer.draw(layout, layout.create_cell("SLICE"))
            shapes.append(Slice(spec, geometry.box.width(), geometry.box.height(),
                                len(drawer.plan.islands), outdrv.plates(geometry)))
    return shapes


def arrange(nmos, pmos, pad_width, pad_height, gap, rated=None, wide_space=None):
    """The pair side by side when it fits the pad width, stacked otherwise; None when
    neither fits. With the class's rated currents and the slices' plates, the height is
    that of the drawn driver, whose plates and bars are grown to carry them."""
    grown = (rated is not None and wide_space is not None and nmos.plates is not None
             and pmos.plates is not None)
    width = EDGE_MARGIN + nmos.width + gap + pmos.width + EDGE_MARGIN
    if grown:
        height = outdrv.side_by_side_height(nmos.plates, pmos.plates, rated)
    else:
        height = EDGE_MARGIN + max(nmos.height, pmos.height) + EDGE_MARGIN
    if width <= pad_width and height <= pad_height:
        return Pair(nmos, pmos, "side by side", pad_width, height)
    if grown:
        height = outdrv.stacked_height(nmos.plates, pmos.plates, rated, gap, wide_space)
    else:
        height = EDGE_MARGIN + nmos.height + gap + pmos.height + EDGE_MARGIN
    if max(nmos.width, pmos.width) + 2 * EDGE_MARGIN <= pad_width and height <= pad_height:
        return Pair(nmos, pmos, "stacked", pad_width, height)
    return None


def order(pair):
    """Least height, then the most islands, then the least slice area."""
    return (pair.height, -pair.islands, pair.area, pair.nmos.spec.fingers + pair.pmos.spec.fingers)


def least_height(nmos_shapes, pmos_shapes, pad_width, pad_height, gap, accept=None, rated=None,
                 wide_space=None):
    """The pair of least driver height that fits and that accept (a test of the drawn
    driver, such as its comb resistance) takes."""
    pairs = [pair for n in nmos_shapes for p in pmos_shapes
             if (pair := arrange(n, p, pad_width, pad_height, gap, rated, wide_space)) is not None]
    if not pairs:
        need = min(n.area for n in nmos_shapes) + min(p.area for p in pmos_shapes) \
            if nmos_shapes and pmos_shapes else 0
        raise ShapeError(f"no pair of slices fits the {um(pad_width):g} um pad cell "
                         f"(the least slice area is {need / 1e6:.1f} um2)")
    refused = []
    for pair in sorted(pairs, key=order):
        reason = accept(pair) if accept else None
        if reason is None:
            return pair, refused
        refused.append((pair, reason))
    raise ShapeError(f"every fitting pair was refused, first: {refused[0][1]}")


def least_area(shapes, pad_width):
    """The slice of least drawn area that fits the pad width."""
    fitting = [shape for shape in shapes if shape.width + 2 * EDGE_MARGIN <= pad_width]
    if not fitting:
        raise ShapeError(f"no slice fits the {um(pad_width):g} um pad width")
    return min(fitting, key=lambda shape: (shape.area, shape.spec.fingers))


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def search(name, kit, accept=None):
    """Least-height pair and least-area slices of one driver of the cell table."""
    from folio.driver.cells import CLASSES, DRIVERS, KINDS
    klass, style = KINDS[name]
    klass = CLASSES[klass]
    width, height = (nm(value) for value in kit.macro_size(klass["pad"]))
    slices = DRIVERS[name]
    rules = SliceDrawer(slices["nmos"], kit).rules
    gap = rules["NW.f1"]
    target, currents = sizing(KINDS[name][0])
    shapes = {kind: slice_shapes(slices[kind], kit, klass["rated_ma"][kind], style == "T",
                                 currents[kind], target)
              for kind in ("nmos", "pmos")}
    pair, refused = least_height(shapes["nmos"], shapes["pmos"], width, height, gap, accept,
                                 klass["rated_ma"], rules["Mn.f"])
    smallest = {kind: least_area(shapes[kind], width) for kind in shapes}
    return pair, refused, smallest


def describe(shape):
    spec = shape.spec
    group = f", islands every {spec.group}" if spec.group else ""
    return (f"w = {spec.w:g} um x {spec.fingers}{group}, slice {um(shape.width):.2f} x "
            f"{um(shape.height):.2f} um ({shape.area / 1e6:.1f} um2)")


def record(shape):
    spec = shape.spec
    return {"device": spec.model, "w_um": spec.w, "N": spec.fingers, "group": spec.group,
            "box_um": [um(shape.width), um(shape.height)], "area_um2": round(shape.area / 1e6, 3)}


def main(argv=None):
    from folio.driver.cells import DRIVERS, pad_cell
    from folio.driver.comb import comb_acceptor
    from folio.driver.outdrv import Driver
    parser = argparse.ArgumentParser(prog="python -m folio.driver.shapes")
    parser.add_argument("cells", nargs="*", default=sorted(DRIVERS))
    parser.add_argument("--json", help="write the shapes found here")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)
    found = {}
    try:
        kit = Kit(args.kit, args.pdk_root)
        for name in args.cells:
            pair, refused, smallest = search(name, kit, comb_acceptor(kit, pad=pad_cell(name)))
            for kind in ("nmos", "pmos"):
                if getattr(pair, kind).spec != DRIVERS[name][kind]:
                    raise ShapeError(f"{name}: the {kind} shape found, {describe(getattr(pair, kind))}, "
                                     "is not the one in folio/driver/cells.py")
            # the drawn outline, which grows the plates of stacked slices to their columns
            drawn = Driver(name, pair.nmos.spec, pair.pmos.spec, kit, pad_cell(name))
            drawn.build()
            outline = drawn.outline
            found[name] = {"arrangement": pair.arrangement,
                           "outline_um": [um(outline.width()), um(outline.height())],
                           "least_height": {kind: record(getattr(pair, kind)) for kind in ("nmos", "pmos")},
                           "least_area": {kind: record(smallest[kind]) for kind in ("nmos", "pmos")}}
            print(f"{name}: {pair.arrangement}, outline {um(outline.width()):.2f} x "
                  f"{um(outline.height()):.2f} um")
            for kind in ("nmos", "pmos"):
                print(f"  least height {kind}: {describe(getattr(pair, kind))}")
            for candidate, reason in refused:
                print(f"  refused {describe(candidate.nmos)} with {describe(candidate.pmos)}: {reason}")
            for kind in ("nmos", "pmos"):
                print(f"  least area   {kind}: {describe(smallest[kind])}")
    except (KitError, RuleError, ShapeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(found, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
