"""Replica loop bench figures"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from prasize.bench import loop
from prasize.errors import PrasizeError
from prasize.templates import render
from prasize.views.render import TEMPLATE_DIR

# Files the replica deck writes in its run folder
OPERATING_POINT = "replica_op.txt"
VOLTAGE_RUN = "replica_v.txt"
CURRENT_RUN = "replica_i.txt"
FILES = {"operating_point": OPERATING_POINT, "voltage_run": VOLTAGE_RUN, "current_run": CURRENT_RUN}
# The cut variant of the block, which confirm writes beside the deck
CUT_CELLS = "ldo_cut.spice"


def cut_cells(kit: dict, sizes: dict, shown_path: str) -> str:
    """ldo_ctrl_cut and ldo_cut, rendered from the cells' own templates with A1's input gate on port FBA."""
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes['_path']}: sizes are for kit '{sizes['kit']}', not '{kit['name']}'")
    cells = sizes["cells"]
    texts = []
    for cell in ("ldo_ctrl", "ldo"):
        context = {"kit": kit["name"], "sizes_path": shown_path, "c": cells.get(cell, {}),
                   "comp": cells.get("ldo_comp", {}), "cut": True}
        texts.append(render(f"cells/{cell}.spice.j2", context, TEMPLATE_DIR))
    return "\n".join(texts)


def replica_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain of one run folder of the replica deck."""
    return loop.probe_gain(folder, (VOLTAGE_RUN, CURRENT_RUN), ("fbr", "fba"))


def measure(folder: Path, nominal_vout_v: float, vref_v: float) -> loop.Crossing:
    """UGF and phase margin of the replica loop, once VOUT and the replica tap both regulate."""
    path = folder / OPERATING_POINT
    op = loop.read_operating_point(path)
    for name in ("vout_v", "fbr_v"):
        if name not in op:
            raise PrasizeError(f"{path}: no {name} line")
    loop.check_regulation(op["vout_v"], nominal_vout_v, str(folder))
    loop.check_regulation(op["fbr_v"], vref_v, str(folder), node="FBR")

    frequency, gain = replica_gain(folder)
    return loop.crossing(frequency, gain, str(folder / VOLTAGE_RUN))
