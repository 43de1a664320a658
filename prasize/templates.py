"""Templates and whole files"""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import jinja2

from prasize.errors import PrasizeError


def _environment(template_dir: Path) -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(name: str, context: dict, template_dir: Path) -> str:
    """Render one template; a missing template or an undefined name is an error naming the file."""
    try:
        return _environment(template_dir).get_template(name).render(**context)
    except jinja2.TemplateNotFound as exc:
        raise PrasizeError(f"{template_dir / name}: template not found") from exc
    except jinja2.UndefinedError as exc:
        raise PrasizeError(f"{template_dir / name}: {exc}") from exc


def write_whole(path: Path, text: str) -> None:
    """Write through a temporary file in the same folder, so no half-written file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
