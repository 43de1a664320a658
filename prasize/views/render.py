"""Render Jinja2 templates into committed views; every file is written whole or not at all."""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import jinja2

from prasize.errors import PrasizeError

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"


def _environment(template_dir: Path) -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(name: str, context: dict, template_dir: Path = TEMPLATE_DIR) -> str:
    """Render one template; a missing template or an undefined name is an error naming the file."""
    try:
        return _environment(template_dir).get_template(name).render(**context)
    except jinja2.TemplateNotFound as exc:
        raise PrasizeError(f"{template_dir / name}: template not found") from exc
    except jinja2.UndefinedError as exc:
        raise PrasizeError(f"{template_dir / name}: {exc}") from exc


def write_whole(path: Path, text: str) -> None:
    """Write through a temporary file in the same folder, so no half-written view is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


CELLS = ("ldo_pass", "ldo_ea", "ldo_comp", "ldo_ctrl", "ldo_div", "ldo_bias", "ldo_cload", "ldo", "ldo_fixed_rc")


def sizes_path(out_root: Path, kit: dict) -> Path:
    return out_root / "netlist" / kit["name"] / "sizes.json"


def render_cells(sizes: dict, kit: dict, shown_path: str, template_dir: Path = TEMPLATE_DIR) -> dict[str, str]:
    """Every cell's SPICE netlist from sizes.json."""
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes['_path']}: sizes are for kit '{sizes['kit']}', not '{kit['name']}'")
    cells = sizes["cells"]
    out = {}
    for cell in CELLS:
        context = {"kit": kit["name"], "sizes_path": shown_path, "c": cells.get(cell, {}), "comp": cells.get("ldo_comp", {}),
                   "cut": False}
        out[cell] = render(f"cells/{cell}.spice.j2", context, template_dir)
    return out


def write_views(kit: dict, out_root: Path, sizes_file: Path | None = None,
                template_dir: Path = TEMPLATE_DIR) -> list[Path]:
    """Write every view of this kit; render all first, then write, so a failure leaves none changed."""
    from prasize.design.size import load_sizes
    from prasize.views.xschem import write_schematics

    source = sizes_file or sizes_path(out_root, kit)
    sizes = load_sizes(source)
    shown = sizes_path(Path("."), kit).as_posix()
    cells = render_cells(sizes, kit, shown, template_dir)
    rendered = {out_root / "netlist" / kit["name"] / f"{cell}.spice": text for cell, text in cells.items()}
    for path, text in rendered.items():
        write_whole(path, text)
    written = list(rendered)
    written += write_schematics(cells, kit, out_root / "xschem" / kit["name"])
    return written
