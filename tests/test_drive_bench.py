# ----------------------------------------------------------------------------
# test_drive_bench.py: drive bench reference devices and rows
# ----------------------------------------------------------------------------

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from folio.driver.cells import DRIVERS

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches/drive.sp"
SIGNOFF = ROOT / "signoff/folio.toml"
SIZING  = ROOT / "benches/sizing/run_sizing.py"

REFERENCE = re.compile(r"^XREF_(S|T)_(N|P|VOL|VOH)\s+.*\b(sg13_hv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u"
                       r"\s+ng=(\d+)\s*$", re.M)
DEVICE    = {"N": "nmos", "VOL": "nmos", "P": "pmos", "VOH": "pmos"}


@pytest.fixture(scope="module")
def rows():
    return {row["name"]: row for row in tomllib.loads(SIGNOFF.read_text())["spec"]}


def references(style):
    found = [(DEVICE[kind], (model, float(w), float(l), int(ng)))
             for owner, kind, model, w, l, ng in REFERENCE.findall(DECK.read_text()) if owner == style]
    assert sorted(kind for kind, _ in found) == ["nmos", "nmos", "pmos", "pmos"], \
        f"drive.sp lacks one of XREF_{style}_N, _VOL, _P and _VOH"
    return found


# ----------------------------------------------------------------------------
# reference devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_reference_is_sized_as_the_driver(name):
    for kind, (model, w, l, ng) in references(name.split("_")[1]):
        spec = DRIVERS[name][kind]
        assert model == spec.model
        assert (w, l, ng) == (spec.W, spec.L, spec.fingers), f"{name} {kind}"


def test_pad_biases():
    # each driver condition and its bare device hold the pad at the same voltage
    biases = {"SINK": "{vdd}", "VOL": "0.4", "SOURCE": "0", "VOH": "{vdd - 0.4}",
              "N": "{vdd}", "P": "0"}
    sources = re.findall(r"^V(S|T|REF_S|REF_T)_(\w+)\s+\S+\s+0\s+(.+?)\s*$", DECK.read_text(), re.M)
    assert len(sources) == 16
    for owner, condition, value in sources:
        assert value == biases[condition], f"V{owner}_{condition}"


def test_reference_bound_separates_sink_from_source(rows):
    # The bound must catch a sink printed as source, so it is held below half the
    # distance between their schematic currents from the sizing run, at both corners.
    specification = importlib.util.spec_from_file_location("run_sizing", SIZING)
    run_sizing = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(run_sizing)
    chosen = run_sizing.parse_result(run_sizing.RESULT.read_text())["recommended"]
    sink, source = chosen["nmos"], chosen["pmos"]

    bound = max(max(abs(row["min"]), abs(row["max"]))
                for name, row in rows.items() if name.endswith("_reference"))
    for corner in ("tt", "ss"):
        apart = 100 * abs(sink[f"{corner}_mA"] - source[f"{corner}_mA"]) / sink[f"{corner}_mA"]
        assert bound < apart / 2, corner


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_condition_instances_its_own_driver(name):
    # drive figures of OUTDRV_S_16MA and OUTDRV_T_16MA are equal, so only the deck tells them apart
    key = name.split("_")[1].upper()
    text = DECK.read_text()
    for condition, gates in (("SINK", "high high"), ("VOL", "high high"),
                             ("SOURCE", "low  low"), ("VOH", "low  low")):
        instance = re.search(rf"^X{key}_{condition}\s+(.*)$", text, re.M)
        assert instance, f"no X{key}_{condition} in drive.sp"
        nodes = instance.group(1).split()
        assert nodes[-1] == name and " ".join(nodes[:2]) == " ".join(gates.split())
        assert nodes[2] == f"{key.lower()}_{condition.lower()}"


# ----------------------------------------------------------------------------
# rows of every driver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_driver_has_its_drive_rows(name, rows):
    key = name.split("_")[1].lower()
    for suffix, figure in (("sink_class", "sink_ma"), ("source_class", "source_ma"),
                           ("sink_reference", "sink_error_pct"),
                           ("source_reference", "source_error_pct"),
                           ("vol_reference", "vol_error_pct"),
                           ("voh_reference", "voh_error_pct")):
        row = rows[f"outdrv_{key}_{suffix}"]
        assert row["figure"] == f"drive.{key}_{figure}"
        assert not row.get("stretch", False)
    for suffix in ("sink_class", "source_class"):
        assert rows[f"outdrv_{key}_{suffix}"]["min"] == 16.0
        assert rows[f"outdrv_{key}_{suffix}"]["corners"] == ["tt"]
