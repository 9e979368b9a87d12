# ----------------------------------------------------------------------------
# test_sizing.py: tests of the OUTDRV_S_16MA sizing result
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from folio.driver.cells import CLASSES, DRIVERS
from folio.driver.slice import RuleError, SliceDrawer, SliceSpec
from folio import ngspice
from folio.kit import Kit

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/sizing/run_sizing.py"
KIT    = Kit()
LIMIT  = 80000
CASE   = ROOT / "tests/cases/sizing/iteration_limit.sp"
NEEDED = 165
BOUND  = ".options itl1=100 gminsteps=0 srcsteps=0"

specification = importlib.util.spec_from_file_location("run_sizing", SCRIPT)
run_sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_sizing)


@pytest.fixture(scope="module")
def text():
    return run_sizing.RESULT.read_text()


def draw(device, w, fingers):
    """Slice width in nm from the generator itself."""
    cell = DRIVERS["OUTDRV_S_16MA"][device]
    spec = SliceSpec(device, W=w * fingers, w=w, d=cell.d, S=cell.S, G0=cell.G0, G1=cell.G1,
                     L=cell.L)
    layout = db.Layout()
    layout.dbu = 0.001
    return SliceDrawer(spec, KIT).draw(layout, layout.create_cell("SLICE")).box.width()


def sizes(*rows):
    return [run_sizing.Size(w, fingers, 20.0, slice) for w, fingers, slice in rows]


# ----------------------------------------------------------------------------
# committed result
# ----------------------------------------------------------------------------

def test_result_parses(text):
    result = run_sizing.parse_result(text)

    assert set(result["recommended"]) == {"nmos", "pmos"}
    assert set(result["sweep"]) == {"nmos", "pmos"}
    assert len(result["smallest"]) == 14


def test_class_takes_the_recommended_width(text):
    for device, row in run_sizing.parse_result(text)["recommended"].items():
        assert CLASSES["16MA"]["W"][device] == row["W_um"], device


@pytest.mark.parametrize("klass", sorted(CLASSES))
def test_every_cell_shape_meets_the_target(klass):
    sizing = run_sizing.Sizing(klass)
    result = run_sizing.parse_result(sizing.result.read_text())
    for name, slices in DRIVERS.items():
        if not name.endswith(f"_{klass}"):
            continue
        for device, spec in slices.items():
            w, current = result["shapes"][device][spec.fingers]
            assert w == spec.w, f"{name} {device}"
            assert current >= sizing.target, f"{name} {device}"
            assert CLASSES[klass]["W"][device] == result["recommended"][device]["W_um"]


def test_shapes_of_another_width_fail(text):
    lines = text.splitlines()
    # the 4-finger row of the 42 um class width, widened to 11 um fingers
    row = next(index for index, line in enumerate(lines)
               if line.split()[:4] == ["nmos", "10.5", "4", "42"] and len(line.split()) == 5)
    lines[row] = lines[row].replace("10.5", "  11", 1).replace("42", "44", 1)
    with pytest.raises(run_sizing.SizingError, match="one class width"):
        run_sizing.parse_result("\n".join(lines))


def test_recommended_sizes_meet_class_with_margin(text):
    pad = KIT.macro_size("sg13g2_IOPadOut16mA")[0]
    for device, row in run_sizing.parse_result(text)["recommended"].items():
        assert row["tt_mA"] >= 16.0 * 1.15, device
        assert row["slice_um"] < pad, device
        assert row["N"] % 2 == 0, device


def test_slice_widths_are_drawn_widths(text):
    result = run_sizing.parse_result(text)

    rows = result["smallest"] + list(result["recommended"].values())
    for row in rows:
        where = f"{row['device']} w = {row['w_um']:g}, N = {row['N']}"
        if row["slice_um"] is None:
            with pytest.raises(RuleError):
                draw(row["device"], row["w_um"], row["N"])
        else:
            assert round(row["slice_um"] * 1000) == draw(row["device"], row["w_um"], row["N"]), where


@pytest.mark.parametrize("klass", sorted(CLASSES))
def test_recommended_sizes_are_smallest(klass):
    sizing = run_sizing.Sizing(klass)
    result = run_sizing.parse_result(sizing.result.read_text())

    for device, row in result["recommended"].items():
        smallest = run_sizing.smallest_sizes(result["sweep"][device], sizing.target)
        best = run_sizing.recommend(run_sizing.measure(device, smallest, KIT),
                                    run_sizing.pad_width(KIT, sizing.pad),
                                    DRIVERS[sizing.cell][device].w)
        assert (row["w_um"], row["N"]) == (best.w, best.fingers)


