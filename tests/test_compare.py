"""Compare: its points, its tables, its plot and its failures"""

import argparse
import math
import shutil
from pathlib import Path

import pytest
import stand_in

from prasize.bench import compare, loop, loop_fixed
from prasize.bench.confirm import Point
from prasize.cli import main
from prasize.errors import PrasizeError
from prasize.limits import Corner, read_limits
from prasize.views.render import CELLS

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo_sky130.limits.toml"
CASES = Path(__file__).resolve().parent / "cases"
TT = Corner(name="tt", process="tt", temp=27.0)
SS = Corner(name="ss_hot", process="ss", temp=125.0, res="high", cap="high")


def point(corner: Corner = TT, vin_v: float = 3.6, iload: str = "2m", iload_a: float = 2e-3) -> Point:
    return Point(corner, vin_v, iload, iload_a)


def measured(design: compare.Design, at: Point, pm_deg: float, ugf_hz: float = 2e5) -> compare.Result:
    return compare.Result(design, at, Path("build") / design.name / at.folder_name,
                          crossing=loop.Crossing(ugf_hz=ugf_hz, pm_deg=pm_deg))


def failed(design: compare.Design, at: Point, message: str) -> compare.Result:
    return compare.Result(design, at, Path("build") / design.name / at.folder_name, error=message)


def two_corners(fixed_tt: float, fixed_ss: float) -> list[compare.Result]:
    """Both designs at tt and ss_hot, VIN 3.6 V, 2 mA."""
    return [measured(compare.VARIABLE, point(TT), 89.0), measured(compare.VARIABLE, point(SS), 88.0),
            measured(compare.FIXED, point(TT), fixed_tt), measured(compare.FIXED, point(SS), fixed_ss)]


def cells(line: str) -> list[str]:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# ---- points and rows from the limits file -------------------------------------------------------

def test_points_come_from_the_fixed_rows():
    limits = read_limits(LIMITS)
    pairs = compare.compare_pairs(limits, LIMITS)
    print(pairs)
    assert [load for load, _, _ in pairs] == ["0", "0", "10u", "10u", "100u", "100u", "1m", "1m", "2m", "2m"]
    assert {vin for _, _, vin in pairs} == {2.0, 3.6}
    rows = compare.fixed_rows(limits, LIMITS)
    assert [row.name for row in rows] == list(compare.FIXED_ROWS)
    assert all(row.min_deg == 45 for row in rows)
    assert rows[3].pairs == {(2e-3, 2.0), (2e-3, 3.6)}


def test_missing_or_garbled_fixed_row():
    limits = read_limits(LIMITS)
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "fixed_pm_100ua"]
    with pytest.raises(PrasizeError, match=r"key 'spec.fixed_pm_100ua'"):
        compare.compare_pairs(limits, LIMITS)
    limits = read_limits(LIMITS)
    next(row for row in limits["spec"] if row["name"] == "fixed_pm_2ma")["min"] = "high"
    with pytest.raises(PrasizeError, match=r"key 'spec.fixed_pm_2ma.min' is 'high'"):
        compare.fixed_rows(limits, LIMITS)


# ---- the worst of several runs ------------------------------------------------------------------

@pytest.mark.parametrize("fixed_tt, fixed_ss, worst", [(42.8, 51.4, "tt"), (51.4, 42.8, "ss_hot")])
def test_least_picks_the_worst_in_both_orders(fixed_tt, fixed_ss, worst):
    results = two_corners(fixed_tt, fixed_ss)
    for order in (results, results[::-1]):
        found = compare.least([result for result in order if result.design == compare.FIXED])
        assert found.point.corner.name == worst and found.crossing.pm_deg == 42.8

    table = compare.load_table(results)
    print("\n".join(table))
    assert cells(table[2]) == ["2 mA", "88.0 deg", "ss_hot, VIN 3.6 V", "42.8 deg", f"{worst}, VIN 3.6 V",
                               "+45.2 deg", "0"]
    rows = compare.row_table(results, [compare.Row("fixed_pm_2ma", 45.0, frozenset({(2e-3, 3.6)}))])
    print("\n".join(rows))
    assert cells(rows[2]) == ["fixed_pm_2ma", "at least 45 deg", "42.8 deg", f"{worst}, VIN 3.6 V, 2 mA",
                              "1 of 2", "no"]


