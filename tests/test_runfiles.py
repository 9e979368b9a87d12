# ----------------------------------------------------------------------------
# test_runfiles.py: the specification's corners and the sign-off's values table
# ----------------------------------------------------------------------------

import pytest

from folio import runfiles
from folio.runfiles import RunFileError


def test_specification_corners_read():
    names = [(corner.name, corner.vdd, corner.temp) for corner in runfiles.corners()]
    assert names == [("tt", 3.3, 25.0), ("ss", 3.0, 125.0)]


@pytest.mark.parametrize("text", [None, "[[corner]]\nname = 'tt'\n", "[[corner\n"])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunFileError):
        runfiles.corners(path)


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\na,tt,1.5,mA,layout\na,ss,0.5,mA,layout\n")
    assert runfiles.values(path) == {("a", "tt"): 1.5, ("a", "ss"): 0.5}


@pytest.mark.parametrize("text", ["row,value\na,1\n", "row,where,value\na,tt,x\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunFileError):
        runfiles.values(path)
