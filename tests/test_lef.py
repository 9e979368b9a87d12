# ----------------------------------------------------------------------------
# test_lef.py: tests of the LEF abstract writer
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from folio import lef
from folio.kit import LAYERS, Kit

ROOT     = Path(__file__).resolve().parents[1]
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
PORTS    = {"PG": ("INPUT", "SIGNAL"), "PAD": ("INOUT", "SIGNAL")}
SLICE_AT = (500, 200)

ROW_SITE  = lef.Site("FolioHvSite", 480, 7560)
ROW_PORTS = {"A": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


# ----------------------------------------------------------------------------
# test layout
# ----------------------------------------------------------------------------

def drawing():
    """Shapes in nm of a 10 x 8 um block with one slice below two Metal2 pins."""
    return {
        "top": {
            "prBoundary": [(0, 0, 10000, 8000)],
            "Metal2":     [(1000, 3000, 9000, 3500),
                           (1000, 7000, 2000, 8000),
                           (5000, 5000, 6000, 8000),
                           (6000, 7500, 7000, 8000)],
            "Metal2.pin": [(1000, 7000, 2000, 8000),
                           (5000, 7000, 6000, 8000),
                           (6000, 7500, 7000, 8000)],
        },
        "slice": {
            "prBoundary": [(0, 0, 6000, 2500)],
            "Metal1":     [(500, 800, 4500, 1300), (4000, 800, 4500, 3400)],
            "Via1":       [(4150, 2850, 4340, 3040)],
            "GatPoly":    [(1000, 300, 1130, 2000)],
        },
        "labels": [("Metal2.text", "PG", 1500, 7500), ("Metal2.text", "PAD", 5500, 7500)],
        "dbu": 0.001,
    }


def write_gds(path, shapes, reverse=False):
    layout = db.Layout()
    layout.dbu = shapes["dbu"]
    top = layout.create_cell("OUTDRV_X")
    child = layout.create_cell("SLICE_N")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(*SLICE_AT)))

    order = reversed if reverse else list
    for cell, key in ((top, "top"), (child, "slice")):
        for name, boxes in order(list(shapes[key].items())):
            index = layout.layer(*LAYERS[name])
            for box in order(boxes):
                cell.shapes(index).insert(db.Box(*box))
    for name, string, x, y in order(shapes["labels"]):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(string, db.Trans(x, y)))

    layout.write(str(path))
    return path


def parse(text):
    """Pins and obstructions of one macro, rectangles in nm."""
    pins, obstructions = {}, {}
    pin = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = pins[words[1]] = {"ports": []}
        elif words[0] in ("DIRECTION", "USE") and pin is not None:
            pin[words[0]] = words[1]
        elif words[0] == "PORT":
            pin["ports"].append([])
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1].rstrip(";")
        elif words[0] == "RECT":
            rect = tuple(round(float(word) * 1000) for word in words[1:5])
            if pin is not None:
                pin["ports"][-1].append((layer, rect))
            else:
                obstructions.setdefault(layer, []).append(rect)
    return pins, obstructions


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result.merged()


def drawn(shapes, name):
    """Flat region in nm of one layer of the test layout."""
    result = region(shapes["top"].get(name, []))
    result += region(shapes["slice"].get(name, [])).moved(*SLICE_AT)
    return result.merged()


@pytest.fixture
def base(tmp_path):
    shapes = drawing()
    return shapes, write_gds(tmp_path / "block.gds", shapes)


def expect_error(tmp_path, shapes, pattern, ports=PORTS, cell="OUTDRV_X", **options):
    gds = write_gds(tmp_path / "bad.gds", shapes)
    out = tmp_path / "bad.lef"
    with pytest.raises(lef.LefError, match=pattern) as caught:
        lef.write_lef(gds, cell, ports, out, **options)
    assert cell in str(caught.value)
    assert not out.exists()


# ----------------------------------------------------------------------------
# abstract
# ----------------------------------------------------------------------------

