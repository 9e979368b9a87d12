# ----------------------------------------------------------------------------
# test_lclayout_run.py: lclayout outcome and the fallback miss list
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from folio.logic import lclayout_run
from folio.kit import Kit
from folio.logic.__main__ import BuildError, build_cell, check_misses, forced, pending_misses
from folio.logic.lclayout_run import LogError, outcome

FIXTURES = Path(__file__).parent / "fixtures/lclayout"


def recorded(name):
    return ((FIXTURES / f"{name}.log.txt").read_text(), (FIXTURES / f"{name}.out.txt").read_text())


# ----------------------------------------------------------------------------
# recorded runs
# ----------------------------------------------------------------------------

def test_clean_run():
    log, out = recorded("success")
    result = outcome(log, 0, True, out)

    assert result.ok
    assert result.seconds == pytest.approx(3.347017)


@pytest.mark.parametrize("name, returncode, reason", [
    ("route_exhausted", 1, "routing iterations exhausted"),
    ("placement_exhausted", 1, "placement candidates exhausted"),
    ("z3_limit", 1, "placement candidates exhausted"),
    ("min_area_failed", 0, "minimum-area fix failed"),
])
def test_each_fallback_cause(name, returncode, reason):
    log, out = recorded(name)
    result = outcome(log, returncode, True, out)

    assert not result.ok
    assert result.reason == reason


def test_min_area_failure_with_a_gds_still_falls_back():
    # lclayout writes the GDS after a failed minimum-area fix
    log, out = recorded("min_area_failed")
    assert "Write GDS" in log
    assert not outcome(log, 0, True, out).ok


def test_clean_log_without_gds_falls_back():
    log, out = recorded("success")
    result = outcome(log, 0, False, out)

    assert not result.ok
    assert result.reason == "lclayout wrote no GDS"


def test_unknown_error_line_falls_back():
    log, out = recorded("success")
    line = log.splitlines()[5]
    stamp = line[:19]
    log += f"{stamp}       standalone    ERROR: something new\n"

    result = outcome(log, 0, True, out)
    assert (result.ok, result.reason, result.line) == (False, "lclayout logged an error",
                                                       "something new")


def test_exit_without_a_known_line_falls_back_with_the_console_tail():
    log, _ = recorded("route_exhausted")
    log = "\n".join(line for line in log.splitlines()
                    if "Failed to route" not in line and "ERROR" not in line) + "\n"

    result = outcome(log, 1, False, "Traceback (most recent call last):\nMemoryError\n")
    assert (result.ok, result.reason, result.line) == (False, "lclayout raised", "MemoryError")


# ----------------------------------------------------------------------------
# garbled or missing logs
# ----------------------------------------------------------------------------

def test_truncated_clean_log_fails():
    log, out = recorded("success")
    truncated = "\n".join(log.splitlines()[:8]) + "\n"
    with pytest.raises(LogError, match="neither a clean run nor a known failure"):
        outcome(truncated, 0, True, out)


@pytest.mark.parametrize("text", ["", "lclayout: garbage\n", "\x00\x01\n"])
def test_empty_or_foreign_log_fails(text):
    with pytest.raises(LogError, match="does not start with lclayout"):
        outcome(text, 0, True)


def test_unparsed_line_fails():
    log, out = recorded("success")
    lines = log.splitlines()
    lines.insert(3, "Segmentation fault")
    with pytest.raises(LogError, match="unparsed log line 'Segmentation fault'"):
        outcome("\n".join(lines) + "\n", 0, True, out)


def test_crash_before_the_log_stops_the_build():
    console = "Traceback (most recent call last):\nFileNotFoundError: [Errno 2] No such file\n"
    with pytest.raises(LogError, match="before its log was open .FileNotFoundError"):
        outcome("", 1, False, console)


def test_failure_before_placement_stops_the_build():
    log, _ = recorded("success")
    start = [line for line in log.splitlines() if "Initialize placer" in line][0]
    head = log[:log.index(start)]
    console = "ModuleNotFoundError: No module named 'lclayout'\n"
    with pytest.raises(LogError, match="before it placed the cell .ModuleNotFoundError"):
        outcome(head, 1, False, console)


def test_clean_log_with_an_error_exit_fails():
    log, out = recorded("success")
    with pytest.raises(LogError, match="exited with 1"):
        outcome(log, 1, True, out)


def test_missing_interpreter(tmp_path):
    with pytest.raises(LogError, match="not found"):
        lclayout_run.run("INV_X4", tmp_path / "INV_X4.sp", tmp_path, python=tmp_path / "python")


def test_limits_are_counts_on_the_command_line(tmp_path):
    words = lclayout_run.command("INV_X4", "n.sp", tmp_path, tmp_path / "l.log")

    assert words[words.index("--place-max-candidates") + 1] == str(lclayout_run.PLACE_CANDIDATES)
    assert words[words.index("--route-max-iter") + 1] == str(lclayout_run.ROUTE_ITERATIONS)
    assert words[3] == str(lclayout_run.Z3_RLIMIT)
    assert "set_param('rlimit'" in words[2]


# ----------------------------------------------------------------------------
# miss list
# ----------------------------------------------------------------------------

def result(source):
    return {"source": source, "reason": "placement candidates exhausted", "line": ""}


REASON = "placement candidates exhausted"


