# ----------------------------------------------------------------------------
# test_area_check.py: slice AD and PD against the model
# ----------------------------------------------------------------------------

import json
import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from folio.area import area_check
from folio.area.area_check import (CheckError, check_cell, compare, failures, main, pad_side,
                              slice_boxes, worst)
from folio.area.area_model import model_slice
from folio.driver.slice import SliceSpec
from folio.extraction import Device, ExtractionError, locate, read_ext, read_netlist
from folio.kit import LAYERS, Kit

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Kit(root=PDK_ROOT)

CASE = Path(__file__).parent / "cases" / "area"
FILES = ("flat.ext", "flat.spice", "SLICES.spice")

NMOS = SliceSpec("nmos", W=4.0, w=2.0, d=1.0, S=0.11, G0=2.0, G1=1.24, L=0.6)
SLICES = {"nmos": NMOS, "pmos": replace(NMOS, device="pmos")}

# placed slice boxes, um
BOXES = {
    "SLICES__nmos0": (0.0, 0.0, 6.22, 8.48),
    "SLICES__pmos0": (0.0, 10.0, 6.22, 18.48),
}

# PAD-side terminal of each finger, as written and in .ext units of 0.005 um
PAD_AREA      = (2.16, 86400)
PAD_PERIMETER = (4.16, 832)


@pytest.fixture(autouse=True)
def driver_table(monkeypatch):
    monkeypatch.setitem(area_check.DRIVERS, "SLICES", SLICES)


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def case(folder, *edits, boxes=BOXES):
    """The SLICES case and its GDS in folder, each (file, old, new) edit made at its first match."""
    for name in FILES:
        (folder / name).write_text((CASE / name).read_text())
    for name, old, new in edits:
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new, 1))
    gds(folder / "SLICES.gds", boxes)
    return folder


def gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("SLICES")
    layer = layout.layer(*LAYERS["prBoundary"])
    for name, (left, bottom, right, upper) in boxes.items():
        slice_cell = layout.create_cell(name)
        slice_cell.shapes(layer).insert(db.DBox(0, 0, right - left, upper - bottom))
        top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(left, bottom)))
    layout.write(str(path))


def scale(folder, device, area=1.0, perimeter=1.0):
    """Scale the PAD-side area and perimeter of every finger of one slice in all three files.

    The .ext values are rounded to Magic's 0.005 um grid. That moves a perimeter by up to
    0.05 %, inside the 0.1 % that matches a record to its netlist device."""
    model = f"sg13_hv_{device}"
    for name in FILES:
        path = folder / name
        lines = []
        for line in path.read_text().splitlines(keepends=True):
            if model in line and name.endswith(".ext"):
                line = line.replace(f"{PAD_AREA[1]},{PAD_PERIMETER[1]}",
                                    f"{round(PAD_AREA[1] * area)},"
                                    f"{round(PAD_PERIMETER[1] * perimeter)}")
            elif model in line:
                line = line.replace(f"={PAD_AREA[0]}p", f"={PAD_AREA[0] * area:.6g}p")
                line = line.replace(f"={PAD_PERIMETER[0]}u", f"={PAD_PERIMETER[0] * perimeter:.6g}u")
            lines.append(line)
        path.write_text("".join(lines))
    return folder


def run(folder):
    return check_cell("SLICES", KIT, folder / "SLICES.gds", folder / "SLICES.spice", folder)


def models():
    return [model_slice(f"SLICES__{kind}0", spec, KIT) for kind, spec in SLICES.items()]


def located(folder):
    written = read_netlist(folder / "SLICES.spice", "SLICES")
    return locate(written, read_netlist(folder / "flat.spice"), read_ext(folder / "flat.ext"))


def by_name(results):
    return {result.name: result for result in results}


# ----------------------------------------------------------------------------
# Slice boxes and PAD side
# ----------------------------------------------------------------------------

