"""Start-up benches against circuits with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import startup, startup_late
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "startup"


def case_values(name: str) -> dict[str, float]:
    return stand_in.case_values(CASES / name)


def peak_share(values: dict[str, float]) -> tuple[float, float]:
    """Overshoot as a share of the step, and the time of the peak, of the series RLC stand-in, by hand."""
    zeta = values["r_series"] / 2 * math.sqrt(values["c_load"] / values["l_series"])
    omega = 1 / math.sqrt(values["l_series"] * values["c_load"])
    damped = omega * math.sqrt(1 - zeta ** 2)
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), math.pi / damped


def write_run(path: Path, time: np.ndarray, columns: dict[str, np.ndarray]) -> None:
    header = "time " + " ".join(columns)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def startup_columns(time: np.ndarray, vout: np.ndarray) -> dict[str, np.ndarray]:
    quiet = np.zeros_like(time)
    return {"v(vin)": np.minimum(time / startup.RAMP_S, 1) * 3.3, "v(vout)": vout, "v(xdut.gate)": quiet,
            "v(xdut.vref_gate)": quiet, "v(xdut.vctrl)": quiet}


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


# ---- settle time -------------------------------------------------------------------------------

@pytest.mark.parametrize("iload", ["0", "2m"])
def test_settle_time_on_rc_step(tmp_path, iload):
    # The load at 2 mA is 900 Ohm in parallel with R_CHARGE, which shortens tau; a current sink would not.
    folder = stand_in.run_bench(tmp_path, "startup", CASES / "rc_step.spice", iload=iload, vdd="3.3")
    values = case_values("rc_step.spice")
    resistance = values["r_charge"]
    if iload == "2m":
        load = values["vout_nominal"] / 2e-3
        resistance = resistance * load / (resistance + load)
    by_hand = resistance * values["c_load"] * math.log(50)
    figures = startup.measure(folder, 1.8)
    print(f"load {iload}: t_settle {figures.t_settle_s * 1e6:.4f} us against tau ln 50 = {by_hand * 1e6:.4f} us")
    assert figures.t_settle_s == pytest.approx(by_hand, rel=0.01)
    assert figures.final_v == pytest.approx(1.8, abs=1e-4)
    assert figures.overshoot_v == pytest.approx(0, abs=1e-6)


def test_deck_ramps_vin(tmp_path):
    folder = stand_in.run_bench(tmp_path, "startup", CASES / "rc_step.spice", vdd="2.0")
    time, values = startup.read_run(folder / startup.RUN, startup.VECTORS, startup.STOP_S)
    vin = values["v(vin)"]
    print(f"VIN {np.interp(5e-6, time, vin):.4f} V at 5 us, {np.interp(10e-6, time, vin):.4f} V at 10 us")
    assert vin[0] == pytest.approx(0, abs=1e-9)
    assert np.interp(5e-6, time, vin) == pytest.approx(1.0, rel=1e-3)
    assert np.interp(10e-6, time, vin) == pytest.approx(2.0, rel=1e-6)
    assert vin[-1] == pytest.approx(2.0, rel=1e-6)


def test_settle_time_band_edge():
    # A last excursion just outside the 2% band counts, one just inside does not
    time = np.linspace(0, 100e-6, 101)
    for share, counted in [(0.0201, True), (0.0199, False)]:
        vout = np.full_like(time, 1.8)
        vout[:11] = np.linspace(0, 1.8, 11)
        vout[50] = 1.8 * (1 + share)
        settled = startup.settle_time(time, vout, 1.8)
        print(f"excursion of {share * 100:.2f}% at 50 us: settles at {settled * 1e6:.3f} us")
        if counted:
            assert 50e-6 < settled < 51e-6
        else:
            assert settled < 10e-6


def test_settle_time_interpolates_either_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    from_below = startup.settle_time(time, np.array([0.0, 1.0, 2.0, 2.0]), 2.0)
    from_above = startup.settle_time(time, np.array([4.0, 3.0, 2.0, 2.0]), 2.0)
    # Interpolate at the lower edge, 1.96, from below and at the upper edge, 2.04, from above
    assert from_below == pytest.approx(1.96)
    assert from_above == pytest.approx(1.96)


def test_settle_time_refuses_an_unsettled_end():
    time = np.linspace(0, 1, 11)
    vout = np.full_like(time, 1.8)
    vout[-1] = 2.0
    with pytest.raises(PrasizeError, match="ends outside"):
        startup.settle_time(time, vout, 1.8)


# ---- overshoot ---------------------------------------------------------------------------------

def test_overshoot_on_second_order_stand_in(tmp_path):
    folder = stand_in.run_bench(tmp_path, "startup", CASES / "second_order.spice", iload="0", vdd="3.6")
    values = case_values("second_order.spice")
    share, _ = peak_share(values)
    by_hand = values["vout_nominal"] * share
    figures = startup.measure(folder, 1.8)
    print(f"overshoot {figures.overshoot_v * 1e3:.3f} mV against 1.8 V exp(-pi zeta/sqrt(1 - zeta^2)) = "
          f"{by_hand * 1e3:.3f} mV")
    assert figures.overshoot_v == pytest.approx(by_hand, rel=0.01)

    # Half zeta gives a quite different answer
    halved = dict(values, r_series=values["r_series"] / 2)
    assert values["vout_nominal"] * peak_share(halved)[0] > 2 * by_hand


# ---- peak -------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["second_order.spice", "peak_past_limit.spice"])
def test_peak_on_second_order_stand_in(tmp_path, case):
    folder = stand_in.run_bench(tmp_path, "startup", CASES / case, iload="0", vdd="3.6")
    values = case_values(case)
    share, _ = peak_share(values)
    by_hand = values["vout_nominal"] * (1 + share)
    figures = startup.measure(folder, 1.8)
    print(f"{case}: peak {figures.vout_peak_v:.5f} V against 1.8 V (1 + exp(-pi zeta/sqrt(1 - zeta^2))) = "
          f"{by_hand:.5f} V")
    assert figures.vout_peak_v == pytest.approx(by_hand, abs=0.2e-3)
    assert figures.vout_peak_v == pytest.approx(figures.final_v + figures.overshoot_v)


def test_peak_just_past_the_limit(tmp_path):
    # The stand-in peaks about 2 mV over VOUT + 10%, so the figure must read over 1.98 V
    folder = stand_in.run_bench(tmp_path, "startup", CASES / "peak_past_limit.spice", iload="0", vdd="3.6")
    lines = startup.post(folder, write_sizes(tmp_path))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    print(f"vout_peak_v {figures['vout_peak_v']:.5f} V against the limit 1.98 V")
    assert 1.98 < figures["vout_peak_v"] < 1.985


def test_peak_early_in_the_run(tmp_path):
    # A peak during the ramp counts as well as one after it
    time = np.linspace(0, startup.STOP_S, 3001)
    vout = np.minimum(time / startup.RAMP_S, 1) * 1.8
    for where, height in [(50, 1.95), (200, 1.99)]:
        bumped = vout.copy()
        bumped[where] = height
        write_run(tmp_path / startup.RUN, time, startup_columns(time, bumped))
        lines = startup.post(tmp_path, write_sizes(tmp_path))
        print(f"peak of {height} V at {time[where] * 1e6:.1f} us: {lines[-1]}")
        assert lines[-1] == f"vout_peak_v = {height:.5f}"


# ---- settledness -------------------------------------------------------------------------------

def test_settled_bound():
    # VOUT steps by a share of its final value inside the last window; just past the bound fails
    time = np.linspace(0, startup.STOP_S, 3001)
    inside = time >= startup.STOP_S - startup.SETTLED_WINDOW_S
    for factor in (0.99, 1.01):
        vout = np.full_like(time, 1.8)
        vout[np.nonzero(inside)[0][0]] = 1.8 * (1 + factor * startup.SETTLED_SHARE)
        print(f"step of {factor:.2f} times the settledness bound in the last window")
        if factor < 1:
            assert startup.check_settled(time, vout, "inside") == 1.8
        else:
            with pytest.raises(PrasizeError, match="has not settled"):
                startup.check_settled(time, vout, "outside")

    # The same step just before the window does not count
    vout = np.full_like(time, 1.8)
    vout[np.nonzero(inside)[0][0] - 1] = 1.8 * 1.1
    assert startup.check_settled(time, vout, "before") == 1.8


def test_unsettled_run_fails(tmp_path):
    # An RC with tau of 100 us still rises by 58 mV over the last 50 us
    time = np.linspace(0, startup.STOP_S, 3001)
    write_run(tmp_path / startup.RUN, time, startup_columns(time, 1.8 * (1 - np.exp(-time / 100e-6))))
    with pytest.raises(PrasizeError, match="has not settled") as caught:
        startup.post(tmp_path, write_sizes(tmp_path))
    assert str(tmp_path / startup.RUN) in str(caught.value)


def test_false_operating_point_fails(tmp_path):
    time = np.linspace(0, startup.STOP_S, 3001)
    write_run(tmp_path / startup.RUN, time, startup_columns(time, np.minimum(time / 10e-6, 1) * 2.8))
    with pytest.raises(PrasizeError, match="does not regulate"):
        startup.post(tmp_path, write_sizes(tmp_path))


# ---- late bias ---------------------------------------------------------------------------------

def test_late_peak_on_second_order_stand_in(tmp_path):
    folder = stand_in.run_bench(tmp_path, "startup_late", CASES / "late_second_order.spice", iload="0", vdd="2.0")
    values = case_values("late_second_order.spice")
    share, peak_after = peak_share(values)
    final = values["vref_gain"] * 0.6
    arrival = startup_late.ARRIVAL_S + startup_late.ARRIVAL_EDGE_S / 2
    figures = startup_late.measure(folder, 1.8)
    print(f"peak {figures.vout_peak_v:.5f} V at {figures.peak_s * 1e6:.3f} us against {final * (1 + share):.5f} V "
          f"at {(arrival + peak_after) * 1e6:.3f} us by hand")
    assert figures.vout_peak_v == pytest.approx(final * (1 + share), rel=0.002)
    assert figures.peak_s == pytest.approx(arrival + peak_after, abs=0.1e-6)
    lines = startup_late.post(folder, write_sizes(tmp_path))
    assert lines == [f"vout_peak_v = {figures.vout_peak_v:.5f}"]


def test_late_block_that_never_starts_fails(tmp_path):
    time = np.linspace(0, startup_late.STOP_S, 2001)
    write_run(tmp_path / startup_late.RUN, time, startup_columns(time, np.full_like(time, 0.02)))
    with pytest.raises(PrasizeError, match="does not regulate"):
        startup_late.post(tmp_path, write_sizes(tmp_path))


# ---- post script and its inputs ----------------------------------------------------------------

def test_post_prints_both_figures(tmp_path):
    folder = stand_in.run_bench(tmp_path, "startup", CASES / "rc_step.spice", iload="2m", vdd="3.6")
    lines = startup.post(folder, write_sizes(tmp_path))
    print("\n".join(lines))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(figures) == ["t_settle_us", "overshoot_mv", "vout_peak_v"]
    assert 18 < figures["t_settle_us"] < 19
    assert figures["vout_peak_v"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("module", [startup, startup_late])
def test_missing_run_file(tmp_path, module):
    with pytest.raises(PrasizeError, match="not written") as caught:
        module.post(tmp_path, write_sizes(tmp_path))
    assert str(tmp_path / module.RUN) in str(caught.value)


@pytest.mark.parametrize("module", [startup, startup_late])
def test_garbled_run_file(tmp_path, module):
    time = np.linspace(0, module.STOP_S, 101)
    path = tmp_path / module.RUN
    write_run(path, time, startup_columns(time, np.full_like(time, 1.8)))
    text = path.read_text().splitlines()
    for bad, message in [(" 1e-6 1 x 0 0 0", "not numbers"), (" 1e-6 1 nan 0 0 0", "nan or inf")]:
        path.write_text("\n".join(text[:5] + [bad] + text[5:]) + "\n")
        print(f"{module.RUN} with line {bad.strip()!r}")
        with pytest.raises(PrasizeError, match=message) as caught:
            module.post(tmp_path, write_sizes(tmp_path))
        assert str(path) in str(caught.value)


@pytest.mark.parametrize("module", [startup, startup_late])
def test_run_that_stopped_early(tmp_path, module):
    time = np.linspace(0, module.STOP_S / 2, 101)
    write_run(tmp_path / module.RUN, time, startup_columns(time, np.full_like(time, 1.8)))
    with pytest.raises(PrasizeError, match="stopped early") as caught:
        module.post(tmp_path, write_sizes(tmp_path))
    assert str(tmp_path / module.RUN) in str(caught.value)


def test_spice_time():
    assert startup.spice_time(10e-6) == "10u"
    assert startup.spice_time(30.1e-6) == "30.1u"
    assert startup.spice_time(20e-9) == "20n"
