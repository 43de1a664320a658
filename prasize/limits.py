"""Locked limits file"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from prasize.errors import PrasizeError

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
_SI_RE = re.compile(r"^([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)$")


@dataclass
class DropoutRow:
    """The specification's dropout row: its limit and load current."""
    limit_mv: float
    iload_a: float


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"


def parse_si(text: str, where: str) -> float:
    """'2m' -> 0.002; a value that is not a number with an optional SPICE suffix is an error."""
    m = _SI_RE.match(str(text).strip().lower())
    if not m:
        raise PrasizeError(f"{where} is {text!r}, not a number with a SPICE suffix (f p n u m k meg)")
    return float(m.group(1)) * _SI[m.group(2)]


# Read corners and limits from signoff/ldo_KIT.limits.toml and never retype them, so that the locked file stays
# the only source.
def read_limits(path: Path) -> dict:
    """The locked limits file as a dict; a missing or garbled file is an error naming it."""
    if not path.is_file():
        raise PrasizeError(f"{path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise PrasizeError(f"{path}: not readable TOML: {exc}") from exc


def dropout_row(limits: dict, path: Path) -> DropoutRow:
    """The row named 'dropout': max in mV, at one iload."""
    rows = [r for r in limits.get("spec", []) if isinstance(r, dict) and r.get("name") == "dropout"]
    if len(rows) != 1:
        raise PrasizeError(f"{path}: key 'spec.dropout': expected one [[spec]] row named 'dropout', found {len(rows)}")
    row = rows[0]
    limit = row.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0:
        raise PrasizeError(f"{path}: key 'spec.dropout.max' is {limit!r}, expected a positive number")
    if row.get("unit") != "mV":
        raise PrasizeError(f"{path}: key 'spec.dropout.unit' is {row.get('unit')!r}, expected 'mV'")
    iload = row.get("at", {}).get("iload") if isinstance(row.get("at"), dict) else None
    if not isinstance(iload, list) or len(iload) != 1:
        raise PrasizeError(f"{path}: key 'spec.dropout.at.iload' is {iload!r}, expected one load current")
    iload_a = parse_si(iload[0], f"{path}: key 'spec.dropout.at.iload'")
    if iload_a <= 0:
        raise PrasizeError(f"{path}: key 'spec.dropout.at.iload' is {iload[0]!r}, expected a positive current")
    return DropoutRow(limit_mv=float(limit), iload_a=iload_a)


def corners(limits: dict, path: Path) -> list[Corner]:
    """Every [[corner]] of the limits file, in its order."""
    table = limits.get("corner")
    if not isinstance(table, list) or not table:
        raise PrasizeError(f"{path}: key 'corner': no [[corner]] tables")
    out = []
    for i, c in enumerate(table):
        for key, kind in (("name", str), ("process", str), ("temp", (int, float))):
            value = c.get(key) if isinstance(c, dict) else None
            if isinstance(value, bool) or not isinstance(value, kind):
                raise PrasizeError(f"{path}: key 'corner[{i}].{key}' is {value!r}")
        for key in ("res", "cap"):
            value = c.get(key, "typ")
            if not isinstance(value, str) or not value:
                raise PrasizeError(f"{path}: key 'corner[{i}].{key}' is {value!r}, expected a corner name")
        out.append(Corner(name=c["name"], process=c["process"], temp=float(c["temp"]),
                          res=c.get("res", "typ"), cap=c.get("cap", "typ")))
    names = [c.name for c in out]
    if len(set(names)) != len(names):
        raise PrasizeError(f"{path}: key 'corner.name': names repeat ({', '.join(names)})")
    return out


def vin_max(limits: dict, path: Path) -> float:
    """The top of VIN: the greatest 'at.vdd' of any row (the dropout row's 'VIN = 3.6 V')."""
    values = []
    for row in limits.get("spec", []):
        at = row.get("at") if isinstance(row, dict) else None
        vdd = at.get("vdd") if isinstance(at, dict) else None
        if vdd is None:
            continue
        if not isinstance(vdd, list) or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in vdd):
            raise PrasizeError(f"{path}: key 'spec.{row.get('name')}.at.vdd' is {vdd!r}, expected a list of volts")
        values.extend(float(v) for v in vdd)
    if not values:
        raise PrasizeError(f"{path}: key 'spec.*.at.vdd': no row gives a VIN, so the top of VIN is unknown")
    return max(values)
