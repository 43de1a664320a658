"""Mismatch sample bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench.data import nominal_vout, print_post
from prasize.bench.loop import check_regulation, read_operating_point
from prasize.errors import PrasizeError

# File the mc deck writes in its run folder
OPERATING_POINT = "mc_op.txt"
FILES = {"operating_point": OPERATING_POINT}

# Set the load in the deck, as the row has no `at` and signoff then gives no {iload}
LOAD_A = 1e-3


def template_values(sizes: dict) -> dict:
    return {"load_a": f"{LOAD_A:g}"}


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The line that the mc bench's post script prints."""
    path = folder / OPERATING_POINT
    values = read_operating_point(path)
    if "vout_v" not in values:
        raise PrasizeError(f"{path}: no vout_v line; the operating point did not converge")
    check_regulation(values["vout_v"], nominal_vout(sizes_path), str(path))
    return [f"vout_v = {values['vout_v']:.6f}"]


def main_cli(args) -> None:
    print_post(post, args)
