"""Batch ngspice runs"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from prasize.errors import PrasizeError
from prasize.kits import expand

_RESULT_RE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


@dataclass
class Run:
    """One deck in its own folder."""
    name: str
    folder: Path
    deck: str


def find_ngspice() -> str:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PrasizeError("ngspice not found on PATH")
    return ngspice


def spiceinit_text(kit: dict) -> str:
    """The kit's start-up lines with its paths expanded."""
    lines = kit.get("spiceinit")
    if not isinstance(lines, list) or not lines or not all(isinstance(line, str) for line in lines):
        raise PrasizeError(f"{kit['_path']}: missing key 'spiceinit' (ngspice start-up lines)")
    return "\n".join(expand(line) for line in lines) + "\n"


def model_library(kit: dict) -> str:
    path = expand(kit["model_lib"])
    if not Path(path).is_file():
        raise PrasizeError(f"{kit['_path']}: key 'model_lib' is '{path}', no such file")
    return path


def run_ngspice(ngspice: str, run: Run) -> Path:
    """Run the deck in batch in its folder; a failed start or exit status is an error naming the log."""
    log = run.folder / "ngspice.log"
    log.unlink(missing_ok=True)
    try:
        with open(log, "w") as handle:
            proc = subprocess.run([ngspice, "-b", run.deck], cwd=run.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as exc:
        raise PrasizeError(f"{log}: cannot run {ngspice}: {exc}") from None
    if proc.returncode != 0:
        raise PrasizeError(f"{log}: ngspice exited with status {proc.returncode}")
    return log


@dataclass
class Outcome:
    """A finished run: what after() read from it, or the message that stopped it."""
    run: Run
    result: object = None
    error: str | None = None


def run_each(ngspice: str, runs: list[Run], jobs: int, after: Callable[[Run, Path], object],
             progress: Callable[[str], None] = print, label: str = "prasize") -> list[Outcome]:
    """Run every deck, at most jobs at once; after(run, log) reads each finished run.

    Every run goes to the end, and a run that fails keeps its message, so the caller sees every outcome.
    """
    if jobs < 1:
        raise PrasizeError(f"--jobs is {jobs}, expected at least 1")
    start = time.monotonic()
    outcomes: dict[str, Outcome] = {}

    def one(run: Run) -> object:
        return after(run, run_ngspice(ngspice, run))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            run = futures[future]
            try:
                outcomes[run.name] = Outcome(run=run, result=future.result())
                state = "done"
            except PrasizeError as exc:
                outcomes[run.name] = Outcome(run=run, error=str(exc))
                state = "failed"
            progress(f"{label}: {run.name} {state} ({done} of {len(runs)}, {time.monotonic() - start:.1f} s)")
    return [outcomes[run.name] for run in runs]


def run_pool(ngspice: str, runs: list[Run], jobs: int, after: Callable[[Run, Path], object],
             progress: Callable[[str], None] = print, label: str = "prasize") -> list[object]:
    """Run every deck as run_each does; any failure stops with every failure's message, each naming its log."""
    outcomes = run_each(ngspice, runs, jobs, after, progress, label)
    errors = [outcome.error for outcome in outcomes if outcome.error is not None]
    if errors:
        raise PrasizeError("; ".join(errors))
    return [outcome.result for outcome in outcomes]


def default_jobs() -> int:
    """The cores this process may run on."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def parse_results(text: str, log: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The 'name = number' lines between 'results begin' and 'results end', each name once.

    Lines outside the block are ngspice's own; inside it every line must parse.
    """
    lines = text.splitlines()
    try:
        start = lines.index("results begin")
        end = lines.index("results end", start)
    except ValueError:
        raise PrasizeError(f"{log}: no 'results begin' ... 'results end' block; the run did not finish") from None
    values: dict[str, float] = {}
    for line in lines[start + 1:end]:
        match = _RESULT_RE.match(line.strip())
        if not match:
            raise PrasizeError(f"{log}: unparsed line in results: {line!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise PrasizeError(f"{log}: unparsed line in results: {line!r}") from None
        if not math.isfinite(value):
            raise PrasizeError(f"{log}: '{name}' is {raw}, not a finite number")
        if name not in names:
            raise PrasizeError(f"{log}: unexpected name '{name}' in results")
        if name in values:
            raise PrasizeError(f"{log}: '{name}' printed twice in results")
        values[name] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise PrasizeError(f"{log}: missing line(s) in results: {', '.join(missing)}")
    return values


def _library_section(path: Path, name: str, seen: tuple[tuple[Path, str], ...] = ()) -> list[str]:
    """The cards of one section of a model library, with whole paths, and the sections that it calls written out."""
    if (path, name) in seen:
        raise PrasizeError(f"{path}: section '{name}' calls itself")
    try:
        text = path.read_text()
    except OSError as exc:
        raise PrasizeError(f"{path}: cannot read model library: {exc}") from None
    match = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*\.endl\b", text, re.S | re.M | re.I)
    if match is None:
        raise PrasizeError(f"{path}: no section '{name}'")
    cards = []
    for line in match[1].splitlines():
        card = line.strip()
        if not card or card.startswith("*"):
            continue
        words = [word.strip("\"'") for word in card.split()]
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3:
            cards += _library_section(path.parent / words[1], words[2], seen + ((path, name),))
        elif keyword == ".include" and len(words) == 2:
            cards.append(f'.include "{path.parent / words[1]}"')
        elif keyword.startswith(".") and keyword not in (".lib", ".include"):
            cards.append(card)
        else:
            raise PrasizeError(f"{path}: section '{name}': unparsed line {line!r}")
    return cards


def model_lines(kit: dict, process: str, res: str = "typ", cap: str = "typ") -> list[str]:
    """The lines that load the kit's models at a process corner and a resistor and capacitor corner."""
    where = kit.get("_path", f"kit {kit.get('name')!r}")
    sections = kit.get("model_sections")
    if "model_lib" not in kit or not isinstance(sections, dict):
        raise PrasizeError(f"{where}: missing key 'model_lib' or 'model_sections'")
    section = sections.get(process)
    if not isinstance(section, str):
        raise PrasizeError(f"{where}: key 'model_sections' has no section for process '{process}'")
    for part, value in (("res", res), ("cap", cap)):
        if not re.fullmatch(r"[a-z]+", value):
            raise PrasizeError(f"{where}: {part} corner {value!r} is not a corner name")
    library = Path(model_library(kit))
    cards = _library_section(library, section)
    if res == "typ" and cap == "typ":
        return [f'.lib "{library}" {section}']

    # The kit's libraries pair the passive corners with typical transistors only, so swap them into the section.
    text = "\n".join(cards)
    if "res_nom" not in text:
        raise PrasizeError(f"{where}: kit {kit.get('name')}: res and cap corners other than typ are not supported "
                           f"yet; section '{section}' of {library} names no res_nom to replace, so the kit's "
                           f"passive corners go by other names")
    rescap = f"res_{'typical' if res == 'typ' else res}__cap_{'typical' if cap == 'typ' else cap}"
    text = text.replace("res_nom", f"res_{'nom' if res == 'typ' else res}")
    text = text.replace("cap_nom", f"cap_{'nom' if cap == 'typ' else cap}")
    text = text.replace("res_typical__cap_typical", rescap)
    lines = text.split("\n")

    # Check the swapped files
    for line in lines:
        if line.lower().startswith(".include") and not Path(line.split(None, 1)[1].strip("\"'")).is_file():
            raise PrasizeError(f"{where}: section '{section}' at res {res}, cap {cap} includes {line.split(None, 1)[1]}, "
                               f"no such file; the kit has no such passive corner")
    return lines
