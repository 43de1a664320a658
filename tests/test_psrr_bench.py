"""Supply-rejection bench against circuits with known answers"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import psrr
from prasize.bench.render import render_benches
from prasize.bench.run import compose
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "psrr"
DIVIDER = CASES / "divider.spice"
RC = CASES / "rc.spice"
NO_SOLUTION = CASES / "no_solution.spice"
# Bound of the known answers, dB
BOUND_DB = 0.01


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


def post_figure(folder: Path) -> float:
    lines = psrr.post(folder, write_sizes(folder))
    print("\n".join(lines))
    name, value = lines[0].split(" = ")
    assert name == "psrr_100k_db" and len(lines) == 1
    return float(value)


def divider_db(values: dict[str, float]) -> float:
    """-20 log10 of the divider's ratio, by hand."""
    return -20 * math.log10(values["r_hold"] / (values["r_in"] + values["r_hold"]))


def rc_gain(values: dict[str, float], frequency_hz):
    """v(VOUT)/v(VIN) of the RC stand-in, by hand."""
    s = 2j * math.pi * np.asarray(frequency_hz)
    tau_in = values["r_hold"] * values["c_in"]
    return s * tau_in / (1 + s * values["r_hold"] * (values["c_in"] + values["c_out"]))


def rc_db(values: dict[str, float], frequency_hz: float = psrr.FIGURE_HZ) -> float:
    return -20 * math.log10(abs(rc_gain(values, frequency_hz)))


def write_op(folder: Path, vout_v: float = 1.8) -> None:
    (folder / psrr.OPERATING_POINT).write_text(f"vout_v = {vout_v!r}\n")


def write_sweep(folder: Path, frequency, v_out, v_in=None) -> Path:
    """A sweep file as ngspice's wrdata writes complex vectors."""
    v_out = np.asarray(v_out, dtype=complex)
    v_in = np.ones_like(v_out) if v_in is None else np.asarray(v_in, dtype=complex)
    rows = "\n".join(f" {f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
                     for f, a, b in zip(frequency, v_out, v_in))
    path = folder / psrr.SWEEP
    path.write_text(f" frequency v(vout) v(vout) v(vin) v(vin)\n{rows}\n")
    return path


def deck_frequencies(points_per_decade: int = psrr.POINTS_PER_DECADE, start_hz: float = psrr.START_HZ,
                     stop_hz: float = psrr.STOP_HZ) -> np.ndarray:
    decades = math.log10(stop_hz / start_hz)
    return start_hz * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


# ---- known answers -----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, iload", [("2.3", "0"), ("3.6", "2m")])
def test_divider(tmp_path, vdd, iload):
    values = stand_in.case_values(DIVIDER)
    measured = post_figure(stand_in.run_bench(tmp_path, "psrr", DIVIDER, iload=iload, vdd=vdd))
    expected = divider_db(values)
    print(f"divider, VIN {vdd} V, load {iload}: {measured:.4f} dB against {expected:.4f} dB by hand")
    assert measured == pytest.approx(expected, abs=BOUND_DB)


@pytest.mark.parametrize("vdd, iload", [("2.3", "2m"), ("3.6", "0")])
def test_rc(tmp_path, vdd, iload):
    values = stand_in.case_values(RC)
    measured = post_figure(stand_in.run_bench(tmp_path, "psrr", RC, iload=iload, vdd=vdd))
    expected = rc_db(values)
    print(f"RC, VIN {vdd} V, load {iload}: {measured:.4f} dB against {expected:.4f} dB by hand")
    assert measured == pytest.approx(expected, abs=BOUND_DB)


def test_hand_answers_are_sharp():
    # Half or twice the ratio, the sign swapped, or the next sweep point must miss
    values = stand_in.case_values(RC)
    expected = rc_db(values)
    step = 10 ** (1 / psrr.POINTS_PER_DECADE)
    neighbours = [rc_db(values, psrr.FIGURE_HZ / step), rc_db(values, psrr.FIGURE_HZ * step)]
    print(f"RC {expected:.4f} dB; neighbouring points {neighbours[0]:.4f} and {neighbours[1]:.4f} dB; "
          f"divider {divider_db(stand_in.case_values(DIVIDER)):.4f} dB")
    for wrong in [expected + 20 * math.log10(2), expected - 20 * math.log10(2), -expected, *neighbours,
                  divider_db(stand_in.case_values(DIVIDER))]:
        assert abs(wrong - expected) > 50 * BOUND_DB


# ---- figures from arrays -----------------------------------------------------------------------

def test_interpolates_in_log_frequency(tmp_path):
    # A gain rising 20 dB a decade is a straight line in log frequency, so interpolation is exact
    frequency = 13.0 * 10 ** (np.arange(50) / 7)
    assert not np.any(np.isclose(frequency, psrr.FIGURE_HZ, rtol=1e-3))
    slope = frequency / 1e7
    found = psrr.rejection_db(frequency, slope, np.ones_like(slope), "slope")
    print(f"20 dB a decade between points: {found:.6f} dB against 40 dB")
    assert found == pytest.approx(40.0, abs=1e-9)

    # The RC stand-in's bend leaves a small error between points 7 a decade apart
    values = stand_in.case_values(RC)
    found = psrr.rejection_db(frequency, rc_gain(values, frequency), np.ones(len(frequency)), "rc")
    print(f"RC between points: {found:.4f} dB against {rc_db(values):.4f} dB by hand")
    assert found == pytest.approx(rc_db(values), abs=0.05)


def test_divides_by_vin():
    frequency = deck_frequencies()
    v_in = np.full(len(frequency), 2.0 - 1.0j)
    v_out = 0.01 * v_in
    print("v(VIN) not at 1: the figure is the ratio")
    assert psrr.rejection_db(frequency, v_out, v_in, "ratio") == pytest.approx(40.0, abs=1e-9)


