"""Output noise bench figures"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prasize.bench.data import check_span, nominal_vout, print_post, read_table
from prasize.bench.loop import check_regulation, read_operating_point
from prasize.errors import PrasizeError

# Files the noise deck writes in its run folder
OPERATING_POINT = "noise_op.txt"
SPECTRUM = "noise_spectrum.txt"
TOTAL = "noise_total.txt"
FILES = {"operating_point": OPERATING_POINT, "spectrum": SPECTRUM, "total": TOTAL}
# File the post script writes for the design note
CONTRIBUTORS = "noise_contributors.csv"

# Band of the noise figure, Hz, and points of the sweep
BAND_HZ = (10.0, 100e3)
POINTS_PER_DECADE = 20
# Contributors listed in CONTRIBUTORS
CONTRIBUTOR_COUNT = 5
# Largest relative gap between the devices' sum and the total spectrum, and between the integral here
# and ngspice's own. Both are sums of the same printed numbers, so they agree to the printed digits.
SUM_TOLERANCE = 1e-4
TOTAL_TOLERANCE = 1e-3
# Floor of a density before its logarithm, as ngspice's own integration takes it
DENSITY_FLOOR = 1e-38

# Strip the elements that the kit puts inside its devices, so that a resistor's head and body count as
# the one instance of the block's netlist.
KIT_ELEMENTS = re.compile(r"(\.x0)?\.(rbody|rhead)$|\.msky130_fd_pr__\w+$")
# A source's vector is its element's vector, a dot or an underscore, and the source's name
SOURCE_NAME = re.compile(r"^(.*)[._]([a-z0-9]+)$")
TOTAL_NAME = "onoise_spectrum"


@dataclass(frozen=True)
class Contributor:
    """One device's share of the output noise over the band."""
    device: str
    uvrms: float
    share: float


@dataclass(frozen=True)
class NoiseFigures:
    """What the noise bench prints and lists."""
    vout_noise_uvrms: float
    contributors: list[Contributor]


def element_vector(name: str, names: set[str]) -> str:
    """The element's own vector for one of its sources, such as onoise_r1 for onoise_r1_thermal."""
    match = SOURCE_NAME.match(name)
    if match and match.group(1) in names and not match.group(2).isdigit():
        return match.group(1)
    return name


def device_name(vector: str) -> str:
    """The block's instance behind an element's noise vector, such as xdut.xbias.xmn0."""
    element = re.sub(r"^onoise[._]", "", vector)
    element = re.sub(r"^[a-z]\.(?=.)", "", element)
    return KIT_ELEMENTS.sub("", element)


