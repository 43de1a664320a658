"""Load-path metal check"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

from prasize.errors import PrasizeError
from prasize.kits import expand, load_kit
from prasize.layout.gds import check_main, kit_layers, read_cell
from prasize.limits import dropout_row, read_limits

# Add 10 uA for the divider to the dropout row's load. The divider draws 4.4 to 5.9 uA over sky130's corners,
# and the layout reads it from nowhere but sizes.json, which holds it as unit counts.
DIVIDER_ALLOWANCE_A = 10e-6

# The load current climbs from the source and drain diffusion through these, cut and conductor in turn.
STACK = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
CUTS = ["licon1", "mcon", "via", "via2"]
CONDUCTORS = ["li1", "met1", "met2", "met3"]
UNIT = {"cut": "mA/cut", "line": "mA/um"}
SOURCES = ["lef", "project"]
NETS = ["VIN", "VOUT"]
# Kit [layers] keys the check reads; label and pin datatypes are read where the kit lists them.
REQUIRED_LAYERS = ["diff", "poly"] + STACK
TEXT_SUFFIXES = ["_label", "_pin"]

_DENSITY_LINE = re.compile(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*;\s*(#.*)?$")
_TJ = re.compile(r"Tj\s*=\s*(-?[0-9]+(?:\.[0-9]*)?)\s*o?C")


# ---------------------------------------------------------------- limits


@dataclass(frozen=True)
class Limit:
    """One layer's DC current limit, derated: value in unit (mA/um or mA/cut) at temp_c."""

    layer: str
    value: float
    unit: str
    temp_c: float
    source_value: float
    source_temp_c: float
    source: str


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrasizeError(f"{where}: key '{key}' is {value!r}, expected a number")
    return float(value)


def lef_figures(path: Path, names: list[str]) -> dict[str, tuple[str, float, float]]:
    """(TYPE, DCCURRENTDENSITY AVERAGE, Tj in C) of each named LAYER of a LEF; a missing one is named."""
    if not path.is_file():
        raise PrasizeError(f"{path}: technology LEF not found (kit key 'metal.lef')")
    blocks: dict[str, dict] = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        # A layer definition opens with 'LAYER name' alone; 'LAYER name ;' inside a via or property list does not.
        if words[0] == "LAYER" and len(words) == 2 and current is None:
            current = words[1]
            blocks.setdefault(current, {"type": None, "density": []})
        elif current is not None and words[0] == "END" and len(words) >= 2 and words[1] == current:
            current = None
        elif current in names and words[0] == "TYPE" and len(words) >= 2:
            blocks[current]["type"] = words[1]
        elif current in names and words[0] == "DCCURRENTDENSITY":
            blocks[current]["density"].append((number, line))
    out = {}
    for name in names:
        block = blocks.get(name)
        if block is None:
            raise PrasizeError(f"{path}: no LAYER {name}")
        if not block["density"]:
            raise PrasizeError(f"{path}: LAYER {name} has no DCCURRENTDENSITY AVERAGE line")
        if len(block["density"]) > 1:
            raise PrasizeError(f"{path}: LAYER {name} has {len(block['density'])} DCCURRENTDENSITY lines, expected one")
        number, line = block["density"][0]
        match = _DENSITY_LINE.match(line)
        if not match:
            raise PrasizeError(f"{path}:{number}: unparsed DCCURRENTDENSITY line of LAYER {name}: {line.strip()}")
        tj = _TJ.search(match.group(2) or "")
        if not tj:
            raise PrasizeError(f"{path}:{number}: the DCCURRENTDENSITY line of LAYER {name} states no Tj")
        out[name] = (block["type"], float(match.group(1)), float(tj.group(1)))
    return out


