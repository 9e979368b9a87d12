# ----------------------------------------------------------------------------
# test_cell_lists.py: cell lists and open-item keys agree
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from folio.bench import BenchError, deck_cells, require_cells
from folio.driver.cells import DRIVERS

ROOT     = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
SIGNOFF  = ROOT / "signoff/folio.toml"


class CellListError(Exception):
    """A cell list cannot be read, or the lists disagree."""


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def makefile_drivers(text, variable="DRIVERS"):
    # join continued lines first, so a list split over lines is read whole
    lines = text.replace("\\\n", " ").splitlines()
    pattern = re.compile(rf"^{variable}\s*([:?+]?=)(.*)$")
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1 or found[0].group(1) not in (":=", "="):
        raise CellListError(f"Makefile: expected one plain {variable} assignment, found {len(found)}")

    names = found[0].group(2).split("#")[0].split()
    if any("$" in name for name in names):
        raise CellListError(f"Makefile: {variable} refers to another variable")
    return names


def signoff_drivers(text):
    config = tomllib.loads(text)
    library = config.get("library", {}).get("cells")
    if not isinstance(library, list):
        raise CellListError("folio.toml: no [library] cells list")

    names = []
    for entry in config.get("cell", []):
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("row", True), bool):
            raise CellListError(f"folio.toml: [[cell]] entry {entry!r} has no name or a bad row")
        if entry.get("row", True):
            continue
        if entry["name"] not in library:
            raise CellListError(f"folio.toml: {entry['name']} is not in [library] cells")
        names.append(entry["name"])
    return names


def command_benches(text):
    """{bench name: (cell list, deck path)} of every command bench; the deck is the one
    .sp file that the command names."""
    found = {}
    for entry in tomllib.loads(text).get("bench", []):
        if "command" not in entry:
            continue
        decks = [word for word in entry["command"].split() if word.endswith(".sp")]
        if len(decks) != 1 or not isinstance(entry.get("cell"), list):
            raise CellListError(f"folio.toml: bench {entry.get('name')} names no one deck "
                                f"and cell list")
        found[entry["name"]] = (entry["cell"], decks[0])
    return found


def same_cells(lists):
    """Raise unless every list names the same cells, each once."""
    for source, names in lists.items():
        if not names:
            raise CellListError(f"{source}: no driver cell")
        if len(set(names)) != len(names):
            raise CellListError(f"{source}: a cell is listed twice in {names}")

    everything = set().union(*map(set, lists.values()))
    for source, names in lists.items():
        missing = everything - set(names)
        if missing:
            raise CellListError(f"{source}: {', '.join(sorted(missing))} missing")


# ----------------------------------------------------------------------------
# project lists
# ----------------------------------------------------------------------------

def test_driver_lists_agree():
    same_cells({
        "Makefile": makefile_drivers(MAKEFILE.read_text()),
        "folio/driver/cells.py": list(DRIVERS),
        "signoff/folio.toml": signoff_drivers(SIGNOFF.read_text()),
    })


@pytest.mark.parametrize("name", ["kit_drive", "pad_cap"])
def test_command_bench_lists_the_cells_of_its_deck(name):
    cells, deck = command_benches(SIGNOFF.read_text())[name]
    same_cells({f"folio.toml bench {name}": cells,
                deck: deck_cells((ROOT / deck).read_text())[0],
                "folio/driver/cells.py": list(DRIVERS)})


def test_logic_and_filler_lists_agree():
    from folio.logic.__main__ import CELLS
    from folio.logic.filler import FILLERS

    text = MAKEFILE.read_text()
    same_cells({"Makefile": makefile_drivers(text, "LOGIC"), "folio/logic": list(CELLS)})
    same_cells({"Makefile": makefile_drivers(text, "FILLERS"),
                "folio/logic/filler.py": list(FILLERS)})
    library = tomllib.loads(SIGNOFF.read_text())["library"]["cells"]
    same_cells({"signoff/folio.toml": library,
                "Makefile": [name for variable in ("DRIVERS", "LOGIC", "FILLERS")
                             for name in makefile_drivers(text, variable)]})


