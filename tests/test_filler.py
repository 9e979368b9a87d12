# ----------------------------------------------------------------------------
# test_filler.py: filler cells and gap filling
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from folio import lef
from folio.kit import LAYERS, Kit
from folio.logic import filler
from folio.logic.post import finish, row_features
from folio.logic.row import SITE, row

DUMMY_SITES = 10
SHARED      = ("NWell", "ThickGateOx", "Activ", "Cont", "Metal1", "Metal1.pin")
TAP_LAYERS  = ("Activ", "Cont", "pSD")
ABSENT      = ("GatPoly", "nSD", "Metal2", "Metal2.pin", "Via1")
GAPS        = {2: ["FILL2"], 3: ["FILL3"], 4: ["FILL4"], 5: ["FILL3", "FILL2"],
               6: ["FILL4", "FILL2"], 7: ["FILL4", "FILL3"]}


@pytest.fixture(scope="module")
def template():
    return row()


def new_layout():
    layout = db.Layout()
    layout.dbu = filler.DBU_UM
    return layout


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dummy(layout, template, name, sites):
    """An empty row cell that has been through the pass after lclayout."""
    cell = layout.create_cell(name)
    box = db.Box(*template.cell_box(sites))
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(box)
    finish(layout, cell)
    return cell


def below_pmos(layout, cell, template):
    """pSD up to the PMOS band, which holds the ptap band only."""
    window = db.Box(-template.height, -template.height, 100 * template.height,
                    template.psd_high[0])
    return region(layout, cell, "pSD") & db.Region(window)


def lay_row(layout, template, names):
    """Cells placed from x = 0 in the given order; returns the top cell and its width."""
    top = layout.create_cell("ROW")
    x = 0
    for name in names:
        cell = layout.cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"])).width()
    return top, x


# ----------------------------------------------------------------------------
# filler cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(filler.FILLERS))
def test_width_is_whole_sites(template, name):
    layout = new_layout()
    cell = filler.draw(layout, name, template)
    sites = int(name[len("FILL"):])
    assert (region(layout, cell, "prBoundary") ^ db.Region(db.Box(*template.cell_box(sites)))).is_empty()
    assert cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"])).width() == sites * template.width


@pytest.mark.parametrize("name", sorted(filler.FILLERS))
def test_bands_taps_and_rails_as_the_pass_draws_them(template, name):
    layout = new_layout()
    cell = filler.draw(layout, name, template)
    other = dummy(layout, template, "PASSED", filler.FILLERS[name])
    for band in SHARED:
        drawn = region(layout, cell, band)
        assert not drawn.is_empty(), band
        assert (drawn ^ region(layout, other, band)).is_empty(), band
    ptap = below_pmos(layout, other, template)
    assert not ptap.is_empty()
    assert (region(layout, cell, "pSD") ^ ptap).is_empty()