# ----------------------------------------------------------------------------
# slice limit
# ----------------------------------------------------------------------------

def test_limit_is_pad_cell_width():
    assert run_sizing.pad_width(KIT) == LIMIT


def test_slice_at_limit_does_not_fit():
    best = run_sizing.recommend(sizes((6, 6, LIMIT - 1), (5, 6, LIMIT)), LIMIT)
    assert (best.w, best.fingers) == (6, 6)

    with pytest.raises(run_sizing.SizingError, match="no size fits"):
        run_sizing.recommend(sizes((5, 6, LIMIT)), LIMIT)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_channel_width_wins_in_either_order(order):
    best = run_sizing.recommend(sizes((7, 6, 17000), (6, 8, 21000))[::order], LIMIT)
    assert (best.w, best.fingers) == (7, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_preferred_width_breaks_a_tie_in_either_order(order):
    best = run_sizing.recommend(sizes((6, 8, 21000), (8, 6, 18000))[::order], LIMIT, preferred=6)
    assert (best.w, best.fingers) == (6, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_fingers_break_a_tie_in_either_order(order):
    best = run_sizing.recommend(sizes((6, 8, 21000), (8, 6, 18000))[::order], LIMIT)
    assert (best.w, best.fingers) == (8, 6)


def test_refused_slice_does_not_fit():
    measured = run_sizing.measure("nmos", sizes((0.29, 2, None), (7, 6, None)), KIT)

    assert measured[0].slice is None and "Cnt.c" in measured[0].refusal
    assert measured[1].slice == draw("nmos", 7, 6)
    assert run_sizing.recommend(measured, LIMIT) is measured[1]
    with pytest.raises(run_sizing.SizingError, match="no size fits"):
        run_sizing.recommend(measured[:1], LIMIT)


def test_unmeasured_slice_fails():
    with pytest.raises(run_sizing.SizingError, match="no slice width"):
        run_sizing.recommend(sizes((7, 6, None)), LIMIT)


def test_missing_pad_cell_fails():
    with pytest.raises(run_sizing.SizingError, match="nopad"):
        run_sizing.pad_width(KIT, "nopad")


def test_missing_kit_fails():
    with pytest.raises(run_sizing.SizingError, match="nokit"):
        run_sizing.open_kit("nokit")


# ----------------------------------------------------------------------------
# garbled results
# ----------------------------------------------------------------------------

def garble_header(text):
    return text.split("\n", 1)[1]


def garble_number(text):
    return text.replace("19.212", "19.2x2", 1)


def garble_truncate(text):
    return text[: text.index("[recommended]")]


def garble_width(text):
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("pmos") and "126" in line)
    lines[row] = lines[row].replace("126", "128", 1)
    return "\n".join(lines)


def garble_current(text):
    head, tail = text.split("[recommended]")
    return head + "[recommended]" + tail.replace("19.019", "19.119")


def garble_odd_fingers(text):
    return text.replace("\n2        3.174", "\n3        3.174")


def garble_slice(text):
    return text.replace("38.120", "38.1x0")


def garble_refused_without_reason(text):
    return text.replace("28.080", "refused", 1)


def garble_refused_recommendation(text):
    head, tail = text.split("[recommended]")
    return head + "[recommended]" + tail.replace("28.080", "refused")


def garble_unknown_section(text):
    return text + "\n[remarks]\nnmos 4 12 looks fine\n"


@pytest.mark.parametrize("garble", [garble_header, garble_number, garble_truncate, garble_width,
                                    garble_current, garble_odd_fingers, garble_slice,
                                    garble_refused_without_reason, garble_refused_recommendation,
                                    garble_unknown_section])
def test_garbled_result_fails(text, garble):
    garbled = garble(text)
    assert garbled != text

    with pytest.raises(run_sizing.SizingError):
        run_sizing.parse_result(garbled)


def test_refused_size_with_its_reason_parses(text):
    refused = text.replace("28.080", "refused", 1)
    refused += f"\n[{run_sizing.REFUSED}]\nnmos           3.5        12  LU.b: too far\n"

    rows = run_sizing.parse_result(refused)["smallest"]
    assert [row["slice_um"] for row in rows if row["device"] == "nmos"][0] is None


def test_empty_log_fails():
    with pytest.raises(run_sizing.SizingError, match="no figure"):
        run_sizing.parse_log("ngspice-45 done\n")


# ----------------------------------------------------------------------------
# iteration bound
# ----------------------------------------------------------------------------

def limited(tmp_path, limit):
    """The case deck with its itl1 set to limit."""
    text, found = re.subn(r"itl1=\d+", f"itl1={limit}", CASE.read_text())
    assert found == 1
    deck = tmp_path / CASE.name
    deck.write_text(text)
    return deck


def fake_ngspice(monkeypatch, returncode, stdout):
    """Replace the ngspice process; returns the keyword arguments of each call."""
    calls = []

    def run(command, **keywords):
        calls.append(keywords)
        return subprocess.CompletedProcess(command, returncode, stdout=stdout)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    return calls


def test_sizing_deck_bounds_every_operating_point():
    lines = [line.strip() for line in run_sizing.DECK.read_text().splitlines()]

    assert BOUND in lines
    assert f'echo "{BOUND}" >> slow.cir' in lines
    assert "optran 1 0 0 0 1u 0" in lines


def test_op_past_iteration_limit_fails(tmp_path):
    with pytest.raises(run_sizing.SizingError, match="Too many iterations without convergence"):
        run_sizing.run_deck(KIT, limited(tmp_path, NEEDED - 1), tmp_path / "run")


def test_op_at_iteration_limit_converges(tmp_path):
    log = run_sizing.run_deck(KIT, limited(tmp_path, NEEDED), tmp_path / "run")

    points = dict(re.findall(r"^junction (\d) (\S+)$", log, re.MULTILINE))
    assert set(points) == {"5", "3"}
    assert float(points["5"]) == pytest.approx(0.86997, rel=1e-4)
    assert float(points["3"]) == pytest.approx(0.85306, rel=1e-4)


def test_run_past_iteration_limit_exits_with_1(tmp_path, monkeypatch, capsys):
    output = tmp_path / "outdrv_16ma.result"
    monkeypatch.setattr(run_sizing, "DECK", limited(tmp_path, NEEDED - 1))

    assert run_sizing.main(["--run-dir", str(tmp_path / "run"), "--output", str(output)]) == 1
    assert "Too many iterations without convergence" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("line", [
    "doAnalyses: Too many iterations without convergence",
    'doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-22: trouble with node "padn"',
    "Note: Transient op started",
    "Note: Starting dynamic gmin stepping",
    "Note: Starting source stepping",
    "op simulation(s) aborted",
    "Warning from checkvalid: vector i(vsink) is not available or has zero length.",
    'Error: RHS "i(vsink)" invalid',
])
def test_failure_line_fails_a_clean_exit(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, 0, f"sweep tt nmos 4 2 8 3.634\n{line}\n")

    with pytest.raises(run_sizing.SizingError, match=re.escape(repr(line))):
        run_sizing.run_deck(KIT, CASE, tmp_path)


def test_exit_code_without_failure_line_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 1, "sweep tt nmos 4 2 8 3.634\n")

    with pytest.raises(run_sizing.SizingError, match="exited with 1"):
        run_sizing.run_deck(KIT, CASE, tmp_path)


