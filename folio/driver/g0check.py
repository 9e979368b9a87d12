# ----------------------------------------------------------------------------
# g0check.py: as-drawn G0 check of driver slices
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from folio.kit import LAYERS
from folio.driver.slice import BALLAST_FLOOR

SLICE_NAME = re.compile(r"__(nmos|pmos)\d+$")
DEVICES    = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
QUANTITIES = ("L", "d", "S", "G0", "d+L+S")
LENGTHS    = ("w", "L", "d", "S", "G0")

USAGE = "usage: python -m folio.driver.g0check GDS REQUEST [GDS REQUEST ...]"


class G0CheckError(Exception):
    """A layout or request file is missing or cannot be read."""


@dataclass
class SliceResult:
    name: str
    device: str = ""
    gates: int = 0
    pieces: int = 0
    values: dict = field(default_factory=lambda: {key: [] for key in QUANTITIES})
    failures: list = field(default_factory=list)

    @property
    def minimum(self):
        return {key: min(found) for key, found in self.values.items() if found}

    @property
    def maximum(self):
        return {key: max(found) for key, found in self.values.items() if found}

    @property
    def passed(self):
        return not self.failures


# ----------------------------------------------------------------------------
# input files
# ----------------------------------------------------------------------------

def _length(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def _request_problem(request):
    if not isinstance(request, dict):
        return "not a JSON object"
    if not isinstance(request.get("cell"), str) or not request["cell"]:
        return "no cell name"
    if not _length(request.get("grid")):
        return "no positive grid"
    if not isinstance(request.get("pad"), str) or not request["pad"]:
        return "no pad net name"
    slices = request.get("slices")
    if not isinstance(slices, dict) or not slices:
        return "no slices"
    for name, entry in slices.items():
        if not isinstance(entry, dict):
            return f"slice {name} is not an object"
        if entry.get("device") not in DEVICES.values():
            return f"slice {name}: device {entry.get('device')!r} is not a driver device"
        fingers = entry.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            return f"slice {name}: fingers {fingers!r} is not a positive integer"
        for key in LENGTHS:
            if not _length(entry.get(key)):
                return f"slice {name}: {key} {entry.get(key)!r} is not a positive length"
        served = entry.get("S_served", [])
        if not isinstance(served, list) or not all(_length(value) for value in served):
            return f"slice {name}: S_served {served!r} is not a list of positive lengths"
    return None


def read_request(path):
    path = Path(path)
    if not path.is_file():
        raise G0CheckError(f"request {path} not found")
    try:
        request = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise G0CheckError(f"request {path}: not readable JSON ({error})") from None
    problem = _request_problem(request)
    if problem:
        raise G0CheckError(f"request {path}: {problem}")
    return request


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise G0CheckError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise G0CheckError(f"layout {path}: not readable ({error})") from None
    return layout


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _piece_at(pieces, point):
    for index, piece in enumerate(pieces):
        if piece.inside(point):
            return index
    return None


def _chain(gates, pieces):
    """Piece indices from left to right, or a failure message."""
    order = []
    for index, gate in enumerate(gates):
        middle = (gate.bottom + gate.top) // 2
        left = _piece_at(pieces, db.Point(gate.left - 1, middle))
        right = _piece_at(pieces, db.Point(gate.right + 1, middle))
        if left is None or right is None:
            return None, f"gate {index} has no diffusion on one side"
        if not order:
            order.append(left)
        elif order[-1] != left:
            return None, f"gates {index - 1} and {index} share no diffusion piece"
        order.append(right)
    if len(set(order)) != len(order) or len(order) != len(pieces):
        return None, f"{len(pieces)} diffusion pieces do not form one row of {len(gates)} gates"
    return order, None


def _inner_ring(activ, poly, fingers):
    """Innermost closed Activ ring around the finger Activ, or None."""
    best = None
    for polygon in activ.not_overlapping(poly).each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if not (fingers - db.Region(hole)).is_empty():
                continue
            if best is None or hole.area() < best[0]:
                best = (hole.area(), polygon)
    return None if best is None else db.Region(best[1])


def _end_gaps(region, box):
    """Vertical gaps (top, bottom) from a drain box to a region, None where absent."""
    frame = region.bbox()
    top = bottom = None
    if frame.top > box.top:
        above = region & db.Region(db.Box(box.left, box.top, box.right, frame.top))
        if not above.is_empty():
            top = min(part.bbox().bottom for part in above.each()) - box.top
    if frame.bottom < box.bottom:
        below = region & db.Region(db.Box(box.left, frame.bottom, box.right, box.bottom))
        if not below.is_empty():
            bottom = box.bottom - max(part.bbox().top for part in below.each())
    return top, bottom


# ----------------------------------------------------------------------------
# pad net
# ----------------------------------------------------------------------------

def label_points(layout, top, label):
    """Positions of every Metal2 text of a label under the top cell, in top coordinates."""
    index = layout.find_layer(*LAYERS["Metal2.text"])
    points = []
    if index is not None:
        texts = top.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text.string == label:
                points.append(texts.trans() * shape.text.trans.disp.to_p())
            texts.next()
    return points


def _pad_pieces(layout, top, label, path):
    """Diffusion pieces wired to the labelled Metal2 net, in top coordinates."""
    points = label_points(layout, top, label)
    if not points:
        raise G0CheckError(f"layout {path}: no {label} label on Metal2 in {top.name}")

    metal2 = _region(layout, top, "Metal2").merged()
    via1 = _region(layout, top, "Via1")
    metal1 = _region(layout, top, "Metal1").merged()
    contacts = _region(layout, top, "Cont")
    pieces = (_region(layout, top, "Activ") - _region(layout, top, "GatPoly")).merged()

    net = {"metal2": metal2.interacting(db.Region([db.Box(point, point).enlarged(1, 1) for point in points]))}
    net["metal1"] = db.Region()
    net["pieces"] = db.Region()

    # flood through Via1, Metal1 and Cont until the net stops growing
    for _ in range(metal2.count() + metal1.count() + pieces.count() + 1):
        size = sum(region.count() for region in net.values())
        net["metal1"] = metal1.interacting(via1.interacting(net["metal2"])) \
            + metal1.interacting(contacts.interacting(net["pieces"]))
        net["metal1"] = net["metal1"].merged()
        net["pieces"] = pieces.interacting(contacts.interacting(net["metal1"]))
        net["metal2"] = (net["metal2"] + metal2.interacting(via1.interacting(net["metal1"]))).merged()
        if sum(region.count() for region in net.values()) == size:
            return net["pieces"]
    raise G0CheckError(f"layout {path}: the {label} net did not settle")


def _placement(layout, top, cell):
    """Transformations of every placement of a slice cell under the top cell."""
    found = []
    instances = db.RecursiveInstanceIterator(layout, top)
    while not instances.at_end():
        if instances.inst_cell().cell_index() == cell.cell_index():
            found.append(instances.trans() * instances.inst_trans())
        instances.next()
    return found


# ----------------------------------------------------------------------------
# slice measurement
# ----------------------------------------------------------------------------

def _steps(value, grid):
    return math.floor(value / grid + 0.5)


def _on_tap(contact, implant, kind):
    """A contact on ptap1 (inside pSD) in an NMOS slice, on ntap1 (clear of pSD) in a PMOS one."""
    cut = db.Region(contact)
    if kind == "nmos":
        return not cut.inside(implant).is_empty()
    return cut.overlapping(implant).is_empty()


def measure(layout, cell, entry, grid, pad, surroundings, implant):
    kind = SLICE_NAME.search(cell.name).group(1)
    result = SliceResult(cell.name, entry["device"])
    failures = result.failures
    dbu = layout.dbu

    def um(value):
        return round(value * dbu, 6)

    def same(value, wanted):
        return _steps(um(value), grid) == _steps(wanted, grid)

    if entry["device"] != DEVICES[kind]:
        failures.append(f"device {entry['device']} does not match the {kind} cell name")

    # layers
    activ = _region(layout, cell, "Activ").merged()
    poly = _region(layout, cell, "GatPoly").merged()
    contacts = _region(layout, cell, "Cont").merged()

    fingers = activ.overlapping(poly)
    gates = sorted(((fingers & poly).merged().each()), key=lambda gate: gate.bbox().left)
    pieces = list((fingers - poly).merged().each())
    result.gates = len(gates)
    result.pieces = len(pieces)

    # finger count
    if not gates:
        failures.append("L not measurable, no gate fingers (no GatPoly crosses Activ)")
        return result
    if len(gates) != entry["fingers"]:
        failures.append(f"{len(gates)} gate fingers, request {entry['fingers']}")
    if len(gates) % 2:
        failures.append(f"{len(gates)} gate fingers, an odd count")

    # gate length
    boxes = [gate.bbox() for gate in gates]
    for index, (gate, box) in enumerate(zip(gates, boxes)):
        result.values["L"].append(um(box.width()))
        if not gate.is_box():
            failures.append(f"L of gate {index} not measurable, the gate is not a rectangle")
        elif not same(box.width(), entry["L"]):
            failures.append(f"L {um(box.width()):.3f} um at gate {index}, request {entry['L']:.3f} um")
        if gate.is_box() and not same(box.height(), entry["w"]):
            failures.append(f"w {um(box.height()):.3f} um at gate {index}, request {entry['w']:.3f} um")

    # source and drain pieces
    if len(pieces) != len(gates) + 1:
        failures.append(f"{len(pieces)} diffusion pieces, expected {len(gates) + 1} for {len(gates)} gates")
        return result
    order, problem = _chain(boxes, pieces)
    if problem:
        failures.append(problem)
        return result
    for position, index in enumerate(order):
        on_pad = not db.Region(pieces[index]).overlapping(pad).is_empty()
        if position % 2 and not on_pad:
            failures.append(f"drain {position // 2} not on the {entry['pad_net']} net")
        if on_pad and not position % 2:
            failures.append(f"source {position // 2} on the {entry['pad_net']} net, "
                            "where the drains belong")
    contacts_in = [[part.bbox() for part in contacts.inside(db.Region(pieces[index])).each()]
                   for index in order]
    for position, found in enumerate(contacts_in):
        if not found:
            word, number = ("d", "drain") if position % 2 else ("S", "source")
            failures.append(f"{word} not measurable, no contact in {number} {position // 2}")

    # contact distances
    accepted = [entry["S"]] + list(entry.get("S_served", []))
    accepted_text = " or ".join(f"{value:.3f} um" for value in accepted)
    totals = []
    tap = "ptap1" if kind == "nmos" else "ntap1"
    for index, box in enumerate(boxes):
        left = [(box.left - contact.right, contact) for contact in contacts_in[index]]
        right = [(contact.left - box.right, contact) for contact in contacts_in[index + 1]]
        if not left or not right:
            continue
        nearest_left = min(left, key=lambda pair: pair[0])
        nearest_right = min(right, key=lambda pair: pair[0])
        (source, server), (drain, _) = ((nearest_left, nearest_right) if index % 2 == 0
                                        else (nearest_right, nearest_left))
        result.values["d"].append(um(drain))
        result.values["S"].append(um(source))
        totals.append(drain + box.width() + source)
        result.values["d+L+S"].append(um(totals[-1]))
        if not same(drain, entry["d"]):
            failures.append(f"d {um(drain):.3f} um at gate {index}, request {entry['d']:.3f} um")
        if um(drain) < BALLAST_FLOOR:
            failures.append(f"d {um(drain):.3f} um at gate {index}, below the ballast floor "
                            f"of {BALLAST_FLOOR} um")
        if not any(same(source, value) for value in accepted):
            failures.append(f"S {um(source):.3f} um at gate {index}, request {accepted_text}")
        elif not same(source, entry["S"]) and not _on_tap(server, implant, kind):
            failures.append(f"S {um(source):.3f} um at gate {index} is served by a contact "
                            f"off {tap}, so the island beside it is no tap")

    # G0 at the finger ends
    ring = _inner_ring(activ, poly, fingers)
    if ring is None:
        failures.append("G0 not measurable, no closed guard ring around the fingers")
        return result
    others = surroundings.not_overlapping(poly)
    gaps = []
    for number, index in enumerate(order[1::2]):
        box = pieces[index].bbox()
        for end, gap, nearest in zip(("top", "bottom"), _end_gaps(ring, box), _end_gaps(others, box)):
            if gap is None:
                failures.append(f"G0 not measurable at drain {number} {end}, no inner ring beyond it")
                continue
            if nearest < gap:
                failures.append(f"G0 not measurable at drain {number} {end}, Activ other than "
                                f"the inner ring lies {um(nearest):.3f} um from it")
            gaps.append(gap)
            result.values["G0"].append(um(gap))
            if not same(gap, entry["G0"]):
                failures.append(f"G0 {um(gap):.3f} um at drain {number} {end}, request {entry['G0']:.3f} um")

    # G0 rule
    if gaps and totals and min(gaps) <= max(totals):
        failures.append(f"G0 {um(min(gaps)):.3f} um not above d + L + S = {um(max(totals)):.3f} um")
    return result


# ----------------------------------------------------------------------------
# check
# ----------------------------------------------------------------------------

def check(gds_path, request_path):
    request = read_request(request_path)
    layout = read_layout(gds_path)
    top = layout.cell(request["cell"])
    if top is None:
        raise G0CheckError(f"layout {gds_path}: top cell {request['cell']} not found")
    slices = sorted((layout.cell(index) for index in top.called_cells()
                     if SLICE_NAME.search(layout.cell(index).name)), key=lambda cell: cell.name)
    if not slices:
        raise G0CheckError(f"layout {gds_path}: no slice cells under {request['cell']}")

    pad = _pad_pieces(layout, top, request["pad"], gds_path)
    activ = _region(layout, top, "Activ").merged()
    implant = _region(layout, top, "pSD").merged()

    results = []
    for cell in slices:
        entry = request["slices"].get(cell.name)
        if entry is None:
            results.append(SliceResult(cell.name, failures=[f"slice in {gds_path} has no request"]))
            continue
        placements = _placement(layout, top, cell)
        if len(placements) != 1:
            results.append(SliceResult(cell.name, entry["device"],
                                       failures=[f"slice placed {len(placements)} times, not once"]))
            continue
        back = placements[0].inverted()
        entry = dict(entry, pad_net=request["pad"])
        results.append(measure(layout, cell, entry, request["grid"], pad.transformed(back),
                               activ.transformed(back), implant.transformed(back)))
    drawn = {cell.name for cell in slices}
    for name in sorted(set(request["slices"]) - drawn):
        results.append(SliceResult(name, request["slices"][name]["device"],
                                   failures=[f"requested slice not in {gds_path} under {request['cell']}"]))
    return results


def summary(result):
    parts = []
    for key in ("L", "d", "S"):
        low, high = result.minimum[key], result.maximum[key]
        parts.append(f"{key} {low:.3f}" if low == high else f"{key} {low:.3f}..{high:.3f}")
    parts.append(f"G0 {result.minimum['G0']:.3f} > {result.maximum['d+L+S']:.3f}")
    return f"PASS {result.name}  " + "  ".join(parts)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or len(arguments) % 2:
        print(USAGE, file=sys.stderr)
        return 2

    failed = False
    for gds_path, request_path in zip(arguments[::2], arguments[1::2]):
        try:
            results = check(gds_path, request_path)
        except G0CheckError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for result in results:
            if result.passed:
                print(summary(result))
                continue
            failed = True
            for message in result.failures:
                print(f"FAIL {result.name}: {message}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
