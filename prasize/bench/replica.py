"""Replica loop bench figures"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from prasize.bench import loop
from prasize.bench.data import nominal_vout, print_post, sizes_voltage
from prasize.errors import PrasizeError

# Files the replica deck writes in its run folder
OPERATING_POINT = "replica_op.txt"
VOLTAGE_RUN = "replica_v.txt"
CURRENT_RUN = "replica_i.txt"
FILES = {"operating_point": OPERATING_POINT, "voltage_run": VOLTAGE_RUN, "current_run": CURRENT_RUN}


def replica_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain of one run folder of the replica deck."""
    return loop.probe_gain(folder, (VOLTAGE_RUN, CURRENT_RUN), ("fbr", "fba"))


def measure(folder: Path, nominal_vout_v: float, vref_v: float) -> loop.Crossing:
    """UGF and phase margin of the replica loop, once VOUT and the replica tap both regulate."""
    path = folder / OPERATING_POINT
    op = loop.read_operating_point(path)
    for name in ("vout_v", "fbr_v"):
        if name not in op:
            raise PrasizeError(f"{path}: no {name} line")
    loop.check_regulation(op["vout_v"], nominal_vout_v, str(folder))
    loop.check_regulation(op["fbr_v"], vref_v, str(folder), node="FBR")

    frequency, gain = replica_gain(folder)
    return loop.crossing(frequency, gain, str(folder / VOLTAGE_RUN))


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the replica_loop bench's post script prints."""
    figures = measure(folder, nominal_vout(sizes_path), sizes_voltage(sizes_path, "vref_v"))
    return [f"pm_deg = {figures.pm_deg:.4f}", f"ugf_hz = {figures.ugf_hz:.6g}"]


def main_cli(args) -> None:
    print_post(post, args)
