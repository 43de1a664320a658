"""Stand-in circuits for bench tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from prasize.bench.render import render_benches
from prasize.bench.run import compose

KIT = {"name": "sky130"}
SIZES = {"vref_v": 0.6, "ibias_ua": 1.0, "vout_v": 1.8}
_PARAM_RE = re.compile(r"(\w+)\s*=\s*(\S+)")
_SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def case_values(path: Path) -> dict[str, float]:
    """The .param values of a stand-in, as numbers; a value this reader cannot parse fails."""
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".param"):
            continue
        for key, raw in _PARAM_RE.findall(line[len(".param"):]):
            match = re.fullmatch(r"([0-9.]+)(meg|[kmunpf])?", raw)
            if match is None:
                raise ValueError(f"{path}: .param {key} = {raw} is not a plain number")
            values[key] = float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
    return values


def run_bench(folder: Path, bench: str, case: Path, iload: str = "0", vdd: str = "3.3") -> Path:
    """Run a bench deck on a stand-in in its own folder; ngspice missing or failing fails the test."""
    print(f"{bench} bench on {case.name}, VIN {vdd} V, load {iload}")
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not on PATH"
    deck = render_benches(KIT, SIZES)[bench]
    text = compose(deck, [], [case], {"vdd": vdd, "iload": iload})
    (folder / f"{bench}.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def two_pole_crossing(gain: float, tau1: float, tau2: float) -> tuple[float, float]:
    """UGF in Hz and PM in degrees of gain/((1 + s tau1)(1 + s tau2)), by hand."""
    # Solve |T|^2 = 1 as a quadratic in w^2
    a = tau1 ** 2 * tau2 ** 2
    b = tau1 ** 2 + tau2 ** 2
    c = 1 - gain ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(w * tau1)) - math.degrees(math.atan(w * tau2))
    return w / (2 * math.pi), pm


def failing_ngspice(tmp_path: Path, monkeypatch) -> None:
    """An ngspice first on PATH that fails every run at once, so that a command goes straight to its page."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho stand-in ngspice\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


def page_run(tmp_path: Path, capsys, command: str, doc: str | None, run) -> tuple[str, Path, Path]:
    """Run a page command whose every run fails; return what it printed, the page's folder and the other one."""
    build = tmp_path / "build"
    argv = [command, "--kit", "sky130", "--jobs", "3", "--build", str(build)]
    if doc is not None:
        argv += ["--doc", str(tmp_path / doc)]
    assert run(argv) == 1
    printed = capsys.readouterr()
    folder = tmp_path / doc if doc is not None else build / "sky130"
    other = build / "sky130" if doc is not None else tmp_path / "doc"
    print(f"prasize {' '.join(argv)}: every run failed, page under {folder}")
    return printed, folder, other


def post_script_names(capsys, bench: str, folder: Path, sizes: Path) -> list[str]:
    """Run `prasize post BENCH` on a run folder; return the names of the figures it printed."""
    from prasize.cli import main

    capsys.readouterr()
    assert main(["post", bench, "--kit", "sky130", "--dir", str(folder), "--sizes", str(sizes)]) == 0
    out = capsys.readouterr().out
    print(out)
    return [line.split(" = ")[0] for line in out.splitlines()]
