"""Pass device at the dropout point"""

from __future__ import annotations

import argparse
import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from prasize import spice
from prasize.design.description import kit_section, load_description
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.limits import Corner, corners, dropout_row, read_limits, vin_max
from prasize.sizes import load_sizes, pass_device, sizes_path as default_sizes_path
from prasize.templates import render, write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
DECK = "pass_dropout.sp"
# Step VIN by 1 mV. The interpolation error between points stays far under the 0.1 mV that the table prints.
SWEEP_STEP_V = 0.001
# The dropout row defines the point where VOUT is 1% below its value at the top of VIN.
VOUT_FRACTION = 0.99
RESULT_NAMES = ("drain_v", "gate_v", "vin_target_v", "i_finger_at_target_a", "sweep_points")
# The deck's meas prints 7 significant digits; the sweep must agree with it within this ratio.
MEAS_AGREEMENT = 1e-5
# Hold the sizer's table prediction to ngspice within 3 mV at the full count. The tables step VDS by 50 mV
# around the dropout point, and a bound of 3 mV still catches a 10 mV error in the prediction.
PREDICTION_BOUND_MV = 3.0
PREDICTION_HEADER = "corner,floor_v,divider_a,drain_v,fingers,dropout_mv,dropout_half_mv"


@dataclass
class Prediction:
    """One row of the sizer's dropout_predictions.csv."""
    corner: str
    floor_v: float
    divider_a: float
    drain_v: float
    fingers: int
    dropout_mv: float
    dropout_half_mv: float


@dataclass
class CornerResult:
    """One corner's figures from its run, beside the sizer's prediction."""
    corner: Corner
    prediction: Prediction
    i_finger_at_target_a: float
    dropout_n_mv: float
    dropout_half_mv: float
    least_fingers: int
    log: Path

    @property
    def difference_mv(self) -> float:
        return self.dropout_n_mv - self.prediction.dropout_mv

    @property
    def difference_half_mv(self) -> float:
        return self.dropout_half_mv - self.prediction.dropout_half_mv


# ---- the sizer's predictions ----------------------------------------------------------------

def read_predictions(path: Path, corner_names: list[str], fingers: int, sizes_where: str) -> dict[str, Prediction]:
    """Every corner's row, each corner once, each at the finger count of sizes.json."""
    if not path.is_file():
        raise PrasizeError(f"{path}: dropout predictions not found; run `make size`")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise PrasizeError(f"{path}: line 1 is {lines[0] if lines else ''!r}, expected the '# generated' line")
    if len(lines) < 2 or lines[1].strip() != PREDICTION_HEADER:
        found = lines[1] if len(lines) > 1 else ""
        raise PrasizeError(f"{path}: line 2 is {found!r}, expected the header '{PREDICTION_HEADER}'")

    # Read the rows
    rows: dict[str, Prediction] = {}
    for n, line in enumerate(lines[2:], start=3):
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 7 or not fields[0]:
                raise ValueError
            numbers = [float(field) for field in fields[1:4] + fields[5:]]
            if not all(math.isfinite(x) for x in numbers):
                raise ValueError
            count = int(fields[4])
        except ValueError:
            raise PrasizeError(f"{path}: line {n} is {line!r}, expected a corner name, five numbers and a "
                               f"whole finger count") from None
        name = fields[0]
        if name in rows:
            raise PrasizeError(f"{path}: line {n}: corner '{name}' appears twice")
        floor_v, divider_a, drain_v, dropout, dropout_half = numbers
        if divider_a <= 0 or drain_v <= 0:
            raise PrasizeError(f"{path}: line {n}: divider_a {divider_a:g} and drain_v {drain_v:g} must be positive")
        rows[name] = Prediction(name, floor_v, divider_a, drain_v, count, dropout, dropout_half)

    # Match the limits file and sizes.json
    missing = [name for name in corner_names if name not in rows]
    if missing:
        raise PrasizeError(f"{path}: no row for corner {', '.join(missing)}")
    extra = [name for name in rows if name not in corner_names]
    if extra:
        raise PrasizeError(f"{path}: corner {', '.join(extra)} is not in the limits file")
    for p in rows.values():
        if p.fingers != fingers:
            raise PrasizeError(f"{path}: corner {p.corner} predicts {p.fingers} fingers, {sizes_where} has {fingers}; "
                               f"the predictions and the sizes come from different runs")
    return rows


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
    # The ratio may round either way, so settle on the products themselves.
    while k > 1 and (k - 1) * i_finger_a >= i_total_a:
        k -= 1
    while k * i_finger_a < i_total_a:
        k += 1
    return k


