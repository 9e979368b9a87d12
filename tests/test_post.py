# ----------------------------------------------------------------------------
# test_post.py: the pass after lclayout
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.logic import lclayout_run
from folio.logic.post import (SCRATCH_PSD, PassError, drop_close_vias, fill_same_net_gaps, finish,
                              fix_area)
from folio.logic.row import row

KIT = Kit()
ROW = row(KIT)
CASES = Path(__file__).parent / "cases/lclayout"


def blank(sites=4, height=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CELL")
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(
        db.Box(0, 0, sites * ROW.width, height or ROW.height))
    return layout, cell


def draw(layout, cell, name, *boxes):
    layer = layout.layer(*LAYERS[name]) if isinstance(name, str) else layout.layer(*name)
    for box in boxes:
        cell.shapes(layer).insert(box)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


# ----------------------------------------------------------------------------
# row features
# ----------------------------------------------------------------------------

def test_row_features_of_an_empty_cell():
    layout, cell = blank(4)
    draw(layout, cell, "Metal2.text")
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Text("VSS", 500, 500))

    assert finish(layout, cell, KIT) == 4
    width = 4 * ROW.width
    assert region(layout, cell, "NWell").bbox() == db.Box(-ROW.well_overhang, ROW.well_bottom,
                                                          width + ROW.well_overhang, ROW.well_top)
    assert region(layout, cell, "ThickGateOx").bbox() == db.Box(
        -ROW.tgo_overhang, -ROW.tgo_margin, width + ROW.tgo_overhang, ROW.height + ROW.tgo_margin)
    taps = region(layout, cell, "Activ").merged()
    assert taps.count() == 2
    assert all(box.left == 0 and box.right == width
               for box in (polygon.bbox() for polygon in taps.each()))
    # a contact in every site, edge sites included
    assert region(layout, cell, "Cont").count() == 2 * 4
    ptap = db.Box(-ROW.psd_overhang, ROW.psd_low[0], width + ROW.psd_overhang, ROW.psd_low[1])
    below = db.Region(db.Box(-width, -ROW.height, 2 * width, ROW.psd_high[0]))
    assert ((region(layout, cell, "pSD") & below) ^ db.Region(ptap)).is_empty()
    assert layout.find_layer(*SCRATCH_PSD) is None
    texts = [shape for shape in cell.shapes(layout.layer(*LAYERS["Activ"])).each() if shape.is_text()]
    assert texts == []


def test_p_diffusion_gets_the_band_and_the_mark_goes():
    layout, cell = blank(4)
    pmos = db.Box(ROW.edge, ROW.height - ROW.transistor_offset - 1000, 1500,
                  ROW.height - ROW.transistor_offset)
    draw(layout, cell, "Activ", pmos)
    draw(layout, cell, SCRATCH_PSD, pmos)

    finish(layout, cell, KIT)
    psd = region(layout, cell, "pSD").merged()
    assert (db.Region(pmos) - psd).is_empty()
    assert layout.find_layer(*SCRATCH_PSD) is None


@pytest.mark.parametrize("box, message", [
    (db.Box(0, 0, 4 * 480 + 5, 7560), "not a whole number"),
    (db.Box(0, 0, 4 * 480, 7000), "not a row cell"),
    (db.Box(5, 0, 4 * 480 + 5, 7560), "not a row cell"),
])
def test_cell_outside_the_row_template(box, message):
    layout = db.Layout()
    cell = layout.create_cell("CELL")
    draw(layout, cell, "prBoundary", box)
    with pytest.raises(PassError, match=message):
        finish(layout, cell, KIT)


def test_p_diffusion_outside_the_bands():
    layout, cell = blank(4)
    low = db.Box(ROW.edge, 1000, 1500, 2000)
    draw(layout, cell, "Activ", low)
    draw(layout, cell, SCRATCH_PSD, low)
    with pytest.raises(PassError, match="outside the pSD bands"):
        finish(layout, cell, KIT)


@pytest.mark.parametrize("gap, refused", [(ROW.psd_space - 5, True), (ROW.psd_space, False)])
def test_n_diffusion_near_the_pmos_band(gap, refused):
    layout, cell = blank(4)
    top = ROW.psd_high[0] - gap
    draw(layout, cell, "Activ", db.Box(ROW.edge, top - 1000, 1500, top))
    if refused:
        with pytest.raises(PassError, match="within pSD.d"):
            finish(layout, cell, KIT)
    else:
        finish(layout, cell, KIT)