def test_ngspice_runs_without_time_out(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, 0, "sweep tt nmos 4 2 8 3.634\n")

    assert run_sizing.run_deck(KIT, CASE, tmp_path) == "sweep tt nmos 4 2 8 3.634\n"
    assert len(calls) == 1 and "timeout" not in calls[0]


# ----------------------------------------------------------------------------
# fresh run
# ----------------------------------------------------------------------------

# The deck runs in about one second, so the committed result is checked
# against a fresh run. A machine without ngspice or the kit fails here.
def test_fresh_run_matches_result(text, tmp_path):
    output = tmp_path / "outdrv_16ma.result"

    assert run_sizing.main(["--run-dir", str(tmp_path / "run"), "--output", str(output)]) == 0

    fresh = run_sizing.parse_result(output.read_text())
    committed = run_sizing.parse_result(text)
    for device, row in committed["recommended"].items():
        assert fresh["recommended"][device]["N"] == row["N"]
        assert fresh["recommended"][device]["w_um"] == row["w_um"]
        assert fresh["recommended"][device]["slice_um"] == row["slice_um"]
        assert fresh["recommended"][device]["tt_mA"] == pytest.approx(row["tt_mA"], rel=1e-3)
        assert fresh["recommended"][device]["ss_mA"] == pytest.approx(row["ss_mA"], rel=1e-3)
