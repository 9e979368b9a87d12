# ----------------------------------------------------------------------------
# test_bbm.py: PREDRV break-before-make runner
# ----------------------------------------------------------------------------

import os
import re

import pytest

from folio.logic import bbm
from folio.logic.bbm import (BENCH, CORNERS, FIGURES, BbmError, Corner, deck_text,
                             extracted_cells, failures, format_result, parse_log, read_result,
                             run_corners)

BENCH_TEXT = """TITLE OF THE BENCH
* body comment
VDD vdd 0 {vdd}
XDUT a en pg ng vdd vss PREDRV
.end
"""

CORNER = Corner("ff", "mos_ff", 3.6, -40)
THREE  = [CORNER, Corner("sf", "mos_sf", 3.3, 25), Corner("fs", "mos_fs", 3.3, 25)]

# a value that passes its bar, by unit
PASSING = {"ps": 120.0, "V": 0.05, "fC": -2.5, "ns": 1.5, "%": 0.002}


def figures(**changes):
    values = {name: 0.0 if name.endswith("_overlap_ps") else PASSING[unit]
              for name, _, unit in FIGURES}
    values.update(changes)
    return values


def log(**changes):
    """An ngspice log with every figure printed, meas lines among them."""
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
             "s15_ng_off_at       =  5.231000e-09",
             "s15_rise_delay      =  1.816000e-09 targ=  6.866000e-09 trig=  5.050000e-09"]
    for name, value in figures(**changes).items():
        if value is not None:
            lines.append(f"{name} = {value:e}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines) + "\n"


def write_cells(folder, cells=bbm.CELLS):
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n"
                                              f".subckt {cell} A B\nX0 A B sg13_hv_nmos\n"
                                              f".ends {cell}\n")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_order(tmp_path):
    write_cells(tmp_path)
    lines = deck_text(CORNER, BENCH_TEXT, extracted_cells(tmp_path)).splitlines()
    assert lines[:4] == ["TITLE OF THE BENCH", ".lib cornerMOShv.lib mos_ff", ".temp -40",
                         ".param vdd = 3.6"]
    starts = [lines.index(f".subckt {cell} A B") for cell in bbm.CELLS]
    assert starts == sorted(starts) and starts[0] == 5
    assert lines[lines.index(".ends OUTDRV_T_16MA") + 1:] == BENCH_TEXT.splitlines()[1:]
    assert sum(line == "TITLE OF THE BENCH" for line in lines) == 1


def test_missing_extracted_netlist(tmp_path):
    write_cells(tmp_path, ["PREDRV", "OUTDRV_S_4MA", "OUTDRV_T_4MA", "OUTDRV_S_16MA"])
    with pytest.raises(BbmError, match=r"OUTDRV_T_16MA.spice not found, run "
                                       r"`signoff extract signoff/folio.toml OUTDRV_T_16MA`"):
        extracted_cells(tmp_path)


def test_extracted_netlist_of_another_cell(tmp_path):
    write_cells(tmp_path)
    (tmp_path / "OUTDRV_S_16MA.spice").write_text(".subckt OUTDRV_T_16MA A B\n.ends OUTDRV_T_16MA\n")
    with pytest.raises(BbmError, match="no subcircuit OUTDRV_S_16MA"):
        extracted_cells(tmp_path)


@pytest.mark.parametrize("cell", sorted(bbm.BENCHES))
def test_table_matches_the_print_lines(cell):
    which = bbm.BENCHES[cell]
    printed = [name for line in which.deck.read_text().splitlines()
               if re.match(r"print\s", line) for name in line.split()[1:]]
    assert printed == [name for name, _, _ in which.figures]


@pytest.mark.parametrize("cell", sorted(bbm.BENCHES))
def test_off_level_is_the_decks(cell):
    text = bbm.BENCHES[cell].deck.read_text()
    assert float(re.search(r"(?m)^let off = (\S+)$", text).group(1)) == bbm.OFF_LEVEL


@pytest.mark.parametrize("cell", sorted(bbm.BENCHES))
def test_bench_loads_the_cells_it_instances(cell):
    """The predriver and every driver that the deck instances are extracted, and no other."""
    which = bbm.BENCHES[cell]
    instanced = set(re.findall(r"(?m)^X\w+\s.*\s(OUTDRV_\w+|PREDRV\w*)\s*$",
                               which.deck.read_text()))
    assert instanced == set(which.cells)


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_log_parses():
    values = parse_log(log(s15_rise_margin_ps=-5.32, n_off_pct=1.881343e-03))
    assert list(values) == [name for name, _, _ in FIGURES]
    assert values["s15_rise_margin_ps"] == -5.32
    assert values["n_off_pct"] == pytest.approx(1.881343e-03)


