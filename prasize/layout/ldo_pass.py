"""Pass device layout"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from prasize.layout.magic import DeviceSpec, device_kind
from prasize.layout.place import (
    NTAP_CLEAR, NWELL_ENC_NTAP, PIN_LEN, PTAP_TO_NWELL, RING_W, VIA1, VIA1_M1_ENC, VIA1_M2_ENC, VIA1_SPACE,
    VIA2, VIA2_M2_ENC, VIA2_SPACE, VIA2_M3_ENC, Drawing, Placed, around, gate_rows, marker_edge, place_device,
    tap_ring,
)
from prasize.sizes import pass_device

TOP_CELL = "ldo_pass"
DEVICE_CELL = "ldo_pass_pfet"

# Straps and buses, um.
COLUMN_M1_W = 0.32      # least met1 of a contact column: via1 plus 0.085 each side
STRAP_GAP = 0.20        # between a row's source and drain met2 strips (m2.2 asks 0.14)
BUS_GAP = 1.00          # between the VIN and VOUT met3 buses (m3.2 asks 0.3; wide-metal spacing more)
GATE_BAR_W = 0.80       # met1 bar joining the gate contact rows, with a 2 x 2 via1 array to the GATE wire
GATE_BAR_SPACE = 0.30   # gate bar to the nearest contact column's met1 (m1.2 asks 0.14)
GATE_WIRE_W = 0.80      # met2 from the gate bar out to the GATE pin
FINGER_GAP = 0.14       # least met1 between two widened columns (m1.2)


def arrangement(fingers: int, w_um: float, l_um: float) -> tuple[int, int]:
    """(fingers per row, rows) with rows dividing fingers, for the block closest to square.

    Estimates of the generator's pitch for pfet_g5v0d10v5, used only to compare arrangements:
    a finger adds l + 0.29 um along the row (at l 0.5: 0.79 um, read from its drawing); a row is w + 1.1 um tall.
    """
    best = None
    for rows in range(1, fingers + 1):
        if fingers % rows:
            continue
        nf = fingers // rows
        width = nf * (l_um + 0.29)
        height = rows * (w_um + 1.1)
        score = abs(math.log(width / height))
        if best is None or score < best[0] - 1e-9:
            best = (score, nf, rows)
    return best[1], best[2]


def specs(sizes: dict, kit: dict) -> list[DeviceSpec]:
    """The pass device for the generator, in rows of equal fingers with shared diffusion."""
    dev = pass_device(sizes)
    path, key = sizes.get("_path", "sizes.json"), "cells.ldo_pass.M1"
    nf, rows = arrangement(dev["fingers"], dev["finger_w_um"], dev["l_um"])
    kind = device_kind(kit, dev["model"], f"{path}: key '{key}.model'")
    # Contact the gates at both ends of each finger.
    return [DeviceSpec(DEVICE_CELL, kind,
                       {"w": dev["finger_w_um"], "l": dev["l_um"], "nf": nf, "m": rows, "topc": 1, "botc": 1},
                       path, key)]


def column_width_um(current_a: float, fingers: int, met1_ma_per_um: float) -> float:
    """met1 width of an inner contact column, which carries two fingers' share, on the 5 nm grid."""
    need = current_a * 1e3 * 2 / fingers / met1_ma_per_um
    return max(COLUMN_M1_W, math.ceil(need / 0.005 - 1e-9) * 0.005)


@dataclass
class Plan:
    """Boxes the build shares between its steps: what lies inside the rings, and the rings."""
    inner: kdb.Box        # everything the device and its straps draw
    ntap: kdb.Box         # outer edge of the n-tap ring
    nwell: kdb.Box
    ptap: kdb.Box         # outer edge of the p-tap ring
    edge: kdb.Box         # the cell's extent (thick-oxide marker)
    vin_bus: kdb.Box      # met3 of VIN over the device
    vout_bus: kdb.Box


