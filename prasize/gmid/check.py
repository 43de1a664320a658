"""gm/ID table check against direct ngspice runs"""

from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from typing import ClassVar
from pathlib import Path

import numpy as np

from prasize import spice
from prasize.errors import PrasizeError
from prasize.gmid import sweep
from prasize.gmid.table import DeviceTable, load_tables
from prasize.kits import load_kit
from prasize.templates import render, write_whole

# A device in saturation, off the VGS grid so that the check covers interpolation.
SATURATION = {"role": "hv_nmos", "l_um": 1.0, "vgs_v": 1.105, "vds_v": 1.0, "vsb_v": 0.3}
# M_P2 as it sits in the compensation branch: no drain current, well on its source.
OHMIC = {"role": "hv_pmos", "l_um": 0.5, "vgs_v": 1.805, "vds_v": 0.0, "vsb_v": 0.0}
# A folding sink's bias, off the noise grid in VGS and VDS so that the check covers interpolation.
NOISE = {"role": "hv_nmos", "l_um": 4.0, "vgs_v": 0.925, "vds_v": 0.5, "vsb_v": 0.0}
# Frequencies of the direct noise run, Hz: flicker at the first two, the white part at the third, where
# flicker is under 1% of it at the check point in either kit.
NOISE_FREQUENCIES_HZ = (1.0, 1e3, 1e7)
# Central-difference steps: small against the bias, large against the printed digits.
VGS_STEP_V = 0.005
VDS_STEP_V = 0.01
VSB_STEP_V = 0.02
OHMIC_STEP_V = 0.001
# AC frequency for the capacitances, Hz: far below the devices' fT.
FREQUENCY_HZ = 1e6
# Table against direct run, as a ratio.
TOLERANCE = 0.02
# gds between VDS rows at one length and a VGS of moderate inversion per device and corner, at the middle of
# every VDS interval whose lower row lies a margin above vdsat, table against direct run as a ratio.
GDS_L_UM = 1.0
GDS_GM_ID = 10.0
GDS_VDS_V = 1.0
GDS_MARGIN_V = 0.1
GDS_TOLERANCE = 0.05
# Lengths swept together against one length alone, as the greatest relative difference.
# The tables store single precision (about 6e-8); Newton's iterates settle far closer than this bound.
SAME_RUN_BOUND = 1e-4

RESULT_NAMES = (
    "sat_i_a", "sat_vth_raw_v", "sat_vdsat_raw_v",
    "sat_vg_low_v", "sat_vg_high_v", "sat_i_vg_low_a", "sat_i_vg_high_a",
    "sat_vd_low_v", "sat_vd_high_v", "sat_i_vd_low_a", "sat_i_vd_high_a",
    "sat_vb_low_v", "sat_vb_high_v", "sat_i_vb_low_a", "sat_i_vb_high_a",
    "sat_ig_gate_drive_imag_a", "sat_ig_drain_drive_imag_a",
    "ohmic_vd_low_v", "ohmic_vd_high_v", "ohmic_i_low_a", "ohmic_i_high_a", "step_points",
    "noise_low_hz", "noise_middle_hz", "noise_high_hz", "noise_low_a2", "noise_middle_a2", "noise_high_a2",
)


class Compared:
    """A table figure beside its direct run, held to the class's tolerance."""
    tolerance: ClassVar[float]

    @property
    def ratio(self) -> float:
        return table_ratio(self.table, self.direct)

    @property
    def passed(self) -> bool:
        return within(self.table, self.direct, self.tolerance)


@dataclass
class Row(Compared):
    """One figure, from the table and from the direct run."""
    tolerance: ClassVar[float] = TOLERANCE
    figure: str
    unit: str
    table: float
    direct: float


@dataclass
class GdsPoint(Compared):
    """gds of one finger at the middle of a VDS interval, from the table and from the direct run."""
    tolerance: ClassVar[float] = GDS_TOLERANCE
    role: str
    corner: str
    vgs_v: float
    vds_v: float
    table: float
    direct: float

    @property
    def deviation(self) -> float:
        return abs(self.ratio - 1.0) if math.isfinite(self.ratio) else math.inf


def table_ratio(table: float, direct: float) -> float:
    return table / direct if direct != 0 else math.inf