def derated_limits(kit: str | dict) -> dict[str, Limit]:
    """Every limit of the kit's [metal] table, derated by its one factor; LEF entries read from the LEF."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    path = kit.get("_path", f"kit '{kit.get('name')}'")
    metal = kit.get("metal")
    if not isinstance(metal, dict):
        raise PrasizeError(f"{path}: missing table 'metal'")
    where = f"{path}: table 'metal'"
    at_c = _number(metal, "limits_at_c", where)
    to_c = _number(metal, "derated_to_c", where)
    factor = _number(metal, "derating", where)
    if not 0 < factor <= 1:
        raise PrasizeError(f"{path}: key 'metal.derating' is {factor!r}, expected a factor in (0, 1]")
    entries = metal.get("limits")
    if not isinstance(entries, dict) or not entries:
        raise PrasizeError(f"{path}: missing table 'metal.limits'")

    # Check each entry's keys
    lef_names = {}
    for layer, entry in entries.items():
        key = f"metal.limits.{layer}"
        if not isinstance(entry, dict):
            raise PrasizeError(f"{path}: key '{key}' is {entry!r}, expected a table")
        source, unit = entry.get("source"), entry.get("unit")
        if source not in SOURCES:
            raise PrasizeError(f"{path}: key '{key}.source' is {source!r}, expected one of {', '.join(SOURCES)}")
        if unit not in UNIT.values():
            raise PrasizeError(f"{path}: key '{key}.unit' is {unit!r}, expected mA/um or mA/cut")
        kind = "cut" if layer in CUTS else "line" if layer in CONDUCTORS else None
        if kind is not None and unit != UNIT[kind]:
            raise PrasizeError(f"{path}: key '{key}.unit' is {unit!r}; {layer} is a {kind}, limited in {UNIT[kind]}")
        # One factor derates every entry, so every entry must hold at the temperature the factor starts from.
        temp_c = _number(entry, "temp_c", f"{path}: table '{key}'")
        if temp_c != at_c:
            raise PrasizeError(f"{path}: key '{key}.temp_c' is {temp_c:g}, but 'metal.derating' holds from "
                               f"{at_c:g} C")
        if source == "lef":
            if not isinstance(entry.get("lef_layer"), str) or not entry["lef_layer"]:
                raise PrasizeError(f"{path}: missing key '{key}.lef_layer'")
            if "limit" in entry:
                raise PrasizeError(f"{path}: key '{key}.limit' is set, but a LEF entry takes its figure from the LEF")
            lef_names[layer] = entry["lef_layer"]
        else:
            value = _number(entry, "limit", f"{path}: table '{key}'")
            if value <= 0:
                raise PrasizeError(f"{path}: key '{key}.limit' is {value:g}, expected a positive figure")
            if not isinstance(entry.get("reason"), str) or not entry["reason"].strip():
                raise PrasizeError(f"{path}: missing key '{key}.reason'; the project's own figure needs its reason")

    # Read the LEF figures
    figures = {}
    lef = None
    if lef_names:
        if not isinstance(metal.get("lef"), str):
            raise PrasizeError(f"{path}: missing key 'metal.lef'")
        lef = Path(expand(metal["lef"]))
        figures = lef_figures(lef, sorted(set(lef_names.values())))

    out = {}
    for layer, entry in entries.items():
        key = f"metal.limits.{layer}"
        if entry["source"] == "lef":
            name = lef_names[layer]
            lef_type, value, tj = figures[name]
            expected = "CUT" if entry["unit"] == UNIT["cut"] else "ROUTING"
            if lef_type != expected:
                raise PrasizeError(f"{lef}: LAYER {name} is TYPE {lef_type}, but kit key '{key}.unit' is "
                                   f"{entry['unit']}")
            if tj != entry["temp_c"]:
                raise PrasizeError(f"{lef}: LAYER {name} states its figure at Tj = {tj:g} C, but kit key "
                                   f"'{key}.temp_c' is {entry['temp_c']:g}")
            source = f"{lef} LAYER {name}"
        else:
            value = float(entry["limit"])
            source = f"project: {entry['reason'].strip()}"
        out[layer] = Limit(layer, value * factor, entry["unit"], to_c, value, at_c, source)
    return out


def load_current_a(kit: dict) -> float:
    """The specification's dropout load plus the divider allowance, in A."""
    limits_path = Path(kit["limits"])
    return dropout_row(read_limits(limits_path), limits_path).iload_a + DIVIDER_ALLOWANCE_A


# ---------------------------------------------------------------- report