@pytest.mark.parametrize("name", sorted(filler.FILLERS))
def test_taps_are_the_only_diffusion(template, name):
    layout = new_layout()
    cell = filler.draw(layout, name, template)
    sites = filler.FILLERS[name]
    width = sites * template.width
    features = row_features(template, width, sites)
    for layer in TAP_LAYERS:
        assert (region(layout, cell, layer) ^ db.Region(features[layer])).is_empty(), layer
    for layer in ABSENT:
        assert region(layout, cell, layer).is_empty(), layer

    # full-width tap under each rail, one contact centred in every site
    half = template.tap_half
    taps = [db.Box(0, y - half, width, y + half) for y in (0, template.height)]
    assert (region(layout, cell, "Activ") ^ db.Region(taps)).is_empty()
    contacts = region(layout, cell, "Cont")
    assert contacts.count() == 2 * sites
    centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y)
                     for polygon in contacts.each())
    assert centres == sorted((site * template.width + template.width // 2, y)
                             for site in range(sites) for y in (0, template.height))
    inner = db.Region(taps).sized(-template.contact_enclosure)
    assert (contacts - inner).is_empty()


@pytest.mark.parametrize("name", sorted(filler.FILLERS))
def test_taps_meet_the_activ_area(template, name):
    layout = new_layout()
    cell = filler.draw(layout, name, template)
    least = round(Kit().rule("Act.d") * 1e6)
    taps = list(region(layout, cell, "Activ").each())
    assert len(taps) == 2
    assert all(tap.area() >= least for tap in taps)


def test_rail_labels_lie_on_their_rails(template):
    layout = new_layout()
    cell = filler.draw(layout, "FILL3", template)
    width = 3 * template.width
    texts = db.Texts(cell.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1.text"])))
    labels = {text.string: db.Point(text.x, text.y) for text in texts.each()}
    assert sorted(labels) == ["VDD", "VSS"]
    half = template.rail // 2
    rails = {"VSS": db.Box(0, -half, width, half),
             "VDD": db.Box(0, template.height - half, width, template.height + half)}
    pins = region(layout, cell, "Metal1.pin")
    for name, rail in rails.items():
        assert rail.contains(labels[name])
        assert (db.Region(rail) - pins).is_empty()


def test_unknown_filler(template):
    with pytest.raises(filler.FillError, match="FILL5: not a filler"):
        filler.draw(new_layout(), "FILL5", template)


# ----------------------------------------------------------------------------
# gap filling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sites", sorted(GAPS))
def test_gap_is_filled_largest_first(sites):
    names = filler.fill_gap(sites)
    assert names == GAPS[sites]
    assert sum(filler.FILLERS[name] for name in names) == sites


@pytest.mark.parametrize("sites", sorted(GAPS))
def test_filled_gap_merges_the_bands(template, sites):
    layout = new_layout()
    dummy(layout, template, "DUMMY", DUMMY_SITES)
    for name in set(GAPS[sites]):
        filler.draw(layout, name, template)
    top, width = lay_row(layout, template, ["DUMMY"] + filler.fill_gap(sites) + ["DUMMY"])
    assert width == (2 * DUMMY_SITES + sites) * template.width

    well, oxide, margin = template.well_overhang, template.tgo_overhang, template.tgo_margin
    tap = template.tap_half
    bands = {
        "NWell":       [db.Box(-well, template.well_bottom, width + well, template.well_top)],
        "ThickGateOx": [db.Box(-oxide, -margin, width + oxide, template.height + margin)],
        "Activ":       [db.Box(0, y - tap, width, y + tap) for y in (0, template.height)],
    }
    for name, boxes in bands.items():
        merged = region(layout, top, name)
        assert merged.count() == len(boxes), name
        assert (merged ^ db.Region(boxes)).is_empty(), name

    psd = template.psd_overhang
    ptap = db.Box(-psd, template.psd_low[0], width + psd, template.psd_low[1])
    assert (below_pmos(layout, top, template) ^ db.Region(ptap)).is_empty()
    assert region(layout, top, "Cont").count() == 2 * width // template.width

    half = template.rail // 2
    rails = region(layout, top, "Metal1")
    for y in (0, template.height):
        assert (db.Region(db.Box(0, y - half, width, y + half)) - rails).is_empty()


def test_one_site_gap_stays_empty():
    assert filler.fill_gap(1) == []


def test_one_site_gap_breaks_the_rails_and_taps(template):
    layout = new_layout()
    dummy(layout, template, "DUMMY", DUMMY_SITES)
    gap = layout.create_cell("GAP")
    gap.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(*template.cell_box(1)))
    top, _ = lay_row(layout, template, ["DUMMY", "GAP", "DUMMY"])
    left = DUMMY_SITES * template.width
    hole = db.Region(db.Box(left, -template.height, left + template.width, 2 * template.height))
    for name in ("Metal1", "Activ"):
        drawn = region(layout, top, name)
        assert drawn.count() == 4, name
        assert (drawn & hole).is_empty(), name

    # the oxide overhangs of both neighbours bridge the gap, so the oxide stays whole
    assert 2 * template.tgo_overhang > template.width
    assert region(layout, top, "ThickGateOx").count() == 1
    assert region(layout, top, "NWell").count() == 1


@pytest.mark.parametrize("sites", [-1, 2.5, True, "3"])
def test_gap_that_is_no_whole_number_of_sites(sites):
    with pytest.raises(filler.FillError, match="not a whole number of sites"):
        filler.fill_gap(sites)


def test_no_gap_needs_no_filler():
    assert filler.fill_gap(0) == []


# ----------------------------------------------------------------------------
# views and command line
# ----------------------------------------------------------------------------

def test_site_from_the_row_template(template):
    site = filler.site(template)
    assert (site.name, site.width, site.height, site.symmetry) == \
        (SITE, template.width, template.height, "Y")


def test_command_line_writes_layouts_and_abstracts(tmp_path, template):
    assert filler.main([str(tmp_path / "gds"), "FILL2", "FILL3", "--lef", str(tmp_path / "lef")]) == 0
    for name in ("FILL2", "FILL3"):
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert layout.cell(name) is not None
        text = (tmp_path / "lef" / f"{name}.lef").read_text()
        assert "    CLASS CORE SPACER ;\n" in text
        width = filler.FILLERS[name] * template.width / 1000
        assert f"    SIZE {width:.3f} BY {template.height / 1000:.3f} ;\n" in text
        assert "OBS" not in text
    assert not (tmp_path / "gds" / "FILL4.gds").exists()
    site = (tmp_path / "lef" / filler.SITE_LEF).read_text()
    assert site == lef.site_text(filler.site(template))


def test_command_line_refuses_unknown_cell_before_writing(tmp_path, capsys):
    assert filler.main([str(tmp_path), "FILL2", "FILL1"]) == 1
    assert "FILL1: not a filler" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
