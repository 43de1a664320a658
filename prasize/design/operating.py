"""Operating points from the gm/ID tables"""

from __future__ import annotations

import math

from scipy.optimize import brentq

from prasize.errors import PrasizeError
from prasize.gmid.table import DeviceTable

# Keep lookups inside the table's grid; a bias outside it is clipped only where the device is off or
# fully on anyway (VGS below 0 or VDS at 0), never to stretch the table.
VGS_TOP_V = 3.6
VDS_TOP_V = 3.6
# Carry the threshold this far above the table's top VSB row, as A2's pair sits up to 20 mV above it at sf_hot
VSB_REACH_V = 0.1


def current(table: DeviceTable, width_um: float, l_um: float, vgs_v: float, vds_v: float, vsb_v: float = 0.0) -> float:
    """Drain current of a device of the given total width; off below VGS 0, none at VDS 0."""
    if vds_v <= 0.0:
        return 0.0
    vgs = min(max(vgs_v, 0.0), VGS_TOP_V)
    return width_um * table.value("id", l_um=l_um, vgs_v=vgs, vds_v=min(vds_v, VDS_TOP_V),
                                  vsb_v=min(max(vsb_v, 0.0), 1.8))


def vsb_reach_v(table: DeviceTable) -> float:
    """The highest VSB at which the threshold is known."""
    return float(table.axes["vsb_v"][-1]) + VSB_REACH_V


def row_threshold(table: DeviceTable, l_um: float, vgs_v: float, vds_v: float, vsb_v: float) -> float:
    """The table's threshold at one of its VSB rows."""
    return table.value("vth", l_um=l_um, vgs_v=min(max(vgs_v, 0.0), VGS_TOP_V),
                       vds_v=min(max(vds_v, 0.0), VDS_TOP_V), vsb_v=vsb_v)


def threshold(table: DeviceTable, l_um: float, vgs_v: float, vds_v: float, vsb_v: float) -> float:
    """The threshold at any VSB, from a parabola through the three nearest VSB rows of the table."""
    rows = [float(v) for v in table.axes["vsb_v"]]
    if not rows[0] <= vsb_v <= vsb_reach_v(table):
        raise PrasizeError(f"VSB {vsb_v:.3f} V lies outside the table's {rows[0]:g} to {rows[-1]:g} V and "
                           f"the {VSB_REACH_V:g} V that the threshold is carried above it")
    nearest = sorted(range(len(rows)), key=lambda k: abs(rows[k] - vsb_v))[:3]
    total = 0.0
    for k in nearest:
        weight = math.prod((vsb_v - rows[j]) / (rows[k] - rows[j]) for j in nearest if j != k)
        total += weight * row_threshold(table, l_um, vgs_v, vds_v, rows[k])
    return total


def body_current(table: DeviceTable, width_um: float, l_um: float, vgs_v: float, vds_v: float,
                 vsb_v: float) -> float:
    """Drain current at any VSB: the neighbouring VSB rows' currents, each at VGS moved by the threshold's change.

    A straight line between VSB rows overstates the current of a device in moderate inversion up to fourfold at
    A2's pair, since it changes by decades from row to row. The threshold's parabola is good to about 1 mV.
    """
    if vds_v <= 0.0:
        return 0.0
    rows = [float(v) for v in table.axes["vsb_v"]]
    vsb = max(vsb_v, rows[0])
    target = threshold(table, l_um, vgs_v, vds_v, vsb)

    # Take the rows on either side, or the top row past the grid
    upper = next((k for k, row in enumerate(rows) if row >= vsb), len(rows) - 1)
    lower = max(upper - 1, 0)
    if rows[upper] == vsb or upper == lower or vsb > rows[-1]:
        neighbours = [(upper, 1.0)]
    else:
        fraction = (vsb - rows[lower]) / (rows[upper] - rows[lower])
        neighbours = [(lower, 1.0 - fraction), (upper, fraction)]

    # Blend the rows' currents on a log scale
    log_current = 0.0
    for k, weight in neighbours:
        shift = target - row_threshold(table, l_um, vgs_v, vds_v, rows[k])
        row_current = current(table, width_um, l_um, vgs_v - shift, vds_v, rows[k])
        if row_current <= 0.0:
            return 0.0
        log_current += weight * math.log(row_current)
    return math.exp(log_current)


