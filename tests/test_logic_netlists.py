# ----------------------------------------------------------------------------
# test_logic_netlists.py: CDL and lclayout netlists of the logic cells
# ----------------------------------------------------------------------------

import os
import re
import shutil
from dataclasses import replace

import pytest

from folio.kit import Kit
from folio.logic.netlist import (CELLS, LCLAYOUT, NetlistError, cell_pair, check_limits,
                                 compare, read, read_cell, spice)
from folio.logic.row import row

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT      = Kit(root=PDK_ROOT)
ROW      = row(KIT)
GRID     = int(round(KIT.rule("grid") * 1000))

PORTS = {
    "INV_X4": ["A", "Y", "VDD", "VSS"],
    "PREDRV": ["A", "EN", "PG", "NG", "VDD", "VSS"],
    "PREDRV_X2": ["A", "EN", "PG", "NG", "VDD", "VSS"],
}


@pytest.fixture(scope="module")
def kit():
    return KIT


@pytest.fixture
def copies(tmp_path):
    """Both forms of every cell in a folder of their own, for editing."""
    (tmp_path / "lclayout").mkdir()
    for cell in PORTS:
        shutil.copy(CELLS / f"{cell}.cdl", tmp_path / f"{cell}.cdl")
        shutil.copy(LCLAYOUT / f"{cell}.sp", tmp_path / "lclayout" / f"{cell}.sp")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def microns(nm):
    return f"{nm / 1000:g}u"


def legs(cell, channel, top, gates, rail):
    """Inner nets of each series leg of one channel from top to rail, its gates in order
    from top. An inner net that reaches any other device fails."""
    found = []
    for device in cell.devices:
        if device.channel != channel or device.drain != top or device.gate != gates[0]:
            continue
        nets = []
        for gate in gates[1:]:
            net = device.source
            touching = [other for other in cell.devices if other != device
                        and net in (other.drain, other.gate, other.source)]
            assert [(other.channel, other.drain, other.gate) for other in touching] == \
                [(channel, net, gate)], f"{cell.name} {net}: {touching}"
            nets.append(net)
            device = touching[0]
        assert device.source == rail, f"{cell.name} {device.name} leads to {device.source}"
        found.append(nets)
    return found


def lclayout_edges(width, template):
    """Inner Activ edge of an NMOS and a PMOS finger of the given width in um, as
    (lclayout's truncated value, exact value) by channel."""
    offset, height = template.transistor_offset, template.height
    scaled, exact = width * 1e-6 / 1e-9, round(width * 1000)
    return {"nmos": (int(offset + scaled), offset + exact),
            "pmos": (int(height - offset - scaled), height - offset - exact)}


# ----------------------------------------------------------------------------
# Committed netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", PORTS)
def test_forms_agree(cell):
    schematic, placed = cell_pair(cell)
    assert len(schematic.devices) == len(placed.devices)
    assert set(schematic.devices) == set(placed.devices)


@pytest.mark.parametrize("cell", PORTS)
def test_model_names(cell):
    for path, models in ((CELLS / f"{cell}.cdl", {"sg13_hv_nmos", "sg13_hv_pmos"}),
                         (LCLAYOUT / f"{cell}.sp", {"nmos", "pmos"})):
        lines = [line.split() for line in path.read_text().splitlines() if line.startswith("M")]
        assert lines
        assert {words[5] for words in lines} == models


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(cell):
    schematic, placed = cell_pair(cell)
    assert schematic.ports == PORTS[cell]
    assert placed.ports == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_device_limits(cell, kit):
    schematic, _ = cell_pair(cell)
    check_limits(schematic, kit)

    # the same limits, spelled out
    template = row(kit)
    for device in schematic.devices:
        least = {"nmos": 450, "pmos": 400}[device.channel]
        widest = {"nmos": template.nmos_max, "pmos": template.pmos_max}[device.channel]
        assert device.length == least
        assert 150 <= device.width <= widest


@pytest.mark.parametrize("cell", PORTS)
def test_no_multiplier(cell):
    for path in (CELLS / f"{cell}.cdl", LCLAYOUT / f"{cell}.sp"):
        assert not re.search(r"\bm\s*=", path.read_text(), re.IGNORECASE)


