# ----------------------------------------------------------------------------
# test_extraction.py: extracted netlist and .ext readers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from folio.extraction import ExtractionError, locate, net_names, read_ext, read_netlist

CASE = Path(__file__).parent / "cases" / "area"
FILES = ("flat.ext", "flat.spice", "SLICES.spice")


def case(folder, *edits):
    """The SLICES case in folder, each (file, old, new) edit made at its first match."""
    for name in FILES:
        (folder / name).write_text((CASE / name).read_text())
    for name, old, new in edits:
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new, 1))
    return folder


def written(folder):
    return read_netlist(folder / "SLICES.spice", "SLICES")


def magic(folder):
    return read_netlist(folder / "flat.spice")


def records(folder):
    return read_ext(folder / "flat.ext")


def located(folder):
    return locate(written(folder), magic(folder), records(folder))


# ----------------------------------------------------------------------------
# Written netlist
# ----------------------------------------------------------------------------

def test_written_netlist(tmp_path):
    netlist = written(case(tmp_path))
    assert netlist.name == "SLICES"
    assert netlist.ports == ["PG", "NG", "PAD", "VDD", "VSS"]
    assert [device.name for device in netlist.devices] == ["X0", "X1", "X2", "X3"]
    assert netlist.capacitors == [("Cw0", "NG", "PAD", pytest.approx(1.5e-15))]

    source_on_pad = netlist.devices[1]
    assert source_on_pad.nets == ["VSS", "NG", "PAD", "VSS"]
    assert source_on_pad.model == "sg13_hv_nmos"
    assert source_on_pad.value("as") == pytest.approx(2.16e-12)
    assert source_on_pad.params["pre_layout"] == "0"

    continued = netlist.devices[3]
    assert continued.value("w") == pytest.approx(2e-6)
    assert continued.value("l") == pytest.approx(0.6e-6)


def test_magic_netlist(tmp_path):
    netlist = magic(case(tmp_path))
    assert netlist.name == "flat"
    assert netlist.ports == []
    assert netlist.devices[1].nets == ["label4x", "label0x", "label2x", "label4x"]


def test_wrong_cell(tmp_path):
    with pytest.raises(ExtractionError, match="subcircuit SLICES, expected OUTDRV_S_16MA"):
        read_netlist(case(tmp_path) / "SLICES.spice", "OUTDRV_S_16MA")


@pytest.mark.parametrize("old, new, message", [
    (" ad=0.68p", "", "X1 has no ad"),
    ("ad=0.68p", "ad=0.6.8p", r"'0\.6\.8p' is not a number"),
    ("ad=2.16p", "ad=2.1.6p", r"'2\.1\.6p' is not a number"),
    ("ad=2.16p", "ad=", "cannot read 'ad='"),
    ("X0 PAD PG", "X0 PAD PG VDD", "expected name, four nets and a model"),
    ("Cw0 NG PAD 1.5e-15", "Cw0 NG PAD 1.5x", r"'1\.5x' is not a number"),
    (".ends\n", "", "no complete subcircuit"),
    (".subckt SLICES", "X9 PAD PG VDD VDD sg13_hv_pmos\n.subckt SLICES", "outside a subcircuit"),
])
def test_garbled_written_netlist(tmp_path, old, new, message):
    folder = case(tmp_path, ("SLICES.spice", old, new))
    with pytest.raises(ExtractionError, match=message):
        written(folder)


