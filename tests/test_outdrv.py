# ----------------------------------------------------------------------------
# test_outdrv.py: OUTDRV_S build against its own checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.driver.cells import OUTDRV_S
from folio.driver.g0check import check
from folio.driver.outdrv import PORTS, Driver


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    gds = Driver("OUTDRV_S", OUTDRV_S["nmos"], OUTDRV_S["pmos"], Kit()).write(folder)
    layout = db.Layout()
    layout.read(str(gds))
    return folder, gds, layout


def test_as_drawn_g0_check_passes(built):
    folder, gds, _ = built
    results = check(gds, folder / "OUTDRV_S.g0.json")
    assert [result.name for result in results] == ["OUTDRV_S__nmos0", "OUTDRV_S__pmos0"]
    for result in results:
        assert result.passed, result.failures
        assert result.minimum["G0"] == pytest.approx(2.0)
        assert result.maximum["d+L+S"] == pytest.approx(1.71)


def test_finger_counts(built):
    folder, gds, _ = built
    results = {result.name: result for result in check(gds, folder / "OUTDRV_S.g0.json")}
    assert results["OUTDRV_S__nmos0"].gates == 6
    assert results["OUTDRV_S__pmos0"].gates == 18


def test_every_port_is_labelled_once(built):
    _, _, layout = built
    top = layout.top_cell()
    labels = [shape.text.string for shape in top.shapes(layout.layer(*LAYERS["Metal2.text"])).each()]
    assert sorted(labels) == sorted(PORTS)


def test_outline_is_the_pad_cell_width(built):
    _, _, layout = built
    top = layout.top_cell()
    outline = db.Region(top.shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
    assert outline.width() == 80000
    assert outline.height() <= 180000