def wire_device(dr: Drawing, dev: Placed, column_um: float) -> tuple[kdb.Box, tuple, tuple, dict]:
    """Straps source and drain to met3 buses, joins the gate rows on met1; returns (inner, VIN x, VOUT x, figures)."""
    d = dr.d
    inner = kdb.Box(dev.bbox)
    cols_all = [c for row in dev.rows for c in row.columns]
    # Widen no column past what the finger pitch leaves; the metal check judges the rest.
    pitch = min(b.center().x - a.center().x for row in dev.rows for a, b in zip(row.columns, row.columns[1:]))
    column_um = min(column_um, dr.um(pitch - d(FINGER_GAP)))
    # met2 strips reach 0.05 um past the outermost widened column, so via1 keeps its 0.085 um of met2.
    left = min(c.center().x for c in cols_all) - d(column_um / 2 + 0.05)
    right = max(c.center().x for c in cols_all) + d(column_um / 2 + 0.05)
    mid_x = dr.snap((left + right) // 2)
    vin_bus_x = (left, mid_x - d(BUS_GAP / 2))
    vout_bus_x = (mid_x + d(BUS_GAP / 2), right)
    figures = {"via1": 0, "via2": 0, "strip_w_um": [], "rows": len(dev.rows), "column_um": column_um}

    for row in dev.rows:
        ya, yb = row.diff.bottom, row.diff.top
        mid_y = dr.snap((ya + yb) // 2)
        strips = {
            "VIN": kdb.Box(left, mid_y + d(STRAP_GAP / 2), right, yb),      # upper half: sources
            "VOUT": kdb.Box(left, ya, right, mid_y - d(STRAP_GAP / 2)),     # lower half: drains
        }
        for net, strip in strips.items():
            dr.box("met2", strip)
            figures["strip_w_um"].append(dr.um(strip.height()))
        for k, col in enumerate(row.columns):
            # Even columns (both ends when the row's finger count is even) are sources, odd ones drains.
            net = "VIN" if k % 2 == 0 else "VOUT"
            strip = strips[net]
            cx = col.center().x
            half = d(column_um / 2)
            # Widen the column over its whole height, for its share of the current
            dr.box("met1", kdb.Box(cx - half, col.bottom, cx + half, col.top))
            wide = kdb.Box(cx - half, strip.bottom, cx + half, strip.top)
            figures["via1"] += dr.cuts("via", wide, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M2_ENC)
        # Put via2 between the columns, under each net's own bus
        for a, b in zip(row.columns, row.columns[1:]):
            gx = (a.center().x + b.center().x) // 2
            for net, (bx0, bx1) in (("VIN", vin_bus_x), ("VOUT", vout_bus_x)):
                strip = strips[net]
                half = d(VIA2 / 2 + VIA2_M3_ENC)
                if gx - half < bx0 or gx + half > bx1:
                    continue
                area = kdb.Box(gx - half, strip.bottom, gx + half, strip.top)
                figures["via2"] += dr.cuts("via2", area, VIA2, VIA2 + VIA2_SPACE, VIA2_M3_ENC, VIA2_M2_ENC)
        inner += kdb.Box(left, ya, right, yb)

    # Join the gate pads by a bar left of the device
    rows_y = gate_rows(dev)
    gx1 = left - d(GATE_BAR_SPACE)
    bar = kdb.Box(gx1 - d(GATE_BAR_W), rows_y[0].bottom, gx1, rows_y[-1].top)
    dr.box("met1", bar)
    for g in rows_y:
        dr.box("met1", kdb.Box(bar.left, g.bottom, g.right, g.top))
    inner += bar
    figures["gate_bar"] = bar
    return inner, vin_bus_x, vout_bus_x, figures


def draw_guard_rings(dr: Drawing, plan: Plan) -> None:
    """The two guard rings, n-tap on VIN inside the device's n-well and p-tap on VSS outside it.

    The n-tap ring joins the VIN met3 bus where the bus crosses its top side (via1, met2, via2).
    """
    d = dr.d
    tap_ring(dr, plan.ntap, "nsdm")
    tap_ring(dr, plan.ptap, "psdm")
    top_side = kdb.Box(plan.vin_bus.left, plan.ntap.top - d(RING_W), plan.vin_bus.right, plan.ntap.top)
    dr.box("met2", top_side)
    dr.cuts("via", top_side, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M1_ENC)
    dr.cuts("via2", top_side, VIA2, VIA2 + VIA2_SPACE, VIA2_M2_ENC, VIA2_M2_ENC)


def draw_pins(dr: Drawing, plan: Plan, gate_bar: kdb.Box) -> None:
    """Buses out to the cell's edge; the four pins labelled on metal."""
    d = dr.d
    ptap, edge = plan.ptap, plan.edge
    # VIN leaves at the top, VOUT at the bottom, on met3; GATE at the left on met2; VSS is the p-tap ring.
    vin = dr.box("met3", kdb.Box(plan.vin_bus.left, plan.vin_bus.bottom, plan.vin_bus.right, edge.top))
    vout = dr.box("met3", kdb.Box(plan.vout_bus.left, edge.bottom, plan.vout_bus.right, plan.vout_bus.top))
    cy = dr.snap(gate_bar.center().y)
    half = d(GATE_WIRE_W / 2)
    via_area = kdb.Box(gate_bar.left, cy - half, gate_bar.right, cy + half)
    dr.cuts("via", via_area, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M2_ENC)
    gate = dr.box("met2", kdb.Box(edge.left, cy - half, gate_bar.right, cy + half))
    pl = d(PIN_LEN)
    dr.pin("met3", "VIN", kdb.Box(vin.left, vin.top - pl, vin.right, vin.top))
    dr.pin("met3", "VOUT", kdb.Box(vout.left, vout.bottom, vout.right, vout.bottom + pl))
    dr.pin("met2", "GATE", kdb.Box(gate.left, gate.bottom, gate.left + pl, gate.top))
    w = d(RING_W)
    cx = dr.snap((ptap.left + ptap.right) // 2)
    # On the ring's bottom side, left of the VOUT bus so no wire lies over it.
    vx = min(cx, plan.vout_bus.left - d(2.0))
    dr.pin("met1", "VSS", kdb.Box(vx - w, ptap.bottom, vx, ptap.bottom + w))


def draw(dr: Drawing, devices: dict, job) -> dict:
    """Place, strap, ring and label the pass device into dr's top cell; returns the figures."""
    dev = place_device(dr, devices[DEVICE_CELL], DEVICE_CELL, "hv_pmos", 0, 0)
    column_um = column_width_um(job.current_a, dev.fingers(), job.met1_ma_per_um)
    inner, vin_x, vout_x, figures = wire_device(dr, dev, column_um)
    column_um = figures["column_um"]
    ntap = around(dr, inner, NTAP_CLEAR)
    nwell = ntap.enlarged(dr.d(NWELL_ENC_NTAP), dr.d(NWELL_ENC_NTAP))
    ptap = around(dr, nwell, PTAP_TO_NWELL)
    edge = marker_edge(dr, ptap)
    rows_y = (dev.rows[0].diff.bottom, dev.rows[-1].diff.top)
    # Buses reach over the n-tap ring's top side (VIN) and bottom side (VOUT) on their way out.
    vin_bus = kdb.Box(vin_x[0], rows_y[0], vin_x[1], rows_y[1])
    vout_bus = kdb.Box(vout_x[0], rows_y[0], vout_x[1], rows_y[1])
    plan = Plan(inner, ntap, nwell, ptap, edge, vin_bus, vout_bus)
    dr.box("nwell", nwell)
    dr.box("hvi", edge)
    draw_guard_rings(dr, plan)
    draw_pins(dr, plan, figures["gate_bar"])
    return {
        "rows": figures["rows"],
        "fingers_drawn": dev.fingers(),
        "column_um": column_um,
        "strip_um": min(figures["strip_w_um"]),
        "bus_um": dr.um(min(vin_bus.width(), vout_bus.width())),
        "via1": figures["via1"],
        "via2": figures["via2"],
    }
