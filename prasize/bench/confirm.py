"""Loop and supply-rejection figures against the sizer's predictions"""

from __future__ import annotations

import argparse
import math
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from prasize import spice
from prasize.bench import loop, psrr, replica
from prasize.bench.run import compose
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.limits import Corner, corners, parse_si, read_limits
from prasize.sizes import load_sizes
from prasize.templates import write_whole
from prasize.views.render import CELLS, CUT_CELLS, CUT_FOLDER

# Rows of the limits file whose loads and VIN values the loop deck runs at
LOOP_ROWS = ("pm_0ua", "pm_10ua", "pm_100ua", "pm_2ma")
# Rows whose loads the replica deck and the Bode plots take
END_ROWS = ("pm_0ua", "pm_2ma")
# Row whose loads and VIN values the psrr deck runs at, and the sizer's column for it
SUPPLY_ROWS = ("psrr",)
SUPPLY_COLUMN = "psrr_100k_db"
# Seed of every run, as signoff sets it
SEED = 1
PREDICTED = ("ugf_hz", "z1_hz", "pm_deg")
# The least replica margin that the specification's row replica_pm allows
REPLICA_AIM_DEG = 45


@dataclass(frozen=True)
class Point:
    """One corner, VIN and load."""
    corner: Corner
    vin_v: float
    iload: str
    iload_a: float

    @property
    def folder_name(self) -> str:
        return f"{self.corner.name}_vin_{self.vin_v:g}_iload_{self.iload}"

    @property
    def label(self) -> str:
        return f"{self.corner.name}, VIN {self.vin_v:g} V, {amperes(self.iload_a)}"


@dataclass
class LoopRow:
    """A loop run beside the sizer's prediction; figures or error."""
    point: Point
    predicted: dict[str, float]
    folder: Path
    figures: loop.LoopFigures | None = None
    error: str | None = None


@dataclass
class ReplicaRow:
    """A replica run; crossing or error."""
    point: Point
    folder: Path
    crossing: loop.Crossing | None = None
    error: str | None = None


@dataclass
class SupplyRow:
    """A psrr run beside the sizer's prediction, in dB; figure or error."""
    point: Point
    predicted_db: float
    folder: Path
    measured_db: float | None = None
    error: str | None = None


# ---- inputs --------------------------------------------------------------------------------------

def row_points(limits: dict, path: Path, names: tuple[str, ...]) -> list[tuple[str, float, float]]:
    """Load as written, load in A and VIN in V of every pair that the named rows run at, by load then VIN."""
    rows = limits.get("spec")
    pairs: dict[tuple[float, float], str] = {}
    for name in names:
        found = [row for row in rows or [] if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise PrasizeError(f"{path}: key 'spec.{name}': expected one [[spec]] row named '{name}', "
                               f"found {len(found)}")
        at = found[0].get("at")
        loads = at.get("iload") if isinstance(at, dict) else None
        vins = at.get("vdd") if isinstance(at, dict) else None
        if not isinstance(loads, list) or not loads or not all(isinstance(load, str) for load in loads):
            raise PrasizeError(f"{path}: key 'spec.{name}.at.iload' is {loads!r}, expected a list of currents")
        if not isinstance(vins, list) or not vins \
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in vins):
            raise PrasizeError(f"{path}: key 'spec.{name}.at.vdd' is {vins!r}, expected a list of volts")
        for load in loads:
            amps = parse_si(load, f"{path}: key 'spec.{name}.at.iload'")
            for vin in vins:
                pairs[(amps, float(vin))] = load
    return [(pairs[key], *key) for key in sorted(pairs)]


def points(corner_list: list[Corner], pairs: list[tuple[str, float, float]]) -> list[Point]:
    """Every corner with every pair, by corner, VIN and load."""
    ordered = sorted(pairs, key=lambda pair: (pair[2], pair[1]))
    return [Point(corner, vin, load, amps) for corner in corner_list for load, amps, vin in ordered]


