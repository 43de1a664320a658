"""Load-step bench figures"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prasize.bench.data import nominal_vout, print_post
from prasize.bench.loop import check_regulation
from prasize.bench.startup import read_run, spice_time
from prasize.errors import PrasizeError

# File the step deck writes in its run folder
RUN = "step.txt"
FILES = {"run": RUN}
VECTORS = ("v(vout)", "v(xdut.gate)", "v(xdut.vref_gate)", "v(xdut.vctrl)")
CONTROL_NODES = ("v(xdut.vref_gate)", "v(xdut.vctrl)")

# Load step and run, s and A
STEP_START_S = 20e-6
STEP_EDGE_S = 1e-6
STEP_LOAD = "2m"
STOP_S = 200e-6
# Keep at least 100 points in a microsecond, so that ringing at a few MHz shows
PRINT_STEP_S = 10e-9
MAX_STEP_S = 10e-9
# Span at the end of the run over which the control nodes' swing counts
SWING_WINDOW_S = 10e-6


@dataclass(frozen=True)
class StepFigures:
    """What the step bench prints, in V, and VOUT before the step."""
    undershoot_v: float
    overshoot_v: float
    ctrl_swing_v: float
    before_v: float


def template_values(sizes: dict) -> dict:
    return {"step_start": spice_time(STEP_START_S), "step_end": spice_time(STEP_START_S + STEP_EDGE_S),
            "step_load": STEP_LOAD, "stop": spice_time(STOP_S), "print_step": spice_time(PRINT_STEP_S),
            "max_step": spice_time(MAX_STEP_S)}


def value_at(time: np.ndarray, values: np.ndarray, when_s: float) -> float:
    """A vector interpolated at one time inside the run."""
    if not time[0] <= when_s <= time[-1]:
        raise PrasizeError(f"{when_s * 1e6:g} us lies outside the run, {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    return float(np.interp(when_s, time, values))


def undershoot(time: np.ndarray, vout: np.ndarray, start_s: float) -> float:
    """VOUT's dip after start_s below its value at start_s."""
    after = time >= start_s
    return value_at(time, vout, start_s) - float(np.min(vout[after]))


def overshoot(time: np.ndarray, vout: np.ndarray, start_s: float) -> float:
    """VOUT's peak above its final value, after the dip that follows start_s."""
    after = np.nonzero(time >= start_s)[0]
    dip = int(after[np.argmin(vout[after])])
    return float(np.max(vout[dip:]) - vout[-1])


def swing(time: np.ndarray, nodes: dict[str, np.ndarray], window_s: float = SWING_WINDOW_S) -> float:
    """Largest peak-to-peak swing of the nodes over the last window of the run."""
    inside = time >= time[-1] - window_s
    if np.count_nonzero(inside) < 2:
        raise PrasizeError(f"fewer than 2 points in the last {window_s * 1e6:g} us")
    return max(float(np.ptp(values[inside])) for values in nodes.values())


def measure(folder: Path, nominal_vout_v: float) -> StepFigures:
    """The step figures of one run folder, once VOUT regulates before the step."""
    path = folder / RUN
    time, values = read_run(path, VECTORS, STOP_S)
    vout = values["v(vout)"]
    before = value_at(time, vout, STEP_START_S)
    check_regulation(before, nominal_vout_v, f"{path} before the step")
    return StepFigures(undershoot_v=undershoot(time, vout, STEP_START_S),
                       overshoot_v=overshoot(time, vout, STEP_START_S),
                       ctrl_swing_v=swing(time, {name: values[name] for name in CONTROL_NODES}),
                       before_v=before)


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the step bench's post script prints."""
    figures = measure(folder, nominal_vout(sizes_path))
    return [f"undershoot_mv = {figures.undershoot_v * 1e3:.4f}",
            f"overshoot_mv = {figures.overshoot_v * 1e3:.4f}",
            f"ctrl_swing_mv = {figures.ctrl_swing_v * 1e3:.5f}"]


def main_cli(args) -> None:
    print_post(post, args)
