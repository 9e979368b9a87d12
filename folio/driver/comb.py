# ----------------------------------------------------------------------------
# comb.py: resistance of a driver's gate comb, from its pin to the farthest gate
# ----------------------------------------------------------------------------
# The gate net is followed from its Metal2 pin label through Via1, Metal1 and Cont
# into GatPoly. KLayout's R network extractor (klayout.pex, square counting) turns it
# into a resistor network at the technology LEF's sheet resistance of Metal1 and
# Metal2 and resistance per cut of Cont and Via1, and GatPoly's sheet resistance
# from the kit's parasitic technology file. The pin shape is one node. Every gate,
# the GatPoly over Activ, carries points along its centre line; the resistance of a
# point is the effective resistance between it and the pin, solved on the whole
# network, so a gate fed from both ends is measured as drawn. The comb figure is
# the largest over all points.

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy

from folio.kit import LAYERS, TECH_LEF, Kit, KitError
from folio.driver.g0check import label_points
from folio.driver.slice import RuleError

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"

# Points along each gate, ends included
GATE_POINTS = 9

# A driver keeps its farthest gate within this of its pin (Section 3.4 of the plan)
LIMIT_OHM = 50.0

GATE_PINS = ("PG", "NG")

# generic layer ids of the extraction
POLY, CONT, M1, VIA1, M2 = range(5)


class CombError(Exception):
    """A layout, label or kit figure is missing, or the network cannot be solved."""


@dataclass(frozen=True)
class Figures:
    """Sheet resistance in ohm/sq, and resistance per cut in ohm with the cut area."""
    poly: float
    metal1: float
    metal2: float
    cont: float
    via1: float
    cont_area: float
    via1_area: float


def kit_figures(kit):
    """Comb figures of the kit: GatPoly from the parasitic technology file, the
    metals and cuts from the technology LEF."""
    itf = kit.file(ITF)
    text = itf.read_text(errors="replace")
    match = re.search(r"^CONDUCTOR\s+GatPoly\s*\{[^}]*RPSQ\s*=\s*([\d.]+)", text, re.M)
    if not match:
        raise KitError(f"{itf}: no RPSQ of GatPoly")
    poly = float(match.group(1))
    lef = kit.file(TECH_LEF)
    text = lef.read_text(errors="replace")

    def layer(name, pattern):
        block = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        found = block and re.search(pattern, block.group(1), re.M)
        if not found:
            raise KitError(f"{lef}: layer {name} has no readable resistance")
        return float(found.group(1))

    sheet = r"^\s*RESISTANCE\s+RPERSQ\s+([\d.]+)\s*;"
    cut = r"^\s*RESISTANCE\s+([\d.]+)\s*;"
    return Figures(poly=poly, metal1=layer("Metal1", sheet), metal2=layer("Metal2", sheet),
                   cont=layer("Cont", cut), via1=layer("Via1", cut),
                   cont_area=kit.rule("Cnt.a") ** 2, via1_area=kit.rule("V1.a") ** 2)


# ----------------------------------------------------------------------------
# geometry of the gate net
# ----------------------------------------------------------------------------

def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _pin(layout, top, label, path):
    """The Metal2 pin shape under a label, in top coordinates."""
    points = label_points(layout, top, label)
    if len(points) != 1:
        raise CombError(f"{path}: {len(points)} {label} labels on Metal2 in {top.name}, expected 1")
    pins = _region(layout, top, "Metal2.pin").merged()
    probe = db.Region(db.Box(points[0], points[0]).enlarged(1, 1))
    found = pins.interacting(probe)
    if found.count() != 1:
        raise CombError(f"{path}: the {label} label lies on no Metal2 pin shape")
    return found