def test_header_size_and_end(base, tmp_path):
    _, gds = base
    text = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef").read_text()
    assert text.startswith('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END OUTDRV_X\n\nEND LIBRARY\n")
    assert "    CLASS BLOCK ;\n    ORIGIN 0.000 0.000 ;\n    FOREIGN OUTDRV_X 0.000 0.000 ;\n" in text
    assert "    SIZE 10.000 BY 8.000 ;\n    SYMMETRY X Y ;\n  PIN PG\n" in text
    assert "SITE" not in text


def test_pins_in_given_order_with_rectangles(base, tmp_path):
    _, gds = base
    ports = {"PAD": ("OUTPUT", "SIGNAL"), "PG": ("INPUT", "SIGNAL")}
    text = lef.write_lef(gds, "OUTDRV_X", ports, tmp_path / "a.lef").read_text()
    assert text.index("PIN PAD") < text.index("PIN PG")
    pins, _ = parse(text)
    assert pins["PG"] == {"DIRECTION": "INPUT", "USE": "SIGNAL",
                          "ports": [[("Metal2", (1000, 7000, 2000, 8000))]]}
    assert pins["PAD"]["DIRECTION"] == "OUTPUT"

    # L-shaped pin as rectangles
    (port,) = pins["PAD"]["ports"]
    assert {layer for layer, _ in port} == {"Metal2"}
    assert len(port) == 2
    pin = region([(5000, 7000, 6000, 8000), (6000, 7500, 7000, 8000)])
    assert (region(rect for _, rect in port) ^ pin).is_empty()


def test_obstructions_cover_wiring_but_not_pins(base, tmp_path):
    shapes, gds = base
    text = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef").read_text()
    _, obstructions = parse(text)
    assert list(obstructions) == ["Metal1", "Metal2", "Via1"]

    pin_area = drawn(shapes, "Metal2.pin")
    for name in ("Metal1", "Metal2", "Via1"):
        cover = region(obstructions[name])
        wiring = drawn(shapes, name)
        if name == "Metal2":
            wiring -= pin_area
        assert (wiring ^ cover).is_empty(), name
    assert (region(obstructions["Metal2"]) & pin_area).is_empty()
    assert "GatPoly" not in text


def test_blanket_layers_cover_the_outline(base, tmp_path):
    shapes, gds = base
    text = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef",
                         blanket=("Metal1", "Metal2")).read_text()
    pins, obstructions = parse(text)
    outline = region([(0, 0, 10000, 8000)])
    for name in ("Metal1", "Metal2"):
        assert len(obstructions[name]) == 1, name
        assert (region(obstructions[name]) ^ outline).is_empty(), name
    # the layer left out keeps the drawn obstruction, and the pins are still written
    assert (region(obstructions["Via1"]) ^ drawn(shapes, "Via1")).is_empty()
    assert set(pins) == {"PG", "PAD"}


def test_blanket_layer_must_be_an_obstruction_layer(tmp_path):
    expect_error(tmp_path, drawing(), "blanket layer Metal4 is not one of", blanket=("Metal4",))


def test_unlabelled_pin_shape_stays_obstructed(tmp_path):
    shapes = drawing()
    shapes["top"]["Metal2"].append((8000, 7000, 9000, 8000))
    shapes["top"]["Metal2.pin"].append((8000, 7000, 9000, 8000))
    gds = write_gds(tmp_path / "block.gds", shapes)
    text = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef").read_text()
    _, obstructions = parse(text)
    assert (8000, 7000, 9000, 8000) in obstructions["Metal2"]


def test_label_on_pin_edge_is_inside(tmp_path):
    shapes = drawing()
    shapes["labels"][0] = ("Metal2.text", "PG", 2000, 8000)
    gds = write_gds(tmp_path / "block.gds", shapes)
    pins, _ = parse(lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef").read_text())
    assert pins["PG"]["ports"] == [[("Metal2", (1000, 7000, 2000, 8000))]]


def test_two_shapes_of_one_port_on_two_layers(tmp_path):
    shapes = drawing()
    shapes["top"]["Metal1"] = [(8000, 6000, 9000, 6500)]
    shapes["top"]["Metal1.pin"] = [(8000, 6000, 9000, 6500)]
    shapes["labels"].append(("Metal1.text", "PG", 8500, 6250))
    gds = write_gds(tmp_path / "block.gds", shapes)
    pins, _ = parse(lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef").read_text())
    assert pins["PG"]["ports"] == [[("Metal1", (8000, 6000, 9000, 6500))],
                                   [("Metal2", (1000, 7000, 2000, 8000))]]


def test_row_cell_class_and_site(base, tmp_path):
    _, gds = base
    out = tmp_path / "a.lef"
    text = lef.write_lef(gds, "OUTDRV_X", PORTS, out, "CORE SPACER", "FolioHvSite").read_text()
    assert "    CLASS CORE SPACER ;\n" in text
    assert "    SYMMETRY X Y ;\n    SITE FolioHvSite ;\n" in text


def test_same_input_gives_equal_bytes(base, tmp_path):
    shapes, gds = base
    other = write_gds(tmp_path / "reversed.gds", shapes, reverse=True)
    first = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "1.lef").read_bytes()
    second = lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "2.lef").read_bytes()
    third = lef.write_lef(other, "OUTDRV_X", PORTS, tmp_path / "3.lef").read_bytes()
    assert first == second == third


