"""Layout build"""

from __future__ import annotations

import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout import ldo_bias, ldo_cload, ldo_div, ldo_pass
from prasize.layout.magic import draw_devices, kit_layout
from prasize.layout.metal_check import derated_limits, load_current_a
from prasize.layout.place import Drawing, layers_of, write_gds
from prasize.sizes import load_sizes

# Cells in build order, each a module with specs(sizes, kit) and draw(drawing, devices, job).
CELLS = {
    "ldo_pass": ldo_pass,
    "ldo_div": ldo_div,
    "ldo_cload": ldo_cload,
    "ldo_bias": ldo_bias,
}

@dataclass
class Job:
    """What every cell's drawing may read: the kit, sizes.json and the load current on the pass path."""
    kit: dict
    sizes: dict
    current_a: float
    met1_ma_per_um: float


def check_sizes(sizes: dict, cells: list[str]) -> None:
    """Every cell to draw is in sizes.json with at least one device."""
    path = sizes.get("_path", "sizes.json")
    for cell in cells:
        devices = sizes["cells"].get(cell)
        if not isinstance(devices, dict) or not devices:
            raise PrasizeError(f"{path}: missing key 'cells.{cell}'")


def build(kit_name: str, sizes_path: Path | str | None, build_dir: Path | str, magic: str = "magic",
          cells: list[str] | None = None) -> dict[str, tuple[Path, dict]]:
    """Draw the cells from sizes.json into build_dir/gds/KIT/; every GDS or none."""
    kit = load_kit(kit_name)
    layers = layers_of(kit)
    kit_layout(kit)
    sizes_path = Path(sizes_path) if sizes_path is not None else Path("netlist") / kit["name"] / "sizes.json"
    sizes = load_sizes(sizes_path)
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes_path}: key 'kit' is {sizes['kit']!r}, expected '{kit['name']}'")
    names = list(CELLS) if cells is None else cells
    for name in names:
        if name not in CELLS:
            raise PrasizeError(f"no layout code for cell '{name}'; cells: {', '.join(CELLS)}")
    check_sizes(sizes, names)
    job = Job(kit, sizes, load_current_a(kit), derated_limits(kit)["met1"].value)

    # Take every device's sizes before Magic runs
    specs = {name: CELLS[name].specs(sizes, kit) for name in names}

    # Draw every device in one Magic run
    build_dir = Path(build_dir)
    work = build_dir / "layout" / kit["name"]
    devices = draw_devices([s for name in names for s in specs[name]], kit, work / "devices",
                           work / "devices.log", magic=magic)

    # Draw each cell into a scratch folder, then move them all into place
    out_dir = build_dir / "gds" / kit["name"]
    work.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=work, prefix=".cells."))
    try:
        results = {}
        for name in names:
            dr = Drawing(name, layers)
            figures = CELLS[name].draw(dr, devices, job)
            # Put the cell's lower-left corner at the origin
            extent = dr.extent()
            dr.top.transform(kdb.Trans(-extent.left, -extent.bottom))
            figures["size_um"] = (dr.um(extent.width()), dr.um(extent.height()))
            write_gds(dr, scratch / f"{name}.gds")
            results[name] = figures
        out_dir.mkdir(parents=True, exist_ok=True)
        out = {}
        for name in names:
            target = out_dir / f"{name}.gds"
            shutil.move(scratch / f"{name}.gds", target)
            out[name] = (target, results[name])
        return out
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def main_cli(args) -> None:
    cells = args.cell or None
    sizes = args.sizes or f"netlist/{args.kit}/sizes.json"
    print(f"prasize layout: drawing {', '.join(cells or CELLS)} from {sizes}")
    for name, (path, f) in build(args.kit, args.sizes, args.build, cells=cells).items():
        w, h = f["size_um"]
        print(f"prasize layout: {name}: {w:.2f} x {h:.2f} um = {w * h:.0f} um2, wrote {path}")
