# ----------------------------------------------------------------------------
# test_bench.py: the runner of the benches with kit IO cells
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from folio import bench
from folio.bench import BenchError
from folio.kit import Kit, KitError
from folio.runfiles import SpecCorner

CASES = Path(__file__).parent / "cases/bench"


def test_figures_read():
    text = "Circuit: x\nio_ma = 3.300000e+00\nd = 1e-9 targ= 2e-9 trig= 1e-9\n"
    assert bench.figures(text) == {"io_ma": 3.3}


@pytest.mark.parametrize("text, match", [
    ("", "no figure"),
    ("io_ma = nan\n", "no figure"),
    ("io_ma = 1.2.3\n", "no number"),
    ("io_ma = 1\nio_ma = 2\n", "twice"),
])
def test_missing_or_garbled_figures_fail(text, match):
    with pytest.raises(BenchError, match=match):
        bench.figures(text)


def test_deck_without_a_title_fails():
    with pytest.raises(BenchError, match="title"):
        bench.deck_text("* comment first\n.end\n", "h", "n", "io", 1.2)


@pytest.mark.parametrize("vdd, temp, core", [(3.3, 25, 1.2), (3.0, 125, 1.08), (3.6, -40, 1.32)])
def test_core_supply_of_the_kit_io_corner(vdd, temp, core):
    path, value = Kit().io_liberty(vdd, temp)
    assert value == core and path.is_file()


@pytest.mark.parametrize("vdd, temp", [(3.3, 125), (2.5, 25)])
def test_io_corner_that_the_kit_lacks_fails(vdd, temp):
    with pytest.raises(KitError, match="no sg13g2_io Liberty"):
        Kit().io_liberty(vdd, temp)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit").io_liberty(3.3, 25)


def test_signoff_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="environment"):
        bench.under_signoff(Kit(), CASES / "ohm.sp")


@pytest.mark.parametrize("corner, vdd, temp, core", [("tt", 3.3, 25, 1.2), ("ss", 3.0, 125, 1.08)])
def test_deck_runs_with_the_header_and_the_core_supply(tmp_path, corner, vdd, temp, core):
    kit = Kit()
    header = tmp_path / "header.spice"
    header.write_text(bench.own_header(kit, SpecCorner(corner, corner, vdd, temp, "x.lib")))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    figures = bench.run(kit, CASES / "ohm.sp", header, netlist, tmp_path / "run", vdd, temp)
    # 1 kohm across each supply: the IO current names the corner's VDD, the core current
    # the kit's core supply at that IO corner
    assert figures == pytest.approx({"io_ma": vdd, "core_ma": core}, rel=1e-6)


def test_missing_extracted_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="signoff extract"):
        bench.netlist_of(["NOCELL"], tmp_path, tmp_path)
