"""Operating points of every device"""

from __future__ import annotations

import argparse
import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from prasize import spice
from prasize.bench import loop
from prasize.bench.confirm import amperes, check_log, corner_header, source, spoken
from prasize.bench.run import compose
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.limits import Corner, corners, read_limits
from prasize.sizes import load_sizes
from prasize.templates import render, write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
TEMPLATE = "op_report.sp.j2"
DECK = "op_report.sp"
TOP_CELL = "ldo"
TOP_PINS = ("VIN", "VOUT", "SENSE", "VREF", "IBIAS", "VSS")
METERED_CELL = "ldo_metered"
METERED_FILE = "ldo_metered.spice"
# The pass device's VIN carries the load, not ground current, so it stays unmetered.
PASS_CELL = "ldo_pass"
# Nets of the top cell that the page lists beside VOUT
NETS = ("GATE", "FB", "VREF_GATE", "VCTRL")
TRANSISTOR_PARAMETERS = ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds")
# Hold the metered branches to the VSS meter. Only junction leakage and ngspice's gmin can leave the
# block by another path, and both stay far under this share.
BRANCH_SHARE = 1e-3
# A transistor under 1 nA with vgs under vth counts as off. The least bias in the block is 0.5 uA.
OFF_A = 1e-9
# Saturated devices closer than this to triode are named on the page
EDGE_V = 0.05
# Devices that work out of saturation by design, and why
MEANT_OUT = {
    "ldo_pass XM1": "the pass device, whose VSD is VIN - VOUT",
    "ldo_comp XMP2": "M_P2, a resistor in series with C_C, which carries no DC current",
    "ldo_bias XMPS": "the start-up sense, which pulls SU to VIN against RS",
    "ldo_bias XMPH": "the start-up hold, off while IBIAS flows",
    "ldo_ea XMSS": "the soft-start input, off once SS has risen above VREF",
    "ldo_ctrl XM2ING": "A2's GATE side, off while GATE lies far under VREF_GATE",
    "ldo_ctrl XM2D": "A2's mirror diode, off with A2's GATE side",
    "ldo_ctrl XM2O": "A2's mirror output, off with A2's GATE side",
}

# Inner devices of the kit's passive subcircuits, as ngspice names them. {path} is the subcircuit's
# instance path. The transistors' names come from the kit file's [gmid.ROLE] inner.
# The resistor's [resistance] is its value at the model's tnom, so the report applies the model's
# tc1 and tc2 at the run's temperature, as ngspice does when it loads the resistor.
INNER = {
    "sky130": {
        "resistor_parts": {
            "head": ("r.{path}.x0.rhead", "{path}.x0:rhead_model"),
            "body": ("r.{path}.x0.rbody", "{path}.x0:rbody_model"),
        },
        "capacitor": "c.{path}.c1",
    },
}


@dataclass(frozen=True)
class Point:
    """A corner, VIN and load that the report runs at."""
    corner_name: str
    vin_v: float
    iload: str
    iload_a: float
    purpose: str

    @property
    def folder_name(self) -> str:
        return f"{self.corner_name}_vin_{self.vin_v:g}_iload_{self.iload}"

    @property
    def label(self) -> str:
        return f"{self.corner_name}, VIN {self.vin_v:.1f} V, {amperes(self.iload_a)}"


POINTS = (
    Point("tt", 3.3, "1m", 1e-3, "typical"),
    Point("sf_hot", 2.0, "2m", 2e-3, "worst corner of the dropout and noise rows"),
)


@dataclass(frozen=True)
class Instance:
    """One line of a subcircuit."""
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict[str, str]


@dataclass(frozen=True)
class Transistor:
    cell: str
    name: str
    path: str
    model: str
    w_um: float
    l_um: float
    count: int

    @property
    def size(self) -> str:
        return f"{self.w_um:g}/{self.l_um:g} x {self.count}"


@dataclass(frozen=True)
class Resistor:
    """A resistor of units in series, named without the unit's suffix."""
    cell: str
    name: str
    paths: tuple[str, ...]
    l_um: float

    @property
    def size(self) -> str:
        return f"{len(self.paths)} x {self.l_um:g} um"


