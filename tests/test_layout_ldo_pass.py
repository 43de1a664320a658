"""Pass device layout tests"""

import klayout.db as kdb
import pytest

from cases.pass_device_stub import draw_pass_device_stub, write_pass_sizes
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout import ldo_pass
from prasize.layout.build import Job, build
from prasize.layout.ldo_pass import DEVICE_CELL, arrangement, column_width_um, specs
from prasize.layout.place import Drawing, layers_of, write_gds

KIT = load_kit("sky130")
LAYERS = layers_of(KIT)
PINS = {"VIN": "met3", "VOUT": "met3", "GATE": "met2", "VSS": "met1"}
# 2 mA and the divider's 10 uA; met1's 2.8 mA/um at 90 C derated by 0.28.
JOB = Job(KIT, {}, 2.01e-3, 0.784)


def draw_stub(tmp_path, out, **stub) -> dict:
    """The pass cell drawn around the stand-in device, written to out; returns the figures."""
    gds = draw_pass_device_stub(tmp_path / "dev.gds", LAYERS, **stub)
    dr = Drawing("ldo_pass", LAYERS)
    figures = ldo_pass.draw(dr, {DEVICE_CELL: gds}, JOB)
    write_gds(dr, out)
    return figures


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


# ---------------------------------------------------------------- met1 columns


def test_column_width_holds_its_floor_at_forty_fingers():
    # 2.01 mA x 2 / 40 = 0.1005 mA a column needs 0.128 um at 0.784 mA/um, under the 0.32 um via1 needs.
    assert column_width_um(2.01e-3, 40, 0.784) == pytest.approx(0.32)


def test_column_width_follows_the_current_at_few_fingers():
    # 2.01 mA x 2 / 6 = 0.670 mA needs 0.8546 um at 0.784 mA/um, 0.855 um on the grid.
    assert column_width_um(2.01e-3, 6, 0.784) == pytest.approx(0.855)
    # At 20 fingers, 0.201 mA a column: 0.2564 um, so the 0.32 um floor still holds.
    assert column_width_um(2.01e-3, 20, 0.784) == pytest.approx(0.32)


def test_columns_stop_at_the_finger_pitch_and_the_cell_is_written(tmp_path):
    # 2 fingers carry 1.005 mA a column and want 1.285 um of met1; the 0.79 um pitch leaves 0.65 um.
    fig = draw_stub(tmp_path, tmp_path / "ldo_pass.gds", nf=1, rows=2)
    assert fig["column_um"] == pytest.approx(0.65)
    assert (tmp_path / "ldo_pass.gds").is_file()


# ---------------------------------------------------------------- sizes.json


def test_spec_takes_the_fingers_from_sizes_json(tmp_path):
    sizes = {"_path": "here.json", "cells": {"ldo_pass": {"M1": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": 6.0, "l_um": 0.5, "nf": 1, "m": 42}}}}
    (spec,) = specs(sizes, KIT)
    assert (spec.cell, spec.kind) == (DEVICE_CELL, "hv_pmos")
    assert spec.sizes == {"w": 6.0, "l": 0.5, "nf": 21, "m": 2, "topc": 1, "botc": 1}
    assert spec.source == "here.json: key 'cells.ldo_pass.M1'"


def test_spec_without_the_pass_device_names_it():
    with pytest.raises(PrasizeError, match=r"here\.json: no pass device \(cells\.ldo_pass\.M1\)"):
        specs({"_path": "here.json", "cells": {"ldo_div": {}}}, KIT)


def test_spec_of_a_model_without_a_generator_names_the_key():
    sizes = {"_path": "here.json", "cells": {"ldo_pass": {"M1": {
        "model": "nokit_pfet", "w_um": 6.0, "l_um": 0.5, "nf": 1, "m": 40}}}}
    with pytest.raises(PrasizeError, match=r"here\.json: key 'cells\.ldo_pass\.M1\.model': model 'nokit_pfet'"):
        specs(sizes, KIT)


# ---------------------------------------------------------------- the top cell


def test_device_without_diffusion_stops_and_writes_nothing(tmp_path):
    out = tmp_path / "ldo_pass.gds"
    with pytest.raises(PrasizeError, match="has no diffusion"):
        draw_stub(tmp_path, out, with_diff=False)
    assert not out.exists()


def test_top_cell_labels_the_four_pins_on_metal(tmp_path):
    out = tmp_path / "gds" / "ldo_pass.gds"
    fig = draw_stub(tmp_path, out, nf=3, rows=2)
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


def test_both_rings_come_from_one_call(tmp_path, monkeypatch):
    with_rings = draw_stub(tmp_path, tmp_path / "a.gds")
    monkeypatch.setattr(ldo_pass, "draw_guard_rings", lambda dr, plan: None)
    draw_stub(tmp_path, tmp_path / "b.gds")
    counts = {}
    for name in ("a", "b"):
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        top = layout.cell("ldo_pass")
        counts[name] = {key: kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).count()
                        for key in ("tap", "nsdm", "psdm", "licon1")}
    assert all(n > 0 for n in counts["a"].values())
    assert all(n == 0 for n in counts["b"].values())
    assert with_rings["via1"] > 0


def test_one_magic_run_draws_the_sized_device(tmp_path):
    # Run the real Magic once, on the kit's generator. The other tests here use the stub in tests/cases/.
    sizes = write_pass_sizes(tmp_path / "sizes.json", fingers=40)
    out = build("sky130", sizes, tmp_path, cells=["ldo_pass"])
    path, fig = out["ldo_pass"]
    assert path == tmp_path / "gds" / "sky130" / "ldo_pass.gds"
    assert fig["fingers_drawn"] == 40 and fig["rows"] == 2
    assert fig["column_um"] == pytest.approx(0.32)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("ldo_pass")
    assert {c.name for c in layout.each_cell()} == {"ldo_pass", DEVICE_CELL}
    assert set(labels(top, layout)) == set(PINS)
