"""Dropout bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench import regulation
from prasize.bench.data import nominal_vout, print_post

# File the dropout deck writes in its run folder
SWEEP = "dropout_sweep.txt"
FILES = {"sweep": SWEEP}


def template_values(sizes: dict) -> dict:
    return regulation.sweep_values(sizes)


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the dropout bench's post script prints."""
    nominal = nominal_vout(sizes_path)
    path = folder / SWEEP
    vin, vout = regulation.read_sweep(path, "v-sweep", regulation.VIN_MAX_V, regulation.dropout_stop_v(nominal),
                                      nominal)
    return [f"dropout_mv = {regulation.dropout_mv(vin, vout, str(path)):.3f}"]


def main_cli(args) -> None:
    print_post(post, args)
