"""Pass device layout tests"""

import os
import stat
from pathlib import Path

import klayout.db as kdb
import pytest

from cases.pass_device_stub import draw_pass_device_stub, write_pass_sizes
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout import ldo_pass
from prasize.layout.ldo_pass import (
    MA_PER_UM, _kit_tables, arrangement, build, build_top, check_current, current_densities, read_device,
    run_magic,
)

LAYERS, TABLE = _kit_tables(load_kit("sky130"))
PINS = {"VIN": "met3", "VOUT": "met3", "GATE": "met2", "VSS": "met1"}


def fake_magic(tmp_path, body: str) -> str:
    """An executable standing in for magic; body is its shell text."""
    exe = tmp_path / "fake_magic"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return str(exe)


def stage_args(tmp_path):
    rc = tmp_path / "magicrc"
    rc.write_text("")
    script = tmp_path / "pass_device.tcl"
    script.write_text("")
    return script, str(rc), {"PASS_W": "6"}, tmp_path / "out" / "dev.gds", tmp_path / "dev.log"


def labels(cell: kdb.Cell, layout: kdb.Layout) -> dict[str, tuple[str, kdb.Point]]:
    """Texts of the cell itself, by string: (metal key, position)."""
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.find_layer(*LAYERS[f"{metal}_label"])
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found[shape.text.string] = (metal, shape.text.position())
    return found


# ---------------------------------------------------------------- arrangement


@pytest.mark.parametrize("fingers, expected", [
    (42, (21, 2)),   # 16.6 x 14.2 um beats 1 row (33 x 7.1) and 3 rows (11 x 21)
    (40, (20, 2)),
    (41, (41, 1)),   # a prime count stays in one row
    (45, (15, 3)),
])
def test_arrangement_is_the_squarest_divisor(fingers, expected):
    nf, rows = arrangement(fingers, 6.0, 0.5)
    assert (nf, rows) == expected
    assert nf * rows == fingers


@pytest.mark.parametrize("w_um, rows", [(1.0, 3), (6.0, 2), (20.0, 1)])
def test_arrangement_follows_the_finger_width(w_um, rows):
    # Narrower fingers make lower rows, so more of them for the same count; wider ones fewer.
    assert arrangement(42, w_um, 0.5)[1] == rows


# ---------------------------------------------------------------- current on the metal


def test_current_at_the_limit_passes_and_just_past_fails():
    at = current_densities(2e-3, fingers=40, rows=2, bus_um=2.0, strip_um=1.0, column_um=0.1)
    assert at["met3 bus"] == pytest.approx(MA_PER_UM)
    assert at["met2 strip"] == pytest.approx(MA_PER_UM)
    assert at["met1 column"] == pytest.approx(MA_PER_UM)
    check_current(at, "here")
    past = current_densities(2e-3, fingers=40, rows=2, bus_um=1.99, strip_um=1.0, column_um=0.1)
    with pytest.raises(PrasizeError, match=r"here: .*met3 bus 1\.005 mA/um"):
        check_current(past, "here")


@pytest.mark.parametrize("level, kw", [
    ("met2 strip", {"strip_um": 0.99}),
    ("met1 column", {"column_um": 0.099}),
])
def test_current_past_the_limit_on_each_level_fails(level, kw):
    sizes = {"bus_um": 2.0, "strip_um": 1.0, "column_um": 0.1} | kw
    with pytest.raises(PrasizeError, match=level):
        check_current(current_densities(2e-3, fingers=40, rows=2, **sizes), "here")


# ---------------------------------------------------------------- Magic stage


def test_failed_magic_run_names_the_log_and_leaves_no_gds(tmp_path):
    script, rc, env, gds, log = stage_args(tmp_path)
    exe = fake_magic(tmp_path, 'echo "PASS_DEVICE ERROR generator refused w"; exit 1')
    with pytest.raises(PrasizeError, match=rf"{log}: Magic failed .*generator refused w"):
        run_magic(script, rc, env, gds, log, magic=exe)
    assert not gds.exists()
    assert not list(gds.parent.glob("*.gds"))


