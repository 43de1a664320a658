"""Bode plots of the loop gain"""

from __future__ import annotations

import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


@dataclass
class Curve:
    """One run's loop gain, or the message of the run that gave none."""
    label: str
    frequency: np.ndarray | None = None
    gain: np.ndarray | None = None
    error: str | None = None


def draw(curves: list[Curve], title: str, footer: str, target: Path) -> None:
    """Magnitude above phase, one line a run; a run without a curve is named under the plot."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(9, 7), sharex=True)
    missing = []
    for curve in curves:
        if curve.gain is None:
            missing.append(curve.label)
            continue
        magnitude.semilogx(curve.frequency, 20 * np.log10(np.abs(curve.gain)), label=curve.label)
        phase.semilogx(curve.frequency, np.degrees(np.unwrap(np.angle(curve.gain))), label=curve.label)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    if len(missing) < len(curves):
        magnitude.legend(fontsize=8)
    figure.suptitle(title)
    notes = [footer]
    if missing:
        notes.insert(0, f"No curve, the run failed: {', '.join(missing)}.")
    lines = textwrap.wrap(" ".join(notes), 160)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.02 + 0.02 * len(lines), 1, 0.96))
    target.parent.mkdir(parents=True, exist_ok=True)
    # Fix the metadata, so that the same runs give the same file.
    figure.savefig(target, dpi=90, metadata={"Software": None})
    plt.close(figure)