@dataclass
class Place:
    """One line cross-section or one cut group on the path, with its current and limit."""

    net: str
    layer: str
    x_um: float
    y_um: float
    current_a: float
    limit: Limit
    width_um: float | None = None
    cuts: int | None = None

    @property
    def figure(self) -> float:
        """mA per um of width for a line, mA a cut for a cut group."""
        if self.cuts is not None:
            return self.current_a * 1e3 / self.cuts
        return self.current_a * 1e3 / self.width_um

    @property
    def ratio(self) -> float:
        return self.figure / self.limit.value

    def text(self) -> str:
        where = f"{self.net} {self.layer} at ({self.x_um:.3f}, {self.y_um:.3f}) um"
        if self.cuts is not None:
            what = (f"{self.current_a * 1e3:.4g} mA over {self.cuts} cuts, {self.figure:.4g} mA a cut, "
                    f"limit {self.limit.value:.4g} mA a cut")
        else:
            what = (f"{self.current_a * 1e3:.4g} mA in {self.width_um:.3f} um, {self.figure:.4g} mA/um, "
                    f"limit {self.limit.value:.4g} mA/um")
        return f"{where}: {what}, ratio {self.ratio:.3f}"


@dataclass
class MetalReport:
    """Every place on the load path; lines() is what the CLI prints."""

    gds: str
    cell: str
    current_a: float
    fingers: int
    temp_c: float
    places: list[Place] = field(default_factory=list)

    def worst_of(self, net: str, layer: str) -> Place | None:
        found = [p for p in self.places if p.net == net and p.layer == layer]
        return max(found, key=lambda p: p.ratio) if found else None

    @property
    def worst(self) -> Place:
        return max(self.places, key=lambda p: p.ratio)

    @property
    def over(self) -> list[Place]:
        return [p for p in self.places if p.ratio > 1]

    @property
    def passed(self) -> bool:
        return not self.over

    def lines(self) -> list[str]:
        out = [f"metal check: {self.cell}, {self.current_a * 1e3:.4g} mA from VIN to VOUT through {self.fingers} "
               f"fingers, limits at {self.temp_c:g} C"]
        for net in NETS:
            for layer in STACK:
                place = self.worst_of(net, layer)
                if place is not None:
                    out.append(f"metal check: {place.text()}")
        for net in NETS:
            for layer in STACK:
                over = [p for p in self.over if p.net == net and p.layer == layer]
                if over:
                    worst = max(over, key=lambda p: p.ratio)
                    out.append(f"metal over limit: {worst.text()} ({len(over)} places over)")
        worst = self.worst
        out.append(f"metal check: worst ratio {worst.ratio:.3f}, {worst.net} {worst.layer} at "
                   f"({worst.x_um:.3f}, {worst.y_um:.3f}) um")
        if self.passed:
            out.append("metal check: PASS")
        else:
            out.append(f"metal check: FAIL ({len(self.over)} places over the limit)")
        return out


# ---------------------------------------------------------------- geometry


def _is_manhattan(poly: kdb.Polygon) -> bool:
    return all(e.dx() == 0 or e.dy() == 0 for e in poly.each_edge())


def _ramps(t: np.ndarray, low: np.ndarray, high: np.ndarray, from_left: bool) -> np.ndarray:
    """Share of each event below t: a cut's current enters evenly over its extent, a pin's at its point."""
    span = np.maximum(high - low, 1)
    share = np.clip((t[:, None] - low[None, :]) / span[None, :], 0.0, 1.0)
    point = high == low
    if from_left:
        share[:, point] = (t[:, None] > low[None, point]).astype(float)
    else:
        share[:, point] = (t[:, None] >= low[None, point]).astype(float)
    return share