def test_slice_boxes(tmp_path):
    boxes = slice_boxes(case(tmp_path) / "SLICES.gds", "SLICES")
    assert boxes.keys() == BOXES.keys()
    for name, box in BOXES.items():
        assert boxes[name] == pytest.approx(box)


def test_no_gds(tmp_path):
    with pytest.raises(CheckError, match="SLICES.gds not found"):
        slice_boxes(tmp_path / "SLICES.gds", "SLICES")


def test_no_top_cell(tmp_path):
    with pytest.raises(CheckError, match="no cell OUTDRV_S_16MA"):
        slice_boxes(case(tmp_path) / "SLICES.gds", "OUTDRV_S_16MA")


def test_garbled_gds(tmp_path):
    path = tmp_path / "SLICES.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(CheckError, match="SLICES.gds"):
        slice_boxes(path, "SLICES")


def finger(drain, source):
    params = {"ad": 2.16e-12, "pd": 4.16e-6, "as": 0.68e-12, "ps": 4.68e-6, "w": 2e-6, "l": 0.6e-6}
    return Device("X9", [drain, "NG", source, "VSS"], "sg13_hv_nmos", params)


def test_pad_side():
    assert pad_side(finger("PAD", "VSS")) == pytest.approx((2.16, 4.16))
    assert pad_side(finger("VSS", "PAD")) == pytest.approx((0.68, 4.68))


@pytest.mark.parametrize("drain, source, message", [
    ("PAD", "PAD", "X9 has both terminals on PAD"),
    ("VSS", "VSS", "X9 has neither terminal on PAD"),
])
def test_pad_on_both_or_neither(drain, source, message):
    with pytest.raises(CheckError, match=message):
        pad_side(finger(drain, source))


@pytest.mark.parametrize("nets, message", [
    (["PAD", "NG", "PAD", "VSS"], "X3 has both terminals on PAD"),
    (["VSS", "NG", "VSS", "VSS"], "X3 has neither terminal on PAD"),
])
def test_slice_with_pad_on_both_or_neither(tmp_path, nets, message):
    folder = case(tmp_path)
    devices = located(folder)
    devices[0] = replace(devices[0], nets=nets)
    with pytest.raises(CheckError, match=message):
        compare(models(), slice_boxes(folder / "SLICES.gds", "SLICES"), devices)


# ----------------------------------------------------------------------------
# Base case
# ----------------------------------------------------------------------------

def test_base_case(tmp_path):
    results = by_name(run(case(tmp_path)))
    assert results.keys() == BOXES.keys()

    nmos, pmos = results["SLICES__nmos0"], results["SLICES__pmos0"]
    assert nmos.devices == ["X1", "X3"]
    assert pmos.devices == ["X0", "X2"]
    for result in (nmos, pmos):
        assert result.fingers == 2
        assert result.ad_model == pytest.approx(4.32)
        assert result.pd_model == pytest.approx(8.32)
        assert result.ad_extracted == pytest.approx(4.32)
        assert result.pd_extracted == pytest.approx(8.32)
        assert abs(result.ad_error) < 1e-9
        assert abs(result.pd_error) < 1e-9
        assert result.area_drawn == pytest.approx(6.22 * 8.48)
        assert result.within()
    assert failures(results.values()) == []


# ----------------------------------------------------------------------------
# 1 % limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("figure, equation", [("AD", 2), ("PD", 3)])
@pytest.mark.parametrize("factor, fails", [(1.0101, True), (0.9899, True), (1.0099, False)])
def test_one_percent(tmp_path, device, figure, equation, factor, fails):
    keyword = "area" if figure == "AD" else "perimeter"
    results = run(scale(case(tmp_path), device, **{keyword: factor}))
    result = by_name(results)[f"SLICES__{device}0"]
    assert getattr(result, f"{figure.lower()}_error") == pytest.approx(factor - 1, abs=1e-5)

    lines = failures(results)
    if fails:
        sign = "+" if factor > 1 else "-"
        assert len(lines) == 1
        assert lines[0].startswith(f"SLICES__{device}0: {figure} ")
        assert f"by Eq. {equation}, {sign}1.01 %, outside 1 %" in lines[0]
    else:
        assert lines == []


