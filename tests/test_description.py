"""Design description"""

import re
from pathlib import Path

import pytest

from prasize.cli import main
from prasize.design.description import kit_section, load_description
from prasize.errors import PrasizeError
from prasize.kits import load_kit

DESC = Path("designs/ldo.toml")
# The whole [kit.sky130] section with its unit lengths, up to [kit.sg13g2]
KIT_SKY130 = re.search(r"^\[kit\.sky130\]\n.*?(?=^\[kit\.sg13g2\])", DESC.read_text(), re.M | re.S)[0]
UNIT_LENGTHS = {"divider": 42.0, "rc1": 38.85, "rc2": 2.525, "cascode": 72.95, "startup": 184.25,
                "replica": 184.25, "a2": 184.25}


def _variant(tmp_path, *edits) -> Path:
    """The committed description with each (old, new) edit made once."""
    text = DESC.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "ldo.toml"
    path.write_text(text)
    return path


def _size_with(tmp_path, design: Path, capsys) -> str:
    """Run the sizer on a description into empty folders; return its error and check nothing was written."""
    out, build = tmp_path / "out", tmp_path / "build"
    out.mkdir()
    build.mkdir()
    status = main(["size", "--kit", "sky130", "--design", str(design), "--out", str(out), "--build", str(build)])
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 1
    assert list(out.rglob("*")) == [] and list(build.rglob("*")) == []
    return error


# ---- the committed description --------------------------------------------------------------

def test_committed_description_loads():
    desc = load_description(DESC)
    assert desc["_path"] == str(DESC)
    assert desc["comp"]["mp2"] == {"fingers": 2, "l_um": 0.5}
    assert isinstance(desc["comp"]["mp2"]["fingers"], int)
    assert desc["ea"]["floor_current_fraction"] == 0.9
    assert kit_section(desc, load_kit("sky130")) == {"vout_v": 1.8, "vref_v": 0.6, "resistor_unit_l_um": UNIT_LENGTHS}


def test_whole_number_where_a_float_goes_becomes_a_float(tmp_path):
    desc = load_description(_variant(tmp_path, ("cc_pf = 3.75", "cc_pf = 4")))
    assert desc["comp"]["cc_pf"] == 4.0 and isinstance(desc["comp"]["cc_pf"], float)


# ---- bad keys -------------------------------------------------------------------------------

BAD_KEYS = [
    ("missing key", ("cc_pf = 3.75\n", ""), "missing key 'comp.cc_pf'"),
    ("missing lead", ("cff_lead = 1.7\n", ""), "missing key 'divider.cff_lead'"),
    ("misspelt key", ("cc_pf = 3.75", "cc_pff = 3.75"), "unknown key 'comp.cc_pff'"),
    ("misspelt inline key", ("mp2 = { fingers = 2,", "mp2 = { finger = 2,"), "unknown key 'comp.mp2.finger'"),
    ("misspelt table", ("[comp]", "[compp]"), "unknown table 'compp'"),
    ("missing table", ("[cload]\nc_pf = 100.0\nunit_um = 30.0\n", ""), "missing table 'cload'"),
    ("key not a table", ("rc2 = { kohm = 8.0 }", "rc2 = 3.0"), "key 'comp.rc2' is not a table"),
    ("string for a number", ("cc_pf = 3.75", 'cc_pf = "3.75"'), "key 'comp.cc_pf' is '3.75', expected a number"),
    ("boolean for a number", ("cc_pf = 3.75", "cc_pf = true"), "key 'comp.cc_pf' is True, expected a number"),
    ("float for a whole number", ("mp2 = { fingers = 2,", "mp2 = { fingers = 2.5,"),
     "key 'comp.mp2.fingers' is 2.5, expected a whole number"),
    ("number for a name", ('role = "hv_pmos"', "role = 3"), "key 'pass.role' is 3, expected a name"),
    ("empty name", ('role = "hv_pmos"', 'role = ""'), "key 'pass.role' is '', expected a name"),
    ("not a number", ("cc_pf = 3.75", "cc_pf = nan"), "key 'comp.cc_pf' is nan, out of range"),
    ("above the range", ("floor_current_fraction = 0.9", "floor_current_fraction = 0.991"),
     "key 'ea.floor_current_fraction' is 0.991, out of range (0.5 to 0.99)"),
    ("below the range", ("floor_current_fraction = 0.9", "floor_current_fraction = 0.499"),
     "key 'ea.floor_current_fraction' is 0.499, out of range (0.5 to 0.99)"),
    ("whole number below the range", ("mp2 = { fingers = 2,", "mp2 = { fingers = 0,"),
     "key 'comp.mp2.fingers' is 0, out of range (1 to 500)"),
    ("kit key out of range", ("vout_v = 1.8", "vout_v = 5.01"), "key 'kit.sky130.vout_v' is 5.01, out of range"),
    ("kit key missing", ("vref_v = 0.6\n", ""), "missing key 'kit.sky130.vref_v'"),
    ("kit not a table", ("[kit.sg13g2]\n", "[kit]\nsg13g2 = 1\n"), "key 'kit.sg13g2' is not a table"),
    ("no kit at all", (KIT_SKY130 + "[kit.sg13g2]\n", ""), "missing table 'kit'"),
    ("unit length above the range", ("rc2 = 2.525", "rc2 = 200.01"),
     "key 'kit.sky130.resistor_unit_l_um.rc2' is 200.01, out of range (0.5 to 200)"),
    ("unit length below the range", ("rc2 = 2.525", "rc2 = 0.49"),
     "key 'kit.sky130.resistor_unit_l_um.rc2' is 0.49, out of range (0.5 to 200)"),
    ("unit length missing", ("a2 = 184.25\n", ""), "missing key 'kit.sky130.resistor_unit_l_um.a2'"),
    ("unit length misspelt", ("a2 = 184.25", "a3 = 184.25"), "unknown key 'kit.sky130.resistor_unit_l_um.a3'"),
    ("unit length left among the kit-neutral keys", ("current_ua = 5.0\n", "current_ua = 5.0\nunit_l_um = 38.85\n"),
     "unknown key 'divider.unit_l_um'"),
]


