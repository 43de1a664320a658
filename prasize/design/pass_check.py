"""Pass device at the dropout point"""

from __future__ import annotations

import argparse
import csv
import io
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from prasize.design.description import kit_section, load_description, pass_device
from prasize import spice
from prasize.errors import PrasizeError
from prasize.kits import expand, load_kit
from prasize.limits import Corner, corners, dropout_row, read_limits, vin_max
from prasize.views.render import render, write_whole

# VIN step of the sweep, V: 1 mV puts the dropout limit point on the grid and keeps the
# linear interpolation error far under the 0.1 mV the table prints.
SWEEP_STEP_V = 0.001
# The dropout row defines the point where VOUT is 1% below its value at the top of VIN.
VOUT_FRACTION = 0.99
# One corner's run takes about 4 s here (model load); the time-out leaves room for a loaded 2-core CI.
RUN_TIMEOUT_S = 300
# Names the deck prints between 'results begin' and 'results end', each exactly once.
RESULT_NAMES = ("drain_v", "gate_v", "vin_limit_v", "i_finger_at_limit_a", "i_finger_at_vin_max_a", "sweep_points")
# The deck's meas prints 7 significant digits; the sweep must agree with it within this ratio.
MEAS_AGREEMENT = 1e-5



@dataclass
class CornerResult:
    """One corner's figures, all from that run's printed output."""
    corner: Corner
    i_finger_at_limit_a: float
    dropout_n_mv: float
    dropout_half_mv: float
    least_fingers: int
    log: Path


# ---- the deck's output ----------------------------------------------------------------------

def parse_results(text: str, log: Path) -> dict[str, float]:
    return spice.parse_results(text, log, RESULT_NAMES)


