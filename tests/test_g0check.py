# ----------------------------------------------------------------------------
# test_g0check.py: tests of the slice G0 check
# ----------------------------------------------------------------------------

import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from folio.driver.g0check import G0CheckError, check, main
from folio.kit import LAYERS

ROOT = Path(__file__).resolve().parents[1]
TOP = "OUTDRV_T_16MA"
NMOS = f"{TOP}__nmos0"
PMOS = f"{TOP}__pmos0"

# ----------------------------------------------------------------------------
# test slice geometry (um)
# ----------------------------------------------------------------------------

CONTACT   = 0.16
PITCH     = 0.36
ENCLOSURE = 0.07
ENDCAP    = 0.18
COMB      = (0.30, 0.60)
RING      = 0.50
SIDE      = 1.00
G1        = 1.00

NOMINAL = {"fingers": 2, "w": 2.0, "L": 0.6, "d": 1.0, "S": 0.11, "G0": 2.0}


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def draw_ring(shapes, left, bottom, right, top):
    shapes.insert(box(left - RING, bottom - RING, right + RING, bottom))
    shapes.insert(box(left - RING, top, right + RING, top + RING))
    shapes.insert(box(left - RING, bottom, left, top))
    shapes.insert(box(right, bottom, right + RING, top))


def draw_slice(layout, cell, fingers=2, w=2.0, L=0.6, d=1.0, S=0.11, G0=2.0, G0_bottom=None,
               lengths=None, island=None, island_columns=1, island_psd=True, gates=True,
               drain_contacts=True,
               ring="closed", pad="drains", mirrored=False):
    layer = {name: layout.layer(*LAYERS[name])
             for name in ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Via1", "Metal2")}
    activ, poly, cont = (cell.shapes(layer[name]) for name in ("Activ", "GatPoly", "Cont"))
    lengths = lengths or [L] * fingers
    G0_bottom = G0 if G0_bottom is None else G0_bottom
    columns = {"drains": [], "sources": []}

    def column(left, kind="sources"):
        columns[kind].append(left)
        y = ENCLOSURE
        while y + CONTACT <= w - ENCLOSURE + 1e-9:
            cont.insert(box(left, y, left + CONTACT, y + CONTACT))
            y += PITCH

    # outer source, or a strip butted to a tap island
    x = 0.0
    if island:
        island_left = -island - CONTACT - ENCLOSURE - PITCH * (island_columns - 1)
        activ.insert(box(island_left, -0.2, -island + ENCLOSURE, w + 0.2))
        if island_psd:
            cell.shapes(layer["pSD"]).insert(box(island_left, -0.2, -island + ENCLOSURE, w + 0.2))
        for number in range(island_columns):
            column(-island - CONTACT - PITCH * number)
        left_end = island_left
    else:
        column(-S - CONTACT)
        left_end = -S - CONTACT - ENCLOSURE

    # gates with their drains and inner sources
    gate_left = []
    for index, length in enumerate(lengths):
        gate_left.append(x)
        x += length
        if index == fingers - 1:
            column(x + S)
            right_end = x + S + CONTACT + ENCLOSURE
        elif index % 2 == 0:
            if drain_contacts:
                column(x + d, "drains")
            x += 2 * d + CONTACT
        else:
            column(x + S)
            x += 2 * S + CONTACT
    activ.insert(box(-island if island else left_end, 0, right_end, w))

    # gate comb
    if gates:
        for left, length in zip(gate_left, lengths):
            poly.insert(box(left, -ENDCAP, left + length, w + COMB[0]))
        poly.insert(box(gate_left[0], w + COMB[0], gate_left[-1] + lengths[-1], w + COMB[1]))
        cont.insert(box(gate_left[0], w + 0.37, gate_left[0] + CONTACT, w + 0.53))

    # PAD wiring: Metal1 and one Via1 on each chosen column, Metal2 across the cell
    if pad:
        for left in columns[pad]:
            cell.shapes(layer["Metal1"]).insert(box(left - 0.05, 0.02, left + CONTACT + 0.05, w - 0.02))
            centre = left + CONTACT / 2
            cell.shapes(layer["Via1"]).insert(box(centre - 0.095, w / 2 - 0.095, centre + 0.095, w / 2 + 0.095))
        cell.shapes(layer["Metal2"]).insert(box(-20.0, w / 2 - 0.2, 40.0, w / 2 + 0.2))

    # guard rings
    if ring != "none":
        draw_rings(activ, cont, w, G0, G0_bottom, left_end, right_end, ring)
    if mirrored:
        cell.transform(db.Trans(db.Trans.M90))


def draw_rings(activ, cont, w, G0, G0_bottom, left_end, right_end, ring):
    inner = (left_end - SIDE, -G0_bottom, right_end + SIDE, w + G0)
    if ring == "open":
        activ.insert(box(inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[1]))
        activ.insert(box(inner[0] - RING, inner[1], inner[0], inner[3]))
        activ.insert(box(inner[2], inner[1], inner[2] + RING, inner[3]))
    else:
        draw_ring(activ, *inner)
    cont.insert(box(inner[0] - 0.33, 0, inner[0] - 0.17, CONTACT))
    offset = RING + G1
    draw_ring(activ, inner[0] - offset, inner[1] - offset, inner[2] + offset, inner[3] + offset)


def write_case(folder, slices, requests=None, top=TOP):
    """Layout of the given slices and its request file, with nominal requests."""
    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    entries = {}
    labels = parent.shapes(layout.layer(*LAYERS["Metal2.text"]))
    for position, (name, geometry) in enumerate(slices.items()):
        if geometry is not None:
            cell = layout.create_cell(name)
            draw_slice(layout, cell, **geometry)
            parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(60.0 * position), 0)))
            if geometry.get("pad", "drains"):
                centre = geometry.get("w", 2.0) / 2
                labels.insert(db.Text("PAD", db.Trans(nm(60.0 * position - 10.0), nm(centre))))
        kind = "pmos" if "__pmos" in name else "nmos"
        entries[name] = dict(NOMINAL, device=f"sg13_hv_{kind}", S_served=[])
        if geometry is not None and "fingers" in geometry:
            entries[name]["fingers"] = geometry["fingers"]
    for name, changes in (requests or {}).items():
        if changes is None:
            del entries[name]
        else:
            entries[name].update(changes)

    gds = folder / f"{top}.gds"
    layout.write(str(gds))
    request = folder / f"{top}.g0.json"
    request.write_text(json.dumps({"cell": top, "grid": 0.005, "pad": "PAD", "slices": entries}))
    return gds, request


