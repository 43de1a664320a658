"""Device generator run tests"""

import stat

import pytest

from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout.magic import DeviceSpec, device_kind, device_line, draw_devices, kit_layout

KIT = load_kit("sky130")
SPEC = DeviceSpec("unit", "resistor", {"w": 0.35, "l": 42.0, "nx": 3}, "here.json", "cells.ldo_div.R1")


def fake_magic(tmp_path, body: str) -> str:
    """An executable standing in for magic; body is its shell text."""
    exe = tmp_path / "fake_magic"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return str(exe)


def test_device_line_holds_cell_kind_generator_and_sizes():
    line = device_line(SPEC, "sky130::gen_draw")
    assert line == "unit resistor sky130::gen_draw w 0.35 l 42 nx 3"


def test_unknown_kind_is_named():
    with pytest.raises(PrasizeError, match="here.json: key 'cells.ldo_div.R1': unknown device kind 'fuse'"):
        device_line(DeviceSpec("unit", "fuse", {}, "here.json", "cells.ldo_div.R1"), "gen")


@pytest.mark.parametrize("model, kind", [
    ("sky130_fd_pr__pfet_g5v0d10v5", "hv_pmos"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "hv_nmos"),
    ("sky130_fd_pr__res_high_po_0p35", "resistor"),
    ("sky130_fd_pr__cap_mim_m3_1", "capacitor"),
])
def test_each_model_finds_its_generator(model, kind):
    assert device_kind(KIT, model, "here") == kind


def test_model_without_a_generator_is_named():
    with pytest.raises(PrasizeError, match="here: model 'nokit_fet' has no generator"):
        device_kind(KIT, "nokit_fet", "here")


@pytest.mark.parametrize("key", ["magicrc", "device_script"])
def test_kit_without_a_layout_key_names_it(key):
    kit = load_kit("sky130")
    del kit["layout"][key]
    with pytest.raises(PrasizeError, match=rf"sky130\.toml: missing key 'layout\.{key}'"):
        kit_layout(kit)


def test_kit_without_a_generator_names_it():
    kit = load_kit("sky130")
    del kit["layout"]["generators"]["capacitor"]
    with pytest.raises(PrasizeError, match=r"missing key 'layout\.generators\.capacitor'"):
        kit_layout(kit)


def test_failed_run_names_the_log_and_leaves_no_gds(tmp_path):
    exe = fake_magic(tmp_path, 'echo "DEVICES ERROR no such proc"; exit 1')
    log = tmp_path / "devices.log"
    with pytest.raises(PrasizeError, match=rf"{log}: Magic failed drawing the devices: DEVICES ERROR no such proc"):
        draw_devices([SPEC], KIT, tmp_path / "out", log, magic=exe)
    assert not list((tmp_path / "out").rglob("*.gds"))
    assert not list((tmp_path / "out").iterdir())


def test_run_without_its_last_line_fails_even_with_a_gds(tmp_path):
    exe = fake_magic(tmp_path, 'echo data > "$DEVICE_FOLDER/unit.gds"; exit 0')
    with pytest.raises(PrasizeError, match="no 'DEVICES WRITTEN' line"):
        draw_devices([SPEC], KIT, tmp_path / "out", tmp_path / "devices.log", magic=exe)
    assert not list((tmp_path / "out").rglob("*.gds"))


def test_run_that_says_written_but_wrote_nothing_fails(tmp_path):
    exe = fake_magic(tmp_path, 'echo "DEVICES WRITTEN 1"')
    with pytest.raises(PrasizeError, match="no GDS for unit"):
        draw_devices([SPEC], KIT, tmp_path / "out", tmp_path / "devices.log", magic=exe)


def test_missing_magic_is_named(tmp_path):
    with pytest.raises(PrasizeError, match="no_such_magic: Magic not found"):
        draw_devices([SPEC], KIT, tmp_path / "out", tmp_path / "devices.log", magic="no_such_magic")


def test_missing_tcl_script_is_named(tmp_path):
    kit = load_kit("sky130")
    kit["layout"]["device_script"] = "layout/sky130/nothere.tcl"
    with pytest.raises(PrasizeError, match=r"nothere\.tcl: Magic script not found"):
        draw_devices([SPEC], kit, tmp_path / "out", tmp_path / "devices.log", magic="true")


def test_refused_size_names_the_sizes_key(tmp_path):
    # The real generator: res_high_po_0p35 is 0.35 um wide and no other.
    print("running Magic on a resistor 0.5 um wide")
    spec = DeviceSpec("unit", "resistor", {"w": 0.5, "l": 42.0, "nx": 2}, "here.json", "cells.ldo_div.R1")
    with pytest.raises(PrasizeError, match=r"here\.json: key 'cells\.ldo_div\.R1\.w_um' gives the generator w 0\.5, "
                                           r"which it refuses \(it would draw 0\.35"):
        draw_devices([spec], KIT, tmp_path / "out", tmp_path / "devices.log")
    assert not list((tmp_path / "out").rglob("*.gds"))


def test_real_run_draws_each_kind(tmp_path):
    print("running Magic on one device of each kind")
    specs = [
        DeviceSpec("p", "hv_pmos", {"w": 6.0, "l": 1.0, "nf": 2, "m": 1, "topc": 1, "botc": 0}),
        DeviceSpec("n", "hv_nmos", {"w": 6.0, "l": 4.0, "nf": 1, "m": 1, "topc": 1, "botc": 0}),
        DeviceSpec("r", "resistor", {"w": 0.35, "l": 10.0, "nx": 2}),
        DeviceSpec("c", "capacitor", {"w": 10.0, "l": 10.0, "nx": 2, "ny": 1}),
    ]
    out = draw_devices(specs, KIT, tmp_path / "out", tmp_path / "devices.log")
    assert sorted(out) == ["c", "n", "p", "r"]
    assert all(path.is_file() and path.parent == tmp_path / "out" for path in out.values())
