# ----------------------------------------------------------------------------
# test_area_model.py: Eqs. 1 to 4 and the junction reader
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from folio.area.area_model import CORNER_LIB, PARM_LIB, Junction, ModelError, contact, \
    drain_area, drain_capacitance, drain_perimeter, island_width, junction, model_slice, \
    slice_area
from folio.driver.cells import DRIVERS

OUTDRV_S_16MA, OUTDRV_T_16MA = DRIVERS["OUTDRV_S_16MA"], DRIVERS["OUTDRV_T_16MA"]
from folio.driver.slice import SliceSpec
from folio.kit import Kit, KitError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Kit(root=PDK_ROOT)
CASE = tomllib.loads((Path(__file__).parent / "cases/area/hand_n2.toml").read_text())


def hand_spec(**change):
    values = {key: CASE["slice"][key] for key in ("device", "W", "w", "d", "S", "G0", "G1", "L")}
    values.update(change)
    return SliceSpec(**values)


def hand_junction():
    values = CASE["junction"]
    return Junction("nmos", "mos_tt", values["cjorbot"], values["cjorsti"], values["cjorgat"],
                    {}, 21.0)


# ----------------------------------------------------------------------------
# hand calculation, N = 2
# ----------------------------------------------------------------------------

def test_contact_is_the_kit_contact():
    assert contact(KIT) == CASE["slice"]["c"]


def test_hand_calculation():
    spec, c, expected = hand_spec(), CASE["slice"]["c"], CASE["expected"]

    assert slice_area(spec, c) == pytest.approx(expected["area_um2"], rel=1e-12)
    assert drain_area(spec, c) == pytest.approx(expected["ad_um2"], rel=1e-12)
    assert drain_perimeter(spec, c) == pytest.approx(expected["pd_um"], rel=1e-12)
    assert drain_capacitance(spec, c, hand_junction()) == pytest.approx(expected["cd_f"], rel=1e-9, abs=0)


def test_hand_junction_is_read_from_the_kit():
    read = junction(KIT, "nmos", "mos_tt")

    assert (read.bottom, read.sidewall, read.gate) == \
        (CASE["junction"]["cjorbot"], CASE["junction"]["cjorsti"], CASE["junction"]["cjorgat"])


@pytest.mark.parametrize("change", [{"d": 0.11, "S": 1.0}, {"W": 8.0, "w": 4.0}])
def test_hand_case_tells_exchanged_d_and_s_and_a_factor_of_2(change):
    spec, c, expected = hand_spec(**change), CASE["slice"]["c"], CASE["expected"]

    assert drain_area(spec, c) != pytest.approx(expected["ad_um2"], rel=0.01)
    assert drain_capacitance(spec, c, hand_junction()) != pytest.approx(expected["cd_f"], rel=0.01, abs=0)


def test_model_slice_of_the_16ma_drivers():
    plain = model_slice("OUTDRV_S_16MA__nmos0", OUTDRV_S_16MA["nmos"], KIT)
    islands = model_slice("OUTDRV_T_16MA__nmos0", OUTDRV_T_16MA["nmos"], KIT)

    # twelve fingers of 3.5 um: 42 um of gate edge and 24 drain ends of d + c/2
    assert (plain.ad, plain.pd) == pytest.approx((42 * 1.08, 42 + 24 * 1.08))
    assert plain.area_islands == plain.area
    assert islands.area_islands > islands.area


def test_island_width_of_outdrv_t():
    # four islands, each two 0.40 um strips and a 0.34 um island in place of 2 S + c
    assert island_width(OUTDRV_T_16MA["nmos"], KIT) == pytest.approx(4 * (0.80 + 0.34 - 0.38))
    assert island_width(OUTDRV_S_16MA["nmos"], KIT) == 0.0


# ----------------------------------------------------------------------------
# junction reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_slow_corner_factor_is_applied(device):
    typical, slow = junction(KIT, device, "mos_tt"), junction(KIT, device, "mos_ss")
    factor = slow.factors["cjorbot"][1] / typical.factors["cjorbot"][1]

    assert factor != 1.0
    assert slow.bottom == pytest.approx(typical.bottom * factor)
    assert slow.gate == pytest.approx(typical.gate * slow.factors["cjorgat"][1])


def test_unknown_device_and_corner():
    with pytest.raises(ModelError, match="nfet"):
        junction(KIT, "nfet")
    with pytest.raises(ModelError, match="mos_xx"):
        junction(KIT, "nmos", "mos_xx")


def test_unknown_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit", root=PDK_ROOT)


@pytest.fixture
def fake_kit(tmp_path):
    """Copies of the two model files under a made-up root."""
    for relative in (PARM_LIB, CORNER_LIB):
        target = tmp_path / "ihp-sg13g2" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(PDK_ROOT) / "ihp-sg13g2" / relative, target)
    return tmp_path


def edit(root, relative, old, new):
    path = root / "ihp-sg13g2" / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_model_file(fake_kit):
    (fake_kit / "ihp-sg13g2" / PARM_LIB).unlink()
    with pytest.raises(KitError, match="sg13g2_moshv_parm.lib"):
        junction(Kit(root=fake_kit), "nmos")


def test_garbled_junction_value(fake_kit):
    edit(fake_kit, PARM_LIB, "'0.00085856*sg13g2_hv_nmos_cjorbot'", "'0.00085856+sg13g2_hv_nmos_cjorbot'")
    with pytest.raises(ModelError, match="cjorbot"):
        junction(Kit(root=fake_kit), "nmos")


def test_missing_junction_key(fake_kit):
    edit(fake_kit, PARM_LIB, "cjorgat       =  '1.3846e-11", "cjxxgat       =  '1.3846e-11")
    with pytest.raises(ModelError, match="no cjorgat"):
        junction(Kit(root=fake_kit), "nmos")


def test_missing_corner_factor(fake_kit):
    edit(fake_kit, CORNER_LIB, "sg13g2_hv_nmos_cjorsti= 1.0000", "sg13g2_hv_nmos_cjxxsti= 1.0000")
    with pytest.raises(ModelError, match="sg13g2_hv_nmos_cjorsti"):
        junction(Kit(root=fake_kit), "nmos")


def test_garbled_corner_line(fake_kit):
    edit(fake_kit, CORNER_LIB, "sg13g2_hv_nmos_cjorbot= 1.0000", "sg13g2_hv_nmos_cjorbot= one")
    with pytest.raises(ModelError, match="cannot read"):
        junction(Kit(root=fake_kit), "nmos")


def test_unterminated_corner_section(fake_kit):
    edit(fake_kit, CORNER_LIB, ".ENDL mos_tt\n", "\n")
    with pytest.raises(ModelError, match="no complete section 'mos_tt'"):
        junction(Kit(root=fake_kit), "nmos")


@pytest.mark.parametrize("value", ["2.0", "x"])
def test_other_junction_perimeter_convention(fake_kit, value):
    edit(fake_kit, PARM_LIB, "swjuncap      =  3.0", f"swjuncap      =  {value}")
    with pytest.raises(ModelError, match=f"swjuncap = {value}, Eq. 4 is read for 3"):
        junction(Kit(root=fake_kit), "nmos")


def test_missing_model_card(fake_kit):
    edit(fake_kit, PARM_LIB, ".model sg13g2_hv_pmos_psp ", ".model sg13g2_hv_xmos_psp ")
    with pytest.raises(ModelError, match="sg13g2_hv_pmos_psp not found"):
        junction(Kit(root=fake_kit), "pmos")


def test_junction_is_a_plain_record():
    assert dataclasses.is_dataclass(junction(KIT, "pmos"))
