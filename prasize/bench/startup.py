"""Start-up bench figures"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prasize.bench.data import check_span, nominal_vout, print_post, read_real
from prasize.bench.loop import check_regulation
from prasize.errors import PrasizeError

# File the start-up deck writes in its run folder
RUN = "startup.txt"
FILES = {"run": RUN}
# Vectors of the transient files
VECTORS = ("v(vin)", "v(vout)", "v(xdut.gate)", "v(xdut.vref_gate)", "v(xdut.vctrl)")

# VIN ramp and run, s
RAMP_S = 10e-6
STOP_S = 300e-6
PRINT_STEP_S = 10e-9
MAX_STEP_S = 20e-9
# Band around the final value that VOUT must enter and stay in
BAND_SHARE = 0.02
# Settledness: over the last SETTLED_WINDOW_S, VOUT stays within SETTLED_SHARE of its final value
SETTLED_WINDOW_S = 50e-6
SETTLED_SHARE = 0.002


@dataclass(frozen=True)
class StartupFigures:
    """What the start-up bench prints, and the final value that the first two refer to."""
    t_settle_s: float
    overshoot_v: float
    vout_peak_v: float
    final_v: float


def spice_time(seconds: float) -> str:
    """Seconds as a SPICE number in us or ns."""
    if seconds >= 1e-6:
        return f"{round(seconds * 1e6, 6):g}u"
    return f"{round(seconds * 1e9, 6):g}n"


def template_values(sizes: dict) -> dict:
    return {"ramp": spice_time(RAMP_S), "stop": spice_time(STOP_S), "print_step": spice_time(PRINT_STEP_S),
            "max_step": spice_time(MAX_STEP_S)}


def read_run(path: Path, vectors: tuple[str, ...], stop_s: float) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and vectors of a transient that ran from 0 to stop_s; one that stopped early stops."""
    time, values = read_real(path, vectors, scale="time")
    check_span(time, 0.0, stop_s, path, what="transient")
    return time, values


def check_settled(time: np.ndarray, vout: np.ndarray, where: str, window_s: float = SETTLED_WINDOW_S,
                  share: float = SETTLED_SHARE) -> float:
    """VOUT's final value, the last point; stops unless VOUT stays within share of it over the last window."""
    final = float(vout[-1])
    inside = time >= time[-1] - window_s
    if np.count_nonzero(inside) < 2:
        raise PrasizeError(f"{where}: fewer than 2 points in the last {window_s * 1e6:g} us")
    spread = float(np.max(np.abs(vout[inside] - final)))
    if not spread <= share * abs(final):
        raise PrasizeError(f"{where}: VOUT has not settled by the end of the run; over the last {window_s * 1e6:g} us "
                           f"it lies up to {spread * 1e3:.3g} mV from its final {final:.4g} V, more than "
                           f"{share * 100:g}% of it")
    return final


def settle_time(time: np.ndarray, vout: np.ndarray, final: float, share: float = BAND_SHARE) -> float:
    """Time at which VOUT enters, for the last time, the band of share around final, interpolated at its edge."""
    band = share * abs(final)
    outside = np.nonzero(np.abs(vout - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    k = int(outside[-1])
    if k == len(vout) - 1:
        raise PrasizeError(f"VOUT ends outside {share * 100:g}% of {final:.4g} V")
    edge = final + band if vout[k] > final else final - band
    part = (edge - vout[k]) / (vout[k + 1] - vout[k])
    return float(time[k] + part * (time[k + 1] - time[k]))


def overshoot(vout: np.ndarray, final: float) -> float:
    """VOUT's peak above its final value."""
    return float(np.max(vout) - final)


def measure(folder: Path, nominal_vout_v: float) -> StartupFigures:
    """The start-up figures of one run folder."""
    path = folder / RUN
    time, values = read_run(path, VECTORS, STOP_S)
    vout = values["v(vout)"]
    final = check_settled(time, vout, str(path))
    check_regulation(final, nominal_vout_v, str(path))
    return StartupFigures(t_settle_s=settle_time(time, vout, final), overshoot_v=overshoot(vout, final),
                          vout_peak_v=float(np.max(vout)), final_v=final)


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the start-up bench's post script prints."""
    figures = measure(folder, nominal_vout(sizes_path))
    return [f"t_settle_us = {figures.t_settle_s * 1e6:.4f}",
            f"overshoot_mv = {figures.overshoot_v * 1e3:.4f}",
            f"vout_peak_v = {figures.vout_peak_v:.5f}"]


def main_cli(args) -> None:
    print_post(post, args)
