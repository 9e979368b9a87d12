# ----------------------------------------------------------------------------
# test_post.py: the pass after lclayout
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.logic import lclayout_run
from folio.logic.post import SCRATCH_PSD, PassError, fill_same_net_gaps, finish, fix_area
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
