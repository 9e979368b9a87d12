# ----------------------------------------------------------------------------
# post.py: implants, wells, thick oxide and taps after lclayout
# ----------------------------------------------------------------------------

import klayout.db as db

from folio.kit import LAYERS
from folio.logic.row import row

SCRATCH_PSD = (14, 250)
PASS_DRAWS  = "pSD bands, NWell, ThickGateOx, tap rows, rail pins, same-net Via1, metal gaps and areas"


class PassError(ValueError):
    """The lclayout cell does not fit the row template."""


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _region(cell, index):
    # a flat copy, so that clearing the layer later leaves it intact
    region = db.Region()
    region.insert(cell.begin_shapes_rec(index))
    return region


def row_features(template, width, sites):
    """Boxes by layer of what every row cell carries from its left to its right edge:
    NWell band, ThickGateOx, the tap rows under the rails with a contact in each site,
    the ptap pSD band, and the two Metal1 rails with their pin shapes.

    The taps run the full width, so that they join the taps of every neighbour, also those
    of the flipped row across the rail. NWell, ThickGateOx and the ptap pSD reach past the
    cell edge by NW.e1, TGO.a and pSD.c1 around them and merge with the neighbour's."""
    top, half = template.height, template.rail // 2
    rails = [db.Box(0, y - half, width, y + half) for y in (0, top)]
    taps = [db.Box(0, y - template.tap_half, width, y + template.tap_half) for y in (0, top)]
    size = template.contact
    contacts = [db.Box(site * template.width + (template.width - size) // 2, y - size // 2,
                       site * template.width + (template.width + size) // 2, y + size // 2)
                for y in (0, top) for site in range(sites)]
    psd = template.psd_overhang
    return {
        "NWell":       [db.Box(-template.well_overhang, template.well_bottom,
                               width + template.well_overhang, template.well_top)],
        "ThickGateOx": [db.Box(-template.tgo_overhang, -template.tgo_margin,
                               width + template.tgo_overhang, top + template.tgo_margin)],
        "Activ":       taps,
        "Cont":        contacts,
        "pSD":         [db.Box(-psd, template.psd_low[0], width + psd, template.psd_low[1])],
        "Metal1":      rails,
        "Metal1.pin":  list(rails),
    }


def rail_labels(template, width):
    """(text, point) of the rail labels, in the middle of each rail."""
    return [("VSS", db.Point(width // 2, 0)), ("VDD", db.Point(width // 2, template.height))]


def _grow_options(box, need, grid):
    """Boxes of at least the area need, grown along the box's own length first."""
    options = []
    for vertical in (box.height() >= box.width(), box.height() < box.width()):
        across = box.width() if vertical else box.height()
        length = -(-need // across)
        extra = -(-max(0, length - (box.height() if vertical else box.width())) // grid) * grid
        for low in (extra // 2 // grid * grid, 0, extra):
            high = extra - low
            if vertical:
                options.append(db.Box(box.left, box.bottom - low, box.right, box.top + high))
            else:
                options.append(db.Box(box.left - low, box.bottom, box.right + high, box.top))
    return options


def fix_area(layout, cell, name, area, space, limit, grid):
    """Grow every rectangle of the layer that is below the minimum area, keeping space
    to every other shape and staying inside limit. Returns the number grown."""
    index = _layer(layout, name)
    region = _region(cell, index).merged()
    small = [polygon for polygon in region.each() if polygon.area() < area]
    grown = 0
    for polygon in small:
        if not polygon.is_box():
            raise PassError(f"{cell.name}: {name} shape {polygon} is below {area} nm2 "
                            "and not a rectangle")
        box = polygon.bbox()
        others = region - db.Region(box)
        for option in _grow_options(box, area, grid):
            clear = (others & db.Region(option).sized(space - 1)).is_empty()
            if clear and limit.contains(option.p1) and limit.contains(option.p2):
                cell.shapes(index).insert(option)
                region = (others + db.Region(option)).merged()
                grown += 1
                break
        else:
            raise PassError(f"{cell.name}: {name} shape {box} is below {area} nm2 and "
                            "cannot grow without breaking a space rule")
    return grown


def _snap_out(box, grid):
    return db.Box(box.left // grid * grid, box.bottom // grid * grid,
                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def fill_same_net_gaps(layout, cell, spaces, grid):
    """Fill metal gaps below the space rule between shapes of one net. lclayout leaves
    such gaps where it climbs a layer and comes back, and between two Metal1 shapes that
    contact one diffusion. Returns the number of fills."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(_layer(layout, name), name) for name in spaces}
    via1 = l2n.make_layer(_layer(layout, "Via1"), "via1")
    for layer in layers.values():
        l2n.connect(layer)
        l2n.connect(layer, via1)

    # source and drain diffusion, gate poly and their contacts
    poly = l2n.make_layer(_layer(layout, "GatPoly"), "poly")
    contact = l2n.make_layer(_layer(layout, "Cont"), "contact")
    diffusion = l2n.make_layer(_layer(layout, "Activ"), "activ") - poly
    l2n.register(diffusion, "diffusion")
    for layer in (poly, diffusion, contact):
        l2n.connect(layer)
    for layer in (poly, diffusion, layers["Metal1"]):
        l2n.connect(layer, contact)
    l2n.extract_netlist()

    filled = 0
    for name, space in spaces.items():
        region = _region(cell, _layer(layout, name)).merged()
        for pair in region.space_check(space).each():
            # probe 1 nm inside each shape, to the right of its edge
            nets = [l2n.probe_net(layers[name], edge.shifted(-1).bbox().center())
                    for edge in (pair.first, pair.second)]
            if None in nets or nets[0].cluster_id != nets[1].cluster_id:
                continue
            cell.shapes(_layer(layout, name)).insert(_snap_out(pair.bbox(), grid))
            filled += 1
    return filled


def _gap(first, second):
    """Squared distance between two boxes, zero where they touch or overlap."""
    dx = max(0, max(first.left, second.left) - min(first.right, second.right))
    dy = max(0, max(first.bottom, second.bottom) - min(first.top, second.top))
    return dx * dx + dy * dy


def drop_close_vias(layout, cell, space):
    """Drop each Via1 that lies within V1.b of a kept Via1 on the same Metal1 shape and the
    same Metal2 shape. lclayout spaces the vias of different nets only, and such a via joins
    nothing that its neighbour does not. Returns the number dropped."""
    index = _layer(layout, "Via1")
    metals = [_region(cell, _layer(layout, name)).merged() for name in ("Metal1", "Metal2")]
    vias = sorted((shape for shape in cell.shapes(index).each() if not shape.is_text()),
                  key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    kept, dropped = [], []
    for shape in vias:
        box = shape.bbox()
        near = [other for other in kept if _gap(box, other) < space * space]
        joined = all(not metal.covering(db.Region(box)).covering(db.Region(other)).is_empty()
                     for metal in metals for other in near)
        if near and joined:
            dropped.append(shape)
        else:
            kept.append(box)
    for shape in dropped:
        cell.shapes(index).erase(shape)
    return len(dropped)


def finish(layout, cell, kit=None):
    """Turn an lclayout cell into a row cell in place. Returns the cell width in sites."""
    template = row(kit)
    box = cell.bbox_per_layer(_layer(layout, "prBoundary"))
    if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != template.height:
        raise PassError(f"{cell.name}: abutment box {box} is not a row cell of height "
                        f"{template.height} nm at the origin")
    if box.width() % template.width:
        raise PassError(f"{cell.name}: width {box.width()} nm is not a whole number of "
                        f"{template.width} nm sites")
    width, sites = box.width(), box.width() // template.width
    top = template.height

    # P+ marks of lclayout, to be replaced by pSD bands
    scratch = layout.find_layer(*SCRATCH_PSD)
    marks = db.Region() if scratch is None else _region(cell, scratch)
    if scratch is not None:
        layout.clear_layer(scratch)
        layout.delete_layer(scratch)

    activ = _region(cell, _layer(layout, "Activ"))
    high = db.Box(0, template.psd_high[0], width, template.psd_high[1])
    low = db.Box(0, template.psd_low[0], width, template.psd_low[1])
    stray = marks - db.Region(high) - db.Region(low)
    if not stray.is_empty():
        raise PassError(f"{cell.name}: P diffusion at {stray.bbox()} lies outside the pSD bands")
    nplus = activ - marks
    if not (nplus & db.Region(high).sized(template.psd_space)).is_empty():
        raise PassError(f"{cell.name}: N diffusion lies within pSD.d of the PMOS pSD band")

    shapes = cell.shapes
    shapes(_layer(layout, "pSD")).insert(high)

    # wells, thick oxide, taps and rails as every row cell carries them; lclayout put the
    # rail pins on its signal pin layer, so those go
    metal2 = _region(cell, _layer(layout, "Metal2"))
    pins2 = _layer(layout, "Metal2.pin")
    labels = db.Region([db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
                        for shape in cell.shapes(_layer(layout, "Metal2.text")).each()
                        if shape.is_text()])
    kept = (_region(cell, pins2) & metal2).merged().interacting(labels)
    shapes(pins2).clear()
    shapes(pins2).insert(kept)
    for name, boxes in row_features(template, width, sites).items():
        for box in boxes:
            shapes(_layer(layout, name)).insert(box)

    # the gap fill joins the metal around two Via1 of one net, so one of them goes after it
    fill_same_net_gaps(layout, cell, {name: space for name, (_, space)
                                      in template.metal_area.items()}, template.grid)
    drop_close_vias(layout, cell, template.via_space)

    # metal areas, which lclayout leaves to a z3 step that is turned off
    limit = db.Box(0, -template.rail // 2, width, top + template.rail // 2)
    for name, (area, space) in template.metal_area.items():
        fix_area(layout, cell, name, area, space, limit, template.grid)

    # lclayout writes net names as texts on every drawing layer; only the signal pin
    # labels stay, and the rail labels are drawn anew
    for index in layout.layer_indexes():
        if index != _layer(layout, "Metal2.text"):
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    for text, point in rail_labels(template, width):
        shapes(_layer(layout, "Metal1.text")).insert(db.Text(text, db.Trans(point)))

    return sites
