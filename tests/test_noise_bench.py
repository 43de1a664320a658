"""Noise bench against circuits with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import noise
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "noise"
BOLTZMANN = 1.380649e-23
# ngspice's default temperature, 27 C
KELVIN = 300.15
# Bound of the known answers
BOUND = 0.02


def case_values(name: str) -> dict[str, float]:
    return stand_in.case_values(CASES / name)


def run_bench(tmp_path: Path, case: str) -> Path:
    folder = tmp_path / case.removesuffix(".spice")
    folder.mkdir()
    return stand_in.run_bench(folder, "noise", CASES / case)


def write_sizes(folder: Path) -> Path:
    sizes = folder / "sizes.json"
    sizes.write_text('{"vout_v": 1.8}')
    return sizes


def post_figure(folder: Path) -> float:
    lines = noise.post(folder, write_sizes(folder))
    print("\n".join(lines))
    name, value = lines[0].split(" = ")
    assert name == "vout_noise_uvrms" and len(lines) == 1
    return float(value)


def resistor_uvrms(r_ohm: float) -> float:
    """4kTR over the band, by hand."""
    low_hz, high_hz = noise.BAND_HZ
    return math.sqrt(4 * BOLTZMANN * KELVIN * r_ohm * (high_hz - low_hz)) * 1e6


def rc_uvrms(r_ohm: float, c_farad: float) -> float:
    """4kTR/(1 + (f/fc)^2) over the band, by hand."""
    low_hz, high_hz = noise.BAND_HZ
    corner_hz = 1 / (2 * math.pi * r_ohm * c_farad)
    span = math.atan(high_hz / corner_hz) - math.atan(low_hz / corner_hz)
    return math.sqrt(4 * BOLTZMANN * KELVIN * r_ohm * corner_hz * span) * 1e6


def within_bound(measured: float, by_hand: float) -> bool:
    return abs(measured / by_hand - 1) <= BOUND


# ---- known answers -----------------------------------------------------------------------------

def test_resistor_against_4ktr(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    measured = post_figure(folder)
    by_hand = resistor_uvrms(case_values("resistor.spice")["r_load"])
    print(f"resistor: {measured:.5g} uVrms against 4kTR {by_hand:.5g} uVrms by hand, "
          f"{100 * (measured / by_hand - 1):+.3f}%")
    assert within_bound(measured, by_hand)


def test_known_answer_bound(tmp_path):
    by_hand = resistor_uvrms(case_values("resistor.spice")["r_load"])
    off_value = case_values("resistor_off.spice")["r_load"]
    measured_off = post_figure(run_bench(tmp_path, "resistor_off.spice"))
    print(f"resistor_off: {measured_off:.5g} uVrms, {100 * (measured_off / by_hand - 1):+.3f}% from the first "
          f"resistor's answer, {100 * (measured_off / resistor_uvrms(off_value) - 1):+.3f}% from its own")
    assert within_bound(measured_off, resistor_uvrms(off_value))
    assert not within_bound(measured_off, by_hand)
    assert 1.02 < measured_off / by_hand < 1.025

    # Refuse a factor of 2 in power or in rms
    for factor in (2.0, 0.5, math.sqrt(2), math.sqrt(0.5)):
        assert not within_bound(by_hand * factor, by_hand)


def test_resistor_and_capacitor_against_hand(tmp_path):
    values = case_values("resistor_rc.spice")
    folder = run_bench(tmp_path, "resistor_rc.spice")
    measured = post_figure(folder)
    by_hand = rc_uvrms(values["r_load"], values["c_load"])
    print(f"resistor_rc: {measured:.5g} uVrms against {by_hand:.5g} uVrms by hand, "
          f"{100 * (measured / by_hand - 1):+.3f}%")
    assert within_bound(measured, by_hand)
    assert not within_bound(measured, resistor_uvrms(values["r_load"]))


def test_integral_against_ngspice_total(tmp_path):
    folder = run_bench(tmp_path, "resistor_rc.spice")
    frequency, columns = noise.read_spectrum(folder / noise.SPECTRUM)
    power = noise.band_power(frequency, columns[noise.TOTAL_NAME])
    spice_power = noise.read_operating_point(folder / noise.TOTAL)["onoise_total"]
    print(f"resistor_rc: integral {power:.7g} V^2 against ngspice's onoise_total {spice_power:.7g} V^2, "
          f"{power / spice_power - 1:+.2e}")
    assert power == pytest.approx(spice_power, rel=1e-5)


@pytest.mark.parametrize("exponent", [0.0, -1.0, -2.0, 2.0, -0.5])
def test_band_power_of_power_laws(exponent):
    frequency = np.logspace(1, 5, 81)
    density = 1e-15 * (frequency / 1e3) ** exponent
    if exponent == -1.0:
        by_hand = 1e-15 * 1e3 * math.log(1e5 / 10)
    else:
        by_hand = 1e-15 * 1e3 ** -exponent * (1e5 ** (exponent + 1) - 10 ** (exponent + 1)) / (exponent + 1)
    result = noise.band_power(frequency, density)
    print(f"f^{exponent:g}: {result:.7g} against {by_hand:.7g} by hand")
    assert result == pytest.approx(by_hand, rel=1e-9)


# ---- contributors ------------------------------------------------------------------------------

def test_ladder_contributors(tmp_path):
    values = case_values("ladder.spice")
    folder = run_bench(tmp_path, "ladder.spice")
    post_figure(folder)
    lines = (folder / noise.CONTRIBUTORS).read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == "device,uvrms,share"
    rows = [line.split(",") for line in lines[1:]]
    resistors = {name: value for name, value in values.items() if name.startswith("r_")}
    total = sum(resistors.values())
    expected = sorted(resistors, key=resistors.get, reverse=True)[:5]
    assert [row[0] for row in rows] == [f"xdut.r{name[2:]}" for name in expected]
    for row, name in zip(rows, expected):
        assert float(row[1]) == pytest.approx(resistor_uvrms(resistors[name]), rel=1e-3)
        assert float(row[2]) == pytest.approx(resistors[name] / total, abs=1e-4)


def synthetic_columns(order: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Six resistors of unequal noise, in the given order, with their sources and the total."""
    frequency = np.logspace(1, 5, 21)
    levels = {"ra": 3.0, "rb": 6.0, "rc": 1.0, "rd": 5.0, "re": 2.0, "rf": 4.0}
    columns = {}
    for name in order:
        columns[f"onoise_r.xdut.{name}"] = np.full_like(frequency, levels[name] * 1e-16)
        columns[f"onoise_r.xdut.{name}_thermal"] = np.full_like(frequency, levels[name] * 1e-16)
        columns[f"onoise_r.xdut.{name}_1overf"] = np.zeros_like(frequency)
    columns[noise.TOTAL_NAME] = np.full_like(frequency, sum(levels.values()) * 1e-16)
    return frequency, columns


