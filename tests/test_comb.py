# ----------------------------------------------------------------------------
# test_comb.py: gate comb resistance against hand sums
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from folio.driver import comb
from folio.driver.cells import DRIVERS, pad_cell
from folio.driver.outdrv import Driver
from folio.kit import LAYERS, Kit, KitError

ROOT = Path(__file__).resolve().parents[1]
KIT = Kit()
FIGURES = comb.kit_figures(KIT)

L = 0.6                 # gate length, um
CUT = 0.16              # contact and via size, um (Via1 is 0.19)


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def finger(layout, cell, x, channel, ends):
    """One vertical gate at x: Activ over [0, channel], poly from -1.5 to channel + 1.5 um,
    and at each end in ends ("top", "bottom") a contact, a Metal1 pad and a Via1 stacked
    on the poly centre line."""
    shapes = {name: cell.shapes(layout.layer(*LAYERS[name]))
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1")}
    shapes["Activ"].insert(box(x - 1.0, 0, x + L + 1.0, channel))
    shapes["GatPoly"].insert(box(x, -1.5, x + L, channel + 1.5))
    centre = x + L / 2
    for end in ends:
        y = channel + 1.0 if end == "top" else -1.0
        shapes["Cont"].insert(box(centre - CUT / 2, y - CUT / 2, centre + CUT / 2, y + CUT / 2))
        shapes["Metal1"].insert(box(centre - 0.15, y - 0.15, centre + 0.15, y + 0.15))
        shapes["Via1"].insert(box(centre - 0.095, y - 0.095, centre + 0.095, y + 0.095))


def layout_with(*fingers):
    """Fingers under one Metal2 plate over all their vias, which is the NG pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("COMB")
    for x, channel, ends in fingers:
        finger(layout, top, x, channel, ends)
    pin = box(-2.0, -2.0, 30.0, 12.0)
    top.shapes(layout.layer(*LAYERS["Metal2"])).insert(pin)
    top.shapes(layout.layer(*LAYERS["Metal2.pin"])).insert(pin)
    top.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(db.Text("NG", db.Trans(pin.center())))
    return layout, top


def hand(distance):
    """Via1, contact and the poly from the cut centre over a distance in um."""
    return FIGURES.via1 + FIGURES.cont + FIGURES.poly * distance / L


# ----------------------------------------------------------------------------
# hand sums
# ----------------------------------------------------------------------------

def test_kit_figures():
    assert FIGURES.poly == 7.0
    assert (FIGURES.cont, FIGURES.via1) == (22.0, 20.0)
    assert FIGURES.metal1 == pytest.approx(0.135) and FIGURES.metal2 == pytest.approx(0.103)


def test_one_end_is_its_far_end():
    layout, top = layout_with((0.0, 4.0, ("top",)))
    result = comb.comb(layout, top, "NG", FIGURES)
    # the cut 1.0 um above the channel, the far end 5.0 um from it
    assert result.farthest_ohm == pytest.approx(hand(5.0), rel=0.01)
    assert result.nearest_ohm == pytest.approx(hand(1.0), rel=0.05)
    assert result.farthest_at == (0.3, 0.0)


def test_both_ends_meet_in_the_middle():
    layout, top = layout_with((0.0, 4.0, ("top", "bottom")))
    result = comb.comb(layout, top, "NG", FIGURES)
    # two equal paths of 3.0 um in parallel
    assert result.farthest_ohm == pytest.approx(hand(3.0) / 2, rel=0.01)
    assert result.farthest_at == (0.3, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_longer_finger_is_the_farthest_in_either_order(order):
    fingers = [(0.0, 4.0, ("top",)), (5.0, 6.0, ("top",))][::order]
    layout, top = layout_with(*fingers)
    result = comb.comb(layout, top, "NG", FIGURES)
    assert result.gates == 2
    assert result.farthest_ohm == pytest.approx(hand(7.0), rel=0.01)
    assert result.farthest_at == (5.3, 0.0)


def test_limit_just_inside_and_just_past(tmp_path):
    layout, top = layout_with((0.0, 4.0, ("top",)))
    path = tmp_path / "COMB.gds"
    layout.write(str(path))
    value = comb.comb(layout, top, "NG", FIGURES).farthest_ohm
    results, failures = comb.check([path], FIGURES, limit=value + 0.05, pins=("NG",))
    assert failures == []
    results, failures = comb.check([path], FIGURES, limit=value - 0.05, pins=("NG",))
    assert len(failures) == 1 and "COMB NG" in failures[0]


# ----------------------------------------------------------------------------
# drivers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_drivers_keep_their_combs_within_the_limit(name):
    slices = DRIVERS[name]
    driver = Driver(name, slices["nmos"], slices["pmos"], KIT, pad_cell(name))
    layout = driver.build()
    for label in comb.GATE_PINS:
        result = comb.comb(layout, driver.top, label, FIGURES)
        assert result.farthest_ohm < comb.LIMIT_OHM, label
        assert result.gates == slices["nmos" if label == "NG" else "pmos"].fingers


# ----------------------------------------------------------------------------
# bad inputs
# ----------------------------------------------------------------------------

def test_missing_label_fails():
    layout, top = layout_with((0.0, 4.0, ("top",)))
    with pytest.raises(comb.CombError, match="0 PG labels"):
        comb.comb(layout, top, "PG", FIGURES)


def test_label_off_its_pin_fails():
    layout, top = layout_with((0.0, 4.0, ("top",)))
    top.shapes(layout.layer(*LAYERS["Metal2.pin"])).clear()
    with pytest.raises(comb.CombError, match="no Metal2 pin shape"):
        comb.comb(layout, top, "NG", FIGURES)


def test_net_without_gates_fails():
    layout, top = layout_with((0.0, 4.0, ("top",)))
    top.shapes(layout.layer(*LAYERS["Cont"])).clear()
    with pytest.raises(comb.CombError, match="reaches no GatPoly"):
        comb.comb(layout, top, "NG", FIGURES)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(comb.CombError, match="not found"):
        comb.read_layout(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(comb.CombError, match="not readable"):
        comb.read_layout(garbled)


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert comb.main([str(tmp_path / "none.gds")]) == 1
    assert "not found" in capsys.readouterr().err


def test_wrong_kit_fails():
    with pytest.raises(KitError):
        comb.kit_figures(Kit("nokit"))


# ----------------------------------------------------------------------------
# the bench's comb parameters
# ----------------------------------------------------------------------------

def results(value):
    return {"OUTDRV_S_16MA/PG": comb.CombResult("PG", 24, value, 7.9, (0.0, 0.0))}


def deck(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(f"TITLE\n.param route_block = 120\n{text}\n.end\n")
    return path


def test_deck_param_names():
    assert comb.deck_param("OUTDRV_T_16MA", "NG") == "comb_t16_ng"
    assert comb.deck_param("OUTDRV_S_4MA", "PG") == "comb_s4_pg"
    assert comb.deck_param("OUTDRV_T_30MA", "PG") == "comb_t30_pg"
    with pytest.raises(comb.CombError):
        comb.deck_param("PREDRV", "PG")


def test_deck_value_just_inside_and_just_past(tmp_path):
    assert comb.deck_misses(deck(tmp_path, ".param comb_s16_pg = 24.9"), results(24.85)) == []
    assert comb.deck_misses(deck(tmp_path, ".param comb_s16_pg = 24.9"), results(24.9)) == []
    misses = comb.deck_misses(deck(tmp_path, ".param comb_s16_pg = 24.9"), results(24.91))
    assert len(misses) == 1 and "below the 25.0 ohm" in misses[0]


def test_deck_without_the_param_or_garbled_fails(tmp_path):
    assert "no .param comb_s16_pg" in comb.deck_misses(deck(tmp_path, ""), results(20.0))[0]
    with pytest.raises(comb.CombError, match="not a number"):
        comb.deck_misses(deck(tmp_path, ".param comb_s16_pg = many"), results(20.0))
    with pytest.raises(comb.CombError, match="not found"):
        comb.deck_misses(tmp_path / "none.sp", results(20.0))


# the bench of each driver's predriver, which holds its comb parameters
BENCHES = {"4MA": "benches/predrv_bbm.sp", "16MA": "benches/predrv_bbm.sp",
           "30MA": "benches/predrv_x2_bbm.sp"}


def test_every_driver_has_a_bench():
    assert {name.rsplit("_", 1)[-1] for name in DRIVERS} == set(BENCHES)


@pytest.mark.parametrize("klass", sorted(BENCHES))
def test_committed_bench_covers_the_drivers(tmp_path, klass):
    paths = []
    for name, slices in sorted(DRIVERS.items()):
        if name.endswith(f"_{klass}"):
            driver = Driver(name, slices["nmos"], slices["pmos"], KIT, pad_cell(name))
            paths.append(driver.write(tmp_path))
    found, failures = comb.check(paths, FIGURES)
    assert failures == []
    assert comb.deck_misses(ROOT / BENCHES[klass], found) == []


# ----------------------------------------------------------------------------
# metal in the path, and the limit itself
# ----------------------------------------------------------------------------

def wired(length):
    """One 4 um gate fed from its top end through a 0.5 um Metal1 strip and a 0.5 um
    Metal2 strip, each running length um, to a 0.5 x 0.5 um pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("WIRED")

    def shapes(name):
        return top.shapes(layout.layer(*LAYERS[name]))

    shapes("Activ").insert(box(-1.0, 0, 1.6, 4.0))
    shapes("GatPoly").insert(box(0, -0.2, 0.6, 5.3))
    shapes("Cont").insert(box(0.22, 4.92, 0.38, 5.08))
    # Metal1 from the contact to a Via1 length um to the right, Metal2 on to the pin
    shapes("Metal1").insert(box(0.05, 4.75, 0.3 + length + 0.25, 5.25))
    via = 0.3 + length
    shapes("Via1").insert(box(via - 0.095, 4.905, via + 0.095, 5.095))
    shapes("Metal2").insert(box(via - 0.25, 4.75, via + length + 0.5, 5.25))
    pin = box(via + length, 4.75, via + length + 0.5, 5.25)
    shapes("Metal2.pin").insert(pin)
    shapes("Metal2.text").insert(db.Text("NG", db.Trans(pin.center())))
    return layout, top


def test_metal_strips_by_hand():
    layout, top = wired(10.0)
    result = comb.comb(layout, top, "NG", FIGURES)
    # 20 squares of each metal between the cut centres and the pin's edge
    metal = 20 * FIGURES.metal1 + 20 * FIGURES.metal2
    assert result.farthest_ohm == pytest.approx(hand(5.0) + metal, rel=0.01)
    shorter, _ = wired(5.0)
    assert comb.comb(shorter, shorter.top_cell(), "NG", FIGURES).farthest_ohm == \
        pytest.approx(hand(5.0) + metal / 2, rel=0.01)


def test_default_limit_just_inside_and_just_past(tmp_path):
    # a gate fed from both ends reaches 50 ohm at its middle near a 7.94 um channel
    paths = {}
    for channel in (7.8, 8.1):
        layout, top = layout_with((0.0, channel, ("top", "bottom")))
        paths[channel] = tmp_path / f"gate_{channel}.gds"
        layout.write(str(paths[channel]))
    found, failures = comb.check([paths[7.8]], FIGURES, pins=("NG",))
    assert failures == [] and 49.0 < found["COMB/NG"].farthest_ohm < 50.0
    found, failures = comb.check([paths[8.1]], FIGURES, pins=("NG",))
    assert len(failures) == 1 and 50.0 < found["COMB/NG"].farthest_ohm < 51.0