def test_missing_figure():
    with pytest.raises(BbmError, match="printed no t01_fall_margin_ps, p_off_pct"):
        parse_log(log(t01_fall_margin_ps=None, p_off_pct=None))


@pytest.mark.parametrize("value", ["1.2.3e+02", "nan", "inf", "", "1.0 2.0"])
def test_garbled_number(value):
    with pytest.raises(BbmError, match="s01_pg_kick_v"):
        parse_log(log(s01_pg_kick_v=value))


def test_figure_printed_twice():
    with pytest.raises(BbmError, match="n_off_pct twice"):
        parse_log(log() + "n_off_pct = 5.000000e-03\n")


# ----------------------------------------------------------------------------
# Bars
# ----------------------------------------------------------------------------

def test_passing_figures():
    assert failures(figures()) == []


@pytest.mark.parametrize("name, failing, passing", [
    ("s15_rise_margin_ps",   -0.001, 0.0),
    ("t01_fall_margin_ps",   -0.001, 0.0),
    ("s4_01_fall_margin_ps", -0.001, 0.0),
    ("t4_10_rise_margin_ps", -0.001, 0.0),
    ("s01_ng_kick_v",        0.45,   0.449),
    ("t4_01_pg_kick_v",      0.45,   0.449),
    ("s15_en_pg_kick_v",     0.45,   0.449),
    ("s4_10_en_ng_kick_v",   0.45,   0.449),
    ("s15_overlap_ps",       0.1,    0.0),
    ("t01_overlap_ps",       0.1,    0.0),
    ("s4_01_overlap_ps",     0.1,    0.0),
    ("n_off_pct",            0.1,    0.0999),
    ("p_off_pct",            0.1,    0.0999),
    ("n4_off_pct",           0.1,    0.0999),
    ("p4_off_pct",           0.1,    0.0999),
])
def test_bar_edges(name, failing, passing):
    lines = failures(figures(**{name: failing}))
    assert len(lines) == 1 and lines[0].startswith(f"{name} = ")
    assert failures(figures(**{name: passing})) == []


def x2_figures(**changes):
    values = {name: 0.0 if name.endswith("_overlap_ps") else PASSING[unit]
              for name, _, unit in bbm.FIGURES_X2}
    values.update(changes)
    return values


@pytest.mark.parametrize("name, failing, passing", [
    ("s30_fall_margin_ps", -0.001, 0.0),
    ("t01_rise_margin_ps", -0.001, 0.0),
    ("t15_ng_kick_v",      0.45,   0.449),
    ("t30_en_pg_kick_v",   0.45,   0.449),
    ("s01_overlap_ps",     0.1,    0.0),
    ("n_off_pct",          0.1,    0.0999),
    ("p_off_pct",          0.1,    0.0999),
])
def test_x2_bar_edges(name, failing, passing):
    which = bbm.BENCHES["PREDRV_X2"]
    lines = failures(x2_figures(**{name: failing}), which)
    assert len(lines) == 1 and lines[0].startswith(f"{name} = ")
    assert failures(x2_figures(**{name: passing}), which) == []


def test_logs_of_the_two_benches_are_not_exchanged():
    """A PREDRV log read as PREDRV_X2's fails, and the other way round."""
    with pytest.raises(BbmError, match="printed no s30_rise_margin_ps"):
        parse_log(log(), bbm.BENCHES["PREDRV_X2"])
    x2_log = "\n".join(f"{name} = {value:e}" for name, value in x2_figures().items())
    with pytest.raises(BbmError, match="printed no s01_en_pg_kick_v"):
        parse_log(x2_log, bbm.BENCHES["PREDRV"])


# ----------------------------------------------------------------------------
# Route parameters
# ----------------------------------------------------------------------------

SHEET = 0.103           # ohm/sq, the kit's Metal2

LEF = """MACRO CELL
  PIN PG
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.000 10.000 1.200 ;
    END
  END PG
  PIN NG
    PORT
      LAYER Metal2 ;
        RECT 2.000 0.000 2.200 4.000 ;
    END
  END NG
END CELL
"""


def pins(pg, ng):
    return f"TITLE\n.param route_block = 120\n.param pin_pg = {pg}\n.param pin_ng = {ng}\n.end\n"


@pytest.mark.parametrize("cell", sorted(bbm.BENCHES))
def test_committed_benches_cover_the_pins(cell):
    from folio.kit import Kit
    sheet = Kit().wire_figures()[0]["Metal2"][1]
    lef = (bbm.ROOT / "lef" / f"{cell}.lef").read_text()
    assert bbm.pin_misses(bbm.BENCHES[cell].deck.read_text(), lef, sheet) == []


