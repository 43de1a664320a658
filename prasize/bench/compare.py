"""Variable against fixed R_C"""

from __future__ import annotations

import argparse
import math
import shutil
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from prasize import spice
from prasize.bench import loop, loop_fixed
from prasize.bench.confirm import (Point, amperes, bench_deck, check_log, corner_header, hertz, markdown, netlists,
                                   page_folder, points, row_points, source, spoken, write_run)
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.limits import corners, parse_si, read_limits
from prasize.sizes import load_sizes
from prasize.templates import write_whole

# Rows of the limits file that hold the fixed design; their loads and VIN values are run
FIXED_ROWS = ("fixed_pm_0ua", "fixed_pm_10ua", "fixed_pm_100ua", "fixed_pm_2ma")
# A load between the rows' 100 uA and 2 mA, where no row runs
EXTRA_LOADS = ("1m",)
# Margins closer than this count as even. Where M_P2 is off, the designs differ only by A2's load on GATE,
# which moves the margin by a few tenths of a degree.
EVEN_DEG = 1.0


@dataclass(frozen=True)
class Design:
    """One design and the deck that measures it."""
    name: str
    cell: str
    deck: str
    files: dict[str, str]


VARIABLE = Design("variable", "ldo", "loop", loop.FILES)
FIXED = Design("fixed", "ldo_fixed_rc", "loop_fixed", loop_fixed.FILES)
DESIGNS = (VARIABLE, FIXED)


@dataclass
class Result:
    """One run of one design at one point; crossing or error."""
    design: Design
    point: Point
    folder: Path
    crossing: loop.Crossing | None = None
    error: str | None = None


@dataclass(frozen=True)
class Row:
    """A fixed_pm row of the limits file: its name, bound and the pairs of load and VIN it runs at."""
    name: str
    min_deg: float
    pairs: frozenset[tuple[float, float]]


# ---- inputs --------------------------------------------------------------------------------------

def fixed_rows(limits: dict, path: Path) -> list[Row]:
    """The fixed_pm rows with their bounds; a missing row or bound stops."""
    rows = []
    for name in FIXED_ROWS:
        pairs = row_points(limits, path, (name,))
        found = next(row for row in limits["spec"] if isinstance(row, dict) and row.get("name") == name)
        bound = found.get("min")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise PrasizeError(f"{path}: key 'spec.{name}.min' is {bound!r}, expected degrees")
        rows.append(Row(name, float(bound), frozenset((amps, vin) for _, amps, vin in pairs)))
    return rows


def compare_pairs(limits: dict, path: Path) -> list[tuple[str, float, float]]:
    """The rows' loads and VIN values, with EXTRA_LOADS at every VIN, by load then VIN."""
    pairs = row_points(limits, path, FIXED_ROWS)
    vins = sorted({vin for _, _, vin in pairs})
    found = {(amps, vin): load for load, amps, vin in pairs}
    for load in EXTRA_LOADS:
        for vin in vins:
            found.setdefault((parse_si(load, "extra load"), vin), load)
    return [(found[key], *key) for key in sorted(found)]


# ---- reading a run -------------------------------------------------------------------------------

def read_run(design: Design, folder: Path, log: Path, nominal_vout_v: float) -> loop.Crossing:
    check_log(log)
    return loop_fixed.measure(folder, nominal_vout_v, design.files)


def check_results(results: list[Result]) -> None:
    """Stop on a result that holds neither a crossing nor a message, both, or a figure that is not finite."""
    for result in results:
        where = f"{result.design.deck}.sp, {result.point.label}"
        if (result.crossing is None) == (result.error is None):
            raise PrasizeError(f"{where}: the run holds {'both' if result.error else 'neither'} a crossing "
                               f"and a message")
        if result.crossing is not None and not (math.isfinite(result.crossing.pm_deg)
                                                and math.isfinite(result.crossing.ugf_hz)
                                                and result.crossing.ugf_hz > 0):
            raise PrasizeError(f"{where}: garbled crossing, PM {result.crossing.pm_deg} deg, "
                               f"UGF {result.crossing.ugf_hz} Hz")