def line_worst(poly: kdb.Polygon, events: list[tuple[kdb.Box, float]]) -> tuple[float, float, kdb.Point]:
    """The worst cross-section of one conductor piece: (current in A, width in dbu, place).

    The piece is taken as a wire along the longer side of its bounding box. events holds each cut or pin as
    a box with its current, positive into the piece, negative out of it; the current through the
    cross-section at t is what enters below t less what leaves below t.
    """
    bbox = poly.bbox()
    along_x = bbox.width() >= bbox.height()

    def span(box: kdb.Box) -> tuple[int, int]:
        return (box.left, box.right) if along_x else (box.bottom, box.top)

    low = np.array([span(b)[0] for b, _ in events], dtype=float)
    high = np.array([span(b)[1] for b, _ in events], dtype=float)
    current = np.array([c for _, c in events])
    start, end = span(bbox)
    vertices = sorted({(e.p1.x if along_x else e.p1.y) for e in poly.each_edge()})
    breaks = np.array(sorted({start, end, *vertices, *[v for v in low if start < v < end],
                              *[v for v in high if start < v < end]}), dtype=float)

    # Width between vertices, constant for a manhattan piece
    region = kdb.Region(poly)
    widths, centres = [], []
    for a, b in zip(vertices, vertices[1:]):
        slab = kdb.Box(a, bbox.bottom, b, bbox.top) if along_x else kdb.Box(bbox.left, a, bbox.right, b)
        part = region & kdb.Region(slab)
        widths.append(part.area() / (b - a))
        c = part.bbox().center()
        centres.append(c.y if along_x else c.x)

    right = _ramps(breaks[:-1], low, high, from_left=False) @ current
    left = _ramps(breaks[1:], low, high, from_left=True) @ current
    worst = (-1.0, 0.0, 0.0, kdb.Point())
    for k in range(len(breaks) - 1):
        middle = (breaks[k] + breaks[k + 1]) / 2
        m = int(np.searchsorted(vertices, middle)) - 1
        width = widths[m]
        if width <= 0:
            continue
        if abs(right[k]) >= abs(left[k]):
            amps, t = abs(right[k]), breaks[k]
        else:
            amps, t = abs(left[k]), breaks[k + 1]
        density = amps / width
        if density > worst[0]:
            point = kdb.Point(round(t), centres[m]) if along_x else kdb.Point(centres[m], round(t))
            worst = (density, float(amps), width, point)
    return worst[1:]


class _Cell:
    """Flat merged regions of one cell per kit layer key, and the cell's own texts."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, layers: dict[str, tuple[int, int]]):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.dbu = layout.dbu
        self._cache: dict[str, kdb.Region] = {}

    def region(self, key: str) -> kdb.Region:
        if key not in self._cache:
            index = self.layout.find_layer(*self.layers[key])
            region = kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))
            self._cache[key] = region.merged()
        return self._cache[key]

    def labels(self) -> list[tuple[str, str, kdb.Point]]:
        """(string, metal key, position) of the texts on the cell's own label and pin layers."""
        found = []
        for metal in CONDUCTORS:
            for suffix in TEXT_SUFFIXES:
                key = metal + suffix
                index = self.layout.find_layer(*self.layers[key]) if key in self.layers else None
                if index is None:
                    continue
                # Labels in subcells name their own nets, not the cell's pins.
                for shape in self.cell.shapes(index).each(kdb.Shapes.STexts):
                    found.append((shape.text.string, metal, shape.text.position()))
        return found

    def um(self, point: kdb.Point) -> tuple[float, float]:
        return point.x * self.dbu, point.y * self.dbu


@dataclass
class _Level:
    """The pieces of one conductor on one net; the first level is the source and drain diffusion."""

    key: str
    pieces: list[kdb.Polygon]
    current: list[float]
    events: list[list[tuple[kdb.Box, float]]]


