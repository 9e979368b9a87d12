# ----------------------------------------------------------------------------
# test_outdrv.py: driver builds against their own checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.driver.cells import DRIVERS
from folio.driver.g0check import check
from folio.driver.outdrv import PORTS, Driver

# smallest G0, largest d + L + S and island count per slice
EXPECTED = {
    "OUTDRV_S": {"nmos": (2.0, 1.71, 0), "pmos": (2.0, 1.71, 0)},
    "OUTDRV_T": {"nmos": (2.1, 2.09, 2), "pmos": (2.1, 2.09, 8)},
}


@pytest.fixture(scope="module", params=sorted(DRIVERS))
def built(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit())
    gds = driver.write(folder)
    layout = db.Layout()
    layout.read(str(gds))
    return name, folder, gds, layout


def test_every_driver_is_expected():
    assert sorted(EXPECTED) == sorted(DRIVERS)


def test_as_drawn_g0_check_passes(built):
    name, folder, gds, _ = built
    results = check(gds, folder / f"{name}.g0.json")
    assert [result.name for result in results] == [f"{name}__nmos0", f"{name}__pmos0"]
    for result, kind in zip(results, ("nmos", "pmos")):
        g0, reach, _ = EXPECTED[name][kind]
        assert result.passed, result.failures
        assert result.minimum["G0"] == pytest.approx(g0)
        assert result.maximum["d+L+S"] == pytest.approx(reach)


def test_finger_counts(built):
    name, folder, gds, _ = built
    results = {result.name: result for result in check(gds, folder / f"{name}.g0.json")}
    assert results[f"{name}__nmos0"].gates == 6
    assert results[f"{name}__pmos0"].gates == 18


def test_island_count(built):
    # an island joins its two source strips into one diffusion piece with contacts
    name, _, _, layout = built
    for kind in ("nmos", "pmos"):
        cell = layout.cell(f"{name}__{kind}0")
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
        psd = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["pSD"]))).merged()
        pieces = (activ.overlapping(poly) - poly).merged()
        # NMOS islands are P+ pieces of the finger row, PMOS islands the N+ pieces
        taps = (pieces & psd) if kind == "nmos" else (pieces - psd)
        assert taps.count() == EXPECTED[name][kind][2], kind


def test_every_port_is_labelled_once(built):
    _, _, _, layout = built
    top = layout.top_cell()
    labels = [shape.text.string for shape in top.shapes(layout.layer(*LAYERS["Metal2.text"])).each()]
    assert sorted(labels) == sorted(PORTS)


def test_outline_is_the_pad_cell_width(built):
    _, _, _, layout = built
    top = layout.top_cell()
    outline = db.Region(top.shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
    assert outline.width() == 80000
    assert outline.height() <= 180000


def test_same_devices_in_both_styles():
    for kind in ("nmos", "pmos"):
        plain, islands = DRIVERS["OUTDRV_S"][kind], DRIVERS["OUTDRV_T"][kind]
        assert (plain.W, plain.w, plain.d, plain.S, plain.L) == \
            (islands.W, islands.w, islands.d, islands.S, islands.L)
        assert plain.group is None and islands.group == 2