# ---- tables --------------------------------------------------------------------------------------

def least(results: list[Result]) -> Result | None:
    """The measured run with the least phase margin, or None when every run failed."""
    measured = [result for result in results if result.crossing is not None]
    return min(measured, key=lambda result: result.crossing.pm_deg) if measured else None


def degrees(value: float) -> str:
    return f"{value:.1f} deg"


def signed_degrees(value: float) -> str:
    # Add zero, so that a difference that rounds to nothing prints without a sign of its own
    return f"{round(value, 1) + 0.0:+.1f} deg"


def by_point(results: list[Result]) -> list[tuple[Point, Result, Result]]:
    """Each point with its variable and fixed runs, in the order of the variable runs."""
    fixed = {result.point.folder_name: result for result in results if result.design == FIXED}
    pairs = []
    for result in results:
        if result.design != VARIABLE:
            continue
        if result.point.folder_name not in fixed:
            raise PrasizeError(f"{result.point.label}: the fixed design has no run there")
        pairs.append((result.point, result, fixed[result.point.folder_name]))
    if len(pairs) != len(fixed):
        raise PrasizeError("the fixed design has runs at points where the variable design has none")
    return pairs


def failures(results: list[Result]) -> list[Result]:
    return [result for result in results if result.error is not None]


def run_table(results: list[Result]) -> list[str]:
    """Every point, both designs; a failed run names its note, which holds its message."""
    notes = {id(result): number for number, result in enumerate(failures(results), start=1)}
    head = ["corner", "VIN", "load", "PM variable", "PM fixed", "variable minus fixed", "UGF variable", "UGF fixed"]
    body = []
    for point, variable, fixed in by_point(results):
        cells = [point.corner.name, f"{point.vin_v:g} V", amperes(point.iload_a)]
        margins = []
        frequencies = []
        for result in (variable, fixed):
            if result.crossing is None:
                margins.append(f"failed, note {notes[id(result)]}")
                frequencies.append("failed")
            else:
                margins.append(degrees(result.crossing.pm_deg))
                frequencies.append(hertz(result.crossing.ugf_hz))
        if variable.crossing is None or fixed.crossing is None:
            difference = "failed"
        else:
            difference = signed_degrees(variable.crossing.pm_deg - fixed.crossing.pm_deg)
        body.append(cells + margins + [difference] + frequencies)
    return markdown(head, body)


def notes(results: list[Result]) -> list[str]:
    """One numbered line a failed run, naming its deck, point and message."""
    return [f"{number}. {result.design.deck}.sp, {result.point.label}: {result.error}"
            for number, result in enumerate(failures(results), start=1)]


def where(result: Result | None) -> str:
    return "" if result is None else f"{result.point.corner.name}, VIN {result.point.vin_v:g} V"


def load_table(results: list[Result]) -> list[str]:
    """The least margin of each design at each load, over the corners and VIN values."""
    head = ["load", "least PM variable", "at", "least PM fixed", "at", "variable minus fixed", "failed runs"]
    body = []
    loads = sorted({result.point.iload_a for result in results})
    for amps in loads:
        mine = [result for result in results if result.point.iload_a == amps]
        variable = least([result for result in mine if result.design == VARIABLE])
        fixed = least([result for result in mine if result.design == FIXED])
        cells = [amperes(amps)]
        for result in (variable, fixed):
            cells += ["failed", ""] if result is None else [degrees(result.crossing.pm_deg), where(result)]
        if variable is None or fixed is None:
            cells.append("failed")
        else:
            cells.append(signed_degrees(variable.crossing.pm_deg - fixed.crossing.pm_deg))
        cells.append(str(len(failures(mine))))
        body.append(cells)
    return markdown(head, body)


