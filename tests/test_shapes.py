# ----------------------------------------------------------------------------
# test_shapes.py: least-height shape search
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from folio.driver import shapes
from folio.driver.cells import DRIVERS, pad_cell
from folio.driver.comb import comb_acceptor
from folio.driver.outdrv import EDGE_MARGIN, Driver
from folio.driver.slice import SliceSpec
from folio.kit import Kit

KIT = Kit()
GAP = 620
PAD = (80000, 180000)
SPEC = SliceSpec("nmos", W=8.0, w=2.0, d=1.0, S=0.11, G0=2.0, G1=1.24, L=0.6)


def shape(width, height, fingers=4, islands=0, device="nmos"):
    spec = replace(SPEC, device=device, W=2.0 * fingers)
    return shapes.Slice(spec, width, height, islands)


def test_finger_counts_lie_on_the_grid():
    assert shapes.finger_counts(42.0, 5, 300)[:8] == [2, 4, 6, 8, 10, 12, 14, 16]
    assert 18 not in shapes.finger_counts(42.0, 5, 300)
    assert all(42000 // n % 5 == 0 and 42000 % n == 0 for n in shapes.finger_counts(42.0, 5, 300))


def test_pair_just_fits_side_by_side():
    room = PAD[0] - 2 * EDGE_MARGIN - GAP
    pair = shapes.arrange(shape(30000, 13000), shape(room - 30000, 12000), *PAD, GAP)
    assert pair.arrangement == "side by side" and pair.height == 13000 + 2 * EDGE_MARGIN
    pair = shapes.arrange(shape(30000, 13000), shape(room - 29995, 12000), *PAD, GAP)
    assert pair.arrangement == "stacked"
    assert pair.height == 13000 + GAP + 12000 + 2 * EDGE_MARGIN


def test_pair_past_the_pad_fails():
    wide = PAD[0] - 2 * EDGE_MARGIN
    assert shapes.arrange(shape(wide, 1000), shape(wide, 1000), *PAD, GAP) is not None
    assert shapes.arrange(shape(wide + 5, 1000), shape(wide, 1000), *PAD, GAP) is None
    with pytest.raises(shapes.ShapeError, match="no pair of slices fits"):
        shapes.least_height([shape(wide + 5, 1000)], [shape(1000, 1000)], *PAD, GAP)


@pytest.mark.parametrize("order", [1, -1])
def test_least_height_in_either_order(order):
    nmos = [shape(20000, 14000), shape(24000, 13000)][::order]
    pmos = [shape(40000, 12000, device="pmos")]
    pair, refused = shapes.least_height(nmos, pmos, *PAD, GAP)
    assert pair.nmos.height == 13000 and refused == []


@pytest.mark.parametrize("order", [1, -1])
def test_most_islands_break_a_tie_in_either_order(order):
    nmos = [shape(24000, 13000, islands=4), shape(22000, 13000, islands=2)][::order]
    pmos = [shape(40000, 12000, device="pmos")]
    pair, _ = shapes.least_height(nmos, pmos, *PAD, GAP)
    assert pair.nmos.islands == 4


def test_refused_pair_gives_way_to_the_next():
    nmos = [shape(20000, 14000), shape(24000, 13000)]
    pmos = [shape(40000, 12000, device="pmos")]
    pair, refused = shapes.least_height(nmos, pmos, *PAD, GAP,
                                        lambda pair: "comb" if pair.nmos.height == 13000 else None)
    assert pair.nmos.height == 14000 and refused[0][1] == "comb"
    with pytest.raises(shapes.ShapeError, match="refused"):
        shapes.least_height(nmos, pmos, *PAD, GAP, lambda pair: "comb")


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_in_either_order(order):
    found = shapes.least_area([shape(20000, 14000), shape(24000, 11000)][::order], PAD[0])
    assert found.area == 24000 * 11000
    with pytest.raises(shapes.ShapeError):
        shapes.least_area([shape(PAD[0], 1000)], PAD[0])


def test_density_limits_the_finger_width():
    # 4 fingers of 10.5 um take 4.05 mA in a drain column, past a 1 um Metal2 stripe
    found = shapes.slice_shapes(DRIVERS["OUTDRV_S_16MA"]["nmos"], KIT, 8.1)
    counts = {shape.spec.fingers for shape in found}
    assert 4 not in counts and 10 in counts
    assert 4 in {shape.spec.fingers for shape in shapes.slice_shapes(
        DRIVERS["OUTDRV_S_16MA"]["nmos"], KIT, 3.9)}


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_cell_table_holds_the_searched_shapes(name):
    pair, _, _ = shapes.search(name, KIT, comb_acceptor(KIT, pad=pad_cell(name)))
    # the 30 mA pairs that fit side by side all carry a PMOS comb past 50 ohm
    assert pair.arrangement == ("stacked" if name.endswith("_30MA") else "side by side")
    # the search ranks by the height of the drawn driver, plates and bars grown
    driver = Driver(name, pair.nmos.spec, pair.pmos.spec, KIT, pad_cell(name))
    driver.build()
    assert pair.height == driver.outline.height()
    for kind in ("nmos", "pmos"):
        assert getattr(pair, kind).spec == DRIVERS[name][kind], kind