def _pieces(region: kdb.Region) -> list[kdb.Polygon]:
    return sorted(region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def _links(cuts: list[kdb.Polygon], lower: list[kdb.Polygon], upper: list[kdb.Polygon]) -> list[tuple[int, int]]:
    """(lower piece, upper piece) of each cut; -1 where it lands on none."""
    def owner(pieces: list[kdb.Polygon]) -> list[int]:
        out = [-1] * len(cuts)
        index = {c.bbox(): i for i, c in enumerate(cuts)}
        region = kdb.Region(cuts)
        for k, piece in enumerate(pieces):
            for hit in region.interacting(kdb.Region(piece)).each():
                i = index.get(hit.bbox())
                if i is not None and out[i] < 0:
                    out[i] = k
        return out
    return list(zip(owner(lower), owner(upper)))


class _LoadPath:
    """The cell's connectivity from klayout.db, and the current climbing it from the diffusion to a pin."""

    def __init__(self, shapes: _Cell, where: str, limits: dict[str, Limit], kit_path: str):
        self.shapes, self.where, self.limits, self.kit_path = shapes, where, limits, kit_path
        self.l2n = kdb.LayoutToNetlist(shapes.cell.name, shapes.dbu)
        self.registered = {"diffusion": shapes.region("diff") - shapes.region("poly")}
        self.l2n.register(self.registered["diffusion"], "diffusion")
        for key in STACK:
            self.registered[key] = shapes.region(key).dup()
            self.l2n.register(self.registered[key], key)
        self.l2n.connect(self.registered["diffusion"])
        for key in STACK:
            self.l2n.connect(self.registered[key])
        for lower, upper in zip(["diffusion"] + STACK, STACK):
            self.l2n.connect(self.registered[lower], self.registered[upper])
        self.l2n.extract_netlist()

    def _um(self, point: kdb.Point) -> str:
        x, y = self.shapes.um(point)
        return f"({x:.3f}, {y:.3f}) um"

    def net(self, name: str, labels: list[tuple[str, str, kdb.Point]]):
        """The net of a pin label and the label's metal and position; a missing or loose label is named."""
        mine = [(metal, pos) for string, metal, pos in labels if string == name]
        if not mine:
            raise PrasizeError(f"{self.where}: no {name} label on li1, met1, met2 or met3")
        nets = {}
        for metal, pos in mine:
            net = self.l2n.probe_net(self.registered[metal], pos)
            if net is None:
                raise PrasizeError(f"{self.where}: the {name} label at {self._um(pos)} lies on no {metal} shape")
            nets.setdefault(net.cluster_id, (net, metal, pos))
        if len(nets) > 1:
            raise PrasizeError(f"{self.where}: {name} labels lie on {len(nets)} separate nets")
        return next(iter(nets.values()))

    def of_net(self, net, key: str) -> kdb.Region:
        return self.l2n.shapes_of_net(net, self.registered[key], True)

    def limit(self, layer: str, net: str, point: kdb.Point) -> Limit:
        if layer not in self.limits:
            raise PrasizeError(f"{self.kit_path}: no DC current limit for {layer} (key 'metal.limits.{layer}'), "
                               f"which carries the {net} current at {self._um(point)}")
        return self.limits[layer]

    def climb(self, name: str, net, metal: str, pin: kdb.Point, diffusions: list[kdb.Polygon],
              sources: list[float]) -> list[Place]:
        """Every line and cut group from the diffusion to the pin, as places with their currents."""
        shapes = self.shapes
        levels = [_Level("diffusion", diffusions, sources, [[] for _ in diffusions])]
        links = []
        for cut, conductor in zip(CUTS, CONDUCTORS):
            pieces = _pieces(self.of_net(net, conductor))
            cuts = _pieces(self.of_net(net, cut))
            links.append((cut, cuts, _links(cuts, levels[-1].pieces, pieces)))
            levels.append(_Level(conductor, pieces, [0.0] * len(pieces), [[] for _ in pieces]))
            if conductor == metal:
                break
        top = levels[-1]
        probe = kdb.Region(kdb.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1))
        pin_pieces = {k for k, p in enumerate(top.pieces) if not kdb.Region(p).interacting(probe).is_empty()}

        # Mark the pieces that lead to the pin
        live = [set() for _ in levels]
        live[-1] = pin_pieces
        for j in range(len(levels) - 2, -1, -1):
            live[j] = {low for low, up in links[j][2] if low >= 0 and up in live[j + 1]}

        # Climb the stack
        places = []
        for j, level in enumerate(levels):
            for k, piece in enumerate(level.pieces):
                amps = level.current[k]
                if amps <= 0:
                    continue
                if j == len(levels) - 1:
                    if k not in pin_pieces:
                        raise PrasizeError(
                            f"{self.where}: no path to the {name} pin: {level.key} at "
                            f"{self._um(piece.bbox().center())} carries {amps * 1e3:.4g} mA and does not hold the pin")
                    level.events[k].append((kdb.Box(pin, pin), -amps))
                else:
                    cut, cuts, link = links[j]
                    upward = [(i, up) for i, (low, up) in enumerate(link) if low == k and up >= 0]
                    # Follow a dead end when nothing else leads up, so that the error names where the path stops.
                    onward = [(i, up) for i, up in upward if up in live[j + 1]] or upward
                    if not onward:
                        raise PrasizeError(
                            f"{self.where}: no path to the {name} pin: {level.key} at "
                            f"{self._um(piece.bbox().center())} carries {amps * 1e3:.4g} mA and no {cut} leads "
                            f"on towards the pin")
                    share = amps / len(onward)
                    groups: dict[int, list[kdb.Box]] = {}
                    for i, up in onward:
                        box = cuts[i].bbox()
                        levels[j + 1].current[up] += share
                        levels[j + 1].events[up].append((box, share))
                        level.events[k].append((box, -share))
                        groups.setdefault(up, []).append(box)
                    for up, boxes in groups.items():
                        union = kdb.Box()
                        for box in boxes:
                            union += box
                        x, y = shapes.um(union.center())
                        places.append(Place(name, cut, x, y, share * len(boxes),
                                            self.limit(cut, name, union.center()), cuts=len(boxes)))
                if j == 0:
                    continue
                if not _is_manhattan(piece):
                    raise PrasizeError(f"{self.where}: {level.key} at {self._um(piece.bbox().center())} carries "
                                       f"{name} current and has a slanted edge; the check takes manhattan shapes only")
                through, width, point = line_worst(piece, level.events[k])
                x, y = shapes.um(point)
                places.append(Place(name, level.key, x, y, through, self.limit(level.key, name, point),
                                    width_um=width * shapes.dbu))
        return places


