# ----------------------------------------------------------------------------
# test_race.py: predriver input race sweep
# ----------------------------------------------------------------------------

import re

import pytest

from folio.logic import race
from folio.logic.race import (DECK_DIR, SEQUENCES, Copy, Figures, Point, RaceError, chunks,
                              copies, deck_body, failures, final_levels, format_result,
                              parse_log, points, toggle_times, values, waveforms, worst,
                              write_decks)

SKEW = next(sequence for sequence in SEQUENCES if sequence.name == "a_fall_en_rise")
PULSE = next(sequence for sequence in SEQUENCES if sequence.name == "a_high_pad_low")
COPIES = copies("PREDRV")


def figures(count, changes=None):
    """Passing figures of count points; changes maps (index, name) to the values of
    the first copies."""
    width = len(COPIES)
    table = {index: Figures([0.0] * width, [0.0] * width, [0.001] * width)
             for index in range(count)}
    for (index, name), first in (changes or {}).items():
        values = getattr(table[index], name)
        values[:len(first)] = first
    return table


def log(chunk, changes=None):
    """An ngspice log of a chunk, every figure printed once per copy."""
    changes = changes or {}
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"]
    for index, _ in chunk:
        lines.append(f"race point {index}: some label")
        lines.append("both_s              =  0.000000e+00 from=  4.950000e-09 to=  9.020000e-09")
        for position in range(len(COPIES)):
            for name in race.FIGURES:
                value = changes.get((index, name, position), "0.000000e+00")
                if value is not None:
                    lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_point_counts():
    """165 skews and 96 pulse widths at 10 ps, 85 and 48 at 20 ps."""
    assert len(values(SKEW, 10)) == 165 and len(values(PULSE, 10)) == 96
    assert len(values(SKEW, 20)) == 85 and len(values(PULSE, 20)) == 48
    assert len(points(10)) == 4 * 165 + 8 * 96


def test_skew_steps():
    skews = values(SKEW, 10)
    assert skews[:3] == [-1000, -900, -800] and skews[-3:] == [800, 900, 1000]
    assert all(later - earlier == 10 for earlier, later in zip(skews[2:-3], skews[3:-2]))


@pytest.mark.parametrize("step", [0, -10, 30])
def test_step_that_does_not_divide(step):
    with pytest.raises(RaceError, match="does not divide"):
        values(SKEW, step)


@pytest.mark.parametrize("skew, a_at, en_at", [(-300, 5.3, 5.0), (300, 5.0, 5.3), (0, 5.0, 5.0)])
def test_skew_orders_the_edges(skew, a_at, en_at):
    a_toggles, en_toggles = toggle_times(Point(SKEW, skew))
    assert a_toggles == [pytest.approx(a_at)] and en_toggles == [pytest.approx(en_at)]


def test_z_state_is_reached_from_its_pad_level():
    """From Z with PAD left high: A high with EN high, EN low, then the race."""
    a_wave, en_wave = waveforms(Point(SKEW, -340))
    assert a_wave[0] == (0.0, 1) and en_wave[0] == (0.0, 1)
    assert (race.Z_AT, 1) in en_wave and (race.Z_AT + race.EDGE, 0) in en_wave
    assert a_wave[-1][1] == 0 and en_wave[-1][1] == 1
    assert final_levels(Point(SKEW, -340)) == (0, 1)


def test_pulse_returns_to_its_level():
    a_wave, en_wave = waveforms(Point(PULSE, 410))
    assert [level for _, level in a_wave] == [0, 0, 1, 1, 0]
    assert a_wave[3][0] - a_wave[1][0] == pytest.approx(0.41)
    assert en_wave == [(0.0, 1)]


def test_enabled_state_must_follow_a():
    sequence = race.Sequence("bad", 1, 1, 0, "skew")
    with pytest.raises(RaceError, match="does not follow A"):
        waveforms(Point(sequence, 0))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_chunks_cut_consecutive_points():
    indexed = list(enumerate(points(100)))
    parts = chunks(indexed, 5)
    assert [len(part) for part in parts] == [33, 33, 33, 33, 32]
    assert [entry for part in parts for entry in part] == indexed


@pytest.mark.parametrize("parts", [0, 165])
def test_chunks_refused(parts):
    with pytest.raises(RaceError, match="decks asked for"):
        chunks(list(enumerate(points(100)))[:164], parts)


@pytest.mark.parametrize("cell", sorted(race.DRIVERS))
def test_deck_prints_each_figure_per_copy(cell):
    chunk = list(enumerate(points(100)))[:3]
    text = deck_body("TITLE", cell, chunk)
    assert text.startswith("TITLE\n") and text.rstrip().endswith(".end")
    count = 2 * len(race.DRIVERS[cell])
    for name in race.FIGURES:
        assert len(re.findall(rf"(?m)^print {name}$", text)) == len(chunk) * count
    drivers = re.findall(r"(?m)^XDRIVER \S+ \S+ pad vdd_pin vss_pin (\S+)$", text)
    assert sorted(drivers) == sorted(race.DRIVERS[cell] * 2)
    assert text.count("RPG pg pgd {route_far_pg}") == text.count("RNG ng ngd {route_far_ng}") \
        == len(race.DRIVERS[cell])


