# ----------------------------------------------------------------------------
# runfiles.py: the specification's corners and the sign-off's values table
# ----------------------------------------------------------------------------

import csv
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/folio.limits.toml"


class RunFileError(Exception):
    """The limits file or a values table is missing or cannot be read."""


@dataclass(frozen=True)
class SpecCorner:
    name: str
    process: str
    vdd: float          # V
    temp: float         # C
    lib: str            # Liberty path, relative to a lib dir


def corners(path=None):
    """The corners of the specification, in the order of the limits file."""
    path = Path(path or LIMITS)
    if not path.is_file():
        raise RunFileError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
        return [SpecCorner(entry["name"], entry["process"], float(entry["vdd"]),
                           float(entry["temp"]), entry["lib"][0])
                for entry in table["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise RunFileError(f"{path}: no readable corners ({error!r})") from None


def values(path):
    """{(row, corner): value} of the sign-off's spec/values.csv (row, where, value, unit,
    netlist)."""
    path = Path(path)
    if not path.is_file():
        raise RunFileError(f"{path} not found")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunFileError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                found[record["row"], record["where"]] = float(record["value"])
            except (TypeError, ValueError):
                raise RunFileError(f"{path}: {record['row']} at {record['where']} is "
                                   f"{record['value']!r}, not a number") from None
    return found
