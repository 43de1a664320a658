"""Kit files"""

from __future__ import annotations

import os
import tomllib
from pathlib import Path

from prasize.errors import PrasizeError

KIT_DIR = Path(__file__).resolve().parent

# Keys every kit file must hold, by table; a missing one is an error naming file and key.
REQUIRED = {
    "": ["name", "signoff_kit", "pdk", "model_lib", "model_sections", "limits"],
    "devices": ["hv_pmos", "hv_nmos"],
    "l_min_um": ["hv_pmos", "hv_nmos"],
}


def available() -> list[str]:
    """Names of the kits prasize has a file for."""
    return sorted(p.stem for p in KIT_DIR.glob("*.toml"))


def _table(data: dict, dotted: str) -> dict:
    node = data
    for part in [p for p in dotted.split(".") if p]:
        node = node.get(part)
        if not isinstance(node, dict):
            return {}
    return node


def load_kit(name: str, kit_dir: Path | None = None) -> dict:
    """Read prasize/kits/NAME.toml; stop on an unknown kit, a garbled file or a missing key."""
    folder = kit_dir or KIT_DIR
    path = folder / f"{name}.toml"
    if not path.is_file():
        there = sorted(p.stem for p in folder.glob("*.toml"))
        raise PrasizeError(f"{path}: no kit file for '{name}'; kits there: {', '.join(there) or 'none'}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise PrasizeError(f"{path}: not readable TOML: {exc}") from exc
    for table, keys in REQUIRED.items():
        node = _table(data, table)
        for key in keys:
            if key not in node:
                where = f"{table}.{key}" if table else key
                raise PrasizeError(f"{path}: missing key '{where}'")
    if data["name"] != name:
        raise PrasizeError(f"{path}: key 'name' is '{data['name']}', expected '{name}'")
    data["_path"] = str(path)
    return data


def expand(path: str) -> str:
    """Expand $PDK_ROOT and other variables in a kit path; an unset variable is an error."""
    out = os.path.expandvars(path)
    if "$" in out:
        raise PrasizeError(f"cannot expand '{path}': an environment variable is not set (PDK_ROOT?)")
    return out