def within(table: float, direct: float, tolerance: float) -> bool:
    """True where table/direct lies within 1 +- tolerance.

    Every figure is a magnitude, so a value that is not positive fails, even where both agree.
    """
    if not (math.isfinite(table) and math.isfinite(direct)) or table <= 0 or direct <= 0:
        return False
    return abs(table / direct - 1.0) <= tolerance


def _slope(low_v: float, high_v: float, low_a: float, high_a: float, what: str, log: Path) -> float:
    if not high_v > low_v:
        raise PrasizeError(f"{log}: the {what} step runs {low_v:g} to {high_v:g} V, not upwards")
    return (high_a - low_a) / (high_v - low_v)


def direct_figures(values: dict[str, float], polarity: int, log: Path) -> dict[str, float]:
    """Terminal figures of the direct run, in the table's units and senses.

    The drain source takes the drain current in at its + node, so the device's current is -polarity * i.
    The slope of i against any terminal then gives the conductance with a minus sign for either polarity.
    """
    if int(values["step_points"]) != 12:
        raise PrasizeError(f"{log}: the four steps hold {values['step_points']:g} points, expected 3 each")
    omega = 2 * math.pi * FREQUENCY_HZ
    frequencies = (values["noise_low_hz"], values["noise_middle_hz"], values["noise_high_hz"])
    if not np.allclose(frequencies, NOISE_FREQUENCIES_HZ, rtol=1e-6, atol=0):
        raise PrasizeError(f"{log}: the noise run holds {', '.join(f'{f:g}' for f in frequencies)} Hz, expected "
                           f"{', '.join(f'{f:g}' for f in NOISE_FREQUENCIES_HZ)} Hz")
    # Take the white part as the whole density where flicker is negligible, and flicker as the rest.
    white = values["noise_high_a2"]
    flicker_low = values["noise_low_a2"] - white
    flicker_middle = values["noise_middle_a2"] - white
    if not (white > 0 and flicker_low > 0 and flicker_middle > 0):
        raise PrasizeError(f"{log}: the noise densities {values['noise_low_a2']:.4g}, {values['noise_middle_a2']:.4g} "
                           f"and {white:.4g} A^2/Hz do not fall with frequency")
    exponent = math.log(flicker_low / flicker_middle) / math.log(frequencies[1] / frequencies[0])
    return {
        "id": -polarity * values["sat_i_a"],
        "gm": -_slope(values["sat_vg_low_v"], values["sat_vg_high_v"], values["sat_i_vg_low_a"],
                      values["sat_i_vg_high_a"], "gate", log),
        "gds": -_slope(values["sat_vd_low_v"], values["sat_vd_high_v"], values["sat_i_vd_low_a"],
                       values["sat_i_vd_high_a"], "drain", log),
        "gmb": -_slope(values["sat_vb_low_v"], values["sat_vb_high_v"], values["sat_i_vb_low_a"],
                       values["sat_i_vb_high_a"], "bulk", log),
        # The gate source takes the gate's AC current in at its + node.
        "cgg": -values["sat_ig_gate_drive_imag_a"] / omega,
        "cgd": values["sat_ig_drain_drive_imag_a"] / omega,
        "vth": abs(values["sat_vth_raw_v"]),
        "vdsat": abs(values["sat_vdsat_raw_v"]),
        "conductance": -_slope(values["ohmic_vd_low_v"], values["ohmic_vd_high_v"], values["ohmic_i_low_a"],
                               values["ohmic_i_high_a"], "M_P2 drain", log),
        "thermal_noise": white,
        "flicker_noise": flicker_low * frequencies[0] ** exponent,
        "flicker_exponent": exponent,
    }


UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgd": "F", "vth": "V", "vdsat": "V",
         "conductance": "S", "thermal_noise": "A^2/Hz", "flicker_noise": "A^2/Hz", "flicker_exponent": "1"}
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd", "thermal_noise", "flicker_noise")


