# ----------------------------------------------------------------------------
# test_slice.py: slice input checks and driver fit
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as db
import pytest

from folio.kit import Kit
from folio.driver.cells import DRIVERS, STYLES
from folio.driver.outdrv import EDGE_MARGIN, Driver
from folio.driver.slice import (RuleError, SliceDrawer, SliceSpec, Rules, check_spec, finger_span, nm,
                                row_plan)

KIT = Kit()

NMOS = SliceSpec("nmos", W=8.0, w=2.0, d=1.0, S=0.11, G0=2.0, G1=1.24, L=0.6)
PMOS = replace(NMOS, device="pmos")


def passes(spec):
    check_spec(spec, KIT)


def fails(spec, rule):
    with pytest.raises(RuleError, match=rule):
        check_spec(spec, KIT)


# ----------------------------------------------------------------------------
# Kit rules and the paper's rules, just inside and just past
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, rule, inside, past", [
    ("nmos", "Gat.a3", 0.45, 0.445),
    ("pmos", "Gat.a4", 0.40, 0.395),
])
def test_gate_length(device, rule, inside, past):
    spec = replace(NMOS, device=device)
    passes(replace(spec, L=inside, G0=2.0))
    fails(replace(spec, L=past), rule)


def test_finger_width_holds_a_contact():
    fails(replace(NMOS, w=0.295, W=0.59), "Cnt.c")
    with pytest.raises(RuleError) as error:
        check_spec(replace(NMOS, w=0.30, W=0.60), KIT)
    assert "Cnt.c" not in str(error.value)


def test_finger_width_holds_a_via():
    passes(replace(NMOS, w=0.64, W=2.56))
    fails(replace(NMOS, w=0.635, W=2.54), "V1.a")


@pytest.mark.parametrize("device, rule", [("nmos", "LU.b"), ("pmos", "LU.a")])
def test_latch_up_reach(device, rule):
    # w/2 + G0 = 20.0 um is the shorter way out of a 24-finger row
    spec = replace(NMOS, device=device, w=30.0, W=720.0, G0=5.0)
    passes(spec)
    fails(replace(spec, G0=5.005), rule)


def test_ballast_floor():
    passes(replace(NMOS, d=1.0))
    fails(replace(NMOS, d=0.995), "ballast floor")


def test_source_contact_space():
    passes(replace(NMOS, S=0.11))
    fails(replace(NMOS, S=0.105), "Cnt.f")


def test_guard_ring_spacing():
    passes(replace(NMOS, G1=1.24))
    fails(replace(NMOS, G1=1.235), r"NW.e1 \+ NW.f1")


def test_g0_rule():
    passes(replace(NMOS, G0=1.715))
    fails(replace(NMOS, G0=1.71), "G0 rule")
    fails(replace(NMOS, d=1.5, G0=2.205), "G0 rule")


def test_grid():
    passes(replace(NMOS, S=0.115))
    fails(replace(NMOS, S=0.112), "grid")
    fails(replace(NMOS, G0=-2.0), "grid")


def test_finger_count():
    passes(replace(NMOS, W=8.0))
    fails(replace(NMOS, W=4.0), "at least 4 fingers")
    fails(replace(NMOS, W=2.0), "even")
    fails(replace(NMOS, W=6.0), "even")
    fails(replace(NMOS, W=8.005), "multiple of w")


def test_unknown_device():
    fails(replace(NMOS, device="npn"), "device")


# ----------------------------------------------------------------------------
# Tap islands
# ----------------------------------------------------------------------------

ISLANDS = replace(NMOS, group=2, G0=2.1)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_island_g0_rule(device):
    # the island contact serves the source at 0.40 + 0.09 um from the gate
    spec = replace(ISLANDS, device=device)
    passes(replace(spec, G0=2.095))
    fails(replace(spec, G0=2.09), "G0 rule: .* island contact = 2.090 um")


def test_island_group_size():
    passes(replace(ISLANDS, W=16.0, group=4))
    fails(replace(ISLANDS, W=16.0, group=8), "no place for a tap island")
    fails(replace(ISLANDS, W=16.0, group=6), "not whole groups of 6")
    fails(replace(ISLANDS, W=16.0, group=3), "even count")
    fails(replace(ISLANDS, W=16.0, group=0), "even count")
    fails(replace(ISLANDS, W=16.0, group=2.0), "even count")


def test_island_implant_area():
    # 0.34 um of pSD by w + 0.06 um must hold 0.25 um2
    passes(replace(ISLANDS, w=0.68, W=2.72))
    fails(replace(ISLANDS, w=0.675, W=2.7), "pSD.k")
    passes(replace(ISLANDS, device="pmos", w=0.675, W=2.7))


@pytest.mark.parametrize("group, islands", [(2, 3), (4, 1)])
def test_island_plan(group, islands):
    rules = Rules(KIT)
    plan = row_plan(replace(ISLANDS, W=16.0, group=group), rules)
    assert len(plan.islands) == islands
    assert len(plan.gates) == 8 and len(plan.drains) == 4
    assert len(plan.sources) == 5 - islands
    assert plan.served == [490]
    for left, right, contact in plan.islands:
        assert right - left == 340 and contact - left == 90
        # a 0.40 um source strip on each side of the island
        assert any(gate[1] == left - 400 for gate in plan.gates)
        assert any(gate[0] == right + 400 for gate in plan.gates)