def test_copies_of_every_load_and_gate():
    assert [copy.name for copy in copies("PREDRV")] == ["pg_s16ma", "ng_s16ma", "pg_s4ma", "ng_s4ma"]
    assert Copy("ng", "OUTDRV_T_4MA").label == "OUTDRV_T_4MA, route_far on NG"
    with pytest.raises(RaceError, match="no driver load known for INV_X4"):
        copies("INV_X4")


@pytest.mark.parametrize("cell, pg, ng", [("PREDRV", 17.8, 10.8), ("PREDRV_X2", 29.1, 15.3)])
def test_route_far_is_the_bound_the_pin_and_the_comb_limit(cell, pg, ng):
    assert race.route_far(cell) == {"pg": pytest.approx(120 + pg + 50),
                                    "ng": pytest.approx(120 + ng + 50)}
    text = deck_body("TITLE", cell, list(enumerate(points(100)))[:1])
    assert f".param route_far_pg = {120 + pg + 50:g}" in text
    assert f".param route_far_ng = {120 + ng + 50:g}" in text


def test_route_far_without_the_pin_fails(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("TITLE\n.param route_block = 120\n.param pin_pg = 17.8\n.end\n")
    monkeypatch.setitem(race.BENCHES, "PREDRV",
                        race.BENCHES["PREDRV"].__class__("PREDRV", deck, (), [], ()))
    with pytest.raises(RaceError, match="bench.sp has no .param pin_ng"):
        race.route_far("PREDRV")


def test_committed_decks_are_the_generators(tmp_path):
    """benches/race holds exactly what `make race-decks` writes."""
    for cell in race.DRIVERS:
        for path in write_decks(cell, 20, 12, tmp_path):
            assert (DECK_DIR / path.name).read_text() == path.read_text(), path.name


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_log_parses():
    chunk = list(enumerate(points(100)))[4:7]
    table = parse_log(log(chunk, {(5, "overlap_ps", 1): "3.75e+00"}), chunk, len(COPIES))
    assert sorted(table) == [4, 5, 6]
    assert table[5].overlap_ps == [0.0, 3.75, 0.0, 0.0]


def test_missing_point():
    chunk = list(enumerate(points(100)))[:3]
    text = log(chunk).replace("race point 1:", "race point 9:")
    with pytest.raises(RaceError, match="no point 1"):
        parse_log(text, chunk, len(COPIES))


def test_missing_copy():
    chunk = list(enumerate(points(100)))[:2]
    with pytest.raises(RaceError, match=f"point 1: {len(COPIES) - 1} values of charge_fc, "
                                        f"expected {len(COPIES)}"):
        parse_log(log(chunk, {(1, "charge_fc", 0): None}), chunk, len(COPIES))


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_value(value):
    chunk = list(enumerate(points(100)))[:2]
    with pytest.raises(RaceError, match="point 0"):
        parse_log(log(chunk, {(0, "settle_v", 1): value}), chunk, len(COPIES))


def test_figure_before_any_point():
    chunk = list(enumerate(points(100)))[:1]
    with pytest.raises(RaceError, match="before any point"):
        parse_log("overlap_ps = 0\n" + log(chunk), chunk, len(COPIES))


# ----------------------------------------------------------------------------
# Bars
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, failing, passing", [
    ("overlap_ps", 0.001, 0.0),
    ("charge_fc",  0.001, 0.0),
    ("settle_v",   0.45,  0.449),
])
def test_bar_edges(name, failing, passing):
    all_points = points(100)
    assert failures(figures(3), all_points, COPIES) == []
    lines = failures(figures(3, {(1, name): (passing, failing)}), all_points, COPIES)
    assert len(lines) == 1 and "point 1" in lines[0]
    assert "OUTDRV_S_16MA, route_far on NG" in lines[0]
    assert failures(figures(3, {(1, name): (passing, passing)}), all_points, COPIES) == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    pair = (2.5, 7.0)[::order]
    table = figures(4, {(1, "overlap_ps"): pair, (3, "overlap_ps"): (4.0, 0.0)})
    value, index, copy = worst(table, "overlap_ps", COPIES)
    assert (value, index) == (7.0, 1) and copy.gate == ("ng" if order == 1 else "pg")


def test_result_names_the_worst_point():
    all_points = points(100)
    table = figures(len(all_points), {(45, "overlap_ps"): (0.0, 12.0),
                                       (45, "charge_fc"): (0.0, 3.0)})
    text = format_result("PREDRV", race.corner_named("ff"), 100, all_points, table)
    assert text.startswith(race.FIRST_LINE + "\n")
    row = next(line for line in text.splitlines() if line.startswith(all_points[45].sequence.name))
    assert "12.00" in row and "OUTDRV_S_16MA, route_far on NG" in row
    assert text.rstrip().splitlines()[-1].startswith("point 45")


def test_unknown_corner():
    with pytest.raises(RaceError, match="no corner tt"):
        race.corner_named("tt")
