"""Divider layout"""

from __future__ import annotations

import math

import klayout.db as kdb

from prasize.errors import PrasizeError
from prasize.layout.gds import read_cell
from prasize.layout.ldo_cload import grid
from prasize.layout.magic import DeviceSpec, capacitor_spec, resistor_spec
from prasize.layout.place import (
    RING_W, STACK_W, TRACK_SPACE, TRACK_W, Channel, Drawing, channel_nets, dummy_drops, join_plates, outer_ring,
    place_device, series_chain, tie_to_ring,
)

TOP_CELL = "ldo_div"
UNITS_CELL = "ldo_div_units"
CFF_CELL = "ldo_div_cff"
CHANNEL_GAP = 1.0       # array's or capacitor's end to its nearest track, um
CAP_GAP = 2.0           # resistor array to the capacitor, room for one plate's strap between them, um
BAR_GAP = 1.0           # plate strips' ends to the other plate's bar, um (m4.2 asks 0.3)
BAR_W = 1.0             # met4 bar joining one plate's strips, um
# Put the capacitor's bottom plate on SENSE, as the schematic's XCFF FB SENSE has it. The bottom plate's
# capacitance to the substrate then loads VOUT rather than FB, where it would add to the pair's.
PLATES = {"top": "FB", "bottom": "SENSE"}


def order(upper: int, lower: int) -> list[str]:
    """R1 and R2 interleaved with R2 spread evenly, and a dummy at each end."""
    n = upper + lower
    lower_at = {math.floor((k + 0.5) * n / lower) for k in range(lower)}
    return ["D"] + ["R2" if i in lower_at else "R1" for i in range(n)] + ["D"]


def cff_grid(units: int) -> tuple[int, int]:
    """(columns, rows) of the lead capacitor: never wider than tall, to stand beside the tall array."""
    columns, rows = grid(units)
    return rows, columns


def entry(sizes: dict, name: str) -> dict:
    """One device of the cell; a missing one is named by its file and key."""
    device = sizes["cells"]["ldo_div"].get(name)
    if not isinstance(device, dict):
        raise PrasizeError(f"{sizes.get('_path', 'sizes.json')}: missing key 'cells.ldo_div.{name}'")
    return device


def specs(sizes: dict, kit: dict) -> list[DeviceSpec]:
    """One array of equal units, both chains and the two dummies, and the lead capacitor's MIM units."""
    path = sizes.get("_path", "sizes.json")
    r1, r2, cff = entry(sizes, "R1"), entry(sizes, "R2"), entry(sizes, "CFF")
    for key in ("model", "w_um", "l_um"):
        if r1[key] != r2[key]:
            raise PrasizeError(f"{path}: key 'cells.ldo_div.R2.{key}' is {r2[key]!r}, expected R1's "
                               f"{r1[key]!r}, since the divider interleaves equal units")
    return [resistor_spec(kit, UNITS_CELL, r1, path, "cells.ldo_div.R1", extra_units=r2["units"] + 2),
            capacitor_spec(kit, CFF_CELL, cff, path, "cells.ldo_div.CFF", *cff_grid(cff["units"]))]


def channel_height(dr: Drawing, nets: int) -> int:
    return nets * dr.d(TRACK_W + TRACK_SPACE) - dr.d(TRACK_SPACE)


def draw(dr: Drawing, devices: dict, job) -> dict:
    """Place the units and the lead capacitor beside them, chain R1 from SENSE to FB and R2 from FB to VSS,
    join the capacitor's plates to SENSE and FB, ring and label the cell."""
    cell = job.sizes["cells"]["ldo_div"]
    res = place_device(dr, devices[UNITS_CELL], UNITS_CELL, "resistor", 0, 0)
    sequence = order(cell["R1"]["units"], cell["R2"]["units"])
    upper = [i for i, kind in enumerate(sequence) if kind == "R1"]
    lower = [i for i, kind in enumerate(sequence) if kind == "R2"]
    array = res.bbox

    # Place the capacitor right of the array, centred on it, with room for a plate's bar above and below
    _, cff_cell = read_cell(devices[CFF_CELL], CFF_CELL, what="device GDS")
    cap_h = dr.d(cff_cell.dbbox().height())
    cap = place_device(dr, devices[CFF_CELL], CFF_CELL, "capacitor", array.right + dr.d(CAP_GAP),
                       dr.snap(array.center().y - cap_h // 2))
    bars = dr.d(BAR_GAP + BAR_W)
    body = array + cap.bbox.enlarged(0, bars)

    # Chain the units
    drops, side = series_chain(dr, res, upper, "bottom", "SENSE", "FB", "R1")
    more, _ = series_chain(dr, res, lower, side, "FB", "VSS", "R2")
    drops += more + dummy_drops(res, 0, "VSS") + dummy_drops(res, len(sequence) - 1, "VSS")

    # Route both ends of the array and the capacitor's bars
    gap = dr.d(CHANNEL_GAP)
    nets = {s: channel_nets(drops, s, ["VSS", "SENSE", "FB"]) for s in ("bottom", "top")}
    channels = {
        "bottom": Channel(dr, nets["bottom"], array.left, array.right,
                          body.bottom - gap - channel_height(dr, len(nets["bottom"]))),
        "top": Channel(dr, nets["top"], array.left, array.right, body.top + gap),
    }
    for net, s, end in drops:
        channels[s].drop(net, end)
    plate_bars = join_cff(dr, cap, channels)

    # Ring the cell and bring out the pins
    inner = kdb.Box(body)
    for ch in channels.values():
        right = max(t.right for t in ch.tracks.values())
        inner += kdb.Box(array.left, ch.bottom, right, ch.top)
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
    nx, ny = cff_grid(cell["CFF"]["units"])
    return {"units": len(sequence), "order": " ".join(sequence), "cff_units": cell["CFF"]["units"],
            "cff_columns": nx, "cff_rows": ny, "cff_bars": plate_bars}


def join_cff(dr: Drawing, cap, channels: dict[str, Channel]) -> dict[str, str]:
    """Join each plate's strips on a met4 bar and bring each bar to its net's track on met4.

    A plate's bar sits on the side of its net's channel when it can. When both nets are in one channel,
    FB's bar faces it and SENSE's bar comes round on a strap left of the capacitor, between it and the
    array. Returns the side of each net's bar.
    """
    side = {}
    for net in PLATES.values():
        found = [s for s in ("bottom", "top") if net in channels[s].tracks]
        if not found:
            raise PrasizeError(f"ldo_div: no track of {net} for the lead capacitor's plate")
        side[net] = found[0]
    top, bottom = PLATES["top"], PLATES["bottom"]
    if side[top] != side[bottom]:
        top_up = side[top] == "top"
    else:
        top_up = (side["FB"] == "top") == (top == "FB")
    upper, lower = join_plates(dr, cap, BAR_GAP, BAR_W, top_up=top_up)
    bar_of = {top: upper if top_up else lower, bottom: lower if top_up else upper}
    half = dr.d(STACK_W / 2)
    out = {}
    for net, bar in bar_of.items():
        bar_side = "top" if bar == upper else "bottom"
        if bar_side == side[net]:
            x = dr.snap(bar.center().x)
        else:
            # A strap from the bar's left end round the capacitor to the other channel
            x = dr.snap(cap.bbox.left - dr.d(CAP_GAP / 2))
            dr.box("met4", kdb.Box(x - half, bar.bottom, bar.left, bar.top))
        channel = channels[side[net]]
        channel.extend(net, x_right=x + half)
        channel.drop_met4(net, bar, x)
        out[net] = bar_side
    return out