def test_plain_plan_has_no_island():
    plan = row_plan(NMOS, Rules(KIT))
    assert plan.islands == [] and plan.served == []
    assert plan.reach == 1710


@pytest.mark.parametrize("spec", [NMOS, replace(PMOS, W=36.0, w=3.0, d=1.5, S=0.2, G0=2.5),
                                  replace(ISLANDS, device="pmos", W=24.0, group=4)])
def test_planned_span_is_drawn(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = SliceDrawer(spec, KIT).draw(layout, layout.create_cell("SPAN"))
    assert geometry.activ.width() == finger_span(spec, Rules(KIT))


# ----------------------------------------------------------------------------
# Fit in the pad cell
# ----------------------------------------------------------------------------

# twelve fingers of 2 um in each slice stand side by side in the pad width
FIT_NMOS = replace(NMOS, W=24.0)
FIT_PMOS = replace(PMOS, W=24.0)


def side_by_side(nmos):
    """Width of both slices and the gap between them, from the driver that holds them."""
    driver = Driver("FIT", nmos, FIT_PMOS, KIT)
    driver.build()
    return driver.placed["pmos"].right - driver.placed["nmos"].left


def test_width_fit():
    spare = nm(80.0) - 2 * EDGE_MARGIN - side_by_side(FIT_NMOS)
    assert spare > 0 and spare % 10 == 0
    inside = replace(FIT_NMOS, G1=round(FIT_NMOS.G1 + spare / 2000, 3))
    assert side_by_side(inside) == nm(80.0) - 2 * EDGE_MARGIN
    past = replace(inside, G1=round(inside.G1 + 0.005, 3))
    with pytest.raises(RuleError, match="do not fit"):
        Driver("FIT", past, FIT_PMOS, KIT).build()


# small rated currents keep the slices at the edge margin, so the height grows with G0
SMALL = {"nmos": 1.0, "pmos": 1.0}


def test_height_fit():
    driver = Driver("FIT", FIT_NMOS, FIT_PMOS, KIT, rated=SMALL)
    driver.build()
    spare = nm(180.0) - driver.outline.height()
    assert spare > 0 and spare % 10 == 0

    def grown(step):
        return [replace(spec, G0=round(spec.G0 + step, 3)) for spec in (FIT_NMOS, FIT_PMOS)]

    driver = Driver("FIT", *grown(spare / 2000), KIT, rated=SMALL)
    driver.build()
    assert driver.outline.height() == nm(180.0)
    with pytest.raises(RuleError, match="height"):
        Driver("FIT", *grown(spare / 2000 + 0.005), KIT, rated=SMALL).build()


def test_outline_is_the_pad_width():
    driver = Driver("FIT", FIT_NMOS, FIT_PMOS, KIT)
    driver.build()
    assert driver.outline.width() == nm(KIT.macro_size("sg13g2_IOPadOut16mA")[0])


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

# 44 fingers of 5.25 um, the least W of the 30 mA PMOS, need 86.7 um in one row
FOLD_PMOS = SliceSpec("pmos", W=231.0, w=5.25, **STYLES["S"])


def stacked_fits(steps):
    """Whether OUTDRV_S_30MA builds with its PMOS G1 grown by steps of 5 nm."""
    slices = DRIVERS["OUTDRV_S_30MA"]
    pmos = replace(slices["pmos"], G1=round(slices["pmos"].G1 + 0.005 * steps, 3))
    try:
        Driver("FIT", slices["nmos"], pmos, KIT, "sg13g2_IOPadOut30mA").build()
    except RuleError as error:
        assert "do not fit" in str(error)
        return False
    return True


def test_slice_just_fitting_stands_in_one_row():
    # the widest PMOS row of the stacked 30 mA driver, by bisection over 5 nm steps
    low, high = 0, 2000
    assert stacked_fits(low) and not stacked_fits(high)
    for _ in range(12):
        middle = (low + high) // 2
        low, high = (middle, high) if stacked_fits(middle) else (low, middle)
    assert high == low + 1
    assert stacked_fits(low) and not stacked_fits(low + 1)


def test_slice_needing_a_fold_is_refused_with_its_area():
    with pytest.raises(RuleError, match="slice area"):
        Driver("FOLD", DRIVERS["OUTDRV_S_30MA"]["nmos"], FOLD_PMOS, KIT,
               "sg13g2_IOPadOut30mA").build()


@pytest.mark.xfail(strict=True, reason="library:driver:folding: a slice wider than the pad "
                   "cell is refused, not folded into rows of fingers")
def test_slice_needing_a_fold_is_folded():
    driver = Driver("FOLD", DRIVERS["OUTDRV_S_30MA"]["nmos"], FOLD_PMOS, KIT, "sg13g2_IOPadOut30mA")
    driver.build()
    rows = [inst for inst in driver.top.each_inst() if "__pmos" in inst.cell.name]
    assert len(rows) == 2
