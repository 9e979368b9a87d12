# ----------------------------------------------------------------------------
# test_check.py: Liberty figures against the PAD capacitance and disable benches
# ----------------------------------------------------------------------------

import json

import pytest

from folio.characterise import check, liberty
from folio.characterise.cells import CELLS
from folio.characterise.check import DRIVERS, CheckError, compare, read_figures
from folio.characterise.sim import Corner
from folio.libparse import LibertyError

CORNERS = {"tt": Corner("tt", "tt", 3.3, 25), "ss": Corner("ss", "ss", 3.0, 125)}
SLEWS, LOADS = CELLS["OUTDRV_S_16MA"].slews, CELLS["OUTDRV_S_16MA"].loads

# bench figures of the shape that benches/pad_cap.sp and benches/disable_arcs.sp print
# at tt; PG's and NG's disable delays lie 25 % apart, their transitions 1.3 %
PAD_FF = {"s": 150.0, "t": 151.0, "s4": 64.0, "t4": 66.0, "s30": 260.0, "t30": 262.0}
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


def write_libs(folder, pad_scale=1.0, drivers=DRIVERS, **table_options):
    for name, corner in CORNERS.items():
        cells = {}
        for letter, cell in drivers.items():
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
    for letter in DRIVERS:
        for arc, (delay, transition) in DISABLE.items():
            corner[f"{letter}_{arc}_delay_ns"] = delay
            corner[f"{letter}_{arc}_transition_ns"] = transition
    return {name: dict(corner) for name in CORNERS}


# ----------------------------------------------------------------------------
# PAD capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, misses", [(1.0, 0), (1.049, 0), (0.951, 0), (1.051, 12),
                                           (0.949, 12), (2.0, 12), (0.5, 12)])
def test_pad_capacitance_within_five_percent(tmp_path, scale, misses):
    limits = write_libs(tmp_path, pad_scale=scale)
    rows, found = compare("pad-cap", figures(), tmp_path, limits)
    assert len(rows) == 12 and len(found) == misses


def test_every_driver_of_the_series_is_compared():
    assert sorted(DRIVERS.values()) == sorted(name for name in CELLS if name.startswith("OUTDRV"))


@pytest.mark.parametrize("letter, cell", [("s4", "OUTDRV_S_4MA"), ("t30", "OUTDRV_T_30MA")])
@pytest.mark.parametrize("scale", [1.051, 0.949])
def test_pad_capacitance_of_one_new_driver_just_past_the_bound_fails(tmp_path, letter, cell, scale):
    limits = write_libs(tmp_path)
    data = figures()
    data["tt"][f"{letter}_pad_ff"] /= scale
    _, found = compare("pad-cap", data, tmp_path, limits)
    assert len(found) == 1 and found[0].startswith(f"tt {cell} PAD capacitance")


def test_liberty_without_a_driver_of_the_series_fails(tmp_path):
    old = {letter: cell for letter, cell in DRIVERS.items() if cell.endswith("_16MA")}
    limits = write_libs(tmp_path, drivers=old)
    with pytest.raises(LibertyError, match="OUTDRV_S_4MA"):
        compare("pad-cap", figures(), tmp_path, limits)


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


@pytest.mark.parametrize("drop", ["corner", "s_pad_ff", "t4_pad_ff", "s30_pad_ff"])
def test_missing_corner_or_figure_fails(tmp_path, drop):
    limits = write_libs(tmp_path)
    data = figures()
    if drop == "corner":
        del data["ss"]
    else:
        del data["tt"][drop]
    with pytest.raises(CheckError, match=f"no corner ss|printed no {drop}"):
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
    assert len(rows) == 48 and found == []


@pytest.mark.parametrize("options, misses", [
    ({"scale_pg": 2.0}, 24),            # PG's delay and transition, six drivers, two corners
    ({"scale_ng": 0.5}, 24),
    ({"scale_pg": 1.04}, 0),
    ({"scale_ng": 1.06}, 24),
    ({"exchange": True}, 24),           # the delays miss, the transitions do not
])
def test_disable_tables_off_the_bench_fail(tmp_path, options, misses):
    limits = write_libs(tmp_path, **options)
    _, found = compare("disable", figures(), tmp_path, limits)
    assert len(found) == misses


def test_bench_point_off_the_grid_is_interpolated(tmp_path):
    limits = write_libs(tmp_path)
    data = figures()
    # halfway between the 0.2 ns row, which holds the bench figure, and the next row,
    # which holds 1.0 (delay) and 2.0 (transition)
    following = SLEWS[SLEWS.index(POINT[0]) + 1]
    for corner in data.values():
        corner["point_slew_ns"] = (POINT[0] + following) / 2
    rows, found = compare("disable", data, tmp_path, limits)
    assert rows[0][1] == pytest.approx((0.202 + 1.0) / 2)
    assert rows[1][1] == pytest.approx((0.139 + 2.0) / 2)
    assert len(found) == 48


@pytest.mark.parametrize("figure", ["s4_pg_delay_ns", "t30_ng_transition_ns"])
def test_missing_disable_figure_of_a_new_driver_fails(tmp_path, figure):
    limits = write_libs(tmp_path)
    data = figures()
    del data["ss"][figure]
    with pytest.raises(CheckError, match=f"printed no {figure}"):
        compare("disable", data, tmp_path, limits)
