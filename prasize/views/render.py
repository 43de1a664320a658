"""Render Jinja2 templates into committed views; every file is written whole or not at all."""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import jinja2

from prasize.design.description import pass_device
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


def write_views(desc: dict, kit: dict, out_root: Path, template_dir: Path = TEMPLATE_DIR) -> list[Path]:
    """Write every view of this kit; render all first, then write, so a failure leaves none changed."""
    context = {"kit": {"name": kit["name"]}, "design_path": desc["_path"], "dev": pass_device(desc, kit)}
    rendered = {
        out_root / "netlist" / kit["name"] / "ldo_pass.spice": render("ldo_pass.spice.j2", context, template_dir),
    }
    for path, text in rendered.items():
        write_whole(path, text)
    return list(rendered)