# ----------------------------------------------------------------------------
# made-up lists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    (["OUTDRV_S_16MA", "OUTDRV_M"], ["OUTDRV_S_16MA"]),
    (["OUTDRV_S_16MA"], ["OUTDRV_S_16MA", "OUTDRV_M"]),
    (["OUTDRV_S_16MA"], ["OUTDRV_M"]),
    (["OUTDRV_M"], ["OUTDRV_S_16MA"]),
])
def test_unequal_lists_fail(first, second):
    with pytest.raises(CellListError, match="OUTDRV_M missing|OUTDRV_S_16MA missing"):
        same_cells({"first": first, "second": second})


def test_equal_lists_in_any_order_pass():
    same_cells({"first": ["OUTDRV_S_16MA", "OUTDRV_M"], "second": ["OUTDRV_M", "OUTDRV_S_16MA"]})


@pytest.mark.parametrize("names", [[], ["OUTDRV_S_16MA", "OUTDRV_S_16MA"]])
def test_empty_or_repeated_list_fails(names):
    with pytest.raises(CellListError):
        same_cells({"first": names, "second": ["OUTDRV_S_16MA"]})


# ----------------------------------------------------------------------------
# readers on made-up files
# ----------------------------------------------------------------------------

def test_makefile_list_over_two_lines():
    assert makefile_drivers("DRIVERS := OUTDRV_S_16MA \\\n           OUTDRV_M\n") == ["OUTDRV_S_16MA", "OUTDRV_M"]


@pytest.mark.parametrize("text", [
    "PYTHON := python3\n",
    "DRIVERS := OUTDRV_S_16MA\nDRIVERS += OUTDRV_M\n",
    "DRIVERS := $(CELLS)\n",
])
def test_unreadable_makefile_list_fails(text):
    with pytest.raises(CellListError):
        makefile_drivers(text)


def test_signoff_list_skips_row_cells():
    text = ('[library]\ncells = ["OUTDRV_S_16MA", "INV_X1"]\n'
            '[[cell]]\nname = "OUTDRV_S_16MA"\nrow = false\n'
            '[[cell]]\nname = "INV_X1"\nrow = true\n')
    assert signoff_drivers(text) == ["OUTDRV_S_16MA"]


@pytest.mark.parametrize("text", [
    '[[cell]]\nname = "OUTDRV_S_16MA"\nrow = false\n',
    '[library]\ncells = ["OUTDRV_S_16MA"]\n[[cell]]\nname = "OUTDRV_M"\nrow = false\n',
    '[library]\ncells = ["OUTDRV_S_16MA"]\n[[cell]]\nname = "OUTDRV_S_16MA"\nrow = "false"\n',
    '[library]\ncells = ["OUTDRV_S_16MA"]\n[[cell]]\nrow = false\n',
])
def test_unreadable_signoff_list_fails(text):
    with pytest.raises(CellListError):
        signoff_drivers(text)


BENCH = '[[bench]]\nname = "pad_cap"\ncommand = "python -m folio.bench {deck}"\n{cells}'


def test_bench_list_read():
    text = BENCH.format(deck="benches/pad_cap.sp", cells='cell = ["OUTDRV_S_4MA"]\n')
    assert command_benches(text) == {"pad_cap": (["OUTDRV_S_4MA"], "benches/pad_cap.sp")}


@pytest.mark.parametrize("deck, cells", [
    ("benches/pad_cap.sp", ""),
    ("benches/pad_cap.py", 'cell = ["OUTDRV_S_4MA"]\n'),
    ("a.sp b.sp", 'cell = ["OUTDRV_S_4MA"]\n'),
    ("benches/pad_cap.sp", 'cell = "OUTDRV_S_4MA"\n'),
])
def test_unreadable_bench_list_fails(deck, cells):
    with pytest.raises(CellListError, match="names no one deck"):
        command_benches(BENCH.format(deck=deck, cells=cells))