def test_least_skips_failed_runs():
    results = [failed(compare.FIXED, point(TT), "no crossing"), measured(compare.FIXED, point(SS), 60.0)]
    assert compare.least(results).point.corner.name == "ss_hot"
    assert compare.least(results[:1]) is None


def test_lead_counts_each_design():
    results = two_corners(95.0, 42.8)
    table = compare.lead_table(results)
    print("\n".join(table))
    assert cells(table[2]) == ["variable R_C", "1 of 2", "45.2 deg", "ss_hot, VIN 3.6 V, 2 mA"]
    assert cells(table[3]) == ["fixed R_C", "1 of 2", "6.0 deg", "tt, VIN 3.6 V, 2 mA"]
    assert cells(table[4]) == ["neither", "0 of 2", "", ""]


def test_lead_counts_close_margins_as_even():
    results = two_corners(89.0 - compare.EVEN_DEG * 0.99, 88.0 + compare.EVEN_DEG)
    table = compare.lead_table(results)
    print("\n".join(table))
    assert cells(table[2]) == ["variable R_C", "0 of 2", "", ""]
    assert cells(table[3])[:2] == ["fixed R_C", "1 of 2"]
    assert cells(table[4]) == ["neither", "1 of 2", "", ""]


def test_met_row():
    results = two_corners(50.0, 60.0)
    rows = compare.row_table(results, [compare.Row("fixed_pm_2ma", 45.0, frozenset({(2e-3, 3.6)}))])
    assert cells(rows[2])[-2:] == ["0 of 2", "yes"]


# ---- a failed run -------------------------------------------------------------------------------

def results_with_a_failure() -> list[compare.Result]:
    message = "build/compare/sky130/fixed/ss_hot_vin_3.6_iload_2m: operating point does not regulate"
    return [measured(compare.VARIABLE, point(TT), 89.4), measured(compare.VARIABLE, point(SS), 89.9),
            measured(compare.FIXED, point(TT), 45.7, 6.71e6), failed(compare.FIXED, point(SS), message)]


def test_failed_run_shows_its_message_and_no_number():
    results = results_with_a_failure()
    table = compare.run_table(results)
    print("\n".join(table))
    assert cells(table[2]) == ["tt", "3.6 V", "2 mA", "89.4 deg", "45.7 deg", "+43.7 deg", "200 kHz",
                               "6.71 MHz"]
    assert cells(table[3]) == ["ss_hot", "3.6 V", "2 mA", "89.9 deg", "failed, note 1", "failed", "200 kHz",
                               "failed"]
    assert compare.notes(results) == ["1. loop_fixed.sp, ss_hot, VIN 3.6 V, 2 mA: build/compare/sky130/fixed/"
                                      "ss_hot_vin_3.6_iload_2m: operating point does not regulate"]

    rows = compare.row_table(results, [compare.Row("fixed_pm_2ma", 45.0, frozenset({(2e-3, 3.6)}))])
    assert cells(rows[2]) == ["fixed_pm_2ma", "at least 45 deg", "45.7 deg", "tt, VIN 3.6 V, 2 mA", "1 of 2", "no"]
    assert cells(compare.load_table(results)[2])[-1] == "1"


def test_page_names_its_command_commit_and_failures():
    results = results_with_a_failure()
    rows = [compare.Row("fixed_pm_2ma", 45.0, frozenset({(2e-3, 3.6)}))]
    text = compare.page_text("sky130", "commit 1234567 with local changes to benches/sky130/loop_fixed.sp",
                             Path("signoff/ldo_sky130.limits.toml"), results, rows, "compare/pm_sky130.png")
    print(text)
    lines = text.splitlines()
    assert lines[0] == "# Variable against fixed R_C on sky130"
    assert lines[2].startswith("Generated by `prasize compare --kit sky130` on commit 1234567 with local changes "
                               "to benches/sky130/loop_fixed.sp; do not edit.")
    assert "1 of 4 runs failed." in text
    assert "1. loop_fixed.sp, ss_hot, VIN 3.6 V, 2 mA: build/compare/sky130/fixed/" in text
    assert "![Phase margin against load, both designs](compare/pm_sky130.png)" in text
    assert "nan" not in text