@dataclass(frozen=True)
class Capacitor:
    cell: str
    name: str
    path: str
    w_um: float
    l_um: float
    count: int

    @property
    def size(self) -> str:
        return f"{self.count} x {self.w_um:g} x {self.l_um:g} um"


@dataclass
class Block:
    """Every device of the block under the bench's instance, and the meter of each cell's VIN by cell."""
    cells: list[str]
    transistors: list[Transistor]
    resistors: list[Resistor]
    capacitors: list[Capacitor]
    meters: dict[str, str]
    metered_text: str


@dataclass
class PointResult:
    """One run's figures, by device."""
    point: Point
    corner: Corner
    folder: Path
    transistors: dict[str, dict[str, float]] = field(default_factory=dict)
    resistors: dict[str, tuple[float, float]] = field(default_factory=dict)
    capacitors: dict[str, float] = field(default_factory=dict)
    branches: dict[str, float] = field(default_factory=dict)
    vss_a: float = 0.0
    nets: dict[str, float] = field(default_factory=dict)

    @property
    def branch_total_a(self) -> float:
        return sum(self.branches.values())


def region(figures: dict[str, float]) -> str:
    if figures["id"] < OFF_A and figures["vgs"] < figures["vth"]:
        return "off"
    return "saturation" if figures["vds"] > figures["vdsat"] else "triode"


# ---- the netlists --------------------------------------------------------------------------------

def read_subckt(path: Path, cell: str) -> tuple[tuple[str, ...], list[Instance]]:
    """Pins and instance lines of one subcircuit; a missing or garbled one stops."""
    if not path.is_file():
        raise PrasizeError(f"{path}: netlist not found; run `make views`")
    cards: list[str] = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:].strip()
        else:
            cards.append(text)
    pins: tuple[str, ...] | None = None
    instances: list[Instance] = []
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            pins = tuple(words[2:])
            continue
        if pins is None:
            continue
        if keyword == ".ends":
            return pins, instances
        if not keyword.startswith("x"):
            raise PrasizeError(f"{path}: subckt {cell}: unexpected line {card!r}")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise PrasizeError(f"{path}: subckt {cell}: unparsed line {card!r}")
        instances.append(Instance(words[0], tuple(positional[:-1]), positional[-1], parameters))
    raise PrasizeError(f"{path}: no subckt {cell} ... .ends")


def number(instance: Instance, key: str, path: Path) -> float:
    try:
        return float(instance.parameters[key])
    except (KeyError, ValueError):
        raise PrasizeError(f"{path}: {instance.name}: parameter {key} is "
                           f"{instance.parameters.get(key)!r}, expected a number") from None


