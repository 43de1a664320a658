"""gm/ID table sweeps"""

from __future__ import annotations

import json
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from prasize import spice
from prasize.errors import PrasizeError
from prasize.limits import Corner, corners, read_limits
from prasize.templates import render, write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
FORMAT = "prasize-gmid-1"
MANIFEST = "manifest.json"

# Grid shared by every kit. VDS starts fine because M_P2 carries no DC current and the pass device
# sits deep in the ohmic region at dropout.
VGS_STEP_V = 0.01
VGS_TOP_V = 3.6
VDS_V = (0.0, 0.005, 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.2, 2.7,
         3.2, 3.6)
VSB_V = (0.0, 0.3, 0.6, 1.0, 1.8)
L_TOP_UM = 8.0

# Stored per um of W, magnitudes in the device's own sense (a PMOS's VSG, VSD, VBS).
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V", "vdsat": "V",
         "cgg": "F/um", "cgs": "F/um", "cgd": "F/um"}
# Operating-point names read from the model, by table quantity.
PARAMETERS = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo")

# Drain-current noise per um of W, from .noise runs on a coarser grid than the DC sweep. The flicker
# exponent is stored beside the density at 1 Hz because neither kit's flicker falls as 1/f: sky130's
# g5v0d10v5 devices fall as 1/f^0.89, and at 1 kHz a 1/f law would read half the model's density.
NOISE_QUANTITIES = ("thermal_noise", "flicker_noise", "flicker_exponent")
NOISE_UNITS = {"thermal_noise": "A^2/Hz/um", "flicker_noise": "A^2/Hz/um", "flicker_exponent": "1"}
# The grid is fine in VGS where devices are biased and coarse above, to keep the compiled SG13G2 models'
# noise runs (about 7 ms a point for ten lengths) within the CI budget.
NOISE_VGS_FINE_V = (0.2, 2.0, 0.05)
NOISE_VGS_COARSE_V = (2.1, 3.6, 0.1)
NOISE_VDS_V = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 1.0, 1.5, 2.2, 3.6)
# The run reads flicker at the first frequency and the white part at the second, where the element's
# density less its flicker source leaves every other source of the device.
NOISE_FREQUENCIES_HZ = (1.0, 1e6)
# ngspice names a built-in model's noise sources with dots and a compiled (OSDI) model's with
# underscores, by the first letter of the inner instance; the flicker source's name is the model's own.
NOISE_NAMING = {"m": (".", "1overf"), "n": ("_", "flicker")}


def vgs_axis() -> np.ndarray:
    count = int(round(VGS_TOP_V / VGS_STEP_V)) + 1
    return np.round(np.arange(count) * VGS_STEP_V, 10)


def noise_vgs_axis() -> np.ndarray:
    parts = [np.arange(int(round((stop - start) / step)) + 1) * step + start
             for start, stop, step in (NOISE_VGS_FINE_V, NOISE_VGS_COARSE_V)]
    return np.round(np.concatenate(parts), 10)


@dataclass
class Device:
    """One role of the kit as the tables sweep it."""
    role: str
    model: str
    polarity: int
    finger_w_um: float
    l_um: tuple[float, ...]
    inner: str


def _gmid_table(kit: dict, key: str) -> dict:
    table = kit.get("gmid", {}).get(key) if key else kit.get("gmid")
    if not isinstance(table, dict):
        where = f"gmid.{key}" if key else "gmid"
        raise PrasizeError(f"{kit['_path']}: missing table '{where}'")
    return table


def devices(kit: dict) -> list[Device]:
    """Every role that the kit file lists under [devices], with its [gmid.ROLE] table checked."""
    out = []
    for role, model in sorted(kit["devices"].items()):
        table = _gmid_table(kit, role)
        where = f"{kit['_path']}: key 'gmid.{role}"
        polarity = {"n": 1, "p": -1}.get(table.get("polarity"))
        if polarity is None:
            raise PrasizeError(f"{where}.polarity' is {table.get('polarity')!r}, expected 'n' or 'p'")
        width = table.get("finger_w_um")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise PrasizeError(f"{where}.finger_w_um' is {width!r}, expected a positive number")
        lengths = table.get("l_um")
        if (not isinstance(lengths, list) or len(lengths) < 2
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in lengths)
                or any(b <= a for a, b in zip(lengths, lengths[1:]))):
            raise PrasizeError(f"{where}.l_um' is {lengths!r}, expected a rising list of lengths")
        l_min = kit["l_min_um"][role]
        if lengths[0] != l_min or lengths[-1] != L_TOP_UM:
            raise PrasizeError(f"{where}.l_um' runs {lengths[0]} to {lengths[-1]} um, expected the kit's "
                               f"minimum {l_min} um to {L_TOP_UM:g} um")
        inner = table.get("inner")
        if not isinstance(inner, str) or "{instance}" not in inner:
            raise PrasizeError(f"{where}.inner' is {inner!r}, expected a name holding {{instance}}")
        out.append(Device(role=role, model=model, polarity=polarity, finger_w_um=float(width),
                          l_um=tuple(float(x) for x in lengths), inner=inner))
    return out


