"""The design description: each missing or garbled key stops with the file and the key named."""

import pytest

from prasize.design.description import load_description, pass_device
from prasize.errors import PrasizeError
from prasize.kits import load_kit

DESC = "designs/ldo.toml"


def _variant(tmp_path, old, new):
    text = open(DESC).read()
    assert old in text, old
    path = tmp_path / "ldo.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_default_description_gives_the_pass_device():
    dev = pass_device(load_description(DESC), load_kit("sky130"))
    assert dev["model"] == "sky130_fd_pr__pfet_g5v0d10v5"
    assert dev["w_um"] == pytest.approx(dev["finger_w_um"] * dev["fingers"])
    assert dev["l_um"] >= 0.5


def test_missing_description_fails(tmp_path):
    with pytest.raises(PrasizeError, match=r"nothere\.toml: design description not found"):
        load_description(tmp_path / "nothere.toml")


def test_garbled_description_fails(tmp_path):
    path = _variant(tmp_path, "l_um = 0.5", "l_um = = 0.5")
    with pytest.raises(PrasizeError, match=r"ldo\.toml: not readable TOML"):
        load_description(path)


def test_missing_key_is_named(tmp_path):
    path = _variant(tmp_path, "l_um = 0.5\n", "")
    with pytest.raises(PrasizeError, match=r"ldo\.toml: missing key 'pass\.l_um'"):
        load_description(path)


def test_wrong_type_is_named(tmp_path):
    path = _variant(tmp_path, "l_um = 0.5", 'l_um = "0.5"')
    with pytest.raises(PrasizeError, match=r"key 'pass\.l_um' is '0\.5', expected float"):
        load_description(path)


def test_non_positive_finger_count_is_named(tmp_path):
    text = open(DESC).read()
    import re
    path = tmp_path / "ldo.toml"
    path.write_text(re.sub(r"pass_fingers = \d+", "pass_fingers = 0", text))
    with pytest.raises(PrasizeError, match=r"key 'kit\.sky130\.pass_fingers' is 0"):
        load_description(path)


def test_length_under_the_kit_minimum_fails(tmp_path):
    path = _variant(tmp_path, "l_um = 0.5", "l_um = 0.15")
    with pytest.raises(PrasizeError, match=r"pass\.l_um' is 0\.15, under the kit's minimum 0\.5 um"):
        pass_device(load_description(path), load_kit("sky130"))


def test_kit_not_described_fails(tmp_path):
    path = _variant(tmp_path, "[kit.sky130]", "[kit.nokit]")
    kit = load_kit("sky130")
    with pytest.raises(PrasizeError, match=r"missing table 'kit\.sky130'; kits described: nokit"):
        pass_device(load_description(path), kit)


def test_role_not_in_kit_fails(tmp_path):
    path = _variant(tmp_path, 'role = "hv_pmos"', 'role = "lv_pmos"')
    with pytest.raises(PrasizeError, match=r"pass\.role' is 'lv_pmos', not a device role"):
        pass_device(load_description(path), load_kit("sky130"))