def meets_target(dropout_mv: float, target_mv: float) -> bool:
    """The target is a maximum: a dropout equal to it meets it."""
    return dropout_mv <= target_mv


def within_bound(difference_mv: float, bound_mv: float = PREDICTION_BOUND_MV) -> bool:
    return abs(difference_mv) <= bound_mv


def weakest_corner(results: list[CornerResult]) -> CornerResult:
    """The corner with the greatest dropout at the full count; on a tie, the first in the limits file."""
    if not results:
        raise PrasizeError("no corner results to pick the weakest from")
    worst = results[0]
    for r in results[1:]:
        if r.dropout_n_mv > worst.dropout_n_mv:
            worst = r
    return worst


def widest_difference(results: list[CornerResult]) -> CornerResult:
    """The corner where ngspice and the prediction differ most at the full count; on a tie, the first."""
    if not results:
        raise PrasizeError("no corner results to pick the widest difference from")
    widest = results[0]
    for r in results[1:]:
        if abs(r.difference_mv) > abs(widest.difference_mv):
            widest = r
    return widest


def corner_result(corner: Corner, prediction: Prediction, results: dict[str, float], vin: list[float],
                  cur: list[float], *, fingers: int, vout_v: float, vin_target_v: float, vin_top_v: float,
                  i_total_a: float, log: Path, sweep: Path) -> CornerResult:
    """Check the run against the deck's intent and derive the corner's figures."""
    for name, want in (("drain_v", prediction.drain_v), ("gate_v", prediction.floor_v),
                       ("vin_target_v", vin_target_v)):
        if abs(results[name] - want) > 1e-9:
            raise PrasizeError(f"{log}: '{name}' is {results[name]}, the deck was written for {want}")
    if abs(vin[0] - prediction.drain_v) > 1e-6 or abs(vin[-1] - vin_top_v) > 1e-6:
        raise PrasizeError(f"{sweep}: sweep runs {vin[0]} to {vin[-1]} V, "
                           f"expected {prediction.drain_v:.6g} to {vin_top_v:.6g} V")
    if int(results["sweep_points"]) != len(vin):
        raise PrasizeError(f"{sweep}: {len(vin)} rows, the log says sweep_points = {results['sweep_points']:g}")
    i_target = results["i_finger_at_target_a"]
    i_target_sweep = current_at_vin(vin, cur, vin_target_v, sweep)
    if i_target <= 0 or abs(i_target_sweep - i_target) > MEAS_AGREEMENT * i_target:
        raise PrasizeError(f"{log}: i_finger_at_target_a = {i_target} A, the sweep gives {i_target_sweep} A there")
    try:
        vin_n = vin_at_current(vin, cur, i_total_a / fingers, sweep)
        vin_half = vin_at_current(vin, cur, i_total_a / (fingers // 2), sweep)
    except PrasizeError as exc:
        raise PrasizeError(f"{exc}; log: {log}") from None
    return CornerResult(
        corner=corner,
        prediction=prediction,
        i_finger_at_target_a=i_target,
        dropout_n_mv=(vin_n - VOUT_FRACTION * vout_v) * 1000.0,
        dropout_half_mv=(vin_half - VOUT_FRACTION * vout_v) * 1000.0,
        least_fingers=least_fingers(i_target, i_total_a),
        log=log,
    )


def verdict(results: list[CornerResult], target_mv: float, limit_mv: float, limits_path: Path | str,
            predictions_path: Path | str, fingers: int, bound_mv: float = PREDICTION_BOUND_MV) -> None:
    """Stop unless every corner meets the target and agrees with its prediction; name every corner that fails."""
    problems = []
    over = [r for r in results if not meets_target(r.dropout_n_mv, target_mv)]
    if over:
        names = ", ".join(f"{r.corner.name} {r.dropout_n_mv:.2f} mV" for r in over)
        problems.append(f"{limits_path}: dropout at {fingers} fingers over {target_mv:g} mV (row {limit_mv:g} mV "
                        f"less pass.dropout_margin_v) at {names}")
    apart = [r for r in results if not within_bound(r.difference_mv, bound_mv)]
    if apart:
        names = ", ".join(f"{r.corner.name} (ngspice {r.dropout_n_mv:.2f} mV, predicted {r.prediction.dropout_mv:.2f} "
                          f"mV)" for r in apart)
        problems.append(f"{predictions_path}: ngspice and the prediction differ by more than {bound_mv:g} mV at "
                        f"{fingers} fingers at {names}")
    if problems:
        raise PrasizeError("; ".join(problems))


# ---- the table and the csv ------------------------------------------------------------------

CSV_COLUMNS = ["corner", "process", "temp_c", "floor_v", "divider_ua", "i_finger_at_target_ua", "fingers",
               "dropout_mv", "predicted_mv", "difference_mv", "half_fingers", "dropout_half_mv",
               "predicted_half_mv", "difference_half_mv", "least_fingers", "target_mv"]


def csv_text(results: list[CornerResult], fingers: int, target_mv: float) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for r in results:
        p = r.prediction
        writer.writerow([r.corner.name, r.corner.process, f"{r.corner.temp:g}", f"{p.floor_v:.5f}",
                         f"{p.divider_a * 1e6:.4f}", f"{r.i_finger_at_target_a * 1e6:.4f}", fingers,
                         f"{r.dropout_n_mv:.2f}", f"{p.dropout_mv:.2f}", f"{r.difference_mv:.2f}", fingers // 2,
                         f"{r.dropout_half_mv:.2f}", f"{p.dropout_half_mv:.2f}", f"{r.difference_half_mv:.2f}",
                         r.least_fingers, f"{target_mv:g}"])
    return buffer.getvalue()


def table_text(results: list[CornerResult], fingers: int, target_mv: float, limit_mv: float,
               bound_mv: float = PREDICTION_BOUND_MV) -> str:
    half = fingers // 2
    head = ["corner", "process", "temp_C", "floor_V", "divider_uA", f"ngspice_mV@{fingers}",
            f"predicted_mV@{fingers}", "difference_mV", f"ngspice_mV@{half}", f"predicted_mV@{half}",
            "difference_mV", "least_fingers"]
    rows = [[r.corner.name, r.corner.process, f"{r.corner.temp:g}", f"{r.prediction.floor_v:.3f}",
             f"{r.prediction.divider_a * 1e6:.3f}", f"{r.dropout_n_mv:.1f}", f"{r.prediction.dropout_mv:.1f}",
             f"{r.difference_mv:+.1f}", f"{r.dropout_half_mv:.1f}", f"{r.prediction.dropout_half_mv:.1f}",
             f"{r.difference_half_mv:+.1f}", str(r.least_fingers)] for r in results]
    widths = [max(len(x) for x in column) for column in zip(head, *rows)]
    lines = ["  ".join(x.ljust(width) for x, width in zip(line, widths)).rstrip() for line in [head, *rows]]
    worst = weakest_corner(results)
    widest = widest_difference(results)
    lines += [
        f"weakest corner = {worst.corner.name} (dropout {worst.dropout_n_mv:.1f} mV at {fingers} fingers, "
        f"{worst.dropout_half_mv:.1f} mV at {half}; target {target_mv:g} mV, row {limit_mv:g} mV)",
        f"widest difference = {widest.corner.name} ({widest.difference_mv:+.1f} mV at {fingers} fingers; "
        f"bound {bound_mv:g} mV)",
        f"least fingers at the target = {max(r.least_fingers for r in results)}",
        f"sizes.json fingers = {fingers}",
    ]
    return "\n".join(lines) + "\n"


# ---- the runs -------------------------------------------------------------------------------

def main_cli(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    desc = load_description(args.design)
    vout_v = float(kit_section(desc, kit)["vout_v"])
    margin_mv = float(desc["pass"]["dropout_margin_v"]) * 1000.0
    jobs = args.jobs if args.jobs is not None else spice.default_jobs()
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")

    # Read the sizer's pass device and predictions
    sizes_file = Path(args.sizes) if args.sizes else default_sizes_path(Path("."), kit)
    sizes = load_sizes(sizes_file)
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes_file}: sizes are for kit '{sizes['kit']}', not '{kit['name']}'")
    dev = pass_device(sizes)
    fingers = dev["fingers"]
    if fingers < 2:
        raise PrasizeError(f"{sizes_file}: the pass device has {fingers} finger, too few to halve")
    limits_path = Path(kit["limits"])
    if not limits_path.is_file():
        raise PrasizeError(f"{kit['_path']}: key 'limits' is '{kit['limits']}', no such file")
    limits = read_limits(limits_path)
    row = dropout_row(limits, limits_path)
    corner_list = corners(limits, limits_path)
    vin_top_v = vin_max(limits, limits_path)
    predictions_path = Path(args.build) / kit["name"] / "dropout_predictions.csv"
    predictions = read_predictions(predictions_path, [c.name for c in corner_list], fingers, str(sizes_file))

    target_mv = row.limit_mv - margin_mv
    vin_target_v = VOUT_FRACTION * vout_v + target_mv / 1000.0
    for c in corner_list:
        drain_v = predictions[c.name].drain_v
        if not drain_v < vin_target_v < vin_top_v:
            raise PrasizeError(f"{predictions_path}: corner {c.name}: the target point {vin_target_v:.6g} V does not "
                               f"lie between the drain {drain_v:.6g} V and the top of VIN {vin_top_v:.6g} V")
    ngspice = spice.find_ngspice()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"

    out_dir = Path(args.build) / kit["name"] / "pass_check"
    csv_path = out_dir / "pass_check.csv"
    # A stopped run must leave no result behind, not even an old one.
    csv_path.unlink(missing_ok=True)

    # Write one deck a corner
    runs = []
    for c in corner_list:
        p = predictions[c.name]
        context = {
            "kit_name": kit["name"], "dev": dev, "corner": {"name": c.name, "temp": f"{c.temp:g}"},
            "models": spice.model_lines(kit, c.process), "vin_max_v": vin_top_v, "drain_v": p.drain_v,
            "gate_v": p.floor_v, "vin_target_v": vin_target_v, "step_v": SWEEP_STEP_V,
        }
        folder = out_dir / c.name
        write_whole(folder / DECK, render(f"{DECK}.j2", context, TEMPLATE_DIR))
        write_whole(folder / ".spiceinit", init)
        (folder / "sweep.txt").unlink(missing_ok=True)
        runs.append(spice.Run(name=c.name, folder=folder, deck=DECK))

    # Run them and read each run
    by_name = {c.name: c for c in corner_list}

    def read(run: spice.Run, log: Path) -> CornerResult:
        sweep = run.folder / "sweep.txt"
        if not sweep.is_file():
            raise PrasizeError(f"{log}: the run wrote no {sweep.name}")
        values = parse_results(log.read_text(errors="replace"), log)
        vin, cur = parse_sweep(sweep.read_text(), sweep)
        p = predictions[run.name]
        return corner_result(by_name[run.name], p, values, vin, cur, fingers=fingers, vout_v=vout_v,
                             vin_target_v=vin_target_v, vin_top_v=vin_top_v, i_total_a=row.iload_a + p.divider_a,
                             log=log, sweep=sweep)

    print(f"prasize pass-check: {kit['name']}, {dev['model']}, {fingers} fingers of W {dev['finger_w_um']:g} um, "
          f"L {dev['l_um']:g} um ({sizes_file}); {row.iload_a * 1e3:g} mA plus each corner's divider current, "
          f"gate at each corner's floor ({predictions_path})")
    results = spice.run_pool(ngspice, runs, jobs, read, label="prasize pass-check")

    print(table_text(results, fingers, target_mv, row.limit_mv), end="")
    write_whole(csv_path, csv_text(results, fingers, target_mv))
    print(f"prasize pass-check: wrote {csv_path}")
    verdict(results, target_mv, row.limit_mv, limits_path, predictions_path, fingers)