def lead_table(results: list[Result]) -> list[str]:
    """How many points each design leads at by EVEN_DEG or more, and its largest lead."""
    head = ["ahead", "points", "largest lead", "at"]
    measured = [(point, variable.crossing.pm_deg - fixed.crossing.pm_deg) for point, variable, fixed
                in by_point(results) if variable.crossing is not None and fixed.crossing is not None]
    body = []
    for design, sign in ((VARIABLE, 1), (FIXED, -1)):
        ahead = [(point, sign * difference) for point, difference in measured if sign * difference >= EVEN_DEG]
        if not ahead:
            body.append([f"{design.name} R_C", f"0 of {len(measured)}", "", ""])
            continue
        point, lead = max(ahead, key=lambda item: item[1])
        body.append([f"{design.name} R_C", f"{len(ahead)} of {len(measured)}", degrees(lead), point.label])
    even = sum(1 for _, difference in measured if abs(difference) < EVEN_DEG)
    body.append(["neither", f"{even} of {len(measured)}", "", ""])
    return markdown(head, body)


def row_table(results: list[Result], rows: list[Row]) -> list[str]:
    """The fixed design against its stretch rows: least margin, where, and the runs outside the bound."""
    head = ["row", "limit", "least PM", "at", "runs outside", "met"]
    body = []
    for row in rows:
        mine = [result for result in results if result.design == FIXED
                and (result.point.iload_a, result.point.vin_v) in row.pairs]
        found = least(mine)
        outside = [result for result in mine if result.crossing is None or result.crossing.pm_deg < row.min_deg]
        at = "" if found is None else f"{where(found)}, {amperes(found.point.iload_a)}"
        body.append([row.name, f"at least {row.min_deg:g} deg", "failed" if found is None else
                     degrees(found.crossing.pm_deg), at, f"{len(outside)} of {len(mine)}",
                     "no" if outside or not mine else "yes"])
    return markdown(head, body)


# ---- the page ------------------------------------------------------------------------------------

def page_text(kit_name: str, origin: str, limits_path: Path, results: list[Result], rows: list[Row],
              figure: str) -> str:
    """compare_KIT.md: the command and commit first, then the designs, the runs and the tables."""
    check_results(results)
    loads = spoken(amperes(result.point.iload_a) for result in results)
    vins = spoken(f"{result.point.vin_v:g} V" for result in results)
    corner_names = spoken(result.point.corner.name for result in results)
    counts = {design.name: sum(1 for result in results if result.design == design) for design in DESIGNS}
    failed = notes(results)
    lines = [
        f"# Variable against fixed R_C on {kit_name}",
        "",
        f"Generated by `prasize compare --kit {kit_name}` on {origin}; do not edit. `make compare` writes it under",
        f"build/{kit_name}/, and `make doc-pages` writes the copy in doc/.",
        "",
        "This page sets the phase margin of the LDO beside that of ldo_fixed_rc, the same block with R_C fixed.",
        "ldo_fixed_rc keeps R_C1 and R_C2 in series between VOUT and C_C and has no M_P2 and no ldo_ctrl. Its",
        "pass device, error amplifier, divider, bias and load capacitor are the LDO's own cells. With M_P2 off",
        "the LDO's R_C is the same R_C1 + R_C2. As the load grows, M_P2 turns on and the LDO's R_C falls, while",
        "the fixed design's stays. The fixed design's GATE also lacks the load of A2's input device.",
        "",
        "## What compare runs",
        "",
        f"compare runs two bench decks on the committed netlists netlist/{kit_name}/*.spice, the way signoff runs",
        f"a bench. Each run has its own folder under build/compare/{kit_name}/DESIGN/. The folder holds a",
        ".spiceinit with the kit's lines and one thread, and the deck with the corner's models at its res and",
        "cap corner, its temperature, `.param vdd` and `iload`, and every cell netlist.",
        "",
        "| design | cell | deck | runs |",
        "|---|---|---|---|",
        *[f"| {design.name} | {design.cell} | benches/{kit_name}/{design.deck}.sp | {counts[design.name]} |"
          for design in DESIGNS],
        "",
        f"Both decks put Tian's probe between VOUT and SENSE. They run at every corner ({corner_names}), at VIN",
        f"{vins} and at loads {loads}. The corners, VIN values and loads come from {limits_path},",
        f"rows {spoken(FIXED_ROWS)}, with {spoken(amperes(parse_si(load, 'load')) for load in EXTRA_LOADS)} "
        "added between 100 uA and 2 mA.",
        "",
        "A run fails when ngspice reports an error, when its operating point does not regulate, or when its loop",
        "gain does not cross 0 dB exactly once. An operating point regulates when VOUT lies within",
        f"{loop.REGULATION_SHARE:.0%} of its nominal value. A failed run shows as failed with the number of its",
        "note, which holds its message, and compare exits with an error after it writes this page.",
        "",
        f"You run it with `make compare`, or with `.venv/bin/python -m prasize compare --kit {kit_name} --jobs N`.",
        "`--jobs` defaults to the cores that the process may use. The page and its plot go under",
        f"build/{kit_name}/, or under the folder that `--doc` names.",
        "",
        "## Least margin by load",
        "",
        "The table gives each design's least phase margin at each load, over every corner and VIN. The",
        "difference is the variable design's least margin minus the fixed design's.",
        "",
        *load_table(results),
        "",
        "The next table counts the points where one design's margin exceeds the other's by",
        f"{EVEN_DEG:g} deg or more, and gives each design's largest lead. Points where both runs were measured",
        "and the margins lie closer count as neither.",
        "",
        *lead_table(results),
        "",
        f"![Phase margin against load, both designs]({figure})",
        "",
        "## The fixed design's stretch rows",
        "",
        "These rows are stretch rows and gate nothing. A row is met when every run at its loads and VIN values",
        "reaches its bound.",
        "",
        *row_table(results, rows),
        "",
        "## Every run",
        "",
        *run_table(results),
        "",
    ]
    if failed:
        lines += [f"{len(failed)} of {len(results)} runs failed.", "", *failed]
    else:
        lines += [f"No run of the {len(results)} failed."]
    return "\n".join(lines) + "\n"


