"""Load capacitor layout"""

from __future__ import annotations

import math

import klayout.db as kdb

from prasize.layout.magic import DeviceSpec, capacitor_spec
from prasize.layout.place import RING_W, Drawing, join_plates, outer_ring, place_device, stack_down

TOP_CELL = "ldo_cload"
ARRAY_CELL = "ldo_cload_mim"
BAR_GAP = 1.0           # plate strips' ends to the other plate's bar, um (m4.2 asks 0.3)
BAR_W = 3.0             # met4 bar joining one plate's strips, um


def grid(units: int) -> tuple[int, int]:
    """(columns, rows) with rows dividing units, closest to square and never taller than wide."""
    rows = max(r for r in range(1, math.isqrt(units) + 1) if units % r == 0)
    return units // rows, rows


def specs(sizes: dict, kit: dict) -> list[DeviceSpec]:
    path = sizes.get("_path", "sizes.json")
    cap = sizes["cells"]["ldo_cload"]["CL"]
    return [capacitor_spec(kit, ARRAY_CELL, cap, path, "cells.ldo_cload.CL", *grid(cap["units"]))]


def draw(dr: Drawing, devices: dict, job) -> dict:
    """Place the array, join each plate's strips, ring the cell and label VOUT and VSS."""
    cap = place_device(dr, devices[ARRAY_CELL], ARRAY_CELL, "capacitor", 0, 0)
    array = cap.bbox
    top_bar, bottom_bar = join_plates(dr, cap, BAR_GAP, BAR_W)

    # Ring the cell and tie the bottom plates to the ring's lower side
    inner = array + top_bar + bottom_bar
    ring, edge = outer_ring(dr, inner)
    w = dr.d(RING_W)
    drop = kdb.Box(bottom_bar.left, ring.bottom, bottom_bar.right, bottom_bar.bottom)
    dr.box("met4", drop)
    stack_down(dr, kdb.Box(drop.left, ring.bottom, drop.right, ring.bottom + w), "met4", "met1")

    # Label the plates on met4
    bar_w = dr.d(BAR_W)
    top_pin = kdb.Box(top_bar.left, top_bar.bottom, top_bar.left + bar_w, top_bar.top)
    bottom_pin = kdb.Box(bottom_bar.left, bottom_bar.bottom, bottom_bar.left + bar_w, bottom_bar.top)
    dr.pin("met4", "VOUT", top_pin)
    dr.pin("met4", "VSS", bottom_pin)
    nx, ny = grid(job.sizes["cells"]["ldo_cload"]["CL"]["units"])
    return {"columns": nx, "rows": ny}
