"""Layout build tests"""

import json
import shutil

import klayout.db as kdb
import pytest

from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout.build import CELLS, build
from prasize.layout.place import layers_of

LAYERS = layers_of(load_kit("sky130"))
PORTS = {
    "ldo_pass": {"VIN", "GATE", "VOUT", "VSS"},
    "ldo_div": {"SENSE", "FB", "VSS"},
    "ldo_cload": {"VOUT", "VSS"},
    "ldo_bias": {"VIN", "IBIAS", "BP", "BPC", "BNC", "GATE", "SS", "VSS"},
}


def sizes_copy(tmp_path, edit=None):
    """The committed sizes.json, edited by edit(data), written under tmp_path."""
    data = json.loads(open("netlist/sky130/sizes.json").read())
    if edit:
        edit(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def texts(path, cell):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = set()
    for key, ld in LAYERS.items():
        if key.endswith("_label"):
            index = layout.find_layer(*ld)
            if index is not None:
                found |= {s.text.string for s in top.shapes(index).each(kdb.Shapes.STexts)}
    return found


def test_every_cell_is_drawn_with_its_ports(tmp_path):
    print("building every laid-out cell with Magic and klayout.db")
    out = build("sky130", sizes_copy(tmp_path), tmp_path / "build")
    assert list(out) == list(CELLS) == list(PORTS)
    for cell, (path, figures) in out.items():
        assert path == tmp_path / "build" / "gds" / "sky130" / f"{cell}.gds"
        assert texts(path, cell) == PORTS[cell], cell
        assert figures["size_um"][0] > 0 and figures["size_um"][1] > 0


def test_bias_rows_end_in_dummies_of_their_neighbours(tmp_path):
    out = build("sky130", sizes_copy(tmp_path), tmp_path / "build", cells=["ldo_bias"])
    path, figures = out["ldo_bias"]
    assert (figures["transistors"], figures["dummies"]) == (10, 4)
    layout = kdb.Layout()
    layout.read(str(path))
    placed = [inst.cell.name for inst in layout.cell("ldo_bias").each_inst()]
    # Each dummy is one finger, drawn from the device beside it.
    for dummy, like in (("DPL", "MP0"), ("DPR", "MPH"), ("DNL", "MN0"), ("DNR", "MN3")):
        assert placed.count(f"ldo_bias_{dummy}") == 1
        box = layout.cell(f"ldo_bias_{dummy}").dbbox()
        assert box.height() == pytest.approx(layout.cell(f"ldo_bias_{like}").dbbox().height())


def mim_units(path, cell):
    """The capm rectangles under the top cell, one a MIM unit."""
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*LAYERS["capm"])
    return kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged().count()


def test_divider_interleaves_with_end_dummies(tmp_path):
    out = build("sky130", sizes_copy(tmp_path), tmp_path / "build", cells=["ldo_div"])
    assert out["ldo_div"][1]["order"] == "D R1 R2 R1 R1 R2 R1 R1 R2 R1 D"


def test_divider_draws_its_lead_capacitor(tmp_path):
    out = build("sky130", sizes_copy(tmp_path), tmp_path / "build", cells=["ldo_div"])
    path, figures = out["ldo_div"]
    units = json.loads(open("netlist/sky130/sizes.json").read())["cells"]["ldo_div"]["CFF"]["units"]
    assert figures["cff_units"] == units == mim_units(path, "ldo_div")
    # R1's 6 units end FB on the bottom channel with SENSE, so FB's bar faces it and SENSE's comes round.
    assert figures["cff_bars"] == {"SENSE": "top", "FB": "bottom"}
    assert texts(path, "ldo_div") == PORTS["ldo_div"]


@pytest.mark.parametrize("r1, cff, columns_rows, bars", [
    (6, 2, (1, 2), {"SENSE": "top", "FB": "bottom"}),
    (7, 2, (1, 2), {"SENSE": "bottom", "FB": "top"}),
    (7, 3, (1, 3), {"SENSE": "bottom", "FB": "top"}),
])
def test_divider_draws_any_count_of_lead_units(tmp_path, r1, cff, columns_rows, bars):
    def edit(d):
        d["cells"]["ldo_div"]["R1"]["units"] = r1
        d["cells"]["ldo_div"]["CFF"]["units"] = cff
    out = build("sky130", sizes_copy(tmp_path, edit), tmp_path / "build", cells=["ldo_div"])
    path, figures = out["ldo_div"]
    assert figures["cff_units"] == cff == mim_units(path, "ldo_div")
    assert (figures["cff_columns"], figures["cff_rows"]) == columns_rows
    # With R1 odd, FB ends on the top channel and each bar faces its own net's channel.
    assert figures["cff_bars"] == bars
    assert texts(path, "ldo_div") == PORTS["ldo_div"]