def test_pin_by_hand():
    # 50 squares (5.15 ohm) along x and 20 squares (2.06 ohm) along y
    assert bbm.pin_ohms(LEF, "PG", SHEET) == 5.2
    assert bbm.pin_ohms(LEF, "NG", SHEET) == 2.1


def test_pin_param_just_inside_and_just_past():
    assert bbm.pin_misses(pins(5.2, 2.1), LEF, SHEET) == []
    lines = bbm.pin_misses(pins(5.1, 2.1), LEF, SHEET)
    assert lines == ["pin_pg = 5.1 ohm, below the 5.2 ohm of the PG pin"]
    lines = bbm.pin_misses(pins(5.2, 2.0), LEF, SHEET)
    assert lines == ["pin_ng = 2 ohm, below the 2.1 ohm of the NG pin"]


def test_pin_param_missing_or_garbled():
    assert bbm.pin_misses("TITLE\n.param pin_pg = 5.2\n", LEF, SHEET) == ["no .param pin_ng (2.1 ohm)"]
    with pytest.raises(BbmError, match="pin_ng = 'wide' is not a number"):
        bbm.pin_misses(pins(5.2, "wide"), LEF, SHEET)


@pytest.mark.parametrize("lef, message", [
    (LEF.replace("PIN NG", "PIN EN").replace("END NG", "END EN"), "no pin NG"),
    (LEF.replace("RECT 2.000 0.000 2.200 4.000 ;",
                 "RECT 2.000 0.000 2.200 4.000 ;\n        RECT 2.000 5.000 2.200 6.000 ;"),
     "not one Metal2 rectangle"),
    (LEF.replace("LAYER Metal2 ;\n        RECT 2.000", "LAYER Metal1 ;\n        RECT 2.000"),
     "not one Metal2 rectangle"),
])
def test_garbled_pin_fails(lef, message):
    with pytest.raises(BbmError, match=message):
        bbm.pin_misses(pins(5.2, 2.1), lef, SHEET)


# ----------------------------------------------------------------------------
# Runs and result file
# ----------------------------------------------------------------------------

def test_corners_run_in_folders_of_their_own(tmp_path, monkeypatch):
    write_cells(tmp_path)
    bench = tmp_path / "bench.sp"
    bench.write_text(BENCH_TEXT)
    decks = {}

    def run(kit, deck, folder):
        decks[folder.name] = deck.read_text()
        if folder.name == "sf":
            raise bbm.SpiceError("ngspice reported 'timestep too small'")
        return log() if folder.name == "ff" else log(n_off_pct=None)

    monkeypatch.setattr(bbm.ngspice, "run", run)
    results, errors = run_corners(None, THREE, bench, tmp_path, tmp_path / "runs")
    assert list(results) == ["ff"]
    assert errors == ["sf: ngspice reported 'timestep too small'",
                      "fs: ngspice printed no n_off_pct"]
    assert sorted(decks) == ["ff", "fs", "sf"]
    assert ".lib cornerMOShv.lib mos_sf" in decks["sf"]
    assert (tmp_path / "runs/PREDRV/fs" / BENCH.name).is_file()


def test_result_round_trip():
    results = {"ff": figures(s15_rise_margin_ps=-12.34),
               "sf": figures(), "fs": figures(p_off_pct=0.25)}
    text = format_result(results, THREE)
    assert text.startswith(bbm.FIRST_LINE + "\n")
    values, lines = read_result(text)
    assert list(values) == ["ff", "sf", "fs"]
    for corner, corner_figures in results.items():
        for name, _, unit in FIGURES:
            assert values[corner][name] == round(corner_figures[name], bbm.DECIMALS[unit])
    assert lines == ["ff: s15_rise_margin_ps = -12.34 ps, below 0 ps",
                     "fs: p_off_pct = 0.25 %, not below 0.1 %"]
    assert read_result(format_result({name: figures() for name in results}, THREE))[1] == []


def test_result_with_a_row_missing():
    text = format_result({corner.name: figures() for corner in CORNERS})
    text = "\n".join(line for line in text.splitlines() if not line.startswith("p_off_pct"))
    with pytest.raises(BbmError, match="no p_off_pct"):
        read_result(text)


def test_failing_corner_is_written(tmp_path, monkeypatch, capsys):
    results = {corner.name: figures() for corner in CORNERS}
    results["fs"]["t15_ng_kick_v"] = 0.61
    monkeypatch.setattr(bbm, "run_corners", lambda *args, **keywords: (results, []))
    output = tmp_path / "predrv_bbm.result"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert bbm.main(["--output", str(output), "--pdk-root", pdk_root]) == 1
    assert read_result(output.read_text())[1] == [
        "fs: t15_ng_kick_v = 0.61 V, not below the off level of 0.45 V"]
    assert "fs: t15_ng_kick_v" in capsys.readouterr().err