def gate_net(layout, top, label, path):
    """Layer regions of the net under a Metal2 label: GatPoly, Cont, Metal1, Via1, Metal2."""
    pin = _pin(layout, top, label, path)
    metal2 = _region(layout, top, "Metal2").merged()
    via1 = _region(layout, top, "Via1")
    metal1 = _region(layout, top, "Metal1").merged()
    cont = _region(layout, top, "Cont")
    poly = _region(layout, top, "GatPoly").merged()

    net = {M2: metal2.interacting(pin), M1: db.Region(), POLY: db.Region()}
    for _ in range(metal2.count() + metal1.count() + poly.count() + 1):
        size = sum(region.count() for region in net.values())
        net[M1] = (metal1.interacting(via1.interacting(net[M2]))
                   + metal1.interacting(cont.interacting(net[POLY]))).merged()
        net[POLY] = poly.interacting(cont.interacting(net[M1]))
        net[M2] = (net[M2] + metal2.interacting(via1.interacting(net[M1]))).merged()
        if sum(region.count() for region in net.values()) == size:
            break
    else:
        raise CombError(f"{path}: the {label} net did not settle")
    if net[POLY].is_empty():
        raise CombError(f"{path}: the {label} net reaches no GatPoly")
    net[CONT] = cont.inside(net[POLY]).inside(net[M1])
    net[VIA1] = via1.inside(net[M1]).inside(net[M2])
    return net, pin


