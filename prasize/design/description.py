"""Design description"""

from __future__ import annotations

import tomllib
from pathlib import Path

from prasize.errors import PrasizeError

DEFAULT = Path("designs/ldo.toml")

# key -> type, for the kit-neutral tables.
PASS_KEYS = {
    "role": str,
    "l_um": float,
    "finger_w_um": float,
    "gate_floor_v": float,
    "metal_drop_v": float,
    "divider_current_a": float,
}
# key -> type, for each [kit.NAME] table.
KIT_KEYS = {
    "vout_v": float,
    "pass_fingers": int,
}


def _check(table: dict, keys: dict, where: str, path: Path) -> None:
    for key, kind in keys.items():
        if key not in table:
            raise PrasizeError(f"{path}: missing key '{where}.{key}'")
        value = table[key]
        ok = isinstance(value, kind) and not isinstance(value, bool)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            ok = True
        if not ok:
            raise PrasizeError(
                f"{path}: key '{where}.{key}' is {value!r}, expected {kind.__name__}")
        if kind in (int, float) and value <= 0:
            raise PrasizeError(f"{path}: key '{where}.{key}' is {value!r}, expected a positive number")


def load_description(path: Path | str = DEFAULT) -> dict:
    """Read and check the description; return it as a dict."""
    path = Path(path)
    if not path.is_file():
        raise PrasizeError(f"{path}: design description not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise PrasizeError(f"{path}: not readable TOML: {exc}") from exc
    if not isinstance(data.get("pass"), dict):
        raise PrasizeError(f"{path}: missing table 'pass'")
    _check(data["pass"], PASS_KEYS, "pass", path)
    kits = data.get("kit")
    if not isinstance(kits, dict) or not kits:
        raise PrasizeError(f"{path}: missing table 'kit' (one [kit.NAME] per kit)")
    for name, table in kits.items():
        if not isinstance(table, dict):
            raise PrasizeError(f"{path}: key 'kit.{name}' is not a table")
        _check(table, KIT_KEYS, f"kit.{name}", path)
    data["_path"] = str(path)
    return data


def kit_section(desc: dict, kit: dict) -> dict:
    """The description's [kit.NAME] table for this kit; its absence is an error."""
    name = kit["name"]
    table = desc["kit"].get(name)
    if table is None:
        raise PrasizeError(
            f"{desc['_path']}: missing table 'kit.{name}'; kits described: {', '.join(sorted(desc['kit']))}")
    return table


def pass_device(desc: dict, kit: dict) -> dict:
    """The pass device as drawn and netlisted: model, finger W and L, finger count, total W."""
    p = desc["pass"]
    k = kit_section(desc, kit)
    role = p["role"]
    if role not in kit["devices"]:
        raise PrasizeError(f"{desc['_path']}: key 'pass.role' is '{role}', not a device role of kit "
                           f"'{kit['name']}' ({', '.join(sorted(kit['devices']))})")
    l_min = kit["l_min_um"][role]
    if p["l_um"] < l_min:
        raise PrasizeError(f"{desc['_path']}: key 'pass.l_um' is {p['l_um']}, under the kit's minimum {l_min} um")
    fingers = k["pass_fingers"]
    return {
        "model": kit["devices"][role],
        "finger_w_um": float(p["finger_w_um"]),
        "l_um": float(p["l_um"]),
        "fingers": int(fingers),
        "w_um": float(p["finger_w_um"]) * int(fingers),
    }