def read_block(root: Path, kit: dict) -> Block:
    """Every device under the top cell, grouped by cell, and the top cell with its VIN meters."""
    folder = root / "netlist" / kit["name"]
    top_path = folder / f"{TOP_CELL}.spice"
    top_pins, top_instances = read_subckt(top_path, TOP_CELL)
    if top_pins != TOP_PINS:
        raise PrasizeError(f"{top_path}: subckt {TOP_CELL} has pins {' '.join(top_pins)}, "
                           f"expected {' '.join(TOP_PINS)}")
    transistor_models = {kit["devices"][role]: role for role in ("hv_pmos", "hv_nmos")}
    resistor_model = kit["passives"]["resistor"]
    capacitor_model = kit["passives"]["capacitor"]

    cells, transistors, resistors, capacitors, meters = [], [], [], [], {}
    metered_lines = [f"* {TOP_CELL} with a meter in each cell's VIN",
                     f".subckt {METERED_CELL} {' '.join(TOP_PINS)}"]
    for top in top_instances:
        cell = top.model
        cell_path = folder / f"{cell}.spice"
        pins, instances = read_subckt(cell_path, cell)
        if len(pins) != len(top.nodes):
            raise PrasizeError(f"{top_path}: {top.name} joins {len(top.nodes)} nets to {cell}'s {len(pins)} pins")
        cells.append(cell)

        # Meter the cell's VIN
        nodes = list(top.nodes)
        if cell != PASS_CELL and "VIN" in pins and nodes[pins.index("VIN")] == "VIN":
            nodes[pins.index("VIN")] = f"VIN_{top.name}"
            metered_lines.append(f"VM_{top.name} VIN VIN_{top.name} 0")
            meters[cell] = f"VM_{top.name}"
        metered_lines.append(" ".join([top.name, *nodes, cell]))

        # Group the cell's devices
        units: dict[str, list[Instance]] = {}
        for instance in instances:
            path = f"xdut.{top.name}.{instance.name}".lower()
            if instance.model in transistor_models:
                transistors.append(Transistor(cell, instance.name, path, instance.model,
                                              number(instance, "W", cell_path), number(instance, "L", cell_path),
                                              int(number(instance, "m", cell_path))))
            elif instance.model == resistor_model:
                match = re.fullmatch(r"X(\w+?)_(\d+)", instance.name)
                units.setdefault(match[1] if match else instance.name[1:], []).append(instance)
            elif instance.model == capacitor_model:
                capacitors.append(Capacitor(cell, instance.name[1:], path, number(instance, "W", cell_path),
                                            number(instance, "L", cell_path),
                                            int(number(instance, "m", cell_path))))
            else:
                raise PrasizeError(f"{cell_path}: {instance.name} is a {instance.model}, which the report "
                                   f"cannot read")
        for name, group in units.items():
            lengths = {number(unit, "L", cell_path) for unit in group}
            if len(lengths) != 1:
                raise PrasizeError(f"{cell_path}: the units of {name} differ in length")
            paths = tuple(f"xdut.{top.name}.{unit.name}".lower() for unit in group)
            resistors.append(Resistor(cell, name, paths, lengths.pop()))
    metered_lines.append(f".ends {METERED_CELL}")
    return Block(cells, transistors, resistors, capacitors, meters, "\n".join(metered_lines) + "\n")


# ---- the deck ------------------------------------------------------------------------------------

def inner_names(kit: dict) -> dict:
    names = INNER.get(kit["name"])
    if names is None:
        raise PrasizeError(f"kit {kit['name']}: the report knows no inner device names for it; "
                           f"it runs on {', '.join(sorted(INNER))}")
    return names


def readings(kit: dict, block: Block) -> list[tuple[str, str]]:
    """Each result's name and the ngspice expression that gives it."""
    inner = inner_names(kit)
    roles = {kit["devices"][role]: role for role in ("hv_pmos", "hv_nmos")}
    out = [("vout_v", "v(vout)")]
    out += [(f"v_{net.lower()}_v", f"v(xdut.{net.lower()})") for net in NETS]
    for index, device in enumerate(block.transistors):
        model = kit["gmid"][roles[device.model]]["inner"].format(instance=device.path)
        out += [(f"m{index}_{name}", f"@{model}[{name}]") for name in TRANSISTOR_PARAMETERS]
    unit = 0
    for resistor in block.resistors:
        for path in resistor.paths:
            for part, (element, model) in inner["resistor_parts"].items():
                element, model = element.format(path=path), model.format(path=path)
                out += [(f"u{unit}_{part}_resistance", f"@{element}[resistance]"),
                        (f"u{unit}_{part}_temp", f"@{element}[temp]")]
                out += [(f"u{unit}_{part}_{name}", f"@{model}[{name}]") for name in ("tc1", "tc2", "tnom")]
            out.append((f"u{unit}_i", f"@{inner['resistor_parts']['body'][0].format(path=path)}[i]"))
            unit += 1
    for index, capacitor in enumerate(block.capacitors):
        out.append((f"c{index}_capacitance", f"@{inner['capacitor'].format(path=capacitor.path)}[capacitance]"))
    out += [(f"i_{cell}_a", f"i(v.xdut.{meter.lower()})") for cell, meter in block.meters.items()]
    out += [("i_div_a", "i(vmdiv)"), ("i_ibias_a", "i(vmibias)"), ("i_vss_a", "i(vgnd)")]
    return out


