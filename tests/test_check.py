# ----------------------------------------------------------------------------
# test_check.py: Liberty figures against the PAD capacitance and disable benches
# ----------------------------------------------------------------------------

import json

import pytest

from folio.characterise import check, liberty
from folio.characterise.cells import CELLS
from folio.characterise.check import CheckError, compare, read_figures
from folio.characterise.sim import Corner
from folio.libparse import LibertyError

CORNERS = {"tt": Corner("tt", "tt", 3.3, 25), "ss": Corner("ss", "ss", 3.0, 125)}
SLEWS, LOADS = CELLS["OUTDRV_S_16MA"].slews, CELLS["OUTDRV_S_16MA"].loads

# bench figures of the shape that benches/pad_cap.sp and benches/disable_arcs.sp print
# at tt; PG's and NG's disable delays lie 25 % apart, their transitions 1.3 %
PAD_FF = {"s": 150.0, "t": 151.0}
DISABLE = {"pg": (0.202, 0.139), "ng": (0.161, 0.137)}
POINT = (0.2, 1.0)


def tables(scale_pg=1.0, scale_ng=1.0, exchange=False):
    """Driver tables whose disable entries hold the bench's figures at POINT."""
    spec = CELLS["OUTDRV_S_16MA"]
    result = {}
    for arc in spec.arcs:
        for edge in arc.edges:
            delay = [[1.0] * len(LOADS) for _ in SLEWS]
            slew = [[2.0] * len(LOADS) for _ in SLEWS]
            if arc.kind == "three_state_disable":
                name = arc.related.lower()
                if exchange:
                    name = {"pg": "ng", "ng": "pg"}[name]
                scale = scale_pg if arc.related == "PG" else scale_ng
                i, j = SLEWS.index(POINT[0]), LOADS.index(POINT[1])
                delay[i][j] = DISABLE[name][0] * scale
                slew[i][j] = DISABLE[name][1] * scale
            result[arc, edge] = (delay, slew, [[0.0] * len(LOADS) for _ in SLEWS])
    return result


def write_libs(folder, pad_scale=1.0, **table_options):
    for name, corner in CORNERS.items():
        cells = {}
        for cell, letter in (("OUTDRV_S_16MA", "s"), ("OUTDRV_T_16MA", "t")):
            cells[cell] = {"spec": CELLS[cell], "area": 1.0,
                           "capacitance": {"PAD": PAD_FF[letter] * pad_scale / 1e3},
                           "leakage": {}, "tables": tables(**table_options)}
        (folder / f"{name}.lib").write_text(liberty.library(name, corner, cells))
    limits = folder / "limits.toml"
    limits.write_text("".join(
        f'[[corner]]\nname = "{name}"\nprocess = "{name}"\nvdd = {corner.vdd}\n'
        f'temp = {corner.temperature}\nlib = ["{name}.lib"]\n' for name, corner in CORNERS.items()))
    return limits


def figures():
    corner = {f"{letter}_pad_ff": value for letter, value in PAD_FF.items()}
    corner.update(point_slew_ns=POINT[0], point_load_pf=POINT[1])
    for letter in ("s", "t"):
        for arc, (delay, transition) in DISABLE.items():
            corner[f"{letter}_{arc}_delay_ns"] = delay
            corner[f"{letter}_{arc}_transition_ns"] = transition
    return {name: dict(corner) for name in CORNERS}


# ----------------------------------------------------------------------------
# PAD capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, misses", [(1.0, 0), (1.049, 0), (0.951, 0), (1.051, 4),
                                           (0.949, 4), (2.0, 4), (0.5, 4)])
def test_pad_capacitance_within_five_percent(tmp_path, scale, misses):
    limits = write_libs(tmp_path, pad_scale=scale)
    rows, found = compare("pad-cap", figures(), tmp_path, limits)
    assert len(rows) == 4 and len(found) == misses


