"""Bias cell layout"""

from __future__ import annotations

import klayout.db as kdb

from prasize.layout.ldo_cload import grid
from prasize.layout.magic import DeviceSpec, capacitor_spec, mos_spec, resistor_spec
from prasize.layout.place import (
    PTAP_CLEAR, PTAP_TO_NWELL, RING_W, Channel, Drawing, around, join_gates, join_plates, nwell_ring, outer_ring,
    place_device, place_row, series_chain, tap_ring, tie_to_ring,
)

TOP_CELL = "ldo_bias"
# Each row ends in a dummy finger like its neighbour, every terminal of it on the row's supply.
PMOS = ["DPL", "MP0", "MP1", "MPS", "MPSS", "MP3", "MPH", "DPR"]
NMOS = ["DNL", "MN0", "MN1", "MN2", "MN3", "DNR"]
DUMMIES = {"DPL": "MP0", "DPR": "MPH", "DNL": "MN0", "DNR": "MN3"}
# Each chain runs from its first net to its last.
CHAINS = {"RBN": ("BNC", "QN"), "RBP": ("QP", "BPC"), "RS": ("SU", "VSS"), "RSS": ("SS", "VSS")}
# Drain, gate and source of each transistor.
TERMINALS = {
    "MN0": ("IBIAS", "IBIAS", "VSS"), "MN1": ("BP", "IBIAS", "VSS"), "MN2": ("BPC", "IBIAS", "VSS"),
    "MN3": ("QN", "QN", "VSS"), "MP0": ("BP", "BP", "VIN"), "MP1": ("BNC", "BP", "VIN"),
    "MP3": ("QP", "QP", "VIN"), "MPS": ("SU", "BP", "VIN"), "MPH": ("GATE", "SU", "VIN"),
    "MPSS": ("SS", "BP", "VIN"),
    "DPL": ("VIN", "VIN", "VIN"), "DPR": ("VIN", "VIN", "VIN"),
    "DNL": ("VSS", "VSS", "VSS"), "DNR": ("VSS", "VSS", "VSS"),
}
NETS = ["VSS", "VIN", "IBIAS", "BP", "BPC", "BNC", "GATE", "SS", "QN", "QP", "SU"]
PORTS = ["VIN", "IBIAS", "BP", "BPC", "BNC", "GATE", "SS"]
DEVICE_GAP = 1.0        # between devices of a row, um
CHANNEL_GAP = 2.0       # a row or an array to the channel, um
CAP_GAP = 3.0           # resistor arrays to the capacitor, room for its top plate's strap, um
BAR_GAP = 1.0           # plate strips' ends to the other plate's bar, um
BAR_W = 2.0


def cell_name(device: str) -> str:
    return f"{TOP_CELL}_{device}"


def specs(sizes: dict, kit: dict) -> list[DeviceSpec]:
    path = sizes.get("_path", "sizes.json")
    cell = sizes["cells"][TOP_CELL]
    key = f"cells.{TOP_CELL}"
    out = []
    for name in PMOS + NMOS:
        like = DUMMIES.get(name, name)
        entry = dict(cell[like], nf=1, m=1) if name in DUMMIES else cell[name]
        out.append(mos_spec(kit, cell_name(name), entry, path, f"{key}.{like}"))
    out += [resistor_spec(kit, cell_name(name), cell[name], path, f"{key}.{name}") for name in CHAINS]
    out.append(capacitor_spec(kit, cell_name("CSS"), cell["CSS"], path, f"{key}.CSS", *grid(cell["CSS"]["units"])))
    return out


