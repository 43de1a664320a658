"""Placement, rings, straps and labels"""

from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from prasize.errors import PrasizeError
from prasize.layout.gds import kit_layers, read_cell

# Kit [layers] keys that the cells draw on or read.
LAYER_KEYS = [
    "nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "met1_label", "met1_pin", "via",
    "met2", "met2_label", "met2_pin", "via2", "met3", "met3_label", "met3_pin", "via3", "met4",
    "met4_label", "met4_pin", "capm", "nsdm", "psdm", "hvi",
]

# Manufacturing grid, um.
GRID_UM = 0.005

# Rule figures (SkyWater sky130 periphery rules), um, with the margin chosen here.
VIA1 = 0.15             # via.1a
VIA1_SPACE = 0.17       # via.2
VIA1_M1_ENC = 0.085     # via.5a: 0.055 all round, 0.085 on two opposite sides; 0.085 used all round
VIA1_M2_ENC = 0.085     # m2.4, m2.5
VIA2 = 0.20             # via2.1a
VIA2_SPACE = 0.20       # via2.2
VIA2_M2_ENC = 0.085     # via2.4, via2.4a
VIA2_M3_ENC = 0.065     # m3.4
VIA3 = 0.20             # via3.1
VIA3_SPACE = 0.20       # via3.2
VIA3_M3_ENC = 0.09      # via3.4, via3.5
VIA3_M4_ENC = 0.065     # m4.3
CONTACT = 0.17          # licon.1, ct.1 (mcon)
LICON_PITCH = 0.50      # licon.2 asks 0.17 of space
MCON_PITCH = 0.50       # ct.2 asks 0.19 of space

# Tap rings.
RING_W = 0.50           # tap, li1 and met1 of each ring
IMPLANT_ENC = 0.13      # nsdm or psdm around its tap (nsd.5a, psd.5a ask 0.125)
NTAP_CLEAR = 0.50       # device (every layer it draws) to the n-tap ring (HV diff to tap 0.27, gate poly 0.055)
NWELL_ENC_NTAP = 0.50   # HV n-well around the n-tap (diff/tap.19 asks 0.33)
PTAP_TO_NWELL = 0.60    # n-well edge to the p-tap; keeps the HV n-tap 1.6 um from the p-tap (0.76 asked)
PTAP_CLEAR = 0.60       # device to the p-tap ring
HVI_ENC = 0.20          # thick-oxide marker beyond the outer ring's implant

# Channel routing: vertical wires on met2, one met3 track a net.
WIRE_W = 0.32           # met2 wire: via1 plus 0.085 of met2 each side
LANDING = 0.32          # met1 square under a via1 on a terminal
TRACK_W = 0.50          # met3 track
TRACK_SPACE = 0.40      # m3.2 asks 0.3
WIRE_SPACE = 0.20       # m2.2 asks 0.14
PIN_LEN = 1.00          # pin shape at a wire's end, along the wire
STACK_W = 0.38          # met2 to met4 pads of a via stack, and a met4 wire: via3 plus 0.09 each side
STACK_SPACE = 0.30      # m3.2, m4.2
# Side of the least square pad per level: m2.6 asks 0.0676 um2, m3.6 0.24 um2.
MIN_PAD = {"met2": 0.27, "met3": 0.50}


def layers_of(kit: dict) -> dict[str, tuple[int, int]]:
    """Every kit [layers] key that the cells use."""
    return kit_layers(kit, LAYER_KEYS)


# ---------------------------------------------------------------- drawing


