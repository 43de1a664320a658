"""Bench data files"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from prasize.errors import PrasizeError


def read_table(path: Path, unit: str = "points", run: str = "analysis") -> tuple[list[str], np.ndarray]:
    """Header and numbers of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A missing or empty file, a line that is not numbers, a line of the wrong width or fewer than two
    rows stop with a message naming the file. nan and inf pass, for the caller to judge.
    """
    if not path.is_file():
        raise PrasizeError(f"{path}: not written; the {run} did not finish")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PrasizeError(f"{path}: empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PrasizeError(f"{path}: line {number} is not numbers: {line.strip()[:80]!r}") from None
        if len(values) != len(header):
            raise PrasizeError(f"{path}: line {number} has {len(values)} columns, expected {len(header)}")
        rows.append(values)
    if len(rows) < 2:
        raise PrasizeError(f"{path}: {len(rows)} {unit}, expected at least 2")
    return header, np.array(rows)


def read_real(path: Path, names: tuple[str, ...], scale: str | None = None) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Scale and real vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A missing, empty or garbled file, a header other than the one expected, or a value that is not
    finite stops with a message naming the file.
    """
    header, data = read_table(path)
    if len(header) != len(names) + 1 or [name.lower() for name in header[1:]] != [name.lower() for name in names] \
            or (scale is not None and header[0].lower() != scale.lower()):
        expected = " ".join([scale or "SCALE", *names])
        raise PrasizeError(f"{path}: header {' '.join(header)!r}, expected {expected!r}")
    if not np.all(np.isfinite(data)):
        raise PrasizeError(f"{path}: holds nan or inf")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def check_span(scale: np.ndarray, start: float, stop: float, path: Path, what: str = "run") -> None:
    """Stop unless the scale runs monotonically from start to stop, as a finished sweep or transient does."""
    step = np.diff(scale)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise PrasizeError(f"{path}: the {what}'s scale is not monotonic")
    tolerance = 1e-6 * max(abs(start), abs(stop), 1e-12)
    if abs(scale[0] - start) > tolerance or abs(scale[-1] - stop) > tolerance:
        raise PrasizeError(f"{path}: the {what} spans {scale[0]:.6g} to {scale[-1]:.6g}, expected {start:.6g} "
                           f"to {stop:.6g}; it stopped early or did not converge")


def environment(name: str) -> str:
    """A variable that signoff or prasize confirm sets for a post script; a missing one stops."""
    value = os.environ.get(name)
    if not value:
        raise PrasizeError(f"environment variable {name} is not set; the post script runs under signoff or prasize confirm")
    return value


def sizes_voltage(sizes_path: Path, key: str) -> float:
    """A positive voltage from sizes.json, such as vout_v or vref_v."""
    import json

    if not sizes_path.is_file():
        raise PrasizeError(f"{sizes_path}: sizes not found")
    try:
        value = json.loads(sizes_path.read_text())[key]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise PrasizeError(f"{sizes_path}: no readable {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrasizeError(f"{sizes_path}: {key} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise PrasizeError(f"{sizes_path}: {key} is {value}")
    return float(value)


def nominal_vout(sizes_path: Path) -> float:
    """The block's nominal VOUT from sizes.json."""
    return sizes_voltage(sizes_path, "vout_v")


def print_post(post, args) -> None:
    """Print the lines of post(folder, sizes_path) for one run folder, as a post script."""
    folder = Path(args.dir or environment("SIGNOFF_DIR"))
    sizes = Path(args.sizes or f"netlist/{args.kit}/sizes.json")
    for line in post(folder, sizes):
        print(line)
    sys.stdout.flush()