# ----------------------------------------------------------------------------
# metal fixes
# ----------------------------------------------------------------------------

def test_small_metal_grows_along_its_length():
    layout, cell = blank(4)
    draw(layout, cell, "Metal2", db.Box(700, 3000, 900, 3290))
    limit = db.Box(0, 0, 4 * ROW.width, ROW.height)

    assert fix_area(layout, cell, "Metal2", 144000, 210, limit, ROW.grid) == 1
    grown = region(layout, cell, "Metal2").merged()
    assert grown.count() == 1
    box = next(grown.each()).bbox()
    assert box.width() == 200 and box.area() >= 144000


def test_small_metal_boxed_in_fails():
    layout, cell = blank(4)
    draw(layout, cell, "Metal2", db.Box(700, 3000, 900, 3290),
         db.Box(500, 3290 + 100, 1100, 3800), db.Box(500, 2500, 1100, 3000 - 100))
    limit = db.Box(0, 0, 4 * ROW.width, ROW.height)
    with pytest.raises(PassError, match="cannot grow"):
        fix_area(layout, cell, "Metal2", 144000, 210, limit, ROW.grid)


def test_same_net_gap_is_filled_and_other_nets_are_left():
    layout, cell = blank(4)
    # two Metal1 pads 100 nm apart, joined by Via1 and Metal2
    draw(layout, cell, "Metal1", db.Box(400, 1000, 700, 1300), db.Box(400, 1400, 700, 1700))
    draw(layout, cell, "Via1", db.Box(455, 1055, 645, 1245), db.Box(455, 1455, 645, 1645))
    draw(layout, cell, "Metal2", db.Box(450, 1050, 650, 1650))
    # a lone pad of another net 100 nm from a third one
    draw(layout, cell, "Metal1", db.Box(1200, 1000, 1500, 1300), db.Box(1200, 1400, 1500, 1700))

    assert fill_same_net_gaps(layout, cell, {"Metal1": 180, "Metal2": 210}, ROW.grid) == 1
    merged = region(layout, cell, "Metal1").merged()
    assert merged.count() == 3


@pytest.mark.parametrize("gate, filled", [(False, 1), (True, 0)])
def test_metal1_pads_on_one_diffusion(gate, filled):
    # PREDRV under Python 3.13 and hash seed 1: two Metal1 pads of PG 110 nm apart, joined
    # only through their contacts on one diffusion; a gate between them parts the nets
    layout, cell = blank(4)
    draw(layout, cell, "Activ", db.Box(1000, 4000, 1400, 6000))
    draw(layout, cell, "Cont", db.Box(1120, 4300, 1280, 4460), db.Box(1120, 5500, 1280, 5660))
    draw(layout, cell, "Metal1", db.Box(1050, 4230, 1350, 5365), db.Box(1050, 5475, 1350, 5775))
    if gate:
        draw(layout, cell, "GatPoly", db.Box(800, 4900, 1600, 5300))

    assert fill_same_net_gaps(layout, cell, {"Metal1": 180, "Metal2": 210}, ROW.grid) == filled
    assert region(layout, cell, "Metal1").merged().count() == 2 - filled


# ----------------------------------------------------------------------------
# Via1 of one net within V1.b
# ----------------------------------------------------------------------------

def via_pair(gap, metal1=True, metal2=True, order=1):
    """Two Via1 stacked in y with gap nm between them, on one Metal1 and one Metal2 shape
    where asked, else on two."""
    layout, cell = blank(4)
    size, low = ROW.via_space - 30, 3000
    vias = [db.Box(2785, low, 2785 + size, low + size),
            db.Box(2785, low + size + gap, 2785 + size, low + 2 * size + gap)]
    draw(layout, cell, "Via1", *vias[::order])
    for name, joined, enclosure in (("Metal1", metal1, 50), ("Metal2", metal2, 50)):
        pads = [via.enlarged(enclosure, enclosure) for via in vias]
        if joined:
            pads = [pads[0] + pads[1]]
        else:
            pads = [db.Box(pad.left, pad.bottom, pad.right, pad.top - 60) if index == 0 else
                    db.Box(pad.left, pad.bottom + 60, pad.right, pad.top)
                    for index, pad in enumerate(pads)]
        draw(layout, cell, name, *pads)
    return layout, cell


def via_violations(layout, cell):
    return region(layout, cell, "Via1").space_check(ROW.via_space).count()


