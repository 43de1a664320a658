"""Late-bias start-up bench figures"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prasize.bench.data import nominal_vout, print_post
from prasize.bench.loop import check_regulation
from prasize.bench.startup import MAX_STEP_S, PRINT_STEP_S, RAMP_S, VECTORS, read_run, spice_time

# File the late-bias deck writes in its run folder
RUN = "startup_late.txt"
FILES = {"run": RUN}

# Reference and bias arrive 20 us after the ramp ends, with a short edge
ARRIVAL_S = RAMP_S + 20e-6
ARRIVAL_EDGE_S = 100e-9
STOP_S = 200e-6


@dataclass(frozen=True)
class PeakFigures:
    """Highest VOUT, when it came, and VOUT at the end of the run."""
    vout_peak_v: float
    peak_s: float
    final_v: float


def template_values(sizes: dict) -> dict:
    return {"ramp": spice_time(RAMP_S), "arrival": spice_time(ARRIVAL_S),
            "arrived": spice_time(ARRIVAL_S + ARRIVAL_EDGE_S), "stop": spice_time(STOP_S),
            "print_step": spice_time(PRINT_STEP_S), "max_step": spice_time(MAX_STEP_S)}


def peak(time: np.ndarray, vout: np.ndarray) -> tuple[float, float]:
    """Highest VOUT and its time."""
    k = int(np.argmax(vout))
    return float(vout[k]), float(time[k])


def measure(folder: Path, nominal_vout_v: float) -> PeakFigures:
    """The peak of one run folder, once VOUT regulates at the end of the run."""
    path = folder / RUN
    time, values = read_run(path, VECTORS, STOP_S)
    vout = values["v(vout)"]

    # Check the end, since a block that never starts has a harmless peak too
    check_regulation(float(vout[-1]), nominal_vout_v, f"{path} at the end of the run")
    vout_peak_v, peak_s = peak(time, vout)
    return PeakFigures(vout_peak_v=vout_peak_v, peak_s=peak_s, final_v=float(vout[-1]))


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The line that the late-bias bench's post script prints."""
    figures = measure(folder, nominal_vout(sizes_path))
    return [f"vout_peak_v = {figures.vout_peak_v:.5f}"]


def main_cli(args) -> None:
    print_post(post, args)