def test_layer_names_are_the_kit_tech_lef_names():
    text = (Kit().path / TECH_LEF).read_text(errors="replace")
    declared = set(re.findall(r"^LAYER\s+(\S+)\s*$", text, re.M))
    used = {metal for metal, _, _ in lef.METALS} | set(lef.OBSTRUCTIONS)
    assert used <= declared


# ----------------------------------------------------------------------------
# row cells
# ----------------------------------------------------------------------------

def row_drawing():
    """Shapes in nm of a three-site row cell with rails, one Metal2 pin and inner wiring."""
    width, height = 3 * ROW_SITE.width, ROW_SITE.height
    rails = [(0, -220, width, 220), (0, height - 220, width, height + 220)]
    return {
        "prBoundary": [(0, 0, width, height)],
        "Metal1":     rails + [(200, 1000, 1240, 1300)],
        "Metal1.pin": list(rails),
        "Via1":       [(600, 1055, 790, 1245)],
        "Metal2":     [(600, 1000, 800, 4000)],
        "Metal2.pin": [(600, 3000, 800, 4000)],
        "labels":     [("Metal1.text", "VDD", width // 2, height),
                       ("Metal1.text", "VSS", width // 2, 0),
                       ("Metal2.text", "A", 700, 3500)],
    }


def write_row_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ROW_X")
    for name, boxes in shapes.items():
        if name == "labels":
            continue
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    for name, string, x, y in shapes["labels"]:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(string, db.Trans(x, y)))
    layout.write(str(path))
    return path


def row_abstract(tmp_path, shapes, ports=ROW_PORTS, macro_class="CORE", site=None):
    gds = write_row_gds(tmp_path / "row.gds", shapes)
    return lef.write_lef(gds, "ROW_X", ports, tmp_path / "row.lef", macro_class,
                         site or ROW_SITE).read_text()


def expect_row_error(tmp_path, shapes, pattern, ports=ROW_PORTS, **options):
    out = tmp_path / "row.lef"
    with pytest.raises(lef.LefError, match=pattern) as caught:
        row_abstract(tmp_path, shapes, ports, **options)
    assert "ROW_X" in str(caught.value) or "site" in str(caught.value)
    assert not out.exists()


def test_row_cell_header(tmp_path):
    text = row_abstract(tmp_path, row_drawing())
    assert ("    CLASS CORE ;\n    ORIGIN 0.000 0.000 ;\n    FOREIGN ROW_X 0.000 0.000 ;\n"
            "    SIZE 1.440 BY 7.560 ;\n    SYMMETRY X Y ;\n    SITE FolioHvSite ;\n") in text
    assert text.endswith("END ROW_X\n\nEND LIBRARY\n")


def test_row_cell_rails_abut(tmp_path):
    text = row_abstract(tmp_path, row_drawing())
    assert ("  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"
            "    PORT\n      LAYER Metal1 ;\n        RECT 0.000 7.340 1.440 7.780 ;\n") in text
    assert ("  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"
            "    PORT\n      LAYER Metal1 ;\n        RECT 0.000 -0.220 1.440 0.220 ;\n") in text
    assert text.count("SHAPE ABUTMENT") == 2


def test_row_cell_signal_pin_and_obstructions(tmp_path):
    shapes = row_drawing()
    pins, obstructions = parse(row_abstract(tmp_path, shapes))
    assert list(pins) == ["A", "VDD", "VSS"]
    assert pins["A"] == {"DIRECTION": "INPUT", "USE": "SIGNAL",
                         "ports": [[("Metal2", (600, 3000, 800, 4000))]]}
    assert list(obstructions) == ["Metal1", "Metal2", "Via1"]
    assert obstructions["Metal1"] == [(200, 1000, 1240, 1300)]
    assert obstructions["Metal2"] == [(600, 1000, 800, 3000)]
    assert obstructions["Via1"] == [(600, 1055, 790, 1245)]

    # every piece of metal lies under a pin or an obstruction
    for metal in ("Metal1", "Metal2"):
        cover = region(obstructions.get(metal, []))
        for pin in pins.values():
            cover += region(rect for port in pin["ports"] for layer, rect in port if layer == metal)
        assert (region(shapes[metal]) - cover).is_empty(), metal


def test_row_spacer_without_signal_pins(tmp_path):
    shapes = row_drawing()
    for name in ("Via1", "Metal2", "Metal2.pin"):
        del shapes[name]
    shapes["Metal1"] = shapes["Metal1.pin"]
    shapes["labels"] = shapes["labels"][:2]
    ports = {name: ROW_PORTS[name] for name in ("VDD", "VSS")}
    text = row_abstract(tmp_path, shapes, ports, "CORE SPACER")
    assert "    CLASS CORE SPACER ;\n" in text
    assert "OBS" not in text


def test_row_cell_wire_across_the_width(tmp_path):
    shapes = row_drawing()
    shapes["Metal1"].append((0, 2000, 3 * ROW_SITE.width, 2200))
    _, obstructions = parse(row_abstract(tmp_path, shapes))
    assert (0, 2000, 1440, 2200) in obstructions["Metal1"]


def test_site_lef():
    assert lef.site_text(ROW_SITE) == (
        'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
        "SITE FolioHvSite\n    CLASS CORE ;\n    SYMMETRY Y ;\n    SIZE 0.480 BY 7.560 ;\n"
        "END FolioHvSite\n\nEND LIBRARY\n")


def test_site_lef_file(tmp_path):
    out = lef.write_site_lef(ROW_SITE, tmp_path / "site" / "folio_site.lef")
    assert out.read_text() == lef.site_text(ROW_SITE)


def test_block_rails_do_not_abut(tmp_path):
    shapes = drawing()
    shapes["top"]["Metal2"].append((8000, 7000, 9000, 8000))
    shapes["top"]["Metal2.pin"].append((8000, 7000, 9000, 8000))
    shapes["labels"].append(("Metal2.text", "VDD", 8500, 7500))
    gds = write_gds(tmp_path / "block.gds", shapes)
    ports = dict(PORTS, VDD=("INOUT", "POWER"))
    text = lef.write_lef(gds, "OUTDRV_X", ports, tmp_path / "a.lef").read_text()
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n" in text
    assert "SHAPE" not in text


# refused row cells

def test_missing_rail_label(tmp_path):
    shapes = row_drawing()
    shapes["labels"] = shapes["labels"][1:]
    expect_row_error(tmp_path, shapes, "port VDD has no label")


@pytest.mark.parametrize("site, pattern", [
    (lef.Site("FolioHvSite", 0, 7560), "width 0 is not a whole positive number of nm"),
    (lef.Site("FolioHvSite", 480, 7.56), "height 7.56 is not a whole positive number of nm"),
    (lef.Site("Folio Hv", 480, 7560), "site name 'Folio Hv' is not one LEF word"),
    (lef.Site("FolioHvSite", 480, 7560, "Z"), "symmetry 'Z' is not one of"),
])
def test_garbled_site(tmp_path, site, pattern):
    expect_row_error(tmp_path, row_drawing(), pattern, site=site)
    with pytest.raises(lef.LefError, match=pattern):
        lef.site_text(site)


# ----------------------------------------------------------------------------
# refused inputs
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="OUTDRV_X: GDS file .* not found"):
        lef.write_lef(tmp_path / "none.gds", "OUTDRV_X", PORTS, tmp_path / "a.lef")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(lef.LefError, match="OUTDRV_X: GDS file .* cannot be read"):
        lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "a.lef")