def table_figures(saturated: DeviceTable, ohmic: DeviceTable, noisy: DeviceTable) -> dict[str, float]:
    """The same figures from the tables, for one finger."""
    point = {k: SATURATION[k] for k in ("l_um", "vgs_v", "vds_v", "vsb_v")}
    out = {}
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat"):
        scale = saturated.finger_w_um if name in PER_WIDTH else 1.0
        out[name] = saturated.value(name, **point) * scale
    out["conductance"] = ohmic.conductance_at_zero_vds(l_um=OHMIC["l_um"], vgs_v=OHMIC["vgs_v"],
                                                       vsb_v=OHMIC["vsb_v"]) * ohmic.finger_w_um
    point = {k: NOISE[k] for k in ("l_um", "vgs_v", "vds_v", "vsb_v")}
    for name in sweep.NOISE_QUANTITIES:
        scale = noisy.finger_w_um if name in PER_WIDTH else 1.0
        out[name] = noisy.value(name, **point) * scale
    return out


def compare(table: dict[str, float], direct: dict[str, float]) -> list[Row]:
    return [Row(name, UNITS[name], table[name], direct[name]) for name in UNITS]


def same_run_difference(table: DeviceTable, separate: dict[str, np.ndarray]) -> tuple[float, str]:
    """Greatest relative difference between the table's sweep and a separate one-length run, and where.

    Points under a millionth of the sweep's largest magnitude are left out: there both are rounding.
    """
    axes = table.axes
    index = (int(np.flatnonzero(np.isclose(axes["l_um"], SATURATION["l_um"]))[0]),
             int(np.flatnonzero(np.isclose(axes["vsb_v"], SATURATION["vsb_v"]))[0]),
             int(np.flatnonzero(np.isclose(axes["vds_v"], SATURATION["vds_v"]))[0]))
    noise_index = (index[0], index[1], int(np.flatnonzero(np.isclose(axes["noise_vds_v"], SATURATION["vds_v"]))[0]))
    worst, where = 0.0, "none"
    for name in sweep.QUANTITIES + sweep.NOISE_QUANTITIES:
        noise = name in sweep.NOISE_QUANTITIES
        stored = table.data[name][noise_index if noise else index].astype(np.float64)
        alone = separate[name][0, 0, 0, :]
        if stored.shape != alone.shape:
            raise PrasizeError(f"{table.path}: {name} has {stored.shape[0]} VGS points, the separate run "
                               f"{alone.shape[0]}")
        scale = max(float(np.max(np.abs(stored))), float(np.max(np.abs(alone))))
        keep = np.maximum(np.abs(stored), np.abs(alone)) > 1e-6 * scale
        if not np.any(keep):
            continue
        relative = np.abs(stored[keep] - alone[keep]) / np.maximum(np.abs(stored[keep]), np.abs(alone[keep]))
        k = int(np.argmax(relative))
        if relative[k] > worst:
            worst = float(relative[k])
            where = f"{name} at VGS {table.axes['noise_vgs_v' if noise else 'vgs_v'][keep][k]:g} V"
    return worst, where


def gds_bias(table: DeviceTable) -> tuple[float, float, list[float]]:
    """The gds check's VGS, its vdsat, and the middle of every VDS interval in saturation there.

    VGS sits on the table's grid, so that the check covers interpolation along VDS alone.
    """
    grid = table.axes["vgs_v"]
    wanted = table.vgs_at_gm_id(GDS_GM_ID, l_um=GDS_L_UM, vds_v=GDS_VDS_V, vsb_v=0.0)
    vgs = float(grid[int(np.argmin(np.abs(grid - wanted)))])
    vdsat = table.value("vdsat", l_um=GDS_L_UM, vgs_v=vgs, vds_v=GDS_VDS_V, vsb_v=0.0)
    vds = table.axes["vds_v"]
    middles = [float(low + high) / 2 for low, high in zip(vds, vds[1:]) if low >= vdsat + GDS_MARGIN_V]
    if not middles:
        raise PrasizeError(f"{table.path} ({table.role}, {table.corner}): no VDS interval lies above vdsat "
                           f"{vdsat:g} V + {GDS_MARGIN_V:g} V at L {GDS_L_UM:g} um, VGS {vgs:g} V")
    return vgs, vdsat, middles


def gds_names(count: int) -> tuple[str, ...]:
    return tuple(name for k in range(count) for name in (f"vds_{k}", f"gds_{k}"))