def device(kit: dict, role: str) -> Device:
    """One role; a role the kit file does not list is an error naming those it does."""
    found = [d for d in devices(kit) if d.role == role]
    if not found:
        raise PrasizeError(f"{kit['_path']}: no device '{role}'; devices there: {', '.join(sorted(kit['devices']))}")
    return found[0]


def parameters(kit: dict) -> dict[str, str]:
    table = _gmid_table(kit, "parameters")
    for name in PARAMETERS:
        if not isinstance(table.get(name), str):
            raise PrasizeError(f"{kit['_path']}: missing key 'gmid.parameters.{name}'")
    return {name: table[name] for name in PARAMETERS}


def kit_settings(kit: dict) -> dict:
    table = _gmid_table(kit, "")
    for key, kind in (("size_suffix", str), ("fingers_key", str), ("intrinsic_cap_sign", int)):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise PrasizeError(f"{kit['_path']}: key 'gmid.{key}' is {value!r}, expected {kind.__name__}")
    if table["intrinsic_cap_sign"] not in (-1, 1):
        raise PrasizeError(f"{kit['_path']}: key 'gmid.intrinsic_cap_sign' is {table['intrinsic_cap_sign']}, "
                           f"expected 1 or -1")
    return table


def kit_corners(kit: dict) -> list[Corner]:
    """The corners of the kit's locked limits file, each with a model section."""
    path = Path(kit["limits"])
    limits = read_limits(path)
    found = corners(limits, path)
    for corner in found:
        if corner.process not in kit["model_sections"]:
            raise PrasizeError(f"{kit['_path']}: key 'model_sections.{corner.process}' missing "
                               f"(corner {corner.name} of {path})")
    return found


# ---- the deck ----------------------------------------------------------------------------------

def _number(value: float) -> str:
    text = f"{value:.9g}"
    return "0" if text == "-0" else text


def instance_name(index: int) -> str:
    return f"XL{index}"


def vectors(dev: Device, params: dict[str, str], count: int) -> list[str]:
    """Saved vectors in file order: drain, bulk, then every parameter of every length."""
    names = ["v(d)", "v(b)"]
    for index in range(count):
        inner = dev.inner.format(instance=instance_name(index).lower())
        names += [f"@{inner}[{params[name]}]" for name in PARAMETERS]
    return names


def noise_vectors(dev: Device, count: int) -> list[str]:
    """Saved noise vectors in file order: each length's whole density, then its flicker source."""
    prefix = dev.inner[0]
    if prefix not in NOISE_NAMING:
        raise PrasizeError(f"inner name '{dev.inner}' of {dev.role} starts '{prefix}', not a device kind whose "
                           f"noise sources prasize can name ({', '.join(NOISE_NAMING)})")
    separator, flicker = NOISE_NAMING[prefix]
    names = []
    for index in range(count):
        element = f"onoise{separator}{dev.inner.format(instance=instance_name(index).lower())}"
        names += [element, f"{element}{separator}{flicker}"]
    return names