def test_missing_cell(tmp_path):
    expect_error(tmp_path, drawing(), "OUTDRV_Y: not found in", cell="OUTDRV_Y")


def test_database_unit_other_than_1_nm(tmp_path):
    shapes = drawing()
    shapes["dbu"] = 0.0005
    expect_error(tmp_path, shapes, "database unit")


def test_no_outline(tmp_path):
    shapes = drawing()
    del shapes["top"]["prBoundary"]
    expect_error(tmp_path, shapes, "no prBoundary 189/4 box in the top cell")


def test_outline_of_two_boxes(tmp_path):
    shapes = drawing()
    shapes["top"]["prBoundary"].append((12000, 0, 13000, 8000))
    expect_error(tmp_path, shapes, "prBoundary is not one rectangle")


@pytest.mark.parametrize("corner", [(1, 0), (0, 1), (-1, 0), (0, -1)])
def test_outline_off_origin(tmp_path, corner):
    shapes = drawing()
    x, y = corner
    shapes["top"]["prBoundary"] = [(x, y, 10000, 8000)]
    expect_error(tmp_path, shapes, "outline lower left is at .* it must be at 0 0")


def test_port_without_label(tmp_path):
    ports = dict(PORTS, NG=("INPUT", "SIGNAL"))
    expect_error(tmp_path, drawing(), "port NG has no label", ports=ports)


def test_port_without_pin_shape(tmp_path):
    shapes = drawing()
    shapes["top"]["Metal2.pin"] = shapes["top"]["Metal2.pin"][1:]
    expect_error(tmp_path, shapes, "port PG has no Metal2.pin shape under its label")


