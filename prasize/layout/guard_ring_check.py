"""Pass device guard-ring check"""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from prasize.errors import PrasizeError
from prasize.layout.gds import check_main, kit_layers, read_cell
from prasize.kits import load_kit

# Take layer numbers only from the kit file's [layers] table, so that the check follows the kit.
# Kit [layers] keys the check reads; a missing one is an error naming the kit file and key.
REQUIRED_LAYERS = [
    "nwell", "diff", "tap", "nsdm", "psdm",
    "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
    "li1_label", "met1_label", "met2_label", "met3_label",
]
# Conductors from tap up, each joined to the next by the cut between them.
STACK = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
# Text layers per conductor: label datatype required, pin datatype when the kit lists it.
TEXT_SUFFIXES = ["_label", "_pin"]
LABELLED_METALS = ["li1", "met1", "met2", "met3"]

# The two rings: kind, implant layer key, net, whether the ring sits in the nwell.
RINGS = [
    ("n-tap", "nsdm", "VIN", True),
    ("p-tap", "psdm", "VSS", False),
]

# Gap search: closing distances from 0.025 um doubling; a loop that closes under some distance
# was open by a gap narrower than twice it.
GAP_SEARCH_START_UM = 0.025


@dataclass
class RingResult:
    """One kind of ring: its summary line, failure lines and counts."""

    kind: str
    net: str
    summary: str = ""
    failures: list[str] = field(default_factory=list)
    licon1_by_side: dict[str, int] = field(default_factory=dict)
    licon1_total: int = 0
    mcon_total: int = 0
    labels: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures


@dataclass
class GuardRingReport:
    """Both rings of one cell; lines() is what the CLI prints."""

    gds: str
    cell: str
    rings: list[RingResult]

    @property
    def passed(self) -> bool:
        return all(r.passed for r in self.rings)

    @property
    def failures(self) -> list[str]:
        return [f for r in self.rings for f in r.failures]

    def lines(self) -> list[str]:
        out = []
        for ring in self.rings:
            out.append(ring.summary)
            out.extend(ring.failures)
        if self.passed:
            out.append("guard ring check: PASS")
        else:
            out.append(f"guard ring check: FAIL ({len(self.failures)} failures)")
        return out


# ---------------------------------------------------------------- geometry helpers


def _um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def _box_um(box: kdb.Box, dbu: float) -> str:
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}; {_um(box.right, dbu)}, {_um(box.top, dbu)}) um"


def _loops_holding(region: kdb.Region, target: kdb.Region) -> list[tuple[kdb.Polygon, kdb.Polygon]]:
    """Polygons of region with a hole that holds all of target, as (polygon, hole)."""
    found = []
    for poly in region.each_merged():
        for i in range(poly.holes()):
            hole = kdb.Polygon(list(poly.each_point_hole(i)))
            if (target - kdb.Region(hole)).is_empty():
                found.append((poly, hole))
    return found


def _gaps(pieces: kdb.Region, target: kdb.Region, max_dbu: int, dbu: float) -> list[kdb.Box] | None:
    """Boxes of the gaps whose closing makes a loop around target; None when no closing up to max_dbu does.

    Closing (size up, then down) fills gaps narrower than twice the distance and leaves manhattan
    outlines unchanged elsewhere, so closed - pieces is the gap.
    """
    d = max(1, round(GAP_SEARCH_START_UM / dbu))
    while d <= max_dbu:
        closed = pieces.sized(d).sized(-d)
        if _loops_holding(closed, target):
            gap = (closed - pieces).merged()
            boxes = sorted((p.bbox() for p in gap.each()), key=lambda b: -b.area())
            return boxes
        d *= 2
    return None


def _inner_point(poly: kdb.Polygon) -> kdb.Point:
    """A point inside poly: the vertex mean of its largest convex part."""
    parts = poly.decompose_convex()
    part = max(parts, key=lambda p: p.area())
    pts = list(part.each_point())
    return kdb.Point(round(sum(p.x for p in pts) / len(pts)), round(sum(p.y for p in pts) / len(pts)))


# ---------------------------------------------------------------- input


def _layers(kit: dict) -> dict[str, tuple[int, int]]:
    """Every layer of the kit's table (label and pin datatypes included), the required ones present."""
    kit_layers(kit, REQUIRED_LAYERS)
    return kit_layers(kit, list(kit["layers"]))