def direct_gds(values: dict[str, float], polarity: int, middles: list[float], log: Path) -> list[float]:
    """Each finger's gds from the direct run, after its drain shows the middle VDS that it was set to."""
    out = []
    for k, middle in enumerate(middles):
        vds = polarity * values[f"vds_{k}"]
        if not math.isclose(vds, middle, rel_tol=0, abs_tol=1e-6):
            raise PrasizeError(f"{log}: finger {k} sits at VDS {vds:g} V, expected {middle:g} V")
        out.append(values[f"gds_{k}"])
    return out


def table_gds(table: DeviceTable, vgs_v: float, middles: list[float]) -> list[float]:
    """The table's gds of one finger at each middle VDS."""
    return [table.value("gds", l_um=GDS_L_UM, vgs_v=vgs_v, vds_v=vds, vsb_v=0.0) * table.finger_w_um
            for vds in middles]


def worst_gds(points: list[GdsPoint]) -> GdsPoint:
    """The point furthest from its direct run; on a tie, the first given."""
    if not points:
        raise PrasizeError("no gds points to pick the worst from")
    # max keeps the first of equal points
    return max(points, key=lambda point: point.deviation)


def gds_text(kit_name: str, points: list[GdsPoint]) -> str:
    head = ["device", "corner", "VGS (V)", "VDS (V)", "table (S)", "direct (S)", "ratio", "within"]
    lines = [[p.role, p.corner, f"{p.vgs_v:g}", f"{p.vds_v:g}", f"{p.table:.6g}", f"{p.direct:.6g}",
              f"{p.ratio:.4f}", "yes" if p.passed else "NO"] for p in points]
    widths = [max(len(x) for x in col) for col in zip(head, *lines)]
    text = [f"prasize table-check: {kit_name}, gds at the middle of every VDS interval from vdsat + "
            f"{GDS_MARGIN_V:g} V up; L {GDS_L_UM:g} um, VSB 0, VGS the grid point nearest gm/id {GDS_GM_ID:g} /V "
            f"at VDS {GDS_VDS_V:g} V; one finger each"]
    text += ["  ".join(x.ljust(w) for x, w in zip(line, widths)).rstrip() for line in [head, *lines]]
    worst = worst_gds(points)
    text.append(f"worst gds ratio {worst.ratio:.4f} ({worst.role}, {worst.corner}, VDS {worst.vds_v:g} V), "
                f"bound {GDS_TOLERANCE * 100:g}%")
    return "\n".join(text) + "\n"


def gds_verdict(points: list[GdsPoint], kit_name: str) -> None:
    if not points:
        raise PrasizeError(f"gm/ID tables of {kit_name}: no gds point was checked")
    missed = [f"{p.role} {p.corner} VDS {p.vds_v:g} V ratio {p.ratio:.4f}" for p in points if not p.passed]
    if missed:
        raise PrasizeError(f"gm/ID tables of {kit_name}: gds between VDS rows misses the direct run by more than "
                           f"{GDS_TOLERANCE * 100:g}%: {', '.join(missed)}")


# ---- the runs -----------------------------------------------------------------------------------

def _bias(dev: sweep.Device, point: dict, suffix: str, inner: str | None) -> dict:
    sign = dev.polarity
    out = {"model": dev.model, "w": f"{dev.finger_w_um:g}{suffix}", "l": f"{point['l_um']:g}{suffix}",
           "vg": f"{sign * point['vgs_v']:.9g}", "vd": f"{sign * point['vds_v']:.9g}",
           "vb": f"{-sign * point['vsb_v']:.9g}"}
    if inner is not None:
        out["inner"] = inner
    for key, centre, step in (("vg", sign * point["vgs_v"], VGS_STEP_V), ("vd", sign * point["vds_v"], VDS_STEP_V),
                              ("vb", -sign * point["vsb_v"], VSB_STEP_V)):
        out[f"{key}_low"] = f"{centre - step:.9g}"
        out[f"{key}_high"] = f"{centre + step:.9g}"
        out[f"{key}_step"] = f"{step:.9g}"
    return out


