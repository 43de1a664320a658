"""Loop bench against circuits with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import loop
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "loop"


def case_values(name: str) -> dict[str, float]:
    return stand_in.case_values(CASES / name)


def run_bench(tmp_path: Path, case: str, iload: str = "0") -> Path:
    return stand_in.run_bench(tmp_path, "loop", CASES / case, iload)


def two_pole_answer(values: dict[str, float]) -> tuple[float, float]:
    """UGF in Hz and PM in degrees of the two-pole stand-in, by hand."""
    beta = values["r_bottom"] / (values["r_top"] + values["r_bottom"])
    r_load = 1 / (1 / values["r_out"] + 1 / (values["r_top"] + values["r_bottom"]))
    gain = beta * values["gm_ea"] * values["r_ea"] * values["gm_pass"] * r_load
    tau1 = values["r_ea"] * values["c_ea"]
    tau2 = r_load * values["c_load"]

    return stand_in.two_pole_crossing(gain, tau1, tau2)


def miller_zeros(values: dict[str, float]) -> tuple[float, float]:
    """Signed zeros in Hz of s^2 C_gd R_C C_C + s (C_C + C_gd - gm R_C C_C) - gm, least first."""
    gm, r_c, c_c, c_gd = values["gm_pass"], values["r_c"], values["c_c"], values["c_gd"]
    roots = sorted(np.roots([c_gd * r_c * c_c, c_c + c_gd - gm * r_c * c_c, -gm]), key=abs)
    return tuple(float(-root.real / (2 * math.pi)) for root in roots)


def miller_transadmittance(frequency, gm, r_c, c_c, c_gd):
    s = 2j * math.pi * frequency
    return -gm + s * c_gd + s * c_c / (1 + s * r_c * c_c)


# ---- Tian's probe ------------------------------------------------------------------------------

def test_probe_on_two_pole_stand_in(tmp_path):
    folder = run_bench(tmp_path, "two_pole.spice")
    frequency, v_out, v_sense = loop.read_ac(folder / loop.VOLTAGE_RUN, ("v(vout)", "v(sense)"))
    _, _, i_probe = loop.read_ac(folder / loop.CURRENT_RUN, ("v(vout)", "i(vi)"))
    result = loop.crossing(frequency, loop.tian(v_out, v_sense, 1 + i_probe, -i_probe), "two_pole")
    ugf_hz, pm_deg = two_pole_answer(case_values("two_pole.spice"))
    print(f"UGF {result.ugf_hz:.5g} Hz against {ugf_hz:.5g} Hz by hand; PM {result.pm_deg:.3f} against {pm_deg:.3f} deg")
    assert result.ugf_hz == pytest.approx(ugf_hz, rel=0.05)
    assert result.pm_deg == pytest.approx(pm_deg, abs=2.0)


def test_probe_voltage_injection_alone_misses(tmp_path):
    # The divider loads VOUT, so the voltage injection alone is off; the current run must count.
    folder = run_bench(tmp_path, "two_pole.spice")
    frequency, v_out, v_sense = loop.read_ac(folder / loop.VOLTAGE_RUN, ("v(vout)", "v(sense)"))
    _, _, i_probe = loop.read_ac(folder / loop.CURRENT_RUN, ("v(vout)", "i(vi)"))
    ugf_hz, _ = two_pole_answer(case_values("two_pole.spice"))
    voltage_only = loop.crossing(frequency, -v_out / v_sense, "two_pole")
    assert voltage_only.ugf_hz != pytest.approx(ugf_hz, rel=0.05)

    # Swap the two current shares
    swapped = loop.tian(v_out, v_sense, -i_probe, 1 + i_probe)
    try:
        result = loop.crossing(frequency, swapped, "two_pole")
    except PrasizeError:
        return
    assert result.ugf_hz != pytest.approx(ugf_hz, rel=0.05)


def test_hand_answer_catches_a_factor_of_two():
    values = case_values("two_pole.spice")
    ugf_hz, pm_deg = two_pole_answer(values)
    halved = dict(values, c_ea=values["c_ea"] * 2)
    ugf_halved, pm_halved = two_pole_answer(halved)
    assert ugf_halved != pytest.approx(ugf_hz, rel=0.05)
    assert abs(pm_halved - pm_deg) > 2.0


# ---- z1 ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("case, sign", [("miller_lhp.spice", 1), ("miller_rhp.spice", -1)])
def test_zero_on_miller_stand_in(tmp_path, case, sign):
    folder = run_bench(tmp_path, case)
    frequency, i_short, v_gate = loop.read_ac(folder / loop.ZERO_RUN, ("i(vz)", "v(xdut.gate)"))
    fit = loop.signed_zero(frequency, i_short / v_gate, case)
    z1_hz, _ = miller_zeros(case_values(case))
    print(f"{case}: z1 {fit.z1_hz:.5g} Hz against {z1_hz:.5g} Hz by hand, residue {fit.residue:.2g}")
    assert math.copysign(1, fit.z1_hz) == sign == math.copysign(1, z1_hz)
    assert fit.z1_hz == pytest.approx(z1_hz, rel=0.05)


def test_zero_is_not_the_branch_corner(tmp_path):
    # 1/(R_C C_C) is what a crossing of the two branch voltages gives; the zero is 1.25 times it here.
    values = case_values("miller_lhp.spice")
    folder = run_bench(tmp_path, "miller_lhp.spice")
    frequency, i_short, v_gate = loop.read_ac(folder / loop.ZERO_RUN, ("i(vz)", "v(xdut.gate)"))
    fit = loop.signed_zero(frequency, i_short / v_gate, "miller_lhp")
    corner_hz = 1 / (2 * math.pi * values["r_c"] * values["c_c"])
    assert fit.z1_hz != pytest.approx(corner_hz, rel=0.05)


@pytest.mark.parametrize("r_c, c_gd", [(5e3, 0.1e-12), (500.0, 0.1e-12), (20e3, 0.3e-12)])
def test_zero_fit_on_exact_transadmittance(r_c, c_gd):
    frequency = np.logspace(0, 9, 181)
    values = {"gm_pass": 1e-3, "r_c": r_c, "c_c": 10e-12, "c_gd": c_gd}
    response = miller_transadmittance(frequency, 1e-3, r_c, 10e-12, c_gd)
    fit = loop.signed_zero(frequency, response, "exact")
    least, other = miller_zeros(values)
    assert fit.z1_hz == pytest.approx(least, rel=1e-4)
    assert fit.other_hz == pytest.approx(other, rel=1e-2)


def test_zero_picks_least_magnitude_in_both_orders():
    # The left-half-plane zero is the least in one case and the right-half-plane one in the other.
    frequency = np.logspace(0, 9, 181)
    near_lhp = loop.signed_zero(frequency, miller_transadmittance(frequency, 1e-3, 5e3, 10e-12, 0.1e-12), "a")
    near_rhp = loop.signed_zero(frequency, miller_transadmittance(frequency, 1e-3, 500.0, 10e-12, 0.1e-12), "b")
    assert near_lhp.z1_hz > 0 > near_lhp.other_hz
    assert near_rhp.z1_hz < 0 < near_rhp.other_hz
    assert abs(near_lhp.z1_hz) < abs(near_lhp.other_hz)
    assert abs(near_rhp.z1_hz) < abs(near_rhp.other_hz)


def test_zero_fit_residue_bound():
    frequency = np.logspace(0, 9, 181)
    exact = miller_transadmittance(frequency, 1e-3, 5e3, 10e-12, 0.1e-12)
    ripple = 1 + 0.0098 * np.sin(np.log(frequency) * 7)
    fit = loop.signed_zero(frequency, exact * ripple, "ripple", bound=1.0)
    assert fit.residue > 0.001
    just_inside = loop.signed_zero(frequency, exact * ripple, "ripple", bound=fit.residue * 1.01)
    assert just_inside.residue == pytest.approx(fit.residue)
    with pytest.raises(PrasizeError, match="residue"):
        loop.signed_zero(frequency, exact * ripple, "ripple", bound=fit.residue * 0.99)


def test_zero_fit_needs_its_band():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(PrasizeError, match="fewer than 10"):
        loop.signed_zero(frequency, miller_transadmittance(frequency, 1e-3, 5e3, 10e-12, 0.1e-12), "high")


def test_zero_fit_refuses_a_complex_pair():
    frequency = np.logspace(0, 9, 181)
    s = 2j * math.pi * frequency
    w = 2 * math.pi * 1e5
    pair = (s ** 2 + 0.2 * w * s + w ** 2) / (w ** 2 * (1 + s / (2 * math.pi * 1e6)))
    with pytest.raises(PrasizeError, match="complex pair"):
        loop.signed_zero(frequency, pair, "pair")


# ---- crossing ----------------------------------------------------------------------------------

def two_pole_gain(frequency, gain, pole1_hz, pole2_hz):
    s = 1j * frequency
    return gain / ((1 + s / pole1_hz) * (1 + s / pole2_hz))


def test_crossing_by_hand():
    frequency = np.logspace(0, 9, 1801)
    gain = two_pole_gain(frequency, 1e4, 10.0, 1e5)
    result = loop.crossing(frequency, gain, "hand")
    a, b, c = (1 / 10.0 / 1e5) ** 2, 1 / 10.0 ** 2 + 1 / 1e5 ** 2, 1 - 1e8
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert result.ugf_hz == pytest.approx(f, rel=1e-3)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(f / 10) + math.atan(f / 1e5)), abs=0.05)


def test_crossing_none():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(PrasizeError, match="stays above"):
        loop.crossing(frequency, two_pole_gain(frequency, 1e9, 1e3, 1e7), "high")
    with pytest.raises(PrasizeError, match="not negative feedback|stays below"):
        loop.crossing(frequency, two_pole_gain(frequency, 0.5, 1e3, 1e7), "low")


def test_crossing_twice():
    frequency = np.logspace(0, 9, 181)
    s = 1j * frequency
    gain = 100 / (1 + s / 1e2) * (1 + s / 1e5) ** 2 / (1 + s / 1e7) ** 3
    magnitude_db = 20 * np.log10(np.abs(gain))
    assert np.count_nonzero(np.diff(magnitude_db > 0)) == 3
    with pytest.raises(PrasizeError, match="crosses 0 dB 3 times"):
        loop.crossing(frequency, gain, "twice")


def test_crossing_positive_feedback():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(PrasizeError, match="not negative feedback"):
        loop.crossing(frequency, -two_pole_gain(frequency, 1e4, 10.0, 1e5), "positive")


# ---- regulation check --------------------------------------------------------------------------

def test_regulation_bound():
    loop.check_regulation(1.8 * 1.0499, 1.8, "inside")
    loop.check_regulation(1.8 * 0.9501, 1.8, "inside")
    for vout in (1.8 * 1.0501, 1.8 * 0.9499, 3.2, math.nan):
        with pytest.raises(PrasizeError, match="does not regulate"):
            loop.check_regulation(vout, 1.8, "outside")


# ---- signed ratio ------------------------------------------------------------------------------

def test_signed_ratio():
    assert loop.signed_ratio(2.0, 1.0) == pytest.approx(2.0)
    assert loop.signed_ratio(1.0, 2.0) == pytest.approx(0.5)
    assert loop.signed_ratio(1.0, -1.0) == pytest.approx(-1.0)
    assert loop.signed_ratio(-1.0, -1.0) == pytest.approx(-1.0)
    assert loop.signed_ratio(-1.0, 1.0) == pytest.approx(-1.0)
    with pytest.raises(PrasizeError):
        loop.signed_ratio(1.0, 0.0)


# ---- post script and its inputs ----------------------------------------------------------------

def write_inputs(folder: Path, rows: list[str]) -> tuple[Path, Path]:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    predictions = folder / "predictions.csv"
    predictions.write_text("# generated by a test\n" + "corner,vin_v,iload_a,ugf_hz,z1_hz\n" + "\n".join(rows) + "\n")
    return sizes, predictions


@pytest.mark.parametrize("case", ["miller_lhp.spice", "miller_rhp.spice"])
def test_post_prints_every_figure(tmp_path, case):
    folder = run_bench(tmp_path, case)
    sizes, predictions = write_inputs(tmp_path, ["tt,3.3,0,1e5,2e6", "tt,3.6,0,1e5,2e6"])
    lines = loop.post(folder, sizes, predictions, "tt", "3.3", "0")
    print("\n".join(lines))
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["pm_deg", "ugf_hz", "z1_hz", "ugf_ratio", "z1_ratio"]
    values = {name: float(value) for name, value in figures.items()}
    assert values["ugf_ratio"] == pytest.approx(1e5 / values["ugf_hz"], rel=1e-4)
    if case == "miller_rhp.spice":
        assert values["z1_hz"] < 0 and values["z1_ratio"] < 0
    else:
        assert values["z1_ratio"] == pytest.approx(2e6 / values["z1_hz"], rel=1e-4)


def test_prediction_lookup(tmp_path):
    _, predictions = write_inputs(tmp_path, ["tt,2,0,1e5,2e6", "tt,2,0.002,3e5,4e6", "ss_hot,2,0.002,5e5,6e6"])
    rows = loop.read_predictions(predictions)
    assert loop.prediction(rows, "tt", 2.0, 2e-3, predictions) == {"ugf_hz": 3e5, "z1_hz": 4e6}
    assert loop.prediction(rows, "ss_hot", 2.0, 2e-3, predictions) == {"ugf_hz": 5e5, "z1_hz": 6e6}
    with pytest.raises(PrasizeError, match="no prediction at corner tt, VIN 2.5 V"):
        loop.prediction(rows, "tt", 2.5, 0.0, predictions)
    with pytest.raises(PrasizeError, match="no prediction at corner fs_cold"):
        loop.prediction(rows, "fs_cold", 2.0, 0.0, predictions)
    with pytest.raises(PrasizeError, match="load 1e-05 A"):
        loop.prediction(rows, "tt", 2.0, 1e-5, predictions)


def test_prediction_garbled(tmp_path):
    _, predictions = write_inputs(tmp_path, ["tt,2,0,fast,2e6"])
    with pytest.raises(PrasizeError, match="ugf_hz .* not a number"):
        loop.prediction(loop.read_predictions(predictions), "tt", 2.0, 0.0, predictions)
    _, predictions = write_inputs(tmp_path, ["tt,2,0,0,2e6"])
    with pytest.raises(PrasizeError, match="ugf_hz"):
        loop.prediction(loop.read_predictions(predictions), "tt", 2.0, 0.0, predictions)
    predictions.write_text("corner;vin_v\n")
    with pytest.raises(PrasizeError, match="expected columns"):
        loop.read_predictions(predictions)
    with pytest.raises(PrasizeError, match="predictions not found"):
        loop.read_predictions(tmp_path / "absent.csv")


def test_post_missing_run_files(tmp_path):
    sizes, predictions = write_inputs(tmp_path, ["tt,3.3,0,1e5,2e6"])
    with pytest.raises(PrasizeError, match="operating point did not finish"):
        loop.post(tmp_path, sizes, predictions, "tt", "3.3", "0")
    (tmp_path / loop.OPERATING_POINT).write_text("vout_v = 1.8\n")
    with pytest.raises(PrasizeError, match="AC run did not finish"):
        loop.post(tmp_path, sizes, predictions, "tt", "3.3", "0")


def test_post_bad_environment_values(tmp_path):
    sizes, predictions = write_inputs(tmp_path, ["tt,3.3,0,1e5,2e6"])
    with pytest.raises(PrasizeError, match="SIGNOFF_VDD"):
        loop.post(tmp_path, sizes, predictions, "tt", "high", "0")
    with pytest.raises(PrasizeError, match="no prediction"):
        loop.post(tmp_path, sizes, predictions, "tt", "2.0", "0")


def test_operating_point_garbled(tmp_path):
    path = tmp_path / loop.OPERATING_POINT
    path.write_text("vout_v = high\n")
    with pytest.raises(PrasizeError, match="not 'name = number'"):
        loop.read_operating_point(path)
    path.write_text("vout_v = nan\n")
    with pytest.raises(PrasizeError, match="not 'name = number'"):
        loop.read_operating_point(path)


def test_ac_file_garbled(tmp_path):
    path = tmp_path / "run.txt"
    rows = "\n".join(f" {f:e} 1 0 2 0" for f in np.logspace(0, 3, 20))
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + rows + "\n")
    frequency, a, b = loop.read_ac(path, ("v(a)", "v(b)"))
    assert len(frequency) == 20 and a[0] == 1 and b[0] == 2
    with pytest.raises(PrasizeError, match="header"):
        loop.read_ac(path, ("v(a)", "v(c)"))
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + rows + "\n 1e4 1 0 nan\n")
    with pytest.raises(PrasizeError, match="columns"):
        loop.read_ac(path, ("v(a)", "v(b)"))
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + rows + "\n 1e4 1 0 x 0\n")
    with pytest.raises(PrasizeError, match="not numbers"):
        loop.read_ac(path, ("v(a)", "v(b)"))
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + rows.replace(" 1 0 2 0", " 1 0 nan 0", 1) + "\n")
    with pytest.raises(PrasizeError, match="nan or inf"):
        loop.read_ac(path, ("v(a)", "v(b)"))