def test_sweep_bound():
    print("sweeps ending just past and just short of 100 kHz")
    frequency = np.geomspace(10, psrr.FIGURE_HZ, 81)
    gain = np.full(81, 0.01 + 0j)
    assert psrr.rejection_db(frequency, gain, np.ones(81), "ends at 100 kHz") == pytest.approx(40.0)
    short = np.geomspace(10, psrr.FIGURE_HZ * (1 - 1e-6), 81)
    with pytest.raises(PrasizeError, match="does not cover 100000 Hz"):
        psrr.rejection_db(short, gain, np.ones(81), "short")
    late = np.geomspace(psrr.FIGURE_HZ * (1 + 1e-6), 1e7, 81)
    with pytest.raises(PrasizeError, match="does not cover 100000 Hz"):
        psrr.rejection_db(late, gain, np.ones(81), "late")


def test_sweep_short_of_100k(tmp_path):
    frequency = deck_frequencies(stop_hz=1e7)
    gain = np.full(len(frequency), 0.01)
    write_op(tmp_path)
    write_sweep(tmp_path, frequency, gain)
    assert post_figure(tmp_path) == pytest.approx(40.0, abs=1e-6)
    for stop_k in (79, 40):
        print(f"sweep stopped at {frequency[stop_k]:.6g} Hz")
        write_sweep(tmp_path, frequency[:stop_k + 1], gain[:stop_k + 1])
        with pytest.raises(PrasizeError, match="does not cover"):
            post_figure(tmp_path)
    print(f"sweep stopped at {frequency[100]:.6g} Hz, past 100 kHz but short of its end")
    write_sweep(tmp_path, frequency[:101], gain[:101])
    with pytest.raises(PrasizeError, match="stopped early"):
        post_figure(tmp_path)


# ---- bad runs ----------------------------------------------------------------------------------

def test_operating_point_regulation_bound(tmp_path):
    frequency = deck_frequencies()
    write_sweep(tmp_path, frequency, np.full(len(frequency), 0.01))
    for share in (1.0499, 0.9501):
        print(f"VOUT at {share} of nominal regulates")
        write_op(tmp_path, 1.8 * share)
        assert post_figure(tmp_path) == pytest.approx(40.0, abs=1e-6)
    for share in (1.0501, 0.9499):
        print(f"VOUT at {share} of nominal does not")
        write_op(tmp_path, 1.8 * share)
        with pytest.raises(PrasizeError, match="does not regulate"):
            post_figure(tmp_path)


def test_missing_files(tmp_path):
    print("no operating point file")
    with pytest.raises(PrasizeError, match="operating point did not finish"):
        post_figure(tmp_path)
    print("no sweep file")
    write_op(tmp_path)
    with pytest.raises(PrasizeError, match="AC run did not finish"):
        post_figure(tmp_path)


def test_garbled_files(tmp_path):
    frequency = deck_frequencies()
    write_op(tmp_path)
    good = write_sweep(tmp_path, frequency, np.full(len(frequency), 0.01)).read_text()
    first = good.splitlines()[1].split()[1]
    for text, message in [(good.replace(first, "nan", 1), "nan or inf"),
                          (good.replace(first, "high", 1), "not numbers"),
                          (good.replace("v(vin) v(vin)", "v(vout) v(vout)"), "header"),
                          ("", "empty")]:
        print(f"sweep: {text.splitlines()[1] if text else 'empty'!r}")
        (tmp_path / psrr.SWEEP).write_text(text)
        with pytest.raises(PrasizeError, match=message):
            post_figure(tmp_path)

    write_sweep(tmp_path, frequency, np.full(len(frequency), 0.01))
    for text, message in [("vout_v = nan\n", "not 'name = number'"), ("", "no vout_v line"),
                          ("gate_v = 1.2\n", "no vout_v line")]:
        print(f"operating point: {text!r}")
        (tmp_path / psrr.OPERATING_POINT).write_text(text)
        with pytest.raises(PrasizeError, match=message):
            post_figure(tmp_path)


def test_no_operating_point(tmp_path):
    # A stale figure in the folder must not survive a run whose operating point fails
    write_op(tmp_path)
    write_sweep(tmp_path, deck_frequencies(), np.full(len(deck_frequencies()), 0.01))
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not on PATH"
    print(f"psrr bench on {NO_SOLUTION.name}")
    deck = compose(render_benches(stand_in.KIT, stand_in.SIZES)["psrr"], [], [NO_SOLUTION],
                   {"vdd": "3.3", "iload": "0"})
    (tmp_path / "psrr.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "psrr.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(f"ngspice exits with {done.returncode}")
    assert done.returncode != 0
    with pytest.raises(PrasizeError, match="did not converge"):
        post_figure(tmp_path)


# ---- deck --------------------------------------------------------------------------------------

def test_deck_holds_its_rows_parameters():
    deck = render_benches(stand_in.KIT, stand_in.SIZES)["psrr"]
    print("psrr: {vdd}, {iload}, the AC unit on VSUP and the sweep")
    assert deck.startswith("* ")
    assert "templates/psrr.sp.j2; do not edit." in deck.splitlines()[1]
    assert "VSUP VIN 0 dc {vdd} ac 1\n" in deck
    assert "ILOAD VOUT 0 {iload}\n" in deck
    assert "Xdut VIN VOUT VOUT VREF IBIAS 0 ldo\n" in deck
    assert "ac dec 20 10 1e+07\n" in deck
    assert f"wrdata {psrr.SWEEP} v(vout) v(vin)\n" in deck

    # 100 kHz is a point of the deck's sweep
    assert np.any(np.isclose(deck_frequencies(), psrr.FIGURE_HZ, rtol=1e-9))
