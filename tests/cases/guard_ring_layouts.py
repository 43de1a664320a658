"""Guard-ring test layouts"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from prasize.kits import load_kit

# Keep sizes sky130-like only. The layouts are not DRC-clean, since only the check's geometry matters.
DBU_UM = 0.001
CUT = 170          # licon1 and mcon side, nm
LICON_PITCH = 510  # nm
MCON_PITCH = 1020  # nm
CUT_EDGE = 170     # first cut's edge from the hole's corner, along the side, nm
RING_WIDTH = 500   # nm
GAP = 600          # default gap height, nm

DIFF = (0, 0, 6000, 4000)
N_OUTER = (-2000, -2000, 8000, 6000)  # 10 um x 8 um
P_OUTER = (-3500, -3500, 9500, 7500)  # 13 um x 11 um, hole 0.6 um from the default nwell
SIDES = ("left", "right", "bottom", "top")


@dataclass
class RingSpec:
    """One tap ring: kind 'n' (tap & nsdm) or 'p' (tap & psdm), its outer box and what is drawn on it."""

    kind: str
    outer: tuple[int, int, int, int]
    width: int = RING_WIDTH
    # Conductors drawn over the tap; leaving one out leaves it off the whole ring.
    layers: frozenset = frozenset({"licon1", "li1", "mcon", "met1"})
    # Layers cut by a gap on the ring's right side at mid height; gap_nm tall.
    gaps: frozenset = frozenset()
    gap_nm: int = GAP
    label: str | None = None
    # Text layer key of the label: met1_label or met1_pin on the ring's met1, met2_label via a via and met2 pad.
    label_layer: str = "met1_label"
    # Most licon1 drawn on a side (None: as many as fit).
    licon_limit: dict = field(default_factory=dict)


def n_ring(**kw) -> RingSpec:
    kw.setdefault("label", "VIN")
    return RingSpec(kind="n", outer=N_OUTER, **kw)


def p_ring(**kw) -> RingSpec:
    kw.setdefault("label", "VSS")
    kw.setdefault("label_layer", "met2_label")
    return RingSpec(kind="p", outer=P_OUTER, **kw)


def shifted(box: tuple[int, int, int, int], dx: int, dy: int = 0) -> tuple[int, int, int, int]:
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def cuts_along(start: int, length: int, pitch: int) -> list[int]:
    """Lower edges of cuts along a side of hole length `length` from `start`: (length - 2*edge - cut)//pitch + 1."""
    n = (length - 2 * CUT_EDGE - CUT) // pitch + 1
    return [start + CUT_EDGE + i * pitch for i in range(n)]


def _cuts_on_ring(spec: RingSpec, pitch: int, limit: dict | None = None) -> list[kdb.Box]:
    """Cut boxes on the four straight sides of the ring, centred across its width."""
    x0, y0, x1, y1 = spec.outer
    w = spec.width
    hx0, hy0, hx1, hy1 = x0 + w, y0 + w, x1 - w, y1 - w
    across = (w - CUT) // 2
    per_side = {
        "bottom": [kdb.Box(x, y0 + across, x + CUT, y0 + across + CUT) for x in cuts_along(hx0, hx1 - hx0, pitch)],
        "top": [kdb.Box(x, hy1 + across, x + CUT, hy1 + across + CUT) for x in cuts_along(hx0, hx1 - hx0, pitch)],
        "left": [kdb.Box(x0 + across, y, x0 + across + CUT, y + CUT) for y in cuts_along(hy0, hy1 - hy0, pitch)],
        "right": [kdb.Box(hx1 + across, y, hx1 + across + CUT, y + CUT) for y in cuts_along(hy0, hy1 - hy0, pitch)],
    }
    out = []
    for side in SIDES:
        boxes = per_side[side]
        if limit and limit.get(side) is not None:
            boxes = boxes[: limit[side]]
        out.extend(boxes)
    return out


def _ring_region(outer: tuple[int, int, int, int], width: int) -> kdb.Region:
    box = kdb.Box(*outer)
    return kdb.Region(box) - kdb.Region(box.enlarged(-width, -width))


def _gap_box(spec: RingSpec) -> kdb.Box:
    x0, y0, x1, y1 = spec.outer
    mid = (y0 + y1) // 2
    return kdb.Box(x1 - spec.width - 100, mid - spec.gap_nm // 2, x1 + 100, mid + spec.gap_nm // 2)


class _Drawer:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, layers: dict):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self._index = {}

    def index(self, key: str) -> int:
        if key not in self._index:
            self._index[key] = self.layout.layer(*self.layers[key])
        return self._index[key]

    def region(self, key: str, region: kdb.Region, cell: kdb.Cell | None = None) -> None:
        (cell or self.cell).shapes(self.index(key)).insert(region)

    def box(self, key: str, box: kdb.Box, cell: kdb.Cell | None = None) -> None:
        (cell or self.cell).shapes(self.index(key)).insert(box)

    def text(self, key: str, string: str, x: int, y: int) -> None:
        self.cell.shapes(self.index(key)).insert(kdb.Text(string, kdb.Trans(x, y)))


