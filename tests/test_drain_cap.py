# ----------------------------------------------------------------------------
# test_drain_cap.py: Eq. 4 against the AC bench
# ----------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import pytest

from folio import drain_cap
from folio.drain_cap import DrainCapError, Measurement, corner_setting, failures, measure, \
    parse_log, without_junction
from folio.driver.slice import SliceSpec
from folio.extraction import read_netlist
from folio.kit import Kit

KIT = Kit(root=os.environ.get("PDK_ROOT", "/opt/pdk"))
CASES = Path(__file__).parent / "cases/area"
SLICE = tomllib.loads((CASES / "hand_n2.toml").read_text())["slice"]


def hand_spec(device):
    values = {key: SLICE[key] for key in ("W", "w", "d", "S", "G0", "G1", "L")}
    return SliceSpec(device, **values)


def netlist():
    return read_netlist(CASES / "hand_n2.spice", "HAND_N2")


def figures(junction):
    """A measurement whose simulated junction is the given multiple of Eq. 4 (1 F)."""
    return Measurement("HAND_N2", "sg13_hv_nmos", "tt", 21.0, 3.3, 0.0, 1.0, 0.9, 0.05, 0.05,
                       extracted=3.0, removed=3.0 - (junction - 0.25), gate_doubled=3.25,
                       wiring=0.0)


# ----------------------------------------------------------------------------
# second simulation of the hand-calculated slice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_hand_slice_against_eq4(tmp_path, device):
    item = measure(KIT, "HAND_N2", hand_spec(device), netlist(), tmp_path)

    assert abs(item.error) < drain_cap.LIMIT
    assert item.gate_edge == pytest.approx(item.eq4_gate, rel=0.02, abs=0)
    assert item.area_sidewall == pytest.approx(item.eq4_bottom + item.eq4_sidewall, rel=0.03, abs=0)
    assert item.wiring == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert item.pad_bias == (0.0 if device == "nmos" else item.vdd)


# ----------------------------------------------------------------------------
# limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("junction, caught", [(1.0501, True), (0.9499, True), (1.0499, False),
                                              (0.9501, False)])
def test_limit_of_5_percent(junction, caught):
    item = figures(junction)

    assert item.junction == pytest.approx(junction)
    assert bool(failures([item])) == caught


def test_every_failing_slice_is_listed():
    lines = failures([figures(1.2), figures(1.0), figures(0.8)])

    assert len(lines) == 2
    assert "+20.00 %" in lines[0] and "-20.00 %" in lines[1]


# ----------------------------------------------------------------------------
# junction removal
# ----------------------------------------------------------------------------

def test_pad_on_source_is_turned_round():
    devices = {device.name: device for device in without_junction(netlist(), "sg13_hv_nmos")}

    assert devices["X2"].nets == ["PAD", "NG", "VSS", "VSS"]
    assert (devices["X2"].params["ad"], devices["X2"].params["pd"]) == (0.0, 0.0)
    assert devices["X2"].params["as"] == pytest.approx(0.68e-12)
    assert devices["X1"].params["ad"] == 0.0
    assert devices["X3"].params["ad"] == pytest.approx(2.16e-12)


def test_source_without_area_is_refused():
    cell = netlist()
    cell.devices[0].params["as"] = 0.0
    with pytest.raises(DrainCapError, match="no area on its VSS terminal"):
        without_junction(cell, "sg13_hv_nmos")


def test_no_device_on_pad():
    with pytest.raises(DrainCapError, match="no sg13_hv_nmos device on OUT"):
        without_junction(netlist(), "sg13_hv_nmos", pad="OUT")


def test_port_order_is_checked(tmp_path):
    cell = netlist()
    cell.ports = ["NG", "PG", "PAD", "VDD", "VSS"]
    with pytest.raises(DrainCapError, match="the deck expects PG NG PAD VDD VSS"):
        measure(KIT, "HAND_N2", hand_spec("nmos"), cell, tmp_path)


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def test_log_figures():
    assert parse_log("c_ext = 1.5e-13\nc_noj = 1.2e-13\n") == (1.5e-13, 1.2e-13)


@pytest.mark.parametrize("log, message", [("c_ext = 1.5e-13\n", "no c_noj"),
                                          ("c_ext = 1.5e-1.3\nc_noj = 1e-13\n", "holds no number"),
                                          ("", "no c_ext, c_noj")])
def test_missing_or_garbled_log(log, message):
    with pytest.raises(DrainCapError, match=message):
        parse_log(log)


def test_corner_of_the_limits():
    assert corner_setting("tt") == ("tt", 3.3)
    with pytest.raises(DrainCapError, match="no corner ff"):
        corner_setting("ff")


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(DrainCapError, match="not found"):
        corner_setting("tt", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = \n')
    with pytest.raises(DrainCapError, match="garbled.toml"):
        corner_setting("tt", garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(DrainCapError, match="no readable process and vdd"):
        corner_setting("tt", partial)


def test_main_refuses_an_unknown_cell(capsys):
    assert drain_cap.main(["HAND_N2"]) == 1
    assert "not a driver cell" in capsys.readouterr().err