def parse_sweep(text: str, path: Path) -> tuple[list[float], list[float]]:
    """wrdata's two columns, VIN (V) and the finger current (A); VIN strictly rising, current never falling."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["v-sweep", "i_finger"]:
        raise PrasizeError(f"{path}: line 1 is {lines[0] if lines else ''!r}, expected the header 'v-sweep i_finger'")
    vin: list[float] = []
    cur: list[float] = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            v, i = float(fields[0]), float(fields[1])
            if not (math.isfinite(v) and math.isfinite(i)):
                raise ValueError
        except ValueError:
            raise PrasizeError(f"{path}: line {n} is {line!r}, expected two numbers") from None
        if vin and v <= vin[-1]:
            raise PrasizeError(f"{path}: line {n}: VIN {v} does not rise")
        if cur and i < cur[-1]:
            raise PrasizeError(f"{path}: line {n}: current {i} A falls as VIN rises")
        vin.append(v)
        cur.append(i)
    if len(vin) < 2:
        raise PrasizeError(f"{path}: fewer than two sweep points")
    return vin, cur


def current_at_vin(vin: list[float], cur: list[float], v: float, path: Path) -> float:
    """The finger current at VIN = v, linear between sweep points."""
    if not vin[0] <= v <= vin[-1]:
        raise PrasizeError(f"{path}: VIN {v} V lies outside the sweep ({vin[0]} to {vin[-1]} V)")
    for k in range(1, len(vin)):
        if vin[k] >= v:
            t = (v - vin[k - 1]) / (vin[k] - vin[k - 1])
            return cur[k - 1] + t * (cur[k] - cur[k - 1])
    return cur[-1]


def vin_at_current(vin: list[float], cur: list[float], target: float, path: Path) -> float:
    """The least VIN where the finger current reaches target, linear between sweep points."""
    if target > cur[-1]:
        raise PrasizeError(f"{path}: the finger current reaches at most {cur[-1]:.6g} A at VIN {vin[-1]} V, "
                           f"short of the target {target:.6g} A")
    if target <= cur[0]:
        return vin[0]
    for k in range(1, len(cur)):
        if cur[k] >= target:
            t = (target - cur[k - 1]) / (cur[k] - cur[k - 1])
            return vin[k - 1] + t * (vin[k] - vin[k - 1])
    raise AssertionError("unreachable: target <= cur[-1]")


# ---- the decisions --------------------------------------------------------------------------

def least_fingers(i_finger_a: float, i_total_a: float) -> int:
    """The least count K with K * i_finger >= i_total, exact at the boundary (float products, not a ratio)."""
    if i_finger_a <= 0 or i_total_a <= 0:
        raise PrasizeError(f"finger current {i_finger_a} A and total {i_total_a} A must both be positive")
    k = max(1, math.ceil(i_total_a / i_finger_a))
    # The ratio may round either way; settle on the products themselves.
    while k > 1 and (k - 1) * i_finger_a >= i_total_a:
        k -= 1
    while k * i_finger_a < i_total_a:
        k += 1
    return k


def meets_limit(dropout_mv: float, limit_mv: float) -> bool:
    """The row is a maximum: a dropout equal to the limit meets it."""
    return dropout_mv <= limit_mv


def weakest_corner(results: list[CornerResult]) -> CornerResult:
    """The corner with the greatest predicted dropout at N; on a tie, the first in the limits file."""
    if not results:
        raise PrasizeError("no corner results to pick the weakest from")
    worst = results[0]
    for r in results[1:]:
        if r.dropout_n_mv > worst.dropout_n_mv:
            worst = r
    return worst


def corner_result(corner: Corner, results: dict[str, float], vin: list[float], cur: list[float], *,
                  fingers: int, vout_v: float, drain_v: float, vin_limit_v: float, vin_top_v: float,
                  i_total_a: float, log: Path, sweep: Path) -> CornerResult:
    """Check the run against the deck's intent and derive the corner's figures."""
    for name, want in (("drain_v", drain_v), ("vin_limit_v", vin_limit_v)):
        if abs(results[name] - want) > 1e-9:
            raise PrasizeError(f"{log}: '{name}' is {results[name]}, the deck was written for {want}")
    if abs(vin[0] - drain_v) > 1e-6 or abs(vin[-1] - vin_top_v) > 1e-6:
        raise PrasizeError(f"{sweep}: sweep runs {vin[0]} to {vin[-1]} V, expected {drain_v:.6g} to {vin_top_v:.6g} V")
    if int(results["sweep_points"]) != len(vin):
        raise PrasizeError(f"{sweep}: {len(vin)} rows, the log says sweep_points = {results['sweep_points']:g}")
    i_lim = results["i_finger_at_limit_a"]
    i_lim_sweep = current_at_vin(vin, cur, vin_limit_v, sweep)
    if i_lim <= 0 or abs(i_lim_sweep - i_lim) > MEAS_AGREEMENT * i_lim:
        raise PrasizeError(f"{log}: i_finger_at_limit_a = {i_lim} A, the sweep gives {i_lim_sweep} A there")
    try:
        vin_n = vin_at_current(vin, cur, i_total_a / fingers, sweep)
        vin_half = vin_at_current(vin, cur, i_total_a / (fingers / 2), sweep)
    except PrasizeError as exc:
        raise PrasizeError(f"{exc}; log: {log}") from None
    return CornerResult(
        corner=corner,
        i_finger_at_limit_a=i_lim,
        dropout_n_mv=(vin_n - VOUT_FRACTION * vout_v) * 1000.0,
        dropout_half_mv=(vin_half - VOUT_FRACTION * vout_v) * 1000.0,
        least_fingers=least_fingers(i_lim, i_total_a),
        log=log,
    )


# ---- the table and the csv ------------------------------------------------------------------

CSV_COLUMNS = ["corner", "process", "temp_c", "i_finger_at_limit_ua", "fingers", "dropout_mv",
               "half_fingers", "dropout_half_mv", "least_fingers", "limit_mv"]


def csv_text(results: list[CornerResult], fingers: int, limit_mv: float) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(CSV_COLUMNS)
    for r in results:
        w.writerow([r.corner.name, r.corner.process, f"{r.corner.temp:g}", f"{r.i_finger_at_limit_a * 1e6:.4f}",
                    fingers, f"{r.dropout_n_mv:.2f}", f"{fingers / 2:g}", f"{r.dropout_half_mv:.2f}",
                    r.least_fingers, f"{limit_mv:g}"])
    return buf.getvalue()


def table_text(results: list[CornerResult], fingers: int, limit_mv: float) -> str:
    half = f"{fingers / 2:g}"
    head = ["corner", "process", "temp_C", "I_finger_at_limit_uA", f"dropout_mV@{fingers}",
            f"dropout_mV@{half}", "least_fingers"]
    rows = [[r.corner.name, r.corner.process, f"{r.corner.temp:g}", f"{r.i_finger_at_limit_a * 1e6:.3f}",
             f"{r.dropout_n_mv:.1f}", f"{r.dropout_half_mv:.1f}", str(r.least_fingers)] for r in results]
    widths = [max(len(x) for x in col) for col in zip(head, *rows)]
    lines = ["  ".join(x.ljust(wd) for x, wd in zip(line, widths)).rstrip() for line in [head, *rows]]
    worst = weakest_corner(results)
    least = max(r.least_fingers for r in results)
    lines += [
        f"weakest corner = {worst.corner.name} (dropout {worst.dropout_n_mv:.1f} mV at {fingers} fingers, "
        f"{worst.dropout_half_mv:.1f} mV at {half}; limit {limit_mv:g} mV)",
        f"least fingers = {least}",
        f"description fingers = {fingers}",
    ]
    return "\n".join(lines) + "\n"


def verdict(results: list[CornerResult], fingers: int, limit_mv: float, design: str, kit_name: str) -> None:
    """Stop unless the description's count meets the row at every corner and is the least that does."""
    key = f"kit.{kit_name}.pass_fingers"
    failing = [r for r in results if not meets_limit(r.dropout_n_mv, limit_mv)]
    if failing:
        names = ", ".join(f"{r.corner.name} {r.dropout_n_mv:.1f} mV" for r in failing)
        raise PrasizeError(f"{design}: key '{key}' = {fingers} misses the dropout row ({limit_mv:g} mV) at {names}")
    least = max(r.least_fingers for r in results)
    if fingers != least:
        raise PrasizeError(f"{design}: key '{key}' = {fingers} is not the least count that meets the dropout row; "
                           f"least fingers = {least}")


