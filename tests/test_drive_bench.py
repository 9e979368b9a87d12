# ----------------------------------------------------------------------------
# test_drive_bench.py: drive bench reference devices and rows
# ----------------------------------------------------------------------------

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from folio.bench import deck_cells
from folio.characterise.check import DRIVERS as CHECK_PREFIXES
from folio.driver.cells import CLASSES, DRIVERS, KINDS

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches/drive.sp"
KIT_DECK  = ROOT / "benches/kit_drive.sp"
PAD_DECK  = ROOT / "benches/pad_cap.sp"
OFF_DECK  = ROOT / "benches/outdrv_off.sp"
SIGNOFF   = ROOT / "signoff/folio.toml"
SIZING    = ROOT / "benches/sizing/run_sizing.py"

CELLS_DIR = ROOT / "cells"

REFERENCE = re.compile(r"^XREF_([ST]\d*)_(N|P|VOL|VOH)\s+.*\b(sg13_hv_[np]mos)\s+w=([0-9.]+)u"
                       r"\s+l=([0-9.]+)u\s+m=(\d+)\s*$", re.M)
DEVICE    = {"N": "nmos", "VOL": "nmos", "P": "pmos", "VOH": "pmos"}

# kit cell of each class prefix in kit_drive.sp and, in its three-state form, pad_cap.sp
KIT_PREFIX = {"4MA": "k4", "16MA": "k", "30MA": "k30"}


@pytest.fixture(scope="module")
def rows():
    return {row["name"]: row for row in tomllib.loads(SIGNOFF.read_text())["spec"]}


def prefix(name):
    """Figure prefix of a driver: its style letter, and the class but for 16 mA (s, t4, s30)."""
    klass, style = KINDS[name]
    return style.lower() + ("" if klass == "16MA" else klass[:-2])


def class_current(name):
    return float(KINDS[name][0][:-2])


def references(key):
    found = [(DEVICE[kind], (model, float(w), float(l), int(count)))
             for owner, kind, model, w, l, count in REFERENCE.findall(DECK.read_text())
             if owner == key]
    assert sorted(kind for kind, _ in found) == ["nmos", "nmos", "pmos", "pmos"], \
        f"drive.sp lacks one of XREF_{key}_N, _VOL, _P and _VOH"
    return found


