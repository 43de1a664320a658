"""DC regulation bench figures"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from prasize.bench.data import check_span, read_real
from prasize.bench.loop import check_regulation
from prasize.errors import PrasizeError

# Sweeps of the load, line and dropout decks
VIN_MAX_V = 3.6
VIN_MIN_V = 2.0
HEADROOM_V = 0.5
LOAD_MAX_A = 2e-3
LOAD_STEP_A = 20e-6
LINE_STEP_V = 10e-3
# Step the dropout sweep by 5 mV. Under signoff's hsa mode each sky130 DC point takes about 0.1 s of
# gmin stepping, and a 1 mV step moved the interpolated dropout by 0.03 mV only.
DROPOUT_STEP_V = 5e-3
# Share of VOUT at VIN_MAX_V by which VOUT falls at the dropout point
DROPOUT_SHARE = 0.01


def line_start_v(vout_v: float) -> float:
    """Lowest VIN of the line sweep, VOUT + 0.5 V and at least 2.0 V."""
    return round(max(vout_v + HEADROOM_V, VIN_MIN_V), 6)


def dropout_stop_v(vout_v: float) -> float:
    """Lowest VIN of the dropout sweep.

    A sweep down to VOUT's nominal value finds any dropout above 1% of VOUT.
    """
    return round(vout_v, 6)


def sweep_values(sizes: dict) -> dict:
    """The sweep limits as the decks print them."""
    vout_v = float(sizes["vout_v"])
    return {"vin_max_v": f"{VIN_MAX_V:g}", "load_max_a": f"{LOAD_MAX_A:g}", "load_step_a": f"{LOAD_STEP_A:g}",
            "line_start_v": f"{line_start_v(vout_v):g}", "line_step_v": f"{LINE_STEP_V:g}",
            "dropout_stop_v": f"{dropout_stop_v(vout_v):g}", "dropout_step_v": f"{DROPOUT_STEP_V:g}"}


def operating_point(values: dict[str, float], nominal_v: float, where: str) -> tuple[float, float]:
    """VOUT in V and the ground current in uA of a regulating operating point."""
    for name in ("vout_v", "iq_ua"):
        if name not in values:
            raise PrasizeError(f"{where}: no {name} line")
    check_regulation(values["vout_v"], nominal_v, where)
    return values["vout_v"], values["iq_ua"]


def read_sweep(path: Path, scale: str, start: float, stop: float, nominal_v: float) -> tuple[np.ndarray, np.ndarray]:
    """Scale and VOUT of a finished sweep whose first point regulates.

    Only the first point is held to the regulation band, as ngspice finds the operating point there and
    a false state would start the sweep. Later points may leave the band, and the figure then shows it.
    """
    swept, vectors = read_real(path, ("v(vout)",), scale=scale)
    check_span(swept, start, stop, path, "sweep")
    vout = vectors["v(vout)"]
    check_regulation(float(vout[0]), nominal_v, str(path))
    return swept, vout


def spread_mv(vout: np.ndarray) -> float:
    """Largest minus smallest VOUT, mV."""
    return float(np.max(vout) - np.min(vout)) * 1e3


def load_regulation_mv(vout: np.ndarray) -> float:
    """Largest minus smallest VOUT over the load sweep, mV."""
    return spread_mv(vout)


def line_regulation_mv_per_v(vin: np.ndarray, vout: np.ndarray) -> float:
    """Largest minus smallest VOUT over the line sweep, divided by the span of VIN, mV/V."""
    span_v = float(np.max(vin) - np.min(vin))
    if span_v <= 0:
        raise PrasizeError("line sweep spans no VIN")
    return spread_mv(vout) / span_v


def dropout_mv(vin: np.ndarray, vout: np.ndarray, where: str, share: float = DROPOUT_SHARE) -> float:
    """VIN - VOUT where a falling VIN first brings VOUT share below its value at the sweep's first point.

    The crossing is interpolated between the two sweep points around it.
    """
    if not np.all(np.diff(vin) < 0):
        raise PrasizeError(f"{where}: VIN does not fall along the dropout sweep")
    if not vout[0] > 0:
        raise PrasizeError(f"{where}: VOUT is {vout[0]:.4g} V at VIN {vin[0]:g} V")
    threshold_v = (1 - share) * vout[0]
    below = np.nonzero(vout < threshold_v)[0]
    if len(below) == 0:
        raise PrasizeError(f"{where}: VOUT never falls {share:.0%} below its {vout[0]:.4f} V at VIN {vin[0]:g} V; "
                           f"the lowest is {np.min(vout):.4f} V down to VIN {vin[-1]:g} V")

    # Interpolate between the last point above and the first below
    k = int(below[0])
    part = (vout[k - 1] - threshold_v) / (vout[k - 1] - vout[k])
    vin_at_v = vin[k - 1] + part * (vin[k] - vin[k - 1])
    return float(vin_at_v - threshold_v) * 1e3
