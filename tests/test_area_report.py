# ----------------------------------------------------------------------------
# test_area_report.py: area report rendering
# ----------------------------------------------------------------------------

import json

import pytest

from folio.area import area_report
from folio.area.area_report import FIRST_LINE, ReportError, load, render, same_run


def slice_entry(name, device, W, box, ad_extracted=45.36, pd_extracted=54.96):
    left, bottom, right, top = box
    return {"name": name, "device": device, "W": W, "fingers": 6, "box": list(box),
            "area_drawn": (right - left) * (top - bottom), "area_eq1": 100.0,
            "area_eq1_islands": 100.0, "ad_model": 45.36, "ad_extracted": ad_extracted,
            "pd_model": 54.96, "pd_extracted": pd_extracted, "devices": ["X0"] * 6}


def run(commit="abc1234", changed=False):
    return {"commit": commit, "changed": changed, "date": "2026-12-22",
            "netlists": {"OUTDRV_S_16MA": "0123456789abcdef"}}


def adpd(first_error=0.003, second_error=0.008, changed=False):
    cells = {}
    for cell, width, error in (("OUTDRV_S_16MA", 10.0, first_error), ("OUTDRV_T_16MA", 11.0, second_error)):
        cells[cell] = {"inputs": {"gds": "g", "netlist": "n", "work": "w"}, "slices": [
            slice_entry(f"{cell}__nmos0", "sg13_hv_nmos", 42.0, (0, 0, width, 20.0),
                        ad_extracted=45.36 * (1 + error)),
            slice_entry(f"{cell}__pmos0", "sg13_hv_pmos", 126.0, (0, 30.0, 2 * width, 50.0))]}
    return {"tolerance": 0.01, "run": run(changed=changed), "cells": cells}


def drain_cap():
    errors = {"junction": 0.015, "bottom": 0.012, "STI edge": 0.04, "gate edge": 0.003}
    item = {"cell": "OUTDRV_S_16MA", "device": "sg13_hv_nmos", "corner": "tt", "temperature": 21.0,
            "vdd": 3.3, "pad_bias": 0.0, "eq4": 40e-15, "eq4_bottom": 39e-15,
            "eq4_sidewall": 0.4e-15, "eq4_gate": 0.6e-15, "extracted": 145e-15,
            "removed": 105e-15, "sidewall_doubled": 145.4e-15, "gate_doubled": 145.6e-15,
            "wiring": 22e-15, "bottom": 39.6e-15, "sidewall": 0.4e-15, "gate": 0.6e-15,
            "junction": 40.6e-15, "rest": 104.4e-15, "errors": errors, "error": 0.015}
    return {"limit": 0.05, "deck": "benches/drain_cap.sp", "run": run(), "measurements": [item]}


def test_report_names_its_generator_and_commit():
    text = render(adpd(), drain_cap())

    assert text.splitlines()[0] == FIRST_LINE
    assert "on commit abc1234, with a clean tree, on 2026-12-22" in text


@pytest.mark.parametrize("errors, name", [((0.003, 0.008), "OUTDRV_T_16MA__nmos0"),
                                          ((0.008, 0.003), "OUTDRV_S_16MA__nmos0")])
def test_largest_error_in_both_orders(errors, name):
    text = render(adpd(*errors), drain_cap())

    assert f"The largest error is that of AD in {name}, +0.80 %." in text


def test_slice_outside_the_limit_is_marked():
    text = render(adpd(0.0101, 0.0, changed=True), drain_cap())

    assert "| OUTDRV_S_16MA__nmos0 | 6 | 45.360 | 45.818 | +1.01 % |" in text
    assert "**no**" in text
    assert "with changes to tracked files not yet committed" in text


def test_area_per_width_from_slice_boxes():
    text = render(adpd(), drain_cap())

    # NMOS boxes 10 x 20 and 11 x 20 um for the same W
    assert "| sg13_hv_nmos | 4.76 | 5.24 | 1.100 |" in text


def test_missing_or_garbled_input(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        load(tmp_path / "adpd.json", ("cells",))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cells": ')
    with pytest.raises(ReportError, match="garbled.json"):
        load(garbled, ("cells",))
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"cells": {}}))
    with pytest.raises(ReportError, match="no tolerance"):
        load(partial, ("tolerance", "cells"))