# ---- the plot ------------------------------------------------------------------------------------

def draw(results: list[Result], bound_deg: float, title: str, footer: str, target: Path) -> None:
    """Phase margin against load, one panel a VIN, one colour a corner; solid variable, dashed fixed."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    check_results(results)
    loads = sorted({result.point.iload_a for result in results})
    vins = sorted({result.point.vin_v for result in results})
    corner_names = list(dict.fromkeys(result.point.corner.name for result in results))
    colours = {name: f"C{k}" for k, name in enumerate(corner_names)}
    styles = {VARIABLE.name: ("-", "o"), FIXED.name: ("--", "s")}

    figure, axes = plt.subplots(1, len(vins), figsize=(5.5 * len(vins) + 2, 5.5), sharey=True, squeeze=False)
    for axis, vin in zip(axes[0], vins):
        for name in corner_names:
            for design in DESIGNS:
                found = {result.point.iload_a: result for result in results if result.design == design
                         and result.point.corner.name == name and result.point.vin_v == vin}
                # Leave a gap where a run failed
                margins = [found[amps].crossing.pm_deg if amps in found and found[amps].crossing is not None
                           else math.nan for amps in loads]
                line, marker = styles[design.name]
                axis.plot(range(len(loads)), margins, line, marker=marker, color=colours[name], markersize=4)
        axis.axhline(bound_deg, color="gray", linewidth=0.8)
        axis.set_xticks(range(len(loads)), [amperes(amps) for amps in loads])
        axis.set_xlabel("load")
        axis.set_title(f"VIN {vin:g} V")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("phase margin (deg)")
    handles = [Line2D([], [], color=colours[name], label=name) for name in corner_names]
    handles += [Line2D([], [], color="black", linestyle=styles[design.name][0], marker=styles[design.name][1],
                       label=f"{design.name} R_C ({design.cell})") for design in DESIGNS]
    axes[0][-1].legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle(title)

    notes_text = [footer]
    missing = [f"{result.design.name} at {result.point.label}" for result in failures(results)]
    if missing:
        notes_text.insert(0, f"No point, the run failed: {', '.join(missing)}.")
    lines = textwrap.wrap(" ".join(notes_text), 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * len(lines), 1, 0.95))
    target.parent.mkdir(parents=True, exist_ok=True)
    # Fix the metadata, so that the same runs give the same file.
    figure.savefig(target, dpi=90, metadata={"Software": None})
    plt.close(figure)


# ---- the runs ------------------------------------------------------------------------------------

def compare(kit_name: str, jobs: int, build: Path, doc: Path, root: Path = Path("."),
            progress: Callable[[str], None] = print) -> tuple[list[Result], Path]:
    """Run both decks at every point, then write the page and the plot; return the results and the page."""
    start = time.monotonic()
    kit = load_kit(kit_name)
    limits_path = Path(kit["limits"])
    limits = read_limits(root / limits_path)
    corner_list = corners(limits, limits_path)
    rows = fixed_rows(limits, limits_path)
    point_list = points(corner_list, compare_pairs(limits, limits_path))

    # Read the sizes, the netlists and the decks
    nominal_vout_v = float(load_sizes(root / "netlist" / kit_name / "sizes.json")["vout_v"])
    cells = netlists(root, kit_name)
    decks = {design.name: bench_deck(root, kit_name, design.deck) for design in DESIGNS}
    inputs = [Path("netlist") / kit_name, limits_path, Path("prasize/spice.py"), Path("prasize/limits.py"),
              Path("prasize/kits")]
    inputs += [Path("benches") / kit_name / f"{design.deck}.sp" for design in DESIGNS]
    inputs += [Path("prasize/bench") / f"{name}.py" for name in ("compare", "confirm", "loop", "loop_fixed", "run")]
    origin = source(root, inputs)
    ngspice = spice.find_ngspice()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"

    # Write one folder a run
    out = build / "compare" / kit_name
    if out.exists():
        shutil.rmtree(out)
    results = []
    runs = []
    for design in DESIGNS:
        for point in point_list:
            folder = out / design.name / point.folder_name
            results.append(Result(design, point, folder))
            runs.append(write_run(folder, f"{design.deck}.sp", decks[design.name], corner_header(kit, point.corner),
                                  cells, point, init))
    readers = {run.name: result for run, result in zip(runs, results)}

    # Run them and read each run
    progress(f"prasize compare: {len(runs)} runs of {kit_name}, {jobs} at once, under {out} ({origin})")
    outcomes = spice.run_each(
        ngspice, runs, jobs,
        lambda run, log: read_run(readers[run.name].design, run.folder, log, nominal_vout_v),
        progress, label="prasize compare")
    for result, outcome in zip(results, outcomes):
        result.crossing = outcome.result
        result.error = outcome.error

    # Write the plot and the page
    relative = f"compare/pm_{kit_name}.png"
    bound = min(row.min_deg for row in rows)
    draw(results, bound, f"{kit_name} phase margin, variable and fixed R_C, every corner",
         f"Generated by `prasize compare --kit {kit_name}` on {origin} from the runs under build/compare/{kit_name}/; "
         f"do not edit. The gray line is the fixed_pm rows' bound, {bound:g} deg.", doc / relative)
    page = doc / f"compare_{kit_name}.md"
    write_whole(page, page_text(kit_name, origin, limits_path, results, rows, relative))
    progress("")
    for line in [*load_table(results), "", *lead_table(results), "", *row_table(results, rows), "", *run_table(results), "", *notes(results)]:
        progress(line)
    progress(f"prasize compare: wrote {doc / relative}")
    progress(f"prasize compare: wrote {page}")
    progress(f"prasize compare: {len(runs)} runs in {time.monotonic() - start:.1f} s")
    return results, page


def main_cli(args: argparse.Namespace) -> None:
    jobs = args.jobs if args.jobs is not None else spice.default_jobs()
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")
    results, page = compare(args.kit, jobs, Path(args.build), page_folder(args))
    failed = failures(results)
    if failed:
        raise PrasizeError(f"{len(failed)} of {len(results)} runs failed; {page} lists them")