def test_magic_without_its_last_line_fails_even_with_a_gds(tmp_path):
    script, rc, env, gds, log = stage_args(tmp_path)
    exe = fake_magic(tmp_path, 'echo data > "$PASS_GDS"; exit 0')
    with pytest.raises(PrasizeError, match=rf"{log}: .*no 'PASS_DEVICE WRITTEN' line"):
        run_magic(script, rc, env, gds, log, magic=exe)
    assert not gds.exists()


def test_magic_that_says_written_but_wrote_nothing_fails(tmp_path):
    script, rc, env, gds, log = stage_args(tmp_path)
    exe = fake_magic(tmp_path, 'echo "PASS_DEVICE WRITTEN $PASS_GDS"')
    with pytest.raises(PrasizeError, match=str(log)):
        run_magic(script, rc, env, gds, log, magic=exe)


def test_missing_magic_is_named(tmp_path):
    script, rc, env, gds, log = stage_args(tmp_path)
    with pytest.raises(PrasizeError, match="no_such_magic: Magic not found"):
        run_magic(script, rc, env, gds, log, magic="no_such_magic")


def test_missing_tcl_script_is_named(tmp_path):
    _, rc, env, gds, log = stage_args(tmp_path)
    with pytest.raises(PrasizeError, match=r"nothere\.tcl: Magic script not found"):
        run_magic(tmp_path / "nothere.tcl", rc, env, gds, log, magic="true")


# ---------------------------------------------------------------- inputs


def test_unknown_kit_stops():
    with pytest.raises(PrasizeError, match="no kit file for 'nokit'"):
        build("nokit", None, "unused")


@pytest.mark.parametrize("fingers, nf, rows", [(40, 20, 2), (42, 21, 2), (41, 41, 1)])
def test_finger_count_comes_from_sizes_json(tmp_path, fingers, nf, rows):
    sizes = write_pass_sizes(tmp_path / "sizes.json", fingers=fingers)
    exe = fake_magic(tmp_path, "exit 1")
    with pytest.raises(PrasizeError, match="Magic failed"):
        build("sky130", sizes, tmp_path / "build", magic=exe)
    log = (tmp_path / "build" / "gds" / "sky130" / "ldo_pass_pfet.log").read_text().splitlines()
    assert log[1].endswith(f"PASS_L=0.5 PASS_M={rows} PASS_NF={nf} PASS_W=6")


def test_missing_sizes_json_names_the_file(tmp_path):
    with pytest.raises(PrasizeError, match=rf"{tmp_path / 'sizes.json'}: sizes not found"):
        build("sky130", tmp_path / "sizes.json", tmp_path / "build", magic="no_such_magic")


def test_garbled_sizes_json_names_the_file(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"kit": "sky130", ')
    with pytest.raises(PrasizeError, match=rf"{sizes}: not readable JSON"):
        build("sky130", sizes, tmp_path / "build", magic="no_such_magic")


def test_sizes_json_without_the_pass_device_names_it(tmp_path):
    sizes = write_pass_sizes(tmp_path / "sizes.json")
    sizes.write_text(sizes.read_text().replace('"ldo_pass"', '"ldo_other"'))
    with pytest.raises(PrasizeError, match=r"sizes\.json: no pass device \(cells\.ldo_pass\.M1\)"):
        build("sky130", sizes, tmp_path / "build", magic="no_such_magic")


def test_sizes_json_of_another_kit_stops(tmp_path):
    sizes = write_pass_sizes(tmp_path / "sizes.json", kit="nokit")
    with pytest.raises(PrasizeError, match=r"sizes\.json: key 'kit' is 'nokit', expected 'sky130'"):
        build("sky130", sizes, tmp_path / "build", magic="no_such_magic")


def test_kit_without_a_layer_key_names_it():
    kit = load_kit("sky130")
    del kit["layers"]["hvi"]
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing key 'layers\.hvi'"):
        _kit_tables(kit)


def test_kit_without_the_tcl_key_names_it():
    kit = load_kit("sky130")
    del kit["layout"]["pass_script"]
    with pytest.raises(PrasizeError, match=r"missing key 'layout\.pass_script'"):
        _kit_tables(kit)


def test_missing_device_gds_names_the_file(tmp_path):
    with pytest.raises(PrasizeError, match=rf"{tmp_path / 'none.gds'}: device GDS not found"):
        read_device(tmp_path / "none.gds", LAYERS)


def test_device_gds_without_the_cell_names_it(tmp_path):
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS, cell="other")
    with pytest.raises(PrasizeError, match=r"no cell 'ldo_pass_pfet'; cells there: other"):
        read_device(gds, LAYERS)


