"""Divider layout"""

from __future__ import annotations

import math

import klayout.db as kdb

from prasize.errors import PrasizeError
from prasize.layout.magic import DeviceSpec, resistor_spec
from prasize.layout.place import (
    RING_W, TRACK_SPACE, TRACK_W, Channel, Drawing, channel_nets, dummy_drops, outer_ring, place_device,
    series_chain, tie_to_ring,
)

TOP_CELL = "ldo_div"
UNITS_CELL = "ldo_div_units"
CHANNEL_GAP = 1.0       # array's end to its nearest track, um


def order(upper: int, lower: int) -> list[str]:
    """R1 and R2 interleaved with R2 spread evenly, and a dummy at each end."""
    n = upper + lower
    lower_at = {math.floor((k + 0.5) * n / lower) for k in range(lower)}
    return ["D"] + ["R2" if i in lower_at else "R1" for i in range(n)] + ["D"]


def specs(sizes: dict, kit: dict) -> list[DeviceSpec]:
    """One array of equal units, both chains and the two dummies."""
    path = sizes.get("_path", "sizes.json")
    cell = sizes["cells"]["ldo_div"]
    r1, r2 = cell["R1"], cell["R2"]
    for key in ("model", "w_um", "l_um"):
        if r1[key] != r2[key]:
            raise PrasizeError(f"{path}: key 'cells.ldo_div.R2.{key}' is {r2[key]!r}, expected R1's "
                               f"{r1[key]!r}, since the divider interleaves equal units")
    return [resistor_spec(kit, UNITS_CELL, r1, path, "cells.ldo_div.R1", extra_units=r2["units"] + 2)]


def channel_height(dr: Drawing, nets: int) -> int:
    return nets * dr.d(TRACK_W + TRACK_SPACE) - dr.d(TRACK_SPACE)


def draw(dr: Drawing, devices: dict, job) -> dict:
    """Place the units, chain R1 from SENSE to FB and R2 from FB to VSS, ring and label the cell."""
    cell = job.sizes["cells"]["ldo_div"]
    res = place_device(dr, devices[UNITS_CELL], UNITS_CELL, "resistor", 0, 0)
    sequence = order(cell["R1"]["units"], cell["R2"]["units"])
    upper = [i for i, kind in enumerate(sequence) if kind == "R1"]
    lower = [i for i, kind in enumerate(sequence) if kind == "R2"]

    # Chain the units
    drops, side = series_chain(dr, res, upper, "bottom", "SENSE", "FB", "R1")
    more, _ = series_chain(dr, res, lower, side, "FB", "VSS", "R2")
    drops += more + dummy_drops(res, 0, "VSS") + dummy_drops(res, len(sequence) - 1, "VSS")

    # Route both ends of the array
    array = res.bbox
    gap = dr.d(CHANNEL_GAP)
    nets = {s: channel_nets(drops, s, ["VSS", "SENSE", "FB"]) for s in ("bottom", "top")}
    channels = {
        "bottom": Channel(dr, nets["bottom"], array.left, array.right,
                          array.bottom - gap - channel_height(dr, len(nets["bottom"]))),
        "top": Channel(dr, nets["top"], array.left, array.right, array.top + gap),
    }
    for net, s, end in drops:
        channels[s].drop(net, end)

    # Ring the cell and bring out the pins
    inner = kdb.Box(array)
    for ch in channels.values():
        inner += kdb.Box(array.left, ch.bottom, array.right, ch.top)
    ring, edge = outer_ring(dr, inner)
    for ch in channels.values():
        if "VSS" in ch.tracks:
            tie_to_ring(dr, ch.extend("VSS", x_left=edge.left), ring)
        for net in ("SENSE", "FB"):
            if net in ch.tracks:
                ch.pin(net, "left", edge)
        ch.draw_tracks()
    w = dr.d(RING_W)
    cx = dr.snap(ring.center().x)
    dr.pin("met1", "VSS", kdb.Box(cx - w, ring.bottom, cx + w, ring.bottom + w))
    return {"units": len(sequence), "order": " ".join(sequence)}
