"""Confirm: its inputs, its tables and its failures"""

import argparse
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize import spice
from prasize.bench import confirm, loop, psrr
from prasize.bench.bode import Curve, draw
from prasize.cli import main
from prasize.errors import PrasizeError
from prasize.limits import Corner, read_limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo_sky130.limits.toml"
TT = Corner(name="tt", process="tt", temp=27.0)
SS = Corner(name="ss_hot", process="ss", temp=125.0, res="high", cap="high")
PREDICTED = {"ugf_hz": 1.75e5, "z1_hz": 2.3e5, "pm_deg": 65.1}


def point(corner: Corner = TT, vin_v: float = 2.0, iload: str = "0", iload_a: float = 0.0) -> confirm.Point:
    return confirm.Point(corner, vin_v, iload, iload_a)


def project_copy(tmp_path: Path) -> Path:
    """The inputs confirm reads, copied under tmp_path."""
    for part in ("signoff/ldo_sky130.limits.toml", "netlist/sky130", "benches/sky130"):
        source, target = ROOT / part, tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return tmp_path


def run_confirm(root: Path):
    print(f"confirm on the inputs under {root}")
    return confirm.confirm("sky130", 1, root / "build", root / "doc", root=root)


# ---- points from the limits file ----------------------------------------------------------------

def test_points_come_from_the_loop_rows():
    limits = read_limits(LIMITS)
    pairs = confirm.row_points(limits, LIMITS, confirm.LOOP_ROWS)
    print(pairs)
    assert [load for load, _, _ in pairs] == ["0", "0", "10u", "10u", "100u", "100u", "2m", "2m"]
    assert {vin for _, _, vin in pairs} == {2.0, 3.6}
    ends = confirm.row_points(limits, LIMITS, confirm.END_ROWS)
    assert [(load, amps) for load, amps, _ in ends] == [("0", 0.0), ("0", 0.0), ("2m", 2e-3), ("2m", 2e-3)]
    ordered = confirm.points([TT, SS], ends)
    assert [p.label for p in ordered[:4]] == ["tt, VIN 2 V, 0 A", "tt, VIN 2 V, 2 mA", "tt, VIN 3.6 V, 0 A",
                                              "tt, VIN 3.6 V, 2 mA"]
    assert ordered[4].corner is SS


def test_missing_or_garbled_loop_row():
    limits = read_limits(LIMITS)
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "pm_10ua"]
    with pytest.raises(PrasizeError, match=r"ldo_sky130.limits.toml: key 'spec.pm_10ua'"):
        confirm.row_points(limits, LIMITS, confirm.LOOP_ROWS)
    limits = read_limits(LIMITS)
    next(row for row in limits["spec"] if row["name"] == "pm_2ma")["at"]["vdd"] = ["high"]
    with pytest.raises(PrasizeError, match=r"key 'spec.pm_2ma.at.vdd'"):
        confirm.row_points(limits, LIMITS, confirm.LOOP_ROWS)
    limits = read_limits(LIMITS)
    next(row for row in limits["spec"] if row["name"] == "pm_0ua")["at"]["iload"] = ["none"]
    with pytest.raises(PrasizeError, match=r"key 'spec.pm_0ua.at.iload'"):
        confirm.row_points(limits, LIMITS, confirm.LOOP_ROWS)


# ---- inputs that stop confirm before it runs ----------------------------------------------------

def test_missing_predictions_file(tmp_path):
    root = project_copy(tmp_path)
    (root / "netlist" / "sky130" / "predictions.csv").unlink()
    with pytest.raises(PrasizeError, match=r"netlist/sky130/predictions.csv: predictions not found"):
        run_confirm(root)
    assert not (root / "doc").exists()


def test_missing_corner_in_predictions(tmp_path):
    root = project_copy(tmp_path)
    path = root / "netlist" / "sky130" / "predictions.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("fs_cold,")))
    with pytest.raises(PrasizeError, match=r"predictions.csv: no prediction at corner fs_cold, VIN 2 V, load 0 A"):
        run_confirm(root)


