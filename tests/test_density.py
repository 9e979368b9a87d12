# ----------------------------------------------------------------------------
# test_density.py: current density of the drawn drivers
# ----------------------------------------------------------------------------

import csv

import pytest

from folio.driver import density
from folio.driver.cells import DRIVERS, pad_cell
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
}


@pytest.fixture(scope="module", params=sorted(DRIVERS))
def gds(request, tmp_path_factory):
    name = request.param
    slices = DRIVERS[name]
    return Driver(name, slices["nmos"], slices["pmos"], KIT, pad_cell(name)).write(
        tmp_path_factory.mktemp(name))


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


def test_drivers_carry_their_rated_current(gds):
    result = density.measure(gds, SINK, SOURCE)
    assert result.failures == []
    kinds = {kind for kind in KINDS for item in result.items if kind in item.what}
    assert kinds == set(KINDS)
    for net in ("PAD", "VDD", "VSS"):
        assert any(item.what.startswith(f"{net} pin") for item in result.items)
    for net in ("VDD", "VSS"):
        assert any(item.what.startswith(f"{net} plate") for item in result.items)


def test_pad_cut_between_the_slices_fails(gds, tmp_path):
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
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    result = density.measure(cut, SINK, SOURCE)
    assert [item.what for item in result.failures] == ["PAD Metal2 1.50 um high between the slices"]


@pytest.mark.parametrize("kind", sorted(KINDS) + ["pin"])
def test_each_limit_just_inside_and_just_past(gds, kind):
    result = density.measure(gds, SINK, SOURCE)
    worst = max((item for item in result.items if kind in item.what), key=lambda item: item.share)
    for factor, passed in ((0.999, True), (1.001, False)):
        scale = factor / worst.share
        again = density.measure(gds, SINK * scale, SOURCE * scale)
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


def test_command_fails_past_a_limit(tmp_path, gds, capsys):
    path = values(tmp_path / "values.csv", [("outdrv_x_sink_vol", "tt", 80.0),
                                           ("outdrv_x_source_voh", "tt", 65.0)])
    assert density.main([str(path), f"CELL={gds}=x"]) == 1
    assert "FAIL CELL" in capsys.readouterr().out
    path = values(tmp_path / "values.csv", [("outdrv_x_sink_vol", "tt", SINK),
                                           ("outdrv_x_source_voh", "tt", SOURCE)])
    assert density.main([str(path), f"CELL={gds}=x"]) == 0
