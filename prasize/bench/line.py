"""Line-regulation bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench import regulation
from prasize.bench.data import nominal_vout, print_post

# File the line deck writes in its run folder
SWEEP = "line_sweep.txt"
FILES = {"sweep": SWEEP}


def template_values(sizes: dict) -> dict:
    return regulation.sweep_values(sizes)


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the line bench's post script prints."""
    nominal = nominal_vout(sizes_path)
    vin, vout = regulation.read_sweep(folder / SWEEP, "v-sweep", regulation.line_start_v(nominal),
                                      regulation.VIN_MAX_V, nominal)
    return [f"line_reg_mv_per_v = {regulation.line_regulation_mv_per_v(vin, vout):.4f}"]


def main_cli(args) -> None:
    print_post(post, args)