def predicted_rejection(rows: list[dict[str, str]], point: Point, path: Path) -> float:
    """The sizer's supply rejection at one point, dB; a missing column or a garbled value stops."""
    row, key = loop.prediction_row(rows, point.corner.name, point.vin_v, point.iload_a, path)
    if SUPPLY_COLUMN not in row:
        raise PrasizeError(f"{path}: key '{SUPPLY_COLUMN}': no such column; run `make size`")
    raw = row[SUPPLY_COLUMN]
    try:
        value = float(raw)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise PrasizeError(f"{path}: key '{SUPPLY_COLUMN}' at {key} is {raw!r}, not a number")
    return value


def netlists(root: Path, kit_name: str, cut: bool = False) -> list[Path]:
    """Every cell's committed netlist, or with cut the replica-loop bench's variants; a missing one stops."""
    names = [f"{CUT_FOLDER}/{cell}" for cell in CUT_CELLS] if cut else list(CELLS)
    paths = [root / "netlist" / kit_name / f"{name}.spice" for name in names]
    for path in paths:
        if not path.is_file():
            raise PrasizeError(f"{path}: netlist not found; run `make views`")
    return paths


def bench_deck(root: Path, kit_name: str, name: str) -> str:
    path = root / "benches" / kit_name / f"{name}.sp"
    if not path.is_file():
        raise PrasizeError(f"{path}: bench deck not found; run `prasize benches --kit {kit_name}`")
    return path.read_text()


def source(root: Path, watched: list[Path]) -> str:
    """The commit the runs came from, naming any local change to their inputs."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *[str(path) for path in watched]],
                                cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    if changed:
        return f"commit {head} with local changes to {', '.join(changed)}"
    return f"commit {head}"


# ---- reading a run -------------------------------------------------------------------------------

def check_log(log: Path) -> None:
    """Stop on a line where ngspice reports an error, as signoff voids such a run."""
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        text = line.strip().lower()
        if text.startswith("error") or "aborted" in text:
            raise PrasizeError(f"{log}: line {number}: {line.strip()}")


def read_loop(folder: Path, log: Path, nominal_vout_v: float) -> loop.LoopFigures:
    check_log(log)
    return loop.measure(folder, nominal_vout_v)


def read_replica(folder: Path, log: Path, nominal_vout_v: float, vref_v: float) -> loop.Crossing:
    check_log(log)
    return replica.measure(folder, nominal_vout_v, vref_v)


def read_supply(folder: Path, log: Path, nominal_vout_v: float) -> float:
    """psrr_100k_db as the psrr bench's post script takes it."""
    check_log(log)
    return psrr.measure(folder, nominal_vout_v)


# ---- tables --------------------------------------------------------------------------------------

def hertz(value: float) -> str:
    """Three significant digits with a unit prefix; the sign stays."""
    rounded = float(f"{value:.3g}")
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(rounded) >= scale:
            return f"{rounded / scale:.3g} {unit}"
    return f"{rounded:.3g} Hz"


def amperes(value: float) -> str:
    if value == 0:
        return "0 A"
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA")):
        if abs(value) >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value / 1e-9:g} nA"


