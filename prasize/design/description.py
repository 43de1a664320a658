"""Design description"""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

from prasize.errors import PrasizeError

DEFAULT = Path("designs/ldo.toml")

# Each key's type and range, as (kind, least, greatest); a table is a nested dict.
# A key not listed here is a misspelling and stops the read.
GM_ID_CHOICE = {"gm_id": (float, 3.0, 25.0), "l_um": (float, 0.1, 20.0)}
FINGER_CHOICE = {"fingers": (int, 1, 500), "l_um": (float, 0.1, 20.0)}
SCHEMA = {
    "bias": {
        "ibias_ua": (float, 0.1, 10.0),
        "n_mirror": {"l_um": (float, 0.1, 20.0), "diode_fingers": (int, 1, 50)},
        "p_mirror": {"l_um": (float, 0.1, 20.0), "diode_fingers": (int, 1, 50)},
        "branch_ua": (float, 0.1, 10.0),
        "cascode_margin_v": (float, 0.0, 0.5),
        "startup": {"hold_fingers": (int, 1, 50), "hold_l_um": (float, 0.1, 20.0),
                    "pull_down_kohm": (float, 10.0, 1e5)},
        "soft_start": {"source_fingers": (int, 1, 50), "source_l_um": (float, 0.1, 20.0),
                       "cap_pf": (float, 0.1, 100.0), "pull_down_kohm": (float, 10.0, 1e5)},
    },
    "ea": {
        "tail_ua": (float, 0.5, 100.0),
        "fold_ua": (float, 0.5, 100.0),
        "pair": GM_ID_CHOICE,
        "top": GM_ID_CHOICE,
        "top_cascode": GM_ID_CHOICE,
        "sink_cascode": GM_ID_CHOICE,
        "floor_current_fraction": (float, 0.5, 0.99),
        "soft_start_l_um": (float, 0.1, 20.0),
    },
    "pass": {
        "role": (str, None, None),
        "l_um": (float, 0.1, 20.0),
        "dropout_margin_v": (float, 0.0, 0.1),
        "metal_drop_v": (float, 0.0, 0.1),
        "max_fingers": (int, 1, 2000),
    },
    "divider": {"current_ua": (float, 0.5, 100.0), "cff_lead": (float, 0.1, 100.0), "cff_unit_um": (float, 2.0, 30.0)},
    "comp": {
        "cc_pf": (float, 0.1, 100.0),
        "rc1": {"kohm": (float, 0.1, 1e4)},
        "rc2": {"kohm": (float, 0.1, 1e4)},
        "cc_unit_um": (float, 2.0, 30.0),
        "mp2": FINGER_CHOICE,
        "lhp_margin": (float, 1.0, 10.0),
    },
    "ctrl": {
        "replica_ratio": (int, 1, 1000),
        "a1_current_share": (float, 0.05, 1.0),
        "a1_gain_min": (float, 1.0, 1e7),
        "replica_cc_pf": (float, 0.05, 50.0),
        "replica_rc_kohm": (float, 1.0, 1e4),
        "replica_cc_unit_um": (float, 2.0, 30.0),
        "a2_tail_ua": (float, 0.1, 20.0),
        "a2_pair": FINGER_CHOICE,
        "a2_mirror": FINGER_CHOICE,
        "a2_degeneration_kohm": (float, 1.0, 1e4),
        "a2_gain": (float, 0.5, 100.0),
    },
    "cload": {"c_pf": (float, 1.0, 1000.0), "unit_um": (float, 2.0, 30.0)},
    "budget": {
        "iq_max_ua": (float, 1.0, 1000.0),
        "iq_margin_ua": (float, 0.0, 100.0),
        "iq_ea_ua": (float, 0.0, 1000.0),
        "iq_ctrl_ua": (float, 0.0, 1000.0),
        "iq_divider_ua": (float, 0.0, 1000.0),
        "iq_bias_ua": (float, 0.0, 1000.0),
        "soft_start_margin_v": (float, 0.0, 2.0),
        "headroom_vin_v": (float, 0.5, 10.0),
        "mp2_vin_v": (float, 0.5, 10.0),
        "mp2_corner": (str, None, None),
        "pm_target_deg": (float, 1.0, 90.0),
        "noise_max_uvrms": (float, 1.0, 1000.0),
    },
}
# Resistor units are the kit's, so their lengths sit in [kit.NAME].
UNIT_LENGTH = (float, 0.5, 200.0)
RESISTOR_UNITS = ("divider", "rc1", "rc2", "replica", "a2", "startup", "cascode")
KIT_SCHEMA = {
    "vout_v": (float, 0.3, 5.0),
    "vref_v": (float, 0.1, 5.0),
    "resistor_unit_l_um": {name: UNIT_LENGTH for name in RESISTOR_UNITS},
}