def draw(dr: Drawing, devices: dict, job) -> dict:
    """Transistors under one channel, resistor chains and the soft-start capacitor over it."""
    d = dr.d
    w = d(RING_W)

    # Place the p-channel row in its n-well and the n-channel row in its p-tap ring
    pmos = place_row(dr, [(devices[cell_name(n)], cell_name(n), "hv_pmos") for n in PMOS], 0, 0, DEVICE_GAP)
    bars = {name: join_gates(dr, dev) for name, dev in zip(PMOS, pmos)}
    inner = kdb.Box()
    for dev, name in zip(pmos, PMOS):
        inner += dev.bbox + bars[name]
    ntap, well = nwell_ring(dr, inner)
    x0 = well.right + d(PTAP_TO_NWELL + RING_W + PTAP_CLEAR)
    nmos = place_row(dr, [(devices[cell_name(n)], cell_name(n), "hv_nmos") for n in NMOS], x0, 0, DEVICE_GAP)
    inner = kdb.Box()
    for dev, name in zip(nmos, NMOS):
        bars[name] = join_gates(dr, dev)
        inner += dev.bbox + bars[name]
    ptap = around(dr, inner, PTAP_CLEAR)
    tap_ring(dr, ptap, "psdm")
    rows_top = max(well.top, ptap.top)

    # Lay the channel over the rows
    channel = Channel(dr, NETS, well.left, ptap.right, rows_top + d(CHANNEL_GAP))
    above = channel.top + d(CHANNEL_GAP)

    # Place the resistor arrays and the capacitor over the channel
    arrays = place_row(dr, [(devices[cell_name(n)], cell_name(n), "resistor") for n in CHAINS],
                       well.left, above, DEVICE_GAP)
    cap_x = arrays[-1].bbox.right + d(CAP_GAP)
    cap = place_device(dr, devices[cell_name("CSS")], cell_name("CSS"), "capacitor", cap_x,
                       above + d(BAR_GAP + BAR_W))
    for net in NETS:
        channel.extend(net, x_left=well.left, x_right=max(ptap.right, cap.bbox.right))

    # Wire the transistors from below on met2
    for name, dev in zip(PMOS + NMOS, pmos + nmos):
        drain, gate, source = TERMINALS[name]
        for column in dev.drains():
            channel.drop(drain, column)
        for column in dev.sources():
            channel.drop(source, column)
        channel.drop(gate, bars[name], x=dev.gate_pads[-1].center().x)
    channel.drop("VIN", kdb.Box(ntap.left, ntap.top - w, ntap.left + w, ntap.top))
    channel.drop("VSS", kdb.Box(ptap.left, ptap.top - w, ptap.left + w, ptap.top))

    # Chain the resistors and wire their ends from above on met4
    for name, array in zip(CHAINS, arrays):
        first, last = CHAINS[name]
        ends, _ = series_chain(dr, array, list(range(len(array.units))), "bottom", first, last, name)
        for net, _, end in ends:
            channel.drop(net, end, layer="met4")

    # Join each capacitor plate's strips, the bottom plates next to the channel
    top_bar, bottom_bar = join_plates(dr, cap, BAR_GAP, BAR_W)
    channel.drop_met4("VSS", bottom_bar, dr.snap(bottom_bar.center().x))
    # Bring the top plate down left of the array, clear of the bottom plates' bar.
    strap_x = cap.bbox.left - d(CAP_GAP / 2)
    dr.box("met4", kdb.Box(strap_x - d(0.19), top_bar.bottom, top_bar.left, top_bar.top))
    channel.drop_met4("SS", kdb.Box(strap_x, top_bar.bottom, strap_x, top_bar.top), strap_x)

    # Ring the cell and bring out the pins
    inner = kdb.Box(well) + ptap
    for placed in arrays + [cap]:
        inner += placed.bbox
    inner += top_bar + bottom_bar + kdb.Box(well.left, channel.bottom, channel.tracks["VSS"].right, channel.top)
    ring, edge = outer_ring(dr, inner)
    tie_to_ring(dr, channel.extend("VSS", x_left=edge.left), ring)
    for net in PORTS:
        channel.pin(net, "left", edge)
    channel.draw_tracks()
    cx = dr.snap(ring.center().x)
    dr.pin("met1", "VSS", kdb.Box(cx - w, ring.bottom, cx + w, ring.bottom + w))
    return {"transistors": len(pmos) + len(nmos) - len(DUMMIES), "dummies": len(DUMMIES),
            "resistor_units": sum(len(a.units) for a in arrays)}
