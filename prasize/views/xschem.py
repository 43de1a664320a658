"""xschem views of the cell netlists"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from prasize.errors import PrasizeError
from prasize.kits import expand
from prasize.templates import write_whole

FILE_VERSION = "xschem version=3.4.7 file_version=1.2"
TIMEOUT_S = 60

# Placement grid, in xschem units
PORT_PITCH = 40
GRID_X0 = 300
GRID_PITCH_X = 400
GRID_PITCH_Y = 200

# Cell symbol box
CELL_PIN_PITCH = 20
CELL_HALF_WIDTH = 100
CELL_STUB = 20

# Symbols of xschem's own library that the schematics place
XSCHEM_SYMBOLS = {"iopin", "lab_pin"}

# Parameters that xschem's MOS format adds from W and nf
LAYOUT_PARAMETERS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}

NAME = re.compile(r"[A-Za-z0-9_]+")
TOKEN = re.compile(r"""(?:[^\s'"{}]|'[^']*'|"[^"]*"|\{[^}]*\})+""")
LINE = re.compile(rf"{TOKEN.pattern}(?:\s+{TOKEN.pattern})*")
ATTRIBUTE = re.compile(r"\s*([^\s=]+)=")


@dataclass
class Instance:
    name: str
    nets: list[str]
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Symbol:
    path: str
    pins: list[tuple[str, float, float]]
    model_prefix: str
    spiceprefix: str
    parameter_attributes: dict[str, str]


def parse_spice(text: str, source: str) -> list[Subckt]:
    """Subcircuits of a netlist; a line other than a comment, .subckt, .ends, .end or an X instance is an error."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PrasizeError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))

    subckts: list[Subckt] = []
    current: Subckt | None = None
    for number, line in lines:
        where = f"{source}:{number}"
        if not LINE.fullmatch(line):
            raise PrasizeError(f"{where}: unbalanced quote or brace: {line}")
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PrasizeError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or any("=" in t for t in tokens[1:]):
                raise PrasizeError(f"{where}: unparsed .subckt line: {line}")
            current = Subckt(tokens[1], tokens[2:])
            _check_names(tokens[1:], where)
            if len({port.lower() for port in current.ports}) != len(current.ports):
                raise PrasizeError(f"{where}: a port appears twice: {line}")
        elif keyword == ".ends":
            if current is None:
                raise PrasizeError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise PrasizeError(f"{where}: .ends {tokens[1]} closes .subckt {current.name}")
            subckts.append(current)
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif keyword.startswith("x") and current is not None:
            instance = _parse_instance(tokens, where, line)
            if any(i.name.upper() == instance.name.upper() for i in current.instances):
                raise PrasizeError(f"{where}: instance {instance.name} appears twice in {current.name}")
            current.instances.append(instance)
        else:
            raise PrasizeError(f"{where}: unparsed line: {line}")
    if current is not None:
        raise PrasizeError(f"{source}: .subckt {current.name} has no .ends")
    return subckts


def _parse_instance(tokens: list[str], where: str, line: str) -> Instance:
    positional: list[str] = []
    params: dict[str, str] = {}
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if equals:
            if not key or not value:
                raise PrasizeError(f"{where}: garbled parameter '{token}': {line}")
            if key in params:
                raise PrasizeError(f"{where}: parameter {key} given twice: {line}")
            params[key] = value
        elif params:
            raise PrasizeError(f"{where}: net or model after a parameter: {line}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise PrasizeError(f"{where}: instance needs nets and a model: {line}")
    _check_names([tokens[0], *positional], where)
    return Instance(tokens[0], positional[:-1], positional[-1], params)


def _check_names(names: list[str], where: str) -> None:
    # Refuse other characters, since xschem reads a name such as A[3:0] as a bus.
    for name in names:
        if not NAME.fullmatch(name):
            raise PrasizeError(f"{where}: name '{name}' has characters other than letters, digits and _")


def _records(text: str, source: str) -> list[tuple[str, list[str]]]:
    """Records of an xschem file: a tag, then bare fields and {...} fields with backslash escapes."""
    records: list[tuple[str, list[str]]] = []
    position = 0
    fields: list[str] | None = None
    while position < len(text):
        char = text[position]
        if char == "\n":
            fields = None
            position += 1
        elif char.isspace():
            position += 1
        elif char == "{":
            if fields is None:
                raise PrasizeError(f"{source}: {{...}} field outside a record at character {position}")
            value, position = _brace_field(text, position + 1, source)
            fields.append(value)
        elif fields is None:
            fields = []
            records.append((char, fields))
            position += 1
        else:
            end = position
            while end < len(text) and not text[end].isspace() and text[end] != "{":
                end += 1
            fields.append(text[position:end])
            position = end
    return records


def _brace_field(text: str, position: int, source: str) -> tuple[str, int]:
    out = []
    while position < len(text):
        char = text[position]
        if char == "\\" and position + 1 < len(text):
            out.append(text[position + 1])
            position += 2
        elif char == "}":
            return "".join(out), position + 1
        else:
            out.append(char)
            position += 1
    raise PrasizeError(f"{source}: unclosed {{ at the end of the file")


def _attributes(text: str) -> dict[str, str]:
    """xschem attributes: key=value or key="value" with backslash escapes."""
    attributes: dict[str, str] = {}
    position = 0
    while position < len(text):
        match = ATTRIBUTE.match(text, position)
        if not match:
            break
        key, position = match.group(1), match.end()
        value = []
        if text.startswith('"', position):
            position += 1
            while position < len(text) and text[position] != '"':
                if text[position] == "\\" and position + 1 < len(text):
                    position += 1
                value.append(text[position])
                position += 1
            position += 1
        else:
            while position < len(text) and not text[position].isspace():
                value.append(text[position])
                position += 1
        attributes[key] = "".join(value)
    return attributes


def read_symbol(library: Path, relative: str, parameter_attributes: dict[str, str]) -> Symbol:
    """Pins of a kit symbol in @pinlist order, with the model prefix and spiceprefix its format writes."""
    path = library / relative
    if not path.is_file():
        raise PrasizeError(f"{path}: kit symbol not found")
    records = _records(path.read_text(), str(path))
    pins = []
    block: dict[str, str] = {}
    for tag, fields in records:
        if tag == "B" and len(fields) == 6 and fields[0] == "5":
            name = _attributes(fields[5]).get("name")
            if not name:
                raise PrasizeError(f"{path}: pin box without a name")
            try:
                x1, y1, x2, y2 = (float(f) for f in fields[1:5])
            except ValueError as exc:
                raise PrasizeError(f"{path}: unparsed pin box {fields}") from exc
            pins.append((name, (x1 + x2) / 2, (y1 + y2) / 2))
        elif tag == "K" and fields:
            block = _attributes(fields[0])
    if not pins:
        raise PrasizeError(f"{path}: no pin boxes")
    form = block.get("format", "")
    model = re.search(r"(\S*)@model\b", form)
    if not model:
        raise PrasizeError(f"{path}: format has no @model")
    spiceprefix = ""
    if "@spiceprefix" in form:
        spiceprefix = _attributes(block.get("template", "")).get("spiceprefix", "")
    return Symbol(relative, pins, model.group(1), spiceprefix, parameter_attributes)


def _number(value: float) -> str:
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _escape(text: str) -> str:
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _header(cell: str, kind: str, kit: dict) -> str:
    return (
        f"{cell}: {kind} generated by `prasize views --kit {kit['name']}` "
        f"from netlist/{kit['name']}/{cell}.spice; do not edit."
    )


def _kit_symbols(kit: dict) -> tuple[Path, dict[str, str], dict[str, dict[str, str]]]:
    where = kit.get("_path", f"kit {kit.get('name')}")
    table = kit.get("xschem")
    if not isinstance(table, dict):
        raise PrasizeError(f"{where}: missing table 'xschem'")
    for key in ("xschemrc", "library", "symbols", "attributes"):
        if key not in table:
            raise PrasizeError(f"{where}: missing key 'xschem.{key}'")
    return Path(expand(table["library"])), table["symbols"], table["attributes"]


def _cell_pins(cell: Subckt) -> list[tuple[str, float, float]]:
    left = (len(cell.ports) + 1) // 2
    pins = []
    for index, port in enumerate(cell.ports):
        side = -1 if index < left else 1
        y = (index if index < left else index - left) * CELL_PIN_PITCH
        pins.append((port, float(side * (CELL_HALF_WIDTH + CELL_STUB)), float(y)))
    return pins


def _cell_symbol(cell: Subckt, kit: dict) -> str:
    top = -CELL_PIN_PITCH
    bottom = max(1, (len(cell.ports) + 1) // 2) * CELL_PIN_PITCH
    lines = [
        f"v {{{FILE_VERSION}\n* {_escape(_header(cell.name, 'symbol', kit))}\n}}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-CELL_HALF_WIDTH} {top} {CELL_HALF_WIDTH} {top} {{}}",
        f"L 4 {-CELL_HALF_WIDTH} {bottom} {CELL_HALF_WIDTH} {bottom} {{}}",
        f"L 4 {-CELL_HALF_WIDTH} {top} {-CELL_HALF_WIDTH} {bottom} {{}}",
        f"L 4 {CELL_HALF_WIDTH} {top} {CELL_HALF_WIDTH} {bottom} {{}}",
    ]
    for port, tip, y in _cell_pins(cell):
        side = 1 if tip > 0 else -1
        edge = side * CELL_HALF_WIDTH
        lines.append(f"L 4 {edge} {_number(y)} {_number(tip)} {_number(y)} {{}}")
        lines.append(f"B 5 {_number(tip - 2.5)} {_number(y - 2.5)} {_number(tip + 2.5)} {_number(y + 2.5)} "
                     f"{{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} {edge - side * 5} {_number(y - 6)} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-CELL_HALF_WIDTH} {bottom + 5} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-CELL_HALF_WIDTH} {top - 25} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def _instance_attributes(instance: Instance, symbol: Symbol, where: str) -> dict[str, str]:
    mapping = {key.lower(): value for key, value in symbol.parameter_attributes.items()}
    attributes: dict[str, str] = {}
    sources: dict[str, str] = {}
    for key, value in instance.params.items():
        attribute = mapping.get(key.lower())
        if attribute is None:
            raise PrasizeError(f"{where}: {instance.name}: parameter {key} has no attribute on {symbol.path}")
        try:
            number = float(value)
        except ValueError as exc:
            raise PrasizeError(f"{where}: {instance.name}: {key}={value} is not a number") from exc
        if attribute in attributes and float(attributes[attribute]) != number:
            raise PrasizeError(
                f"{where}: {instance.name}: {key}={value} and {sources[attribute]}={attributes[attribute]} "
                f"both set {attribute}"
            )
        attributes[attribute] = value
        sources[attribute] = key
    attributes["model"] = instance.model[len(symbol.model_prefix):]
    if symbol.spiceprefix:
        attributes["spiceprefix"] = symbol.spiceprefix
    return attributes


def _cell_schematic(cell: Subckt, symbols: dict[str, Symbol], cells: dict[str, Subckt], kit: dict) -> str:
    where = f"cell {cell.name}"
    lines = [
        f"v {{{FILE_VERSION}\n* {_escape(_header(cell.name, 'schematic', kit))}\n}}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{{_escape(_header(cell.name, 'schematic', kit))}}} 0 -120 0 0 0.3 0.3 {{}}",
    ]

    # Draw the ports in their order
    for index, port in enumerate(cell.ports):
        lines.append(f"C {{iopin.sym}} 0 {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")

    # Place the instances on a square grid
    columns = max(1, math.ceil(math.sqrt(len(cell.instances))))
    label = 0
    for index, instance in enumerate(cell.instances):
        x = GRID_X0 + (index % columns) * GRID_PITCH_X
        y = (index // columns) * GRID_PITCH_Y
        if instance.model in symbols:
            symbol = symbols[instance.model]
            prefix = symbol.spiceprefix
            if prefix and not instance.name.upper().startswith(prefix.upper()):
                raise PrasizeError(f"{where}: {instance.name} does not start with {prefix}")
            name = instance.name[len(prefix):]
            if not name:
                raise PrasizeError(f"{where}: instance name {instance.name} is only the prefix {prefix}")
            attributes = _instance_attributes(instance, symbol, where)
            path = symbol.path
            pins = symbol.pins
        else:
            child = cells[instance.model]
            if instance.params:
                raise PrasizeError(f"{where}: {instance.name}: cell {child.name} takes no parameters")
            name = instance.name
            attributes = {}
            path = f"{child.name}.sym"
            pins = _cell_pins(child)
        if len(instance.nets) != len(pins):
            raise PrasizeError(
                f"{where}: {instance.name} has {len(instance.nets)} nets, {path} has {len(pins)} pins"
            )
        text = " ".join([f"name={name}"] + [f"{key}={attributes[key]}" for key in sorted(attributes)])
        lines.append(f"C {{{path}}} {x} {y} 0 0 {{{text}}}")

        # Label every pin with its net
        for net, (_, pin_x, pin_y) in zip(instance.nets, pins):
            label += 1
            flip = 1 if pin_x > 0 else 0
            lines.append(
                f"C {{lab_pin.sym}} {_number(x + pin_x)} {_number(y + pin_y)} 0 {flip} "
                f"{{name=l{label} lab={net}}}"
            )
    return "\n".join(lines) + "\n"


def write_schematics(cells: dict[str, str], kit: dict, out_dir: Path) -> list[Path]:
    """Write CELL.sch and CELL.sym of every cell; all are built before any is written."""
    library, symbol_paths, symbol_attributes = _kit_symbols(kit)

    # Read the cells
    parsed: dict[str, Subckt] = {}
    for name in sorted(cells):
        subckts = parse_spice(cells[name], f"cell {name}")
        if len(subckts) != 1:
            raise PrasizeError(f"cell {name}: {len(subckts)} subcircuits, expected one")
        if subckts[0].name != name:
            raise PrasizeError(f"cell {name}: the subcircuit is named {subckts[0].name}")
        if name in XSCHEM_SYMBOLS:
            raise PrasizeError(f"cell {name}: the name of a symbol that every schematic uses")
        parsed[name] = subckts[0]

    # Read the kit symbols the cells use
    symbols: dict[str, Symbol] = {}
    for name, cell in parsed.items():
        for instance in cell.instances:
            if instance.model in parsed or instance.model in symbols:
                continue
            if instance.model not in symbol_paths:
                raise PrasizeError(
                    f"cell {name}: {instance.name}: model {instance.model} is neither in "
                    f"{kit.get('_path', 'the kit file')} [xschem.symbols] nor a cell"
                )
            relative = symbol_paths[instance.model]
            if relative not in symbol_attributes:
                kit_file = kit.get("_path", "the kit file")
                raise PrasizeError(f"{kit_file}: missing key 'xschem.attributes.\"{relative}\"'")
            symbol = read_symbol(library, relative, symbol_attributes[relative])
            if not instance.model.startswith(symbol.model_prefix):
                prefix = symbol.model_prefix
                raise PrasizeError(f"cell {name}: model {instance.model} lacks {relative}'s prefix {prefix}")
            symbols[instance.model] = symbol

    # Build every view, then write
    views: dict[Path, str] = {}
    for name, cell in parsed.items():
        views[out_dir / f"{name}.sch"] = _cell_schematic(cell, symbols, parsed, kit)
        views[out_dir / f"{name}.sym"] = _cell_symbol(cell, kit)
    for path, text in views.items():
        write_whole(path, text)
    return list(views)


def _tcl_path(path: Path) -> str:
    text = str(path)
    if any(char in text for char in "{}\\"):
        raise PrasizeError(f"{path}: braces and backslashes in a path break xschem's rc file")
    return "{" + text + "}"


def netlist_schematic(sch: Path, kit: dict, work: Path) -> str:
    """Netlist one schematic with xschem as a .subckt of its cell; the cell symbols are found next to it."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise PrasizeError("xschem not found on PATH")
    if not sch.is_file():
        raise PrasizeError(f"{sch}: schematic not found")
    table = kit.get("xschem", {})
    if "xschemrc" not in table:
        raise PrasizeError(f"{kit.get('_path', 'the kit file')}: missing key 'xschem.xschemrc'")
    kit_rc = Path(expand(table["xschemrc"]))
    if not kit_rc.is_file():
        raise PrasizeError(f"{kit_rc}: xschemrc not found")

    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Search the schematic's folder first, so that a cell named like a library symbol still gets its own.
    rc = work / "xschemrc"
    rc.write_text(
        "# xschem settings of prasize netlists\n"
        f"source {_tcl_path(kit_rc)}\n"
        f"set XSCHEM_LIBRARY_PATH [join [list {_tcl_path(sch.resolve().parent)} $XSCHEM_LIBRARY_PATH] :]\n"
        "set top_is_subckt 1\n"
        "set bespice_listen_port {}\n"
    )
    output = work / f"{sch.stem}.spice"
    output.unlink(missing_ok=True)

    # Run with a home of its own and no display, as CI does.
    home = work / "home"
    home.mkdir(exist_ok=True)
    env = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    env.update(HOME=str(home), PDK=kit["pdk"])
    command = [
        xschem, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rc), "-o", str(work), "-N", output.name, str(sch.resolve()),
    ]
    try:
        run = subprocess.run(
            command, env=env, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired as exc:
        raise PrasizeError(f"{sch}: xschem ran past {TIMEOUT_S} s") from exc
    log = run.stdout + run.stderr
    (work / "xschem.log").write_text(log)

    # Stop on an error in the rc files: xschem reports it and carries on with its defaults, exit status 0.
    if "Tcl_AppInit() error" in log:
        raise PrasizeError(f"{sch}: xschem could not run {rc}: see {work / 'xschem.log'}")
    if run.returncode != 0:
        raise PrasizeError(f"{sch}: xschem exit status {run.returncode}: {run.stderr.strip()[-500:]}")
    if not output.is_file():
        raise PrasizeError(f"{sch}: xschem wrote no {output}")
    text = output.read_text()
    missing = [line for line in log.splitlines() if "Symbol not found" in line]
    missing += [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise PrasizeError(f"{sch}: xschem found no symbol: {missing[0].strip()}")
    return text


def _value(text: str) -> float | str:
    try:
        return float(text)
    except ValueError:
        return text


def _show(value: float | str) -> str:
    return f"{value:g}" if isinstance(value, float) else value


def _same(a: float | str, b: float | str) -> bool:
    if isinstance(a, float) and isinstance(b, float):
        return math.isclose(a, b, rel_tol=1e-12)
    return str(a).lower() == str(b).lower()


def _sizes(instance: Instance, side: str, differences: list[str]) -> dict[str, tuple[str, float | str]]:
    sizes = {key.lower(): (key, _value(value)) for key, value in instance.params.items()}
    for key in LAYOUT_PARAMETERS:
        sizes.pop(key, None)
    count = sizes.get("m", ("m", 1.0))
    if "mult" in sizes:
        mult = sizes.pop("mult")
        if not _same(mult[1], count[1]):
            differences.append(f"{instance.name}: mult={_show(mult[1])} but m={_show(count[1])} in {side}")
    sizes["m"] = count
    return sizes


def _instance_key(name: str) -> str:
    key = name.upper()
    return key[1:] if key.startswith("X") else key


def compare(spice_text: str, xschem_text: str) -> list[str]:
    """Differences between a cell's SPICE and xschem's netlist of its schematic, one line each."""
    subckts = parse_spice(spice_text, "SPICE")
    if len(subckts) != 1:
        raise PrasizeError(f"SPICE: {len(subckts)} subcircuits, expected one")
    cell = subckts[0]
    drawn = {s.name.lower(): s for s in parse_spice(xschem_text, "xschem netlist")}
    other = drawn.get(cell.name.lower())
    if other is None:
        return [f"{cell.name}: no .subckt {cell.name} in xschem's netlist"]

    differences: list[str] = []
    if [p.lower() for p in cell.ports] != [p.lower() for p in other.ports]:
        differences.append(f"{cell.name}: ports {' '.join(cell.ports)} in SPICE, {' '.join(other.ports)} in xschem")

    # Match instances by name
    spice_instances = {_instance_key(i.name): i for i in cell.instances}
    xschem_instances = {_instance_key(i.name): i for i in other.instances}
    for key in sorted(spice_instances.keys() - xschem_instances.keys()):
        differences.append(f"{spice_instances[key].name}: missing in xschem's netlist")
    for key in sorted(xschem_instances.keys() - spice_instances.keys()):
        differences.append(f"{xschem_instances[key].name}: in xschem's netlist only")

    for key in sorted(spice_instances.keys() & xschem_instances.keys()):
        mine, theirs = spice_instances[key], xschem_instances[key]
        name = mine.name
        if mine.model.lower() != theirs.model.lower():
            differences.append(f"{name}: model {mine.model} in SPICE, {theirs.model} in xschem")
        if len(mine.nets) != len(theirs.nets):
            differences.append(f"{name}: {len(mine.nets)} nets in SPICE, {len(theirs.nets)} in xschem")
        for index, (a, b) in enumerate(zip(mine.nets, theirs.nets), 1):
            if a.lower() != b.lower():
                differences.append(f"{name}: terminal {index} on {a} in SPICE, {b} in xschem")

        # Compare sizes
        sizes = _sizes(mine, "SPICE", differences)
        other_sizes = _sizes(theirs, "xschem", differences)
        for param in sorted(sizes.keys() | other_sizes.keys()):
            if param not in other_sizes:
                differences.append(f"{name}: {sizes[param][0]} set in SPICE only")
            elif param not in sizes:
                differences.append(f"{name}: {other_sizes[param][0]} set in xschem only")
            elif not _same(sizes[param][1], other_sizes[param][1]):
                key_text, value = sizes[param]
                other_value = other_sizes[param][1]
                differences.append(f"{name}: {key_text} is {_show(value)} in SPICE, {_show(other_value)} in xschem")
    return differences