# ---------------------------------------------------------------- entry points


def check_metal(gds_path: str | Path, kit: str | dict, cell: str = "ldo_pass",
                current_a: float | None = None) -> MetalReport:
    """The load path of cell in gds_path against the kit's derated limits; bad input raises PrasizeError."""
    kit_data = load_kit(kit) if isinstance(kit, str) else kit
    kit_path = kit_data.get("_path", f"kit '{kit_data.get('name')}'")
    limits = derated_limits(kit_data)
    temp_c = float(kit_data["metal"]["derated_to_c"])
    if current_a is None:
        current_a = load_current_a(kit_data)
    kit_layers(kit_data, REQUIRED_LAYERS)
    layers = kit_layers(kit_data, list(kit_data["layers"]))
    gds_path = Path(gds_path)
    layout, top = read_cell(gds_path, cell)
    shapes = _Cell(layout, top, layers)
    where = f"{gds_path}: cell '{cell}'"
    path = _LoadPath(shapes, where, limits, kit_path)

    # Find the two nets from their labels
    labels = shapes.labels()
    nets = {name: path.net(name, labels) for name in NETS}
    if nets["VIN"][0].cluster_id == nets["VOUT"][0].cluster_id:
        raise PrasizeError(f"{where}: VIN and VOUT are one net")

    # Share the current over the fingers
    diffusions = {name: _pieces(path.of_net(nets[name][0], "diffusion")) for name in NETS}
    gates = _pieces(shapes.region("diff") & shapes.region("poly"))
    conducting = []
    for gate in gates:
        grown = kdb.Region(gate).sized(1)
        sides = {name: [k for k, p in enumerate(diffusions[name]) if not kdb.Region(p).interacting(grown).is_empty()]
                 for name in NETS}
        if sides["VIN"] and sides["VOUT"]:
            conducting.append(sides)
    if not conducting:
        raise PrasizeError(f"{where}: no path found: no gate lies between a VIN and a VOUT diffusion "
                           f"({len(gates)} gates, {len(diffusions['VIN'])} diffusions on VIN, "
                           f"{len(diffusions['VOUT'])} on VOUT)")
    finger_a = current_a / len(conducting)
    sources = {name: [0.0] * len(diffusions[name]) for name in NETS}
    for sides in conducting:
        for name in NETS:
            for k in sides[name]:
                sources[name][k] += finger_a / len(sides[name])

    report = MetalReport(str(gds_path), cell, current_a, len(conducting), temp_c)
    for name in NETS:
        net, metal, pin = nets[name]
        report.places += path.climb(name, net, metal, pin, diffusions[name], sources[name])
    return report


def main(argv: list[str] | None = None) -> int:
    title = __doc__.split("\n")[0]
    return check_main("python -m prasize.layout.metal_check", "metal check", title, check_metal, argv)


if __name__ == "__main__":
    sys.exit(main())