def gate_points(net, activ):
    """Points along the centre line of every gate, and the gate boxes."""
    channels = (net[POLY] & activ).merged()
    gates, points = [], []
    for polygon in channels.each():
        box = polygon.bbox()
        gates.append(box)
        vertical = box.height() >= box.width()
        for k in range(GATE_POINTS):
            if vertical:
                point = db.Point(box.center().x, box.bottom + box.height() * k // (GATE_POINTS - 1))
            else:
                point = db.Point(box.left + box.width() * k // (GATE_POINTS - 1), box.center().y)
            points.append(point)
    if not gates:
        raise CombError("the gate net crosses no Activ")
    return gates, points


# ----------------------------------------------------------------------------
# network
# ----------------------------------------------------------------------------

def extract(net, pin, points, figures, dbu):
    """Resistor network of the net: (list of (node a, node b, ohm), pin node, point nodes)."""
    tech = pex.RExtractorTech()
    for layer, sheet in ((POLY, figures.poly), (M1, figures.metal1), (M2, figures.metal2)):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = layer
        conductor.resistance = sheet
        tech.add_conductor(conductor)
    for cut, bottom, top, ohm, area in ((CONT, POLY, M1, figures.cont, figures.cont_area),
                                        (VIA1, M1, M2, figures.via1, figures.via1_area)):
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = cut, bottom, top
        # per cut times the cut area in um2, which the extractor divides by each cut's area
        via.resistance = ohm * area
        tech.add_via(via)
    extractor = pex.RNetExtractor(dbu)
    pin_polygons = [polygon for polygon in pin.each()]
    network = extractor.extract(tech, net, {POLY: points}, {M2: pin_polygons})

    ids, elements = {}, []
    pin_node, point_nodes = None, {}

    def node_id(node):
        key = node.object_id()
        if key not in ids:
            ids[key] = len(ids)
        return ids[key]

    for node in network.each_node():
        index = node_id(node)
        if node.type() == pex.RNodeType.PolygonPort:
            pin_node = index
        elif node.type() == pex.RNodeType.VertexPort:
            point_nodes[node.port_index()] = index
    for element in network.each_element():
        elements.append((node_id(element.a()), node_id(element.b()), element.resistance()))
    if pin_node is None:
        raise CombError("the pin is not a node of the extracted network")
    missing = [k for k in range(len(points)) if k not in point_nodes]
    if missing:
        raise CombError(f"{len(missing)} gate points are not nodes of the extracted network")
    return elements, pin_node, [point_nodes[k] for k in range(len(points))], len(ids)


def resistances(elements, pin, targets, count):
    """Effective resistance from the pin node to each target node."""
    conductance = numpy.zeros((count, count))
    for a, b, ohm in elements:
        if a == b:
            continue
        if not ohm > 0:
            raise CombError(f"an element of {ohm} ohm in the network")
        g = 1.0 / ohm
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    keep = [index for index in range(count) if index != pin]
    reduced = conductance[numpy.ix_(keep, keep)]
    position = {node: k for k, node in enumerate(keep)}
    currents = numpy.zeros((len(keep), len(targets)))
    for column, node in enumerate(targets):
        currents[position[node], column] = 1.0
    try:
        voltages = numpy.linalg.solve(reduced, currents)
    except numpy.linalg.LinAlgError:
        raise CombError("the network is not connected to its pin") from None
    return [float(voltages[position[node], column]) for column, node in enumerate(targets)]


# ----------------------------------------------------------------------------
# driver
# ----------------------------------------------------------------------------

@dataclass
class CombResult:
    pin: str
    gates: int
    farthest_ohm: float
    nearest_ohm: float
    farthest_at: tuple


def comb(layout, top, label, figures, path="layout"):
    net, pin = gate_net(layout, top, label, path)
    activ = _region(layout, top, "Activ")
    gates, points = gate_points(net, activ)
    elements, pin_node, nodes, count = extract(net, pin, points, figures, layout.dbu)
    values = resistances(elements, pin_node, nodes, count)
    worst = max(range(len(values)), key=values.__getitem__)
    point = points[worst]
    return CombResult(label, len(gates), values[worst], min(values),
                      (round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3)))


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CombError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CombError(f"layout {path}: not readable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CombError(f"layout {path}: {len(tops)} top cells, expected 1")
    return layout, tops[0]


def check(paths, figures, limit=LIMIT_OHM, pins=GATE_PINS):
    """Comb results of every gate pin of every driver, and the failures."""
    results, failures = {}, []
    for path in paths:
        layout, top = read_layout(path)
        for label in pins:
            result = comb(layout, top, label, figures, path)
            results[f"{top.name}/{label}"] = result
            if not result.farthest_ohm <= limit:
                failures.append(f"{top.name} {label}: the farthest gate lies "
                                f"{result.farthest_ohm:.1f} ohm from the pin, more than {limit:g} ohm")
    return results, failures


def comb_acceptor(kit, limit=LIMIT_OHM, pad="sg13g2_IOPadOut16mA"):
    """A test for the shape search: the pair, drawn as a driver, keeps both combs within
    limit. Returns None, or the reason it refuses."""
    from folio.driver.outdrv import Driver
    figures = kit_figures(kit)

    def accept(pair):
        driver = Driver("SEARCH", pair.nmos.spec, pair.pmos.spec, kit, pad)
        try:
            layout = driver.build()
        except RuleError as error:
            return str(error)
        for label in GATE_PINS:
            result = comb(layout, driver.top, label, figures, "search")
            if not result.farthest_ohm <= limit:
                return f"{label} comb {result.farthest_ohm:.1f} ohm, more than {limit:g} ohm"
        return None
    return accept


DRIVER_NAME = re.compile(r"^OUTDRV_([ST])_(\d+)MA$")


def deck_param(cell, pin):
    """Name of a comb's parameter in the break-before-make deck, as comb_s16_pg."""
    match = DRIVER_NAME.match(cell)
    if not match:
        raise CombError(f"{cell}: not a driver name of the drive series")
    return f"comb_{match.group(1).lower()}{match.group(2)}_{pin.lower()}"


def deck_misses(deck, results):
    """Combs whose parameter in the deck is missing or below the extraction rounded up to
    0.1 ohm."""
    path = Path(deck)
    if not path.is_file():
        raise CombError(f"deck {path} not found")
    params = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\.param\s+(comb_\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if match:
            try:
                params[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CombError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    misses = []
    for key, result in results.items():
        cell, pin = key.split("/")
        name = deck_param(cell, pin)
        needed = math.ceil(round(result.farthest_ohm * 10, 6)) / 10
        if name not in params:
            misses.append(f"{path}: no .param {name} for {cell} {pin} ({needed:.1f} ohm)")
        elif params[name] < needed:
            misses.append(f"{path}: {name} = {params[name]:g} ohm, below the {needed:.1f} ohm "
                          f"extracted on {cell} {pin}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m folio.driver.comb")
    parser.add_argument("layouts", nargs="+", help="driver GDS files")
    parser.add_argument("--json", help="write the results here")
    parser.add_argument("--deck", action="append", default=[],
                        help="a bench whose comb parameters must cover the extraction")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)
    try:
        figures = kit_figures(Kit(args.kit, args.pdk_root))
        results, failures = check(args.layouts, figures)
        for deck in args.deck:
            failures += deck_misses(deck, results)
    except (KitError, CombError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, result in results.items():
        print(f"{key:24s} {result.gates:3d} gates  farthest {result.farthest_ohm:6.1f} ohm at "
              f"{result.farthest_at}  nearest {result.nearest_ohm:6.1f} ohm")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(
            {key: {"gates": r.gates, "farthest_ohm": round(r.farthest_ohm, 3),
                   "nearest_ohm": round(r.nearest_ohm, 3), "farthest_at": r.farthest_at}
             for key, r in results.items()}, indent=2) + "\n")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