def test_netlist_without_devices(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt SLICES PG NG PAD VDD VSS\n.ends\n")
    with pytest.raises(ExtractionError, match="no devices"):
        read_netlist(path, "SLICES")


# ----------------------------------------------------------------------------
# Magic .ext
# ----------------------------------------------------------------------------

def test_ext_records(tmp_path):
    found = records(case(tmp_path))
    assert [record.model for record in found] == ["sg13_hv_nmos"] * 2 + ["sg13_hv_pmos"] * 2
    assert [(record.x, record.y) for record in found] == [
        pytest.approx((1.43, 3.24)), pytest.approx((4.19, 3.24)),
        pytest.approx((1.43, 13.24)), pytest.approx((4.19, 13.24))]

    first, source_on_pad = found[:2]
    assert first.params == {"l": pytest.approx(0.6), "w": pytest.approx(2.0)}
    assert (first.substrate, first.gate) == ("label4x", "label0x")
    assert first.drain == ("label2x", pytest.approx(2.16), pytest.approx(4.16))
    assert first.source == ("label4x", pytest.approx(0.68), pytest.approx(4.68))
    assert source_on_pad.source == ("label2x", pytest.approx(2.16), pytest.approx(4.16))


@pytest.mark.parametrize("old, new, message", [
    ("86400,832", "86400;832", "cannot read the device"),
    ("286 648", "286.5 648", "cannot read the device"),
    (' "label2x" 400 86400,832\n', "\n", "expected a gate and two terminals"),
    (" w=400", "", "the device has no w or l"),
    ("msubckt sg13_hv_nmos", "mosfet sg13_hv_nmos", "device class mosfet is not read"),
])
def test_garbled_device_line(tmp_path, old, new, message):
    folder = case(tmp_path, ("flat.ext", old, new))
    with pytest.raises(ExtractionError, match=message):
        records(folder)


def test_ext_without_scale(tmp_path):
    folder = case(tmp_path, ("flat.ext", "scale 1000 1 0.5\n", ""))
    with pytest.raises(ExtractionError, match="device before the scale line"):
        records(folder)


def test_ext_without_parameters(tmp_path):
    line = "parameters sg13_hv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd\n"
    folder = case(tmp_path, ("flat.ext", line, ""))
    with pytest.raises(ExtractionError, match="no parameters line for the device"):
        records(folder)


def test_parameters_line_without_drain(tmp_path):
    folder = case(tmp_path, ("flat.ext", "a2=ad p2=pd", "a2=ad p2=ps"))
    with pytest.raises(ExtractionError, match="names no terminal for ad and pd"):
        records(folder)


@pytest.mark.parametrize("old, new", [("p1=ps a2=ad", "p1 ps a2=ad"),
                                      ("parameters sg13_hv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd",
                                       "parameters")])
def test_garbled_parameters_line(tmp_path, old, new):
    folder = case(tmp_path, ("flat.ext", old, new))
    with pytest.raises(ExtractionError, match="parameters"):
        records(folder)


def test_garbled_scale_line(tmp_path):
    folder = case(tmp_path, ("flat.ext", "scale 1000 1 0.5", "scale 1000 1 half"))
    with pytest.raises(ExtractionError, match="scale"):
        records(folder)


def test_ext_without_devices(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text("tech ihp-sg13g2\nscale 1000 1 0.5\n")
    with pytest.raises(ExtractionError, match="no devices"):
        read_ext(path)


# ----------------------------------------------------------------------------
# Missing files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reader", [read_netlist, read_ext])
def test_missing_file(tmp_path, reader):
    with pytest.raises(ExtractionError, match="nothing.txt not found"):
        reader(tmp_path / "nothing.txt")


def test_folder_is_not_a_file(tmp_path):
    with pytest.raises(ExtractionError, match="not found"):
        read_netlist(tmp_path)


# ----------------------------------------------------------------------------
# Node names and positions
# ----------------------------------------------------------------------------

def test_net_names(tmp_path):
    folder = case(tmp_path)
    assert net_names(magic(folder), written(folder)) == {
        "label0x": "NG", "label1x": "PG", "label2x": "PAD", "label3x": "VDD", "label4x": "VSS"}


@pytest.mark.parametrize("old, new, message", [
    ("ps=4.16u w=2u", "ps=4.16u w=2.5u", "X1 of Magic's netlist differs from X1 of the written one"),
    ("label4x sg13_hv_nmos ad=0.68p", "label4x sg13_hv_pmos ad=0.68p", "X1 of Magic's netlist differs"),
    ("label2x label0x label4x", "label2x label1x label4x", "node label1x is both PG and NG"),
    ("X3 label2x label0x label4x label4x sg13_hv_nmos ad=2.16p pd=4.16u as=0.68p ps=4.68u "
     "w=2u l=0.6u\n", "", "Magic's netlist has 3 devices, the written one 4"),
])
def test_magic_netlist_differs(tmp_path, old, new, message):
    folder = case(tmp_path, ("flat.spice", old, new))
    with pytest.raises(ExtractionError, match=message):
        net_names(magic(folder), written(folder))


def test_positions(tmp_path):
    devices = located(case(tmp_path))
    assert [device.name for device in devices] == ["X3", "X1", "X0", "X2"]
    assert [(device.x, device.y) for device in devices] == [
        pytest.approx((1.43, 3.24)), pytest.approx((4.19, 3.24)),
        pytest.approx((1.43, 13.24)), pytest.approx((4.19, 13.24))]
    assert devices[1].nets == ["VSS", "NG", "PAD", "VSS"]
    assert devices[1].value("as") == pytest.approx(2.16e-12)


def test_device_missing_from_written_netlist(tmp_path):
    line = "X2 PAD PG VDD VDD sg13_hv_pmos ad=2.16p pd=4.16u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0\n"
    folder = case(tmp_path, ("SLICES.spice", line, ""))
    with pytest.raises(ExtractionError, match="Magic's netlist has 4 devices, the written one 3"):
        located(folder)


def test_record_missing_from_ext(tmp_path):
    line = ('device msubckt sg13_hv_pmos 838 2648 839 2649 l=120 w=400 "label3x" "label1x" '
            '240 0 "label3x" 400 27200,936 "label2x" 400 86400,832\n')
    folder = case(tmp_path, ("flat.ext", line, ""))
    with pytest.raises(ExtractionError, match="X2 of the netlist match no record of the .ext"):
        located(folder)


def test_extra_record_in_ext(tmp_path):
    line = ('device msubckt sg13_hv_pmos 838 2648 839 2649 l=120 w=400 "label3x" "label1x" '
            '240 0 "label3x" 400 27200,936 "label2x" 400 86400,832\n')
    folder = case(tmp_path, ("flat.ext", line, line + line.replace("838 2648 839", "1390 2648 1391")))
    with pytest.raises(ExtractionError, match=r"sg13_hv_pmos at \(6\.950, 13\.240\) um matches no device"):
        located(folder)


def test_record_unlike_every_device(tmp_path):
    # 1.2 % more drain area than the netlist, past the 0.1 % match tolerance
    folder = case(tmp_path, ("flat.ext", "86400,832", "87440,832"))
    with pytest.raises(ExtractionError, match=r"sg13_hv_nmos at \(1\.430, 3\.240\) um matches no device"):
        located(folder)


def test_record_node_in_no_device(tmp_path):
    folder = case(tmp_path, ("flat.ext", '"label3x" "label1x"', '"label9x" "label1x"'))
    with pytest.raises(ExtractionError, match="label9x' of the .ext is in no netlist device"):
        located(folder)


@pytest.mark.parametrize("multiplier", ["m=2", "nf=2", "ng=2"])
def test_multiplied_device_is_refused(tmp_path, multiplier):
    folder = case(tmp_path, ("SLICES.spice", "pre_layout=0\n", f"pre_layout=0 {multiplier}\n"))
    with pytest.raises(ExtractionError, match=f"has {multiplier}, only single devices are read"):
        read_netlist(folder / "SLICES.spice")


def test_unit_multiplier_is_read(tmp_path):
    folder = case(tmp_path, ("SLICES.spice", "pre_layout=0\n", "pre_layout=0 m=1\n"))
    assert len(read_netlist(folder / "SLICES.spice").devices) == 4
