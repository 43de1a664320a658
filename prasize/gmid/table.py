"""gm/ID table lookups"""

from __future__ import annotations

import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from prasize.errors import PrasizeError
from prasize.gmid.sweep import FORMAT, MANIFEST, NOISE_QUANTITIES, QUANTITIES, devices, kit_corners

AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")
NOISE_AXES = ("l_um", "vsb_v", "noise_vds_v", "noise_vgs_v")
AXIS_NAMES = {"l_um": "L", "vsb_v": "VSB", "vds_v": "VDS", "vgs_v": "VGS", "noise_vds_v": "VDS",
              "noise_vgs_v": "VGS"}
# Noise densities are interpolated on the coarse noise grid as their ratio to gm or gm^2, in its logarithm,
# and scaled by gm from the fine grid. Their own logarithm read 4% low between two VGS points in moderate
# inversion; the ratios stay smooth there.
GM_POWER = {"thermal_noise": 1, "flicker_noise": 2}
DERIVED = ("gm_id", "gm_gds", "ft")
SENSES = ("least", "greatest")


class DeviceTable:
    """One device at one corner: quantities per um of W on the grid (L, VSB, VDS, VGS)."""

    def __init__(self, path: Path, role: str, model: str, corner: str, finger_w_um: float,
                 axes: dict[str, np.ndarray], data: dict[str, np.ndarray], kit: str = ""):
        self.path = path
        self.kit = kit
        self.role = role
        self.model = model
        self.corner = corner
        self.finger_w_um = finger_w_um
        self.axes = axes
        self.data = data
        self._interpolators: dict[str, RegularGridInterpolator] = {}

    def _where(self) -> str:
        return f"{self.path} ({self.role}, {self.corner})"

    def _check_axis(self, axis: str, value: float) -> None:
        grid = self.axes[axis]
        name = AXIS_NAMES[axis]
        if not math.isfinite(value) or not grid[0] <= value <= grid[-1]:
            raise PrasizeError(f"{self._where()}: {name} = {value:g} lies outside the table "
                               f"({grid[0]:g} to {grid[-1]:g})")

    def _interpolator(self, quantity: str) -> RegularGridInterpolator:
        if quantity not in self._interpolators:
            axes = NOISE_AXES if quantity in NOISE_QUANTITIES else AXES
            grid = tuple(self.axes[a] for a in axes)
            values = self.data[quantity].astype(np.float64)
            if quantity in GM_POWER:
                ratio = values / self._gm_on_noise_grid() ** GM_POWER[quantity]
                values = np.log(np.maximum(ratio, np.finfo(np.float64).tiny))
            self._interpolators[quantity] = RegularGridInterpolator(grid, values, method="linear", bounds_error=True)
        return self._interpolators[quantity]

    def _base(self, quantity: str, points: np.ndarray) -> np.ndarray:
        if quantity == "gds":
            return self._gds(points)
        return self._interpolator(quantity)(points)

    def _gds(self, points: np.ndarray) -> np.ndarray:
        """gds linear in L, VSB and VGS, and along VDS a monotone cubic (PCHIP) in its logarithm.

        Just above vdsat gds falls by a decade between two VDS rows, where a straight line reads it up to
        twice too high. The logarithm takes out most of the curvature, and PCHIP the rest without overshooting
        at a bend.
        The slope of id is no substitute, because it parts from the model's gds by the series resistance in
        sky130 and reads as little as a quarter of it near 3.4 V in SG13G2.
        """
        vds = self.axes["vds_v"]
        out = np.empty(len(points))
        for k, point in enumerate(points):
            # Take the rows that the cubic on the whole axis uses in this interval
            interval = int(np.clip(np.searchsorted(vds, point[2], side="right") - 1, 0, len(vds) - 2))
            rows = np.arange(max(interval - 1, 0), min(interval + 3, len(vds)))
            column = np.repeat(point[np.newaxis, :], len(rows), axis=0)
            column[:, 2] = vds[rows]
            values = self._interpolator("gds")(column)
            if np.any(values <= 0):
                raise PrasizeError(f"{self._where()}: gds is not positive on the grid beside L {point[0]:g} um, "
                                   f"VSB {point[1]:g} V, VDS {point[2]:g} V, VGS {point[3]:g} V")
            out[k] = np.exp(PchipInterpolator(vds[rows], np.log(values))(point[2]))
        return out

    def _points(self, l_um: float, vsb_v: float, vds_v: float, vgs_v, noise: bool = False) -> np.ndarray:
        for axis, value in (("l_um", l_um), ("vsb_v", vsb_v)) + (() if noise else (("vds_v", vds_v),)):
            self._check_axis(axis, value)
        vgs = np.atleast_1d(np.asarray(vgs_v, dtype=float))
        if not noise:
            for value in vgs:
                self._check_axis("vgs_v", float(value))
        return np.column_stack([np.full(vgs.shape, l_um), np.full(vgs.shape, vsb_v),
                                np.full(vgs.shape, vds_v), vgs])

    def has_noise(self) -> bool:
        return all(name in self.data for name in NOISE_QUANTITIES)

    def _noise(self, quantity: str, points: np.ndarray) -> np.ndarray:
        if quantity not in self.data:
            raise PrasizeError(f"{self._where()}: no '{quantity}' in the table, which was built before the tables "
                               f"held noise; rebuild it with `make tables`")
        for axis, column in (("noise_vds_v", 2), ("noise_vgs_v", 3)):
            for value in points[:, column]:
                self._check_axis(axis, float(value))
        values = self._interpolator(quantity)(points)
        if quantity not in GM_POWER:
            return values
        # Refuse a point beside a density that is not positive rather than read the floor.
        corners = self._grid_neighbours(quantity, points)
        if np.any(corners <= 0):
            raise PrasizeError(f"{self._where()}: {quantity} is not positive on the grid beside L "
                               f"{points[0, 0]:g} um, VSB {points[0, 1]:g} V, VDS {points[0, 2]:g} V, "
                               f"VGS {points[0, 3]:g} V")
        return np.exp(values) * self._base("gm", points) ** GM_POWER[quantity]

    def _gm_on_noise_grid(self) -> np.ndarray:
        """gm at the noise grid's points, which the fine grid holds."""
        index = []
        for fine, coarse in (("vds_v", "noise_vds_v"), ("vgs_v", "noise_vgs_v")):
            found = [np.flatnonzero(np.isclose(self.axes[fine], v, rtol=0, atol=1e-9)) for v in self.axes[coarse]]
            if any(len(k) == 0 for k in found):
                raise PrasizeError(f"{self.path}: axis '{self.role}.{coarse}' holds a point that "
                                   f"'{self.role}.{fine}' lacks")
            index.append(np.array([int(k[0]) for k in found]))
        gm = self.data["gm"].astype(np.float64)[:, :, index[0], :][:, :, :, index[1]]
        return np.maximum(gm, np.finfo(np.float64).tiny)

    def _grid_neighbours(self, quantity: str, points: np.ndarray) -> np.ndarray:
        """The stored values at the grid corners around each point."""
        index = []
        for k, axis in enumerate(NOISE_AXES):
            grid = self.axes[axis]
            upper = np.clip(np.searchsorted(grid, points[:, k], side="left"), 1, len(grid) - 1)
            index.append(np.unique(np.concatenate([upper - 1, upper])))
        return self.data[quantity][np.ix_(*index)]

    def _evaluate(self, quantity: str, points: np.ndarray) -> np.ndarray:
        if quantity in QUANTITIES:
            return self._base(quantity, points)
        if quantity in NOISE_QUANTITIES:
            return self._noise(quantity, points)
        if quantity == "gm_id":
            return self._base("gm", points) / self._base("id", points)
        if quantity == "gm_gds":
            return self._base("gm", points) / self._base("gds", points)
        if quantity == "ft":
            return self._base("gm", points) / (2 * math.pi * self._base("cgg", points))
        raise PrasizeError(f"{self._where()}: no quantity '{quantity}'; quantities: "
                           f"{', '.join(QUANTITIES + NOISE_QUANTITIES + DERIVED)}")

    def value(self, quantity: str, *, l_um: float, vgs_v: float, vds_v: float, vsb_v: float = 0.0) -> float:
        """A quantity per um of W at a bias, linear between grid points but gds along VDS; off the grid is an error."""
        if quantity in ("gm_id",) and vds_v == 0:
            raise PrasizeError(f"{self._where()}: gm/id is not defined at VDS 0, where no current flows")
        points = self._points(l_um, vsb_v, vds_v, vgs_v, noise=quantity in NOISE_QUANTITIES)
        return float(self._evaluate(quantity, points)[0])

    def noise_density(self, frequency_hz: float, *, l_um: float, vgs_v: float, vds_v: float,
                      vsb_v: float = 0.0) -> float:
        """Drain-current noise per um of W at a frequency, A^2/Hz/um: white plus flicker."""
        point = dict(l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v)
        flicker = self.value("flicker_noise", **point) / frequency_hz ** self.value("flicker_exponent", **point)
        return self.value("thermal_noise", **point) + flicker

    def conductance_at_zero_vds(self, *, l_um: float, vgs_v: float, vsb_v: float = 0.0) -> float:
        """Terminal conductance per um of W at VDS 0, for M_P2, which carries no DC current.

        Take it from the drain current at the first three VDS points (a three-point derivative), not from
        the model's gds: sky130's subcircuits add source and drain sheet resistance that gds leaves out.
        """
        vds = self.axes["vds_v"]
        step = float(vds[1])
        if vds[0] != 0.0 or len(vds) < 3 or not math.isclose(float(vds[2]), 2 * step, rel_tol=1e-9):
            raise PrasizeError(f"{self._where()}: the VDS axis must start 0, h, 2h for the conductance at VDS 0; "
                               f"it starts {', '.join(f'{v:g}' for v in vds[:3])}")
        i0, i1, i2 = (self.value("id", l_um=l_um, vgs_v=vgs_v, vds_v=float(v), vsb_v=vsb_v) for v in vds[:3])
        return (-3 * i0 + 4 * i1 - i2) / (2 * step)

    def vgs_at_id(self, id_per_um: float, *, l_um: float, vds_v: float, vsb_v: float = 0.0) -> float:
        """The VGS where the drain current per um takes the given value, linear between grid points."""
        if vds_v <= 0:
            raise PrasizeError(f"{self._where()}: no drain current flows at VDS {vds_v:g}")
        vgs = self.axes["vgs_v"]
        curve = self._evaluate("id", self._points(l_um, vsb_v, vds_v, vgs))
        if not math.isfinite(id_per_um) or not curve[0] < id_per_um <= curve[-1]:
            raise PrasizeError(f"{self._where()}: id = {id_per_um:.4g} A/um lies outside what the table reaches "
                               f"at L {l_um:g} um, VDS {vds_v:g} V, VSB {vsb_v:g} V ({curve[0]:.4g} to {curve[-1]:.4g})")
        # Take the first crossing: id rises with VGS everywhere above leakage.
        k = int(np.argmax(curve >= id_per_um))
        lower, upper = curve[k - 1], curve[k]
        fraction = (id_per_um - lower) / (upper - lower)
        return float(vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1]))

    def vgs_at_gm_id(self, gm_id: float, *, l_um: float, vds_v: float, vsb_v: float = 0.0) -> float:
        """The VGS above weak inversion where gm/id takes the given value, linear between grid points."""
        if vds_v <= 0:
            raise PrasizeError(f"{self._where()}: gm/id is not defined at VDS {vds_v:g}, where no current flows")
        vgs = self.axes["vgs_v"]
        curve = self._evaluate("gm_id", self._points(l_um, vsb_v, vds_v, vgs))
        # Search only above the peak: below it leakage bends the curve back down.
        peak = int(np.nanargmax(curve))
        branch = curve[peak:]
        lowest, highest = float(np.nanmin(branch)), float(branch[0])
        if not math.isfinite(gm_id) or not lowest <= gm_id <= highest:
            raise PrasizeError(f"{self._where()}: gm/id = {gm_id:g} /V lies outside what the table reaches "
                               f"at L {l_um:g} um, VDS {vds_v:g} V, VSB {vsb_v:g} V ({lowest:.4g} to {highest:.4g})")
        for k in range(1, len(branch)):
            if branch[k] <= gm_id:
                upper, lower = branch[k - 1], branch[k]
                fraction = 0.0 if upper == lower else (upper - gm_id) / (upper - lower)
                return float(vgs[peak + k - 1] + fraction * (vgs[peak + k] - vgs[peak + k - 1]))
        return float(vgs[peak])

    def value_at_gm_id(self, quantity: str, gm_id: float, *, l_um: float, vds_v: float,
                       vsb_v: float = 0.0) -> float:
        vgs = self.vgs_at_gm_id(gm_id, l_um=l_um, vds_v=vds_v, vsb_v=vsb_v)
        return self.value(quantity, l_um=l_um, vgs_v=vgs, vds_v=vds_v, vsb_v=vsb_v)


