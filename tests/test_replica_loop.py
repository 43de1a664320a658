"""Replica loop bench against a circuit with a known answer"""

import json
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize.bench import loop, replica
from prasize.bench.render import render_benches
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.sizes import load_sizes
from prasize.views.render import render_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "replica"


def case_values(name: str) -> dict[str, float]:
    return stand_in.case_values(CASES / name)


def run_bench(tmp_path: Path, case: str, iload: str = "0") -> Path:
    return stand_in.run_bench(tmp_path, "replica_loop", CASES / case, iload)


def two_pole_answer(values: dict[str, float]) -> tuple[float, float]:
    """UGF in Hz and PM in degrees of the replica stand-in, by hand."""
    # A1's gate load hangs on the tap once the loop is closed
    r_tap = 1 / (1 / values["r_bottom"] + 1 / values["r_gate"])
    beta = r_tap / (values["r_top"] + r_tap)
    r_load = 1 / (1 / values["r_rep"] + 1 / (values["r_top"] + r_tap))
    gain = values["gm_a1"] * values["r_a1"] * values["gm_rep"] * r_load * beta
    tau1 = values["r_a1"] * values["c_a1"]
    tau2 = r_load * values["c_rep"]

    return stand_in.two_pole_crossing(gain, tau1, tau2)


# ---- Tian's probe ------------------------------------------------------------------------------

@pytest.mark.parametrize("iload", ["0", "2m"])
def test_probe_on_two_pole_stand_in(tmp_path, iload):
    folder = run_bench(tmp_path, "two_pole.spice", iload)
    result = replica.measure(folder, 1.8, 0.6)
    ugf_hz, pm_deg = two_pole_answer(case_values("two_pole.spice"))
    print(f"UGF {result.ugf_hz:.5g} Hz against {ugf_hz:.5g} Hz by hand; "
          f"PM {result.pm_deg:.3f} against {pm_deg:.3f} deg")
    assert result.ugf_hz == pytest.approx(ugf_hz, rel=0.05)
    assert result.pm_deg == pytest.approx(pm_deg, abs=2.0)


def test_probe_voltage_injection_alone_misses(tmp_path):
    # A1's gate load is as large as the tap's lower resistor, so the voltage injection alone is off.
    folder = run_bench(tmp_path, "two_pole.spice")
    frequency, v_fbr, v_fba = loop.read_ac(folder / replica.VOLTAGE_RUN, ("v(fbr)", "v(fba)"))
    ugf_hz, _ = two_pole_answer(case_values("two_pole.spice"))
    voltage_only = loop.crossing(frequency, -v_fbr / v_fba, "replica")
    print(f"voltage injection alone: UGF {voltage_only.ugf_hz:.5g} Hz against {ugf_hz:.5g} Hz")
    assert voltage_only.ugf_hz != pytest.approx(ugf_hz, rel=0.05)

    # Swap the two current shares
    _, _, i_probe = loop.read_ac(folder / replica.CURRENT_RUN, ("v(fbr)", "i(vi)"))
    swapped = loop.tian(v_fbr, v_fba, -i_probe, 1 + i_probe)
    try:
        result = loop.crossing(frequency, swapped, "replica")
    except PrasizeError:
        return
    assert result.ugf_hz != pytest.approx(ugf_hz, rel=0.05)


def test_probe_sign(tmp_path):
    folder = run_bench(tmp_path, "two_pole.spice")
    frequency, gain = replica.replica_gain(folder)
    with pytest.raises(PrasizeError, match="not negative feedback"):
        loop.crossing(frequency, -gain, "replica")


def test_hand_answer_catches_a_factor_of_two():
    values = case_values("two_pole.spice")
    ugf_hz, pm_deg = two_pole_answer(values)
    for name in ("c_a1", "gm_rep"):
        changed = dict(values, **{name: values[name] * 2})
        ugf_changed, pm_changed = two_pole_answer(changed)
        print(f"{name} twice: UGF {ugf_changed:.4g} against {ugf_hz:.4g} Hz, "
              f"PM {pm_changed:.2f} against {pm_deg:.2f} deg")
        assert ugf_changed != pytest.approx(ugf_hz, rel=0.05)
        assert abs(pm_changed - pm_deg) > 2.0


# ---- operating point ---------------------------------------------------------------------------

def write_operating_point(folder: Path, vout_v: float, fbr_v: float) -> None:
    (folder / replica.OPERATING_POINT).write_text(f"vout_v = {vout_v!r}\nfbr_v = {fbr_v!r}\n")


def test_replica_tap_bound(tmp_path):
    # Just inside, the check passes and the missing AC run stops; just outside, the operating point stops.
    for fbr_v in (0.6 * 1.0499, 0.6 * 0.9501):
        write_operating_point(tmp_path, 1.8, fbr_v)
        with pytest.raises(PrasizeError, match="AC run did not finish"):
            replica.measure(tmp_path, 1.8, 0.6)
    for fbr_v in (0.6 * 1.0501, 0.6 * 0.9499, 0.0):
        write_operating_point(tmp_path, 1.8, fbr_v)
        with pytest.raises(PrasizeError, match="does not regulate: FBR"):
            replica.measure(tmp_path, 1.8, 0.6)


def test_output_bound(tmp_path):
    write_operating_point(tmp_path, 1.8 * 1.0501, 0.6)
    with pytest.raises(PrasizeError, match="does not regulate: VOUT"):
        replica.measure(tmp_path, 1.8, 0.6)