def test_difference_that_rounds_to_nothing_has_no_sign():
    assert compare.signed_degrees(-0.04) == "+0.0 deg"
    assert compare.signed_degrees(-0.06) == "-0.1 deg"


# ---- garbled input ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble, message", [
    (lambda result: setattr(result, "crossing", loop.Crossing(ugf_hz=2e5, pm_deg=math.nan)), "garbled crossing"),
    (lambda result: setattr(result, "crossing", None), "neither a crossing"),
    (lambda result: setattr(result, "error", "late message"), "both a crossing"),
])
def test_writers_refuse_a_garbled_result(tmp_path, garble, message):
    results = two_corners(50.0, 60.0)
    garble(results[3])
    rows = [compare.Row("fixed_pm_2ma", 45.0, frozenset({(2e-3, 3.6)}))]
    with pytest.raises(PrasizeError, match=message):
        compare.page_text("sky130", "commit 1234567", Path("limits.toml"), results, rows, "pm.png")
    with pytest.raises(PrasizeError, match=message):
        compare.draw(results, 45.0, "title", "Generated by a test", tmp_path / "pm.png")
    assert not (tmp_path / "pm.png").exists()


def test_unpaired_runs_are_refused():
    results = two_corners(50.0, 60.0)
    with pytest.raises(PrasizeError, match="the fixed design has no run there"):
        compare.run_table(results[:3])
    with pytest.raises(PrasizeError, match="the variable design has none"):
        compare.run_table(results[1:])


