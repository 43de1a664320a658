"""Resistor and capacitor values by corner"""

from __future__ import annotations

import math
import re
from pathlib import Path

import jinja2

from prasize import spice
from prasize.errors import PrasizeError
from prasize.limits import Corner
from prasize.templates import write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
DECK = "passives.sp"
KINDS = ("resistor", "capacitor")

# Drive each resistor with 0.1 V. The kit's poly resistor has a voltage coefficient and a body effect. At 0.1 V,
# with its far end and body at ground, the two move it by less than 1e-6.
RESISTOR_V = 0.1
CAPACITOR_HZ = 1e3
CAPACITOR_V = 1.0


def _positive(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def checked_units(units: dict) -> tuple[list[dict], list[dict]]:
    """The resistors and the capacitors as the deck takes them; a garbled unit is an error naming it."""
    if not isinstance(units, dict) or not units:
        raise PrasizeError("no passive units to measure")
    resistors, capacitors = [], []
    for name, unit in units.items():
        # Unit names become ngspice vectors and result lines, which are lower case.
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise PrasizeError(f"passive unit {name!r}: a name is lower-case letters, digits and _")
        if not isinstance(unit, dict) or unit.get("kind") not in KINDS:
            kind = unit.get("kind") if isinstance(unit, dict) else unit
            raise PrasizeError(f"passive unit '{name}': kind is {kind!r}, expected one of {', '.join(KINDS)}")
        model = unit.get("model")
        if not isinstance(model, str) or not re.fullmatch(r"\w+", model):
            raise PrasizeError(f"passive unit '{name}': model is {model!r}, expected a model name")
        if not _positive(unit.get("l_um")):
            raise PrasizeError(f"passive unit '{name}': l_um is {unit.get('l_um')!r}, expected a positive length")
        entry = {"name": name, "model": model, "l": repr(float(unit["l_um"]))}
        if unit["kind"] == "resistor":
            if "w_um" in unit:
                raise PrasizeError(f"passive unit '{name}': a resistor takes no w_um, its model fixes the width")
            resistors.append(entry)
        else:
            if not _positive(unit.get("w_um")):
                raise PrasizeError(f"passive unit '{name}': w_um is {unit.get('w_um')!r}, expected a positive width")
            capacitors.append(entry | {"w": repr(float(unit["w_um"]))})
    return resistors, capacitors


def render(context: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return environment.get_template(f"{DECK}.j2").render(**context)
    except jinja2.TemplateError as exc:
        raise PrasizeError(f"{TEMPLATE_DIR / DECK}.j2: {exc}") from exc


def read_values(text: str, log: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Each unit's printed value; a missing, garbled or non-positive one is an error naming the log."""
    values = spice.parse_results(text, log, names)
    for name, value in values.items():
        if value <= 0:
            raise PrasizeError(f"{log}: '{name}' is {value:g}, expected a positive value")
    return values


def passive_values(kit: dict, corners: list[Corner], units: dict, build: Path, jobs: int) -> dict[str, dict[str, float]]:
    """{corner name: {unit name: ohm or farad}}, from one ngspice run a corner in build/passives/KIT/CORNER."""
    if not corners:
        raise PrasizeError("no corners to measure the passive units at")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise PrasizeError(f"corner names repeat ({', '.join(names)})")
    resistors, capacitors = checked_units(units)
    ngspice = spice.find_ngspice()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"

    # Write one deck a corner
    runs = []
    for corner in corners:
        context = {
            "kit_name": kit["name"], "corner": {"name": corner.name, "temp": f"{corner.temp:g}"},
            "models": spice.model_lines(kit, corner.process, corner.res, corner.cap),
            "resistors": resistors, "capacitors": capacitors, "resistor_v": RESISTOR_V,
            "capacitor_v": CAPACITOR_V, "frequency": CAPACITOR_HZ,
            "capacitor_scale": repr(2 * math.pi * CAPACITOR_HZ * CAPACITOR_V),
        }
        folder = Path(build) / "passives" / kit["name"] / corner.name
        write_whole(folder / DECK, render(context))
        write_whole(folder / ".spiceinit", init)
        runs.append(spice.Run(name=corner.name, folder=folder, deck=DECK))

    # Run and read them
    def read(run: spice.Run, log: Path) -> dict[str, float]:
        return read_values(log.read_text(errors="replace"), log, tuple(units))

    results = spice.run_pool(ngspice, runs, jobs, read, label="prasize passives")
    return dict(zip(names, results))