def check_deck(kit: dict, corner: sweep.Corner) -> str:
    settings = sweep.kit_settings(kit)
    params = sweep.parameters(kit)
    saturated = sweep.device(kit, SATURATION["role"])
    ohmic = sweep.device(kit, OHMIC["role"])
    noisy = sweep.device(kit, NOISE["role"])
    suffix = settings["size_suffix"]
    ohmic_bias = _bias(ohmic, OHMIC, suffix, None)
    ohmic_bias.update(vd_low=f"{-OHMIC_STEP_V:.9g}", vd_high=f"{OHMIC_STEP_V:.9g}", vd_step=f"{OHMIC_STEP_V:.9g}")
    context = {
        "kit_name": kit["name"], "corner": {"name": corner.name, "temp": f"{corner.temp:g}"},
        "model_lib": spice.model_library(kit), "section": kit["model_sections"][corner.process],
        "fingers_key": settings["fingers_key"], "frequency": f"{FREQUENCY_HZ:g}",
        "vth_name": params["vth"], "vdsat_name": params["vdsat"],
        "sat": _bias(saturated, SATURATION, suffix, saturated.inner.format(instance="xsat")),
        "ohmic": ohmic_bias,
        "noise": _bias(noisy, NOISE, suffix, None),
        "noise_middle_index": round(math.log10(NOISE_FREQUENCIES_HZ[1] / NOISE_FREQUENCIES_HZ[0])),
        "noise_start_hz": f"{NOISE_FREQUENCIES_HZ[0]:g}", "noise_stop_hz": f"{NOISE_FREQUENCIES_HZ[-1]:g}",
    }
    return render("op_check.sp.j2", context, sweep.TEMPLATE_DIR)


def gds_deck(kit: dict, dev: sweep.Device, corner: sweep.Corner, vgs_v: float, middles: list[float]) -> str:
    """One finger at each middle VDS, all on one gate, in one deck."""
    settings = sweep.kit_settings(kit)
    suffix = settings["size_suffix"]
    context = {
        "kit_name": kit["name"], "model": dev.model, "corner": {"name": corner.name, "temp": f"{corner.temp:g}"},
        "model_lib": spice.model_library(kit), "section": kit["model_sections"][corner.process],
        "fingers_key": settings["fingers_key"], "gds_name": sweep.parameters(kit)["gds"],
        "vg": f"{dev.polarity * vgs_v:.9g}", "vb": "0",
        "w": f"{dev.finger_w_um:g}{suffix}", "l": f"{GDS_L_UM:g}{suffix}",
        "points": [{"vd": f"{dev.polarity * vds:.9g}", "instance": f"XG{k}",
                    "inner": dev.inner.format(instance=f"xg{k}")} for k, vds in enumerate(middles)],
    }
    return render("gds_check.sp.j2", context, sweep.TEMPLATE_DIR)


def table_text(kit_name: str, corner: str, rows: list[Row], same_run: tuple[float, str]) -> str:
    head = ["figure", "unit", "table", "direct", "ratio", "within"]
    lines = [[r.figure, r.unit, f"{r.table:.6g}", f"{r.direct:.6g}", f"{r.ratio:.4f}", "yes" if r.passed else "NO"]
             for r in rows]
    widths = [max(len(x) for x in col) for col in zip(head, *lines)]
    text = [f"prasize table-check: {kit_name}, corner {corner}",
            f"saturation: {SATURATION['role']} L {SATURATION['l_um']:g} um, VGS {SATURATION['vgs_v']:g} V, "
            f"VDS {SATURATION['vds_v']:g} V, VSB {SATURATION['vsb_v']:g} V; conductance: {OHMIC['role']} "
            f"L {OHMIC['l_um']:g} um, VGS {OHMIC['vgs_v']:g} V, VDS 0, VSB {OHMIC['vsb_v']:g} V; noise: {NOISE['role']} "
            f"L {NOISE['l_um']:g} um, VGS {NOISE['vgs_v']:g} V, VDS {NOISE['vds_v']:g} V, VSB {NOISE['vsb_v']:g} V; "
            f"one finger each"]
    text += ["  ".join(x.ljust(w) for x, w in zip(line, widths)).rstrip() for line in [head, *lines]]
    text.append(f"lengths in one run against {SATURATION['l_um']:g} um alone: greatest relative difference "
                f"{same_run[0]:.3g} ({same_run[1]}), bound {SAME_RUN_BOUND:g}")
    return "\n".join(text) + "\n"


