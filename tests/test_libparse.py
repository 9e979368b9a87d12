# ----------------------------------------------------------------------------
# test_libparse.py: the Liberty reader
# ----------------------------------------------------------------------------

import pytest

from folio import libparse
from folio.libparse import LibertyError

TEXT = """/* a comment */
library (demo) {
  time_unit : "1ns";
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 1");
    index_2 ("1, 10");
  }
  cell (DRV) {
    area : 12.5;
    pin (PAD) {
      direction : inout;
      capacitance : 0.15;
      timing () {
        related_pin : "PG";
        timing_type : three_state_disable;
        cell_fall (t2) {
          values ( \\
            "1, 2", \\
            "3, 5" \\
          );
        }
      }
    }
  }
}
"""


def test_pin_and_table_read():
    library = libparse.parse(TEXT)
    assert libparse.pin(library, "DRV", "PAD").number("capacitance") == 0.15
    group = libparse.timing(library, "DRV", "PAD", "PG", "three_state_disable")
    table = libparse.table(group, "cell_fall", libparse.templates(library))
    assert table.slews == (0.1, 1.0) and table.loads == (1.0, 10.0)
    assert table.values == ((1.0, 2.0), (3.0, 5.0))


@pytest.mark.parametrize("slew, load, expected", [(0.1, 1, 1.0), (1, 10, 5.0), (1, 1, 3.0),
                                                  (0.1, 10, 2.0), (0.55, 5.5, 2.75)])
def test_interpolation_at_corners_and_centre(slew, load, expected):
    table = libparse.Table((0.1, 1.0), (1.0, 10.0), ((1.0, 2.0), (3.0, 5.0)))
    assert table.at(slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load", [(0.09, 1), (1.01, 1), (0.5, 0.9), (0.5, 11)])
def test_outside_the_index_fails(slew, load):
    table = libparse.Table((0.1, 1.0), (1.0, 10.0), ((1.0, 2.0), (3.0, 5.0)))
    with pytest.raises(LibertyError, match="outside"):
        table.at(slew, load)


@pytest.mark.parametrize("text, match", [
    ("library (x) { cell (A) { area : ; } }", "no value"),
    ("library (x) { cell (A) { area 1 ; } }", "followed by"),
    ("library (x) { cell (A) { area : 1; }", "expected"),
    ("cell (A) { }", "no single library"),
    ("library (x) { } library (y) { }", "no single library"),
    (TEXT.replace('"3, 5"', '"3, x"'), "not a number"),
    (TEXT.replace('"3, 5"', '"3"'), "rows against"),
])
def test_garbled_text_fails(text, match):
    with pytest.raises(LibertyError, match=match):
        library = libparse.parse(text)
        group = libparse.timing(library, "DRV", "PAD", "PG", "three_state_disable")
        libparse.table(group, "cell_fall", libparse.templates(library))


def test_missing_cell_pin_or_arc_fails():
    library = libparse.parse(TEXT)
    with pytest.raises(LibertyError, match="cell \\(NOCELL\\)"):
        libparse.pin(library, "NOCELL", "PAD")
    with pytest.raises(LibertyError, match="pin \\(PG\\)"):
        libparse.pin(library, "DRV", "PG")
    with pytest.raises(LibertyError, match="0 three_state_disable arcs from NG"):
        libparse.timing(library, "DRV", "PAD", "NG", "three_state_disable")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        libparse.read(tmp_path / "none.lib")


POWER = TEXT.replace("""      timing () {""", """      internal_power () {
        related_pin : "PG";
        related_pg_pin : VDD;
        rise_power (t2) {
          values ("2, 4", "6, 8");
        }
      }
      internal_power () {
        related_pin : "PG";
        related_pg_pin : VDDC;
        rise_power (t2) {
          values ("1, 1", "1, 1");
        }
      }
      timing () {""")


def test_internal_power_groups_of_each_supply():
    library = libparse.parse(POWER)
    groups = libparse.internal_power(library, "DRV", "PAD", "PG")
    assert [group.attributes["related_pg_pin"] for group in groups] == ["VDD", "VDDC"]
    tables = [libparse.table(group, "rise_power", libparse.templates(library)) for group in groups]
    assert sum(table.at(0.55, 5.5) for table in tables) == pytest.approx(6.0)
    with pytest.raises(LibertyError, match="no internal_power from NG"):
        libparse.internal_power(library, "DRV", "PAD", "NG")