def test_garbled_run_folder(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Simulation executed from .control section\n")
    (tmp_path / loop_fixed.OPERATING_POINT).write_text("vout_v = 1.8\ngate_v = 1.2\n")
    (tmp_path / loop_fixed.VOLTAGE_RUN).write_text(" frequency v(vout) v(vout) v(sense) v(sense)\n 1 x 0 1 0\n")
    with pytest.raises(PrasizeError, match=r"loop_fixed_v.txt: line 2 is not numbers"):
        compare.read_run(compare.FIXED, tmp_path, log, 1.8)
    (tmp_path / loop_fixed.OPERATING_POINT).write_text("vout_v = 2.81\n")
    with pytest.raises(PrasizeError, match=r"does not regulate: VOUT = 2.81 V"):
        compare.read_run(compare.FIXED, tmp_path, log, 1.8)
    with pytest.raises(PrasizeError, match=r"loop_op.txt: not written"):
        compare.read_run(compare.VARIABLE, tmp_path, log, 1.8)
    log.write_text("Circuit: * run\nError: no such vector v(xdut.vctrl)\n")
    with pytest.raises(PrasizeError, match=r"ngspice.log: line 2: Error: no such vector"):
        compare.read_run(compare.FIXED, tmp_path, log, 1.8)


# ---- the plot -----------------------------------------------------------------------------------

def test_plot_with_a_failed_run_in_both_orders(tmp_path):
    results = results_with_a_failure()
    for name, order in (("one.png", results), ("two.png", results[::-1])):
        compare.draw(order, 45.0, "title", "Generated by a test", tmp_path / name)
        size = (tmp_path / name).stat().st_size
        print(f"plot of {len(order)} runs, one failed: {size} bytes")
        assert size > 10_000


def test_plot_is_the_same_for_the_same_runs(tmp_path):
    for name in ("one.png", "two.png"):
        compare.draw(results_with_a_failure(), 45.0, "title", "Generated by a test", tmp_path / name)
    assert (tmp_path / "one.png").read_bytes() == (tmp_path / "two.png").read_bytes()


def test_plot_differs_with_its_figures(tmp_path):
    compare.draw(two_corners(42.8, 51.4), 45.0, "title", "footer", tmp_path / "one.png")
    compare.draw(two_corners(51.4, 42.8), 45.0, "title", "footer", tmp_path / "two.png")
    assert (tmp_path / "one.png").read_bytes() != (tmp_path / "two.png").read_bytes()


# ---- the command --------------------------------------------------------------------------------

def stand_in_project(tmp_path: Path) -> Path:
    """The limits at tt only, the committed decks and sizes, and stand-ins for both designs."""
    limits = LIMITS.read_text()
    head, _, rest = limits.partition("[[corner]]")
    corner_tt, _, rest = rest.partition("[[corner]]")
    specs = rest[rest.index("[[spec]]"):]
    target = tmp_path / "signoff" / "ldo_sky130.limits.toml"
    target.parent.mkdir(parents=True)
    target.write_text(head + "[[corner]]" + corner_tt + specs)

    netlist = tmp_path / "netlist" / "sky130"
    netlist.mkdir(parents=True)
    shutil.copy(ROOT / "netlist" / "sky130" / "sizes.json", netlist)
    for cell in CELLS:
        (netlist / f"{cell}.spice").write_text(f"* {cell}: left out of the stand-in project\n")
    shutil.copy(CASES / "loop" / "two_pole.spice", netlist / "ldo.spice")
    shutil.copy(CASES / "loop_fixed" / "two_pole_reversed.spice", netlist / "ldo_fixed_rc.spice")
    (tmp_path / "benches").mkdir()
    shutil.copytree(ROOT / "benches" / "sky130", tmp_path / "benches" / "sky130")
    return tmp_path


def test_compare_on_stand_ins(tmp_path, monkeypatch):
    # The reversed stand-in fails at VIN 3.6 V, so half the fixed runs fail and the page still comes out
    root = stand_in_project(tmp_path)
    # Leave the kit's models out, as the stand-ins use none and loading them takes most of a run
    monkeypatch.setattr(compare, "corner_header", lambda kit, corner: [f".temp {corner.temp:g}"])
    print(f"compare on the stand-ins under {root}")
    results, page = compare.compare("sky130", 1, root / "build", root / "doc", root=root)
    text = page.read_text()
    print(text)
    assert (root / "doc" / "compare" / "pm_sky130.png").stat().st_size > 10_000
    assert len(results) == 20
    broken = compare.failures(results)
    assert len(broken) == 5
    assert all(result.design == compare.FIXED and result.point.vin_v == 3.6 for result in broken)
    assert all("not negative feedback" in result.error for result in broken)
    for result in results:
        if result.crossing is not None:
            assert result.crossing.pm_deg == pytest.approx(62.605, abs=2.0)
    assert "5 of 20 runs failed." in text
    assert (root / "build" / "compare" / "sky130" / "fixed" / "tt_vin_2_iload_1m" / ".spiceinit").read_text() \
        .endswith("set num_threads=1\n")


def test_failed_runs_make_compare_exit_non_zero(tmp_path, monkeypatch):
    results = results_with_a_failure()
    monkeypatch.setattr(compare, "compare", lambda *args, **kwargs: (results, tmp_path / "page.md"))
    args = argparse.Namespace(kit="sky130", jobs=1, build=str(tmp_path), doc=str(tmp_path))
    with pytest.raises(PrasizeError, match=r"1 of 4 runs failed; .*page.md lists them"):
        compare.main_cli(args)
    monkeypatch.setattr(compare, "compare", lambda *args, **kwargs: (two_corners(50.0, 60.0), tmp_path))
    compare.main_cli(args)
    with pytest.raises(PrasizeError, match="--jobs is 0"):
        compare.main_cli(argparse.Namespace(kit="sky130", jobs=0, build=".", doc="."))



@pytest.mark.parametrize("doc", [None, "doc"])
def test_page_goes_under_build_unless_doc_is_given(tmp_path, monkeypatch, capsys, doc):
    stand_in.failing_ngspice(tmp_path, monkeypatch)
    monkeypatch.chdir(ROOT)
    printed, folder, other = stand_in.page_run(tmp_path, capsys, "compare", doc, main)
    page = folder / "compare_sky130.md"
    assert f"prasize compare: wrote {page}\n" in printed.out
    assert f"prasize compare: wrote {folder / 'compare' / 'pm_sky130.png'}\n" in printed.out
    assert "100 of 100 runs failed" in page.read_text() and "100 of 100 runs failed" in printed.err
    assert not (other / "compare_sky130.md").exists() and not (other / "compare").exists()


def test_missing_deck(tmp_path):
    root = stand_in_project(tmp_path)
    (root / "benches" / "sky130" / "loop_fixed.sp").unlink()
    with pytest.raises(PrasizeError, match=r"benches/sky130/loop_fixed.sp: bench deck not found"):
        compare.compare("sky130", 1, root / "build", root / "doc", root=root)
    assert not (root / "doc").exists()