def spoken(items) -> str:
    """'a, b and c', each item once, in order."""
    words = list(dict.fromkeys(items))
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def markdown(head: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def loop_table(rows: list[LoopRow]) -> list[str]:
    head = ["corner", "VIN", "load", "UGF predicted", "UGF ngspice", "UGF ratio", "z1 predicted", "z1 ngspice",
            "z1 ratio", "PM predicted", "PM ngspice"]
    body = []
    for row in rows:
        p, f = row.predicted, row.figures
        cells = [row.point.corner.name, f"{row.point.vin_v:g} V", amperes(row.point.iload_a)]
        if f is None:
            cells += [hertz(p["ugf_hz"]), "failed", "failed", hertz(p["z1_hz"]), "failed", "failed",
                      f"{p['pm_deg']:.1f} deg", "failed"]
        else:
            cells += [hertz(p["ugf_hz"]), hertz(f.ugf_hz), f"{loop.signed_ratio(p['ugf_hz'], f.ugf_hz):.2f}",
                      hertz(p["z1_hz"]), hertz(f.z1_hz), f"{loop.signed_ratio(p['z1_hz'], f.z1_hz):.2f}",
                      f"{p['pm_deg']:.1f} deg", f"{f.pm_deg:.1f} deg"]
        body.append(cells)
    return markdown(head, body)


def replica_table(rows: list[ReplicaRow]) -> list[str]:
    head = ["corner", "VIN", "load", "UGF", "PM"]
    body = []
    for row in rows:
        cells = [row.point.corner.name, f"{row.point.vin_v:g} V", amperes(row.point.iload_a)]
        if row.crossing is None:
            cells += ["failed", "failed"]
        else:
            cells += [hertz(row.crossing.ugf_hz), f"{row.crossing.pm_deg:.1f} deg"]
        body.append(cells)
    return markdown(head, body)


def replica_least(rows: list[ReplicaRow]) -> list[str]:
    """The least replica margin of each corner, where it falls, and how many of its runs failed."""
    head = ["corner", "least PM", "at", "UGF there", "failed runs"]
    body = []
    names = list(dict.fromkeys(row.point.corner.name for row in rows))
    for name in names:
        mine = [row for row in rows if row.point.corner.name == name]
        measured = [row for row in mine if row.crossing is not None]
        failed = str(len(mine) - len(measured))
        if not measured:
            body.append([name, "failed", "", "", failed])
            continue
        least = min(measured, key=lambda row: row.crossing.pm_deg)
        body.append([name, f"{least.crossing.pm_deg:.1f} deg",
                     f"VIN {least.point.vin_v:g} V, {amperes(least.point.iload_a)}",
                     hertz(least.crossing.ugf_hz), failed])
    return markdown(head, body)


def supply_table(rows: list[SupplyRow]) -> list[str]:
    head = ["corner", "VIN", "load", "PSRR predicted", "PSRR ngspice", "difference"]
    body = []
    for row in rows:
        cells = [row.point.corner.name, f"{row.point.vin_v:g} V", amperes(row.point.iload_a),
                 f"{row.predicted_db:.2f} dB"]
        if row.measured_db is None:
            cells += ["failed", "failed"]
        else:
            cells += [f"{row.measured_db:.2f} dB", f"{row.predicted_db - row.measured_db:+.2f} dB"]
        body.append(cells)
    return markdown(head, body)


def failures(loop_rows: list[LoopRow], replica_rows: list[ReplicaRow], supply_rows: list[SupplyRow]) -> list[str]:
    """One line a failed run, naming its deck, point and message."""
    lines = [f"- loop.sp, {row.point.label}: {row.error}" for row in loop_rows if row.error is not None]
    lines += [f"- replica_loop.sp, {row.point.label}: {row.error}" for row in replica_rows if row.error is not None]
    lines += [f"- psrr.sp, {row.point.label}: {row.error}" for row in supply_rows if row.error is not None]
    return lines


# ---- the page ------------------------------------------------------------------------------------

def page_text(kit_name: str, origin: str, limits_path: Path, predictions_path: Path, loop_rows: list[LoopRow],
              replica_rows: list[ReplicaRow], supply_rows: list[SupplyRow], figures: list[tuple[str, str]]) -> str:
    """confirm_KIT.md: the command and commit first, then the runs, the tables and the figures."""
    loads = spoken(amperes(row.point.iload_a) for row in loop_rows)
    replica_loads = spoken(amperes(row.point.iload_a) for row in replica_rows)
    supply_loads = spoken(amperes(row.point.iload_a) for row in supply_rows)
    vins = spoken(f"{row.point.vin_v:g} V" for row in loop_rows + replica_rows)
    supply_vins = spoken(f"{row.point.vin_v:g} V" for row in supply_rows)
    corner_names = spoken(row.point.corner.name for row in loop_rows + replica_rows + supply_rows)
    failed = failures(loop_rows, replica_rows, supply_rows)
    runs = len(loop_rows) + len(replica_rows) + len(supply_rows)
    lines = [
        f"# Loop confirmation on {kit_name}",
        "",
        f"Generated by `prasize confirm --kit {kit_name}` on {origin}; do not edit. `make confirm` writes it under",
        f"build/{kit_name}/, and `make doc-pages` writes the copy in doc/.",
        "",
        "This page holds the sizer's loop and supply-rejection predictions against ngspice runs of the schematic",
        "netlists, and the phase margin of the replica loop. It judges no row of the specification. signoff does",
        "that on its own runs.",
        "",
        "## What confirm runs",
        "",
        f"confirm runs three bench decks on the committed netlists netlist/{kit_name}/*.spice, the way signoff runs a",
        f"bench. Each run has its own folder under build/confirm/{kit_name}/. The folder holds a .spiceinit with the",
        "kit's lines and one thread, and the deck with the corner's models at its res and cap corner, its",
        f"temperature, `.param vdd` and `iload`, seed {SEED} and every cell netlist.",
        "",
        "| deck | loop | probe | loads | runs |",
        "|---|---|---|---|---|",
        f"| benches/{kit_name}/loop.sp | main loop | between VOUT and SENSE | {loads} | {len(loop_rows)} |",
        f"| benches/{kit_name}/replica_loop.sp | replica loop | between FBR and A1's gate FBA | {replica_loads} "
        f"| {len(replica_rows)} |",
        f"| benches/{kit_name}/psrr.sp | main loop, closed | VIN driven | {supply_loads} | {len(supply_rows)} |",
        "",
        f"Every deck runs at every corner ({corner_names}). The loop and replica decks",
        f"run at VIN {vins}, at the loads of rows {spoken(LOOP_ROWS)} in {limits_path}.",
        f"The psrr deck runs at VIN {supply_vins}, at the loads of row {spoken(SUPPLY_ROWS)}.",
        "",
        "A run fails when ngspice reports an error, when its operating point does not regulate, when its loop",
        "gain does not cross 0 dB exactly once, or when its sweep does not cover the figure's frequency. An",
        f"operating point regulates when VOUT lies within {loop.REGULATION_SHARE:.0%} of its nominal value. "
        "A failed run",
        "stays in the tables as failed, and confirm exits with an error after it writes this page.",
        "",
        f"You run it with `make confirm`, or with `.venv/bin/python -m prasize confirm --kit {kit_name} --jobs N`.",
        "`--jobs` defaults to the cores that the process may use. The page and its plots go under",
        f"build/{kit_name}/, or under the folder that `--doc` names.",
        "",
        "## The main loop",
        "",
        f"The predicted figures come from {predictions_path}. Each ratio is the predicted figure over the",
        "simulated one, as the rows ugf_ratio and z1_ratio take it. A negative z1 lies in the right half-plane,",
        "and its ratio is then negative.",
        "",
        *loop_table(loop_rows),
        "",
        "## Supply rejection",
        "",
        "The psrr deck drives VIN with 1 V of AC and holds VREF ideal and the load on a current source. The figure",
        f"is -20 log10 |v(VOUT)/v(VIN)| at {psrr.FIGURE_HZ / 1e3:g} kHz, interpolated in log frequency "
        "as the psrr bench's",
        f"post script takes it. The predicted figure is the column {SUPPLY_COLUMN} of {predictions_path}, from",
        "the sizer's nodal network with VIN as a source. The difference is the predicted figure less the simulated",
        "one.",
        "",
        *supply_table(supply_rows),
        "",
        "## The replica loop",
        "",
        "The replica loop is A1 (inputs FBR and VREF, output VREF_GATE), the replica device XMP1 and the replica",
        "divider, whose tap FBR drives the gate of A1's input device XAMIN1. A2 and M_P2 stay attached. The",
        f"specification's row replica_pm asks for {REPLICA_AIM_DEG} deg or more. The loop cannot be cut in an extracted",
        "netlist, so its margin is a schematic figure only.",
        "",
        f"To cut the loop, the deck uses {' and '.join(CUT_CELLS)}, two variants that `prasize views` writes",
        f"under netlist/{kit_name}/{CUT_FOLDER}/ from the cells' own templates, with A1's input gate on a port of",
        "its own, FBA. A replica run regulates when VOUT does and FBR lies within the same share of VREF.",
        "",
        *replica_least(replica_rows),
        "",
        "Every replica run:",
        "",
        *replica_table(replica_rows),
        "",
        "## Bode plots",
        "",
        f"Each plot shows the main loop's gain T at one corner, at loads {replica_loads} and every VIN. The phase",
        "margin is the distance of the phase above -180 deg where |T| crosses 0 dB.",
        "",
    ]
    for name, relative in figures:
        lines += [f"![Loop gain at {name}]({relative})", ""]
    lines += ["## Failed runs", ""]
    if failed:
        lines += [f"{len(failed)} of {runs} runs failed.", "", *failed]
    else:
        lines += [f"No run of the {runs} failed."]
    return "\n".join(lines) + "\n"


# ---- the runs ------------------------------------------------------------------------------------

def write_run(folder: Path, deck_name: str, deck: str, header: list[str], includes: list[Path], point: Point,
              init: str) -> spice.Run:
    """A fresh folder with its .spiceinit and the deck as signoff composes it."""
    if folder.exists():
        shutil.rmtree(folder)
    text = compose(deck, header, includes, {"vdd": f"{point.vin_v:g}", "iload": point.iload})
    write_whole(folder / deck_name, text)
    write_whole(folder / ".spiceinit", init)
    return spice.Run(name=f"{folder.parent.name}/{folder.name}", folder=folder, deck=deck_name)


def corner_header(kit: dict, corner: Corner) -> list[str]:
    return spice.model_lines(kit, corner.process, corner.res, corner.cap) + [f".option seed={SEED}",
                                                                             f".temp {corner.temp:g}"]


def bode_figures(kit_name: str, origin: str, corner_list: list[Corner], loop_rows: list[LoopRow],
                 ends: set[tuple[float, float]], doc: Path) -> list[tuple[str, str]]:
    """One PNG a corner under DOC/confirm/; the names and paths relative to DOC."""
    from prasize.bench.bode import Curve, draw

    figures = []
    for corner in corner_list:
        curves = []
        for row in loop_rows:
            point = row.point
            if point.corner.name != corner.name or (point.iload_a, point.vin_v) not in ends:
                continue
            label = f"VIN {point.vin_v:g} V, {amperes(point.iload_a)}"
            if row.error is not None:
                curves.append(Curve(label, error=row.error))
                continue
            try:
                frequency, gain = loop.loop_gain(row.folder)
            except PrasizeError as exc:
                curves.append(Curve(label, error=str(exc)))
                continue
            curves.append(Curve(label, frequency, gain))
        relative = f"confirm/{kit_name}_loop_{corner.name}.png"
        title = (f"{kit_name} loop gain at {corner.name} ({corner.process}, {corner.temp:g} C, "
                 f"res {corner.res}, cap {corner.cap})")
        footer = (f"Generated by `prasize confirm --kit {kit_name}` on {origin} from the runs under "
                  f"build/confirm/{kit_name}/loop/; do not edit.")
        draw(curves, title, footer, doc / relative)
        figures.append((corner.name, relative))
    return figures


def confirm(kit_name: str, jobs: int, build: Path, doc: Path, root: Path = Path("."),
            progress: Callable[[str], None] = print
            ) -> tuple[list[LoopRow], list[ReplicaRow], list[SupplyRow], Path]:
    """Run the three decks at every point, then write the page and the plots; return the rows and the page."""
    start = time.monotonic()
    kit = load_kit(kit_name)
    limits_path = Path(kit["limits"])
    limits = read_limits(root / limits_path)
    corner_list = corners(limits, limits_path)
    loop_points = points(corner_list, row_points(limits, limits_path, LOOP_ROWS))
    end_pairs = row_points(limits, limits_path, END_ROWS)
    replica_points = points(corner_list, end_pairs)
    supply_points = points(corner_list, row_points(limits, limits_path, SUPPLY_ROWS))

    # Read the sizes, the predictions, the netlists and the decks
    sizes_path = root / "netlist" / kit_name / "sizes.json"
    sizes = load_sizes(sizes_path)
    nominal_vout_v = float(sizes["vout_v"])
    vref_v = float(sizes["vref_v"])
    predictions_path = root / "netlist" / kit_name / "predictions.csv"
    table = loop.read_predictions(predictions_path)
    shown_predictions = Path("netlist") / kit_name / "predictions.csv"
    loop_rows = []
    out = build / "confirm" / kit_name
    for point in loop_points:
        predicted = loop.prediction(table, point.corner.name, point.vin_v, point.iload_a, shown_predictions,
                                    PREDICTED)
        loop_rows.append(LoopRow(point, predicted, out / "loop" / point.folder_name))
    replica_rows = [ReplicaRow(point, out / "replica_loop" / point.folder_name) for point in replica_points]
    supply_rows = [SupplyRow(point, predicted_rejection(table, point, shown_predictions),
                             out / "psrr" / point.folder_name) for point in supply_points]
    cells = netlists(root, kit_name)
    decks = {name: bench_deck(root, kit_name, name) for name in ("loop", "replica_loop", "psrr")}
    cut = netlists(root, kit_name, cut=True)
    origin = source(root, [Path("netlist") / kit_name, Path("benches") / kit_name, limits_path, Path("prasize")])
    ngspice = spice.find_ngspice()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"

    # Write one folder a run
    if out.exists():
        shutil.rmtree(out)
    runs = []
    readers: dict[str, Callable[[Path], object]] = {}
    for row in loop_rows:
        run = write_run(row.folder, "loop.sp", decks["loop"], corner_header(kit, row.point.corner), cells,
                        row.point, init)
        runs.append(run)
        readers[run.name] = lambda log, folder=row.folder: read_loop(folder, log, nominal_vout_v)
    for row in replica_rows:
        run = write_run(row.folder, "replica_loop.sp", decks["replica_loop"], corner_header(kit, row.point.corner),
                        cells + cut, row.point, init)
        runs.append(run)
        readers[run.name] = lambda log, folder=row.folder: read_replica(folder, log, nominal_vout_v, vref_v)
    for row in supply_rows:
        run = write_run(row.folder, "psrr.sp", decks["psrr"], corner_header(kit, row.point.corner), cells, row.point,
                        init)
        runs.append(run)
        readers[run.name] = lambda log, folder=row.folder: read_supply(folder, log, nominal_vout_v)

    # Run them and read each run
    progress(f"prasize confirm: {len(runs)} runs of {kit_name}, {jobs} at once, under {out} ({origin})")
    outcomes = spice.run_each(ngspice, runs, jobs, lambda run, log: readers[run.name](log), progress,
                              label="prasize confirm")
    for row, outcome in zip(loop_rows + replica_rows + supply_rows, outcomes):
        row.error = outcome.error
        if isinstance(row, LoopRow):
            row.figures = outcome.result
        elif isinstance(row, ReplicaRow):
            row.crossing = outcome.result
        else:
            row.measured_db = outcome.result

    # Write the plots and the page
    ends = {(amps, vin) for _, amps, vin in end_pairs}
    figures = bode_figures(kit_name, origin, corner_list, loop_rows, ends, doc)
    page = doc / f"confirm_{kit_name}.md"
    write_whole(page, page_text(kit_name, origin, limits_path, shown_predictions, loop_rows, replica_rows,
                                supply_rows, figures))
    progress("")
    for line in [*loop_table(loop_rows), "", *supply_table(supply_rows), "", *replica_least(replica_rows), "",
                 *replica_table(replica_rows), "", *failures(loop_rows, replica_rows, supply_rows)]:
        progress(line)
    for _, relative in figures:
        progress(f"prasize confirm: wrote {doc / relative}")
    progress(f"prasize confirm: wrote {page}")
    progress(f"prasize confirm: {len(runs)} runs in {time.monotonic() - start:.1f} s")
    return loop_rows, replica_rows, supply_rows, page


def page_folder(args: argparse.Namespace) -> Path:
    """The folder that --doc names, else BUILD/KIT/, so that a plain run leaves the committed pages alone."""
    return Path(args.doc) if args.doc else Path(args.build) / args.kit


def main_cli(args: argparse.Namespace) -> None:
    jobs = args.jobs if args.jobs is not None else spice.default_jobs()
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")
    loop_rows, replica_rows, supply_rows, page = confirm(args.kit, jobs, Path(args.build), page_folder(args))
    failed = failures(loop_rows, replica_rows, supply_rows)
    if failed:
        runs = len(loop_rows) + len(replica_rows) + len(supply_rows)
        raise PrasizeError(f"{len(failed)} of {runs} runs failed; {page} lists them")