# ---- the runs -------------------------------------------------------------------------------

def run_deck(ngspice: str, folder: Path, timeout_s: float = RUN_TIMEOUT_S) -> tuple[str, str, Path, Path]:
    """Run the folder's deck in batch; return the log's and sweep's text. A failed run is an error naming the log."""
    log = folder / "ngspice.log"
    sweep = folder / "sweep.txt"
    for old in (log, sweep):
        old.unlink(missing_ok=True)
    try:
        with open(log, "w") as fh:
            proc = subprocess.run([ngspice, "-b", "pass_dropout.sp"], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise PrasizeError(f"{log}: ngspice did not finish within {timeout_s:g} s") from None
    except OSError as exc:
        raise PrasizeError(f"{log}: cannot run {ngspice}: {exc}") from None
    if proc.returncode != 0:
        raise PrasizeError(f"{log}: ngspice exited with status {proc.returncode}")
    if not sweep.is_file():
        raise PrasizeError(f"{log}: the run wrote no {sweep.name}")
    return log.read_text(errors="replace"), sweep.read_text(), log, sweep


def main_cli(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    desc = load_description(args.design)
    dev = pass_device(desc, kit)
    vout_v = float(kit_section(desc, kit)["vout_v"])
    p = desc["pass"]

    limits_path = Path(kit["limits"])
    if not limits_path.is_file():
        raise PrasizeError(f"{kit['_path']}: key 'limits' is '{kit['limits']}', no such file")
    limits = read_limits(limits_path)
    row = dropout_row(limits, limits_path)
    corner_list = corners(limits, limits_path)
    vin_top_v = vin_max(limits, limits_path)

    model_lib = expand(kit["model_lib"])
    if not Path(model_lib).is_file():
        raise PrasizeError(f"{kit['_path']}: key 'model_lib' is '{model_lib}', no such file")
    for c in corner_list:
        if c.process not in kit["model_sections"]:
            raise PrasizeError(f"{kit['_path']}: key 'model_sections.{c.process}' missing "
                               f"(corner {c.name} of {limits_path})")
    spiceinit = kit.get("spiceinit")
    if not isinstance(spiceinit, list) or not spiceinit:
        raise PrasizeError(f"{kit['_path']}: missing key 'spiceinit' (ngspice start-up lines)")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PrasizeError("ngspice not found on PATH")
    jobs = args.jobs if args.jobs is not None else (os.cpu_count() or 1)
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")

    drain_v = VOUT_FRACTION * vout_v + float(p["metal_drop_v"])
    vin_limit_v = VOUT_FRACTION * vout_v + row.limit_mv / 1000.0
    gate_v = float(p["gate_floor_v"])
    i_total_a = row.iload_a + float(p["divider_current_a"])
    if not drain_v < vin_limit_v < vin_top_v:
        raise PrasizeError(f"{limits_path}: dropout limit point {vin_limit_v:.6g} V does not lie between the drain "
                           f"{drain_v:.6g} V and the top of VIN {vin_top_v:.6g} V")

    out_dir = Path(args.build) / kit["name"] / "pass_check"
    csv_path = out_dir / "pass_check.csv"
    # A failed run must leave no result behind, not even an old one.
    csv_path.unlink(missing_ok=True)

    folders = []
    for c in corner_list:
        context = {
            "kit_name": kit["name"], "dev": dev, "corner": {"name": c.name, "process": c.process, "temp": f"{c.temp:g}"},
            "limits_path": str(limits_path), "design_path": desc["_path"], "limit_mv": row.limit_mv,
            "iload_a": row.iload_a, "vin_max_v": vin_top_v, "vout_v": vout_v, "gate_floor_v": gate_v,
            "metal_drop_v": float(p["metal_drop_v"]), "model_lib": model_lib,
            "section": kit["model_sections"][c.process], "drain_v": drain_v, "gate_v": gate_v,
            "vin_limit_v": vin_limit_v, "step_v": SWEEP_STEP_V,
        }
        folder = out_dir / c.name
        write_whole(folder / "pass_dropout.sp", render("pass_dropout.sp.j2", context))
        write_whole(folder / ".spiceinit", "\n".join(spiceinit) + "\n")
        folders.append(folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda f: _run_or_error(ngspice, f), folders))
    errors = [r for r in runs if isinstance(r, PrasizeError)]
    if errors:
        raise PrasizeError("; ".join(str(e) for e in errors))

    results = []
    for c, (log_text, sweep_text, log, sweep) in zip(corner_list, runs):
        values = parse_results(log_text, log)
        vin, cur = parse_sweep(sweep_text, sweep)
        results.append(corner_result(c, values, vin, cur, fingers=dev["fingers"], vout_v=vout_v, drain_v=drain_v,
                                     vin_limit_v=vin_limit_v, vin_top_v=vin_top_v, i_total_a=i_total_a,
                                     log=log, sweep=sweep))

    print(f"prasize pass-check: {kit['name']}, {dev['model']}, finger W {dev['finger_w_um']:g} um, "
          f"L {dev['l_um']:g} um; dropout row max {row.limit_mv:g} mV at {row.iload_a * 1e3:g} mA "
          f"+ divider {float(p['divider_current_a']) * 1e6:g} uA; drain {drain_v:.6g} V, gate {gate_v:.6g} V")
    print(table_text(results, dev["fingers"], row.limit_mv), end="")
    write_whole(csv_path, csv_text(results, dev["fingers"], row.limit_mv))
    print(f"prasize pass-check: wrote {csv_path}")
    verdict(results, dev["fingers"], row.limit_mv, desc["_path"], kit["name"])


def _run_or_error(ngspice: str, folder: Path):
    """One run; its error is returned, not raised, so every corner's failure is reported together."""
    try:
        return run_deck(ngspice, folder)
    except PrasizeError as exc:
        return exc