def read_spectrum(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and the output noise vectors, V^2/Hz, from the deck's wrdata file of the noise1 plot.

    nan stays in the vectors so that check_contributions can name its device.
    """
    names, data = read_table(path, "frequencies", "noise run")
    header = [name.lower() for name in names]
    if header[0] != "frequency" or TOTAL_NAME not in header:
        raise PrasizeError(f"{path}: header opens {' '.join(header[:3])!r}, expected frequency and {TOTAL_NAME}")
    frequency = data[:, 0]
    if not np.all(np.isfinite(frequency)):
        raise PrasizeError(f"{path}: a frequency is nan or inf")
    check_span(frequency, BAND_HZ[0], BAND_HZ[1], path, "noise sweep")
    columns = {name: data[:, k] for k, name in enumerate(header) if name.startswith("onoise")}
    return frequency, columns


def check_contributions(frequency: np.ndarray, columns: dict[str, np.ndarray], where: str) -> None:
    """Stop on a negative, nan or infinite density in the total or in any device's source."""
    names = set(columns)
    for name, density in columns.items():
        bad = ~np.isfinite(density) | (density < 0)
        if not np.any(bad):
            continue
        k = int(np.argmax(bad))
        what = "the total" if name == TOTAL_NAME else f"device {device_name(element_vector(name, names))} ({name})"
        raise PrasizeError(f"{where}: {what} reads {density[k]:.4g} V^2/Hz at {frequency[k]:.4g} Hz; noise "
                           f"cannot be negative or nan. The kit gives a fully-on nfet_g5v0d10v5 negative "
                           f"thermal noise, so look for a switch.")


def device_spectra(columns: dict[str, np.ndarray], where: str) -> dict[str, np.ndarray]:
    """Each device's output noise density, its elements summed, held to the total spectrum."""
    if TOTAL_NAME not in columns:
        raise PrasizeError(f"{where}: no {TOTAL_NAME}")
    names = set(columns) - {TOTAL_NAME}
    devices: dict[str, np.ndarray] = {}
    for name in sorted(names):
        # Skip a source of an element whose own vector is its sum
        if element_vector(name, names) != name:
            continue
        device = device_name(name)
        devices[device] = devices.get(device, 0) + columns[name]
    if not devices:
        raise PrasizeError(f"{where}: no device's noise in the spectrum")
    total = columns[TOTAL_NAME]
    gap = np.abs(sum(devices.values()) - total)
    if np.any(gap > SUM_TOLERANCE * total + 1e-30):
        k = int(np.argmax(gap / np.maximum(total, 1e-30)))
        raise PrasizeError(f"{where}: the devices' noise sums to {sum(devices.values())[k]:.6g} V^2/Hz at point "
                           f"{k + 1}, not the total {total[k]:.6g} V^2/Hz")
    return devices


def band_power(frequency: np.ndarray, density: np.ndarray) -> float:
    """Integral of a density over the sweep, power law between points, as ngspice integrates."""
    low_f, high_f = frequency[:-1], frequency[1:]
    low_d = np.maximum(density[:-1], DENSITY_FLOOR)
    high_d = np.maximum(density[1:], DENSITY_FLOOR)
    exponent = np.log(high_d / low_d) / np.log(high_f / low_f)
    rise = exponent + 1
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        power_law = high_d * high_f * (1 - (low_f / high_f) ** rise) / rise
    flat = high_d * (high_f - low_f)
    logarithmic = high_d * high_f * np.log(high_f / low_f)
    pieces = np.where(np.abs(exponent) < 1e-10, flat, np.where(np.abs(rise) < 1e-10, logarithmic, power_law))
    return float(np.sum(pieces))


def largest(powers: dict[str, float], count: int = CONTRIBUTOR_COUNT) -> list[tuple[str, float]]:
    """The count largest powers, largest first, ties by name."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]


def measure_spectrum(frequency: np.ndarray, columns: dict[str, np.ndarray], where: str) -> NoiseFigures:
    """Output noise over the band and its largest contributors."""
    check_contributions(frequency, columns, where)
    devices = device_spectra(columns, where)
    total_power = band_power(frequency, columns[TOTAL_NAME])
    if not total_power > 0:
        raise PrasizeError(f"{where}: output noise over the band is {total_power:.4g} V^2")
    powers = {device: band_power(frequency, density) for device, density in devices.items()}
    contributors = [Contributor(device=device, uvrms=math.sqrt(power) * 1e6, share=power / total_power)
                    for device, power in largest(powers)]
    return NoiseFigures(vout_noise_uvrms=math.sqrt(total_power) * 1e6, contributors=contributors)


def check_total(vout_noise_uvrms: float, path: Path) -> None:
    """Hold the integral to ngspice's own onoise_total."""
    if not path.is_file():
        raise PrasizeError(f"{path}: not written; the noise run did not finish")
    values = read_operating_point(path)
    if "onoise_total" not in values:
        raise PrasizeError(f"{path}: no onoise_total line")
    spice_power = values["onoise_total"]
    if not spice_power > 0:
        raise PrasizeError(f"{path}: onoise_total is {spice_power:.4g} V^2; noise cannot be negative")
    power = (vout_noise_uvrms * 1e-6) ** 2
    if abs(power - spice_power) > TOTAL_TOLERANCE * spice_power:
        raise PrasizeError(f"{path}: output noise integrates to {power:.6g} V^2, but ngspice's onoise_total "
                           f"is {spice_power:.6g} V^2")


def measure(folder: Path, nominal_vout_v: float) -> NoiseFigures:
    """The noise figures of one run folder."""
    op = read_operating_point(folder / OPERATING_POINT)
    if "vout_v" not in op:
        raise PrasizeError(f"{folder / OPERATING_POINT}: no vout_v line")
    check_regulation(op["vout_v"], nominal_vout_v, str(folder))

    frequency, columns = read_spectrum(folder / SPECTRUM)
    figures = measure_spectrum(frequency, columns, str(folder / SPECTRUM))
    check_total(figures.vout_noise_uvrms, folder / TOTAL)
    return figures


def contributors_csv(figures: NoiseFigures) -> str:
    lines = ["device,uvrms,share"]
    lines += [f"{item.device},{item.uvrms:.4f},{item.share:.4f}" for item in figures.contributors]
    return "\n".join(lines) + "\n"


def post(folder: Path, sizes_path: Path) -> list[str]:
    """The lines that the noise bench's post script prints; the contributors go to CONTRIBUTORS."""
    figures = measure(folder, nominal_vout(sizes_path))
    (folder / CONTRIBUTORS).write_text(contributors_csv(figures))
    return [f"vout_noise_uvrms = {figures.vout_noise_uvrms:.4f}"]


def template_values(sizes: dict) -> dict:
    return {"noise_points_per_decade": POINTS_PER_DECADE,
            "noise_start_hz": f"{BAND_HZ[0]:g}",
            "noise_stop_hz": f"{BAND_HZ[1]:g}"}


def main_cli(args) -> None:
    print_post(post, args)
