"""Step bench against circuits with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import step
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "step"
LOAD_A = 2e-3


def case_values(name: str) -> dict[str, float]:
    return stand_in.case_values(CASES / name)


def rc_drop(values: dict[str, float], after_s: float) -> float:
    """Drop of the RC stand-in after_s from the start of a ramp of the load to LOAD_A, once the ramp is over."""
    tau = values["r_drop"] * values["c_drop"]
    edge = step.STEP_EDGE_S
    return LOAD_A * values["r_drop"] * (1 - tau / edge * (math.exp(edge / tau) - 1) * math.exp(-after_s / tau))


def ringing_share(values: dict[str, float]) -> float:
    """First overshoot of the series RLC filter as a share of its step, by hand."""
    zeta = values["r_filter"] / 2 * math.sqrt(values["c_filter"] / values["l_filter"])
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def write_run(path: Path, time: np.ndarray, vout: np.ndarray, vref_gate=None, vctrl=None) -> None:
    quiet = np.zeros_like(time)
    columns = [time, vout, quiet, quiet if vref_gate is None else vref_gate, quiet if vctrl is None else vctrl]
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("time " + " ".join(step.VECTORS) + "\n" + "\n".join(rows) + "\n")


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


def swapped_case(folder: Path) -> Path:
    """The RC stand-in with the two sines' amplitudes swapped."""
    text = (CASES / "rc_load.spice").read_text()
    text = text.replace("amplitude_vctrl = 3m amplitude_vref_gate = 1m", "amplitude_vctrl = 1m amplitude_vref_gate = 3m")
    path = folder / "rc_load_swapped.spice"
    path.write_text(text)
    return path


# ---- undershoot and overshoot ------------------------------------------------------------------

def test_undershoot_on_rc_load_step(tmp_path):
    folder = stand_in.run_bench(tmp_path, "step", CASES / "rc_load.spice", vdd="2.3")
    values = case_values("rc_load.spice")
    by_hand = rc_drop(values, step.STOP_S - step.STEP_START_S)
    figures = step.measure(folder, 1.8)
    print(f"undershoot {figures.undershoot_v * 1e3:.4f} mV against {by_hand * 1e3:.4f} mV by hand; "
          f"overshoot {figures.overshoot_v * 1e3:.4f} mV")
    assert figures.before_v == pytest.approx(values["vout_nominal"], abs=1e-6)
    assert figures.undershoot_v == pytest.approx(by_hand, rel=0.002)
    assert figures.overshoot_v == pytest.approx(0, abs=1e-6)

    # A step twice as large, or a settled RC, misses the hand answer
    assert 2 * by_hand != pytest.approx(figures.undershoot_v, rel=0.002)
    assert LOAD_A * values["r_drop"] != pytest.approx(figures.undershoot_v, rel=0.002)


def test_undershoot_and_overshoot_on_second_order_stand_in(tmp_path):
    # The drop overshoots its final value by M, and then undershoots it by M squared
    folder = stand_in.run_bench(tmp_path, "step", CASES / "second_order.spice", vdd="3.6")
    values = case_values("second_order.spice")
    share = ringing_share(values)
    drop = LOAD_A * values["r_drop"]
    figures = step.measure(folder, 1.8)
    print(f"undershoot {figures.undershoot_v * 1e3:.3f} mV against {drop * (1 + share) * 1e3:.3f} mV by hand; "
          f"overshoot {figures.overshoot_v * 1e3:.3f} mV against {drop * share ** 2 * 1e3:.3f} mV")
    assert figures.undershoot_v == pytest.approx(drop * (1 + share), rel=0.01)
    assert figures.overshoot_v == pytest.approx(drop * share ** 2, rel=0.01)


def test_undershoot_sign_and_reference():
    # A rise after the step is no undershoot; the dip counts from VOUT at the step, not from its start
    time = np.linspace(0, step.STOP_S, 2001)
    rising = 1.8 + 0.05 * (time > step.STEP_START_S)
    assert step.undershoot(time, rising, step.STEP_START_S) == pytest.approx(0)
    drifting = 1.9 - 0.1 * (time >= 10e-6) - 0.03 * (time > 50e-6)
    assert step.undershoot(time, drifting, step.STEP_START_S) == pytest.approx(0.03)


def test_overshoot_counts_after_the_dip():
    # VOUT ends 10 mV below its value before the step; that is no overshoot
    time = np.linspace(0, step.STOP_S, 2001)
    vout = np.where(time <= step.STEP_START_S, 1.81, 1.8)
    vout[(time > 21e-6) & (time < 23e-6)] = 1.7
    assert step.overshoot(time, vout, step.STEP_START_S) == pytest.approx(0)
    vout[(time > 30e-6) & (time < 31e-6)] = 1.825
    assert step.overshoot(time, vout, step.STEP_START_S) == pytest.approx(0.025)


# ---- control-node swing ------------------------------------------------------------------------

