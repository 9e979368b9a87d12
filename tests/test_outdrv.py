# ----------------------------------------------------------------------------
# test_outdrv.py: driver builds against their own checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from folio.kit import LAYERS, Kit
from folio.driver.cells import CLASSES, DRIVERS, KINDS, pad_cell
from folio.driver.g0check import check
from folio.driver.outdrv import PORTS, Driver

# smallest G0, largest d + L + S, island count and finger count per slice
EXPECTED = {
    "OUTDRV_S_4MA":  {"nmos": (2.0, 1.71, 0, 6), "pmos": (2.0, 1.71, 0, 12)},
    "OUTDRV_T_4MA":  {"nmos": (2.1, 2.09, 2, 6), "pmos": (2.1, 2.09, 9, 20)},
    "OUTDRV_S_16MA": {"nmos": (2.0, 1.71, 0, 12), "pmos": (2.0, 1.71, 0, 24)},
    "OUTDRV_T_16MA": {"nmos": (2.1, 2.09, 4, 10), "pmos": (2.1, 2.09, 2, 24)},
    "OUTDRV_S_30MA": {"nmos": (2.0, 1.71, 0, 28), "pmos": (2.0, 1.71, 0, 28)},
    "OUTDRV_T_30MA": {"nmos": (2.1, 2.09, 13, 28), "pmos": (2.1, 2.09, 6, 28)},
}

# the 30 mA slices do not fit side by side, so they are stacked
STACKED = {"OUTDRV_S_30MA", "OUTDRV_T_30MA"}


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


@pytest.mark.parametrize("klass", sorted(CLASSES))
def test_both_styles_hold_the_class_width(klass):
    for kind in ("nmos", "pmos"):
        plain, islands = (DRIVERS[f"OUTDRV_{style}_{klass}"][kind] for style in "ST")
        assert (plain.W, plain.d, plain.S, plain.L) == (islands.W, islands.d, islands.S, islands.L)
        assert plain.W == CLASSES[klass]["W"][kind]
        assert plain.group is None and islands.group


def test_every_driver_fills_the_pad_cell_of_its_class():
    for name in DRIVERS:
        assert pad_cell(name) == f"sg13g2_IOPadOut{KINDS[name][0][:-2]}mA"


def test_slices_stand_side_by_side_or_stacked(built):
    name, _, _, layout = built
    placed = {inst.cell.name.rsplit("__", 1)[1]: inst.bbox() for inst in layout.top_cell().each_inst()}
    nmos, pmos = placed["nmos0"], placed["pmos0"]
    if name in STACKED:
        assert nmos.top < pmos.bottom
        assert nmos.left < pmos.left and nmos.right < pmos.right
    else:
        assert nmos.right < pmos.left
        assert nmos.bottom == pmos.bottom


# ----------------------------------------------------------------------------
# guard ring ties
# ----------------------------------------------------------------------------

# the supply that each ring is tied to: the inner ring to the slice's own source
RINGS = {("nmos", "inner"): "VSS", ("nmos", "outer"): "VDD",
         ("pmos", "inner"): "VDD", ("pmos", "outer"): "VSS"}


def metal_net(driver, label):
    """Metal1 reached from a labelled Metal2 pin through Metal2, Via1, Via2 and Metal3."""
    layout, top = driver.layout, driver.top

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    metal1, metal2, metal3 = region("Metal1"), region("Metal2"), region("Metal3")
    via1 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Via1"])))
    via2 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Via2"])))
    texts = [shape.text for shape in top.shapes(layout.layer(*LAYERS["Metal2.text"])).each()
             if shape.is_text() and shape.text.string == label]
    point = texts[0].trans.disp.to_p()
    middle = metal2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    lower, upper = db.Region(), db.Region()
    for _ in range(metal1.count() + metal2.count() + metal3.count() + 1):
        size = middle.count() + lower.count() + upper.count()
        lower = metal1.interacting(via1.interacting(middle))
        upper = metal3.interacting(via2.interacting(middle))
        middle = metal2.interacting(via1.interacting(lower)) + metal2.interacting(via2.interacting(upper))
        middle = middle.merged()
        if middle.count() + lower.count() + upper.count() == size:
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


def test_stacked_outer_ring_without_its_metal3_tie_is_found():
    name = "OUTDRV_S_30MA"
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit(), pad_cell(name))
    driver.build()
    # the VDD tie of the NMOS outer ring is the only Via2 of the driver
    driver.top.shapes(driver.layout.layer(*LAYERS["Via2"])).clear()
    vdd = metal_net(driver, "VDD")
    hole, edge = driver.geometry["nmos"].outer_ring_m1
    point = driver.transforms["nmos"] * db.Point(edge.center().x, (hole.bottom + edge.bottom) // 2)
    assert vdd.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_stacked_outer_ring_without_its_vss_stub_is_found():
    name = "OUTDRV_T_30MA"
    driver = Driver(name, DRIVERS[name]["nmos"], DRIVERS[name]["pmos"], Kit(), pad_cell(name))
    driver.build()
    # the stub's cuts lie on the PMOS outer ring's left band, below the spine
    hole, edge = (box.transformed(driver.transforms["pmos"])
                  for box in driver.geometry["pmos"].outer_ring_m1)
    band = db.Region(db.Box(edge.left, edge.bottom, hole.left, edge.top))
    shapes = driver.top.shapes(driver.layout.layer(*LAYERS["Via1"]))
    cuts = [shape for shape in shapes.each() if not band.interacting(db.Region(shape.box)).is_empty()]
    assert cuts
    for shape in cuts:
        shapes.erase(shape)
    vss = metal_net(driver, "VSS")
    point = driver.transforms["pmos"] * db.Point(
        driver.geometry["pmos"].outer_ring_m1[1].center().x,
        (driver.geometry["pmos"].outer_ring_m1[0].bottom + driver.geometry["pmos"].outer_ring_m1[1].bottom) // 2)
    assert vss.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
