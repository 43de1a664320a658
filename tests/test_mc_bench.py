"""Mismatch sample bench against circuits with known answers"""

import shutil
import subprocess
from pathlib import Path

import pytest
import stand_in

from prasize.bench import mc
from prasize.bench.render import render_benches
from prasize.bench.run import compose
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "mc"
AMPLIFIER = CASES / "amplifier.spice"
NO_SOLUTION = CASES / "no_solution.spice"


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


def post_figure(folder: Path) -> float:
    lines = mc.post(folder, write_sizes(folder))
    print("\n".join(lines))
    name, value = lines[0].split(" = ")
    assert name == "vout_v" and len(lines) == 1
    return float(value)


def amplifier_vout(values: dict[str, float], load_a: float) -> float:
    """VOUT of the amplifier stand-in, by hand."""
    total = values["r_top"] + values["r_bottom"]
    beta = values["r_bottom"] / total
    vref_v = stand_in.SIZES["vref_v"]
    return (values["gain"] * vref_v - values["r_out"] * load_a) / (1 + values["gain"] * beta + values["r_out"] / total)


def run_failing(folder: Path, case: Path) -> subprocess.CompletedProcess:
    """Run the mc deck on a stand-in that ngspice cannot solve."""
    print(f"mc bench on {case.name}")
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not on PATH"
    deck = compose(render_benches(stand_in.KIT, stand_in.SIZES)["mc"], [], [case], {"vdd": "3.3"})
    (folder / "mc.sp").write_text(deck)
    return subprocess.run([ngspice, "-b", "mc.sp"], cwd=folder, capture_output=True, text=True)


# ---- known answers -----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", ["2.3", "3.3"])
def test_amplifier(tmp_path, vdd):
    values = stand_in.case_values(AMPLIFIER)
    # The deck sets its own load, so the row's load parameter must not move VOUT
    measured = post_figure(stand_in.run_bench(tmp_path, "mc", AMPLIFIER, iload="2m", vdd=vdd))
    expected = amplifier_vout(values, mc.LOAD_A)
    print(f"amplifier, VIN {vdd} V: {measured:.6f} V against {expected:.6f} V by hand")
    assert measured == pytest.approx(expected, abs=2e-6)


def test_hand_answer_is_sharp():
    # No load, twice the load, or the ideal divider ratio must miss
    values = stand_in.case_values(AMPLIFIER)
    expected = amplifier_vout(values, mc.LOAD_A)
    ideal = stand_in.SIZES["vref_v"] * (1 + values["r_top"] / values["r_bottom"])
    wrong = [amplifier_vout(values, 0.0), amplifier_vout(values, 2 * mc.LOAD_A), ideal]
    print(f"amplifier {expected:.6f} V; unloaded {wrong[0]:.6f} V, 2 mA {wrong[1]:.6f} V, ideal {wrong[2]:.6f} V")
    for value in wrong:
        assert abs(value - expected) > 1e-3


# ---- bad runs ----------------------------------------------------------------------------------

def test_no_operating_point(tmp_path):
    # A stale figure in the folder must not survive a run whose operating point fails
    (tmp_path / mc.OPERATING_POINT).write_text("vout_v = 1.8\n")
    done = run_failing(tmp_path, NO_SOLUTION)
    print(f"ngspice exits with {done.returncode}")
    assert done.returncode != 0
    with pytest.raises(PrasizeError, match="did not converge"):
        post_figure(tmp_path)


def test_regulation_bound(tmp_path):
    path = tmp_path / mc.OPERATING_POINT
    for share in (1.0499, 0.9501):
        print(f"VOUT at {share} of nominal regulates")
        path.write_text(f"vout_v = {1.8 * share!r}\n")
        assert post_figure(tmp_path) == pytest.approx(1.8 * share, abs=1e-6)
    for share in (1.0501, 0.9499):
        print(f"VOUT at {share} of nominal does not")
        path.write_text(f"vout_v = {1.8 * share!r}\n")
        with pytest.raises(PrasizeError, match="does not regulate"):
            post_figure(tmp_path)


def test_missing_file(tmp_path):
    print("no operating point file")
    with pytest.raises(PrasizeError, match="operating point did not finish"):
        post_figure(tmp_path)


def test_garbled_file(tmp_path):
    path = tmp_path / mc.OPERATING_POINT
    for text, message in [("vout_v = nan\n", "not 'name = number'"), ("vout_v = high\n", "not 'name = number'"),
                          ("vout_v 1.8\n", "not 'name = number'"), ("", "did not converge"),
                          ("gate_v = 1.2\n", "no vout_v line")]:
        print(f"operating point: {text!r}")
        path.write_text(text)
        with pytest.raises(PrasizeError, match=message):
            post_figure(tmp_path)


# ---- deck --------------------------------------------------------------------------------------

def test_deck_sets_its_own_load():
    deck = render_benches(stand_in.KIT, stand_in.SIZES)["mc"]
    print("mc: {vdd}, a 1 mA load of its own, no {iload} and no seed")
    assert deck.startswith("* ")
    assert "templates/mc.sp.j2; do not edit." in deck.splitlines()[1]
    assert "VSUP VIN 0 {vdd}\n" in deck
    assert "ILOAD VOUT 0 0.001\n" in deck
    assert "{iload}" not in deck
    assert not [line for line in deck.splitlines() if "seed" in line.lower() and not line.startswith("*")]
    assert "Xdut VIN VOUT VOUT VREF IBIAS 0 ldo\n" in deck