def sweep_deck(kit: dict, dev: Device, corner: Corner, *, l_um: tuple[float, ...] | None = None,
               vsb_v: tuple[float, ...] = VSB_V, vds_v: tuple[float, ...] = VDS_V,
               noise_vds_v: tuple[float, ...] = NOISE_VDS_V) -> str:
    """The sweep deck of one device and corner; every length sits in the one run, each its own instance."""
    settings = kit_settings(kit)
    lengths = dev.l_um if l_um is None else l_um
    suffix = settings["size_suffix"]
    context = {
        "kit_name": kit["name"], "model": dev.model, "corner": {"name": corner.name, "temp": f"{corner.temp:g}"},
        "model_lib": spice.model_library(kit), "section": kit["model_sections"][corner.process],
        "fingers_key": settings["fingers_key"],
        "devices": [{"instance": instance_name(k), "w": f"{dev.finger_w_um:g}{suffix}", "l": f"{length:g}{suffix}"}
                    for k, length in enumerate(lengths)],
        "vectors": vectors(dev, parameters(kit), len(lengths)),
        # A PMOS sits with its source at 0 and its well above it.
        "vb_values": [_number(-dev.polarity * v) for v in vsb_v],
        "vd_values": [_number(dev.polarity * v) for v in vds_v],
        "vg_stop": _number(dev.polarity * VGS_TOP_V),
        "vg_step": _number(dev.polarity * VGS_STEP_V),
        "noise_vectors": noise_vectors(dev, len(lengths)),
        "noise_vd_values": [_number(dev.polarity * v) for v in noise_vds_v],
        "noise_vg_values": [_number(dev.polarity * v) for v in noise_vgs_axis()],
        "noise_start_hz": _number(NOISE_FREQUENCIES_HZ[0]),
        "noise_stop_hz": _number(NOISE_FREQUENCIES_HZ[1]),
    }
    return render("sweep.sp.j2", context, TEMPLATE_DIR)


# ---- the output --------------------------------------------------------------------------------

def parse_sweeps(text: str, path: Path, names: list[str], dev: Device, count: int,
                 vsb_v: tuple[float, ...] = VSB_V, vds_v: tuple[float, ...] = VDS_V) -> np.ndarray:
    """wrdata's blocks, one a sweep, as raw[parameter, length, vsb, vds, vgs].

    Each block must carry the expected header, the VGS grid, and the drain and bulk of its place in the loops.
    """
    vgs = vgs_axis()
    header = ["v-sweep", *names]
    lines = text.splitlines()
    block_rows = len(vgs) + 1
    blocks = len(vsb_v) * len(vds_v)
    if len(lines) != blocks * block_rows:
        raise PrasizeError(f"{path}: {len(lines)} lines, expected {blocks} sweeps of {len(vgs)} points "
                           f"with a header each ({blocks * block_rows} lines)")
    raw = np.empty((len(PARAMETERS), count, len(vsb_v), len(vds_v), len(vgs)))
    for block in range(blocks):
        first = block * block_rows
        if lines[first].split() != header:
            raise PrasizeError(f"{path}: line {first + 1} is not the sweep header ({header[0]} {header[1]} ...)")
        try:
            rows = np.array([line.split() for line in lines[first + 1:first + block_rows]], dtype=float)
        except ValueError:
            raise PrasizeError(f"{path}: sweep {block + 1} (lines {first + 2} to {first + block_rows}) holds a "
                               f"line that is not {len(header)} numbers") from None
        if rows.shape != (len(vgs), len(header)) or not np.all(np.isfinite(rows)):
            raise PrasizeError(f"{path}: sweep {block + 1} (lines {first + 2} to {first + block_rows}) is not "
                               f"{len(vgs)} rows of {len(header)} finite numbers")
        i, j = divmod(block, len(vds_v))
        expected = {"VGS": (rows[:, 0], dev.polarity * vgs), "VDS": (rows[:, 1], dev.polarity * vds_v[j]),
                    "VSB": (rows[:, 2], -dev.polarity * vsb_v[i])}
        for axis, (got, want) in expected.items():
            if not np.allclose(got, want, rtol=0, atol=1e-6):
                raise PrasizeError(f"{path}: sweep {block + 1} does not hold the expected {axis} "
                                   f"(VSB {vsb_v[i]:g} V, VDS {vds_v[j]:g} V)")
        values = rows[:, 3:].reshape(len(vgs), count, len(PARAMETERS))
        raw[:, :, i, j, :] = values.transpose(2, 1, 0)
    return raw