class _Shapes:
    """Flat regions of one cell, per kit layer key; texts of the cell itself only (its pins)."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, layers: dict[str, tuple[int, int]]):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self._cache: dict[str, kdb.Region] = {}

    def region(self, key: str) -> kdb.Region:
        if key not in self._cache:
            index = self.layout.find_layer(*self.layers[key])
            if index is None:
                self._cache[key] = kdb.Region()
            else:
                self._cache[key] = kdb.Region(self.cell.begin_shapes_rec(index)).merged()
        return self._cache[key]

    def texts(self, key: str) -> list[kdb.Text]:
        index = self.layout.find_layer(*self.layers[key])
        if index is None:
            return []
        # Labels in subcells (generator internals) do not name the cell's nets; only the top cell's do.
        return [s.text for s in self.cell.shapes(index).each() if s.is_text()]


# ---------------------------------------------------------------- connectivity


class _Nets:
    """Flat LayoutToNetlist over tap-licon1-li1-mcon-met1-via-met2-via2-met3 with the cell's labels."""

    def __init__(self, shapes: _Shapes):
        self.l2n = kdb.LayoutToNetlist(shapes.cell.name, shapes.layout.dbu)
        tap = shapes.region("tap")
        self.tap = {}
        for kind, implant, _, _ in RINGS:
            # Each kind of tap is its own conductor, so abutting n- and p-taps are not joined here.
            self.tap[kind] = tap & shapes.region(implant)
            self.l2n.register(self.tap[kind], f"tap_{kind}")
        self.stack = {}
        for key in STACK:
            self.stack[key] = shapes.region(key).dup()
            self.l2n.register(self.stack[key], key)
        for key in STACK:
            self.l2n.connect(self.stack[key])
        for kind in self.tap:
            self.l2n.connect(self.tap[kind])
            self.l2n.connect(self.tap[kind], self.stack["licon1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.stack[lower], self.stack[upper])
        # Labels: (text string, metal key, position) from the cell's own label and pin layers.
        self.labels: list[tuple[str, str, kdb.Point]] = []
        for metal in LABELLED_METALS:
            for suffix in TEXT_SUFFIXES:
                key = metal + suffix
                if key in shapes.layers:
                    for text in shapes.texts(key):
                        self.labels.append((text.string, metal, text.position()))
        self.l2n.extract_netlist()

    def _net_id(self, net) -> tuple | None:
        if net is None:
            return None
        return (net.circuit().name, net.cluster_id)

    def labels_on(self, kind: str, point: kdb.Point) -> list[str]:
        """Label strings on the net of the kind's tap at point."""
        ring_net = self._net_id(self.l2n.probe_net(self.tap[kind], point))
        if ring_net is None:
            return []
        found = []
        for string, metal, pos in self.labels:
            if self._net_id(self.l2n.probe_net(self.stack[metal], pos)) == ring_net:
                found.append(string)
        return sorted(set(found))


# ---------------------------------------------------------------- one ring


def _licon1_by_side(licons: kdb.Region, hole_box: kdb.Box) -> dict[str, int]:
    """Licon1 on the ring, by side of the hole's bounding box; corners counted apart."""
    sides = {"left": 0, "right": 0, "bottom": 0, "top": 0, "corner": 0}
    for poly in licons.each():
        c = poly.bbox().center()
        in_x = hole_box.left <= c.x <= hole_box.right
        in_y = hole_box.bottom <= c.y <= hole_box.top
        if c.x < hole_box.left and in_y:
            sides["left"] += 1
        elif c.x > hole_box.right and in_y:
            sides["right"] += 1
        elif c.y < hole_box.bottom and in_x:
            sides["bottom"] += 1
        elif c.y > hole_box.top and in_x:
            sides["top"] += 1
        else:
            sides["corner"] += 1
    return sides


def _check_loop(shapes: _Shapes, ring_poly: kdb.Polygon, hole: kdb.Polygon, nets: _Nets,
                kind: str, net: str, in_nwell: bool, device: kdb.Region) -> RingResult:
    """Every check on one closed tap loop that holds the device diffusion."""
    dbu = shapes.layout.dbu
    head = f"{kind} ring {net}"
    result = RingResult(kind, net)
    ring = kdb.Region(ring_poly)
    hole_box = hole.bbox()
    parts = ["closed"]

    # Count licon1 by side
    licons = shapes.region("licon1").inside(ring)
    result.licon1_by_side = _licon1_by_side(licons, hole_box)
    result.licon1_total = licons.count()
    bare = [s for s in ("left", "right", "bottom", "top") if result.licon1_by_side[s] == 0]
    parts.append(f"{4 - len(bare)} sides")
    by_side = ", ".join(f"{s} {n}" for s, n in result.licon1_by_side.items())
    parts.append(f"{result.licon1_total} licon1 ({by_side})")
    for side in bare:
        result.failures.append(f"guard ring not tied: {head}: no licon1 on its {side} side")

    # li1 and met1 loops over the tap loop; straps into the ring's hole are cut off by the & ring.
    over = {}
    max_d = max(ring_poly.bbox().width(), ring_poly.bbox().height())
    for metal in ("li1", "met1"):
        on_ring = shapes.region(metal) & ring
        over[metal] = on_ring
        if _loops_holding(on_ring, device):
            parts.append(f"{metal} closed")
            continue
        parts.append(f"{metal} open")
        gaps = _gaps(on_ring, device, max_d, dbu)
        if on_ring.is_empty():
            where = "is absent"
        elif gaps:
            where = "has a gap at " + ", ".join(_box_um(b, dbu) for b in gaps[:3])
        else:
            where = "forms no loop"
        result.failures.append(f"guard ring open: {head}: {metal} over the tap loop {where}")

    # Count mcon over both loops
    mcons = shapes.region("mcon").inside(over["li1"] & over["met1"])
    result.mcon_total = mcons.count()
    parts.append(f"{result.mcon_total} mcon")
    if result.mcon_total == 0:
        result.failures.append(f"guard ring not tied: {head}: no mcon joins li1 and met1 over the ring")

    parts.append("encloses diffusion")

    # Check the ring against the nwell
    nwell = shapes.region("nwell")
    if in_nwell:
        outside = ring - nwell
        holder = nwell.interacting(ring)
        if not outside.is_empty():
            result.failures.append(
                f"guard ring misplaced: {head}: ring extends outside nwell at {_box_um(outside.bbox(), dbu)}")
        elif not (device - holder).is_empty():
            result.failures.append(f"guard ring misplaced: {head}: the nwell under the ring does not hold the device diffusion")
        else:
            parts.append("inside the device's nwell")
    else:
        over_well = ring & nwell
        if not over_well.is_empty():
            result.failures.append(
                f"guard ring misplaced: {head}: ring overlaps nwell at {_box_um(over_well.bbox(), dbu)}")
        else:
            parts.append("outside nwell")

    # Read the labels on its net
    result.labels = nets.labels_on(kind, _inner_point(ring_poly))
    parts.append(f"net labels {', '.join(result.labels) or 'none'}")
    if result.labels != [net]:
        if not result.labels:
            why = "its net carries no label"
        elif net in result.labels:
            why = f"its net carries {', '.join(result.labels)}, a short to another net"
        else:
            why = f"its net carries {', '.join(result.labels)}"
        result.failures.append(f"guard ring not tied: {head}: {why}; expected {net}")

    result.summary = f"guard ring {kind} {net}: " + ", ".join(parts)
    return result


def _check_kind(shapes: _Shapes, nets: _Nets, kind: str, implant: str, net: str, in_nwell: bool,
                device: kdb.Region) -> RingResult:
    dbu = shapes.layout.dbu
    head = f"{kind} ring {net}"
    taps = nets.tap[kind].merged()
    # Keep the head "guard ring missing" word for word, since signoff's fault guard_ring_deleted looks for it.
    if taps.is_empty():
        r = RingResult(kind, net, summary=f"guard ring {kind} {net}: no tap & {implant}")
        r.failures.append(f"guard ring missing: {head}: no tap & {implant} in cell {shapes.cell.name}")
        return r
    loops = _loops_holding(taps, device)
    if not loops:
        max_d = max(taps.bbox().width(), taps.bbox().height())
        gaps = _gaps(taps, device, max_d, dbu)
        pieces = f"{taps.count()} piece" + ("s" if taps.count() != 1 else "")
        r = RingResult(kind, net, summary=f"guard ring {kind} {net}: open, tap & {implant} in {pieces}")
        if gaps:
            where = ", ".join(_box_um(b, dbu) for b in gaps[:3])
            r.failures.append(f"guard ring open: {head}: tap & {implant} loop has a gap at {where}")
        elif device.bbox().inside(taps.bbox()):
            r.failures.append(
                f"guard ring open: {head}: tap & {implant} lies around the diffusion in {pieces} but forms no loop")
        else:
            r.summary = f"guard ring {kind} {net}: missing, tap & {implant} in {pieces}, none around the diffusion"
            r.failures.append(
                f"guard ring missing: {head}: tap & {implant} in {pieces}, none around the device diffusion "
                f"at {_box_um(device.bbox(), dbu)}")
        return r
    # More than one loop (a generator's own ring inside the project's): any loop passing passes;
    # else the one with fewest failures, the outermost on a tie, speaks for the kind.
    results = [_check_loop(shapes, poly, hole, nets, kind, net, in_nwell, device) for poly, hole in loops]
    areas = [hole.area() for _, hole in loops]
    order = sorted(range(len(results)), key=lambda i: (len(results[i].failures), -areas[i]))
    best = results[order[0]]
    if len(loops) > 1:
        best.summary += f" ({len(loops)} loops around the diffusion)"
    return best


# ---------------------------------------------------------------- entry points


def check_guard_rings(gds_path: str | Path, kit: str | dict, cell: str = "ldo_pass") -> GuardRingReport:
    """Check both guard rings of the pass device in cell of gds_path; bad input raises PrasizeError."""
    kit_data = load_kit(kit) if isinstance(kit, str) else kit
    layers = _layers(kit_data)
    gds_path = Path(gds_path)
    layout, top = read_cell(gds_path, cell)
    shapes = _Shapes(layout, top, layers)
    device = shapes.region("diff") - shapes.region("tap")
    if device.is_empty():
        diff = layers["diff"]
        raise PrasizeError(f"{gds_path}: cell '{cell}' has no pass-device diffusion (diff {diff[0]}/{diff[1]} not tap)")
    nets = _Nets(shapes)
    rings = [_check_kind(shapes, nets, kind, implant, net, in_nwell, device) for kind, implant, net, in_nwell in RINGS]
    return GuardRingReport(str(gds_path), cell, rings)


def main(argv: list[str] | None = None) -> int:
    title = __doc__.split("\n")[0]
    return check_main("python -m prasize.layout.guard_ring_check", "guard ring check", title, check_guard_rings, argv)


if __name__ == "__main__":
    sys.exit(main())
