"""Loop-gain bench figures"""

from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prasize.bench.data import environment, nominal_vout
from prasize.errors import PrasizeError
from prasize.limits import parse_si

# Files the loop deck writes in its run folder
OPERATING_POINT = "loop_op.txt"
VOLTAGE_RUN = "loop_v.txt"
CURRENT_RUN = "loop_i.txt"
ZERO_RUN = "loop_y.txt"
FILES = {"operating_point": OPERATING_POINT, "voltage_run": VOLTAGE_RUN, "current_run": CURRENT_RUN,
         "zero_run": ZERO_RUN}

# Band of the z1 fit, Hz. Above a few MHz the NRC and body parasitics add poles that a fit of this
# order cannot follow, and the zero is found from the branch's shape below it.
ZERO_BAND_HZ = (1e3, 3e6)
# Largest relative residue of the z1 fit over its band
ZERO_FIT_RESIDUE = 0.01
# Iterations of the reweighted fit
FIT_ITERATIONS = 30
# Largest share of VOUT by which the operating point may miss its nominal value
REGULATION_SHARE = 0.05


@dataclass(frozen=True)
class Crossing:
    """Where |T| crosses 0 dB."""
    ugf_hz: float
    pm_deg: float


@dataclass(frozen=True)
class ZeroFit:
    """The z1 fit: signed zero, residue, and the second zero."""
    z1_hz: float
    residue: float
    other_hz: float


