# ----------------------------------------------------------------------------
# test_sta.py: whole-path OpenSTA figures against the break-before-make bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from folio import sta
from folio.sta import StaError, compare, parse_report, read_values

FIXTURES = Path(__file__).parent / "fixtures/sta"

# the recorded log and values hold the two 16 mA paths
SIXTEEN = {letter: sta.DRIVERS[letter] for letter in ("s", "t")}


def test_report_read():
    figures, violations = parse_report((FIXTURES / "pull_rc_tt.log.txt").read_text(), SIXTEEN)
    assert figures["s_rise_delay"] == 2.6176 and figures["s_rise_slew"] == 33.6208
    assert figures["t_fall_delay"] == pytest.approx(2.5389)
    assert len(figures) == 8
    # the pull's RC breaks the 4 ns max_transition on both PAD pins
    assert len(violations) == 2 and all("PAD" in line for line in violations)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("### pad_t fall", "### other"), "no report for pad_t fall"),
    (lambda text: text.replace("^ pad_s (inout)", "v pad_s (inout)"), "not a rise"),
    (lambda text: text.replace("### violators", "### none"), "no check types"),
    (lambda text: text.replace("2.6176 ^ pad_s", "2.6x76 ^ pad_s"), "holds"),
    (lambda text: "", "no report"),
])
def test_garbled_report_fails(edit, match):
    with pytest.raises(StaError, match=match):
        parse_report(edit((FIXTURES / "pull_rc_tt.log.txt").read_text()), SIXTEEN)


def test_report_without_a_driver_of_the_series_fails():
    with pytest.raises(StaError, match="no report for pad_s4 rise"):
        parse_report((FIXTURES / "pull_rc_tt.log.txt").read_text())


def test_bench_figures_read():
    values = read_values(FIXTURES / "values.csv", SIXTEEN)
    assert set(values) == {"tt", "ss"}
    assert values["tt"]["s_rise_delay_ns"] == 2.588056
    assert values["ss"]["t_fall_slew_ns"] == 4.238921
    assert len(values["tt"]) == 8


def test_each_class_takes_its_predriver_and_load():
    text = sta.netlist()
    assert "PREDRV u_s4 " in text and "PREDRV_X2 u_s30 " in text and "PREDRV_X2 u_t30 " in text
    lines = sta.script("x.lib", "x.v").splitlines()
    assert "set_load 10 [get_ports pad_t4]" in lines and "set_load 15 [get_ports pad_t30]" in lines


@pytest.mark.parametrize("text, match", [
    ("row,where,value\npredrv_s15_rise_slew,tt,x\n", "not a number"),
    ("a,b\n1,2\n", "columns"),
    ("row,where,value\noutdrv_s_sink,tt,19.2\n", "no predrv_bbm"),
])
def test_garbled_values_fail(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StaError, match=match):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(StaError, match="not found"):
        sta.bench_figures(tmp_path / "report.json")


def bench_and_sta(scale=1.0, name="tt_s_rise_delay"):
    bench = {"tt": {}}
    figures = {"tt": {}}
    for letter in sta.DRIVERS:
        for edge in sta.EDGES:
            for kind in ("delay", "slew"):
                bench["tt"][sta.bench_name(letter, edge, kind)] = 2.0
                figures["tt"][f"{letter}_{edge}_{kind}"] = 2.0
    figures["tt"][name.removeprefix("tt_")] *= scale
    return figures, bench


@pytest.mark.parametrize("scale, misses", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1),
                                           (2.0, 1)])
def test_five_percent_either_way(scale, misses):
    figures, bench = bench_and_sta(scale)
    rows, found, stale = compare(figures, bench, set())
    assert len(rows) == 4 * len(sta.DRIVERS) and len(found) == misses and stale == []


@pytest.mark.parametrize("name", ["tt_s_rise_delay", "tt_t_fall_slew"])
def test_miss_listed_in_pending_does_not_fail(name):
    figures, bench = bench_and_sta(0.9, name)
    _, found, stale = compare(figures, bench, {name})
    assert found == [] and stale == []


def test_listed_row_that_does_not_miss_is_stale():
    figures, bench = bench_and_sta(1.0)
    _, found, stale = compare(figures, bench, {"tt_s_rise_delay", "tt_x_rise_delay"})
    assert found == [] and stale == ["tt_s_rise_delay", "tt_x_rise_delay"]


def test_corner_without_bench_figures_fails():
    figures, bench = bench_and_sta()
    with pytest.raises(StaError, match="no predrv_bbm figures at tt"):
        compare(figures, {"ss": bench["tt"]}, set())


def test_listed_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("library:sta:tt_s_fall_delay  not met: 9.6 % fast\n"
                    "library:bench:pad_cap  not built yet\n")
    assert sta.listed(path) == {"tt_s_fall_delay"}


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta.shutil, "which", lambda name: None)
    with pytest.raises(StaError, match="not found on PATH"):
        sta.run_sta(tmp_path / "x.lib", tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_liberty_times_every_edge_without_a_violation(tmp_path, corner):
    relative = sta.corners()[corner]
    figures, violations = parse_report(sta.run_sta(sta.ROOT / relative, tmp_path))
    assert violations == []
    # the disable arcs no longer carry the pull's RC, so every PAD slew is an enable
    # transition at 10 or 15 pF, up to 11.5 ns for the 4 mA class at ss
    assert all(0.5 < figures[f"{letter}_{edge}_slew"] < 15.0
               for letter in sta.DRIVERS for edge in sta.EDGES)


def test_relative_output_folder(tmp_path, monkeypatch):
    # make sta passes build/benches/sta, and OpenSTA runs inside that folder
    monkeypatch.chdir(tmp_path)
    relative = sta.corners()["tt"]
    figures, violations = parse_report(sta.run_sta(sta.ROOT / relative, Path("out/tt")))
    assert figures and violations == []