@pytest.mark.parametrize("edit, message", [case[1:] for case in BAD_KEYS], ids=[case[0] for case in BAD_KEYS])
def test_bad_key_stops_naming_it(tmp_path, edit, message):
    path = _variant(tmp_path, edit)
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: {message}")):
        load_description(path)


@pytest.mark.parametrize("value", ["0.99", "0.5"])
def test_range_ends_pass(tmp_path, value):
    desc = load_description(_variant(tmp_path, ("floor_current_fraction = 0.9", f"floor_current_fraction = {value}")))
    assert desc["ea"]["floor_current_fraction"] == float(value)


def test_unreadable_toml_stops(tmp_path):
    path = _variant(tmp_path, ("cc_pf = 3.75", "cc_pf = = 3.75"))
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: not readable TOML")):
        load_description(path)


def test_missing_file_stops(tmp_path):
    path = tmp_path / "nothere.toml"
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: design description not found")):
        load_description(path)


@pytest.mark.parametrize("edit, message", [
    (("cc_pf = 3.75\n", ""), "missing key 'comp.cc_pf'"),
    (("cc_pf = 3.75", "cc_pff = 3.75"), "unknown key 'comp.cc_pff'"),
    (("floor_current_fraction = 0.9", "floor_current_fraction = 0.991"), "key 'ea.floor_current_fraction' is 0.991"),
    (("mp2 = { fingers = 2,", "mp2 = { fingers = 2.5,"), "key 'comp.mp2.fingers' is 2.5"),
    ((KIT_SKY130, ""), "missing table 'kit.sky130'"),
    (("vref_v = 0.6", "vref_v = 1.8"), "key 'kit.sky130.vref_v' is 1.8, not below vout_v 1.8"),
], ids=["missing", "misspelt", "range", "whole", "no kit", "vref"])
def test_sizer_stops_on_a_bad_description_and_writes_nothing(tmp_path, capsys, edit, message):
    error = _size_with(tmp_path, _variant(tmp_path, edit), capsys)
    assert f"prasize size: error: {tmp_path / 'ldo.toml'}: {message}" in error


def test_sizer_stops_on_a_missing_description_and_writes_nothing(tmp_path, capsys):
    error = _size_with(tmp_path, tmp_path / "nothere.toml", capsys)
    assert "design description not found" in error


def test_sizer_stopped_by_the_description_leaves_no_old_result(tmp_path, capsys):
    old = tmp_path / "out" / "netlist" / "sky130" / "sizes.json"
    old.parent.mkdir(parents=True)
    old.write_text("{}\n")
    design = _variant(tmp_path, ("cc_pf = 3.75\n", ""))
    status = main(["size", "--kit", "sky130", "--design", str(design), "--out", str(tmp_path / "out"),
                   "--build", str(tmp_path / "build")])
    assert status == 1
    assert not old.exists()


# ---- kit sections ---------------------------------------------------------------------------

def test_missing_kit_section_names_it_and_the_kits_present(tmp_path):
    path = _variant(tmp_path, (KIT_SKY130, ""))
    desc = load_description(path)
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: missing table 'kit.sky130'; kits described: sg13g2")):
        kit_section(desc, load_kit("sky130"))


def test_empty_kit_section_loads_but_cannot_be_sized():
    desc = load_description(DESC)
    assert desc["kit"]["sg13g2"] == {}
    with pytest.raises(PrasizeError, match=re.escape(f"{DESC}: table 'kit.sg13g2' is empty")):
        kit_section(desc, load_kit("sg13g2"))


@pytest.mark.parametrize("vref, fails", [("1.8", True), ("2.5", True), ("1.79", False)])
def test_vref_must_lie_below_vout(tmp_path, vref, fails):
    path = _variant(tmp_path, ("vref_v = 0.6", f"vref_v = {vref}"))
    desc = load_description(path)
    if fails:
        with pytest.raises(PrasizeError, match=re.escape(f"key 'kit.sky130.vref_v' is {vref}, not below vout_v 1.8")):
            kit_section(desc, load_kit("sky130"))
    else:
        assert kit_section(desc, load_kit("sky130"))["vref_v"] == 1.79
