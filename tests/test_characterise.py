# ----------------------------------------------------------------------------
# test_characterise.py: measurement code of the characteriser
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from folio.characterise import liberty, verilog
from folio.characterise.__main__ import energy_pj, load_results, save_results, timing_job
from folio.characterise.cells import CELLS, DISABLE_OHMS, Arc, CellSpec, Pin
from folio.characterise.sim import (DISABLE_MOVE, CharacteriseError, Corner, figures,
                                    ramp_seconds)
from folio.driver.cells import DRIVERS
from folio.kit import Kit

CASES = Path(__file__).parent / "cases/characterise"
TT = Corner("tt", "tt", 3.3, 25)

# an RC line: 1 kohm into the load, driven by a ramp much shorter than RC
RC = CellSpec("RCDUT", (Pin("A", "input"), Pin("Y", "output", function="A")),
              (Arc("A", "Y", "positive_unate", "combinational", ("rise", "fall")),),
              ({"A": 0},), slews=(0.001,), loads=(1.0, 2.0))


# ----------------------------------------------------------------------------
# delay and slew against RC
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_delay_and_slew(tmp_path, edge):
    arc = RC.arcs[0]
    _, (delay, slew, _) = timing_job(Kit(), RC, ["A", "Y", "VDD", "VSS"], arc, edge, TT,
                                     CASES / "RCDUT.spice", tmp_path)
    for j, load in enumerate(RC.loads):
        rc_ns = 1e3 * load * 1e-12 * 1e9
        # 0.69 RC to half the swing, 2.2 RC from 10 to 90 %; a factor of 2 or a measure
        # taken on the other edge misses both by far
        assert delay[0][j] == pytest.approx(math.log(2) * rc_ns, rel=0.02)
        assert slew[0][j] == pytest.approx(math.log(9) * rc_ns, rel=0.02)


def test_ramp_length_follows_the_slew_thresholds():
    assert ramp_seconds(0.1) == pytest.approx(0.125e-9)


@pytest.mark.parametrize("rising, expected", [(True, 3.3 - 1.0 * 3.3 ** 2), (False, 3.3)])
def test_energy_takes_the_load_off_a_rising_output(rising, expected):
    assert energy_pj(-1e-12, 3.3, 1.0, rising) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------

def test_figures_read():
    text = "d_0_0               =  1.234000e-10 targ=  2.0e-10 trig=  1.0e-10\nl_0 = 5.0e-12\n"
    assert figures(text, ["d_0_0", "l_0"]) == {"d_0_0": 1.234e-10, "l_0": 5e-12}