@pytest.mark.parametrize("cell", ["PREDRV", "PREDRV_X2"])
def test_predrv_function(cell):
    """PG = NAND3(A, EN, NG_OFF) and NG = NOR3(A, ENB, PG_ON), with set/reset senses:
    PG_ON = NAND2(PG, PGC) and NG_OFF = NOR2(NG, NGC), where PGC and NGC are gates with
    the inputs of PG and NG."""
    schematic, _ = cell_pair(cell)

    def driven(channel, net):
        return {(device.gate, device.source) for device in schematic.devices
                if device.channel == channel and device.drain == net}

    def nand(net, inputs):
        assert driven("pmos", net) == {(name, "VDD") for name in inputs}
        stacks = legs(schematic, "nmos", net, inputs, "VSS")
        assert stacks
        return stacks

    def nor(net, inputs):
        assert driven("nmos", net) == {(name, "VSS") for name in inputs}
        stacks = legs(schematic, "pmos", net, inputs, "VDD")
        assert stacks
        return stacks

    assert driven("pmos", "ENB") == {("EN", "VDD")} and driven("nmos", "ENB") == {("EN", "VSS")}

    # commands and set/reset senses, the sensed pin next to the output
    nand("PGC", ["NG_OFF", "A", "EN"])
    nor("NGC", ["PG_ON", "A", "ENB"])
    assert nor("NG_OFF", ["NG", "NGC"]) == [["NGOFF1"]]
    assert driven("pmos", "PG_ON") == {("PG", "VDD"), ("PGC", "VDD")}
    assert legs(schematic, "nmos", "PG_ON", ["PG", "PG", "PGC"], "VSS") == [["SENSE", "SENSE2"]]

    # output stages, legs of three
    stacks = nand("PG", ["NG_OFF", "A", "EN"])
    assert len(stacks) == {"PREDRV": 2, "PREDRV_X2": 4}[cell]
    assert all(first.startswith("NAND1") and second.startswith("NAND2") for first, second in stacks)
    stacks = nor("NG", ["PG_ON", "A", "ENB"])
    assert len(stacks) == {"PREDRV": 4, "PREDRV_X2": 8}[cell]
    assert all(first.startswith("NOR1") and second.startswith("NOR2") for first, second in stacks)

    # nothing drives PG or NG from its source side
    assert not [device for device in schematic.devices if device.source in ("PG", "NG")]


def test_ngspice_form():
    schematic, _ = cell_pair("INV_X4")
    lines = spice(schematic).splitlines()
    assert lines[0] == ".subckt INV_X4 A Y VDD VSS"
    assert lines[1] == "XMP0 Y A VDD VDD sg13_hv_pmos w=2.17u l=0.4u"
    assert lines[-1] == ".ends INV_X4"


# ----------------------------------------------------------------------------
# lclayout width arithmetic
# ----------------------------------------------------------------------------

# lclayout scales W from um to nm in floating point and truncates the Activ edge, so a
# width such as 2.19 um lands 1 nm off the grid and fails lclayout's own LVS.

def test_lclayout_widths_convert_exactly():
    paths = sorted(LCLAYOUT.glob("*.sp"))
    assert paths
    for path in paths:
        for cell in read(path, "lclayout").values():
            for device in cell.devices:
                edges = lclayout_edges(device.width / 1000, ROW)
                for channel, (drawn, exact) in edges.items():
                    assert drawn == exact, f"{path.name} {device.name} as {channel}"


@pytest.mark.parametrize("width, channel, exact", [
    (2.19, "nmos", False),
    (2.17, "nmos", True),
    (2.17, "pmos", True),
])
def test_lclayout_truncation(width, channel, exact):
    drawn, wanted = lclayout_edges(width, ROW)[channel]
    assert (drawn == wanted) is exact


# ----------------------------------------------------------------------------
# Broken netlists
# ----------------------------------------------------------------------------

def test_device_changed_in_one_form(copies):
    edit(copies / "lclayout" / "PREDRV.sp", "MN18 NG A VSS VSS nmos W=2.17u",
         "MN18 NG A VSS VSS nmos W=2.00u")
    with pytest.raises(NetlistError, match="MN18"):
        cell_pair("PREDRV", copies, copies / "lclayout")


