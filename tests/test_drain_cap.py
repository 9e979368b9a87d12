# ----------------------------------------------------------------------------
# test_drain_cap.py: Eq. 4 against the AC bench
# ----------------------------------------------------------------------------

import os
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from folio.area import drain_cap
from folio.area.drain_cap import DrainCapError, Measurement, corner_setting, failures, measure, \
    parse_log, without_junction
from folio.area.area_model import junction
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


def figures(bottom=1.0, sidewall=1.0, gate=1.0):
    """A measurement whose parts are the given multiples of the Eq. 4 terms (0.9, 0.04, 0.06)."""
    extracted = 3.0
    return Measurement("HAND_N2", "sg13_hv_nmos", "tt", 21.0, 3.3, 0.0, 0.9, 0.04, 0.06,
                       extracted=extracted, removed=extracted - 0.9 * bottom - 0.04 * sidewall,
                       sidewall_doubled=extracted + 0.04 * sidewall,
                       gate_doubled=extracted + 0.06 * gate, wiring=0.0)


# ----------------------------------------------------------------------------
# second simulation of the hand-calculated slice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=["nmos", "pmos"])
def hand_measurement(request, tmp_path_factory):
    return measure(KIT, "HAND_N2", hand_spec(request.param), netlist(),
                   tmp_path_factory.mktemp(request.param))


def test_hand_slice_against_eq4(hand_measurement):
    item = hand_measurement

    assert not failures([item])
    assert item.wiring == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert item.pad_bias == (0.0 if item.device == "sg13_hv_nmos" else item.vdd)


def test_hand_slice_tells_an_exchanged_sidewall_and_gate_term(hand_measurement):
    item = hand_measurement
    read = junction(KIT, "nmos" if item.device == "sg13_hv_nmos" else "pmos")

    # cjorsti and cjorgat exchanged in Eq. 4 move the junction by less than the limit
    exchanged = replace(item, eq4_sidewall=item.eq4_sidewall * read.gate / read.sidewall,
                        eq4_gate=item.eq4_gate * read.sidewall / read.gate)

    assert abs(exchanged.error) < drain_cap.LIMIT
    assert any("edge" in line for line in failures([exchanged]))


# ----------------------------------------------------------------------------
# limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("multiple, caught", [(1.0501, True), (0.9499, True), (1.0499, False),
                                              (0.9501, False)])
def test_limit_of_5_percent(multiple, caught):
    item = figures(multiple, multiple, multiple)

    assert item.error == pytest.approx(multiple - 1)
    assert bool(failures([item])) == caught


@pytest.mark.parametrize("part, multiples", [("STI edge", (1.0, 1.0501, 1.0)),
                                             ("gate edge", (1.0, 1.0, 0.9499)),
                                             ("bottom", (0.9499, 1.0, 1.0))])
def test_each_part_has_the_limit(part, multiples):
    lines = failures([figures(*multiples)])

    assert len(lines) == 1
    assert f": {part} " in lines[0]


def test_doubled_factor_without_effect_fails():
    lines = failures([figures(gate=0.0)])

    assert any("gate edge -100.00 %" in line for line in lines)


def test_every_failing_slice_is_listed():
    lines = failures([figures(1.2, 1.2, 1.2), figures(), figures(0.8, 0.8, 0.8)])

    assert sum("junction +20.00 %" in line for line in lines) == 1
    assert sum("junction -20.00 %" in line for line in lines) == 1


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