def test_pad_capacitance_of_one_driver_doubled_fails(tmp_path):
    limits = write_libs(tmp_path)
    data = figures()
    data["ss"]["t_pad_ff"] /= 2
    _, found = compare("pad-cap", data, tmp_path, limits)
    assert len(found) == 1 and found[0].startswith("ss OUTDRV_T_16MA PAD capacitance")


def test_missing_liberty_file_fails(tmp_path):
    limits = write_libs(tmp_path)
    (tmp_path / "ss.lib").unlink()
    with pytest.raises(LibertyError, match="not found"):
        compare("pad-cap", figures(), tmp_path, limits)


def test_garbled_liberty_file_fails(tmp_path):
    limits = write_libs(tmp_path)
    (tmp_path / "tt.lib").write_text("library (tt) { cell (OUTDRV_S_16MA) { area : ; }")
    with pytest.raises(LibertyError):
        compare("pad-cap", figures(), tmp_path, limits)


def test_liberty_without_the_pad_capacitance_fails(tmp_path):
    limits = write_libs(tmp_path)
    path = tmp_path / "tt.lib"
    path.write_text(path.read_text().replace("capacitance : 0.15;", ""))
    with pytest.raises(LibertyError, match="no attribute capacitance"):
        compare("pad-cap", figures(), tmp_path, limits)


@pytest.mark.parametrize("drop", ["corner", "figure"])
def test_missing_corner_or_figure_fails(tmp_path, drop):
    limits = write_libs(tmp_path)
    data = figures()
    if drop == "corner":
        del data["ss"]
    else:
        del data["tt"]["s_pad_ff"]
    with pytest.raises(CheckError, match="no corner ss|printed no s_pad_ff"):
        compare("pad-cap", data, tmp_path, limits)


@pytest.mark.parametrize("text", [None, "{", '{"corners": {"tt": {"s_pad_ff": "x"}}}',
                                  '{"bench": "b"}'])
def test_missing_or_garbled_figures_file_fails(tmp_path, text):
    path = tmp_path / "pad_cap.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError):
        read_figures(path)


def test_main_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    limits = write_libs(tmp_path, pad_scale=2.0)
    monkeypatch.setattr(check, "LIMITS", limits)
    path = tmp_path / "pad_cap.json"
    path.write_text(json.dumps({"corners": figures()}))
    assert check.main(["pad-cap", str(path), "--lib-dir", str(tmp_path)]) == 1
    assert "beyond 5 %" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Disable arcs
# ----------------------------------------------------------------------------

def test_disable_tables_at_the_bench_point_pass(tmp_path):
    limits = write_libs(tmp_path)
    rows, found = compare("disable", figures(), tmp_path, limits)
    assert len(rows) == 16 and found == []


@pytest.mark.parametrize("options, misses", [
    ({"scale_pg": 2.0}, 8),             # PG's delay and transition doubled, two drivers, two corners
    ({"scale_ng": 0.5}, 8),
    ({"scale_pg": 1.04}, 0),
    ({"scale_ng": 1.06}, 8),
    ({"exchange": True}, 8),            # the delays miss, the transitions do not
])
def test_disable_tables_off_the_bench_fail(tmp_path, options, misses):
    limits = write_libs(tmp_path, **options)
    _, found = compare("disable", figures(), tmp_path, limits)
    assert len(found) == misses


def test_bench_point_off_the_grid_is_interpolated(tmp_path):
    limits = write_libs(tmp_path)
    data = figures()
    for corner in data.values():
        corner["point_slew_ns"] = 0.35
    # halfway between the 0.2 ns row, which holds the bench figure, and the 0.5 ns row,
    # which holds 1.0 (delay) and 2.0 (transition)
    rows, found = compare("disable", data, tmp_path, limits)
    assert rows[0][1] == pytest.approx((0.202 + 1.0) / 2)
    assert rows[1][1] == pytest.approx((0.139 + 2.0) / 2)
    assert len(found) == 16
