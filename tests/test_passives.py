"""Resistor and capacitor values by corner"""

import copy
import os
import re
import time
from pathlib import Path

import pytest

from prasize import limits as lim
from prasize import spice
from prasize.design import passives
from prasize.errors import PrasizeError
from prasize.kits import load_kit

LIMITS = Path("signoff/ldo_sky130.limits.toml")
LOG = Path("run/ngspice.log")
CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {
    "r_unit": {"kind": "resistor", "model": RESISTOR, "l_um": 35.0},
    "c_unit": {"kind": "capacitor", "model": CAPACITOR, "l_um": 30.0, "w_um": 30.0},
}


def _kit_parameter(file: str, name: str) -> float:
    """A parameter of the kit's corner files, {nominal+corner_factor*shift} at corner_factor 1."""
    text = (CONTINUOUS / file).read_text()
    match = re.search(rf"^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
    assert match, f"{file}: no parameter {name}"
    return float(match[1]) + float(match[2])


def _model_parameter(name: str) -> float:
    """A plain .param of models_resistors.spice."""
    text = (CONTINUOUS / "models_resistors.spice").read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    assert match, f"models_resistors.spice: no parameter {name}"
    return float(match[1])


def _resistor_by_hand(res: str, temp: float) -> float:
    """res_high_po of W 0.35 um, L 35 um at process tt, as models_resistors.spice writes it.

    One head of rhead_ps ohm a square, flat over temperature, and a body of the sheet resistance with the
    generic poly body's tc1 and tc2 from 30 C.
    """
    w, l = 0.35, 35.0
    sheet = _kit_parameter(f"parameters_res_{res}.spice", "sw_sky130_fd_pr__res_high_po_rs")
    head_factor = _kit_parameter(f"parameters_res_{res}.spice", "sw_poly_head_res")
    polycd = _kit_parameter("parameters_fet_tt.spice", "sw_polycd")
    tc1 = _model_parameter("tc1sky130_fd_pr__res_generic_pobody")
    tc2 = _model_parameter("tc2sky130_fd_pr__res_generic_pobody")
    weff = w + (-0.001 + polycd * 2e6) - 0.0672 * max(0.69 - w, 0) + 2 * polycd
    head = 345.8312 * head_factor / (weff + 0.1558)
    rise = temp - 30.0
    body = sheet * (l + 0.247) / weff * (1 + tc1 * rise + tc2 * rise ** 2)
    return head + body


def _capacitor_by_hand(cap: str) -> float:
    """cap_mim_m3_1 of 30 x 30 um, as models_capacitors.spice writes it."""
    area = _kit_parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_ca")
    grow_um = _kit_parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_dw") * 1e6
    return area * (30.0 + grow_um) * (30.0 + grow_um)


def _log(names: dict[str, str]) -> str:
    lines = ["Circuit: * passive units", "results begin", *(f"{k} = {v}" for k, v in names.items()), "results end"]
    return "\n".join(lines) + "\n"


# ---- model lines ---------------------------------------------------------------------------------

def test_model_lines_swap_the_passive_corner_into_the_section():
    print("model lines: sky130 ss at res high, cap high")
    lines = spice.model_lines(load_kit("sky130"), "ss", "high", "high")
    text = "\n".join(lines)
    assert any(line.startswith(".include") and line.endswith('/continuous/parameters_res_high.spice"') for line in lines)
    assert any(line.startswith(".include") and line.endswith('/continuous/parameters_cap_high.spice"') for line in lines)
    assert any(line.endswith('/rescap/res_high__cap_high.spice"') for line in lines)
    assert any(line.endswith('/continuous/parameters_fet_ss.spice"') for line in lines)
    assert "res_nom" not in text and "cap_nom" not in text and "typical" not in text
    assert all(Path(line.split()[1].strip('"')).is_absolute() for line in lines if line.startswith(".include"))


def test_model_lines_at_typical_load_the_section_as_it_is():
    print("model lines: sky130 and sg13g2 at typical")
    lines = spice.model_lines(load_kit("sky130"), "tt")
    assert lines == ['.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt']
    lines = spice.model_lines(load_kit("sg13g2"), "ss")
    assert lines == ['.lib "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_ss']


def test_model_lines_refuse_a_missing_section_or_corner():
    print("model lines: garbled section, unknown process, mixed passive corner")
    kit = copy.deepcopy(load_kit("sky130"))
    kit["model_sections"]["ss"] = "ss_garbled"
    with pytest.raises(PrasizeError, match="no section 'ss_garbled'"):
        spice.model_lines(kit, "ss")
    with pytest.raises(PrasizeError, match="no section for process 'xx'"):
        spice.model_lines(load_kit("sky130"), "xx", "high", "high")
    with pytest.raises(PrasizeError, match="res_high__cap_typical.spice.*no such file"):
        spice.model_lines(load_kit("sky130"), "ss", "high", "typ")
    with pytest.raises(PrasizeError, match="res corner 'High' is not a corner name"):
        spice.model_lines(load_kit("sky130"), "ss", "High", "high")


def test_model_lines_refuse_sg13g2_passive_corners():
    print("model lines: sg13g2 at res high")
    with pytest.raises(PrasizeError, match="kit sg13g2: res and cap corners other than typ are not supported yet"):
        spice.model_lines(load_kit("sg13g2"), "ss", "high", "high")


def test_model_lines_refuse_a_kit_without_its_library():
    print("model lines: kit nokit")
    kit = {"name": "nokit", "_path": "prasize/kits/nokit.toml", "model_lib": "$PDK_ROOT/nokit/models.lib",
           "model_sections": {"tt": "tt"}}
    with pytest.raises(PrasizeError, match="nokit.toml: key 'model_lib' is '/opt/pdk/nokit/models.lib', no such file"):
        spice.model_lines(kit, "tt")
    with pytest.raises(PrasizeError, match="nokit.toml: missing key 'model_lib' or 'model_sections'"):
        spice.model_lines({"name": "nokit", "_path": "prasize/kits/nokit.toml"}, "tt")


# ---- the limits file's passive corners -----------------------------------------------------------

def test_limits_corners_carry_res_and_cap():
    print("limits: res and cap of each corner")
    found = lim.corners(lim.read_limits(LIMITS), LIMITS)
    assert [(c.name, c.res, c.cap) for c in found] == [
        ("tt", "typ", "typ"), ("ss_hot", "high", "high"), ("ff_cold", "low", "low"),
        ("sf_hot", "high", "high"), ("fs_cold", "low", "low")]
    garbled = lim.read_limits(LIMITS)
    garbled["corner"][1]["res"] = 3
    with pytest.raises(PrasizeError, match=r"key 'corner\[1\].res' is 3"):
        lim.corners(garbled, LIMITS)


# ---- ngspice values against the model cards ------------------------------------------------------

def test_values_match_the_model_cards_and_follow_the_corner(tmp_path):
    corners = [lim.Corner("tt", "tt", 27.0), lim.Corner("tt_high", "tt", 27.0, "high", "high"),
               lim.Corner("tt_low", "tt", 27.0, "low", "low"), lim.Corner("tt_hot", "tt", 125.0)]
    start = time.monotonic()
    values = passives.passive_values(load_kit("sky130"), corners, UNITS, tmp_path, jobs=1)
    print(f"passives: four corners in {time.monotonic() - start:.1f} s")

    by_hand = _resistor_by_hand("nom", 27.0)
    measured = values["tt"]["r_unit"]
    print(f"r_unit at tt: {measured:.6g} ohm, by hand {by_hand:.6g} ohm")
    assert measured == pytest.approx(by_hand, rel=1e-4)
    assert values["tt_high"]["r_unit"] == pytest.approx(_resistor_by_hand("high", 27.0), rel=1e-4)
    assert values["tt_low"]["r_unit"] == pytest.approx(_resistor_by_hand("low", 27.0), rel=1e-4)

    # Check that ngspice applies the body's tempco, about 6% from 27 to 125 C
    hot = values["tt_hot"]["r_unit"]
    print(f"r_unit at 125 C: {hot:.6g} ohm, by hand {_resistor_by_hand('nom', 125.0):.6g} ohm")
    assert hot == pytest.approx(_resistor_by_hand("nom", 125.0), rel=1e-4)
    assert hot / measured - 1 == pytest.approx(0.060, abs=0.003)

    capacitance = _capacitor_by_hand("nom")
    print(f"c_unit at tt: {values['tt']['c_unit']:.6g} F, by hand {capacitance:.6g} F")
    assert values["tt"]["c_unit"] == pytest.approx(capacitance, rel=1e-4)
    assert values["tt_high"]["c_unit"] == pytest.approx(_capacitor_by_hand("high"), rel=1e-4)

    print(f"r_unit at res high {values['tt_high']['r_unit']:.6g}, low {values['tt_low']['r_unit']:.6g} ohm")
    assert values["tt_high"]["r_unit"] > values["tt"]["r_unit"] > values["tt_low"]["r_unit"]
    assert values["tt_high"]["c_unit"] > values["tt"]["c_unit"] > values["tt_low"]["c_unit"]


def test_failed_run_names_its_log(tmp_path):
    print("passives: a unit of an unknown model")
    units = {"r_unit": {"kind": "resistor", "model": "nokit_resistor", "l_um": 35.0}}
    corner = lim.Corner("tt_high", "tt", 27.0, "high", "high")
    with pytest.raises(PrasizeError, match=r"passives/sky130/tt_high/ngspice.log"):
        passives.passive_values(load_kit("sky130"), [corner], units, tmp_path, jobs=1)


# ---- garbled output and units --------------------------------------------------------------------

def test_read_values_takes_positive_values():
    print("read values: least positive value")
    values = passives.read_values(_log({"r_unit": "2.5e+05", "c_unit": "1e-300"}), LOG, ("r_unit", "c_unit"))
    assert values == {"r_unit": 2.5e5, "c_unit": 1e-300}


@pytest.mark.parametrize("printed, message", [
    ({"r_unit": "2.5e+05"}, "missing line.*c_unit"),
    ({"r_unit": "2.5e+05", "c_unit": "nan"}, "'c_unit' is nan, not a finite number"),
    ({"r_unit": "-2.5e+05", "c_unit": "1.8e-12"}, "'r_unit' is -250000, expected a positive value"),
    ({"r_unit": "2.5e+05", "c_unit": "0"}, "'c_unit' is 0, expected a positive value"),
    ({"r_unit": "2.5e+05", "c_unit": "1.8e-12pF"}, "unparsed line"),
])
def test_read_values_refuse_garbled_output(printed, message):
    print(f"read values: {printed}")
    with pytest.raises(PrasizeError, match=f"{re.escape(str(LOG))}: {message}"):
        passives.read_values(_log(printed), LOG, ("r_unit", "c_unit"))


def test_read_values_refuse_an_unfinished_run():
    print("read values: no results block")
    with pytest.raises(PrasizeError, match="no 'results begin'"):
        passives.read_values("Circuit: * passive units\nError: unknown subckt\n", LOG, ("r_unit",))


@pytest.mark.parametrize("units, message", [
    ({}, "no passive units"),
    ({"R1": UNITS["r_unit"]}, "'R1': a name is lower-case"),
    ({"r": {"kind": "inductor", "model": RESISTOR, "l_um": 1.0}}, "kind is 'inductor'"),
    ({"r": {"kind": "resistor", "model": RESISTOR, "l_um": 0}}, "l_um is 0, expected a positive length"),
    ({"r": {"kind": "resistor", "model": RESISTOR, "l_um": 1.0, "w_um": 0.35}}, "takes no w_um"),
    ({"c": {"kind": "capacitor", "model": CAPACITOR, "l_um": 30.0}}, "w_um is None"),
    ({"c": {"kind": "capacitor", "model": "bad model", "l_um": 30.0, "w_um": 30.0}}, "model is 'bad model'"),
])
def test_garbled_units_fail(units, message):
    print(f"units: {message}")
    with pytest.raises(PrasizeError, match=message):
        passives.checked_units(units)


def test_least_positive_length_passes():
    print("units: least positive length")
    resistors, capacitors = passives.checked_units({"r": {"kind": "resistor", "model": RESISTOR, "l_um": 1e-9}})
    assert resistors == [{"name": "r", "model": RESISTOR, "l": "1e-09"}] and capacitors == []
