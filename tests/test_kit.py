# ----------------------------------------------------------------------------
# test_kit.py: kit reader
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from folio.kit import IO_LEF, RULE_TABLE, Kit, KitError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def fake_kit(tmp_path):
    """A copy of the two kit files the reader uses, under a made-up root."""
    kit = tmp_path / "ihp-sg13g2"
    for relative in (RULE_TABLE, IO_LEF):
        target = kit / relative
        target.parent.mkdir(parents=True)
        shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", relative), target)
    return tmp_path


def test_rule_and_pad_size():
    kit = Kit(root=PDK_ROOT)
    assert kit.rule("Cnt.a") == 0.16
    assert kit.rule("Cnt_a") == 0.16
    assert kit.grid == 0.005
    assert kit.macro_size("sg13g2_IOPadOut16mA") == (80.0, 180.0)


def test_unknown_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit", root=PDK_ROOT)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_missing_rule_table(fake_kit):
    (fake_kit / "ihp-sg13g2" / RULE_TABLE).unlink()
    with pytest.raises(KitError, match="sg13g2_tech_default.json"):
        Kit(root=fake_kit).rule("Cnt.a")


def test_garbled_rule_table(fake_kit):
    (fake_kit / "ihp-sg13g2" / RULE_TABLE).write_text('{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(KitError, match="not a readable rule table"):
        Kit(root=fake_kit).rule("Cnt.a")


def test_rule_table_without_rules(fake_kit):
    (fake_kit / "ihp-sg13g2" / RULE_TABLE).write_text('{"layers": {}}')
    with pytest.raises(KitError, match="no drc_rules"):
        Kit(root=fake_kit).rule("Cnt.a")


def test_missing_rule(fake_kit):
    with pytest.raises(KitError, match="Cnt.zz"):
        Kit(root=fake_kit).rule("Cnt.zz")


def test_rule_not_a_number(fake_kit):
    (fake_kit / "ihp-sg13g2" / RULE_TABLE).write_text('{"drc_rules": {"Cnt_a": "wide"}}')
    with pytest.raises(KitError, match="not a number"):
        Kit(root=fake_kit).rule("Cnt.a")


def test_missing_lef(fake_kit):
    (fake_kit / "ihp-sg13g2" / IO_LEF).unlink()
    with pytest.raises(KitError, match="sg13g2_io.lef"):
        Kit(root=fake_kit).macro_size("sg13g2_IOPadOut16mA")


def test_missing_macro(fake_kit):
    with pytest.raises(KitError, match="sg13g2_IOPadOut99mA"):
        Kit(root=fake_kit).macro_size("sg13g2_IOPadOut99mA")


def test_macro_without_size(fake_kit):
    (fake_kit / "ihp-sg13g2" / IO_LEF).write_text(
        "MACRO sg13g2_IOPadOut16mA\n  CLASS PAD OUTPUT ;\nEND sg13g2_IOPadOut16mA\n")
    with pytest.raises(KitError, match="no readable SIZE"):
        Kit(root=fake_kit).macro_size("sg13g2_IOPadOut16mA")


def test_routing_pitch():
    kit = Kit(root=PDK_ROOT)
    assert kit.pitch("Metal2") == 0.48
    with pytest.raises(KitError, match="layer Metal9 not found"):
        kit.pitch("Metal9")


def test_missing_tech_lef(fake_kit):
    with pytest.raises(KitError, match="sg13g2_tech.lef"):
        Kit(root=fake_kit).pitch("Metal2")