def run(folder, slices, requests=None):
    results = check(*write_case(folder, slices, requests))
    return {result.name: result for result in results}


def messages(result):
    return "\n".join(result.failures)


# ----------------------------------------------------------------------------
# clean slices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [2, 4])
def test_clean_slice_passes(tmp_path, fingers):
    result = run(tmp_path, {NMOS: {"fingers": fingers}})[NMOS]
    assert result.passed, result.failures
    assert result.gates == fingers and result.pieces == fingers + 1
    assert result.minimum["L"] == result.maximum["L"] == pytest.approx(0.6)
    assert result.minimum["d"] == result.maximum["d"] == pytest.approx(1.0)
    assert result.minimum["S"] == result.maximum["S"] == pytest.approx(0.11)
    assert result.minimum["G0"] == result.maximum["G0"] == pytest.approx(2.0)
    assert result.maximum["d+L+S"] == pytest.approx(1.71)
    assert len(result.values["G0"]) == fingers


def test_clean_pmos_passes(tmp_path):
    assert run(tmp_path, {PMOS: {"fingers": 4}})[PMOS].passed


# ----------------------------------------------------------------------------
# G0 against the request and the rule
# ----------------------------------------------------------------------------

def test_g0_just_below_rule_fails_both(tmp_path):
    result = run(tmp_path, {NMOS: {"G0": 1.705}})[NMOS]
    assert not result.passed
    text = messages(result)
    assert "G0 1.705 um at drain 0 top, request 2.000 um" in text
    assert "G0 1.705 um at drain 0 bottom, request 2.000 um" in text
    assert "G0 1.705 um not above d + L + S = 1.710 um" in text


def test_g0_just_above_rule_passes(tmp_path):
    result = run(tmp_path, {NMOS: {"G0": 1.715}}, {NMOS: {"G0": 1.715}})[NMOS]
    assert result.passed, result.failures


def test_g0_at_rule_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"G0": 1.71}}, {NMOS: {"G0": 1.71}})[NMOS]
    assert result.failures == ["G0 1.710 um not above d + L + S = 1.710 um"]