def deck_text(kit_name: str, sizes: dict, reading_list: list[tuple[str, str]]) -> str:
    context = {"kit": kit_name, "metered_cell": METERED_CELL, "vref_v": f"{sizes['vref_v']:g}",
               "ibias_a": f"{sizes['ibias_ua']:g}u", "readings": reading_list}
    return render(TEMPLATE, context, TEMPLATE_DIR)


# ---- reading a run -------------------------------------------------------------------------------

def point_result(values: dict[str, float], kit: dict, block: Block, point: Point, corner: Corner, folder: Path,
                 nominal_vout_v: float, where: str) -> PointResult:
    """The figures of one run, by device; a run that does not regulate or runs off its corner stops."""
    loop.check_regulation(values["vout_v"], nominal_vout_v, where)
    result = PointResult(point, corner, folder)
    result.nets = {"VOUT": values["vout_v"], **{net: values[f"v_{net.lower()}_v"] for net in NETS}}
    for index, device in enumerate(block.transistors):
        result.transistors[device.path] = {name: values[f"m{index}_{name}"] for name in TRANSISTOR_PARAMETERS}
    unit = 0
    for resistor in block.resistors:
        ohms = 0.0
        current = values[f"u{unit}_i"]
        for _ in resistor.paths:
            for part in inner_names(kit)["resistor_parts"]:
                key = f"u{unit}_{part}"
                temp = values[f"{key}_temp"]
                if abs(temp - corner.temp) > 1e-6:
                    raise PrasizeError(f"{where}: {resistor.cell} {resistor.name} ran at {temp:g} C, expected "
                                       f"{corner.temp:g} C")
                rise = temp - values[f"{key}_tnom"]
                ohms += values[f"{key}_resistance"] * (1 + values[f"{key}_tc1"] * rise
                                                       + values[f"{key}_tc2"] * rise ** 2)
            unit += 1
        result.resistors[f"{resistor.cell}.{resistor.name}"] = (ohms, current)
    for index, capacitor in enumerate(block.capacitors):
        result.capacitors[f"{capacitor.cell}.{capacitor.name}"] = values[f"c{index}_capacitance"]
    result.branches = {f"{cell} VIN": values[f"i_{cell}_a"] for cell in block.meters}
    result.branches["ldo_div SENSE"] = values["i_div_a"]
    result.branches["IBIAS"] = values["i_ibias_a"]
    result.vss_a = values["i_vss_a"]
    if not abs(result.branch_total_a - result.vss_a) <= BRANCH_SHARE * abs(result.vss_a):
        raise PrasizeError(f"{where}: the branches add up to {result.branch_total_a * 1e6:.4f} uA, the VSS meter "
                           f"reads {result.vss_a * 1e6:.4f} uA")
    return result


def read_run(log: Path, kit: dict, block: Block, names: tuple[str, ...], point: Point, corner: Corner,
             nominal_vout_v: float) -> PointResult:
    check_log(log)
    values = spice.parse_results(log.read_text(errors="replace"), log, names)
    return point_result(values, kit, block, point, corner, log.parent, nominal_vout_v, str(log))


# ---- the page ------------------------------------------------------------------------------------