def _draw_device(d: _Drawer, dev: kdb.Cell) -> None:
    """The pfet-like device in its own subcell, as the generator's is; labels go in the top cell."""
    d.box("diff", kdb.Box(*DIFF), dev)
    d.box("psdm", kdb.Box(*DIFF).enlarged(125, 125), dev)
    for x in (1000, 2750, 4500):
        d.box("poly", kdb.Box(x, -300, x + 500, 4300), dev)
    d.box("poly", kdb.Box(1000, 4300, 5000, 4600), dev)
    d.box("licon1", kdb.Box(2915, 4365, 3085, 4535), dev)
    d.box("li1", kdb.Box(2750, 4300, 3250, 4600), dev)
    # Diff columns between fingers: S, D, S, D.
    for x0, x1 in ((0, 1000), (1500, 2750), (3250, 4500), (5000, 6000)):
        cx = (x0 + x1) // 2
        d.box("li1", kdb.Box(cx - 250, 300, cx + 250, 3700), dev)
        for y in (500, 1500, 2500, 3300):
            d.box("licon1", kdb.Box(cx - 85, y, cx + 85, y + CUT), dev)


def _draw_source_straps(d: _Drawer) -> None:
    """Sources on met1, strapped down across the n-tap ring's bottom side: source tied to VIN."""
    for cx in (500, 3875):
        d.box("mcon", kdb.Box(cx - 85, 500, cx + 85, 670))
        d.box("met1", kdb.Box(cx - 250, N_OUTER[1] + 100, cx + 250, 3700))


def _draw_ring(d: _Drawer, spec: RingSpec) -> None:
    implant = "nsdm" if spec.kind == "n" else "psdm"
    ring = _ring_region(spec.outer, spec.width)
    gap = kdb.Region(_gap_box(spec)) if spec.gaps else kdb.Region()

    def cut_if(layer: str) -> kdb.Region:
        return ring - gap if layer in spec.gaps else ring

    d.region("tap", cut_if("tap"))
    # Implant 0.125 um over the tap on both edges.
    x0, y0, x1, y1 = spec.outer
    d.region(implant, _ring_region((x0 - 125, y0 - 125, x1 + 125, y1 + 125), spec.width + 250))
    # A cut in a gap of its own layer or of a layer it joins would sit on nothing: left out.
    licon_blocked = bool({"tap", "li1"} & spec.gaps)
    mcon_blocked = bool({"li1", "met1"} & spec.gaps)
    if "licon1" in spec.layers:
        for box in _cuts_on_ring(spec, LICON_PITCH, spec.licon_limit):
            if not (licon_blocked and box.overlaps(_gap_box(spec))):
                d.box("licon1", box)
    if "li1" in spec.layers:
        d.region("li1", cut_if("li1"))
    if "mcon" in spec.layers:
        for box in _cuts_on_ring(spec, MCON_PITCH):
            if not (mcon_blocked and box.overlaps(_gap_box(spec))):
                d.box("mcon", box)
    if "met1" in spec.layers:
        d.region("met1", cut_if("met1"))
    if spec.label:
        # Label at the middle of the bottom side.
        x = (spec.outer[0] + spec.outer[2]) // 2
        y = spec.outer[1] + spec.width // 2
        if spec.label_layer == "met2_label":
            d.box("via", kdb.Box(x - 75, y - 75, x + 75, y + 75))
            d.box("met2", kdb.Box(x - 500, y - 250, x + 500, y + 250))
        d.text(spec.label_layer, spec.label, x, y)


def draw(path: str | Path, rings: list[RingSpec], *, nwell_enclosure_nm: int = 400, device: bool = True,
         cell: str = "ldo_pass", kit: str = "sky130") -> Path:
    """Write a GDS at path: the device (unless device=False), its nwell, the given rings and the pin labels."""
    layers = load_kit(kit)["layers"]
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cell)
    d = _Drawer(layout, top, layers)
    nwell = kdb.Box(*N_OUTER).enlarged(nwell_enclosure_nm, nwell_enclosure_nm)
    d.box("nwell", nwell)
    d.box("hvi", nwell.enlarged(200, 200))
    if device:
        dev = layout.create_cell("pfet_like")
        _draw_device(d, dev)
        top.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans()))
        _draw_source_straps(d)
        d.text("li1_label", "GATE", 3000, 4450)
        d.text("li1_label", "VOUT", 2125, 2000)
    for spec in rings:
        _draw_ring(d, spec)
    path = Path(path)
    layout.write(str(path))
    return path