@pytest.mark.parametrize("top, bottom, end", [(1.705, 2.0, "top"), (2.0, 1.705, "bottom")])
def test_unequal_g0_takes_smaller(tmp_path, top, bottom, end):
    result = run(tmp_path, {NMOS: {"fingers": 4, "G0": top, "G0_bottom": bottom}})[NMOS]
    assert result.minimum["G0"] == pytest.approx(1.705)
    assert result.maximum["G0"] == pytest.approx(2.0)
    text = messages(result)
    assert f"G0 1.705 um at drain 1 {end}, request 2.000 um" in text
    assert "G0 1.705 um not above d + L + S = 1.710 um" in text
    assert "2.000 um not above" not in text


# ----------------------------------------------------------------------------
# d, L and S against the request
# ----------------------------------------------------------------------------

def test_d_one_step_off_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"d": 1.005}})[NMOS]
    assert "d 1.005 um at gate 0, request 1.000 um" in messages(result)


def test_short_d_fails_on_request_alone(tmp_path):
    result = run(tmp_path, {NMOS: {"d": 0.5}})[NMOS]
    assert not result.passed
    assert all(message.startswith("d 0.500 um") for message in result.failures)
    assert result.minimum["G0"] > result.maximum["d+L+S"]


def test_l_one_step_off_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"fingers": 4, "lengths": [0.6, 0.6, 0.605, 0.6]}})[NMOS]
    assert result.failures == ["L 0.605 um at gate 2, request 0.600 um"]


@pytest.mark.parametrize("length, passed", [(0.602, True), (0.603, False)])
def test_l_compared_on_grid(tmp_path, length, passed):
    result = run(tmp_path, {NMOS: {"lengths": [0.6, length]}})[NMOS]
    assert result.passed == passed, result.failures


def test_s_one_step_off_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"S": 0.115}})[NMOS]
    assert "S 0.115 um at gate 0, request 0.110 um" in messages(result)
    assert "S 0.115 um at gate 1, request 0.110 um" in messages(result)


# ----------------------------------------------------------------------------
# island source
# ----------------------------------------------------------------------------

def test_island_source_needs_s_served(tmp_path):
    result = run(tmp_path, {NMOS: {"island": 0.49, "G0": 2.1}}, {NMOS: {"G0": 2.1}})[NMOS]
    assert result.failures == ["S 0.490 um at gate 0, request 0.110 um"]


def test_island_source_fails_rule(tmp_path):
    result = run(tmp_path, {NMOS: {"island": 0.49, "G0": 1.75}},
                 {NMOS: {"G0": 1.75, "S_served": [0.49]}})[NMOS]
    assert result.failures == ["G0 1.750 um not above d + L + S = 2.090 um"]


def test_island_source_passes_wide_g0(tmp_path):
    result = run(tmp_path, {NMOS: {"island": 0.49, "G0": 2.1}},
                 {NMOS: {"G0": 2.1, "S_served": [0.49]}})[NMOS]
    assert result.passed, result.failures
    assert (result.minimum["S"], result.maximum["S"]) == pytest.approx((0.11, 0.49))
    assert result.maximum["d+L+S"] == pytest.approx(2.09)


@pytest.mark.parametrize("mirrored", [False, True])
def test_island_worst_gate_on_either_side(tmp_path, mirrored):
    slices = {NMOS: {"fingers": 4, "island": 0.49, "G0": 1.75, "mirrored": mirrored}}
    result = run(tmp_path, slices, {NMOS: {"fingers": 4, "G0": 1.75, "S_served": [0.49]}})[NMOS]
    assert result.failures == ["G0 1.750 um not above d + L + S = 2.090 um"]
    assert result.maximum["d+L+S"] == pytest.approx(2.09)
    assert result.minimum["d+L+S"] == pytest.approx(1.71)


@pytest.mark.parametrize("mirrored", [False, True])
def test_nearest_island_column_serves(tmp_path, mirrored):
    slices = {NMOS: {"island": 0.49, "island_columns": 2, "G0": 2.1, "mirrored": mirrored}}
    result = run(tmp_path, slices, {NMOS: {"G0": 2.1, "S_served": [0.49]}})[NMOS]
    assert result.passed, result.failures
    assert result.maximum["S"] == pytest.approx(0.49)


ISLAND_REQUEST = {"G0": 2.1, "S_served": [0.49]}