def significant(value: float, digits: int = 4) -> str:
    """Fixed notation to four significant digits, at most six decimals."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return fixed(value, min(6, max(0, digits - 1 - math.floor(math.log10(abs(value))))))


def fixed(value: float, decimals: int = 3) -> str:
    """Fixed notation, without the sign of a value that rounds to zero."""
    text = f"{value:.{decimals}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def list_table(title: str, head: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def transistor_rows(block: Block, cell: str, results: list[PointResult]) -> list[list[str]]:
    rows = []
    for device in (d for d in block.transistors if d.cell == cell):
        for result in results:
            f = result.transistors[device.path]
            gm_id = f["gm"] / f["id"] if f["id"] >= OFF_A else math.nan
            rows.append([device.name, device.size, result.point.corner_name, significant(f["id"] * 1e6),
                         fixed(f["vgs"]), fixed(f["vds"]), fixed(f["vth"]), fixed(f["vdsat"]),
                         significant(f["gm"] * 1e6), significant(f["gds"] * 1e6),
                         f"{gm_id:.1f}" if math.isfinite(gm_id) else "", region(f)])
    return rows


def cell_section(block: Block, cell: str, results: list[PointResult]) -> list[str]:
    lines = heading(cell, "-")
    transistors = transistor_rows(block, cell, results)
    if transistors:
        lines += list_table(f"{cell}, transistors",
                            ["device", "W/L x m (um)", "point", "id (uA)", "vgs (V)", "vds (V)", "vth (V)",
                             "vdsat (V)", "gm (uS)", "gds (uS)", "gm/id (1/V)", "region"], transistors)
    resistors = [r for r in block.resistors if r.cell == cell]
    if resistors:
        head = ["resistor", "units"]
        head += [f"{result.point.corner_name} (kOhm)" for result in results]
        head += [f"current at {result.point.corner_name} (uA)" for result in results]
        rows = []
        for resistor in resistors:
            key = f"{cell}.{resistor.name}"
            rows.append([resistor.name, resistor.size]
                        + [significant(result.resistors[key][0] / 1e3) for result in results]
                        + [fixed(result.resistors[key][1] * 1e6) for result in results])
        lines += list_table(f"{cell}, resistors", head, rows)
    capacitors = [c for c in block.capacitors if c.cell == cell]
    if capacitors:
        head = ["capacitor", "units"] + [f"{result.point.corner_name} (pF)" for result in results]
        rows = [[c.name, c.size] + [significant(result.capacitors[f"{cell}.{c.name}"] * 1e12) for result in results]
                for c in capacitors]
        lines += list_table(f"{cell}, capacitors", head, rows)
    return lines


def out_of_saturation(block: Block, result: PointResult) -> list[tuple[str, str]]:
    """Each device out of saturation and its region."""
    found = []
    for device in block.transistors:
        name = region(result.transistors[device.path])
        if name != "saturation":
            found.append((f"{device.cell} {device.name}", name))
    return found


def near_triode(block: Block, result: PointResult) -> list[tuple[str, float]]:
    """Each saturated device within EDGE_V of triode, with its vds - vdsat."""
    found = []
    for device in block.transistors:
        f = result.transistors[device.path]
        if region(f) == "saturation" and f["vds"] - f["vdsat"] < EDGE_V:
            found.append((f"{device.cell} {device.name}", f["vds"] - f["vdsat"]))
    return found


def unexpected(block: Block, result: PointResult) -> list[str]:
    return [name for name, _ in out_of_saturation(block, result) if name not in MEANT_OUT]


def saturation_lines(block: Block, results: list[PointResult]) -> list[str]:
    head = ["device", "why", *[result.point.corner_name for result in results]]
    names = list(dict.fromkeys(name for result in results for name, _ in out_of_saturation(block, result)))
    rows = []
    for name in names:
        regions = []
        for result in results:
            found = dict(out_of_saturation(block, result))
            regions.append(found.get(name, "saturation"))
        rows.append([name, MEANT_OUT.get(name, "not meant to leave saturation"), *regions])
    lines = ["The table lists every transistor out of saturation at either point.", ""]
    lines += list_table("out of saturation", head, rows)
    for result in results:
        stray = unexpected(block, result)
        edge = near_triode(block, result)
        text = f"At {result.point.label}, "
        text += (f"{spoken(stray)} {'lies' if len(stray) == 1 else 'lie'} out of saturation against the design."
                 if stray else "no device leaves saturation against the design.")
        if edge:
            text += " " + spoken(f"{name} lies {margin * 1e3:.0f} mV" for name, margin in edge)
            text += f" above the edge of triode, within {EDGE_V * 1e3:.0f} mV."
        lines += [text, ""]
    return lines


def branch_rows(results: list[PointResult]) -> list[list[str]]:
    rows = [[branch] + [f"{result.branches[branch] * 1e6:.3f}" for result in results]
            for branch in results[0].branches]
    rows.append(["sum"] + [f"{result.branch_total_a * 1e6:.3f}" for result in results])
    rows.append(["VSS meter"] + [f"{result.vss_a * 1e6:.3f}" for result in results])
    return rows


def pass_drop(block: Block, results: list[PointResult]) -> list[str]:
    """The pass device's drop across its source and drain resistances, the largest in the block."""
    found = [d for d in block.transistors if d.cell == PASS_CELL]
    if len(found) != 1:
        return []
    lines = []
    for result in results:
        drop_mv = (result.point.vin_v - result.nets["VOUT"] - result.transistors[found[0].path]["vds"]) * 1e3
        lines.append(f"At {result.point.label} the pass device's vds lies {drop_mv:.1f} mV under VIN - VOUT.")
    return lines