def test_device_without_diffusion_stops_and_writes_nothing(tmp_path):
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS, with_diff=False)
    out = tmp_path / "ldo_pass.gds"
    with pytest.raises(PrasizeError, match="has no diffusion"):
        build_top(gds, LAYERS, out)
    assert not out.exists()


def test_metal_over_the_limit_stops_before_writing(tmp_path):
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS, nf=3, rows=2)
    out = tmp_path / "ldo_pass.gds"
    # 6 fingers at 2 mA: a 0.23 um column carries 0.67 mA, 2.9 mA/um.
    with pytest.raises(PrasizeError, match=r"the-design: .*met1 column"):
        build_top(gds, LAYERS, out, current_a=2e-3, where="the-design")
    assert not out.exists()
    assert not list(tmp_path.glob(".ldo_pass*"))


# ---------------------------------------------------------------- the top cell


def test_top_cell_labels_the_four_pins_on_metal(tmp_path):
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS, nf=3, rows=2)
    out = tmp_path / "gds" / "ldo_pass.gds"
    fig = build_top(gds, LAYERS, out)
    assert fig["rows"] == 2 and fig["fingers_drawn"] == 6
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("ldo_pass")
    assert [c.name for c in layout.top_cells()] == ["ldo_pass"]
    found = labels(top, layout)
    assert {name: metal for name, (metal, _) in found.items()} == PINS
    for name, (metal, pos) in found.items():
        probe = kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))
        for suffix in ("", "_pin"):
            index = layout.find_layer(*LAYERS[metal + suffix])
            shapes = kdb.Region(top.begin_shapes_rec(index))
            assert not (probe & shapes).is_empty(), f"{name}: no {metal}{suffix} under its label"
    # The cell starts at the origin.
    assert top.bbox().left == 0 and top.bbox().bottom == 0


def test_both_rings_come_from_one_call(tmp_path, monkeypatch):
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS)
    with_rings = build_top(gds, LAYERS, tmp_path / "a.gds")
    monkeypatch.setattr(ldo_pass, "draw_guard_rings", lambda dr, plan: None)
    build_top(gds, LAYERS, tmp_path / "b.gds")
    counts = {}
    for name in ("a", "b"):
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        top = layout.cell("ldo_pass")
        counts[name] = {key: kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).count()
                        for key in ("tap", "nsdm", "psdm", "licon1")}
    assert all(n > 0 for n in counts["a"].values())
    assert all(n == 0 for n in counts["b"].values())
    assert with_rings["size_um"][0] > 0


def test_one_magic_run_draws_the_sized_device(tmp_path):
    # Run the real Magic once, on the kit's generator. Every other test uses the stub in tests/cases/ instead.
    sizes = write_pass_sizes(tmp_path / "sizes.json", fingers=40)
    out, fig = build("sky130", sizes, tmp_path)
    assert out == tmp_path / "gds" / "sky130" / "ldo_pass.gds"
    assert (tmp_path / "gds" / "sky130" / "ldo_pass_pfet.gds").is_file()
    assert fig["fingers_drawn"] == fig["fingers"] == 40 and (fig["nf"], fig["m"]) == (20, 2)
    # 2 mA load and 10 uA for the divider; a contact column carries two fingers' share.
    assert fig["current_a"] == pytest.approx(2.01e-3)
    assert fig["ma_per_um"]["met1 column"] == pytest.approx(2.01 * 2 / 40 / fig["column_um"])
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("ldo_pass")
    assert {c.name for c in layout.each_cell()} == {"ldo_pass", "ldo_pass_pfet"}
    assert set(labels(top, layout)) == set(PINS)
    assert all(v <= MA_PER_UM for v in fig["ma_per_um"].values())