@pytest.mark.parametrize("text", ["", "d_0_0 = 1.2.3e-10\n", "d_0_0 = nan\n",
                                  "Error: measure d_0_0 failed\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(CharacteriseError):
        figures(text, ["d_0_0"])


def test_empty_log_of_a_real_deck_fails(tmp_path, monkeypatch):
    from folio.characterise import sim
    monkeypatch.setattr(sim.ngspice, "run", lambda kit, deck, folder: "")
    with pytest.raises(CharacteriseError, match="printed no"):
        timing_job(None, RC, ["A", "Y", "VDD", "VSS"], RC.arcs[0], "rise", TT,
                   CASES / "RCDUT.spice", tmp_path)


# ----------------------------------------------------------------------------
# views
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["OUTDRV_S_4MA", "OUTDRV_T_4MA", "OUTDRV_S_16MA",
                                  "OUTDRV_T_16MA", "OUTDRV_S_30MA", "OUTDRV_T_30MA"])
def test_every_driver_is_a_three_state_driver(name):
    spec, first = CELLS[name], CELLS["OUTDRV_S_16MA"]
    assert name in DRIVERS
    assert (spec.pins, spec.arcs, spec.states) == (first.pins, first.arcs, first.states)
    assert (spec.slews, spec.loads) == (first.slews, first.loads)

    rows, columns = len(spec.slews), len(spec.loads)
    grid = [[0.1 * (i + j) for j in range(columns)] for i in range(rows)]
    tables = {(arc, edge): (grid,) * 3 for arc in spec.arcs for edge in arc.edges}
    text = verilog.module(spec, tables)
    centre = 0.1 * (rows // 2 + columns // 2)
    assert f"module {name} (PG, NG, PAD);" in text
    assert "bufif0 (PAD, 1'b1, PG);" in text and "bufif1 (PAD, 1'b0, NG);" in text
    assert f"(PG => PAD) = ({centre:.4f}, {centre:.4f});" in text


def test_every_driver_of_the_table_is_characterised():
    assert sorted(name for name in CELLS if name.startswith("OUTDRV")) == sorted(DRIVERS)
    assert sorted(name for name in verilog.BODIES if name.startswith("OUTDRV")) == sorted(DRIVERS)


def test_filler_module_has_supply_ports_only():
    text = verilog.module(CELLS["FILL2"], {})
    assert "module FILL2 (VDD, VSS);" in text and "specify" not in text


@pytest.mark.parametrize("order", [1, -1])
def test_specify_delay_is_the_table_centre(order):
    table = [[0.1 * (i + j + 1) for j in range(3)] for i in range(3)][::order]
    assert verilog.middle(table) == table[1][1]


def test_liberty_holds_every_table():
    spec = RC
    tables = {(spec.arcs[0], edge): ([[0.1, 0.2]], [[0.3, 0.4]], [[0.01, 0.02]])
              for edge in ("rise", "fall")}
    data = {"RCDUT": {"spec": spec, "area": 1.0, "capacitance": {"A": 0.002},
                      "leakage": {(("A", 0),): 0.5}, "tables": tables}}
    text = liberty.library("folio_tt", TT, data)
    assert text.startswith(liberty.FIRST_LINE)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power", 'when : "!A"', "capacitance : 0.002"):
        assert key in text


# ----------------------------------------------------------------------------
# disable arcs against a behavioural driver
# ----------------------------------------------------------------------------

# BDRV holds PAD with 3 mA against the 1 kohm pull: 3.0 V on PG's arc (pull to VSS)
# and 0.3 V on NG's arc (pull to VDD). Its current follows the gate in a straight line.
BDRV = CellSpec("BDRV", CELLS["OUTDRV_S_16MA"].pins, CELLS["OUTDRV_S_16MA"].arcs,
                slews=(0.001, 1.0), loads=(1.0, 10.0))
BDRV_PORTS = ["PG", "NG", "PAD", "VDD", "VSS"]
HELD_MA = 3.0


@pytest.mark.parametrize("related", ["PG", "NG"])
def test_disable_delay_runs_to_a_move_from_the_held_level(tmp_path, related):
    arc = next(arc for arc in BDRV.arcs
               if arc.kind == "three_state_disable" and arc.related == related)
    _, (delay, _, _) = timing_job(Kit(), BDRV, BDRV_PORTS, arc, arc.edges[0], TT,
                                  CASES / "BDRV.spice", tmp_path)
    held = HELD_MA * 1e-3 * DISABLE_OHMS          # distance from the pull's rail
    move = DISABLE_MOVE * TT.vdd
    for j, load in enumerate(BDRV.loads):
        rc_ns = DISABLE_OHMS * load * 1e-12 * 1e9
        # a step on the gate: PAD then relaxes towards the pull's rail with RC; a 10 % move
        # from the held level takes RC ln(held / (held - move)), 0.117 RC, where a fixed
        # 90 % or 10 % level would give 0.010 RC
        expected = rc_ns * math.log(held / (held - move))
        assert delay[0][j] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("cell", ["BDRV", "BDRVC"])
@pytest.mark.parametrize("related", ["PG", "NG"])
def test_disable_transition_is_the_drivers_own_turn_off(tmp_path, related, cell):
    spec = CellSpec(cell, BDRV.pins, BDRV.arcs, slews=BDRV.slews, loads=BDRV.loads)
    arc = next(arc for arc in spec.arcs
               if arc.kind == "three_state_disable" and arc.related == related)
    _, (_, slew, _) = timing_job(Kit(), spec, BDRV_PORTS, arc, arc.edges[0], TT,
                                 CASES / "BDRV.spice", tmp_path)
    # the current follows the 1 ns gate ramp from 90 to 10 %, whatever the load; the
    # pull's RC (1 and 10 ns here, 2.2 RC from 10 to 90 %) is left out, and so is the
    # displacement current of BDRVC's gate capacitance, which would give 0.90 ns
    for j in range(len(spec.loads)):
        assert slew[1][j] == pytest.approx(1.0, rel=0.02)


# ----------------------------------------------------------------------------
# PAD limits and saved results
# ----------------------------------------------------------------------------

def driver_tables(largest):
    spec = CELLS["OUTDRV_S_16MA"]
    rows, columns = len(spec.slews), len(spec.loads)
    tables = {}
    for arc in spec.arcs:
        for edge in arc.edges:
            top = largest if arc.kind == "three_state_enable" else 2 * largest
            slew = [[0.5] * columns for _ in range(rows)]
            slew[-1][-1] = top
            tables[arc, edge] = ([[1.0] * columns for _ in range(rows)], slew,
                                 [[0.1] * columns for _ in range(rows)])
    return spec, tables


@pytest.mark.parametrize("largest, limit", [(4.5, "4.5"), (4.501, "5"), (0.2, "0.5")])
def test_pad_max_transition_covers_the_enable_tables_only(largest, limit):
    spec, tables = driver_tables(largest)
    lines = liberty._pad_limits(spec, spec.pins[2], tables)
    assert lines == ["      max_capacitance : 50;", f"      max_transition : {limit};"]


def test_saved_results_write_the_same_liberty(tmp_path):
    spec, tables = driver_tables(4.5)
    results = {"OUTDRV_S_16MA": {"spec": spec, "area": 2582.4, "capacitance": {"PG": 0.25, "PAD": 0.15},
                            "leakage": {(("NG", 0), ("PG", 1)): 1.5}, "tables": tables}}
    save_results(results, tmp_path / "tt.json")
    again = load_results(tmp_path / "tt.json", ["OUTDRV_S_16MA"])
    assert liberty.library("x", TT, again) == liberty.library("x", TT, results)


@pytest.mark.parametrize("text", [None, "{", '{"OUTDRV_S_16MA": {"area": 1}}',
                                  '{"INV_X4": {}}'])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError):
        load_results(path, ["OUTDRV_S_16MA"])


def test_results_without_a_table_fail(tmp_path):
    spec, tables = driver_tables(4.5)
    del tables[spec.arcs[3], "rise"]
    save_results({"OUTDRV_S_16MA": {"spec": spec, "area": 1.0, "capacitance": {}, "leakage": {},
                               "tables": tables}}, tmp_path / "tt.json")
    with pytest.raises(CharacteriseError, match="no table three_state_disable NG rise"):
        load_results(tmp_path / "tt.json", ["OUTDRV_S_16MA"])


def test_results_of_another_grid_fail(tmp_path):
    spec, tables = driver_tables(4.5)
    delay, slew, energy = tables[spec.arcs[0], "rise"]
    tables[spec.arcs[0], "rise"] = (delay[:-1], slew, energy)
    save_results({"OUTDRV_S_16MA": {"spec": spec, "area": 1.0, "capacitance": {}, "leakage": {},
                               "tables": tables}}, tmp_path / "tt.json")
    with pytest.raises(CharacteriseError,
                       match=f"is not {len(spec.slews)} by {len(spec.loads)}"):
        load_results(tmp_path / "tt.json", ["OUTDRV_S_16MA"])