def read_ac(path: Path, names: tuple[str, str]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency and two complex vectors from an ngspice wrdata file with one scale and vector names."""
    if not path.is_file():
        raise PrasizeError(f"{path}: not written; the AC run did not finish")
    lines = path.read_text().splitlines()
    if not lines:
        raise PrasizeError(f"{path}: empty")
    header = lines[0].split()
    expected = ["frequency", names[0], names[0], names[1], names[1]]
    if header != expected:
        raise PrasizeError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PrasizeError(f"{path}: line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != 5:
            raise PrasizeError(f"{path}: line {number} has {len(values)} columns, expected 5")
        rows.append(values)
    if len(rows) < 10:
        raise PrasizeError(f"{path}: {len(rows)} frequencies, expected at least 10")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PrasizeError(f"{path}: holds nan or inf")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PrasizeError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def read_operating_point(path: Path) -> dict[str, float]:
    """The 'name = value' lines of the deck's operating-point file."""
    if not path.is_file():
        raise PrasizeError(f"{path}: not written; the operating point did not finish")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise PrasizeError(f"{path}: line {number} is not 'name = number': {line.strip()!r}") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise PrasizeError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
    return values


def check_regulation(vout_v: float, nominal_v: float, where: str, node: str = "VOUT") -> None:
    """Stop unless the node sits within REGULATION_SHARE of its nominal value."""
    if not abs(vout_v - nominal_v) <= REGULATION_SHARE * nominal_v:
        raise PrasizeError(f"{where}: operating point does not regulate: {node} = {vout_v:.4g} V against "
                           f"{nominal_v:g} V nominal; no figure is taken from it")


def tian(v_out: np.ndarray, v_sense: np.ndarray, i_out: np.ndarray, i_probe: np.ndarray) -> np.ndarray:
    """Loop gain from the two injections of Tian's probe.

    The voltage run gives Tv = -v(VOUT)/v(SENSE). In the current run the injected unit current splits
    into i_out into VOUT's side and i_probe through the probe into SENSE's side, so Ti = i_out/i_probe.
    The two combine as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    t_voltage = -v_out / v_sense
    t_current = i_out / i_probe
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def crossing(frequency: np.ndarray, gain: np.ndarray, where: str) -> Crossing:
    """UGF and phase margin; a gain that never crosses 0 dB, or crosses it more than once, stops."""
    if np.any(gain == 0):
        raise PrasizeError(f"{where}: loop gain is zero at some frequency")
    phase0 = math.degrees(np.angle(gain[0]))
    if abs(phase0) >= 90:
        raise PrasizeError(f"{where}: loop gain at {frequency[0]:g} Hz has phase {phase0:.1f} deg, "
                           f"not negative feedback")
    magnitude_db = 20 * np.log10(np.abs(gain))
    above = magnitude_db > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        where_db = "above" if above[0] else "below"
        raise PrasizeError(f"{where}: loop gain stays {where_db} 0 dB from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if len(changes) > 1:
        found = ", ".join(f"{frequency[k]:.4g} Hz" for k in changes)
        raise PrasizeError(f"{where}: loop gain crosses 0 dB {len(changes)} times (near {found})")
    if not above[0]:
        raise PrasizeError(f"{where}: loop gain rises through 0 dB at {frequency[changes[0]]:.4g} Hz")

    # Interpolate in log frequency
    k = int(changes[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return Crossing(ugf_hz=10 ** log_f, pm_deg=180.0 + phase_at)


def rational_fit(s: np.ndarray, response: np.ndarray, numerator_order: int, denominator_order: int):
    """Numerator and denominator (rising powers, denominator's constant 1) fitting response(s).

    Sanathanan-Koerner iterations on the relative error; s is scaled to order one by the caller.
    """
    denominator = np.ones_like(response)
    weight_base = 1 / np.abs(response)
    numerator_coefficients = denominator_coefficients = None
    for _ in range(FIT_ITERATIONS):
        columns = [s ** k for k in range(numerator_order + 1)]
        columns += [-response * s ** k for k in range(1, denominator_order + 1)]
        weight = weight_base / np.abs(denominator)
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator_coefficients = solution[:numerator_order + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[numerator_order + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)
    fitted = np.polyval(numerator_coefficients[::-1], s) / denominator
    residue = float(np.max(np.abs(fitted - response) / np.abs(response)))
    return numerator_coefficients, denominator_coefficients, residue


def signed_zero(frequency: np.ndarray, transadmittance: np.ndarray, where: str,
                band_hz: tuple[float, float] = ZERO_BAND_HZ, bound: float = ZERO_FIT_RESIDUE) -> ZeroFit:
    """z1 from the short-circuit transadmittance GATE to VOUT, signed: negative in the right half-plane.

    With VOUT held at AC ground, y21 = -gm + s C_gd + s C_C/(1 + s R_C C_C), whose numerator is the
    numerator of V(VOUT)/V(GATE). A fit of two zeros and one pole gives z1 as the zero of least magnitude.
    """
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if np.count_nonzero(inside) < 10:
        raise PrasizeError(f"{where}: fewer than 10 frequencies from {band_hz[0]:g} to {band_hz[1]:g} Hz for the z1 fit")
    if np.any(transadmittance[inside] == 0):
        raise PrasizeError(f"{where}: transadmittance is zero inside the z1 band")
    omega = 2 * math.pi * frequency[inside]
    scale = math.sqrt(omega[0] * omega[-1])
    numerator, _, residue = rational_fit(1j * omega / scale, transadmittance[inside], 2, 1)
    if not residue <= bound:
        raise PrasizeError(f"{where}: z1 fit leaves a residue of {residue:.3g}, above its bound {bound:g}")
    if numerator[2] == 0:
        raise PrasizeError(f"{where}: z1 fit found one zero, expected two")
    roots = sorted(np.roots(numerator[::-1]) * scale, key=abs)
    if any(abs(root.imag) > 1e-6 * abs(root) for root in roots):
        raise PrasizeError(f"{where}: z1 fit found a complex pair of zeros ({roots[0] / (2 * math.pi):.4g} Hz)")
    return ZeroFit(z1_hz=float(-roots[0].real / (2 * math.pi)), residue=residue,
                   other_hz=float(-roots[1].real / (2 * math.pi)))


def signed_ratio(predicted: float, measured: float) -> float:
    """predicted/measured, made negative when the measured zero lies in the right half-plane."""
    if measured == 0:
        raise PrasizeError("measured value is zero")
    ratio = predicted / measured
    return -abs(ratio) if measured < 0 else ratio


def read_predictions(path: Path) -> list[dict[str, str]]:
    """The sizer's predictions as rows of strings; a missing or garbled file stops."""
    if not path.is_file():
        raise PrasizeError(f"{path}: predictions not found; run `make size`")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    needed = {"corner", "vin_v", "iload_a", "ugf_hz", "z1_hz"}
    if not rows or not needed <= set(rows[0]):
        raise PrasizeError(f"{path}: expected columns {', '.join(sorted(needed))}")
    return rows


def prediction_row(rows: list[dict[str, str]], corner: str, vin_v: float, iload_a: float,
                   path: Path) -> tuple[dict[str, str], str]:
    """The sizer's row at one corner, VIN and load, and the point's name; a point that it did not cover stops."""
    found = []
    for row in rows:
        try:
            row_vin = float(row["vin_v"])
            row_load = float(row["iload_a"])
        except (TypeError, ValueError):
            raise PrasizeError(f"{path}: row {row} has a garbled vin_v or iload_a") from None
        if row["corner"] == corner and math.isclose(row_vin, vin_v, rel_tol=1e-9, abs_tol=1e-9) \
                and math.isclose(row_load, iload_a, rel_tol=1e-9, abs_tol=1e-15):
            found.append(row)
    key = f"corner {corner}, VIN {vin_v:g} V, load {iload_a:g} A"
    if not found:
        raise PrasizeError(f"{path}: no prediction at {key}")
    if len(found) > 1:
        raise PrasizeError(f"{path}: {len(found)} predictions at {key}")
    return found[0], key


def prediction(rows: list[dict[str, str]], corner: str, vin_v: float, iload_a: float, path: Path,
               names: tuple[str, ...] = ("ugf_hz", "z1_hz")) -> dict[str, float]:
    """The predicted figures at one corner, VIN and load; a key that the sizer did not cover stops."""
    row, key = prediction_row(rows, corner, vin_v, iload_a, path)
    figures = {}
    for name in names:
        if row.get(name) is None:
            raise PrasizeError(f"{path}: no column {name}")
        try:
            figures[name] = float(row[name])
        except (TypeError, ValueError):
            raise PrasizeError(f"{path}: {name} at {key} is {row[name]!r}, not a number") from None
        if not math.isfinite(figures[name]) or figures[name] == 0:
            raise PrasizeError(f"{path}: {name} at {key} is {figures[name]}")
    return figures


@dataclass(frozen=True)
class LoopFigures:
    """What the loop bench prints."""
    pm_deg: float
    ugf_hz: float
    z1_hz: float
    z1_residue: float


def probe_gain(folder: Path, runs: tuple[str, str], nodes: tuple[str, str]) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain from the voltage and current runs of a probe from nodes[0] to nodes[1]."""
    driven, sensed = nodes
    frequency, v_driven, v_sensed = read_ac(folder / runs[0], (f"v({driven})", f"v({sensed})"))
    frequency_i, _, i_probe = read_ac(folder / runs[1], (f"v({driven})", "i(vi)"))
    if not np.array_equal(frequency, frequency_i):
        raise PrasizeError(f"{folder}: the voltage and current runs have different frequencies")
    # Current into the driven side is the unit injection plus the probe's branch current, which ngspice
    # counts from the sensed side through VI; the probe's share into the sensed side is its negative.
    return frequency, tian(v_driven, v_sensed, 1 + i_probe, -i_probe)


def loop_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain of one run folder of the loop deck."""
    return probe_gain(folder, (VOLTAGE_RUN, CURRENT_RUN), ("vout", "sense"))


def measure(folder: Path, nominal_vout_v: float) -> LoopFigures:
    """The loop figures of one run folder."""
    op = read_operating_point(folder / OPERATING_POINT)
    if "vout_v" not in op:
        raise PrasizeError(f"{folder / OPERATING_POINT}: no vout_v line")
    check_regulation(op["vout_v"], nominal_vout_v, str(folder))

    frequency, gain = loop_gain(folder)
    loop = crossing(frequency, gain, str(folder / VOLTAGE_RUN))

    frequency_y, i_short, v_gate = read_ac(folder / ZERO_RUN, ("i(vz)", "v(xdut.gate)"))
    if np.any(v_gate == 0):
        raise PrasizeError(f"{folder / ZERO_RUN}: v(GATE) is zero at some frequency")
    zero = signed_zero(frequency_y, i_short / v_gate, str(folder / ZERO_RUN))
    return LoopFigures(pm_deg=loop.pm_deg, ugf_hz=loop.ugf_hz, z1_hz=zero.z1_hz, z1_residue=zero.residue)


def post(folder: Path, sizes_path: Path, predictions_path: Path, corner: str, vdd: str, iload: str) -> list[str]:
    """The lines that the loop bench's post script prints."""
    nominal = nominal_vout(sizes_path)
    vin_v = parse_si(vdd, "SIGNOFF_VDD")
    iload_a = parse_si(iload, "SIGNOFF_ILOAD")
    predicted = prediction(read_predictions(predictions_path), corner, vin_v, iload_a, predictions_path)
    figures = measure(folder, nominal)
    return [f"pm_deg = {figures.pm_deg:.4f}",
            f"ugf_hz = {figures.ugf_hz:.6g}",
            f"z1_hz = {figures.z1_hz:.6g}",
            f"ugf_ratio = {signed_ratio(predicted['ugf_hz'], figures.ugf_hz):.5f}",
            f"z1_ratio = {signed_ratio(predicted['z1_hz'], figures.z1_hz):.5f}"]


def main_cli(args) -> None:
    folder = Path(args.dir or environment("SIGNOFF_DIR"))
    kit = args.kit
    sizes = Path(args.sizes or f"netlist/{kit}/sizes.json")
    predictions = Path(args.predictions or f"netlist/{kit}/predictions.csv")
    lines = post(folder, sizes, predictions,
                 environment("SIGNOFF_CORNER"), environment("SIGNOFF_VDD"), environment("SIGNOFF_ILOAD"))
    for line in lines:
        print(line)
    sys.stdout.flush()
