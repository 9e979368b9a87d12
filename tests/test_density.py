# ----------------------------------------------------------------------------
# test_density.py: current density of the drawn drivers
# ----------------------------------------------------------------------------

import csv

import pytest

from folio.driver import density
from folio.driver.cells import CLASSES, DRIVERS, pad_cell
from folio.driver.cells import KINDS as CELL_KINDS
from folio.driver.outdrv import Driver
from folio.kit import Kit

KIT = Kit()
SINK, SOURCE = 8.07, 6.52

# the limit that each kind of item meets
KINDS = {
    "contacts":     density.CONTACT_MA,
    "Via1":         density.VIA1_MA,
    "Metal1 strap": density.METAL1_MA_PER_UM,
    "Metal2":       density.METAL2_MA_PER_UM,
    "ring Metal1":  density.METAL1_MA_PER_UM,
    "between the slices": density.METAL2_MA_PER_UM,
    "plate":        density.METAL2_MA_PER_UM,
    "along the pin": density.METAL2_MA_PER_UM,
}


# the 30 mA slices are stacked, the others stand side by side
STACKED = ["OUTDRV_S_30MA", "OUTDRV_T_30MA"]
SIDE_BY_SIDE = [name for name in sorted(DRIVERS) if name not in STACKED]


def build(name, folder):
    """(layout, rated sink, rated source) of a driver at its class's rated currents."""
    slices = DRIVERS[name]
    rated = CLASSES[CELL_KINDS[name][0]]["rated_ma"]
    path = Driver(name, slices["nmos"], slices["pmos"], KIT, pad_cell(name)).write(folder)
    return path, rated["nmos"], rated["pmos"]


@pytest.fixture(scope="module", params=sorted(DRIVERS))
def driver(request, tmp_path_factory):
    return build(request.param, tmp_path_factory.mktemp(request.param))


@pytest.fixture(scope="module")
def gds(driver):
    return driver[0]


def test_metal1_limit():
    assert density.metal1_limit(0.26) == pytest.approx(0.26)
    assert density.metal1_limit(0.36) == pytest.approx(0.36)
    assert density.metal1_limit(1.5) == pytest.approx(1.5)


def test_strap_current_by_hand():
    # four contacts feed 1 mA in from below, two vias take it out above the second
    assert density.strap_current([0, 1, 2, 3], [1.5, 2.5], 1.0) == pytest.approx(0.5)
    # vias beside every contact leave no current along the strap
    assert density.strap_current([0, 1], [0, 1], 1.0) == pytest.approx(0.5)
    with pytest.raises(density.DensityError):
        density.strap_current([0, 1], [], 1.0)


def test_drivers_carry_their_rated_current(driver):
    gds, sink, source = driver
    result = density.measure(gds, sink, source)
    assert result.failures == []
    kinds = {kind for kind in KINDS for item in result.items if kind in item.what}
    assert kinds == set(KINDS)
    # the VSS pin of stacked slices tops its column, which stands for the pin
    pins = ("PAD", "VDD") if gds.stem in STACKED else ("PAD", "VDD", "VSS")
    for net in pins:
        assert any(item.what.startswith(f"{net} pin") for item in result.items)
    for net in ("VDD", "VSS"):
        assert any(item.what.startswith(f"{net} plate") for item in result.items)
    if gds.stem in STACKED:
        assert any(item.what.startswith("VSS column") for item in result.items)


@pytest.mark.parametrize("name", SIDE_BY_SIDE)
def test_pad_cut_between_the_slices_fails(name, tmp_path):
    gds, sink, source = build(name, tmp_path)
    # PAD held to the 1.5 um bar along the pad edge between the slices carries 3 mA
    layout = density.db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*density.LAYERS["Metal2"])
    boxes = sorted((inst.bbox() for inst in top.each_inst()), key=lambda box: box.left)
    gap = density.db.Box(boxes[0].right, 1500, boxes[-1].left, 20000)
    metal = density.db.Region(top.shapes(index)) - density.db.Region(gap)
    top.shapes(index).clear()
    top.shapes(index).insert(metal)
    cut = tmp_path / "cut" / "cut.gds"
    cut.parent.mkdir()
    layout.write(str(cut))
    result = density.measure(cut, sink, source)
    item = next(item for item in result.items if "between the slices" in item.what)
    assert item.what == "PAD Metal2 1.50 um high between the slices"
    assert item.limit == pytest.approx(3.0)
    # the 4 mA class passes on the bar alone, the larger classes fail, here and along the pin
    along = next(item for item in result.items if "along the pin" in item.what)
    assert along.what.startswith("PAD Metal2 along the pin, 1.50 um high")
    expected = [] if max(sink, source) <= 3.0 else [item.what, along.what]
    assert sorted(failure.what for failure in result.failures) == sorted(expected)


@pytest.mark.parametrize("name", STACKED)
@pytest.mark.parametrize("net", ["PAD", "VSS"])
def test_narrowed_column_of_stacked_slices_fails(name, net, tmp_path):
    gds, sink, source = build(name, tmp_path)
    # a 1 um notch in the right edge of a column where it crosses the gap between the slices
    layout = density.db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*density.LAYERS["Metal2"])
    lower, upper = sorted((inst.bbox() for inst in top.each_inst()), key=lambda box: box.bottom)
    item = next(item for item in density.measure(gds, 1.0, 1.0).items
                if item.what.startswith(f"{net} column"))
    width = round(item.limit / density.METAL2_MA_PER_UM * 1000)
    metal = density.db.Region(top.shapes(index)).merged()

    def pieces(y):
        line = metal & density.db.Region(density.db.Box(lower.left, y - 1, upper.right, y + 1))
        return [piece.bbox() for piece in line.each()]

    y = min(range(lower.top + 50, upper.bottom - 49, 100), key=lambda y: sum(b.width() for b in pieces(y)))
    right = next(box.right for box in pieces(y) if box.width() == width)
    cut = density.db.Box(right - 1000, y - 200, right, y + 200)
    top.shapes(index).clear()
    top.shapes(index).insert(metal - density.db.Region(cut))
    narrowed = tmp_path / "narrowed.gds"
    layout.write(str(narrowed))
    again = density.measure(narrowed, sink, source)
    item = next(item for item in again.items if item.what.startswith(f"{net} column"))
    assert round(item.limit / density.METAL2_MA_PER_UM * 1000) == width - 1000
    assert item in again.failures