def test_operating_point_lines(tmp_path):
    (tmp_path / replica.OPERATING_POINT).write_text("vout_v = 1.8\n")
    with pytest.raises(PrasizeError, match=r"replica_op.txt: no fbr_v line"):
        replica.measure(tmp_path, 1.8, 0.6)
    with pytest.raises(PrasizeError, match="operating point did not finish"):
        replica.measure(tmp_path / "absent", 1.8, 0.6)


def test_garbled_current_run(tmp_path):
    write_operating_point(tmp_path, 1.8, 0.6)
    rows = "\n".join(f" {f:e} 1 0 2 0" for f in np.logspace(0, 3, 20))
    (tmp_path / replica.VOLTAGE_RUN).write_text(" frequency v(fbr) v(fbr) v(fba) v(fba)\n" + rows + "\n")
    (tmp_path / replica.CURRENT_RUN).write_text(" frequency v(vout) v(vout) i(vi) i(vi)\n" + rows + "\n")
    with pytest.raises(PrasizeError, match=r"replica_i.txt: header"):
        replica.measure(tmp_path, 1.8, 0.6)


# ---- the cut variant ---------------------------------------------------------------------------

def cut_variants() -> dict[str, str]:
    sizes = load_sizes(ROOT / "netlist" / "sky130" / "sizes.json")
    return render_cells(sizes, load_kit("sky130"), "netlist/sky130/sizes.json", cut=True)


def test_cut_variant_moves_only_the_input_gate():
    cut = cut_variants()
    committed = (ROOT / "netlist" / "sky130" / "ldo_ctrl.spice").read_text()

    def devices(text):
        return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}

    before, after = devices(committed), devices(cut["ldo_ctrl_cut"])
    assert set(before) == set(after)
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"XAMIN1"}
    assert before["XAMIN1"][1] == "FBR" and after["XAMIN1"][1] == "FBA"
    assert ".subckt ldo_ctrl_cut VIN VREF GATE VREF_GATE VCTRL IBIAS BP BPC BNC VSS FBR FBA" in cut["ldo_ctrl_cut"]
    assert ".subckt ldo_cut VIN VOUT SENSE VREF IBIAS VSS FBR FBA" in cut["ldo_cut"]
    assert "FBR FBA ldo_ctrl_cut" in cut["ldo_cut"]
    assert "m=" not in "".join(line for line in cut["ldo_cut"].splitlines() if " ldo_ctrl_cut" in line)


def test_cut_variant_refuses_other_kits_sizes():
    sizes = {"kit": "sg13g2", "cells": {}, "_path": "sizes.json"}
    with pytest.raises(PrasizeError, match="sizes.json: sizes are for kit 'sg13g2'"):
        render_cells(sizes, load_kit("sky130"), "sizes.json", cut=True)


def test_committed_deck_equals_a_fresh_rendering():
    kit = load_kit("sky130")
    sizes = load_sizes(ROOT / "netlist" / "sky130" / "sizes.json")
    fresh = render_benches(kit, sizes)["replica_loop"]
    assert fresh == (ROOT / "benches" / "sky130" / "replica_loop.sp").read_text()
    assert fresh.splitlines()[1].startswith("* Generated by `prasize benches --kit sky130`")


# ---- post script -------------------------------------------------------------------------------

def write_sizes(folder: Path, vout_v: object = 1.8, vref_v: object = 0.6) -> Path:
    path = folder / "sizes.json"
    path.write_text(json.dumps({"kit": "sky130", "vout_v": vout_v, "vref_v": vref_v, "cells": {}}))
    return path


def test_post_on_two_pole_stand_in(tmp_path):
    folder = run_bench(tmp_path, "two_pole.spice")
    lines = replica.post(folder, write_sizes(tmp_path))
    print("\n".join(lines))
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["pm_deg", "ugf_hz"]
    ugf_hz, pm_deg = two_pole_answer(case_values("two_pole.spice"))
    assert float(figures["ugf_hz"]) == pytest.approx(ugf_hz, rel=0.05)
    assert float(figures["pm_deg"]) == pytest.approx(pm_deg, abs=2.0)


def test_post_script_prints_the_figures(tmp_path, capsys):
    folder = run_bench(tmp_path, "two_pole.spice")
    names = stand_in.post_script_names(capsys, "replica_loop", folder, write_sizes(tmp_path))
    assert names == ["pm_deg", "ugf_hz"]


def test_post_takes_the_reference_from_the_sizes(tmp_path):
    # FBR sits at the stand-in's 0.6 V, so a VREF of 1.2 V leaves it far outside
    folder = run_bench(tmp_path, "two_pole.spice")
    with pytest.raises(PrasizeError, match="does not regulate: FBR"):
        replica.post(folder, write_sizes(tmp_path, vref_v=1.2))


def test_post_refuses_garbled_sizes(tmp_path):
    folder = run_bench(tmp_path, "two_pole.spice")
    for vref_v in ("0.6", None, -0.6, True):
        print(f"vref_v {vref_v!r}")
        with pytest.raises(PrasizeError, match="vref_v is"):
            replica.post(folder, write_sizes(tmp_path, vref_v=vref_v))
    (tmp_path / "sizes.json").write_text('{"kit": "sky130", "vout_v": 1.8')
    with pytest.raises(PrasizeError, match="sizes.json: no readable vout_v"):
        replica.post(folder, tmp_path / "sizes.json")
    with pytest.raises(PrasizeError, match="sizes not found"):
        replica.post(folder, tmp_path / "absent.json")