@pytest.mark.parametrize("order", [1, -1])
def test_same_net_vias_185_nm_apart_become_one(order):
    # two Via1 0.185 um apart on one net, as lclayout drew them in PREDRV under Python 3.13
    layout, cell = via_pair(185, order=order)
    assert via_violations(layout, cell) == 1

    assert drop_close_vias(layout, cell, ROW.via_space) == 1
    assert via_violations(layout, cell) == 0
    assert [polygon.bbox().bottom for polygon in region(layout, cell, "Via1").each()] == [3000]


@pytest.mark.parametrize("gap, dropped", [(ROW.via_space - ROW.grid, 1), (ROW.via_space, 0)])
def test_via_space_limit(gap, dropped):
    layout, cell = via_pair(gap)
    assert drop_close_vias(layout, cell, ROW.via_space) == dropped
    assert via_violations(layout, cell) == 0


@pytest.mark.parametrize("metal1, metal2", [(False, False), (True, False), (False, True)])
def test_vias_not_joined_on_both_metals_are_left(metal1, metal2):
    # on other nets, or joined on one metal only, so that each via carries the connection
    layout, cell = via_pair(185, metal1, metal2)
    assert drop_close_vias(layout, cell, ROW.via_space) == 0
    assert region(layout, cell, "Via1").count() == 2


def test_pass_joins_the_metal1_pads_and_drops_one_via():
    # PREDRV under Python 3.13: two Metal1 pads 75 nm apart, each with a Via1, joined only
    # through Metal2 until the gap fill joins them
    layout, cell = blank(8)
    vias = [db.Box(2785, 3925, 2975, 4115), db.Box(2785, 4300, 2975, 4490)]
    draw(layout, cell, "Via1", *vias)
    draw(layout, cell, "Metal1", db.Box(2730, 3870, 3030, 4170), db.Box(2730, 4245, 3030, 4545))
    draw(layout, cell, "Metal2", db.Box(2735, 3875, 3025, 4540))
    assert via_violations(layout, cell) == 1

    finish(layout, cell, KIT)
    assert via_violations(layout, cell) == 0
    assert region(layout, cell, "Via1").count() == 1
    assert region(layout, cell, "Metal1").merged().interacting(
        db.Region(db.Box(2730, 3870, 3030, 4545))).count() == 1


def test_three_vias_in_a_row_keep_the_outer_two():
    layout, cell = blank(4)
    size = ROW.via_space - 30
    vias = [db.Box(2785, 3000 + index * (size + 185), 2785 + size, 3000 + index * (size + 185) + size)
            for index in range(3)]
    draw(layout, cell, "Via1", *vias)
    for name in ("Metal1", "Metal2"):
        draw(layout, cell, name, vias[0].enlarged(50, 50) + vias[2].enlarged(50, 50))

    assert drop_close_vias(layout, cell, ROW.via_space) == 1
    assert [polygon.bbox() for polygon in region(layout, cell, "Via1").each()] == [vias[0], vias[2]]


# ----------------------------------------------------------------------------
# lclayout and the pass on a real inverter
# ----------------------------------------------------------------------------

def test_inverter_through_lclayout_and_the_pass(tmp_path):
    result, gds = lclayout_run.run("INV_X1", CASES / "INV_X1.sp", tmp_path)
    assert result.ok, result.line

    layout = db.Layout()
    layout.read(str(gds))
    sites = finish(layout, layout.cell("INV_X1"), KIT)
    assert sites * ROW.width == layout.cell("INV_X1").bbox_per_layer(
        layout.layer(*LAYERS["prBoundary"])).width()
    labels = {shape.text_string for shape in layout.cell("INV_X1").each_shape(
        layout.layer(*LAYERS["Metal2.text"])) if shape.is_text()}
    assert labels == {"A", "Y"}


def test_only_labelled_metal2_pins_stay():
    layout, cell = blank(4)
    draw(layout, cell, "Metal2", db.Box(700, 3000, 900, 4000), db.Box(1200, 7260, 1500, 7410))
    draw(layout, cell, "Metal2.pin", db.Box(700, 3000, 900, 4000), db.Box(1200, 7260, 1500, 7410))
    cell.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(db.Text("A", db.Trans(800, 3500)))

    finish(layout, cell, KIT)
    pins = region(layout, cell, "Metal2.pin").merged()
    assert [polygon.bbox() for polygon in pins.each()] == [db.Box(700, 3000, 900, 4000)]