@pytest.mark.parametrize("mirrored", [False, True])
def test_nmos_island_without_psd_fails(tmp_path, mirrored):
    slices = {NMOS: {"island": 0.49, "island_psd": False, "G0": 2.1, "mirrored": mirrored}}
    result = run(tmp_path, slices, {NMOS: ISLAND_REQUEST})[NMOS]
    # the island serves gate 0, or gate 1 once mirrored
    assert len(result.failures) == 1
    assert re.fullmatch(r"S 0\.490 um at gate [01] is served by a contact off ptap1, "
                        r"so the island beside it is no tap", result.failures[0])


@pytest.mark.parametrize("island_psd, passed", [(False, True), (True, False)])
def test_pmos_island_clear_of_psd(tmp_path, island_psd, passed):
    slices = {PMOS: {"island": 0.49, "island_psd": island_psd, "G0": 2.1}}
    result = run(tmp_path, slices, {PMOS: ISLAND_REQUEST})[PMOS]
    assert result.passed == passed, result.failures
    if not passed:
        assert "off ntap1" in messages(result)


def test_island_psd_in_the_top_cell_counts(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {"island": 0.49, "island_psd": False, "G0": 2.1}},
                              {NMOS: ISLAND_REQUEST})
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    top.shapes(layout.layer(*LAYERS["pSD"])).insert(box(-0.9, -0.2, -0.41, 2.2))
    layout.write(str(gds))
    results = check(gds, request)
    assert results[0].passed, results[0].failures


# ----------------------------------------------------------------------------
# PAD net, ballast floor and finger width
# ----------------------------------------------------------------------------

def test_pad_on_sources_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"fingers": 4, "pad": "sources"}})[NMOS]
    text = messages(result)
    assert "drain 0 not on the PAD net" in text
    assert "source 0 on the PAD net, where the drains belong" in text
    assert "source 2 on the PAD net, where the drains belong" in text


def test_slice_without_pad_wiring_fails(tmp_path):
    results = run(tmp_path, {NMOS: {}, PMOS: {"pad": None}})
    assert results[NMOS].passed
    assert "drain 0 not on the PAD net" in messages(results[PMOS])


def test_missing_pad_label_fails(tmp_path):
    with pytest.raises(G0CheckError, match="no PAD label"):
        run(tmp_path, {NMOS: {"pad": None}})


def test_d_below_ballast_floor_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"d": 0.995}}, {NMOS: {"d": 0.995}})[NMOS]
    assert "d 0.995 um at gate 0, below the ballast floor of 1.0 um" in messages(result)
    assert run(tmp_path, {NMOS: {}}, {NMOS: {"d": 1.0}})[NMOS].passed


def test_w_off_request_fails(tmp_path):
    result = run(tmp_path, {NMOS: {}}, {NMOS: {"w": 2.005}})[NMOS]
    assert "w 2.000 um at gate 0, request 2.005 um" in messages(result)


def edit_top(gds, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(TOP))
    layout.write(str(gds))


def test_activ_outside_the_slice_cell_counts(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})

    # a tap square in the top cell, 0.6 um above drain 0
    edit_top(gds, lambda layout, top: top.shapes(layout.layer(*LAYERS["Activ"])).insert(
        box(0.7, 2.6, 1.2, 3.1)))
    result = check(gds, request)[0]
    assert "Activ other than the inner ring lies 0.600 um from it" in messages(result)


def test_slice_placed_twice_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    edit_top(gds, lambda layout, top: top.insert(
        db.CellInstArray(layout.cell(NMOS).cell_index(), db.Trans(nm(0.0), nm(40.0)))))
    assert check(gds, request)[0].failures == ["slice placed 2 times, not once"]


# ----------------------------------------------------------------------------
# several slices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [NMOS, PMOS])
def test_only_the_failing_slice_fails(tmp_path, bad, capsys):
    slices = {NMOS: {}, PMOS: {"fingers": 4}}
    slices[bad] = dict(slices[bad], G0=1.705)
    gds, request = write_case(tmp_path, slices)
    results = {result.name: result for result in check(gds, request)}
    good = PMOS if bad == NMOS else NMOS
    assert results[good].passed and not results[bad].passed

    assert main([str(gds), str(request)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"PASS {good}  L 0.600  d 1.000  S 0.110  G0 2.000 > 1.710")
               for line in lines)
    assert f"FAIL {bad}: G0 1.705 um not above d + L + S = 1.710 um" in lines
    assert not any(line.startswith(f"FAIL {good}") for line in lines)


def test_slice_without_request_fails(tmp_path):
    results = run(tmp_path, {NMOS: {}, PMOS: {}}, {PMOS: None})
    assert results[NMOS].passed
    assert "has no request" in messages(results[PMOS])