def parse_noise(text: str, path: Path, names: list[str], count: int, vsb_v: tuple[float, ...] = VSB_V,
                noise_vds_v: tuple[float, ...] = NOISE_VDS_V) -> np.ndarray:
    """wrdata's noise blocks, one a bias point, as raw[vector, frequency, length, vsb, vds, vgs].

    Each block must carry the expected header and the two frequencies of the run.
    """
    vgs = noise_vgs_axis()
    header = ["frequency", *names]
    lines = text.splitlines()
    block_rows = len(NOISE_FREQUENCIES_HZ) + 1
    shape = (len(vsb_v), len(noise_vds_v), len(vgs))
    blocks = int(np.prod(shape))
    if len(lines) != blocks * block_rows:
        raise PrasizeError(f"{path}: {len(lines)} lines, expected {blocks} noise runs of "
                           f"{len(NOISE_FREQUENCIES_HZ)} frequencies with a header each ({blocks * block_rows} lines)")
    raw = np.empty((2, len(NOISE_FREQUENCIES_HZ), count, *shape))
    for block in range(blocks):
        first = block * block_rows
        if lines[first].split() != header:
            raise PrasizeError(f"{path}: line {first + 1} is not the noise header ({header[0]} {header[1]} ...)")
        try:
            rows = np.array([line.split() for line in lines[first + 1:first + block_rows]], dtype=float)
        except ValueError:
            raise PrasizeError(f"{path}: noise run {block + 1} (lines {first + 2} to {first + block_rows}) holds "
                               f"a line that is not {len(header)} numbers") from None
        if rows.shape != (len(NOISE_FREQUENCIES_HZ), len(header)) or not np.all(np.isfinite(rows)):
            raise PrasizeError(f"{path}: noise run {block + 1} is not {len(NOISE_FREQUENCIES_HZ)} rows of "
                               f"{len(header)} finite numbers")
        if not np.allclose(rows[:, 0], NOISE_FREQUENCIES_HZ, rtol=1e-6, atol=0):
            raise PrasizeError(f"{path}: noise run {block + 1} holds frequencies "
                               f"{', '.join(f'{f:g}' for f in rows[:, 0])} Hz, expected "
                               f"{', '.join(f'{f:g}' for f in NOISE_FREQUENCIES_HZ)} Hz")
        i, j, k = np.unravel_index(block, shape)
        values = rows[:, 1:].reshape(len(NOISE_FREQUENCIES_HZ), count, 2)
        raw[:, :, :, i, j, k] = values.transpose(2, 0, 1)
    return raw


def noise_quantities(raw: np.ndarray, dev: Device) -> dict[str, np.ndarray]:
    """Thermal density, flicker density at 1 Hz and the flicker exponent, per um of W."""
    whole, flicker = raw[0], raw[1]
    low, high = NOISE_FREQUENCIES_HZ
    width = dev.finger_w_um
    # Keep the exponent at 1 where the model gives no flicker at all, so that the density stays 0.
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(flicker[0] / flicker[1]) / np.log(high / low)
    exponent = np.where((flicker[0] > 0) & (flicker[1] > 0), exponent, 1.0)
    return {
        "thermal_noise": (whole[1] - flicker[1]) / width,
        "flicker_noise": flicker[0] / width,
        "flicker_exponent": exponent,
    }


def quantities(raw: np.ndarray, dev: Device, cap_sign: int) -> dict[str, np.ndarray]:
    """Table quantities per um of W from the model's raw parameters.

    Capacitances are totals with the overlaps, so that cgg is what the gate's AC current shows.
    """
    p = {name: raw[k] for k, name in enumerate(PARAMETERS)}
    width = dev.finger_w_um
    return {
        "id": np.abs(p["id"]) / width,
        "gm": p["gm"] / width,
        "gds": p["gds"] / width,
        "gmb": p["gmb"] / width,
        "vth": np.abs(p["vth"]),
        "vdsat": np.abs(p["vdsat"]),
        "cgg": (p["cgg"] + p["cgso"] + p["cgdo"]) / width,
        "cgs": (cap_sign * p["cgs"] + p["cgso"]) / width,
        "cgd": (cap_sign * p["cgd"] + p["cgdo"]) / width,
    }


# ---- the files ---------------------------------------------------------------------------------