class Drawing:
    """A top cell and its layers, coordinates in database units on the manufacturing grid."""

    def __init__(self, name: str, layers: dict[str, tuple[int, int]], dbu: float = 0.001):
        self.layout = kdb.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)
        self.layers = layers
        self.index = {key: self.layout.layer(*ld) for key, ld in layers.items()}
        self.dbu = dbu
        self.grid = round(GRID_UM / dbu)

    def d(self, um: float) -> int:
        """um to database units, on the manufacturing grid."""
        return round(um / GRID_UM) * self.grid

    def snap(self, value: int) -> int:
        return value // self.grid * self.grid

    def um(self, value: int) -> float:
        return value * self.dbu

    def box(self, key: str, box: kdb.Box) -> kdb.Box:
        self.top.shapes(self.index[key]).insert(box)
        return box

    def ring(self, key: str, outer: kdb.Box, width: int) -> None:
        """A closed rectangular ring of the given width inside outer, as four overlapping boxes."""
        inner = outer.enlarged(-width, -width)
        self.box(key, kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        self.box(key, kdb.Box(outer.left, inner.top, outer.right, outer.top))
        self.box(key, kdb.Box(outer.left, outer.bottom, inner.left, outer.top))
        self.box(key, kdb.Box(inner.right, outer.bottom, outer.right, outer.top))

    def cuts(self, key: str, area: kdb.Box, size: float, pitch: float, enc_x: float, enc_y: float) -> int:
        """An array of square cuts inside area, enc_x and enc_y from its edges, centred; returns the count."""
        s, p = self.d(size), self.d(pitch)
        ex, ey = self.d(enc_x), self.d(enc_y)
        room_x = area.width() - 2 * ex
        room_y = area.height() - 2 * ey
        if room_x < s or room_y < s:
            return 0
        nx, ny = (room_x - s) // p + 1, (room_y - s) // p + 1
        x0 = area.left + ex + self.snap((room_x - (s + (nx - 1) * p)) // 2)
        y0 = area.bottom + ey + self.snap((room_y - (s + (ny - 1) * p)) // 2)
        for i in range(nx):
            for j in range(ny):
                self.box(key, kdb.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
        return nx * ny

    def via1(self, area: kdb.Box) -> int:
        return self.cuts("via", area, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M2_ENC)

    def via2(self, area: kdb.Box) -> int:
        return self.cuts("via2", area, VIA2, VIA2 + VIA2_SPACE, VIA2_M2_ENC, VIA2_M3_ENC)

    def via3(self, area: kdb.Box) -> int:
        return self.cuts("via3", area, VIA3, VIA3 + VIA3_SPACE, VIA3_M3_ENC, VIA3_M4_ENC)

    def pin(self, metal: str, name: str, box: kdb.Box) -> None:
        """Pin shape on the metal's pin datatype and text on its label datatype, at box's centre."""
        self.box(f"{metal}_pin", box)
        c = box.center()
        self.top.shapes(self.index[f"{metal}_label"]).insert(kdb.Text(name, kdb.Trans(c.x, c.y)))

    def extent(self) -> kdb.Box:
        return self.top.bbox()


def write_gds(drawing: Drawing, out_gds: Path) -> None:
    """Write the top cell and the cells below it through a temporary file, renamed into place when whole."""
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_gds.parent, prefix=f".{out_gds.stem}.", suffix=".gds")
    os.close(fd)
    try:
        opts = kdb.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.select_all_layers()
        opts.clear_cells()
        opts.add_cell(drawing.top.cell_index())
        drawing.layout.write(tmp, opts)
        os.replace(tmp, out_gds)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


# ---------------------------------------------------------------- devices


@dataclass
class MosRow:
    """One row of fingers: its diffusion and its contact columns' met1, left to right."""
    diff: kdb.Box
    columns: list[kdb.Box]


@dataclass
class Placed:
    """A device cell placed in the top cell, its terminals in top-cell coordinates."""
    name: str
    bbox: kdb.Box
    rows: list[MosRow] = field(default_factory=list)        # transistors
    gate_pads: list[kdb.Box] = field(default_factory=list)  # transistors, met1 outside the diffusion
    units: list[tuple[kdb.Box, kdb.Box]] = field(default_factory=list)  # resistors, (bottom, top) met1
    top_plate: list[kdb.Box] = field(default_factory=list)     # capacitors, met4 on the top plate
    bottom_plate: list[kdb.Box] = field(default_factory=list)  # capacitors, met4 to the bottom plate

    def sources(self) -> list[kdb.Box]:
        """Even contact columns of every row (both ends when the row's finger count is even)."""
        return [c for row in self.rows for k, c in enumerate(row.columns) if k % 2 == 0]

    def drains(self) -> list[kdb.Box]:
        return [c for row in self.rows for k, c in enumerate(row.columns) if k % 2 == 1]

    def fingers(self) -> int:
        return sum(len(row.columns) - 1 for row in self.rows)


def _region(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*ld)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def place_device(dr: Drawing, gds: Path, cell_name: str, kind: str, x: int, y: int) -> Placed:
    """Place a device cell in the drawing with its lower-left corner at (x, y); read its terminals.

    The first placement copies the cell in from its GDS, and later ones place the same cell again.
    """
    copy = dr.layout.cell(cell_name)
    if copy is None:
        _, cell = read_cell(gds, cell_name, what="device GDS")
        copy = dr.layout.create_cell(cell_name)
        copy.copy_tree(cell)
    local = copy.bbox()
    trans = kdb.Trans(kdb.Vector(x - local.left, y - local.bottom))
    dr.top.insert(kdb.CellInstArray(copy.cell_index(), trans))
    placed = Placed(cell_name, local.transformed(trans))

    def region(key: str) -> kdb.Region:
        return _region(dr.layout, copy, dr.layers[key]).transformed(trans)

    if kind in ("hv_pmos", "hv_nmos"):
        diff, met1 = region("diff"), region("met1")
        if diff.is_empty():
            raise PrasizeError(f"{gds}: cell '{cell_name}' has no diffusion on layer {dr.layers['diff']}")
        for poly in sorted(diff.each(), key=lambda p: p.bbox().bottom):
            box = poly.bbox()
            cols = [p.bbox() for p in met1.each() if p.bbox().bottom >= box.bottom and p.bbox().top <= box.top
                    and p.bbox().left >= box.left and p.bbox().right <= box.right]
            if len(cols) < 2:
                raise PrasizeError(f"{gds}: a row of diffusion in '{cell_name}' has {len(cols)} contact "
                                   f"columns on met1, expected source and drain")
            placed.rows.append(MosRow(box, sorted(cols, key=lambda b: b.left)))
        placed.gate_pads = sorted((p.bbox() for p in met1.each() if not kdb.Region(p).interacting(diff).count()),
                                  key=lambda b: (b.bottom, b.left))
        if not placed.gate_pads:
            raise PrasizeError(f"{gds}: cell '{cell_name}' has no gate-contact met1 outside the diffusion")
    elif kind == "resistor":
        by_x: dict[int, list[kdb.Box]] = {}
        for p in region("met1").each():
            b = p.bbox()
            by_x.setdefault(b.center().x, []).append(b)
        for cx in sorted(by_x):
            ends = sorted(by_x[cx], key=lambda b: b.bottom)
            if len(ends) != 2:
                raise PrasizeError(f"{gds}: a resistor unit in '{cell_name}' has {len(ends)} met1 ends, expected 2")
            placed.units.append((ends[0], ends[1]))
        if not placed.units:
            raise PrasizeError(f"{gds}: cell '{cell_name}' has no resistor end on met1")
    elif kind == "capacitor":
        capm = region("capm")
        for p in region("met4").each():
            target = placed.top_plate if kdb.Region(p).interacting(capm).count() else placed.bottom_plate
            target.append(p.bbox())
        if not placed.top_plate or not placed.bottom_plate:
            raise PrasizeError(f"{gds}: cell '{cell_name}' has no met4 on each plate")
        placed.top_plate.sort(key=lambda b: b.left)
        placed.bottom_plate.sort(key=lambda b: b.left)
    else:
        raise PrasizeError(f"unknown device kind '{kind}' for cell '{cell_name}'")
    return placed


def place_row(dr: Drawing, devices: list[tuple[Path, str, str]], x: int, y: int, gap: float) -> list[Placed]:
    """Devices (gds, cell, kind) left to right from (x, y), bottoms aligned, gap um between their extents."""
    placed = []
    for gds, cell, kind in devices:
        p = place_device(dr, gds, cell, kind, x, y)
        placed.append(p)
        x = p.bbox.right + dr.d(gap)
    return placed


def gate_rows(device: Placed) -> list[kdb.Box]:
    """The extent of each row of gate pads at one height, bottom to top."""
    by_y: dict[tuple[int, int], kdb.Box] = {}
    for pad in device.gate_pads:
        key = (pad.bottom, pad.top)
        by_y[key] = by_y.get(key, kdb.Box()) + pad
    return sorted(by_y.values(), key=lambda b: b.bottom)


def join_gates(dr: Drawing, device: Placed) -> kdb.Box:
    """Join the gate pads of each row on met1; returns the top row's bar."""
    return [dr.box("met1", bar) for bar in gate_rows(device)][-1]


def join_plates(dr: Drawing, cap: Placed, gap: float, width: float,
                top_up: bool = True) -> tuple[kdb.Box, kdb.Box]:
    """Join a capacitor array's top plates by a met4 bar above it and its bottom plates by one below it.

    Each column's strips of both plates reach the array's top and bottom edges, so a bar straight across
    would short the plates. Only the top plates' strips run up to the upper bar, and only the bottom
    plates' strips down to the lower one. With top_up false the plates swap bars: the top plates join
    below and the bottom plates above. Returns (upper bar, lower bar).
    """
    box = cap.bbox
    upper = dr.box("met4", kdb.Box(box.left, box.top + dr.d(gap), box.right, box.top + dr.d(gap + width)))
    lower = dr.box("met4", kdb.Box(box.left, box.bottom - dr.d(gap + width), box.right, box.bottom - dr.d(gap)))
    up, down = (cap.top_plate, cap.bottom_plate) if top_up else (cap.bottom_plate, cap.top_plate)
    for strip in up:
        dr.box("met4", kdb.Box(strip.left, strip.bottom, strip.right, upper.bottom))
    for strip in down:
        dr.box("met4", kdb.Box(strip.left, lower.top, strip.right, strip.top))
    return upper, lower


# ---------------------------------------------------------------- rings


def tap_ring(dr: Drawing, outer: kdb.Box, implant: str) -> None:
    """Tap in its implant, licon1, li1, mcon and met1, each a closed ring; contacts along every side."""
    d = dr.d
    w = d(RING_W)
    dr.ring("tap", outer, w)
    e = d(IMPLANT_ENC)
    dr.ring(implant, outer.enlarged(e, e), w + 2 * e)
    dr.ring("li1", outer, w)
    dr.ring("met1", outer, w)
    inner = outer.enlarged(-w, -w)
    # Top and bottom sides run corner to corner; left and right sides stop short of them.
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom + w, inner.left, inner.top - w),
        kdb.Box(inner.right, inner.bottom + w, outer.right, inner.top - w),
    ]
    enc = (RING_W - CONTACT) / 2
    for side in sides:
        dr.cuts("licon1", side, CONTACT, LICON_PITCH, enc, enc)
        dr.cuts("mcon", side, CONTACT, MCON_PITCH, enc, enc)


def around(dr: Drawing, inner: kdb.Box, clear: float) -> kdb.Box:
    """Outer edge of a ring clear um around inner."""
    return inner.enlarged(dr.d(clear + RING_W), dr.d(clear + RING_W))


def marker_edge(dr: Drawing, ring: kdb.Box) -> kdb.Box:
    """The thick-oxide marker's edge around a p-tap ring and its implant; the cell's extent."""
    return ring.enlarged(dr.d(IMPLANT_ENC + HVI_ENC), dr.d(IMPLANT_ENC + HVI_ENC))


def nwell_ring(dr: Drawing, inner: kdb.Box) -> tuple[kdb.Box, kdb.Box]:
    """An n-tap ring around inner inside its own n-well; returns (ring's outer edge, n-well)."""
    ring = around(dr, inner, NTAP_CLEAR)
    well = ring.enlarged(dr.d(NWELL_ENC_NTAP), dr.d(NWELL_ENC_NTAP))
    tap_ring(dr, ring, "nsdm")
    dr.box("nwell", well)
    return ring, well


def outer_ring(dr: Drawing, inner: kdb.Box, clear: float = PTAP_CLEAR) -> tuple[kdb.Box, kdb.Box]:
    """The cell's p-tap ring clear um around inner, and the thick-oxide marker over all; returns both."""
    ring = around(dr, inner, clear)
    tap_ring(dr, ring, "psdm")
    edge = dr.box("hvi", marker_edge(dr, ring))
    return ring, edge


def tie_to_ring(dr: Drawing, track: kdb.Box, ring: kdb.Box) -> None:
    """Join a met3 track to a ring's met1 where the track crosses the ring's left or right side."""
    w = dr.d(RING_W)
    for side in (kdb.Box(ring.left, track.bottom, ring.left + w, track.top),
                 kdb.Box(ring.right - w, track.bottom, ring.right, track.top)):
        if track.left <= side.left and track.right >= side.right:
            dr.box("met2", side)
            dr.cuts("via", side, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC / 2, VIA1_M1_ENC / 2)
            dr.cuts("via2", side, VIA2, VIA2 + VIA2_SPACE, VIA2_M2_ENC / 2, VIA2_M3_ENC)
            return
    raise PrasizeError(f"track at y {dr.um(track.center().y):.2f} um crosses no side of the ring")


# ---------------------------------------------------------------- channel routing


class Channel:
    """Horizontal met3 tracks, one a net, between x_left and x_right; met2 wires drop to them.

    Each wire is vertical and each track horizontal, so two nets meet only where a via joins a wire to its
    own track. A wire that would touch another net's wire stops the build.
    """

    def __init__(self, dr: Drawing, nets: list[str], x_left: int, x_right: int, y_bottom: int):
        self.dr = dr
        self.tracks: dict[str, kdb.Box] = {}
        pitch = dr.d(TRACK_W + TRACK_SPACE)
        for k, net in enumerate(nets):
            y = y_bottom + k * pitch
            self.tracks[net] = kdb.Box(x_left, y, x_right, y + dr.d(TRACK_W))
        self.bottom = y_bottom
        self.top = y_bottom + len(nets) * pitch - dr.d(TRACK_SPACE)
        self.wires: list[tuple[str, str, kdb.Box]] = []

    def draw_tracks(self) -> None:
        for track in self.tracks.values():
            self.dr.box("met3", track)

    def extend(self, net: str, x_left: int | None = None, x_right: int | None = None) -> kdb.Box:
        t = self.tracks[net]
        self.tracks[net] = kdb.Box(min(t.left, x_left if x_left is not None else t.left), t.bottom,
                                   max(t.right, x_right if x_right is not None else t.right), t.top)
        return self.tracks[net]

    def _wire(self, net: str, layer: str, box: kdb.Box) -> None:
        space = self.dr.d(WIRE_SPACE if layer == "met2" else STACK_SPACE)
        for other, other_layer, placed in self.wires:
            if other != net and other_layer == layer and placed.enlarged(space, space).overlaps(box):
                raise PrasizeError(f"{layer} wire of {net} at x {self.dr.um(box.center().x):.2f} um runs into "
                                   f"a wire of {other}")
        self.wires.append((net, layer, box))
        self.dr.box(layer, box)

    def drop(self, net: str, pad: kdb.Box, x: int | None = None, layer: str = "met2") -> None:
        """A wire from a met1 terminal to the net's track: met2 with via2 onto the track, or met4 with via3.

        Wires from below the channel run on met2 and wires from above on met4, so the two sides never meet.
        """
        dr = self.dr
        track = self.tracks[net]
        x = dr.snap(pad.center().x if x is None else x)
        y = dr.snap(pad.center().y)
        if layer == "met2":
            half = dr.d(LANDING / 2)
            landing = dr.box("met1", kdb.Box(x - half, y - half, x + half, y + half))
            dr.via1(landing)
            self._wire(net, layer, self._span(x, y, track, WIRE_W, VIA2 / 2 + VIA2_M2_ENC))
            half = dr.d(VIA2 / 2 + VIA2_M3_ENC)
            self._on_track(kdb.Box(x - half, track.bottom, x + half, track.top), track)
            dr.cuts("via2", kdb.Box(x - half, track.bottom, x + half, track.top), VIA2, VIA2 + VIA2_SPACE,
                    VIA2_M3_ENC, (TRACK_W - VIA2) / 2)
        elif layer == "met4":
            half = dr.d(STACK_W / 2)
            stack_down(dr, kdb.Box(x - half, y - half, x + half, y + half), "met4", "met1")
            self._wire(net, layer, self._span(x, y, track, STACK_W, STACK_W / 2))
            area = kdb.Box(x - half, track.bottom, x + half, track.top)
            self._on_track(area, track)
            dr.cuts("via3", area, VIA3, VIA3 + VIA3_SPACE, (STACK_W - VIA3) / 2, (TRACK_W - VIA3) / 2)
        else:
            raise PrasizeError(f"no channel wire on {layer}")

    def drop_met4(self, net: str, plate: kdb.Box, x: int) -> None:
        """A met4 strap from a capacitor plate's met4 to the net's track, via3 onto the track."""
        dr = self.dr
        track = self.tracks[net]
        half = dr.d(STACK_W / 2)
        y = dr.snap(plate.center().y)
        self._wire(net, "met4", self._span(x, y, track, STACK_W, STACK_W / 2))
        area = kdb.Box(x - half, track.bottom, x + half, track.top)
        self._on_track(area, track)
        dr.cuts("via3", area, VIA3, VIA3 + VIA3_SPACE, (STACK_W - VIA3) / 2, (TRACK_W - VIA3) / 2)

    def _span(self, x: int, y: int, track: kdb.Box, width: float, reach: float) -> kdb.Box:
        """A vertical wire from y to the track's centre, reach past the track's via."""
        dr = self.dr
        half = dr.d(width / 2)
        ty = track.center().y
        return kdb.Box(x - half, min(y, ty) - (dr.d(reach) if ty < y else half),
                       x + half, max(y, ty) + (dr.d(reach) if ty > y else half))

    def _on_track(self, area: kdb.Box, track: kdb.Box) -> None:
        if area.left < track.left or area.right > track.right:
            raise PrasizeError(f"wire at x {self.dr.um(area.center().x):.2f} um lands past its track's end")

    def pin(self, net: str, side: str, edge: kdb.Box) -> None:
        """Run the net's track out to the cell's left or right edge and label it there."""
        dr = self.dr
        pl = dr.d(PIN_LEN)
        if side == "left":
            track = self.extend(net, x_left=edge.left)
            dr.pin("met3", net, kdb.Box(track.left, track.bottom, track.left + pl, track.top))
        else:
            track = self.extend(net, x_right=edge.right)
            dr.pin("met3", net, kdb.Box(track.right - pl, track.bottom, track.right, track.top))


# ---------------------------------------------------------------- resistor chains


def other_side(side: str) -> str:
    return "top" if side == "bottom" else "bottom"


def series_chain(dr: Drawing, res: Placed, positions: list[int], start: str, first: str, last: str,
                 prefix: str) -> tuple[list[tuple[str, str, kdb.Box]], str]:
    """Join the units at positions in series, entering the first at its start side.

    Adjacent units are bridged on met1 at their shared end. Others join through a net of their own,
    prefix_1, prefix_2 and so on. Returns the drops (net, side, met1 end) that the channels must route, and
    the side of the last end.
    """
    index = {"bottom": 0, "top": 1}
    side = start
    drops = [(first, side, res.units[positions[0]][index[side]])]
    side = other_side(side)
    for k, (a, b) in enumerate(zip(positions, positions[1:]), start=1):
        end_a, end_b = res.units[a][index[side]], res.units[b][index[side]]
        if abs(a - b) == 1:
            dr.box("met1", end_a + end_b)
        else:
            drops += [(f"{prefix}_{k}", side, end_a), (f"{prefix}_{k}", side, end_b)]
        side = other_side(side)
    drops.append((last, side, res.units[positions[-1]][index[side]]))
    return drops, side


def dummy_drops(res: Placed, position: int, net: str) -> list[tuple[str, str, kdb.Box]]:
    """Both ends of a dummy unit on one net, so that it is shorted."""
    bottom, top = res.units[position]
    return [(net, "bottom", bottom), (net, "top", top)]


def channel_nets(drops: list[tuple[str, str, kdb.Box]], side: str, first: list[str]) -> list[str]:
    """The nets that drop on a side, the given ones first and in their order, the rest as they come."""
    nets = [n for n in first if any(d[0] == n and d[1] == side for d in drops)]
    for net, s, _ in drops:
        if s == side and net not in nets:
            nets.append(net)
    return nets


# ---------------------------------------------------------------- via stacks


def stack_down(dr: Drawing, area: kdb.Box, top: str, bottom: str) -> None:
    """Vias and metal pads joining area's metal at level top down to level bottom (met4 to met1)."""
    levels = ["met1", "met2", "met3", "met4"]
    hi, lo = levels.index(top), levels.index(bottom)
    if lo >= hi:
        raise PrasizeError(f"no via stack from {top} down to {bottom}")
    vias = {1: dr.via1, 2: dr.via2, 3: dr.via3}
    for level in range(lo, hi + 1):
        pad = area
        # Grow a pad between the two ends to its level's least area.
        side = MIN_PAD.get(levels[level], 0.0)
        if lo < level < hi and dr.um(min(area.width(), area.height())) < side:
            grow = dr.d((side - dr.um(min(area.width(), area.height()))) / 2 + GRID_UM)
            pad = area.enlarged(grow, grow)
        dr.box(levels[level], pad)
    for level in range(lo + 1, hi + 1):
        vias[level](area)