def no_gds(tmp_path):
    return not (tmp_path / "build" / "gds").exists() or not list((tmp_path / "build" / "gds").rglob("*.gds"))


BAD_SIZES = [
    (lambda d: d["cells"]["ldo_div"].pop("CFF"), r"missing key 'cells\.ldo_div\.CFF'"),
    (lambda d: d["cells"]["ldo_div"]["CFF"].update(units=0), r"key 'cells\.ldo_div\.CFF\.units' is 0"),
    (lambda d: d["cells"].pop("ldo_div"), r"missing key 'cells\.ldo_div'"),
    (lambda d: d["cells"]["ldo_cload"]["CL"].update(units=0), r"key 'cells\.ldo_cload\.CL\.units' is 0"),
]


@pytest.mark.parametrize("edit, message", BAD_SIZES,
                         ids=["no lead capacitor", "lead capacitor of 0 units", "no divider", "C_L of 0 units"])
def test_bad_sizes_stop_before_drawing_naming_the_key(tmp_path, edit, message):
    sizes = sizes_copy(tmp_path, edit)
    with pytest.raises(PrasizeError, match=rf"{sizes}: {message}"):
        build("sky130", sizes, tmp_path / "build")
    assert no_gds(tmp_path)


def test_unit_the_generator_refuses_leaves_no_gds(tmp_path):
    # A MIM unit of 40 um: the generator draws 30 um at most.
    print("running Magic on a MIM unit the generator refuses")
    sizes = sizes_copy(tmp_path, lambda d: d["cells"]["ldo_cload"]["CL"].update(w_um=40.0))
    with pytest.raises(PrasizeError, match=rf"{sizes}: key 'cells\.ldo_cload\.CL\.w_um' gives the generator w 40"):
        build("sky130", sizes, tmp_path / "build")
    assert no_gds(tmp_path)


def test_failed_build_keeps_the_cells_already_there(tmp_path):
    good = build("sky130", sizes_copy(tmp_path), tmp_path / "build", cells=["ldo_div"])
    before = good["ldo_div"][0].read_bytes()
    sizes = sizes_copy(tmp_path, lambda d: d["cells"]["ldo_cload"]["CL"].update(w_um=40.0))
    with pytest.raises(PrasizeError):
        build("sky130", sizes, tmp_path / "build")
    gds = tmp_path / "build" / "gds" / "sky130"
    assert sorted(p.name for p in gds.iterdir()) == ["ldo_div.gds"]
    assert (gds / "ldo_div.gds").read_bytes() == before


def test_unknown_cell_is_named(tmp_path):
    with pytest.raises(PrasizeError, match="no layout code for cell 'ldo_nothing'"):
        build("sky130", sizes_copy(tmp_path), tmp_path / "build", cells=["ldo_nothing"])


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(PrasizeError, match="no kit file for 'nokit'"):
        build("nokit", None, tmp_path / "build")


def test_sizes_json_of_another_kit_stops(tmp_path):
    sizes = sizes_copy(tmp_path, lambda d: d.update(kit="nokit"))
    with pytest.raises(PrasizeError, match=r"sizes\.json: key 'kit' is 'nokit', expected 'sky130'"):
        build("sky130", sizes, tmp_path / "build")


def test_missing_sizes_json_names_the_file(tmp_path):
    with pytest.raises(PrasizeError, match=rf"{tmp_path / 'sizes.json'}: sizes not found"):
        build("sky130", tmp_path / "sizes.json", tmp_path / "build")


def test_garbled_sizes_json_names_the_file(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text('{"kit": "sky130", ')
    with pytest.raises(PrasizeError, match=rf"{sizes}: not readable JSON"):
        build("sky130", sizes, tmp_path / "build")


def test_missing_magic_stops_with_no_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(PrasizeError, match="Magic not found on PATH"):
        build("sky130", sizes_copy(tmp_path), tmp_path / "build")
    assert no_gds(tmp_path)
