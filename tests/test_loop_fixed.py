"""Fixed-R_C loop bench against a circuit with a known answer"""

from pathlib import Path

import pytest
import stand_in

from prasize.bench import loop_fixed
from prasize.bench.render import render_benches
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "loop_fixed"


def run_bench(tmp_path: Path) -> Path:
    return stand_in.run_bench(tmp_path, "loop_fixed", CASES / "two_pole.spice")


def two_pole_answer() -> tuple[float, float]:
    """UGF in Hz and PM in degrees of the two-pole stand-in, by hand."""
    values = stand_in.case_values(CASES / "two_pole.spice")
    beta = values["r_bottom"] / (values["r_top"] + values["r_bottom"])
    r_load = 1 / (1 / values["r_out"] + 1 / (values["r_top"] + values["r_bottom"]))
    gain = beta * values["gm_ea"] * values["r_ea"] * values["gm_pass"] * r_load
    tau1 = values["r_ea"] * values["c_ea"]
    tau2 = r_load * values["c_load"]

    return stand_in.two_pole_crossing(gain, tau1, tau2)


def write_sizes(folder: Path, vout_v: float = 1.8) -> Path:
    path = folder / "sizes.json"
    path.write_text(f'{{"vout_v": {vout_v}}}')
    return path


def test_deck_holds_the_variant_and_no_control_node():
    deck = render_benches(stand_in.KIT, stand_in.SIZES)["loop_fixed"]
    print(deck)
    assert "Xdut VIN VOUT SENSE VREF IBIAS 0 ldo_fixed_rc" in deck
    assert "vctrl" not in deck.lower() and "vref_gate" not in deck.lower()
    assert "VI SENSE VOUT dc 0 ac 1" in deck


def test_committed_deck_is_the_rendered_one():
    from prasize.kits import load_kit
    from prasize.sizes import load_sizes

    sizes = load_sizes(Path("netlist/sky130/sizes.json"))
    rendered = render_benches(load_kit("sky130"), sizes)["loop_fixed"]
    assert Path("benches/sky130/loop_fixed.sp").read_text() == rendered


def test_post_on_two_pole_stand_in(tmp_path):
    folder = run_bench(tmp_path)
    lines = loop_fixed.post(folder, write_sizes(tmp_path))
    print("\n".join(lines))
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["pm_deg", "ugf_hz"]
    ugf_hz, pm_deg = two_pole_answer()
    print(f"UGF {float(figures['ugf_hz']):.5g} Hz against {ugf_hz:.5g} Hz by hand; "
          f"PM {float(figures['pm_deg']):.3f} against {pm_deg:.3f} deg")
    assert float(figures["ugf_hz"]) == pytest.approx(ugf_hz, rel=0.05)
    assert float(figures["pm_deg"]) == pytest.approx(pm_deg, abs=2.0)


def test_post_script_prints_the_figures(tmp_path, capsys):
    folder = run_bench(tmp_path)
    assert stand_in.post_script_names(capsys, "loop_fixed", folder, write_sizes(tmp_path)) == ["pm_deg", "ugf_hz"]


def test_post_refuses_a_point_that_does_not_regulate(tmp_path):
    folder = run_bench(tmp_path)
    with pytest.raises(PrasizeError, match="does not regulate: VOUT = 1.8 V against 2.5 V"):
        loop_fixed.post(folder, write_sizes(tmp_path, 2.5))
    (folder / loop_fixed.OPERATING_POINT).write_text("vout_v = 2.81\ngate_v = 1.0\n")
    with pytest.raises(PrasizeError, match="does not regulate: VOUT = 2.81 V"):
        loop_fixed.post(folder, write_sizes(tmp_path))


def test_post_missing_files(tmp_path):
    sizes = write_sizes(tmp_path)
    with pytest.raises(PrasizeError, match="operating point did not finish"):
        loop_fixed.post(tmp_path, sizes)
    (tmp_path / loop_fixed.OPERATING_POINT).write_text("gate_v = 1.0\n")
    with pytest.raises(PrasizeError, match="no vout_v line"):
        loop_fixed.post(tmp_path, sizes)
    (tmp_path / loop_fixed.OPERATING_POINT).write_text("vout_v = 1.8\n")
    with pytest.raises(PrasizeError, match="loop_fixed_v.txt: not written; the AC run did not finish"):
        loop_fixed.post(tmp_path, sizes)
    with pytest.raises(PrasizeError, match="sizes not found"):
        loop_fixed.post(tmp_path, tmp_path / "absent.json")


def test_post_refuses_a_garbled_run(tmp_path):
    folder = run_bench(tmp_path)
    path = folder / loop_fixed.VOLTAGE_RUN
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [" 1e4 1 0 x 0"] + lines[40:]) + "\n")
    with pytest.raises(PrasizeError, match="not numbers"):
        loop_fixed.post(folder, write_sizes(tmp_path))

