# ----------------------------------------------------------------------------
# test_sizing.py: tests of the OUTDRV_S sizing result
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from folio.driver.cells import OUTDRV_S

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/sizing/run_sizing.py"

specification = importlib.util.spec_from_file_location("run_sizing", SCRIPT)
run_sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_sizing)


@pytest.fixture(scope="module")
def text():
    return run_sizing.RESULT.read_text()


# ----------------------------------------------------------------------------
# committed result
# ----------------------------------------------------------------------------

def test_result_parses(text):
    result = run_sizing.parse_result(text)

    assert set(result["recommended"]) == {"nmos", "pmos"}
    assert set(result["sweep"]) == {"nmos", "pmos"}
    assert len(result["smallest"]) == 8


def test_cell_table_takes_the_recommended_sizes(text):
    for device, row in run_sizing.parse_result(text)["recommended"].items():
        spec = OUTDRV_S[device]
        assert (spec.w, spec.fingers) == (row["w_um"], row["N"]), device


def test_recommended_sizes_meet_class_with_margin(text):
    for device, row in run_sizing.parse_result(text)["recommended"].items():
        assert row["tt_mA"] >= 16.0 * 1.15, device
        assert row["slice_um"] < 60.0, device
        assert row["N"] % 2 == 0, device


def test_recommended_sizes_are_smallest(text):
    result = run_sizing.parse_result(text)

    for device, row in result["recommended"].items():
        sizes = run_sizing.smallest_sizes(result["sweep"][device])
        w, fingers, _ = run_sizing.recommend(sizes)
        assert (row["w_um"], row["N"]) == (w, fingers)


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
    return head + "[recommended]" + tail.replace("18.878", "18.978")


def garble_odd_fingers(text):
    return text.replace("\n2        3.634", "\n3        3.634")


@pytest.mark.parametrize("garble", [garble_header, garble_number, garble_truncate, garble_width,
                                    garble_current, garble_odd_fingers])
def test_garbled_result_fails(text, garble):
    garbled = garble(text)
    assert garbled != text

    with pytest.raises(run_sizing.SizingError):
        run_sizing.parse_result(garbled)


def test_empty_log_fails():
    with pytest.raises(run_sizing.SizingError, match="no figure"):
        run_sizing.parse_log("ngspice-45 done\n")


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
        assert fresh["recommended"][device]["tt_mA"] == pytest.approx(row["tt_mA"], rel=1e-3)
        assert fresh["recommended"][device]["ss_mA"] == pytest.approx(row["ss_mA"], rel=1e-3)