@pytest.mark.parametrize("nmos, pmos, expected", [
    ({"area": 1.005}, {"perimeter": 0.98}, ("SLICES__pmos0", "PD")),
    ({"area": 0.98}, {"perimeter": 1.005}, ("SLICES__nmos0", "AD")),
    ({"perimeter": 1.02}, {"area": 1.004}, ("SLICES__nmos0", "PD")),
    ({"perimeter": 1.004}, {"area": 0.97}, ("SLICES__pmos0", "AD")),
])
def test_worst(tmp_path, nmos, pmos, expected):
    results = run(scale(scale(case(tmp_path), "nmos", **nmos), "pmos", **pmos))
    for order in (results, results[::-1]):
        result, figure = worst(order)
        assert (result.name, figure) == expected


def test_worst_of_nothing():
    with pytest.raises(CheckError, match="no slice compared"):
        worst([])


# ----------------------------------------------------------------------------
# Devices and slices that do not agree
# ----------------------------------------------------------------------------

PMOS_LINES = {
    "flat.ext": ('device msubckt sg13_hv_pmos 838 2648 839 2649 l=120 w=400 "label3x" "label1x" '
                 '240 0 "label3x" 400 27200,936 "label2x" 400 86400,832\n'),
    "flat.spice": ("X2 label2x label1x label3x label3x sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p "
                   "ps=4.68u w=2u l=0.6u\n"),
    "SLICES.spice": ("X2 PAD PG VDD VDD sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u "
                     "l=0.6u pre_layout=0\n"),
}


def test_finger_missing_everywhere(tmp_path):
    folder = case(tmp_path, *((name, line, "") for name, line in PMOS_LINES.items()))
    with pytest.raises(CheckError, match="SLICES__pmos0: 1 devices in the slice, 2 fingers drawn"):
        run(folder)


def test_finger_missing_from_written_netlist(tmp_path):
    folder = case(tmp_path, ("SLICES.spice", PMOS_LINES["SLICES.spice"], ""))
    with pytest.raises(ExtractionError, match="the written one 3"):
        run(folder)


def test_extra_finger(tmp_path):
    extra = {name: line + line.replace("X2 ", "X4 ").replace("838 2648 839", "1390 2648 1391")
             for name, line in PMOS_LINES.items()}
    folder = case(tmp_path, *((name, line, extra[name]) for name, line in PMOS_LINES.items()),
                  boxes={**BOXES, "SLICES__pmos0": (0.0, 10.0, 9.0, 18.48)})
    with pytest.raises(CheckError, match="SLICES__pmos0: 3 devices in the slice, 2 fingers drawn"):
        run(folder)


def test_device_outside_every_slice(tmp_path):
    folder = case(tmp_path, ("flat.ext", "838 2648 839 2649", "838 4048 839 4049"))
    with pytest.raises(CheckError, match=r"at \(4\.190, 20\.240\) um lies in no slice"):
        run(folder)


def test_device_in_two_slices(tmp_path):
    folder = case(tmp_path, boxes={**BOXES, "SLICES__pmos0": (0.0, 3.0, 6.22, 18.48)})
    with pytest.raises(CheckError, match="lies in SLICES__nmos0, SLICES__pmos0"):
        run(folder)


def test_device_of_the_other_model(tmp_path):
    folder = case(tmp_path, ("flat.ext", "286 2648 287 2649", "286 1048 287 1049"))
    with pytest.raises(CheckError,
                       match="X0 is a sg13_hv_pmos in the sg13_hv_nmos slice SLICES__nmos0"):
        run(folder)


