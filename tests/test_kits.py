"""Kit files: a kit not in prasize/kits, a garbled file and a missing key each stop with file and key."""

import pytest

from prasize.errors import PrasizeError
from prasize.kits import available, expand, load_kit


def test_sky130_loads_with_its_devices():
    kit = load_kit("sky130")
    assert kit["devices"]["hv_pmos"] == "sky130_fd_pr__pfet_g5v0d10v5"
    assert kit["devices"]["hv_nmos"] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert "sky130" in available()


def test_unknown_kit_names_the_kits_there():
    with pytest.raises(PrasizeError, match=r"nokit.*kits there: .*sky130"):
        load_kit("nokit")


def test_garbled_kit_file_fails(tmp_path):
    (tmp_path / "nokit.toml").write_text("name = \n[[[")
    with pytest.raises(PrasizeError, match=r"nokit\.toml: not readable TOML"):
        load_kit("nokit", kit_dir=tmp_path)


def test_missing_kit_key_names_it(tmp_path):
    text = (load_kit("sky130")["_path"])
    body = open(text).read().replace('hv_nmos = "sky130_fd_pr__nfet_g5v0d10v5"\n', "")
    (tmp_path / "sky130.toml").write_text(body)
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing key 'devices\.hv_nmos'"):
        load_kit("sky130", kit_dir=tmp_path)


def test_unset_variable_in_kit_path_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PrasizeError, match="PDK_ROOT"):
        expand("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")


def test_sg13g2_loads_with_its_devices():
    kit = load_kit("sg13g2")
    assert kit["devices"]["hv_nmos"] == "sg13_hv_nmos"
    assert kit["devices"]["hv_pmos"] == "sg13_hv_pmos"
    assert "sg13g2" in available()


def test_missing_minimum_length_names_its_key(tmp_path):
    body = open(load_kit("sky130")["_path"]).read()
    assert body.count("hv_pmos = 0.5\n") == 1
    (tmp_path / "sky130.toml").write_text(body.replace("hv_pmos = 0.5\n", ""))
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing key 'l_min_um\.hv_pmos'"):
        load_kit("sky130", kit_dir=tmp_path)