def page_text(kit_name: str, origin: str, limits_path: Path, block: Block, results: list[PointResult]) -> str:
    """doc/operating_points_KIT.rst: a comment naming the command and commit, then the tables."""
    points = [[result.point.corner_name, result.corner.process, f"{result.corner.temp:g} C",
               f"{result.corner.res}, {result.corner.cap}", f"{result.point.vin_v:.1f} V",
               amperes(result.point.iload_a), result.point.purpose] for result in results]
    nets = [[net] + [fixed(result.nets[net]) for result in results] for net in ("VOUT", *NETS)]
    lines = [
        f".. Generated by `prasize op-report --kit {kit_name}` on {origin}; do not edit.",
        "",
        *heading(f"Operating points on {kit_name}", "="),
        "This page lists the operating point of every device in the LDO at two points, from ngspice runs of",
        f"the committed schematic netlists ``netlist/{kit_name}/*.spice``. The runs drive the block as the dc bench",
        "does. VREF is 0.6 V, IBIAS draws 1 uA from VIN, SENSE joins VOUT and a current source loads VOUT.",
        "",
        f"You write it again with ``prasize op-report --kit {kit_name}``. Each run has its own folder under",
        f"``build/op_report/{kit_name}/``, with one ngspice thread and the corner's models, temperature and",
        f"res and cap corners from ``{limits_path}``.",
        "",
        *list_table("points", ["point", "process", "temperature", "res, cap", "VIN", "load", "why"], points),
        *list_table("nets (V)", ["net", *[result.point.corner_name for result in results]], nets),
        *heading("Reading the tables", "-"),
        "Every figure comes from the device inside the kit's subcircuit, through ngspice's ``@device[param]``.",
        "A transistor's id, gm and gds are those of all its fingers. BSIM4 gives vgs, vds, vth and vdsat in",
        "the device's own sense, so a PMOS shows VSG, VSD, the magnitude of its threshold and its VSD at",
        "saturation. vgs, vds, gm and gds are those of the channel, inside the source and drain resistances.",
        *pass_drop(block, results),
        "A transistor is in saturation when vds exceeds vdsat, and in triode otherwise. It is",
        f"off when it carries under {OFF_A * 1e9:g} nA with vgs under vth.",
        "",
        "A resistor's value is the sum of its units' head and body at the run's temperature. ngspice's",
        "``[resistance]`` holds the value at the model's tnom, so the report applies the model's tc1 and tc2.",
        "A resistor's current flows from its first node to its last.",
        "",
    ]
    for cell in block.cells:
        lines += cell_section(block, cell, results)
    lines += heading("Devices out of saturation", "-")
    lines += saturation_lines(block, results)
    lines += [
        *heading("Ground current by branch", "-"),
        "The ground current is the current that leaves the block through VSS. The report meters each cell's",
        "VIN inside a copy of the top cell, the divider's current where SENSE joins VOUT, and IBIAS. The pass",
        "device's current goes to the load and is left out. The VSS meter is the one the dc bench reads as",
        "iq_ua, and the branches add up to it.",
        "",
        *list_table("ground current (uA)", ["branch", *[result.point.corner_name for result in results]],
                    branch_rows(results)),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


# ---- the runs ------------------------------------------------------------------------------------

def op_report(kit_name: str, jobs: int, build: Path, doc: Path, root: Path = Path("."),
              progress: Callable[[str], None] = print) -> tuple[list[PointResult], Path]:
    """Run both points, then write the page; any failed run stops before the page is written."""
    start = time.monotonic()
    kit = load_kit(kit_name)
    inner_names(kit)
    limits_path = Path(kit["limits"])
    corner_list = {corner.name: corner for corner in corners(read_limits(root / limits_path), limits_path)}
    for point in POINTS:
        if point.corner_name not in corner_list:
            raise PrasizeError(f"{limits_path}: no [[corner]] named '{point.corner_name}'")
    sizes_path = root / "netlist" / kit_name / "sizes.json"
    sizes = load_sizes(sizes_path)
    nominal_vout_v = float(sizes["vout_v"])

    # Read the netlists and write the deck
    block = read_block(root, kit)
    reading_list = readings(kit, block)
    names = tuple(name for name, _ in reading_list)
    deck = deck_text(kit_name, sizes, reading_list)
    cell_paths = [root / "netlist" / kit_name / f"{cell}.spice" for cell in block.cells]
    watched = [Path("netlist") / kit_name / f"{cell}.spice" for cell in [*block.cells, TOP_CELL]]
    watched += [Path("netlist") / kit_name / "sizes.json", limits_path,
                Path("prasize/design/op_report.py"), Path("prasize/design/templates") / TEMPLATE]
    origin = source(root, watched)
    ngspice = spice.find_ngspice()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"

    # Write one folder a point
    out = build / "op_report" / kit_name
    if out.exists():
        shutil.rmtree(out)
    runs, readers = [], {}
    for point in POINTS:
        corner = corner_list[point.corner_name]
        folder = out / point.folder_name
        folder.mkdir(parents=True)
        header = corner_header(kit, corner)
        write_whole(folder / METERED_FILE, block.metered_text)
        text = compose(deck, header, [*cell_paths, folder / METERED_FILE], {"vdd": f"{point.vin_v:g}",
                                                                            "iload": point.iload})
        write_whole(folder / DECK, text)
        write_whole(folder / ".spiceinit", init)
        run = spice.Run(name=f"{out.name}/{folder.name}", folder=folder, deck=DECK)
        runs.append(run)
        readers[run.name] = (point, corner)

    # Run them and read each run
    progress(f"prasize op-report: {len(runs)} runs of {kit_name}, {jobs} at once, under {out} ({origin})")

    def after(run: spice.Run, log: Path) -> PointResult:
        point, corner = readers[run.name]
        return read_run(log, kit, block, names, point, corner, nominal_vout_v)

    results = spice.run_pool(ngspice, runs, jobs, after, progress, label="prasize op-report")

    # Write the page
    page = doc / f"operating_points_{kit_name}.rst"
    write_whole(page, page_text(kit_name, origin, limits_path, block, results))
    for result in results:
        found = [f"{name} {where}" for name, where in out_of_saturation(block, result)]
        progress(f"prasize op-report: {result.point.label}: VOUT {result.nets['VOUT']:.4f} V, ground current "
                 f"{result.vss_a * 1e6:.3f} uA, out of saturation: {', '.join(found) or 'none'}, against the "
                 f"design: {', '.join(unexpected(block, result)) or 'none'}")
    for row in branch_rows(results):
        progress(f"prasize op-report: {row[0]}: {' uA, '.join(row[1:])} uA")
    progress(f"prasize op-report: wrote {page}")
    progress(f"prasize op-report: {len(runs)} runs in {time.monotonic() - start:.1f} s")
    return results, page


def main_cli(args: argparse.Namespace) -> None:
    jobs = args.jobs if args.jobs is not None else spice.default_jobs()
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")
    op_report(args.kit, jobs, Path(args.build), Path(args.doc))
