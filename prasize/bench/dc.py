"""Operating-point bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench import regulation
from prasize.bench.data import nominal_vout, print_post
from prasize.bench.loop import read_operating_point

# File the dc deck writes in its run folder
OPERATING_POINT = "dc_op.txt"
FILES = {"operating_point": OPERATING_POINT}


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the dc bench's post script prints."""
    path = folder / OPERATING_POINT
    values = read_operating_point(path)
    vout_v, iq_ua = regulation.operating_point(values, nominal_vout(sizes_path), str(path))
    return [f"vout_v = {vout_v:.5f}", f"iq_ua = {iq_ua:.4f}"]


def main_cli(args) -> None:
    print_post(post, args)
