"""Fixed-R_C loop bench figures"""

from __future__ import annotations

from pathlib import Path

from prasize.bench.data import nominal_vout, print_post
from prasize.bench.loop import Crossing, check_regulation, crossing, probe_gain, read_operating_point
from prasize.errors import PrasizeError

# Files the loop_fixed deck writes in its run folder
OPERATING_POINT = "loop_fixed_op.txt"
VOLTAGE_RUN = "loop_fixed_v.txt"
CURRENT_RUN = "loop_fixed_i.txt"
FILES = {"operating_point": OPERATING_POINT, "voltage_run": VOLTAGE_RUN, "current_run": CURRENT_RUN}


def measure(folder: Path, nominal_vout_v: float, files: dict[str, str] = FILES) -> Crossing:
    """UGF and phase margin of one run folder, once VOUT regulates.

    files names the deck's operating point and its two probe runs. The loop deck writes the same three,
    under its own names, so that compare reads both decks alike.
    """
    path = folder / files["operating_point"]
    op = read_operating_point(path)
    if "vout_v" not in op:
        raise PrasizeError(f"{path}: no vout_v line")
    check_regulation(op["vout_v"], nominal_vout_v, str(folder))

    frequency, gain = probe_gain(folder, (files["voltage_run"], files["current_run"]), ("vout", "sense"))
    return crossing(frequency, gain, str(folder / files["voltage_run"]))


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the loop_fixed bench's post script prints."""
    figures = measure(folder, nominal_vout(sizes_path))
    return [f"pm_deg = {figures.pm_deg:.4f}", f"ugf_hz = {figures.ugf_hz:.6g}"]


def main_cli(args) -> None:
    print_post(post, args)