def write_npz(path: Path, arrays: dict[str, np.ndarray]) -> None:
    """Write through a temporary file in the same folder, so an interrupted build never leaves a partial one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".npz")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, **arrays)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def corner_arrays(kit: dict, corner: Corner, tables: dict[str, dict[str, np.ndarray]],
                  devs: list[Device], generated: str) -> dict[str, np.ndarray]:
    arrays: dict[str, np.ndarray] = {
        "format": np.array(FORMAT), "generated": np.array(generated), "kit": np.array(kit["name"]),
        "corner": np.array(corner.name), "process": np.array(corner.process), "temp": np.array(corner.temp),
        "roles": np.array([d.role for d in devs]),
    }
    for dev in devs:
        prefix = f"{dev.role}."
        arrays[prefix + "model"] = np.array(dev.model)
        arrays[prefix + "finger_w_um"] = np.array(dev.finger_w_um)
        arrays[prefix + "l_um"] = np.array(dev.l_um)
        arrays[prefix + "vsb_v"] = np.array(VSB_V)
        arrays[prefix + "vds_v"] = np.array(VDS_V)
        arrays[prefix + "vgs_v"] = vgs_axis()
        arrays[prefix + "noise_vds_v"] = np.array(NOISE_VDS_V)
        arrays[prefix + "noise_vgs_v"] = noise_vgs_axis()
        for name in QUANTITIES + NOISE_QUANTITIES:
            # Store seven significant digits in single precision, as the sweep prints them.
            arrays[prefix + name] = tables[dev.role][name].astype(np.float32)
    return arrays


def read_run(folder: Path, log: Path, dev: Device, params: dict[str, str], cap_sign: int,
             vsb_v: tuple[float, ...] = VSB_V, vds_v: tuple[float, ...] = VDS_V,
             noise_vds_v: tuple[float, ...] = NOISE_VDS_V, lengths: int | None = None) -> dict[str, np.ndarray]:
    """Every table quantity of one finished sweep run; the bulky text goes once it is read."""
    count = len(dev.l_um) if lengths is None else lengths
    outputs = [folder / "table.txt", folder / "noise.txt"]
    for output in outputs:
        if not output.is_file():
            raise PrasizeError(f"{log}: the run wrote no {output.name}")
    raw = parse_sweeps(outputs[0].read_text(), outputs[0], vectors(dev, params, count), dev, count,
                       vsb_v=vsb_v, vds_v=vds_v)
    noise = parse_noise(outputs[1].read_text(), outputs[1], noise_vectors(dev, count), count, vsb_v=vsb_v,
                        noise_vds_v=noise_vds_v)
    for output in outputs:
        output.unlink()
    return quantities(raw, dev, cap_sign) | noise_quantities(noise, dev)


def build_tables(kit: dict, build: Path, jobs: int, progress: Callable[[str], None] = print) -> Path:
    """Sweep every device at every corner and write build/gmid/KIT/CORNER.npz, then the manifest."""
    devs = devices(kit)
    corner_list = kit_corners(kit)
    settings = kit_settings(kit)
    params = parameters(kit)
    ngspice = spice.find_ngspice()
    out = build / "gmid" / kit["name"]

    # Drop the manifest first, so that a build that stops leaves tables no reader accepts.
    (out / MANIFEST).unlink(missing_ok=True)

    runs = []
    for corner in corner_list:
        for dev in devs:
            folder = out / "runs" / f"{dev.role}-{corner.name}"
            write_whole(folder / "sweep.sp", sweep_deck(kit, dev, corner))
            write_whole(folder / ".spiceinit", spice.spiceinit_text(kit))
            (folder / "table.txt").unlink(missing_ok=True)
            (folder / "noise.txt").unlink(missing_ok=True)
            runs.append(spice.Run(name=f"{dev.role} {corner.name}", folder=folder, deck="sweep.sp"))
    progress(f"prasize tables: {kit['name']}, {len(devs)} devices at {len(corner_list)} corners, "
             f"{len(runs)} ngspice runs, {jobs} at once")

    def read(run: spice.Run, log: Path) -> dict[str, np.ndarray]:
        dev = next(d for d in devs if run.name.startswith(d.role + " "))
        return read_run(run.folder, log, dev, params, settings["intrinsic_cap_sign"])

    results = spice.run_pool(ngspice, runs, jobs, read, progress, label="prasize tables")
    by_run = dict(zip((r.name for r in runs), results))

    generated = f"Generated by `prasize tables --kit {kit['name']}` from prasize/gmid/sweep.py; do not edit."
    files = []
    for corner in corner_list:
        tables = {dev.role: by_run[f"{dev.role} {corner.name}"] for dev in devs}
        path = out / f"{corner.name}.npz"
        write_npz(path, corner_arrays(kit, corner, tables, devs, generated))
        files.append(path.name)
        progress(f"prasize tables: wrote {path}")
    manifest = {"format": FORMAT, "kit": kit["name"], "corners": [c.name for c in corner_list],
                "roles": [d.role for d in devs], "files": files}
    write_whole(out / MANIFEST, json.dumps(manifest, indent=1) + "\n")
    progress(f"prasize tables: wrote {out / MANIFEST}")
    return out
