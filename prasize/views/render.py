"""Views from sizes.json"""

from __future__ import annotations

from pathlib import Path

from prasize.errors import PrasizeError
from prasize.sizes import load_sizes, sizes_path
from prasize.templates import render, write_whole
from prasize.views.xschem import write_schematics

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"

CELLS = ("ldo_pass", "ldo_ea", "ldo_comp", "ldo_ctrl", "ldo_div", "ldo_bias", "ldo_cload", "ldo", "ldo_fixed_rc")
# Variants with A1's input gate on its own port FBA, for the replica-loop bench; each from its cell's template
CUT_CELLS = {"ldo_ctrl_cut": "ldo_ctrl", "ldo_cut": "ldo"}
CUT_FOLDER = "cut"


def render_cells(sizes: dict, kit: dict, shown_path: str, template_dir: Path = TEMPLATE_DIR,
                 cut: bool = False) -> dict[str, str]:
    """Every cell's SPICE netlist from sizes.json, or with cut the two variants of the replica-loop bench."""
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes['_path']}: sizes are for kit '{sizes['kit']}', not '{kit['name']}'")
    cells = sizes["cells"]
    names = CUT_CELLS if cut else {cell: cell for cell in CELLS}
    out = {}
    for name, cell in names.items():
        context = {"kit": kit["name"], "sizes_path": shown_path, "c": cells.get(cell, {}), "comp": cells.get("ldo_comp", {}),
                   "cut": cut}
        out[name] = render(f"cells/{cell}.spice.j2", context, template_dir)
    return out


def write_views(kit: dict, out_root: Path, sizes_file: Path | None = None,
                template_dir: Path = TEMPLATE_DIR) -> list[Path]:
    """Write every view of this kit; render all first, then write, so a failure leaves none changed."""
    source = sizes_file or sizes_path(out_root, kit)
    sizes = load_sizes(source)
    shown = sizes_path(Path("."), kit).as_posix()
    cells = render_cells(sizes, kit, shown, template_dir)
    folder = out_root / "netlist" / kit["name"]
    rendered = {folder / f"{cell}.spice": text for cell, text in cells.items()}
    rendered |= {folder / CUT_FOLDER / f"{cell}.spice": text
                 for cell, text in render_cells(sizes, kit, shown, template_dir, cut=True).items()}
    for path, text in rendered.items():
        write_whole(path, text)
    written = list(rendered)
    written += write_schematics(cells, kit, out_root / "xschem" / kit["name"])
    return written