def test_label_just_outside_pin_shape(tmp_path):
    shapes = drawing()
    shapes["labels"][0] = ("Metal2.text", "PG", 2001, 7500)
    expect_error(tmp_path, shapes, "port PG has no Metal2.pin shape under its label at 2.001 7.500")


def test_label_on_the_other_metal(tmp_path):
    shapes = drawing()
    shapes["labels"][0] = ("Metal1.text", "PG", 1500, 7500)
    expect_error(tmp_path, shapes, "port PG has no Metal1.pin shape")


def test_label_not_a_listed_port(tmp_path):
    shapes = drawing()
    shapes["labels"].append(("Metal2.text", "NG", 1500, 7400))
    expect_error(tmp_path, shapes, "label 'NG' on Metal2.text at 1.500 7.400 is not a listed port")


def test_pin_shape_with_two_labels(tmp_path):
    ports = dict(PORTS, NG=("INPUT", "SIGNAL"))
    shapes = drawing()
    shapes["labels"].append(("Metal2.text", "NG", 1500, 7400))
    expect_error(tmp_path, shapes, "Metal2.pin shape at 1.000 7.000 2.000 8.000 has labels NG, PG",
                 ports=ports)


def test_touching_pin_shapes_of_two_ports(tmp_path):
    ports = dict(PORTS, NG=("INPUT", "SIGNAL"))
    shapes = drawing()
    shapes["top"]["Metal2"].append((2000, 7000, 3000, 8000))
    shapes["top"]["Metal2.pin"].append((2000, 7000, 3000, 8000))
    shapes["labels"].append(("Metal2.text", "NG", 2500, 7500))
    expect_error(tmp_path, shapes, "has labels NG, PG", ports=ports)


def test_pin_shape_off_metal(tmp_path):
    shapes = drawing()
    shapes["top"]["Metal2"][1] = (1000, 7000, 2000, 7999)
    expect_error(tmp_path, shapes, "Metal2.pin shape of PG at .* is not all on Metal2")


@pytest.mark.parametrize("value, pattern", [
    (("IN", "SIGNAL"), "direction 'IN'"),
    (("INPUT", "CLOCK"), "use 'CLOCK'"),
    (("INPUT",), "needs \\(direction, use\\)"),
])
def test_bad_port_kind(tmp_path, value, pattern):
    expect_error(tmp_path, drawing(), f"port PG .*{pattern}", ports=dict(PORTS, PG=value))


def test_bad_class(tmp_path):
    expect_error(tmp_path, drawing(), "class 'PAD' is not one of", macro_class="PAD")


def test_row_cell_without_site(tmp_path):
    expect_error(tmp_path, drawing(), "class CORE needs a site", macro_class="CORE")


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_command_line_writes_the_same_file(base, tmp_path):
    _, gds = base
    out = tmp_path / "cli.lef"
    code = lef.main([str(gds), "OUTDRV_X", str(out), "--port", "PG:INPUT:SIGNAL", "--port", "PAD:INOUT:SIGNAL"])
    assert code == 0
    assert out.read_bytes() == lef.write_lef(gds, "OUTDRV_X", PORTS, tmp_path / "api.lef").read_bytes()


def test_command_line_fails_on_refused_input(base, tmp_path, capsys):
    _, gds = base
    code = lef.main([str(gds), "OUTDRV_X", str(tmp_path / "a.lef"), "--port", "PG:INPUT:SIGNAL"])
    assert code == 1
    assert "OUTDRV_X" in capsys.readouterr().err


@pytest.mark.parametrize("port", ["PG:INPUT", "PG:INPUT:SIGNAL:X", "PG::SIGNAL"])
def test_command_line_refuses_garbled_port(base, tmp_path, port):
    _, gds = base
    with pytest.raises(SystemExit) as caught:
        lef.main([str(gds), "OUTDRV_X", str(tmp_path / "a.lef"), "--port", port])
    assert caught.value.code != 0


def test_command_line_refuses_repeated_port(base, tmp_path):
    _, gds = base
    with pytest.raises(SystemExit) as caught:
        lef.main([str(gds), "OUTDRV_X", str(tmp_path / "a.lef"),
                  "--port", "PG:INPUT:SIGNAL", "--port", "PG:INPUT:SIGNAL"])
    assert caught.value.code != 0


def test_module_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "folio.lef", str(tmp_path / "none.gds"), "OUTDRV_X",
                             str(tmp_path / "a.lef"), "--port", "PG:INPUT:SIGNAL"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "OUTDRV_X: GDS file" in result.stderr
