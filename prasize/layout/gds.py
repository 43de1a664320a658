"""What the layout code and the layout checks share: the kit's layer table and reading one cell of a GDS."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from prasize.errors import PrasizeError


def kit_layers(kit: dict, keys: list[str]) -> dict[str, tuple[int, int]]:
    """The kit's [layers] entries for these keys, as (layer, datatype); a missing or garbled key is named."""
    path = kit.get("_path", f"kit '{kit.get('name')}'")
    table = kit.get("layers")
    if not isinstance(table, dict):
        raise PrasizeError(f"{path}: missing table 'layers'")
    out = {}
    for key in keys:
        value = table.get(key)
        if value is None:
            raise PrasizeError(f"{path}: missing key 'layers.{key}'")
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise PrasizeError(f"{path}: key 'layers.{key}' is {value!r}, expected [layer, datatype]")
        out[key] = (value[0], value[1])
    return out


def read_cell(gds: Path | str, cell_name: str, what: str = "GDS file") -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS and find one cell in it; a missing file, unreadable bytes or a missing cell are named."""
    gds = Path(gds)
    if not gds.is_file():
        raise PrasizeError(f"{gds}: {what} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise PrasizeError(f"{gds}: not a readable GDS: {exc}") from exc
    cell = layout.cell(cell_name)
    if cell is None:
        there = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise PrasizeError(f"{gds}: no cell '{cell_name}'; cells there: {there}")
    return layout, cell


def check_main(prog: str, label: str, title: str, check, argv: list[str] | None) -> int:
    """The command line of a layout check: 0 when it passes, 1 when it fails, 2 for bad input."""
    parser = argparse.ArgumentParser(prog=prog, description=title)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", default="ldo_pass")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.kit, args.cell)
    except PrasizeError as exc:
        print(f"{label}: error: {exc}", file=sys.stderr)
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1
