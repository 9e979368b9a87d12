# ----------------------------------------------------------------------------
# test_fallback.py: tests of the klayout.db fallback for logic cells
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from folio.kit import LAYERS
from folio.logic import fallback
from folio.logic.fallback import FallbackError, build, draw, read_netlist, row_of
from folio.logic.post import SCRATCH_PSD
from folio.logic.row import row

CASES = Path(__file__).resolve().parent / "cases/logic"
CELLS = {"INV_T": CASES / "inv.sp", "NAND2_T": CASES / "nand2.sp"}
SUPPLIES = ("VDD", "VSS")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    result = db.Region()
    if index is not None:
        result.insert(cell.begin_shapes_rec(index))
    return result.merged()


def texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return {} if index is None else {
        shape.text_string: db.Point(shape.text_pos.x, shape.text_pos.y)
        for shape in cell.shapes(index).each() if shape.is_text()}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="module")
def finished():
    cells = {}
    for name, path in CELLS.items():
        layout = new_layout()
        cells[name] = (layout, draw(layout, name, path))
    return cells


# ----------------------------------------------------------------------------
# klayout extraction
# ----------------------------------------------------------------------------

def extract(layout, cell):
    """The finished cell's netlist, with MOS4 devices named NMOS and PMOS as the
    SPICE reader names the models nmos and pmos."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, implant, nwell = layer("Activ"), layer("GatPoly"), layer("pSD"), layer("NWell")
    cont, metal1, via1, metal2 = layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2")
    labels1 = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "labels1")
    labels2 = l2n.make_text_layer(layout.layer(*LAYERS["Metal2.text"]), "labels2")
    bulk = l2n.make_layer("bulk")

    pactive, nactive = activ & implant, activ - implant
    parts = {"ptap": pactive - nwell, "ntap": nactive & nwell,
             "pdiff": (pactive & nwell) - poly, "ndiff": (nactive - nwell) - poly,
             "pgate": pactive & nwell & poly, "ngate": (nactive - nwell) & poly}
    for name, part in parts.items():
        l2n.register(part, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": parts["ndiff"], "G": parts["ngate"], "P": poly, "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": parts["pdiff"], "G": parts["pgate"], "P": poly, "W": nwell})

    for lower in (parts["ndiff"], parts["pdiff"], parts["ptap"], parts["ntap"], poly):
        l2n.connect(lower)
        l2n.connect(lower, cont)
    for lower, upper in ((cont, metal1), (metal1, via1), (via1, metal2), (metal1, labels1),
                         (metal2, labels2), (nwell, parts["ntap"])):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(parts["ptap"], "substrate")
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.make_top_level_pins()
    netlist.purge()
    return l2n, netlist


# ----------------------------------------------------------------------------
# drawn cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_gates_are_the_netlist_devices(finished, name):
    layout, cell = finished[name]
    template = row()
    gates = region(layout, cell, LAYERS["Activ"]) & region(layout, cell, LAYERS["GatPoly"])
    drawn = sorted(("P" if gate.bbox().bottom >= template.well_bottom else "N",
                    gate.bbox().height(), gate.bbox().width()) for gate in gates.each())
    netlist = read_netlist(CELLS[name], name)
    wanted = sorted((row_of(device), device.width, device.length) for device in netlist.devices)
    assert drawn == wanted


@pytest.mark.parametrize("name", CELLS)
def test_cell_matches_netlist(finished, name):
    layout, cell = finished[name]
    # the extractor owns its netlist, so it is held until the comparison is done
    l2n, extracted = extract(layout, cell)
    schematic = db.Netlist()
    schematic.read(str(CELLS[name]), db.NetlistSpiceReader())
    assert db.NetlistComparer().compare(extracted, schematic), str(extracted)


@pytest.mark.parametrize("name", CELLS)
def test_width_is_whole_sites(finished, name):
    layout, cell = finished[name]
    template = row()
    box = cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"]))
    assert (box.left, box.bottom, box.top) == (0, 0, template.height)
    assert box.width() > 0 and box.width() % template.width == 0


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled(finished, name):
    layout, cell = finished[name]
    ports = read_netlist(CELLS[name], name).ports
    signals = texts(layout, cell, "Metal2.text")
    rails = texts(layout, cell, "Metal1.text")
    pins2 = region(layout, cell, LAYERS["Metal2.pin"])
    pins1 = region(layout, cell, LAYERS["Metal1.pin"])
    for port in ports:
        if port in SUPPLIES:
            assert port in rails and pins1.interacting(db.Region(
                db.Box(rails[port], rails[port]).enlarged(1, 1))).count() == 1, port
        else:
            assert port in signals and pins2.interacting(db.Region(
                db.Box(signals[port], signals[port]).enlarged(1, 1))).count() == 1, port
    assert set(signals) | set(rails) == set(ports)


@pytest.mark.parametrize("name", CELLS)
def test_pplus_mark_lies_over_pmos_only(name):
    layout = new_layout()
    cell = build(layout, name, CELLS[name])
    template = row()
    marks = region(layout, cell, SCRATCH_PSD)
    activ = region(layout, cell, LAYERS["Activ"])
    upper = db.Region(db.Box(0, template.well_bottom, cell.bbox().right, template.height))
    assert not marks.is_empty()
    assert (marks ^ (activ & upper)).is_empty()

    gates = activ & region(layout, cell, LAYERS["GatPoly"])
    pmos = [device for device in read_netlist(CELLS[name], name).devices if row_of(device) == "P"]
    assert gates.interacting(marks).count() == len(pmos)


def test_nothing_beyond_lclayout_layers():
    layout = new_layout()
    cell = build(layout, "NAND2_T", CELLS["NAND2_T"])
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty()}
    lclayout = {LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text",
                                          "Via1", "Metal2", "Metal2.pin", "Metal2.text",
                                          "prBoundary")} | {SCRATCH_PSD}
    assert drawn <= lclayout


# ----------------------------------------------------------------------------
# refused netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_model.sp", "model 'sg13_lv_nmos' is not one of nmos, pmos"),
    ("too_wide.sp",      "W 3000 nm is outside"),
    ("garbled_w.sp",     "'1.0.u' is not a size in microns"),
])
def test_refused_netlist(case, message):
    with pytest.raises(FallbackError, match=message):
        draw(new_layout(), "INV_T", CASES / case)


def test_missing_subcircuit():
    with pytest.raises(FallbackError, match="no subcircuit NOR2_T"):
        read_netlist(CELLS["INV_T"], "NOR2_T")


# ----------------------------------------------------------------------------
# Metal2 tracks
# ----------------------------------------------------------------------------

def two_routes(order):
    routes = [fallback.Route("X", "any", [2, 6]), fallback.Route("Y", "any", [3, 7])]
    return routes[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_wires_keep_mn_b_across_the_middle_track_pair(order):
    # the middle tracks stand 0.375 um from their neighbours, so 0.2 um wires there would
    # be 0.175 um apart (a probe of the fallback on the interlocked PREDRV found this)
    shape = fallback.geometry()
    tracks = shape.tracks()
    middle = min(range(len(tracks)), key=lambda index: abs(2 * tracks[index] - shape.height))
    close = [tracks[middle - 1], tracks[middle]]
    assert close[1] - close[0] - 2 * shape.metal2_half < shape.metal2_space

    with pytest.raises(FallbackError, match="no free Metal2 track"):
        fallback.assign_tracks(shape, two_routes(order), {"any": close}, 40 * shape.pitch)


@pytest.mark.parametrize("order", [1, -1])
def test_wires_on_tracks_a_pitch_apart(order):
    shape = fallback.geometry()
    tracks = shape.tracks()[:2]
    assert tracks[1] - tracks[0] == shape.track

    routes = fallback.assign_tracks(shape, two_routes(order), {"any": tracks}, 40 * shape.pitch)
    assert sorted(route.track for route in routes) == tracks


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_command_writes_gds(tmp_path, capsys):
    out = tmp_path / "gds/NAND2_T.gds"
    assert fallback.main([str(CELLS["NAND2_T"]), "NAND2_T", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.cell("NAND2_T") is not None
    assert "sites" in capsys.readouterr().out


def test_command_reports_a_refused_netlist(tmp_path, capsys):
    out = tmp_path / "INV_T.gds"
    assert fallback.main([str(CASES / "too_wide.sp"), "INV_T", str(out)]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.startswith("error:")