@pytest.mark.parametrize("other", [run(commit="def5678"), run(changed=True),
                                   dict(run(), netlists={"OUTDRV_S_16MA": "fedcba9876543210"})])
def test_inputs_of_different_runs_are_refused(other):
    drain = drain_cap()
    drain["run"] = other
    with pytest.raises(ReportError, match="come from different runs"):
        same_run(adpd(), drain)


def test_same_run_on_another_date_is_accepted():
    drain = drain_cap()
    drain["run"] = dict(run(), date="2026-12-23")
    same_run(adpd(), drain)


def test_main_refuses_an_empty_report(tmp_path, capsys):
    (tmp_path / "adpd.json").write_text(json.dumps({"tolerance": 0.01, "run": run(), "cells": {}}))
    (tmp_path / "drain_cap.json").write_text(json.dumps(drain_cap()))
    out = tmp_path / "report.md"

    assert area_report.main(["--adpd", str(tmp_path / "adpd.json"), "--drain-cap",
                             str(tmp_path / "drain_cap.json"), "--out", str(out)]) == 1
    assert "no slice" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------------
# shapes and current per area
# ----------------------------------------------------------------------------

def shape(device, w, fingers, box, group=None):
    return {"device": device, "w_um": w, "N": fingers, "group": group, "box_um": box,
            "area_um2": round(box[0] * box[1], 3)}


SHAPES = {"OUTDRV_S_16MA": {
    "arrangement": "side by side", "outline_um": [80.0, 13.99],
    "least_height": {"nmos": shape("sg13_hv_nmos", 3.5, 12, [28.08, 12.42]),
                     "pmos": shape("sg13_hv_pmos", 5.25, 24, [49.34, 12.99])},
    "least_area": {"nmos": shape("sg13_hv_nmos", 4.2, 10, [24.34, 13.12]),
                   "pmos": shape("sg13_hv_pmos", 15.75, 8, [19.42, 23.49])}}}
SIZING = {"16MA": {"shapes": {"nmos": {12: (3.5, 19.049), 10: (4.2, 19.095)},
                               "pmos": {24: (5.25, 19.019), 8: (15.75, 19.2)}}}}
PADS = {"OUTDRV_S_16MA": ("sg13g2_IOPadOut16mA", 180.0)}


def test_current_per_area_by_hand():
    # 19.049 mA over 28.08 x 12.42 um = 348.75 um2 is 54.62 uA/um2
    text = area_report.shapes_section(SHAPES, SIZING, PADS)
    assert "| OUTDRV_S_16MA | least height | sg13_hv_nmos | 3.5 x 12 | 28.08 x 12.42 | 348.8 | 19.05 | 54.6 |" in text
    # 19.019 mA over 49.34 x 12.99 um = 640.93 um2 is 29.67 uA/um2
    assert "| 5.25 x 24 | 49.34 x 12.99 | 640.9 | 19.02 | 29.7 |" in text
    # 13.99 um against the 180 um of the kit cell
    assert "| OUTDRV_S_16MA | side by side | 80.00 x 13.99 | sg13g2_IOPadOut16mA | 180.00 | 0.078 |" in text


def test_shape_missing_from_the_sweep_fails():
    sizing = {"16MA": {"shapes": {"nmos": SIZING["16MA"]["shapes"]["nmos"],
                                  "pmos": {24: (5.25, 19.019)}}}}
    with pytest.raises(ReportError, match="no pmos w = 15.75 um x 8"):
        area_report.shapes_section(SHAPES, sizing, PADS)
    with pytest.raises(ReportError, match="no sizing result of the 16MA class"):
        area_report.shapes_section(SHAPES, {}, PADS)


def test_committed_sizing_result_is_read(tmp_path):
    results = area_report.sizing_results([area_report.ROOT / "benches/sizing/outdrv_16ma.result"])
    assert results["16MA"]["shapes"]["nmos"][12] == (3.5, pytest.approx(19.049))
    with pytest.raises(ReportError, match="not found"):
        area_report.sizing_results([tmp_path / "none.result"])
    garbled = tmp_path / "outdrv_16ma.result"
    garbled.write_text("not a result\n")
    with pytest.raises(ReportError, match="outdrv_16ma.result"):
        area_report.sizing_results([garbled])