@pytest.mark.parametrize("swapped", [False, True])
def test_swing_on_sines(tmp_path, swapped):
    case = swapped_case(tmp_path) if swapped else CASES / "rc_load.spice"
    folder = stand_in.run_bench(tmp_path, "step", case, vdd="2.0")
    values = stand_in.case_values(case)
    by_hand = 2 * max(values["amplitude_vctrl"], values["amplitude_vref_gate"])
    figures = step.measure(folder, 1.8)
    print(f"amplitudes VCTRL {values['amplitude_vctrl'] * 1e3:g} mV, VREF_GATE {values['amplitude_vref_gate'] * 1e3:g} mV: "
          f"swing {figures.ctrl_swing_v * 1e3:.4f} mV against {by_hand * 1e3:.4f} mV")
    assert figures.ctrl_swing_v == pytest.approx(by_hand, rel=0.005)


def test_swing_of_unequal_sines_in_both_orders():
    time = np.linspace(0, step.STOP_S, 40001)
    small = 1.3 + 1e-3 * np.sin(2 * math.pi * 1e6 * time)
    large = 1.0 + 4e-3 * np.sin(2 * math.pi * 3e6 * time)
    assert step.swing(time, {"a": small, "b": large}) == pytest.approx(8e-3, rel=1e-3)
    assert step.swing(time, {"a": large, "b": small}) == pytest.approx(8e-3, rel=1e-3)


def test_swing_window_edge():
    # A burst that ends just before the last 10 us does not count; one just inside does
    time = np.linspace(0, step.STOP_S, 20001)
    start = step.STOP_S - step.SWING_WINDOW_S
    for offset, counted in [(-0.05e-6, False), (0.05e-6, True)]:
        node = np.full_like(time, 1.0)
        node[np.argmin(np.abs(time - (start + offset)))] = 1.002
        found = step.swing(time, {"vctrl": node})
        print(f"burst at {offset * 1e6:+.2f} us from the window's start: swing {found * 1e3:.3f} mV")
        assert found == pytest.approx(2e-3 if counted else 0.0, abs=1e-12)


def test_ringing_fails_the_row():
    # VCTRL ringing at 2 MHz whose amplitude decays to 5.5 mV by the end of the run
    time = np.linspace(0, step.STOP_S, 40001)
    ringing = 1.1 + 0.2 * np.exp(-(time - step.STEP_START_S).clip(0) / 50e-6) * np.sin(2 * math.pi * 2e6 * time)
    found = step.swing(time, {"vctrl": ringing, "vref_gate": np.full_like(time, 1.3)})
    print(f"ringing: swing {found * 1e3:.2f} mV")
    assert found > 5e-3


# ---- post script and its inputs ----------------------------------------------------------------

def test_post_prints_every_figure(tmp_path):
    folder = stand_in.run_bench(tmp_path, "step", CASES / "second_order.spice", vdd="3.6")
    lines = step.post(folder, write_sizes(tmp_path))
    print("\n".join(lines))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(figures) == ["undershoot_mv", "overshoot_mv", "ctrl_swing_mv"]
    assert 130 < figures["undershoot_mv"] < 140 and 13 < figures["overshoot_mv"] < 15


def test_false_operating_point_fails(tmp_path):
    time = np.linspace(0, step.STOP_S, 2001)
    write_run(tmp_path / step.RUN, time, np.full_like(time, 2.81))
    with pytest.raises(PrasizeError, match="does not regulate"):
        step.post(tmp_path, write_sizes(tmp_path))


def test_missing_run_file(tmp_path):
    with pytest.raises(PrasizeError, match="not written"):
        step.post(tmp_path, write_sizes(tmp_path))


def test_garbled_run_file(tmp_path):
    time = np.linspace(0, step.STOP_S, 101)
    path = tmp_path / step.RUN
    write_run(path, time, np.full_like(time, 1.8))
    text = path.read_text().splitlines()
    for bad, message in [(" 1e-6 1.8 x 0 0", "not numbers"), (" 1e-6 nan 0 0 0", "nan or inf"),
                         (" 1e-6 1.8 0 0", "columns")]:
        path.write_text("\n".join(text[:5] + [bad] + text[5:]) + "\n")
        print(f"{step.RUN} with line {bad.strip()!r}")
        with pytest.raises(PrasizeError, match=message):
            step.post(tmp_path, write_sizes(tmp_path))


def test_run_that_stopped_early(tmp_path):
    # A transient that gave up at 150 us
    time = np.linspace(0, 150e-6, 101)
    write_run(tmp_path / step.RUN, time, np.full_like(time, 1.8))
    with pytest.raises(PrasizeError, match="stopped early"):
        step.post(tmp_path, write_sizes(tmp_path))


def test_value_outside_the_run():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(PrasizeError, match="outside the run"):
        step.value_at(time, np.ones_like(time), step.STEP_START_S)
