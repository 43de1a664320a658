"""Reading sizes.json"""

from __future__ import annotations

import json
from pathlib import Path

from prasize.errors import PrasizeError


def sizes_path(out_root: Path, kit: dict) -> Path:
    return out_root / "netlist" / kit["name"] / "sizes.json"


def pass_device(sizes: dict) -> dict:
    """The pass device as drawn and netlisted: model, finger W and L, finger count, total W."""
    try:
        device = sizes["cells"]["ldo_pass"]["M1"]
    except KeyError:
        raise PrasizeError(f"{sizes.get('_path', 'sizes.json')}: no pass device (cells.ldo_pass.M1)") from None
    return {"model": device["model"], "finger_w_um": float(device["w_um"]), "l_um": float(device["l_um"]),
            "fingers": int(device["m"]), "w_um": float(device["w_um"]) * int(device["m"])}


def load_sizes(path: Path | str) -> dict:
    """Read sizes.json; a missing or garbled file is an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise PrasizeError(f"{path}: sizes not found; run `make size`")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise PrasizeError(f"{path}: not readable JSON: {exc}") from None
    for key in ("kit", "vout_v", "vref_v", "cells"):
        if key not in data:
            raise PrasizeError(f"{path}: missing key '{key}'")
    for cell, devices in data["cells"].items():
        for name, entry in devices.items():
            count_key = "m" if "m" in entry else "units"
            count = entry.get(count_key)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise PrasizeError(f"{path}: key 'cells.{cell}.{name}.{count_key}' is {count!r}, "
                                   f"expected a whole number of at least 1")
            for key in ("w_um", "l_um"):
                value = entry.get(key)
                if not isinstance(value, (int, float)) or not value > 0:
                    raise PrasizeError(f"{path}: {cell}.{name} has {key} {value!r}, expected a positive number")
    data["_path"] = str(path)
    return data
