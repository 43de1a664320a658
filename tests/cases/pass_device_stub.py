"""Stand-in pass device"""

from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

# Draw only what prasize.layout.ldo_pass reads from the device, so the stub is no legal device.
# Space the fingers at the generator's pitch, 0.79 um at L 0.5 um.
PITCH_UM = 0.79
COLUMN_W_UM = 0.23
ROW_H_UM = 6.0
ROW_PITCH_UM = 7.18
PAD_W_UM, PAD_H_UM = 0.46, 0.23


def draw_pass_device_stub(path: Path, layers: dict[str, tuple[int, int]], cell: str = "ldo_pass_pfet",
                          nf: int = 3, rows: int = 2, with_diff: bool = True) -> Path:
    """Write a GDS holding cell with rows x nf fingers; layers maps kit keys to (layer, datatype)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    diff = layout.layer(*layers["diff"])
    met1 = layout.layer(*layers["met1"])
    nwell = layout.layer(*layers["nwell"])

    def box(index, x0, y0, x1, y1):
        top.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    width = nf * PITCH_UM + COLUMN_W_UM
    for r in range(rows):
        y0 = r * ROW_PITCH_UM
        if with_diff:
            box(diff, -0.03, y0, width + 0.03, y0 + ROW_H_UM)
        for k in range(nf + 1):
            x = k * PITCH_UM
            box(met1, x, y0, x + COLUMN_W_UM, y0 + ROW_H_UM)
        for k in range(nf):
            x = k * PITCH_UM + COLUMN_W_UM + 0.05
            box(met1, x, y0 - 0.435, x + PAD_W_UM, y0 - 0.435 + PAD_H_UM)
            box(met1, x, y0 + ROW_H_UM + 0.205, x + PAD_W_UM, y0 + ROW_H_UM + 0.205 + PAD_H_UM)
    box(nwell, -0.2, -0.6, width + 0.2, (rows - 1) * ROW_PITCH_UM + ROW_H_UM + 0.6)
    layout.write(str(path))
    return path


def write_pass_sizes(path: Path, fingers: int = 40, kit: str = "sky130", finger_w_um: float = 6.0,
                     l_um: float = 0.5) -> Path:
    """Write a sizes.json that holds the pass device alone, as the sizer writes it."""
    data = {
        "generated": "by tests/cases/pass_device_stub.py",
        "kit": kit,
        "vout_v": 1.8,
        "vref_v": 0.6,
        "cells": {"ldo_pass": {"M1": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": finger_w_um, "l_um": l_um,
                                      "nf": 1, "m": fingers}}},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
