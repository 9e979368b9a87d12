# ----------------------------------------------------------------------------
# routes.py: driver gate nets, their resistance and capacitance
# ----------------------------------------------------------------------------
# Figures from the DEF wiring and the tech LEF. A wire of length l and the layer's
# default width w counts l / w squares at the layer's RPERSQ, and l * w *
# CPERSQDIST + 2 * l * EDGECAPACITANCE to ground. Each via counts the RESISTANCE
# of its tech LEF via. All wires and vias of a net are summed: for a net of two
# pins that is its one path, and a branch only adds. Patches (RECT) are left out:
# they lie on a wire and only lower its resistance. Coupling between wires is not
# estimated.

from dataclasses import dataclass

from folio.block.deffile import DefError

# ----------------------------------------------------------------------------
# Route resistance and capacitance
# ----------------------------------------------------------------------------

# The break-before-make bench puts route_far (230 ohm) on the outgoing gate: a route
# of 120 ohm, PREDRV's own Metal2 pin (up to 7.8 ohm) and the driver's gate comb to
# its farthest gate (up to 100.5 ohm).
ROUTE_LIMIT_OHM = 120.0


@dataclass(frozen=True)
class Route:
    net: str
    length_um: float
    vias: int
    resistance: float
    capacitance_ff: float


def route(design, name, layers, vias):
    """Resistance in ohm and capacitance in fF of one routed net."""
    net = design.nets.get(name)
    if net is None:
        raise DefError(f"{design.name}: no net {name}")
    if not net.segments and not net.vias:
        raise DefError(f"{design.name}: net {name} has no routing")
    length = resistance = capacitance = 0.0
    for segment in net.segments:
        if segment.layer not in layers:
            raise DefError(f"net {name}: layer {segment.layer} not in the tech LEF")
        width, sheet, area, edge = layers[segment.layer]
        run = (abs(segment.x1 - segment.x0) + abs(segment.y1 - segment.y0)) / design.units
        length += run
        resistance += run / width * sheet
        capacitance += (run * width * area + 2 * run * edge) * 1000.0
    for via in net.vias:
        if via not in vias:
            raise DefError(f"net {name}: via {via} has no resistance in the tech LEF")
        resistance += vias[via]
    return Route(name, length, len(net.vias), resistance, capacitance)


# ----------------------------------------------------------------------------
# Driver gate nets
# ----------------------------------------------------------------------------

GATE_PINS = ("PG", "NG")


def gate_problems(design, sizes, names):
    """What keeps the named nets from being exactly the nets on the PG and NG pins of
    the block macros: a gate pin on no net, a gate net not named, and a named net
    that reaches no gate pin."""
    drivers = {c.name for c in design.components if sizes.get(c.master, ("",))[0] == "BLOCK"}
    on_pin = {}
    for net in design.nets.values():
        for component, pin in net.pins:
            if component in drivers and pin in GATE_PINS:
                on_pin[(component, pin)] = net.name
    problems = []
    for driver in sorted(drivers):
        for pin in GATE_PINS:
            net = on_pin.get((driver, pin))
            if net is None:
                problems.append(f"driver {driver} pin {pin} is on no net")
            elif net not in names:
                problems.append(f"gate net {net} of driver {driver} pin {pin} is not among the checked nets")
    for name in names:
        if name not in on_pin.values():
            problems.append(f"checked net {name} reaches no driver gate pin")
    return problems