def schematic_fingers(text):
    """{(model, gate, rail): (w, l, count)} of a driver schematic, one M line per finger.
    A multiplier, a line that is not a finger of PAD, or unequal fingers of one device fail."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(("M", "m")):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len(words) != 8 or set(parameters) != {"w", "l"}:
            raise ValueError(f"{words[0]}: not one finger with w and l only")
        drain, gate, source, bulk, model = words[1:6]
        if drain != "PAD" or source != bulk:
            raise ValueError(f"{words[0]}: not a finger of PAD")
        size = (float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u")))
        w, l, count = found.get((model, gate, source), (*size, 0))
        if (w, l) != size:
            raise ValueError(f"{words[0]}: w or l differs from the other fingers")
        found[model, gate, source] = (w, l, count + 1)
    return found


def load_sizing():
    specification = importlib.util.spec_from_file_location("run_sizing", SIZING)
    run_sizing = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(run_sizing)
    return run_sizing


# ----------------------------------------------------------------------------
# prefixes
# ----------------------------------------------------------------------------

def test_prefixes_of_the_series():
    assert [prefix(name) for name in ("OUTDRV_S_16MA", "OUTDRV_T_16MA", "OUTDRV_S_4MA",
                                      "OUTDRV_T_30MA")] == ["s", "t", "s4", "t30"]


def test_check_prefixes_follow_the_rule():
    assert CHECK_PREFIXES == {prefix(name): name for name in DRIVERS}


# ----------------------------------------------------------------------------
# reference devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_reference_is_sized_as_the_driver(name):
    for kind, (model, w, l, count) in references(prefix(name).upper()):
        spec = DRIVERS[name][kind]
        assert model == spec.model
        assert (w, l, count) == (spec.w, spec.L, spec.fingers), f"{name} {kind}"


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_schematic_is_sized_as_the_driver(name):
    fingers = schematic_fingers((CELLS_DIR / f"{name}.cdl").read_text())
    nmos, pmos = DRIVERS[name]["nmos"], DRIVERS[name]["pmos"]
    assert fingers == {(nmos.model, "NG", "VSS"): (nmos.w, nmos.L, nmos.fingers),
                       (pmos.model, "PG", "VDD"): (pmos.w, pmos.L, pmos.fingers)}


@pytest.mark.parametrize("line, match", [
    ("MN0 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u m=2", "w and l only"),
    ("MN0 PAD NG VSS VSS sg13_hv_nmos w=1.75u", "w and l only"),
    ("MN0 VSS NG PAD VSS sg13_hv_nmos w=1.75u l=0.6u", "not a finger of PAD"),
    ("MN0 PAD NG VSS VSS sg13_hv_nmos w=2.75u l=0.6u", "differs"),
])
def test_garbled_schematic_fails(line, match):
    text = "MN1 PAD NG VSS VSS sg13_hv_nmos w=1.75u l=0.6u\n" + line + "\n"
    with pytest.raises(ValueError, match=match):
        schematic_fingers(text)


def test_driver_without_references_fails():
    with pytest.raises(AssertionError, match="lacks"):
        references("S5")


def test_pad_biases():
    # each driver condition and its bare device hold the pad at the same voltage
    biases = {"SINK": "{vdd}", "VOL": "0.4", "SOURCE": "0", "VOH": "{vdd - 0.4}",
              "N": "{vdd}", "P": "0"}
    sources = re.findall(r"^V((?:REF_)?[ST]\d*)_(\w+)\s+\S+\s+0\s+(.+?)\s*$", DECK.read_text(),
                         re.M)
    assert len(sources) == 8 * len(DRIVERS)
    for owner, condition, value in sources:
        assert value == biases[condition], f"V{owner}_{condition}"


@pytest.mark.parametrize("klass", sorted(CLASSES))
def test_reference_bound_separates_sink_from_source(rows, klass):
    # The bound must catch a sink printed as source, so it is held below half the
    # distance between their schematic currents from the sizing run, at both corners.
    run_sizing = load_sizing()
    chosen = run_sizing.parse_result(run_sizing.Sizing(klass).result.read_text())["recommended"]
    sink, source = chosen["nmos"], chosen["pmos"]

    bound = max(max(abs(row["min"]), abs(row["max"]))
                for name, row in rows.items() if name.endswith("_reference"))
    for corner in ("tt", "ss"):
        apart = 100 * abs(sink[f"{corner}_mA"] - source[f"{corner}_mA"]) / sink[f"{corner}_mA"]
        assert bound < apart / 2, corner


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_condition_instances_its_own_driver(name):
    # drivers of one class and shape give equal figures, so only the deck tells them apart
    key = prefix(name).upper()
    text = DECK.read_text()
    for condition, gates in (("SINK", "high high"), ("VOL", "high high"),
                             ("SOURCE", "low  low"), ("VOH", "low  low")):
        instance = re.search(rf"^X{key}_{condition}\s+(.*)$", text, re.M)
        assert instance, f"no X{key}_{condition} in drive.sp"
        nodes = instance.group(1).split()
        assert nodes[-1] == name and " ".join(nodes[:2]) == " ".join(gates.split())
        assert nodes[2] == f"{key.lower()}_{condition.lower()}"


@pytest.mark.parametrize("deck", [DECK, KIT_DECK, PAD_DECK, OFF_DECK])
def test_every_bench_holds_every_driver(deck):
    assert sorted(deck_cells(deck.read_text())[0]) == sorted(DRIVERS)


# ----------------------------------------------------------------------------
# kit cell of the class
# ----------------------------------------------------------------------------

def kit_instances(text):
    """{prefix: kit cell} of the kit instances of a deck (XK4_SINK ... sg13g2_...)."""
    found = {}
    for key, cell in re.findall(r"^XK(\d*)\w*\s.*\s(sg13g2_\w+)\s*$", text, re.M):
        assert found.setdefault(f"k{key}", cell) == cell, f"XK{key} instances two cells"
    return found


def test_kit_drive_holds_the_kit_cell_of_each_class():
    assert kit_instances(KIT_DECK.read_text()) == {
        KIT_PREFIX[klass]: f"sg13g2_IOPadOut{klass[:-2]}mA" for klass in CLASSES}


def test_pad_cap_holds_the_three_state_kit_cell_of_each_class():
    assert kit_instances(PAD_DECK.read_text()) == {
        KIT_PREFIX[klass]: f"sg13g2_IOPadTriOut{klass[:-2]}mA" for klass in CLASSES}


def test_kit_instance_of_two_cells_fails():
    text = "XK4_SINK 0 vcore 0 vio 0 k4_sink sg13g2_IOPadOut4mA\n" \
           "XK4_VOL 0 vcore 0 vio 0 k4_vol sg13g2_IOPadOut16mA\n"
    with pytest.raises(AssertionError, match="two cells"):
        kit_instances(text)


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_margins_take_the_kit_cell_of_the_class(name):
    key, kit = prefix(name), KIT_PREFIX[KINDS[name][0]]
    text = KIT_DECK.read_text()
    for figure in ("sink", "source", "sink_vol", "source_voh"):
        margin = re.search(rf"^let\s+{key}_{figure}_margin_ma\s*=\s*(.+?)\s*$", text, re.M)
        assert margin, f"no {key}_{figure}_margin_ma in kit_drive.sp"
        assert margin.group(1).split() == [f"{key}_{figure}_ma", "-", f"{kit}_{figure}_ma"]


# ----------------------------------------------------------------------------
# rows of every driver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_driver_has_its_drive_rows(name, rows):
    key = prefix(name)
    for suffix, figure in (("sink_class", "sink_ma"), ("source_class", "source_ma"),
                           ("sink_reference", "sink_error_pct"),
                           ("source_reference", "source_error_pct"),
                           ("vol_reference", "vol_error_pct"),
                           ("voh_reference", "voh_error_pct")):
        row = rows[f"outdrv_{key}_{suffix}"]
        assert row["figure"] == f"drive.{key}_{figure}"
        assert not row.get("stretch", False)
    for suffix in ("sink_class", "source_class"):
        assert rows[f"outdrv_{key}_{suffix}"]["min"] == class_current(name)
        assert rows[f"outdrv_{key}_{suffix}"]["corners"] == ["tt"]
    for suffix in ("sink_reference", "source_reference", "vol_reference", "voh_reference"):
        row = rows[f"outdrv_{key}_{suffix}"]
        assert (row["min"], row["max"]) == (-0.05, 0.05)


@pytest.mark.parametrize("name", sorted(DRIVERS))
def test_every_driver_has_its_kit_pad_and_off_rows(name, rows):
    key = prefix(name)
    for figure in ("sink", "source", "sink_vol", "source_voh"):
        row = rows[f"outdrv_{key}_{figure}_kit_margin"]
        assert row["figure"] == f"kit_drive.{key}_{figure}_margin_ma" and row["min"] == 0
        assert "corners" not in row and not row.get("stretch", False)
    assert rows[f"outdrv_{key}_pad_cap"]["figure"] == f"pad_cap.{key}_pad_ff"
    for side in ("low", "high"):
        row = rows[f"outdrv_{key}_off_{side}"]
        assert row["figure"] == f"outdrv_off.{key}_off_{side}_na" and row["max"] == 1000
    for kind in ("sink", "source"):
        row = rows[f"outdrv_{key}_off_bench_{kind}"]
        assert row["figure"] == f"outdrv_off.{key}_on_{kind}_ma" and row["min"] == 1.0


@pytest.mark.parametrize("klass", sorted(CLASSES))
def test_kit_class_rows_hold_five_percent_at_tt(klass, rows):
    current, kit = float(klass[:-2]), KIT_PREFIX[klass]
    for kind in ("sink", "source"):
        row = rows[f"kit_{klass.lower()}_{kind}_class"]
        assert row["figure"] == f"kit_drive.{kit}_{kind}_ma"
        assert (row["min"], row["max"]) == pytest.approx((0.95 * current, 1.05 * current))
        assert row["corners"] == ["tt"]
    assert rows[f"kit_{klass.lower()}_pad_cap"]["figure"] == f"pad_cap.{kit}_pad_ff"