def test_missing_predicted_margin(tmp_path):
    root = project_copy(tmp_path)
    path = root / "netlist" / "sky130" / "predictions.csv"
    path.write_text(path.read_text().replace(",pm_deg", ",pm"))
    with pytest.raises(PrasizeError, match=r"predictions.csv: no column pm_deg"):
        run_confirm(root)


def test_missing_predicted_rejection(tmp_path):
    root = project_copy(tmp_path)
    path = root / "netlist" / "sky130" / "predictions.csv"
    path.write_text(path.read_text().replace(",psrr_100k_db", ",psrr_db"))
    with pytest.raises(PrasizeError, match=r"netlist/sky130/predictions.csv: key 'psrr_100k_db': no such column"):
        run_confirm(root)
    assert not (root / "doc").exists()


@pytest.mark.parametrize("garbled", ["x", "", "nan", "inf"])
def test_garbled_predicted_rejection(tmp_path, garbled):
    root = project_copy(tmp_path)
    path = root / "netlist" / "sky130" / "predictions.csv"
    lines = path.read_text().splitlines(keepends=True)
    at = next(k for k, line in enumerate(lines) if line.startswith("sf_hot,3.6,0.002,"))
    lines[at] = lines[at].rstrip("\n").rsplit(",", 1)[0] + f",{garbled}\n"
    path.write_text("".join(lines))
    with pytest.raises(PrasizeError, match=rf"netlist/sky130/predictions.csv: key 'psrr_100k_db' at corner sf_hot, "
                                           rf"VIN 3.6 V, load 0.002 A is '{garbled}', not a number"):
        run_confirm(root)
    assert not (root / "doc").exists()


def test_predicted_rejection_in_a_short_row(tmp_path):
    rows = [{"corner": "tt", "vin_v": "2.3", "iload_a": "0", "psrr_100k_db": None}]
    with pytest.raises(PrasizeError, match=r"p.csv: key 'psrr_100k_db' at corner tt, VIN 2.3 V, load 0 A is None"):
        confirm.predicted_rejection(rows, point(vin_v=2.3), Path("p.csv"))


def test_predicted_rejection_may_be_zero_or_negative():
    rows = [{"corner": "tt", "vin_v": "2.3", "iload_a": "0", "psrr_100k_db": "0.00"},
            {"corner": "tt", "vin_v": "3.6", "iload_a": "0", "psrr_100k_db": "-1.25"}]
    assert confirm.predicted_rejection(rows, point(vin_v=2.3), Path("p.csv")) == 0.0
    assert confirm.predicted_rejection(rows, point(vin_v=3.6), Path("p.csv")) == -1.25


def test_missing_corner_in_limits(tmp_path):
    root = project_copy(tmp_path)
    path = root / "signoff" / "ldo_sky130.limits.toml"
    path.write_text(path.read_text().replace("[[corner]]", "[[corners]]"))
    with pytest.raises(PrasizeError, match=r"ldo_sky130.limits.toml: key 'corner'"):
        run_confirm(root)


def test_missing_netlist(tmp_path):
    root = project_copy(tmp_path)
    (root / "netlist" / "sky130" / "ldo_ctrl.spice").unlink()
    with pytest.raises(PrasizeError, match=r"netlist/sky130/ldo_ctrl.spice: netlist not found"):
        run_confirm(root)


def test_missing_deck(tmp_path):
    root = project_copy(tmp_path)
    (root / "benches" / "sky130" / "replica_loop.sp").unlink()
    with pytest.raises(PrasizeError, match=r"benches/sky130/replica_loop.sp: bench deck not found"):
        run_confirm(root)


# ---- a run folder that cannot be read -----------------------------------------------------------