def test_nets_changed_in_one_form(copies):
    edit(copies / "PREDRV.cdl", "MN12 PG NG_OFF", "MN12 NG NG_OFF")
    with pytest.raises(NetlistError, match="MN12"):
        cell_pair("PREDRV", copies, copies / "lclayout")


def test_device_missing_in_one_form(copies):
    path = copies / "lclayout" / "INV_X4.sp"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("MN1")) + "\n")
    with pytest.raises(NetlistError, match="MN1 in one form only"):
        cell_pair("INV_X4", copies, copies / "lclayout")


def test_ports_exchanged(copies):
    edit(copies / "lclayout" / "PREDRV.sp", "A EN PG NG VDD VSS", "A EN NG PG VDD VSS")
    with pytest.raises(NetlistError, match="ports"):
        cell_pair("PREDRV", copies, copies / "lclayout")


def test_multiplier(copies):
    edit(copies / "INV_X4.cdl", "w=1.00u l=0.45u", "w=1.00u l=0.45u m=2")
    with pytest.raises(NetlistError, match="m=2"):
        read(copies / "INV_X4.cdl", "cdl")


@pytest.mark.parametrize("width", ["2.1.7u", "2.17", "2.17um", "u", "2,17u", "-1u"])
def test_garbled_width(copies, width):
    edit(copies / "lclayout" / "INV_X4.sp", "W=2.17u", f"W={width}")
    with pytest.raises(NetlistError):
        read(copies / "lclayout" / "INV_X4.sp", "lclayout")


@pytest.mark.parametrize("old, new", [
    ("sg13_hv_nmos", "sg13_lv_nmos"),
    ("w=1.00u", "W=1.00u"),
    ("l=0.45u", "l=0.45u ng=2"),
    ("MN1 Y A VSS VSS", "MN0 Y A VSS VSS"),
    (".ENDS", ""),
])
def test_unreadable_cdl(copies, old, new):
    edit(copies / "INV_X4.cdl", old, new)
    with pytest.raises(NetlistError):
        read(copies / "INV_X4.cdl", "cdl")


def test_lclayout_takes_only_its_model_names(copies):
    edit(copies / "lclayout" / "INV_X4.sp", "pmos W=", "sg13_hv_pmos W=")
    with pytest.raises(NetlistError, match="model"):
        read(copies / "lclayout" / "INV_X4.sp", "lclayout")


@pytest.mark.parametrize("old, new, rule", [
    ("w=1.00u l=0.45u", "w=1.00u l=0.50u", "Gat.a3"),
    ("w=2.17u l=0.40u", "w=2.17u l=0.45u", "Gat.a4"),
    ("w=2.17u", f"w={microns(ROW.pmos_max + GRID)}", "row"),
    ("w=1.00u", f"w={microns(ROW.nmos_max + GRID)}", "row"),
    ("w=1.00u", "w=0.10u", "Act.a"),
    ("w=1.00u", "w=1.002u", "grid"),
])
def test_limits_refused(copies, kit, old, new, rule):
    edit(copies / "INV_X4.cdl", old, new)
    with pytest.raises(NetlistError, match=rule):
        check_limits(read_cell(copies / "INV_X4.cdl", "cdl", "INV_X4"), kit)


@pytest.mark.parametrize("old, widest", [("w=2.17u", ROW.pmos_max), ("w=1.00u", ROW.nmos_max)])
def test_row_limit_taken(copies, kit, old, widest):
    edit(copies / "INV_X4.cdl", old, f"w={microns(widest)}")
    check_limits(read_cell(copies / "INV_X4.cdl", "cdl", "INV_X4"), kit)


def test_compare_names_both_sides(copies):
    first = read_cell(copies / "INV_X4.cdl", "cdl", "INV_X4")
    second = read_cell(copies / "lclayout" / "INV_X4.sp", "lclayout", "INV_X4")
    compare(first, second)
    second.devices[0] = replace(second.devices[0], bulk="VSS")
    with pytest.raises(NetlistError, match="MP0"):
        compare(first, second)
