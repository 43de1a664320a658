"""Metal-check test layouts"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from prasize.kits import load_kit
from prasize.layout.gds import kit_layers

# Keep sizes sky130-like only. The layouts are not DRC-clean, since only the check's geometry matters.
# All figures in nm.
ROW_H = 4000        # diffusion height, the finger width
SD_W = 500          # source or drain diffusion between gates
GATE_L = 500
PITCH = SD_W + GATE_L
POLY_EXT = 200      # poly past the diffusion
CONTACT = 170       # licon1 and mcon side
VIA1 = 150
VIA2 = 200
VIA2_PITCH = 400
VIA2_EDGE = 100     # first via2's edge from the bus and strip edges
STRIP_GAP = 1000    # diffusion edge to its net's met2 strip
BUS_GAP = 1000      # last column's strip end to the bus
BUS_RUN = 4000      # bus beyond its strip, out to the pin
PIN_IN = 500        # label from the bus's far end


@dataclass
class StandIn:
    """One row of fingers, its columns, two met2 strips and two met3 buses; VIN above, VOUT below."""

    fingers: int = 20
    licon: int = 8
    mcon: int = 4
    li1_w: int = 300
    column_w: int = 300
    via1: int = 3
    strip_w: dict = field(default_factory=lambda: {"VIN": 3000, "VOUT": 3000})
    via2: dict = field(default_factory=lambda: {"VIN": 20, "VOUT": 20})
    bus_w: dict = field(default_factory=lambda: {"VIN": 2000, "VOUT": 2000})
    labels: tuple = ("VIN", "VOUT")
    # Join the VOUT strip to the pad under its bus through met1, a path that climbs down and up again.
    detour: bool = False

    def column_x(self, k: int) -> int:
        """Centre of contact column k; even columns are VIN, odd ones VOUT."""
        return k * PITCH + SD_W // 2

    @property
    def row_end(self) -> int:
        return self.fingers * PITCH + SD_W

    def strip(self, net: str) -> kdb.Box:
        w = self.strip_w[net]
        if net == "VIN":
            return kdb.Box(-BUS_GAP - self.bus_w[net], ROW_H + STRIP_GAP, self.row_end + 300, ROW_H + STRIP_GAP + w)
        return kdb.Box(-300, -STRIP_GAP - w, self.row_end + BUS_GAP + self.bus_w[net], -STRIP_GAP)

    def bus(self, net: str) -> kdb.Box:
        s = self.strip(net)
        if net == "VIN":
            return kdb.Box(s.left, s.bottom, s.left + self.bus_w[net], s.top + BUS_RUN)
        return kdb.Box(s.right - self.bus_w[net], s.bottom - BUS_RUN, s.right, s.top)

    def pin(self, net: str) -> kdb.Point:
        b = self.bus(net)
        return kdb.Point(b.center().x, b.top - PIN_IN if net == "VIN" else b.bottom + PIN_IN)


def _spread(start: int, length: int, count: int, size: int) -> list[int]:
    """Lower edges of count cuts centred at length * (j + 0.5) / count from start."""
    return [start + length * (2 * j + 1) // (2 * count) - size // 2 for j in range(count)]


def _square(x: int, y: int, size: int) -> kdb.Box:
    return kdb.Box(x - size // 2, y, x + size // 2, y + size)


def via2_boxes(spec: StandIn, net: str) -> list[kdb.Box]:
    """spec.via2[net] cuts on a grid over the bus and strip overlap, row by row from the corner."""
    area = spec.bus(net) & spec.strip(net)
    across = (area.width() - 2 * VIA2_EDGE - VIA2) // VIA2_PITCH + 1
    rows = (area.height() - 2 * VIA2_EDGE - VIA2) // VIA2_PITCH + 1
    count = spec.via2[net]
    if count > across * rows:
        raise ValueError(f"{count} via2 do not fit {across} x {rows}")
    boxes = []
    for n in range(count):
        x = area.left + VIA2_EDGE + (n % across) * VIA2_PITCH
        y = area.bottom + VIA2_EDGE + (n // across) * VIA2_PITCH
        boxes.append(kdb.Box(x, y, x + VIA2, y + VIA2))
    return boxes


def draw(path: Path, spec: StandIn, kit: str = "sky130") -> Path:
    """Write cell ldo_pass to path; the device sits in a subcell, straps, buses and labels in the top."""
    layers = kit_layers(load_kit(kit), ["diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
                                        "met3", "met3_label"])
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_pass")
    device = layout.create_cell("stand_in_device")
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    index = {key: layout.layer(*ld) for key, ld in layers.items()}

    def put(cell: kdb.Cell, key: str, box: kdb.Box) -> None:
        cell.shapes(index[key]).insert(box)

    # Draw the fingers
    put(device, "diff", kdb.Box(0, 0, spec.row_end, ROW_H))
    for k in range(spec.fingers):
        x = k * PITCH + SD_W
        put(device, "poly", kdb.Box(x, -POLY_EXT, x + GATE_L, ROW_H + POLY_EXT))

    # Draw the contact columns
    for k in range(spec.fingers + 1):
        cx = spec.column_x(k)
        net = "VIN" if k % 2 == 0 else "VOUT"
        for y in _spread(0, ROW_H, spec.licon, CONTACT):
            put(device, "licon1", _square(cx, y, CONTACT))
        for y in _spread(0, ROW_H, spec.mcon, CONTACT):
            put(device, "mcon", _square(cx, y, CONTACT))
        put(device, "li1", kdb.Box(cx - spec.li1_w // 2, 0, cx + spec.li1_w // 2, ROW_H))
        strip = spec.strip(net)
        low, high = (0, strip.top) if net == "VIN" else (strip.bottom, ROW_H)
        put(top, "met1", kdb.Box(cx - spec.column_w // 2, low, cx + spec.column_w // 2, high))
        for y in _spread(strip.bottom, strip.height(), spec.via1, VIA1):
            put(top, "via", _square(cx, y, VIA1))

    # Draw the strips, buses and pins
    for net in ("VIN", "VOUT"):
        strip = spec.strip(net)
        if net == "VOUT" and spec.detour:
            bus = spec.bus(net)
            pad = kdb.Box(bus.left, strip.bottom, bus.right, strip.top)
            strip = kdb.Box(strip.left, strip.bottom, bus.left - BUS_GAP, strip.top)
            put(top, "met2", pad)
            put(top, "met1", kdb.Box(strip.right - 500, strip.bottom, pad.left + 500, strip.top))
            for x in (strip.right - 250, pad.left + 250):
                put(top, "via", _square(x, strip.center().y, VIA1))
        put(top, "met2", strip)
        put(top, "met3", spec.bus(net))
        for box in via2_boxes(spec, net):
            put(top, "via2", box)
        if net in spec.labels:
            p = spec.pin(net)
            top.shapes(index["met3_label"]).insert(kdb.Text(net, kdb.Trans(p.x, p.y)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
