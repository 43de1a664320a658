"""Devices from the kit generators"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from prasize.errors import PrasizeError
from prasize.kits import expand

ROOT = Path(__file__).resolve().parents[2]
# Printed by the Tcl as its last line; anything else is a failed run.
MAGIC_DONE = "DEVICES WRITTEN"
KINDS = ("hv_pmos", "hv_nmos", "resistor", "capacitor")


# sizes.json key behind each generator key, for messages.
SIZES_KEYS = {"w": "w_um", "l": "l_um", "nf": "m", "m": "m", "nx": "units", "ny": "units"}


@dataclass(frozen=True)
class DeviceSpec:
    """One device cell for the generator: its kind, the generator's size keys and where they came from."""
    cell: str
    kind: str
    sizes: dict = field(hash=False)
    path: str = "sizes.json"
    key: str = ""

    @property
    def source(self) -> str:
        return f"{self.path}: key '{self.key}'" if self.key else self.path


def kit_layout(kit: dict) -> dict:
    """The kit's [layout] table with its Magic keys and one generator per device kind."""
    path = kit.get("_path", f"kit '{kit.get('name')}'")
    table = kit.get("layout")
    if not isinstance(table, dict):
        raise PrasizeError(f"{path}: missing table 'layout'")
    for key in ("magicrc", "device_script"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise PrasizeError(f"{path}: missing key 'layout.{key}'")
    generators = table.get("generators")
    if not isinstance(generators, dict):
        raise PrasizeError(f"{path}: missing table 'layout.generators'")
    for kind in KINDS:
        if not isinstance(generators.get(kind), str) or not generators[kind]:
            raise PrasizeError(f"{path}: missing key 'layout.generators.{kind}'")
    return table


def device_line(spec: DeviceSpec, generator: str) -> str:
    """One line of the device list that the Tcl reads: cell, kind, generator, then key value pairs."""
    if spec.kind not in KINDS:
        raise PrasizeError(f"{spec.source or spec.cell}: unknown device kind '{spec.kind}'")
    pairs = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                     for key, value in spec.sizes.items())
    return f"{spec.cell} {spec.kind} {generator} {pairs}"


def draw_devices(specs: list[DeviceSpec], kit: dict, folder: Path | str, log: Path | str,
                 magic: str = "magic") -> dict[str, Path]:
    """One Magic run that draws every spec into its own GDS under folder; all files or none."""
    table = kit_layout(kit)
    script = ROOT / table["device_script"]
    if not script.is_file():
        raise PrasizeError(f"{script}: Magic script not found")
    rc = Path(expand(table["magicrc"]))
    if not rc.is_file():
        raise PrasizeError(f"{rc}: Magic start-up file not found (kit key 'layout.magicrc')")
    exe = shutil.which(magic)
    if exe is None:
        raise PrasizeError(f"{magic}: Magic not found on PATH; it draws the devices from {script}")
    if not specs:
        raise PrasizeError("no device to draw")
    folder, log = Path(folder).resolve(), Path(log).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)

    # Draw into a scratch folder, so that a failed run leaves no device behind
    scratch = Path(tempfile.mkdtemp(dir=folder, prefix=".magic."))
    try:
        listing = scratch / "devices.txt"
        listing.write_text("".join(device_line(s, table["generators"][s.kind]) + "\n" for s in specs))
        env = {"DEVICE_LIST": str(listing), "DEVICE_FOLDER": str(scratch)}
        cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
        with open(log, "w") as fh:
            fh.write("# " + " ".join(cmd) + "\n")
            fh.write("# " + " ".join(f"{k}={v}" for k, v in sorted(env.items())) + "\n")
            fh.flush()
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  cwd=scratch, env=dict(os.environ) | env)
        text = log.read_text(errors="replace")
        done = [line for line in text.splitlines() if line.startswith(MAGIC_DONE)]
        files = {s.cell: scratch / f"{s.cell}.gds" for s in specs}
        missing = [c for c, p in files.items() if not p.is_file() or p.stat().st_size == 0]
        if proc.returncode != 0 or not done or missing:
            raise PrasizeError(_failure(log, text, specs, proc.returncode, missing))
        out = {}
        for cell, path in files.items():
            out[cell] = folder / path.name
            os.replace(path, out[cell])
        return out
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def _failure(log: Path, text: str, specs: list[DeviceSpec], code: int, missing: list[str]) -> str:
    """The message of a failed run; a size the generator refuses is named by its sizes.json key."""
    for line in text.splitlines():
        refused = re.search(r"cell (\S+): the generator refuses (\w+) (\S+) \(it would draw (\S+)\)", line)
        if refused:
            cell, param, given, drawn = refused.groups()
            spec = next((s for s in specs if s.cell == cell), None)
            if spec is not None and spec.key:
                key = f"{spec.key}.{SIZES_KEYS.get(param, param)}"
                return (f"{spec.path}: key '{key}' gives the generator {param} {given}, which it refuses "
                        f"(it would draw {drawn}); see {log}")
    errors = [line for line in text.splitlines() if "ERROR" in line or "rror" in line][:3]
    why = "; ".join(errors) or f"exit status {code}, no '{MAGIC_DONE}' line"
    if not errors and missing:
        why += f", no GDS for {', '.join(missing)}"
    return f"{log}: Magic failed drawing the devices: {why}"


# ---------------------------------------------------------------- specs from sizes.json


def device_kind(kit: dict, model: str, source: str) -> str:
    """The kind whose generator draws this model: a transistor role of the kit, its resistor or capacitor."""
    roles = {name: role for role, name in kit.get("devices", {}).items()}
    if model in roles:
        return roles[model]
    passives = kit.get("passives", {})
    if model == passives.get("resistor"):
        return "resistor"
    if model == passives.get("capacitor"):
        return "capacitor"
    raise PrasizeError(f"{source}: model '{model}' has no generator in the kit file")


def mos_spec(kit: dict, cell: str, entry: dict, path: str, key: str) -> DeviceSpec:
    """A transistor as one row of fingers with shared diffusion, gates contacted on top."""
    kind = device_kind(kit, entry["model"], f"{path}: key '{key}.model'")
    fingers = entry.get("nf", 1) * entry["m"]
    return DeviceSpec(cell, kind, {"w": entry["w_um"], "l": entry["l_um"], "nf": fingers, "m": 1,
                                   "topc": 1, "botc": 0}, path, key)


def resistor_spec(kit: dict, cell: str, entry: dict, path: str, key: str, extra_units: int = 0) -> DeviceSpec:
    """Equal units side by side, for a series chain."""
    device_kind(kit, entry["model"], f"{path}: key '{key}.model'")
    return DeviceSpec(cell, "resistor", {"w": entry["w_um"], "l": entry["l_um"],
                                         "nx": entry["units"] + extra_units}, path, key)


def capacitor_spec(kit: dict, cell: str, entry: dict, path: str, key: str, nx: int, ny: int) -> DeviceSpec:
    """Equal units in nx columns and ny rows, plates joined by the generator."""
    device_kind(kit, entry["model"], f"{path}: key '{key}.model'")
    return DeviceSpec(cell, "capacitor", {"w": entry["w_um"], "l": entry["l_um"], "nx": nx, "ny": ny}, path, key)