def verdict(rows: list[Row], same_run: tuple[float, str], kit_name: str) -> None:
    missed = [f"{r.figure} ratio {r.ratio:.4f}" for r in rows if not r.passed]
    if missed:
        raise PrasizeError(f"gm/ID tables of {kit_name} miss the direct run by more than "
                           f"{TOLERANCE * 100:g}%: {', '.join(missed)}")
    if not same_run[0] <= SAME_RUN_BOUND:
        raise PrasizeError(f"gm/ID tables of {kit_name}: sweeping every length in one run differs from a "
                           f"one-length run by {same_run[0]:.3g} ({same_run[1]}), over the bound {SAME_RUN_BOUND:g}")


def main_cli(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    tables = load_tables(kit, Path(args.build))
    corner = sweep.kit_corners(kit)[0]
    saturated = sweep.device(kit, SATURATION["role"])
    folder = Path(args.build) / "gmid" / kit["name"] / "check"
    init = spice.spiceinit_text(kit)

    # Run the direct points and one length alone
    runs = [spice.Run(name="direct", folder=folder / "direct", deck="op_check.sp"),
            spice.Run(name="one length", folder=folder / "one_length", deck="sweep.sp")]
    write_whole(runs[0].folder / "op_check.sp", check_deck(kit, corner))
    one = dict(l_um=(SATURATION["l_um"],), vsb_v=(SATURATION["vsb_v"],), vds_v=(SATURATION["vds_v"],))
    write_whole(runs[1].folder / "sweep.sp", sweep.sweep_deck(kit, saturated, corner, noise_vds_v=one["vds_v"], **one))

    # Run the middle VDS points, one deck per device and corner
    gds_runs = {}
    for gds_corner in sweep.kit_corners(kit):
        for dev in sweep.devices(kit):
            vgs, _, middles = gds_bias(tables.get(dev.role, gds_corner.name))
            run = spice.Run(name=f"gds {dev.role} {gds_corner.name}", folder=folder / "gds" / f"{dev.role}-{gds_corner.name}",
                            deck="gds_check.sp")
            write_whole(run.folder / "gds_check.sp", gds_deck(kit, dev, gds_corner, vgs, middles))
            gds_runs[run.name] = (dev, gds_corner.name, vgs, middles)
            runs.append(run)
    for run in runs:
        write_whole(run.folder / ".spiceinit", init)
        (run.folder / "table.txt").unlink(missing_ok=True)
        (run.folder / "noise.txt").unlink(missing_ok=True)

    params = sweep.parameters(kit)
    cap_sign = sweep.kit_settings(kit)["intrinsic_cap_sign"]

    def read(run: spice.Run, log: Path):
        if run.name == "direct":
            return spice.parse_results(log.read_text(errors="replace"), log, RESULT_NAMES)
        if run.name in gds_runs:
            dev, _, _, middles = gds_runs[run.name]
            values = spice.parse_results(log.read_text(errors="replace"), log, gds_names(len(middles)))
            return direct_gds(values, dev.polarity, middles, log)
        output = run.folder / "table.txt"
        if not output.is_file():
            raise PrasizeError(f"{log}: the run wrote no {output.name}")
        return sweep.read_run(run.folder, log, saturated, params, cap_sign, vsb_v=one["vsb_v"], vds_v=one["vds_v"],
                              noise_vds_v=one["vds_v"], lengths=1)

    jobs = args.jobs or spice.default_jobs()
    values, separate, *gds_values = spice.run_pool(spice.find_ngspice(), runs, jobs, read, label="prasize table-check")
    direct = direct_figures(values, saturated.polarity, runs[0].folder / "ngspice.log")
    rows = compare(table_figures(tables.get(SATURATION["role"], corner.name), tables.get(OHMIC["role"], corner.name),
                                 tables.get(NOISE["role"], corner.name)), direct)
    same_run = same_run_difference(tables.get(SATURATION["role"], corner.name), separate)
    points = []
    for name, direct_values in zip(gds_runs, gds_values):
        dev, corner_name, vgs, middles = gds_runs[name]
        from_table = table_gds(tables.get(dev.role, corner_name), vgs, middles)
        points += [GdsPoint(dev.role, corner_name, vgs, vds, table_value, direct_value)
                   for vds, table_value, direct_value in zip(middles, from_table, direct_values)]
    print(table_text(kit["name"], corner.name, rows, same_run), end="")
    print(gds_text(kit["name"], points), end="")
    verdict(rows, same_run, kit["name"])
    gds_verdict(points, kit["name"])