# ---- the files ---------------------------------------------------------------------------------

def _text(archive, key: str, path: Path) -> str:
    if key not in archive.files:
        raise PrasizeError(f"{path}: missing array '{key}'; the table is not a prasize gm/ID table or is damaged")
    value = archive[key]
    if value.shape != () or value.dtype.kind != "U":
        raise PrasizeError(f"{path}: array '{key}' is not a text")
    return str(value)


def _array(archive, key: str, path: Path) -> np.ndarray:
    if key not in archive.files:
        raise PrasizeError(f"{path}: missing array '{key}'; the table is not a prasize gm/ID table or is damaged")
    value = archive[key]
    if value.dtype.kind not in "fi":
        raise PrasizeError(f"{path}: array '{key}' is not numbers")
    return value


def _axis(archive, key: str, path: Path) -> np.ndarray:
    grid = _array(archive, key, path).astype(np.float64)
    if grid.ndim != 1 or len(grid) < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise PrasizeError(f"{path}: axis '{key}' is not a rising list of numbers")
    return grid


def load_corner(path: Path) -> dict[str, DeviceTable]:
    """Every device of one corner file; a missing, truncated or garbled file is an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise PrasizeError(f"{path}: table not found; run `make tables`")
    try:
        loaded = np.load(path, allow_pickle=False)
        if not isinstance(loaded, np.lib.npyio.NpzFile):
            raise PrasizeError(f"{path}: not a readable table (a single array, not an archive); rebuild with `make tables`")
        with loaded as archive:
            if _text(archive, "format", path) != FORMAT:
                raise PrasizeError(f"{path}: format is '{_text(archive, 'format', path)}', expected '{FORMAT}'")
            corner = _text(archive, "corner", path)
            kit_name = _text(archive, "kit", path)
            roles = archive["roles"] if "roles" in archive.files else None
            if roles is None or roles.ndim != 1 or roles.dtype.kind != "U" or len(roles) == 0:
                raise PrasizeError(f"{path}: missing array 'roles'")
            out = {}
            for role in (str(r) for r in roles):
                prefix = f"{role}."
                axes = {axis: _axis(archive, prefix + axis, path) for axis in AXES}
                # Read a table built before the noise quantities without them; a reader that asks for one stops.
                names = QUANTITIES
                if prefix + NOISE_AXES[-1] in archive.files:
                    names = QUANTITIES + NOISE_QUANTITIES
                    for axis in NOISE_AXES[2:]:
                        axes[axis] = _axis(archive, prefix + axis, path)
                data = {}
                for name in names:
                    grid = NOISE_AXES if name in NOISE_QUANTITIES else AXES
                    shape = tuple(len(axes[a]) for a in grid)
                    values = _array(archive, prefix + name, path)
                    if values.shape != shape:
                        raise PrasizeError(f"{path}: array '{prefix}{name}' has shape {values.shape}, the axes give {shape}")
                    if not np.all(np.isfinite(values)):
                        raise PrasizeError(f"{path}: array '{prefix}{name}' holds a value that is not finite")
                    data[name] = values
                width = float(_array(archive, prefix + "finger_w_um", path))
                out[role] = DeviceTable(path, role, _text(archive, prefix + "model", path), corner, width, axes, data,
                                        kit=kit_name)
            return out
    except (zipfile.BadZipFile, OSError, ValueError, EOFError, KeyError) as exc:
        raise PrasizeError(f"{path}: not a readable table ({type(exc).__name__}: {exc}); rebuild with `make tables`") from None


class TableSet:
    """The tables of one kit, every device at every corner of its limits file."""

    def __init__(self, kit: dict, tables: dict[str, dict[str, DeviceTable]]):
        self.kit = kit
        self.tables = tables

    @property
    def corners(self) -> list[str]:
        return list(self.tables)

    def get(self, role: str, corner: str) -> DeviceTable:
        if corner not in self.tables:
            raise PrasizeError(f"no table for corner '{corner}' of kit {self.kit['name']}; corners: "
                               f"{', '.join(self.tables)}")
        found = self.tables[corner]
        if role not in found:
            raise PrasizeError(f"no table for device '{role}' of kit {self.kit['name']}; devices: {', '.join(found)}")
        return found[role]

    def worst(self, role: str, quantity: str, sense: str, **point: float) -> tuple[str, float]:
        """The corner where a quantity at one bias is least or greatest, and its value there."""
        values = {corner: self.get(role, corner).value(quantity, **point) for corner in self.tables}
        return worst_corner(values, sense)


def worst_corner(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The corner with the least or greatest value; on a tie, the first given."""
    if sense not in SENSES:
        raise PrasizeError(f"sense is '{sense}', expected one of {', '.join(SENSES)}")
    if not values:
        raise PrasizeError("no corner values to pick the worst from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PrasizeError(f"corner {corner}: value {value!r} is not a finite number")
    pick, best = None, None
    for corner, value in values.items():
        if best is None or (value < best if sense == "least" else value > best):
            pick, best = corner, value
    return pick, float(best)


def load_tables(kit: dict, build: Path = Path("build")) -> TableSet:
    """The kit's tables, after its manifest shows that the last build finished."""
    folder = Path(build) / "gmid" / kit["name"]
    manifest_path = folder / MANIFEST
    if not manifest_path.is_file():
        raise PrasizeError(f"{manifest_path}: not found, so the table build did not finish; run `make tables`")
    try:
        manifest = json.loads(manifest_path.read_text())
    except json.JSONDecodeError as exc:
        raise PrasizeError(f"{manifest_path}: not readable JSON: {exc}") from None
    if not isinstance(manifest, dict) or manifest.get("format") != FORMAT or manifest.get("kit") != kit["name"]:
        raise PrasizeError(f"{manifest_path}: not a {FORMAT} manifest of kit {kit['name']}")
    wanted_corners = [c.name for c in kit_corners(kit)]
    if manifest.get("corners") != wanted_corners:
        raise PrasizeError(f"{manifest_path}: corners {manifest.get('corners')} differ from the limits file's "
                           f"{wanted_corners}; run `make tables`")
    roles = [d.role for d in devices(kit)]
    tables = {}
    for corner in wanted_corners:
        path = folder / f"{corner}.npz"
        found = load_corner(path)
        for table in found.values():
            if table.corner != corner or table.kit != kit["name"]:
                raise PrasizeError(f"{path}: holds kit {table.kit}, corner {table.corner}, not kit {kit['name']}, "
                                   f"corner {corner}; run `make tables`")
        missing = [r for r in roles if r not in found]
        if missing:
            raise PrasizeError(f"{path}: no table for {', '.join(missing)}; run `make tables`")
        tables[corner] = found
    return TableSet(kit, tables)
