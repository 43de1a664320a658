"""Supply rejection bench figures"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from prasize.bench.data import check_span, nominal_vout, print_post
from prasize.bench.loop import check_regulation, read_ac, read_operating_point
from prasize.errors import PrasizeError

# Files the psrr deck writes in its run folder
OPERATING_POINT = "psrr_op.txt"
SWEEP = "psrr_ac.txt"
FILES = {"operating_point": OPERATING_POINT, "sweep": SWEEP}

# AC sweep of VIN, Hz, and the frequency of the figure
START_HZ = 10.0
STOP_HZ = 10e6
POINTS_PER_DECADE = 20
FIGURE_HZ = 100e3


def template_values(sizes: dict) -> dict:
    return {"psrr_start_hz": f"{START_HZ:g}", "psrr_stop_hz": f"{STOP_HZ:g}",
            "psrr_points_per_decade": POINTS_PER_DECADE}


def rejection_db(frequency: np.ndarray, v_out: np.ndarray, v_in: np.ndarray, where: str,
                 at_hz: float = FIGURE_HZ) -> float:
    """-20 log10 |v(VOUT)/v(VIN)| at at_hz, interpolated in log frequency between the points around it."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise PrasizeError(f"{where}: the sweep spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz and does not "
                           f"cover {at_hz:g} Hz")
    if np.any(v_in == 0) or np.any(v_out == 0):
        raise PrasizeError(f"{where}: v(VIN) or v(VOUT) is zero at some frequency")
    gain_db = 20 * np.log10(np.abs(v_out / v_in))

    # Interpolate between the points around at_hz
    log_f = np.log10(frequency)
    return float(-np.interp(math.log10(at_hz), log_f, gain_db))


def measure(folder: Path, nominal_vout_v: float) -> float:
    """psrr_100k_db of one run folder."""
    op_path = folder / OPERATING_POINT
    values = read_operating_point(op_path)
    if "vout_v" not in values:
        raise PrasizeError(f"{op_path}: no vout_v line; the operating point did not converge")
    check_regulation(values["vout_v"], nominal_vout_v, str(op_path))

    path = folder / SWEEP
    frequency, v_out, v_in = read_ac(path, ("v(vout)", "v(vin)"))
    psrr_db = rejection_db(frequency, v_out, v_in, str(path))
    check_span(frequency, START_HZ, STOP_HZ, path, "sweep")
    return psrr_db


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The line that the psrr bench's post script prints."""
    return [f"psrr_100k_db = {measure(folder, nominal_vout(sizes_path)):.3f}"]


def main_cli(args) -> None:
    print_post(post, args)