@pytest.mark.parametrize("order", [["ra", "rb", "rc", "rd", "re", "rf"], ["rf", "re", "rd", "rc", "rb", "ra"]])
def test_five_largest_in_either_order(order):
    print(f"contributors given as {', '.join(order)}")
    frequency, columns = synthetic_columns(order)
    figures = noise.measure_spectrum(frequency, columns, "synthetic")
    assert [item.device for item in figures.contributors] == ["xdut.rb", "xdut.rd", "xdut.rf", "xdut.ra", "xdut.re"]
    assert [item.share for item in figures.contributors] == pytest.approx([6 / 21, 5 / 21, 4 / 21, 3 / 21, 2 / 21])
    powers = {name: float(k) for k, name in enumerate(order)}
    assert [name for name, _ in noise.largest(powers)] == list(reversed(order))[:5]


def test_largest_with_fewer_devices():
    assert noise.largest({"b": 1.0, "a": 2.0}) == [("a", 2.0), ("b", 1.0)]
    assert noise.largest({"b": 1.0, "a": 1.0}) == [("a", 1.0), ("b", 1.0)]


def test_device_names_of_the_kit():
    cases = {
        "onoise.m.xdut.xbias.xmn0.msky130_fd_pr__nfet_g5v0d10v5": "xdut.xbias.xmn0",
        "onoise.m.xdut.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5": "xdut.xpass.xm1",
        "onoise_r.xdut.xdiv.xr1_1.x0.rbody": "xdut.xdiv.xr1_1",
        "onoise_r.xdut.xdiv.xr1_1.x0.rhead": "xdut.xdiv.xr1_1",
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5": "xdut.x0",
        "onoise_r.xdut.x0.x0.rbody": "xdut.x0",
        "onoise_r.xdut.rload": "xdut.rload",
        "onoise_r1": "r1",
    }
    for vector, device in cases.items():
        assert noise.device_name(vector) == device


def test_resistor_head_and_body_sum():
    # A kit resistor's head and body are one device; r1 and r1_1 stay two.
    frequency = np.logspace(1, 5, 21)
    columns = {
        "onoise_r.xdut.xr1.x0.rbody": np.full_like(frequency, 3e-16),
        "onoise_r.xdut.xr1.x0.rbody_thermal": np.full_like(frequency, 3e-16),
        "onoise_r.xdut.xr1.x0.rhead": np.full_like(frequency, 1e-16),
        "onoise_r.xdut.xr1.x0.rhead_thermal": np.full_like(frequency, 1e-16),
        "onoise_r1": np.full_like(frequency, 2e-16),
        "onoise_r1_1": np.full_like(frequency, 1e-16),
        noise.TOTAL_NAME: np.full_like(frequency, 7e-16),
    }
    devices = noise.device_spectra(columns, "synthetic")
    assert {name: density[0] for name, density in devices.items()} == pytest.approx(
        {"xdut.xr1": 4e-16, "r1": 2e-16, "r1_1": 1e-16})


