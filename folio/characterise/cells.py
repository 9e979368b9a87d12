# ----------------------------------------------------------------------------
# cells.py: pins, functions and arcs of the characterised cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

# index grids: input slew in ns (10 to 90 %), load in pF
LOGIC_SLEWS  = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOGIC_LOADS  = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5)
# The drivers' grids are 5 x 5, thinned from 7 x 7 so that six drivers fit the CI time;
# they keep 10 pF, at which the 4 mA class is compared, and 15 pF
DRIVER_SLEWS = (0.05, 0.2, 1.0, 2.0, 4.0)
DRIVER_LOADS = (1.0, 5.0, 10.0, 15.0, 50.0)

# PAD is held by this resistor to the far rail for the disable arcs
DISABLE_OHMS = 1000.0


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str              # input, output or inout
    function: str = None
    three_state: str = None


@dataclass(frozen=True)
class Arc:
    """One timing arc. edge is the output edge, rise or fall; the input edge follows
    from the sense. side holds the other inputs, start the output's first level."""
    related: str
    output: str
    sense: str                  # positive_unate or negative_unate
    kind: str                   # combinational, three_state_enable, three_state_disable
    edges: tuple                # output edges tabled: ("rise", "fall") or one
    side: dict = field(default_factory=dict, hash=False)


@dataclass(frozen=True)
class CellSpec:
    name: str
    pins: tuple
    arcs: tuple = ()
    states: tuple = ()          # input states of the leakage table, as dicts
    slews: tuple = LOGIC_SLEWS
    loads: tuple = LOGIC_LOADS

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction != "input"]


def _driver(name):
    pins = (Pin("PG", "input"), Pin("NG", "input"),
            Pin("PAD", "inout", function="!PG", three_state="PG & !NG"))
    arcs = (Arc("PG", "PAD", "negative_unate", "three_state_enable", ("rise",), {"NG": 0}),
            Arc("NG", "PAD", "positive_unate", "three_state_enable", ("fall",), {"PG": 1}),
            Arc("PG", "PAD", "positive_unate", "three_state_disable", ("fall",), {"NG": 0}),
            Arc("NG", "PAD", "negative_unate", "three_state_disable", ("rise",), {"PG": 1}))
    # PG = 0 with NG = 1 is the crowbar state, never entered
    states = ({"PG": 1, "NG": 0}, {"PG": 0, "NG": 0}, {"PG": 1, "NG": 1})
    return CellSpec(name, pins, arcs, states, DRIVER_SLEWS, DRIVER_LOADS)


def _predriver(name):
    return CellSpec(
        name,
        (Pin("A", "input"), Pin("EN", "input"),
         Pin("PG", "output", function="!(A & EN)"), Pin("NG", "output", function="!A & EN")),
        (Arc("A", "PG", "negative_unate", "combinational", ("rise", "fall"), {"EN": 1}),
         Arc("EN", "PG", "negative_unate", "combinational", ("rise", "fall"), {"A": 1}),
         Arc("A", "NG", "negative_unate", "combinational", ("rise", "fall"), {"EN": 1}),
         Arc("EN", "NG", "positive_unate", "combinational", ("rise", "fall"), {"A": 0})),
        ({"A": 0, "EN": 0}, {"A": 0, "EN": 1}, {"A": 1, "EN": 0}, {"A": 1, "EN": 1}))


CELLS = {
    "INV_X4": CellSpec(
        "INV_X4", (Pin("A", "input"), Pin("Y", "output", function="!A")),
        (Arc("A", "Y", "negative_unate", "combinational", ("rise", "fall")),),
        ({"A": 0}, {"A": 1})),
    "PREDRV": _predriver("PREDRV"),
    "PREDRV_X2": _predriver("PREDRV_X2"),
    "OUTDRV_S_4MA": _driver("OUTDRV_S_4MA"),
    "OUTDRV_T_4MA": _driver("OUTDRV_T_4MA"),
    "OUTDRV_S_16MA": _driver("OUTDRV_S_16MA"),
    "OUTDRV_T_16MA": _driver("OUTDRV_T_16MA"),
    "OUTDRV_S_30MA": _driver("OUTDRV_S_30MA"),
    "OUTDRV_T_30MA": _driver("OUTDRV_T_30MA"),
    "FILL2": CellSpec("FILL2", ()),
    "FILL3": CellSpec("FILL3", ()),
    "FILL4": CellSpec("FILL4", ()),
}