@pytest.mark.parametrize("order", [1, -1])
def test_fallback_missing_from_the_list_and_stale_row(order):
    results = dict(list({"INV_X4": result("fallback"), "PREDRV": result("lclayout")}.items())[::order])

    lines = check_misses(results, {"PREDRV": REASON})
    assert len(lines) == 2
    assert any("INV_X4: fell back" in line for line in lines)
    assert any("lists library:lclayout:PREDRV, but lclayout built it" in line for line in lines)


def test_listed_fallback_passes():
    assert check_misses({"INV_X4": result("fallback"), "PREDRV": result("lclayout")},
                        {"INV_X4": REASON + " (routing)"}) == []


def test_listed_fallback_with_another_reason_fails():
    lines = check_misses({"INV_X4": result("fallback")}, {"INV_X4": "lclayout raised"})
    assert lines == ["INV_X4: fell back (placement candidates exhausted) but its "
                     "signoff/pending row gives 'lclayout raised'"]


def test_row_for_a_cell_that_is_no_lclayout_cell_fails():
    lines = check_misses({"INV_X4": result("lclayout")}, {"INV_X9": REASON})
    assert lines == ["signoff/pending lists library:lclayout:INV_X9, which is not an lclayout cell"]


def test_row_with_a_drc_rule_forces_the_fallback():
    listed = {"INV_X4": "drc: Gat.b at (4.8, 3.78)", "PREDRV": REASON}
    assert forced(listed) == {"INV_X4"}


@pytest.mark.parametrize("order", [1, -1])
def test_row_that_says_not_run_forces_the_fallback(order):
    rows = [("PREDRV", "not run: routing iterations exhausted after 60 iterations"),
            ("INV_X4", "routing iterations exhausted")]
    assert forced(dict(rows[::order])) == {"PREDRV"}


def test_forced_cell_gets_no_lclayout_run(tmp_path, monkeypatch, capsys):
    from folio.logic import __main__ as build

    def refuse(cell, *args, **kwargs):
        raise AssertionError(f"lclayout ran on {cell}")

    monkeypatch.setattr(build.lclayout_run, "run", refuse)
    pending = tmp_path / "pending"
    pending.write_text("library:lclayout:PREDRV  not run: placement and routing exceed a build\n")
    assert build.main([str(tmp_path / "gds"), "PREDRV", "--runs", str(tmp_path / "runs"),
                       "--pending", str(pending)]) == 0
    assert "fallback: not run: placement and routing exceed a build" in capsys.readouterr().out
    assert (tmp_path / "gds/PREDRV.gds").is_file()


def test_pending_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("library:cell:FILL3   not built yet\n"
                       "library:lclayout:PREDRV   placement candidates exhausted\n")
    assert pending_misses(pending) == {"PREDRV": REASON}
    with pytest.raises(BuildError, match="not found"):
        pending_misses(tmp_path / "none")


# ----------------------------------------------------------------------------
# repeatable layout
# ----------------------------------------------------------------------------

def geometry(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    return {str(layout.get_info(index)): sorted(
        str(polygon) for polygon in db.Region(top.begin_shapes_rec(index)).merged().each())
        for index in layout.layer_indexes()}


INV_X4 = Path(__file__).parents[1] / "cells/lclayout/INV_X4.sp"


def address_randomisation():
    """True when this process and its children get randomised addresses."""
    kernel = Path("/proc/sys/kernel/randomize_va_space").read_text().strip()
    personality = int(Path("/proc/self/personality").read_text(), 16)
    return kernel != "0" and not personality & 0x0040000  # ADDR_NO_RANDOMIZE


def test_layout_repeats_with_address_randomisation(tmp_path):
    # INV_X4 came out routed three ways in three runs under Python 3.11, before the
    # interpreter was fixed; each run here lays its memory out anew
    assert address_randomisation(), "the test needs address randomisation on"
    shapes = []
    for name in ("first", "second/deeper"):
        result, gds = lclayout_run.run("INV_X4", INV_X4, tmp_path / name)
        assert result.ok, result.line
        shapes.append(geometry(gds, "INV_X4"))
    assert shapes[0] == shapes[1]


def test_layout_repeats_under_an_unlimited_stack(tmp_path):
    import resource

    result, gds = lclayout_run.run("INV_X4", INV_X4, tmp_path / "limited")
    assert result.ok, result.line
    limited = geometry(gds, "INV_X4")

    soft, hard = resource.getrlimit(resource.RLIMIT_STACK)
    assert hard == resource.RLIM_INFINITY, "the test needs an unlimited hard stack limit"
    resource.setrlimit(resource.RLIMIT_STACK, (resource.RLIM_INFINITY, hard))
    try:
        result, gds = lclayout_run.run("INV_X4", INV_X4, tmp_path / "unlimited")
    finally:
        resource.setrlimit(resource.RLIMIT_STACK, (soft, hard))
    assert result.ok, result.line
    assert geometry(gds, "INV_X4") == limited


@pytest.mark.parametrize("run", [(lclayout_run.Outcome(True, seconds=1.0), None), None])
def test_forced_cell_is_drawn_by_the_fallback(run):
    layout, made = build_cell("INV_X4", INV_X4, run, Kit(), "drc: Gat.b at (1.0, 3.8)")

    assert (made["source"], made["reason"]) == ("fallback", "drc: Gat.b at (1.0, 3.8)")
    assert layout.cell("INV_X4") is not None