# ---- bad input ---------------------------------------------------------------------------------

def test_negative_device_fails(tmp_path):
    folder = run_bench(tmp_path, "negative.spice")
    with pytest.raises(PrasizeError, match=r"device xdut\.rnegative .* reads -[0-9.e-]+ V\^2/Hz") as caught:
        noise.post(folder, write_sizes(folder))
    print(caught.value)
    assert not (folder / noise.CONTRIBUTORS).exists()


def test_negative_source_fails_while_its_device_is_positive():
    frequency, columns = synthetic_columns(["ra", "rb", "rc", "rd", "re", "rf"])
    columns["onoise_r.xdut.rc_1overf"] = np.full_like(frequency, -1e-18)
    with pytest.raises(PrasizeError, match=r"device xdut\.rc \(onoise_r\.xdut\.rc_1overf\) reads -1e-18"):
        noise.measure_spectrum(frequency, columns, "synthetic")


def test_nan_device_fails(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    path = folder / noise.SPECTRUM
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("onoise_r.xdut.rload_thermal")
    fields = lines[5].split()
    fields[column] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PrasizeError, match=r"device xdut\.rload \(onoise_r\.xdut\.rload_thermal\) reads nan") as caught:
        noise.post(folder, write_sizes(folder))
    print(caught.value)


def test_negative_or_nan_total_fails():
    for value in (-1e-16, math.nan):
        frequency, columns = synthetic_columns(["ra", "rb", "rc", "rd", "re", "rf"])
        columns[noise.TOTAL_NAME][3] = value
        with pytest.raises(PrasizeError, match="the total reads"):
            noise.measure_spectrum(frequency, columns, "synthetic")


def test_missing_files_fail(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    sizes = write_sizes(folder)
    for name, message in ((noise.TOTAL, "noise run did not finish"),
                          (noise.SPECTRUM, "noise run did not finish"),
                          (noise.OPERATING_POINT, "operating point did not finish")):
        text = (folder / name).read_text()
        (folder / name).unlink()
        with pytest.raises(PrasizeError, match=message) as caught:
            noise.post(folder, sizes)
        print(caught.value)
        (folder / name).write_text(text)
    with pytest.raises(PrasizeError, match="sizes not found"):
        noise.post(folder, folder / "absent.json")


def test_garbled_lines_fail(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    sizes = write_sizes(folder)
    path = folder / noise.SPECTRUM
    original = path.read_text()
    lines = original.splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PrasizeError, match="line 4 is not numbers"):
        noise.post(folder, sizes)
    path.write_text(original + " 1e5 1e5\n")
    with pytest.raises(PrasizeError, match="has 2 columns"):
        noise.post(folder, sizes)
    path.write_text(original.replace("onoise_spectrum", "onoise_sum"))
    with pytest.raises(PrasizeError, match="header"):
        noise.post(folder, sizes)
    path.write_text("")
    with pytest.raises(PrasizeError, match="empty"):
        noise.post(folder, sizes)
    path.write_text(original)
    (folder / noise.TOTAL).write_text("onoise_total = lots\n")
    with pytest.raises(PrasizeError, match="not 'name = number'"):
        noise.post(folder, sizes)


def test_short_spectrum_fails(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    sizes = write_sizes(folder)
    path = folder / noise.SPECTRUM
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(PrasizeError, match="spans 10 to 89125.1, expected 10 to 100000") as caught:
        noise.post(folder, sizes)
    print(caught.value)
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(PrasizeError, match="spans 11.2202 to 100000"):
        noise.post(folder, sizes)


def test_devices_must_sum_to_the_total():
    frequency, columns = synthetic_columns(["ra", "rb", "rc", "rd", "re", "rf"])
    columns["onoise_r.xdut.rc"] = columns["onoise_r.xdut.rc"] * 1.01
    with pytest.raises(PrasizeError, match="sums to"):
        noise.measure_spectrum(frequency, columns, "synthetic")


def test_total_must_match_ngspice(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    sizes = write_sizes(folder)
    spice_power = noise.read_operating_point(folder / noise.TOTAL)["onoise_total"]
    for factor, message in ((1.01, "integrates to"), (-1, "cannot be negative")):
        (folder / noise.TOTAL).write_text(f"onoise_total = {factor * spice_power:e}\n")
        with pytest.raises(PrasizeError, match=message) as caught:
            noise.post(folder, sizes)
        print(caught.value)


def test_operating_point_must_regulate(tmp_path):
    folder = run_bench(tmp_path, "resistor.spice")
    (folder / noise.OPERATING_POINT).write_text("vout_v = 2.5\n")
    with pytest.raises(PrasizeError, match="does not regulate"):
        noise.post(folder, write_sizes(folder))
