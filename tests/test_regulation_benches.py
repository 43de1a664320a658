"""DC, load, line and dropout benches against circuits with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in
from scipy.optimize import brentq

from prasize.bench import dc, dropout, line, load, regulation
from prasize.bench.render import render_benches
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "regulation"
KNEE = CASES / "knee.spice"
IQ = CASES / "iq_resistor.spice"


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


def knee_vout(values: dict[str, float], vin: float, iload: float) -> float:
    """VOUT of the knee stand-in, by hand."""
    return (values["vout_nominal"] + values["k"] * (vin - values["vin_center"])
            - values["a_knee"] * math.exp(-(vin - values["v_knee"]) / values["v_t"]) - iload * values["r_out"])


def knee_dropout_mv(values: dict[str, float], iload: float, share: float = 0.01, reference_v: float | None = None) -> float:
    """VIN - VOUT where VOUT falls share below its value at 3.6 V, by solving the closed form."""
    threshold = (1 - share) * (reference_v or knee_vout(values, 3.6, iload))
    vin = brentq(lambda v: knee_vout(values, v, iload) - threshold, 1.0, 3.6, xtol=1e-12)
    return (vin - threshold) * 1e3


def sweep_file(path: Path, scale: str, swept, vout) -> Path:
    rows = "\n".join(f" {x:.8e} {y:.8e}" for x, y in zip(swept, vout))
    path.write_text(f" {scale} v(vout)\n{rows}\n")
    return path


# ---- known answers -----------------------------------------------------------------------------

@pytest.mark.parametrize("iload", ["0", "2m"])
def test_dc_on_knee_stand_in(tmp_path, iload):
    values = stand_in.case_values(KNEE)
    folder = stand_in.run_bench(tmp_path, "dc", KNEE, iload=iload, vdd="3.3")
    figures = dict(text.split(" = ") for text in dc.post(folder, write_sizes(tmp_path)))
    expected = knee_vout(values, 3.3, float(iload.replace("m", "e-3")))
    print(f"load {iload}: VOUT {figures['vout_v']} V against {expected:.5f} V by hand, ground current {figures['iq_ua']} uA")
    assert float(figures["vout_v"]) == pytest.approx(expected, abs=2e-5)

    # Only the bias input returns through VSS
    assert float(figures["iq_ua"]) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("iload", ["0", "2m"])
def test_iq_on_resistors(tmp_path, iload):
    values = stand_in.case_values(IQ)
    vdd = values["vdd_case"]
    folder = stand_in.run_bench(tmp_path, "dc", IQ, iload=iload, vdd=f"{vdd:g}")
    figures = dict(text.split(" = ") for text in dc.post(folder, write_sizes(tmp_path)))
    bias_ua = stand_in.SIZES["ibias_ua"]
    supply_ua = (vdd / values["r_supply"] + values["vout_nominal"] / values["r_divider"]) * 1e6
    print(f"load {iload}: iq {figures['iq_ua']} uA against {supply_ua + bias_ua:.4f} uA by hand")
    assert float(figures["iq_ua"]) == pytest.approx(supply_ua + bias_ua, rel=1e-3)

    # Leaving out the bias input halves the answer
    assert supply_ua == pytest.approx(bias_ua, rel=1e-6)
    assert float(figures["iq_ua"]) != pytest.approx(supply_ua, rel=0.1)


@pytest.mark.parametrize("vdd", ["2.3", "3.6"])
def test_load_on_knee_stand_in(tmp_path, vdd):
    values = stand_in.case_values(KNEE)
    folder = stand_in.run_bench(tmp_path, "load", KNEE, vdd=vdd)
    figure = load.post(folder, write_sizes(tmp_path))
    vin = float(vdd)
    expected = (knee_vout(values, vin, 0.0) - knee_vout(values, vin, regulation.LOAD_MAX_A)) * 1e3
    print(f"VIN {vdd} V: {figure[0]} against {expected:.4f} mV by hand")
    assert figure[0].startswith("load_reg_mv = ")
    assert float(figure[0].split(" = ")[1]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("iload", ["0", "2m"])
def test_line_on_knee_stand_in(tmp_path, iload):
    values = stand_in.case_values(KNEE)
    folder = stand_in.run_bench(tmp_path, "line", KNEE, iload=iload)
    figure = line.post(folder, write_sizes(tmp_path))
    load_a = float(iload.replace("m", "e-3"))
    expected = (knee_vout(values, 3.6, load_a) - knee_vout(values, 2.3, load_a)) / 1.3 * 1e3
    print(f"load {iload}: {figure[0]} against {expected:.4f} mV/V by hand")
    assert figure[0].startswith("line_reg_mv_per_v = ")
    assert float(figure[0].split(" = ")[1]) == pytest.approx(expected, rel=1e-3)

    # The knee adds a sixth to the slope k at 2.3 V
    assert expected > 1.1 * values["k"] * 1e3


def test_dropout_on_knee_stand_in(tmp_path):
    values = stand_in.case_values(KNEE)
    folder = stand_in.run_bench(tmp_path, "dropout", KNEE, iload="2m")
    figure = dropout.post(folder, write_sizes(tmp_path))
    expected = knee_dropout_mv(values, 2e-3)
    print(f"{figure[0]} against {expected:.3f} mV by hand")
    assert figure[0].startswith("dropout_mv = ")
    assert float(figure[0].split(" = ")[1]) == pytest.approx(expected, abs=0.05)


def test_dropout_hand_answer_is_sharp():
    # 1% of the nominal VOUT in place of VOUT at 3.6 V, or 2%, must miss
    values = stand_in.case_values(KNEE)
    expected = knee_dropout_mv(values, 2e-3)
    nominal = knee_dropout_mv(values, 2e-3, reference_v=values["vout_nominal"])
    doubled = knee_dropout_mv(values, 2e-3, share=0.02)
    print(f"dropout {expected:.3f} mV, from nominal {nominal:.3f} mV, at 2% {doubled:.3f} mV")
    assert abs(nominal - expected) > 1.0
    assert abs(doubled - expected) > 1.0


# ---- figures from arrays -----------------------------------------------------------------------

def test_spread_in_both_orders():
    rising = np.array([1.799, 1.7995, 1.8, 1.8004])
    print("load and line spread, VOUT rising, falling and peaking")
    assert regulation.load_regulation_mv(rising) == pytest.approx(1.4)
    assert regulation.load_regulation_mv(rising[::-1]) == pytest.approx(1.4)
    peaked = np.array([1.7990, 1.8010, 1.7995])
    assert regulation.load_regulation_mv(peaked) == pytest.approx(2.0)
    vin = np.linspace(2.3, 3.6, 4)
    assert regulation.line_regulation_mv_per_v(vin, rising) == pytest.approx(1.4 / 1.3)
    assert regulation.line_regulation_mv_per_v(vin, rising[::-1]) == pytest.approx(1.4 / 1.3)
    assert regulation.line_regulation_mv_per_v(vin[::-1], rising) == pytest.approx(1.4 / 1.3)


def test_line_start():
    print("line sweep starts at VOUT + 0.5 V, at least 2.0 V")
    assert regulation.line_start_v(1.8) == pytest.approx(2.3)
    assert regulation.line_start_v(1.2) == pytest.approx(2.0)


def test_dropout_interpolates():
    vin = np.array([3.6, 2.0, 1.9, 1.8])
    vout = np.array([1.8, 1.79, 1.772, 1.7])
    # 1.782 lies 0.8/1.8 of the way from 1.79 to 1.772
    expected = (2.0 - 0.1 * 8 / 18 - 1.782) * 1e3
    print(f"dropout by interpolation, {expected:.4f} mV")
    assert regulation.dropout_mv(vin, vout, "hand") == pytest.approx(expected, abs=1e-9)


def test_dropout_takes_the_first_fall():
    vin = np.array([3.6, 2.2, 2.1, 2.0, 1.9])
    vout = np.array([1.8, 1.77, 1.79, 1.77, 1.7])
    print("dropout at the first point below, not a later one")
    assert regulation.dropout_mv(vin, vout, "twice") == pytest.approx((3.6 - 1.4 * 18 / 30 - 1.782) * 1e3)


def test_dropout_share_bound():
    vin = np.array([3.6, 2.0, 1.9])
    print("dropout just inside and outside 1%")
    threshold = 0.99 * 1.8
    found = regulation.dropout_mv(vin, np.array([1.8, 1.8, threshold * (1 - 1e-6)]), "inside")
    assert found == pytest.approx((1.9 - threshold) * 1e3, abs=0.02)
    with pytest.raises(PrasizeError, match="never falls 1%"):
        regulation.dropout_mv(vin, np.array([1.8, 1.8, threshold * (1 + 1e-6)]), "outside")


def test_dropout_needs_a_falling_sweep():
    print("dropout on a rising sweep")
    with pytest.raises(PrasizeError, match="does not fall"):
        regulation.dropout_mv(np.array([1.8, 2.0, 3.6]), np.array([1.7, 1.79, 1.8]), "rising")


# ---- bad runs ----------------------------------------------------------------------------------

@pytest.mark.parametrize("module, message", [(dc, "operating point did not finish"), (load, "not written"),
                                             (line, "not written"), (dropout, "not written")])
def test_missing_data_file(tmp_path, module, message):
    print(f"{module.__name__}: no data file")
    with pytest.raises(PrasizeError, match=message):
        module.post(tmp_path, write_sizes(tmp_path))


def test_garbled_operating_point(tmp_path):
    sizes = write_sizes(tmp_path)
    path = tmp_path / dc.OPERATING_POINT
    for text, message in [("vout_v = 1.8\niq_ua = nan\n", "not 'name = number'"),
                          ("vout_v = 1.8\niq_ua = high\n", "not 'name = number'"),
                          ("vout_v = 1.8\n", "no iq_ua line")]:
        print(f"dc: {text!r}")
        path.write_text(text)
        with pytest.raises(PrasizeError, match=message):
            dc.post(tmp_path, sizes)


def test_operating_point_regulation_bound(tmp_path):
    sizes = write_sizes(tmp_path)
    path = tmp_path / dc.OPERATING_POINT
    for share in (1.0499, 0.9501):
        print(f"dc: VOUT at {share} of nominal regulates")
        path.write_text(f"vout_v = {1.8 * share}\niq_ua = 30\n")
        assert dc.post(tmp_path, sizes)[1] == "iq_ua = 30.0000"
    for share in (1.0501, 0.9499):
        print(f"dc: VOUT at {share} of nominal does not")
        path.write_text(f"vout_v = {1.8 * share}\niq_ua = 30\n")
        with pytest.raises(PrasizeError, match="does not regulate"):
            dc.post(tmp_path, sizes)


def test_garbled_sweep(tmp_path):
    sizes = write_sizes(tmp_path)
    path = sweep_file(tmp_path / load.SWEEP, "i-sweep", np.linspace(0, 2e-3, 101), np.full(101, 1.8))
    good = path.read_text()
    for text, message in [(good.replace("1.80000000e+00", "nan", 1), "nan or inf"),
                          (good.replace("1.80000000e+00", "high", 1), "not numbers"),
                          (good.replace("i-sweep", "v-sweep"), "header")]:
        print(f"load: {text.splitlines()[1]!r}")
        path.write_text(text)
        with pytest.raises(PrasizeError, match=message):
            load.post(tmp_path, sizes)


@pytest.mark.parametrize("module, scale, start, stop", [(load, "i-sweep", 0.0, 2e-3), (line, "v-sweep", 2.3, 3.6),
                                                        (dropout, "v-sweep", 3.6, 1.8)])
def test_sweep_stopped_early(tmp_path, module, scale, start, stop):
    sizes = write_sizes(tmp_path)
    swept = np.linspace(start, stop, 101)
    vout = np.linspace(1.8, 1.75, 101)
    sweep_file(tmp_path / module.SWEEP, scale, swept, vout)
    module.post(tmp_path, sizes)
    print(f"{module.__name__}: sweep stopped at {swept[60]:g}")
    sweep_file(tmp_path / module.SWEEP, scale, swept[:61], vout[:61])
    with pytest.raises(PrasizeError, match="stopped early"):
        module.post(tmp_path, sizes)


@pytest.mark.parametrize("module, scale, start, stop", [(load, "i-sweep", 0.0, 2e-3), (line, "v-sweep", 2.3, 3.6),
                                                        (dropout, "v-sweep", 3.6, 1.8)])
def test_sweep_regulation_bound(tmp_path, module, scale, start, stop):
    sizes = write_sizes(tmp_path)
    swept = np.linspace(start, stop, 101)
    for share in (1.0499, 0.9501):
        print(f"{module.__name__}: first VOUT at {share} of nominal regulates")
        sweep_file(tmp_path / module.SWEEP, scale, swept, np.linspace(1.8 * share, 1.5, 101))
        module.post(tmp_path, sizes)
    for share in (1.0501, 0.9499):
        print(f"{module.__name__}: first VOUT at {share} of nominal does not")
        sweep_file(tmp_path / module.SWEEP, scale, swept, np.linspace(1.8 * share, 1.5, 101))
        with pytest.raises(PrasizeError, match="does not regulate"):
            module.post(tmp_path, sizes)


def test_dropout_sweep_never_falls(tmp_path):
    sizes = write_sizes(tmp_path)
    swept = np.linspace(3.6, 1.8, 1801)
    print("dropout: VOUT holds down to 1.8 V")
    sweep_file(tmp_path / dropout.SWEEP, "v-sweep", swept, np.linspace(1.8, 1.79, 1801))
    with pytest.raises(PrasizeError, match="never falls 1%"):
        dropout.post(tmp_path, sizes)


# ---- decks -------------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, parameters, sweep", [("dc", ["{vdd}", "{iload}"], "\nop\n"),
                                                      ("load", ["{vdd}"], "dc ILOAD 0 0.002 2e-05"),
                                                      ("line", ["{iload}"], "dc VSUP 2.3 3.6 0.01"),
                                                      ("dropout", ["{iload}"], "dc VSUP 3.6 1.8 -0.005")])
def test_decks_hold_their_rows_parameters(bench, parameters, sweep):
    deck = render_benches(stand_in.KIT, stand_in.SIZES)[bench]
    print(f"{bench}: {', '.join(parameters)} and {sweep.strip()!r}")
    assert deck.startswith("* ")
    assert f"templates/{bench}.sp.j2; do not edit." in deck.splitlines()[1]
    for parameter in parameters:
        assert parameter in deck
    assert sweep in deck