@pytest.mark.parametrize("kind", sorted(KINDS) + ["pin"])
def test_each_limit_just_inside_and_just_past(driver, kind):
    gds, sink, source = driver
    result = density.measure(gds, sink, source)
    worst = max((item for item in result.items if kind in item.what), key=lambda item: item.share)
    for factor, passed in ((0.999, True), (1.001, False)):
        scale = factor / worst.share
        again = density.measure(gds, sink * scale, source * scale)
        item = next(item for item in again.items if item.what == worst.what)
        assert item.passed == passed, (worst.what, factor)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_item_in_either_order(order):
    items = [density.Item("a", 1.0, 2.0), density.Item("b", 1.5, 2.0)][::order]
    assert density.Result("X", items).worst.what == "b"


def test_missing_layout_and_current_fail(tmp_path, gds):
    with pytest.raises(density.DensityError, match="not found"):
        density.measure(tmp_path / "none.gds", SINK, SOURCE)
    for sink in (None, 0, -1.0, True):
        with pytest.raises(density.DensityError, match="rated sink"):
            density.measure(gds, sink, SOURCE)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(density.DensityError, match="not readable"):
        density.measure(garbled, SINK, SOURCE)


def values(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in rows:
            writer.writerow([row, where, value, "mA", "extracted"])
    return path


def test_rated_currents_from_the_values_table(tmp_path):
    path = values(tmp_path / "values.csv", [("outdrv_s_sink_vol", "tt", 8.07),
                                           ("outdrv_s_source_voh", "tt", 6.52),
                                           ("outdrv_s_sink_vol", "ss", 4.92)])
    assert density.rated_currents(path, "OUTDRV_S_16MA", "s") == (8.07, 6.52)
    with pytest.raises(density.DensityError, match="outdrv_t_sink_vol at tt"):
        density.rated_currents(path, "OUTDRV_T_16MA", "t")
    with pytest.raises(density.DensityError, match="not found"):
        density.rated_currents(tmp_path / "none.csv", "OUTDRV_S_16MA", "s")
    garbled = values(tmp_path / "garbled.csv", [("outdrv_s_sink_vol", "tt", "many")])
    with pytest.raises(density.DensityError, match="not a number"):
        density.rated_currents(garbled, "OUTDRV_S_16MA", "s")


def test_command_fails_past_a_limit(tmp_path, driver, capsys):
    gds, sink, source = driver
    path = values(tmp_path / "values.csv", [("outdrv_x_sink_vol", "tt", 80.0),
                                           ("outdrv_x_source_voh", "tt", 65.0)])
    assert density.main([str(path), f"CELL={gds}=x"]) == 1
    assert "FAIL CELL" in capsys.readouterr().out
    path = values(tmp_path / "values.csv", [("outdrv_x_sink_vol", "tt", sink),
                                           ("outdrv_x_source_voh", "tt", source)])
    assert density.main([str(path), f"CELL={gds}=x"]) == 0


def test_along_the_pin_by_hand():
    # PAD 4 um high and 20 um long; the NMOS feeds 8 mA evenly over its first 10 um,
    # the PMOS 4 mA over the last 10 um. Tapped at the far end, the whole 8 mA crosses
    # x = 10 um, against 4 um x 2 mA/um = 8 mA.
    pin = density.db.Box(0, 0, 20000, 1000)
    metal = density.db.Region(density.db.Box(0, 0, 20000, 4000))
    item = density.along_pin(pin, metal, [(8.0, 0, 10000), (4.0, 10000, 20000)], 0.001)
    assert item.current == pytest.approx(8.0) and item.limit == pytest.approx(8.0)
    # a 3 um neck past the NMOS carries the same 8 mA against 6 mA
    metal -= density.db.Region(density.db.Box(12000, 3000, 14000, 4000))
    item = density.along_pin(pin, metal, [(8.0, 0, 10000), (4.0, 10000, 20000)], 0.001)
    assert item.limit == pytest.approx(6.0) and not item.passed
    assert "3.00 um high" in item.what
    with pytest.raises(density.DensityError):
        density.along_pin(pin, metal, [(8.0, 10000, 10000)], 0.001)


@pytest.mark.parametrize("name", STACKED)
def test_stacked_pad_bar_cut_to_the_pin_fails(name, tmp_path):
    # PAD held to the 1.5 um of its pin between the NMOS drain plate and the PAD column
    gds, sink, source = build(name, tmp_path)
    layout = density.db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*density.LAYERS["Metal2"])
    nmos = next(inst.bbox() for inst in top.each_inst() if inst.cell.name.endswith("__nmos0"))
    cut = density.db.Box(nmos.right - 1000, 1500, nmos.right, nmos.bottom + 3000)
    metal = density.db.Region(top.shapes(index)).merged()
    top.shapes(index).clear()
    top.shapes(index).insert(metal - density.db.Region(cut))
    path = tmp_path / "cut" / "cut.gds"
    path.parent.mkdir()
    layout.write(str(path))
    result = density.measure(path, sink, source)
    item = next(item for item in result.items if "along the pin" in item.what)
    assert "1.50 um high" in item.what and item in result.failures
