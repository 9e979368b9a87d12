# ----------------------------------------------------------------------------
# test_characterise.py: measurement code of the characteriser
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from folio.characterise import liberty, verilog
from folio.characterise.__main__ import energy_pj, timing_job
from folio.characterise.cells import CELLS, Arc, CellSpec, Pin
from folio.characterise.sim import CharacteriseError, Corner, figures, ramp_seconds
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