def _check_value(value, rule: tuple, key: str, path: Path):
    kind, least, greatest = rule
    if kind is str:
        if not isinstance(value, str) or not value:
            raise PrasizeError(f"{path}: key '{key}' is {value!r}, expected a name")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrasizeError(f"{path}: key '{key}' is {value!r}, expected a number")
    if kind is int and not isinstance(value, int):
        raise PrasizeError(f"{path}: key '{key}' is {value!r}, expected a whole number")
    if not math.isfinite(value) or not least <= value <= greatest:
        raise PrasizeError(f"{path}: key '{key}' is {value!r}, out of range ({least:g} to {greatest:g})")
    return kind(value)


def _check_table(table, schema: dict, where: str, path: Path) -> dict:
    if not isinstance(table, dict):
        raise PrasizeError(f"{path}: key '{where}' is not a table")
    for key in table:
        if key not in schema:
            raise PrasizeError(f"{path}: unknown key '{where}.{key}'; expected one of {', '.join(schema)}")
    out = {}
    for key, rule in schema.items():
        dotted = f"{where}.{key}"
        if key not in table:
            raise PrasizeError(f"{path}: missing key '{dotted}'")
        if isinstance(rule, dict):
            out[key] = _check_table(table[key], rule, dotted, path)
        else:
            out[key] = _check_value(table[key], rule, dotted, path)
    return out


def load_description(path: Path | str = DEFAULT) -> dict:
    """Read and check the description; a missing, misspelt or out-of-range key stops it."""
    path = Path(path)
    if not path.is_file():
        raise PrasizeError(f"{path}: design description not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise PrasizeError(f"{path}: not readable TOML: {exc}") from exc
    for key in data:
        if key not in SCHEMA and key != "kit":
            raise PrasizeError(f"{path}: unknown table '{key}'; expected one of {', '.join([*SCHEMA, 'kit'])}")
    out = {}
    for key, schema in SCHEMA.items():
        if key not in data:
            raise PrasizeError(f"{path}: missing table '{key}'")
        out[key] = _check_table(data[key], schema, key, path)
    kits = data.get("kit")
    if not isinstance(kits, dict) or not kits:
        raise PrasizeError(f"{path}: missing table 'kit' (one [kit.NAME] per kit)")
    out["kit"] = {}
    for name, table in kits.items():
        if not isinstance(table, dict):
            raise PrasizeError(f"{path}: key 'kit.{name}' is not a table")
        # A kit section may stay empty until that kit is designed; kit_section refuses to size it.
        out["kit"][name] = _check_table(table, KIT_SCHEMA, f"kit.{name}", path) if table else {}
    out["_path"] = str(path)
    return out


def kit_section(desc: dict, kit: dict) -> dict:
    """The description's [kit.NAME] table for this kit; an absent or empty one is an error."""
    name = kit["name"]
    table = desc["kit"].get(name)
    if table is None:
        raise PrasizeError(
            f"{desc['_path']}: missing table 'kit.{name}'; kits described: {', '.join(sorted(desc['kit']))}")
    if not table:
        raise PrasizeError(f"{desc['_path']}: table 'kit.{name}' is empty; that kit is not described yet")
    if table["vref_v"] >= table["vout_v"]:
        raise PrasizeError(f"{desc['_path']}: key 'kit.{name}.vref_v' is {table['vref_v']:g}, "
                           f"not below vout_v {table['vout_v']:g}")
    return table