@pytest.mark.parametrize("listed, instanced", [
    (["OUTDRV_S_4MA"], ["OUTDRV_S_4MA", "OUTDRV_T_30MA"]),
    (["OUTDRV_S_4MA", "OUTDRV_T_30MA"], ["OUTDRV_S_4MA"]),
])
def test_bench_list_short_of_its_deck_fails(listed, instanced):
    deck = "T\n" + "".join(f"X{i} a b c d e {cell}\n" for i, cell in enumerate(instanced))
    with pytest.raises(CellListError, match="OUTDRV_T_30MA missing"):
        same_cells({"bench": listed, "deck": deck_cells(deck)[0]})


# ----------------------------------------------------------------------------
# cells of a deck
# ----------------------------------------------------------------------------

DECK = """Title line
XS4 high low s4_pad vio 0 OUTDRV_S_4MA
XK4 0 vcore 0 vio low low k4_pad sg13g2_IOPadTriOut4mA  * three-state kit cell
XREF n high 0 0 sg13_hv_nmos w=10.5u l=0.6u ng=14
XT30 high low
+ t30_pad vio 0 OUTDRV_T_30MA
XW a b WRAP
.subckt WRAP a b
XS4B a b c d e OUTDRV_S_4MA
.ends
.control
* XNOT a b NOT_A_CELL
.endc
"""


def test_deck_cells_read():
    assert deck_cells(DECK) == (["OUTDRV_S_4MA", "OUTDRV_T_30MA"],
                                ["sg13g2_IOPadTriOut4mA", "sg13_hv_nmos"])


def test_instance_without_a_subcircuit_fails():
    with pytest.raises(BenchError, match="names no subcircuit"):
        deck_cells("Title\nXS4 w=1u\n")


@pytest.fixture
def files(tmp_path):
    # the netlist names one cell in lower case, as ngspice does not mind
    netlist, io_spice = tmp_path / "cells.spice", tmp_path / "io.spi"
    netlist.write_text(".subckt OUTDRV_S_4MA PG NG PAD VDD VSS\n.ends\n"
                       ".SUBCKT outdrv_t_30ma PG NG PAD VDD VSS\n.ENDS\n")
    io_spice.write_text(".subckt sg13g2_IOPadTriOut4mA vss vdd iovss iovdd c2p c2p_en pad\n.ends\n")
    return netlist, io_spice


def test_deck_cells_all_defined_pass(files):
    require_cells(DECK, *files)


def test_deck_cell_missing_from_the_netlist_fails(files):
    netlist, io_spice = files
    netlist.write_text(".subckt OUTDRV_S_4MA PG NG PAD VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit OUTDRV_T_30MA, which the bench"):
        require_cells(DECK, netlist, io_spice)


def test_kit_cell_missing_from_the_kit_fails(files):
    deck = DECK.replace("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA")
    with pytest.raises(BenchError, match="no subcircuit sg13g2_IOPadTriOut30mA"):
        require_cells(deck, *files)


def test_missing_netlist_fails(files):
    netlist, io_spice = files
    netlist.unlink()
    with pytest.raises(OSError):
        require_cells(DECK, netlist, io_spice)


def test_garbled_signoff_file_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        signoff_drivers('[library\ncells = ["OUTDRV_S_16MA"]\n')


# ----------------------------------------------------------------------------
# design review
# ----------------------------------------------------------------------------

REVIEW  = ROOT / "doc/design_review.rst"
PENDING = ROOT / "signoff/pending"

# CELL stands for any cell name in the key of a fallback cell
REVIEW_KEY = re.compile(r"\blibrary:[\w:]*\w")


def review_keys(text):
    return sorted({key for key in REVIEW_KEY.findall(text) if not key.endswith(":CELL")})


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def test_review_keys_are_pending():
    keys = review_keys(REVIEW.read_text())

    assert keys
    assert [key for key in keys if key not in pending_keys(PENDING.read_text())] == []


def test_review_key_missing_from_pending_is_found():
    text = "Not covered yet (library:area:model, library:cell:PREDRV)."

    assert review_keys(text) == ["library:area:model", "library:cell:PREDRV"]
    assert "library:area:model" not in pending_keys(PENDING.read_text())
