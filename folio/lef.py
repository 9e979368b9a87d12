# ----------------------------------------------------------------------------
# lef.py: LEF abstract writer for FOLIO cells
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES       = ("SIGNAL", "POWER", "GROUND")
CLASSES    = ("BLOCK", "CORE", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW")

# routing layers with their pin and label layers, bottom up
METALS = (
    ("Metal1", "Metal1.pin", "Metal1.text"),
    ("Metal2", "Metal2.pin", "Metal2.text"),
)

# obstruction layers in the order of the kit's LEF, metals before cuts
OBSTRUCTIONS = ("Metal1", "Metal2", "Metal3", "Via1", "Via2")

OUTLINE = "prBoundary"
DBU_UM  = 0.001
HEADER  = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']

# row cells: pin metals by use, site symmetries
RAIL_USES       = ("POWER", "GROUND")
SITE_SYMMETRIES = ("X", "Y", "R90", "X Y", "X Y R90")


class LefError(Exception):
    """A layout or port list from which no true abstract can be written."""


@dataclass(frozen=True)
class Site:
    """A row site, sizes in nm."""
    name: str
    width: int
    height: int
    symmetry: str = "Y"

    def check(self):
        if not isinstance(self.name, str) or not self.name or len(self.name.split()) != 1:
            raise LefError(f"site name {self.name!r} is not one LEF word")
        for key in ("width", "height"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise LefError(f"site {self.name}: {key} {value!r} is not a whole positive number of nm")
        if self.symmetry not in SITE_SYMMETRIES:
            raise LefError(f"site {self.name}: symmetry {self.symmetry!r} is not one of "
                           f"{', '.join(SITE_SYMMETRIES)}")
        return self


# ----------------------------------------------------------------------------
# layout reading
# ----------------------------------------------------------------------------

def _load(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"cell {cell}: GDS file {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cell {cell}: GDS file {path} cannot be read ({error})") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"cell {cell}: database unit of {path} is {layout.dbu} um, not {DBU_UM} um")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"cell {cell}: not found in {path}")
    return layout, top


def _layer(layout, name):
    return layout.find_layer(*LAYERS[name])


def _region(layout, top, name):
    index = _layer(layout, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, name):
    index = _layer(layout, name)
    if index is None:
        return []
    texts = db.Texts(top.begin_shapes_rec(index))
    return sorted((text.string, text.x, text.y) for text in texts.each())


def _outline(layout, top, cell):
    # Only the top cell's own box counts, because slices may carry outlines of their own.
    index = _layer(layout, OUTLINE)
    region = db.Region() if index is None else db.Region(top.shapes(index)).merged()
    if region.is_empty():
        raise LefError(f"cell {cell}: no {OUTLINE} {LAYERS[OUTLINE][0]}/{LAYERS[OUTLINE][1]} box in the top cell")
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"cell {cell}: {OUTLINE} is not one rectangle")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell}: outline lower left is at {_um(box.left)} {_um(box.bottom)}, "
                       f"it must be at 0 0")
    return box


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

def _um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def _rect_key(box):
    return (box.bottom, box.left, box.top, box.right)


def _rectangles(polygon):
    # An angled piece is covered by its bounding box, which can only add obstruction.
    return [piece.bbox() for piece in polygon.decompose_convex(db.Polygon.PO_any)]


def _pin_rectangles(polygon, cell, name, layer):
    pieces = polygon.decompose_convex(db.Polygon.PO_any)
    if not all(piece.is_box() for piece in pieces):
        box = polygon.bbox()
        raise LefError(f"cell {cell}: pin shape of {name} on {layer} near {_um(box.left)} {_um(box.bottom)} "
                       f"is not rectilinear")
    return sorted((piece.bbox() for piece in pieces), key=_rect_key)


# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

