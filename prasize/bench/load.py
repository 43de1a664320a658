"""Load-regulation bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench import regulation
from prasize.bench.data import nominal_vout, print_post

# File the load deck writes in its run folder
SWEEP = "load_sweep.txt"
FILES = {"sweep": SWEEP}


def template_values(sizes: dict) -> dict:
    return regulation.sweep_values(sizes)


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the load bench's post script prints."""
    _, vout = regulation.read_sweep(folder / SWEEP, "i-sweep", 0.0, regulation.LOAD_MAX_A, nominal_vout(sizes_path))
    return [f"load_reg_mv = {regulation.load_regulation_mv(vout):.4f}"]


def main_cli(args) -> None:
    print_post(post, args)