def test_slice_not_placed(tmp_path):
    folder = case(tmp_path, boxes={"SLICES__nmos0": BOXES["SLICES__nmos0"]})
    with pytest.raises(CheckError, match="slice SLICES__pmos0 is not placed"):
        run(folder)


def test_slice_not_in_table(tmp_path):
    folder = case(tmp_path, boxes={**BOXES, "SLICES__nmos1": (10.0, 0.0, 16.22, 8.48)})
    with pytest.raises(CheckError, match="slices SLICES__nmos1 are not in the cell table"):
        run(folder)


def test_not_a_driver(tmp_path):
    folder = case(tmp_path)
    with pytest.raises(CheckError, match="OUTDRV_X: not a driver cell"):
        check_cell("OUTDRV_X", KIT, folder / "SLICES.gds", folder / "SLICES.spice", folder)


@pytest.mark.parametrize("name, exception", [
    ("SLICES.gds", CheckError),
    ("SLICES.spice", ExtractionError),
    ("flat.spice", ExtractionError),
    ("flat.ext", ExtractionError),
])
def test_missing_file(tmp_path, name, exception):
    folder = case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(exception, match=f"{name} not found"):
        run(folder)


@pytest.mark.parametrize("old, new, message", [
    (" ad=2.16p", "", "X0 has no ad"),
    ("ad=2.16p", "ad=2.1.6p", r"'2\.1\.6p' is not a number"),
])
def test_unreadable_drain_area(tmp_path, old, new, message):
    folder = case(tmp_path, ("SLICES.spice", old, new))
    with pytest.raises(ExtractionError, match=message):
        run(folder)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(folder, cell="SLICES"):
    return [cell, "--gds", str(folder / "SLICES.gds"), "--netlist", str(folder / "SLICES.spice"),
            "--work", str(folder), "--out", str(folder / "area" / "adpd.json"),
            "--pdk-root", PDK_ROOT]


def test_main_passes(tmp_path, capsys):
    folder = case(tmp_path)
    assert main(arguments(folder)) == 0
    output = capsys.readouterr()
    assert "worst: " in output.out
    assert output.err == ""

    report = json.loads((folder / "area" / "adpd.json").read_text())
    assert report["tolerance"] == 0.01
    slices = report["cells"]["SLICES"]["slices"]
    assert [entry["name"] for entry in slices] == ["SLICES__nmos0", "SLICES__pmos0"]
    assert slices[0]["ad_extracted"] == pytest.approx(4.32)


def test_main_outside_one_percent(tmp_path, capsys):
    folder = scale(case(tmp_path), "nmos", area=1.0101)
    assert main(arguments(folder)) == 1
    output = capsys.readouterr()
    assert re.search(r"worst: AD of SLICES__nmos0, +\+1\.01 %", output.out)
    assert ("error: SLICES__nmos0: AD 4.364 um2 extracted, 4.320 um2 by Eq. 2, +1.01 %, "
            "outside 1 %") in output.err
    assert (folder / "area" / "adpd.json").is_file()


@pytest.mark.parametrize("cell, edits, message", [
    ("SLICES", [("SLICES.spice", "ad=2.16p", "ad=2.1.6p")], "is not a number"),
    ("SLICES", [("flat.ext", "838 2648 839 2649", "838 4048 839 4049")], "lies in no slice"),
    ("OUTDRV_X", [], "OUTDRV_X: not a driver cell"),
])
def test_main_error(tmp_path, capsys, cell, edits, message):
    folder = case(tmp_path, *edits)
    assert main(arguments(folder, cell)) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ")
    assert message in error
    assert not (folder / "area" / "adpd.json").exists()


def test_main_without_kit(tmp_path, capsys):
    folder = case(tmp_path)
    assert main(arguments(folder)[:-1] + [str(tmp_path / "pdk")]) == 1
    assert "not found under" in capsys.readouterr().err