def test_garbled_run_folder(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Simulation executed from .control section\n")
    (tmp_path / loop.OPERATING_POINT).write_text("vout_v = 1.8\n")
    (tmp_path / loop.VOLTAGE_RUN).write_text(" frequency v(vout) v(vout) v(sense) v(sense)\n 1 x 0 1 0\n")
    with pytest.raises(PrasizeError, match=r"loop_v.txt: line 2 is not numbers"):
        confirm.read_loop(tmp_path, log, 1.8)
    (tmp_path / loop.OPERATING_POINT).write_text("vout_v = 3.2\n")
    with pytest.raises(PrasizeError, match=r"does not regulate: VOUT = 3.2 V"):
        confirm.read_loop(tmp_path, log, 1.8)


def test_ngspice_error_in_log(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * run\nError: no such vector v(xdut.gate)\n")
    with pytest.raises(PrasizeError, match=r"ngspice.log: line 2: Error: no such vector"):
        confirm.read_loop(tmp_path, log, 1.8)
    log.write_text("Circuit: * run\nop simulation(s) aborted\n")
    with pytest.raises(PrasizeError, match=r"ngspice.log: line 2: op simulation\(s\) aborted"):
        confirm.read_replica(tmp_path, log, 1.8, 0.6)
    with pytest.raises(PrasizeError, match=r"ngspice.log: line 2: op simulation\(s\) aborted"):
        confirm.read_supply(tmp_path, log, 1.8)


def test_garbled_supply_folder(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Simulation executed from .control section\n")
    (tmp_path / psrr.OPERATING_POINT).write_text("vout_v = 1.8\n")
    (tmp_path / psrr.SWEEP).write_text(" frequency v(vout) v(vout) v(vin) v(vin)\n 1 x 0 1 0\n")
    with pytest.raises(PrasizeError, match=r"psrr_ac.txt: line 2 is not numbers"):
        confirm.read_supply(tmp_path, log, 1.8)
    (tmp_path / psrr.OPERATING_POINT).write_text("vout_v = 0.4\n")
    with pytest.raises(PrasizeError, match=r"does not regulate: VOUT = 0.4 V"):
        confirm.read_supply(tmp_path, log, 1.8)


def test_supply_figure_as_the_post_script_takes_it(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Simulation executed from .control section\n")
    (tmp_path / psrr.OPERATING_POINT).write_text("vout_v = 1.8\n")
    frequency = np.logspace(1, 7, 121)
    # VOUT/VIN of 0.25 at every frequency is 12.04 dB of rejection
    rows = "\n".join(f" {f:.12e} 0.25 0 1 0" for f in frequency)
    (tmp_path / psrr.SWEEP).write_text(f" frequency v(vout) v(vout) v(vin) v(vin)\n{rows}\n")
    (tmp_path / "sizes.json").write_text('{"vout_v": 1.8}')
    figure_db = confirm.read_supply(tmp_path, log, 1.8)
    assert figure_db == pytest.approx(-20 * math.log10(0.25), abs=1e-12)
    assert psrr.post(tmp_path, tmp_path / "sizes.json") == [f"psrr_100k_db = {figure_db:.3f}"]


def test_every_run_keeps_its_outcome(tmp_path):
    # A stand-in for ngspice that fails on one deck
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ncase \"$2\" in bad*) exit 3;; esac\n")
    fake.chmod(0o755)
    runs = []
    for name in ("good.sp", "bad.sp", "unread.sp"):
        folder = tmp_path / name.split(".")[0]
        folder.mkdir()
        runs.append(spice.Run(name=folder.name, folder=folder, deck=name))

    def after(run, log):
        if run.name == "unread":
            raise PrasizeError(f"{run.folder}: garbled")
        return run.name

    outcomes = spice.run_each(str(fake), runs, 2, after, label="test")
    assert [o.result for o in outcomes] == ["good", None, None]
    assert "exited with status 3" in outcomes[1].error and "garbled" in outcomes[2].error
    with pytest.raises(PrasizeError, match="exited with status 3.*garbled"):
        spice.run_pool(str(fake), runs, 2, after, label="test")


# ---- tables and the page ------------------------------------------------------------------------

def rows_with_a_failure(tmp_path: Path):
    good = confirm.LoopRow(point(), PREDICTED, tmp_path / "good",
                           figures=loop.LoopFigures(pm_deg=75.8, ugf_hz=2.05e5, z1_hz=-2.35e5, z1_residue=0.001))
    failed = confirm.LoopRow(point(SS, 3.6, "2m", 2e-3), PREDICTED, tmp_path / "failed",
                             error="build/x/loop_op.txt: operating point does not regulate")
    replica_good = confirm.ReplicaRow(point(), tmp_path / "r1", crossing=loop.Crossing(ugf_hz=2.5e6, pm_deg=49.8))
    replica_failed = confirm.ReplicaRow(point(SS, 3.6, "2m", 2e-3), tmp_path / "r2",
                                        error="build/y/replica_v.txt: not written; the AC run did not finish")
    supply_good = confirm.SupplyRow(point(vin_v=2.3), 9.71, tmp_path / "s1", measured_db=9.265)
    supply_failed = confirm.SupplyRow(point(SS, 3.6, "2m", 2e-3), 7.40, tmp_path / "s2",
                                      error="build/z/psrr_op.txt: no vout_v line")
    return [good, failed], [replica_good, replica_failed], [supply_good, supply_failed]


def test_table_with_a_failed_run(tmp_path):
    loop_rows, replica_rows, supply_rows = rows_with_a_failure(tmp_path)
    table = confirm.loop_table(loop_rows)
    print("\n".join(table))
    good, failed = table[2], table[3]
    assert good == ("| tt | 2 V | 0 A | 175 kHz | 205 kHz | 0.85 | 230 kHz | -235 kHz | -0.98 | 65.1 deg "
                    "| 75.8 deg |")
    cells = [cell.strip() for cell in failed.strip("|").split("|")]
    assert cells[:3] == ["ss_hot", "3.6 V", "2 mA"]
    assert [cells[k] for k in (4, 5, 7, 8, 10)] == ["failed"] * 5
    assert not any(cell.startswith("0") for cell in cells[3:])

    least = confirm.replica_least(replica_rows)
    assert least[2] == "| tt | 49.8 deg | VIN 2 V, 0 A | 2.5 MHz | 0 |"
    assert least[3] == "| ss_hot | failed |  |  | 1 |"
    assert confirm.replica_table(replica_rows)[3] == "| ss_hot | 3.6 V | 2 mA | failed | failed |"

    supply = confirm.supply_table(supply_rows)
    print("\n".join(supply))
    assert supply[0] == "| corner | VIN | load | PSRR predicted | PSRR ngspice | difference |"
    assert supply[2] == "| tt | 2.3 V | 0 A | 9.71 dB | 9.27 dB | +0.45 dB |"
    assert supply[3] == "| ss_hot | 3.6 V | 2 mA | 7.40 dB | failed | failed |"


def test_difference_keeps_its_sign(tmp_path):
    above = confirm.SupplyRow(point(), 9.0, tmp_path, measured_db=8.5)
    below = confirm.SupplyRow(point(), 8.5, tmp_path, measured_db=9.0)
    assert confirm.supply_table([above, below])[2:] == ["| tt | 2 V | 0 A | 9.00 dB | 8.50 dB | +0.50 dB |",
                                                       "| tt | 2 V | 0 A | 8.50 dB | 9.00 dB | -0.50 dB |"]


def test_page_names_its_command_and_failures(tmp_path):
    loop_rows, replica_rows, supply_rows = rows_with_a_failure(tmp_path)
    text = confirm.page_text("sky130", "commit 1234567", Path("signoff/ldo_sky130.limits.toml"),
                             Path("netlist/sky130/predictions.csv"), loop_rows, replica_rows, supply_rows,
                             [("tt", "confirm/sky130_loop_tt.png")])
    lines = text.splitlines()
    assert lines[0] == "# Loop confirmation on sky130"
    assert lines[2].startswith("Generated by `prasize confirm --kit sky130` on commit 1234567; do not edit.")
    assert "3 of 6 runs failed." in text
    assert "- loop.sp, ss_hot, VIN 3.6 V, 2 mA: build/x/loop_op.txt: operating point does not regulate" in text
    assert "- replica_loop.sp, ss_hot, VIN 3.6 V, 2 mA: build/y/replica_v.txt" in text
    assert "- psrr.sp, ss_hot, VIN 3.6 V, 2 mA: build/z/psrr_op.txt: no vout_v line" in text
    assert "| tt | 2.3 V | 0 A | 9.71 dB | 9.27 dB | +0.45 dB |" in text
    assert "| benches/sky130/psrr.sp | main loop, closed | VIN driven | 0 A and 2 mA | 2 |" in text
    assert "![Loop gain at tt](confirm/sky130_loop_tt.png)" in text


def test_failed_runs_make_confirm_exit_non_zero(tmp_path, monkeypatch):
    loop_rows, replica_rows, supply_rows = rows_with_a_failure(tmp_path)
    monkeypatch.setattr(confirm, "confirm",
                        lambda *args, **kwargs: (loop_rows, replica_rows, supply_rows, tmp_path / "page.md"))
    args = argparse.Namespace(kit="sky130", jobs=1, build=str(tmp_path), doc=str(tmp_path))
    with pytest.raises(PrasizeError, match=r"3 of 6 runs failed; .*page.md lists them"):
        confirm.main_cli(args)
    # A failed psrr run alone fails the command too
    monkeypatch.setattr(confirm, "confirm",
                        lambda *args, **kwargs: (loop_rows[:1], replica_rows[:1], supply_rows, tmp_path / "page.md"))
    with pytest.raises(PrasizeError, match=r"1 of 4 runs failed"):
        confirm.main_cli(args)
    monkeypatch.setattr(confirm, "confirm",
                        lambda *args, **kwargs: (loop_rows[:1], replica_rows[:1], supply_rows[:1], tmp_path))
    confirm.main_cli(args)
    with pytest.raises(PrasizeError, match="--jobs is 0"):
        confirm.main_cli(argparse.Namespace(kit="sky130", jobs=0, build=".", doc="."))


def test_units():
    assert confirm.hertz(999.7e3) == "1 MHz"
    assert confirm.hertz(-2.35e5) == "-235 kHz"
    assert confirm.hertz(12.0) == "12 Hz"
    assert confirm.amperes(0.0) == "0 A"
    assert confirm.amperes(1e-5) == "10 uA"
    assert confirm.amperes(2e-3) == "2 mA"


def test_bode_names_a_failed_run(tmp_path):
    frequency = np.logspace(0, 9, 181)
    gain = 1e4 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 1e6))
    target = tmp_path / "bode.png"
    draw([Curve("VIN 2 V, 0 A", frequency, gain), Curve("VIN 2 V, 2 mA", error="failed")], "title",
         "Generated by a test", target)
    assert target.stat().st_size > 10_000


# ---- where the page goes ------------------------------------------------------------------------

@pytest.mark.parametrize("doc", [None, "doc"])
def test_page_goes_under_build_unless_doc_is_given(tmp_path, monkeypatch, capsys, doc):
    stand_in.failing_ngspice(tmp_path, monkeypatch)
    monkeypatch.chdir(ROOT)
    printed, folder, other = stand_in.page_run(tmp_path, capsys, "confirm", doc, main)
    page = folder / "confirm_sky130.md"
    assert f"prasize confirm: wrote {page}\n" in printed.out
    assert f"prasize confirm: wrote {folder / 'confirm' / 'sky130_loop_tt.png'}\n" in printed.out
    assert "80 of 80 runs failed" in page.read_text() and "80 of 80 runs failed" in printed.err
    assert sorted(path.name for path in (folder / "confirm").iterdir()) == [
        f"sky130_loop_{name}.png" for name in ("ff_cold", "fs_cold", "sf_hot", "ss_hot", "tt")]
    assert not (other / "confirm_sky130.md").exists() and not (other / "confirm").exists()
