# ----------------------------------------------------------------------------
# test_outdrv.py: driver builds against their own checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.driver.cells import DRIVERS, pad_cell
from folio.driver.g0check import check
from folio.driver.outdrv import PORTS, Driver

# smallest G0, largest d + L + S, island count and finger count per slice
EXPECTED = {
    "OUTDRV_S_16MA": {"nmos": (2.0, 1.71, 0, 12), "pmos": (2.0, 1.71, 0, 24)},
    "OUTDRV_T_16MA": {"nmos": (2.1, 2.09, 4, 10), "pmos": (2.1, 2.09, 2, 24)},
}


@pytest.fixture(scope="module", params=sorted(DRIVERS))
def built(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit(), pad_cell(name))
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
        g0, reach, _, _ = EXPECTED[name][kind]
        assert result.passed, result.failures
        assert result.minimum["G0"] == pytest.approx(g0)
        assert result.maximum["d+L+S"] == pytest.approx(reach)


def test_finger_counts(built):
    name, folder, gds, _ = built
    results = {result.name: result for result in check(gds, folder / f"{name}.g0.json")}
    for kind in ("nmos", "pmos"):
        assert results[f"{name}__{kind}0"].gates == EXPECTED[name][kind][3], kind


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


def test_both_styles_hold_the_class_width():
    for kind in ("nmos", "pmos"):
        plain, islands = DRIVERS["OUTDRV_S_16MA"][kind], DRIVERS["OUTDRV_T_16MA"][kind]
        assert (plain.W, plain.d, plain.S, plain.L) == (islands.W, islands.d, islands.S, islands.L)
        assert plain.group is None and islands.group


def test_slices_stand_side_by_side(built):
    _, _, _, layout = built
    placed = sorted((inst.bbox().left, inst.bbox(), inst.cell.name)
                    for inst in layout.top_cell().each_inst())
    (_, left, left_name), (_, right, right_name) = placed
    assert left_name.endswith("__nmos0") and right_name.endswith("__pmos0")
    assert left.right < right.left
    assert left.bottom == right.bottom


# ----------------------------------------------------------------------------
# guard ring ties
# ----------------------------------------------------------------------------

# the supply that each ring is tied to: the inner ring to the slice's own source
RINGS = {("nmos", "inner"): "VSS", ("nmos", "outer"): "VDD",
         ("pmos", "inner"): "VDD", ("pmos", "outer"): "VSS"}


def metal_net(driver, label):
    """Metal1 reached from a labelled Metal2 pin through Metal2 and Via1."""
    layout, top = driver.layout, driver.top

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    metal1, via1, metal2 = region("Metal1"), db.Region(top.begin_shapes_rec(
        layout.layer(*LAYERS["Via1"]))), region("Metal2")
    texts = [shape.text for shape in top.shapes(layout.layer(*LAYERS["Metal2.text"])).each()
             if shape.is_text() and shape.text.string == label]
    point = texts[0].trans.disp.to_p()
    upper = metal2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    lower = db.Region()
    for _ in range(metal1.count() + metal2.count() + 1):
        size = upper.count() + lower.count()
        lower = metal1.interacting(via1.interacting(upper))
        upper = metal2.interacting(via1.interacting(lower))
        if upper.count() + lower.count() == size:
            return lower
    raise AssertionError(f"{label} net did not settle")


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_ring_reaches_its_supply_in_metal(name):
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit(), pad_cell(name))
    driver.build()
    nets = {label: metal_net(driver, label) for label in ("VDD", "VSS")}
    for (kind, ring), supply in RINGS.items():
        geometry, trans = driver.geometry[kind], driver.transforms[kind]
        hole, edge = getattr(geometry, f"{ring}_ring_m1")
        # a point on the ring band below the fingers, half way across it
        point = trans * db.Point(edge.center().x, (hole.bottom + edge.bottom) // 2)
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not nets[supply].interacting(probe).is_empty(), f"{kind} {ring} ring off {supply}"
        other = "VDD" if supply == "VSS" else "VSS"
        assert nets[other].interacting(probe).is_empty(), f"{kind} {ring} ring on {other}"


def test_outer_ring_without_its_strap_is_found():
    name = "OUTDRV_S_16MA"
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit(), pad_cell(name))
    driver.build()
    # the straps across the gap are the only Via1 of the top cell
    driver.top.shapes(driver.layout.layer(*LAYERS["Via1"])).clear()
    nets = {label: metal_net(driver, label) for label in ("VDD", "VSS")}
    found = []
    for (kind, ring), supply in RINGS.items():
        hole, edge = getattr(driver.geometry[kind], f"{ring}_ring_m1")
        point = driver.transforms[kind] * db.Point(edge.center().x, (hole.bottom + edge.bottom) // 2)
        if nets[supply].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
            found.append((kind, ring))
    assert sorted(found) == [("nmos", "outer"), ("pmos", "outer")]