def _check_ports(cell, ports):
    for name, value in ports.items():
        if not isinstance(value, (tuple, list)) or len(value) != 2:
            raise LefError(f"cell {cell}: port {name} needs (direction, use), got {value!r}")
        direction, use = value
        if direction not in DIRECTIONS:
            raise LefError(f"cell {cell}: port {name} has direction {direction!r}, "
                           f"expected one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"cell {cell}: port {name} has use {use!r}, expected one of {', '.join(USES)}")


def _find_pins(layout, top, cell, ports):
    """Port name -> [(layer, rectangles)], and the pin area on each metal."""
    pins = {name: [] for name in ports}
    pin_area = {}
    labelled = set()

    for metal, pin_layer, text_layer in METALS:
        shapes = list(_region(layout, top, pin_layer).each())
        owners = [set() for _ in shapes]

        # labels to shapes
        for string, x, y in _labels(layout, top, text_layer):
            if string not in ports:
                raise LefError(f"cell {cell}: label {string!r} on {text_layer} at {_um(x)} {_um(y)} "
                               f"is not a listed port")
            point = db.Point(x, y)
            hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not hits:
                raise LefError(f"cell {cell}: port {string} has no {pin_layer} shape under its label "
                               f"at {_um(x)} {_um(y)}")
            owners[hits[0]].add(string)
            labelled.add(string)

        # labelled shapes to pins
        metal_region = _region(layout, top, metal)
        pin_area[metal] = db.Region()
        for shape, names in zip(shapes, owners):
            box = shape.bbox()
            place = f"{_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)}"
            if len(names) > 1:
                raise LefError(f"cell {cell}: {pin_layer} shape at {place} has labels {', '.join(sorted(names))}")
            if not names:
                continue
            name = names.pop()
            if not (db.Region(shape) - metal_region).is_empty():
                raise LefError(f"cell {cell}: {pin_layer} shape of {name} at {place} is not all on {metal}")
            pins[name].append((metal, _pin_rectangles(shape, cell, name, pin_layer)))
            pin_area[metal].insert(shape)

    missing = [name for name in ports if name not in labelled]
    if missing:
        layers = " or ".join(text for _, _, text in METALS)
        raise LefError(f"cell {cell}: port {', '.join(missing)} has no label on {layers}")

    order = {metal: index for index, (metal, _, _) in enumerate(METALS)}
    for name in pins:
        pins[name].sort(key=lambda port: (order[port[0]], _rect_key(port[1][0])))
    return pins, pin_area


def _obstructions(layout, top, pin_area, outline, blanket=()):
    result = []
    for layer in OBSTRUCTIONS:
        if layer in blanket:
            # one rectangle over the whole outline, over the pins too, as the kit's
            # pad cells do: a router reaches a pin only from its edge or from above
            result.append((layer, [outline]))
            continue
        region = _region(layout, top, layer)
        if layer in pin_area:
            region = (region - pin_area[layer]).merged()
        rectangles = []
        for polygon in region.each():
            rectangles.extend(_rectangles(polygon))
        if rectangles:
            result.append((layer, sorted(rectangles, key=_rect_key)))
    return result


# ----------------------------------------------------------------------------
# row cells
# ----------------------------------------------------------------------------

def site_text(site):
    """The LEF text of one row site."""
    site.check()
    return "\n".join(HEADER + [
        "",
        f"SITE {site.name}",
        "    CLASS CORE ;",
        f"    SYMMETRY {site.symmetry} ;",
        f"    SIZE {_um(site.width)} BY {_um(site.height)} ;",
        f"END {site.name}",
        "",
        "END LIBRARY",
        "",
    ])


def write_site_lef(site, out):
    return _write(site_text(site), out)


# ----------------------------------------------------------------------------
# LEF text
# ----------------------------------------------------------------------------

def _rect_line(box, indent):
    return f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def abstract(gds, cell, ports, macro_class="BLOCK", site=None, blanket=()):
    """The LEF text of one cell, built from its GDS. A site given as a Site, not a bare
    name, makes the cell a row cell. Each layer of blanket is obstructed over the whole
    outline, so that no wire of a block crosses the cell on it."""
    row = isinstance(site, Site)
    unknown = [layer for layer in blanket if layer not in OBSTRUCTIONS]
    if unknown:
        raise LefError(f"cell {cell}: blanket layer {', '.join(unknown)} is not one of "
                       f"{', '.join(OBSTRUCTIONS)}")
    if row:
        site.check()
    if macro_class not in CLASSES:
        raise LefError(f"cell {cell}: class {macro_class!r} is not one of {', '.join(CLASSES)}")
    if macro_class.startswith("CORE") and not site:
        raise LefError(f"cell {cell}: class {macro_class} needs a site")
    _check_ports(cell, ports)

    layout, top = _load(gds, cell)
    outline = _outline(layout, top, cell)
    pins, pin_area = _find_pins(layout, top, cell, ports)
    obstructions = _obstructions(layout, top, pin_area, outline, blanket)

    lines = HEADER + [
        "",
        f"MACRO {cell}",
        f"    CLASS {macro_class} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {cell} 0.000 0.000 ;",
        f"    SIZE {_um(outline.width())} BY {_um(outline.height())} ;",
        "    SYMMETRY X Y ;",
    ]
    if site:
        lines.append(f"    SITE {site.name if row else site} ;")

    for name, (direction, use) in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if row and use in RAIL_USES:
            lines.append("    SHAPE ABUTMENT ;")
        for layer, rectangles in pins[name]:
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += [_rect_line(box, "        ") for box in rectangles]
            lines.append("    END")
        lines.append(f"  END {name}")

    if obstructions:
        lines.append("  OBS")
        for layer, rectangles in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [_rect_line(box, "      ") for box in rectangles]
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell, ports, out, macro_class="BLOCK", site=None, blanket=()):
    return _write(abstract(gds, cell, ports, macro_class, site, blanket), out)


def _write(text, out):
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="\n") as file:
        file.write(text)
    return path


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def _port_option(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:DIRECTION:USE")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.lef",
                                     description="Write the LEF abstract of one cell from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--port", action="append", default=[], type=_port_option,
                        metavar="NAME:DIRECTION:USE", help="a port, in the order of the LEF")
    parser.add_argument("--class", dest="macro_class", default="BLOCK", help="LEF macro class")
    parser.add_argument("--site", help="LEF site of a row cell")
    args = parser.parse_args(argv)

    ports = {}
    for name, direction, use in args.port:
        if name in ports:
            parser.error(f"port {name} given twice")
        ports[name] = (direction, use)

    try:
        write_lef(args.gds, args.cell, ports, args.out, args.macro_class, args.site)
    except LefError as error:
        print(f"folio.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