def small_signal(table: DeviceTable, width_um: float, l_um: float, vgs_v: float, vds_v: float,
                 vsb_v: float = 0.0) -> dict[str, float]:
    """gm, gds, gmb, cgs, cgd and cgg of the whole device at a bias."""
    vgs = min(max(vgs_v, 0.0), VGS_TOP_V)
    vds = min(max(vds_v, 0.0), VDS_TOP_V)
    vsb = min(max(vsb_v, 0.0), 1.8)
    return {name: width_um * table.value(name, l_um=l_um, vgs_v=vgs, vds_v=vds, vsb_v=vsb)
            for name in ("id", "gm", "gds", "gmb", "cgs", "cgd", "cgg")}


def vgs_for(table: DeviceTable, width_um: float, l_um: float, current_a: float, vds_v: float,
            vsb_v: float = 0.0) -> float:
    """VGS that carries the current at the given VDS."""
    return table.vgs_at_id(current_a / width_um, l_um=l_um, vds_v=min(vds_v, VDS_TOP_V), vsb_v=vsb_v)


def diode_vgs(table: DeviceTable, width_um: float, l_um: float, current_a: float, vsb_v: float = 0.0) -> float:
    """VGS of a diode-connected device, where VDS equals VGS."""
    vgs = 1.0
    for _ in range(20):
        new = vgs_for(table, width_um, l_um, current_a, vgs, vsb_v)
        if abs(new - vgs) < 1e-5:
            return new
        vgs = new
    return vgs


def cascode_source(table: DeviceTable, width_um: float, l_um: float, current_a: float, gate_v: float,
                   drain_v: float) -> float:
    """Source voltage of a cascode with its gate and drain given, its body at the rail."""
    def excess(source_v: float) -> float:
        return current(table, width_um, l_um, gate_v - source_v, drain_v - source_v, source_v) - current_a

    low, high = 0.0, min(gate_v, drain_v)
    if excess(low) < 0:
        raise PrasizeError(f"cascode of {width_um:g}/{l_um:g} um cannot carry {current_a * 1e6:.3g} uA "
                           f"with its gate at {gate_v:.3f} V and drain at {drain_v:.3f} V")
    if excess(high) >= 0:
        return high
    return brentq(excess, low, high, xtol=1e-6)


def stack_current(sink: DeviceTable, sink_width_um: float, sink_l_um: float, sink_gate_v: float,
                  cascode: DeviceTable, cascode_width_um: float, cascode_l_um: float, cascode_gate_v: float,
                  fed_a: float, output_v: float) -> float:
    """Current a cascode draws from the output when the node under it is also fed with fed_a."""
    def balance(node_v: float) -> float:
        sunk = current(sink, sink_width_um, sink_l_um, sink_gate_v, node_v)
        through = current(cascode, cascode_width_um, cascode_l_um, cascode_gate_v - node_v, output_v - node_v, node_v)
        return sunk - fed_a - through

    if output_v <= 0.0:
        return 0.0
    if balance(output_v) <= 0.0:
        return 0.0
    node_v = brentq(balance, 0.0, output_v, xtol=1e-7)
    return current(cascode, cascode_width_um, cascode_l_um, cascode_gate_v - node_v, output_v - node_v, node_v)


def output_floor(fraction: float, stack, high_v: float = 1.5) -> float:
    """The least output voltage where the stack still draws the given share of its current at high_v."""
    full = stack(high_v)
    if not full > 0:
        raise PrasizeError(f"the output branch draws no current at {high_v:g} V")

    def short(output_v: float) -> float:
        return stack(output_v) - fraction * full

    lowest_v = 1e-4
    if short(lowest_v) >= 0:
        raise PrasizeError(f"the output branch keeps {fraction:g} of its current down to {lowest_v * 1e3:g} mV; "
                           f"no floor found")
    return brentq(short, lowest_v, high_v, xtol=1e-5)


def is_finite_positive(value: float) -> bool:
    return math.isfinite(value) and value > 0