def test_request_without_slice_fails(tmp_path):
    results = run(tmp_path, {NMOS: {}, PMOS: None})
    assert results[NMOS].passed
    assert "not in" in messages(results[PMOS])


# ----------------------------------------------------------------------------
# structure of a slice
# ----------------------------------------------------------------------------

def test_odd_finger_count_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"fingers": 3}})[NMOS]
    assert "3 gate fingers, an odd count" in result.failures


def test_finger_count_off_request_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"fingers": 2}}, {NMOS: {"fingers": 4}})[NMOS]
    assert "2 gate fingers, request 4" in result.failures


def test_slice_without_gates_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"gates": False}})[NMOS]
    assert result.failures == ["L not measurable, no gate fingers (no GatPoly crosses Activ)"]
    assert result.gates == 0


def test_drain_without_contact_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"drain_contacts": False}})[NMOS]
    assert "d not measurable, no contact in drain 0" in result.failures


def test_missing_inner_ring_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"ring": "none"}})[NMOS]
    assert result.failures == ["G0 not measurable, no closed guard ring around the fingers"]


def test_open_inner_ring_fails(tmp_path):
    result = run(tmp_path, {NMOS: {"ring": "open"}})[NMOS]
    assert ("G0 not measurable at drain 0 bottom, Activ other than the inner ring lies 2.000 um from it"
            in result.failures)


def test_device_off_cell_name_fails(tmp_path):
    result = run(tmp_path, {NMOS: {}}, {NMOS: {"device": "sg13_hv_pmos"}})[NMOS]
    assert result.failures == ["device sg13_hv_pmos does not match the nmos cell name"]


# ----------------------------------------------------------------------------
# unreadable inputs
# ----------------------------------------------------------------------------

def test_empty_layout_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: None})
    with pytest.raises(G0CheckError, match="no slice cells"):
        check(gds, request)


def test_missing_top_cell_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    request.write_text(request.read_text().replace(TOP, "OUTDRV_X", 1))
    with pytest.raises(G0CheckError, match="top cell OUTDRV_X"):
        check(gds, request)


def test_missing_gds_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    gds.unlink()
    with pytest.raises(G0CheckError, match="not found"):
        check(gds, request)


def test_garbled_gds_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(G0CheckError, match="not readable"):
        check(gds, request)


@pytest.mark.parametrize("text", [
    "{\"cell\": \"OUTDRV_T_16MA\", \"grid\": 0.005, \"slices\": {",
    "[]",
    "{\"cell\": \"OUTDRV_T_16MA\", \"grid\": 0.005, \"slices\": {}}",
    "{\"cell\": \"OUTDRV_T_16MA\", \"slices\": {\"OUTDRV_T_16MA__nmos0\": {}}}",
])
def test_garbled_request_fails(tmp_path, text):
    gds, request = write_case(tmp_path, {NMOS: {}})
    request.write_text(text)
    with pytest.raises(G0CheckError, match="request"):
        check(gds, request)


@pytest.mark.parametrize("key, value", [("G0", "2.0"), ("fingers", 2.0), ("S_served", [0]), ("L", None)])
def test_bad_request_value_fails(tmp_path, key, value):
    gds, request = write_case(tmp_path, {NMOS: {}}, {NMOS: {key: value}})
    with pytest.raises(G0CheckError, match=key):
        check(gds, request)


def test_missing_request_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    request.unlink()
    with pytest.raises(G0CheckError, match="not found"):
        check(gds, request)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "folio.driver.g0check", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_line(tmp_path):
    clean = tmp_path / "clean"
    clean.mkdir()
    gds, request = write_case(clean, {NMOS: {}})
    passed = command(gds, request)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == f"PASS {NMOS}  L 0.600  d 1.000  S 0.110  G0 2.000 > 1.710\n"

    missing = tmp_path / "absent.gds"
    failed = command(gds, request, missing, request)
    assert failed.returncode == 1
    assert f"FAIL layout {missing} not found" in failed.stdout.splitlines()

    assert command(gds).returncode == 2


def test_request_without_pad_net_fails(tmp_path):
    gds, request = write_case(tmp_path, {NMOS: {}})
    content = json.loads(request.read_text())
    del content["pad"]
    request.write_text(json.dumps(content))
    with pytest.raises(G0CheckError, match="no pad net name"):
        check(gds, request)
