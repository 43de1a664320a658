"""gm/ID table check against direct runs"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from prasize import spice
from prasize.errors import PrasizeError
from prasize.gmid import check
from prasize.gmid.sweep import NOISE_QUANTITIES, QUANTITIES, VDS_V, device, kit_corners
from prasize.gmid.table import DeviceTable, load_corner
from prasize.kits import load_kit

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "gmid_sky130_tt.npz"
LOG = Path("check/direct/ngspice.log")
OMEGA = 2 * math.pi * 1e6
# The figures that the values below give for either polarity, worked by hand.
EXPECTED = dict(id=1e-4, gm=2e-4, gds=2e-5, gmb=5e-5, cgg=3e-15, cgd=1e-15, vth=0.9, vdsat=0.15,
                conductance=5e-4, thermal_noise=2e-24, flicker_noise=1e-20, flicker_exponent=0.9)


def _values(polarity: int) -> dict[str, float]:
    """A direct run's results for a device of either polarity at VGS 1.105, VDS 1.0, VSB 0.3 V."""
    s = polarity
    return {
        # The drain source takes the device's current in at its + node with the opposite sign.
        "sat_i_a": -s * 1e-4, "sat_vth_raw_v": s * 0.9, "sat_vdsat_raw_v": s * 0.15,
        # Gate up 10 mV: current up 2 uA for NMOS, down 2 uA for PMOS (gm 2e-4 S).
        "sat_vg_low_v": s * 1.105 - 0.005, "sat_vg_high_v": s * 1.105 + 0.005,
        "sat_i_vg_low_a": -s * (1e-4 - s * 1e-6), "sat_i_vg_high_a": -s * (1e-4 + s * 1e-6),
        # Drain up 100 mV: 2 uA (gds 2e-5 S).
        "sat_vd_low_v": s * 1.0 - 0.05, "sat_vd_high_v": s * 1.0 + 0.05,
        "sat_i_vd_low_a": -s * (1e-4 - s * 1e-6), "sat_i_vd_high_a": -s * (1e-4 + s * 1e-6),
        # Bulk up 40 mV: 2 uA (gmb 5e-5 S).
        "sat_vb_low_v": -s * 0.3 - 0.02, "sat_vb_high_v": -s * 0.3 + 0.02,
        "sat_i_vb_low_a": -s * (1e-4 - s * 1e-6), "sat_i_vb_high_a": -s * (1e-4 + s * 1e-6),
        # Gate drive: current out of the + node (cgg 3 fF). Drain drive: current into it (cgd 1 fF).
        "sat_ig_gate_drive_imag_a": -OMEGA * 3e-15, "sat_ig_drain_drive_imag_a": OMEGA * 1e-15,
        # M_P2's drain through zero, 2 mV: 1 uA out of the + node (5e-4 S).
        "ohmic_vd_low_v": -0.001, "ohmic_vd_high_v": 0.001, "ohmic_i_low_a": 5e-7, "ohmic_i_high_a": -5e-7,
        "step_points": 12.0,
        # White 2e-24 A^2/Hz under a flicker of 1e-20 A^2/Hz at 1 Hz falling as 1/f^0.9.
        "noise_low_hz": 1.0, "noise_middle_hz": 1e3, "noise_high_hz": 1e7,
        "noise_low_a2": 1e-20 + 2e-24, "noise_middle_a2": 1e-20 / 1e3 ** 0.9 + 2e-24, "noise_high_a2": 2e-24,
    }


# ---- within -----------------------------------------------------------------------------------

@pytest.mark.parametrize("table, expected", [
    (1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True),
])
def test_within_two_percent_at_its_edges(table, expected):
    assert check.within(table, 1.0, check.TOLERANCE) is expected


@pytest.mark.parametrize("table, direct", [
    (1.0, 0.0), (-1.0, -1.0), (1.0, -1.0), (1.0, math.nan),
], ids=["zero", "negative", "opposite", "nan"])
def test_within_fails_on_a_bad_direct_value(table, direct):
    assert check.within(table, direct, check.TOLERANCE) is False


# ---- the direct figures -----------------------------------------------------------------------

@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_direct_figures_by_hand(polarity):
    got = check.direct_figures(_values(polarity), polarity, LOG)
    assert got == pytest.approx(EXPECTED, rel=1e-9)


def test_step_points_other_than_12_fail():
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: the four steps hold 11 points, expected 3 each")):
        check.direct_figures({**_values(1), "step_points": 11.0}, 1, LOG)


def test_noise_at_other_frequencies_fails():
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: the noise run holds 1, 100, 1e+07 Hz, expected "
                                                     f"1, 1000, 1e+07 Hz")):
        check.direct_figures({**_values(1), "noise_middle_hz": 100.0}, 1, LOG)


def test_noise_that_does_not_fall_with_frequency_fails():
    with pytest.raises(PrasizeError, match="do not fall with frequency"):
        check.direct_figures({**_values(1), "noise_middle_a2": 1e-30}, 1, LOG)


def test_step_that_does_not_rise_fails():
    values = {**_values(1), "sat_vd_high_v": 0.95}
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: the drain step runs 0.95 to 0.95 V, not upwards")):
        check.direct_figures(values, 1, LOG)


# ---- the verdict ------------------------------------------------------------------------------

def test_verdict_names_a_figure_2_1_percent_off():
    rows = check.compare({**EXPECTED, "gm": EXPECTED["gm"] * 1.021}, EXPECTED)
    with pytest.raises(PrasizeError, match=r"sky130 miss the direct run by more than 2%: gm ratio 1\.0210$"):
        check.verdict(rows, (0.0, "none"), "sky130")


def test_verdict_fails_on_a_same_run_difference_over_the_bound():
    rows = check.compare(EXPECTED, EXPECTED)
    with pytest.raises(PrasizeError, match=r"by 0\.000101 \(gm at VGS 1\.1 V\), over the bound 0\.0001"):
        check.verdict(rows, (1.01e-4, "gm at VGS 1.1 V"), "sky130")


def test_verdict_passes_when_all_are_within():
    rows = check.compare({**EXPECTED, "gds": EXPECTED["gds"] * 0.981}, EXPECTED)
    assert all(r.passed for r in rows)
    check.verdict(rows, (9.9e-5, "id at VGS 1.1 V"), "sky130")


# ---- one length alone -------------------------------------------------------------------------

def _separate(table) -> dict[str, np.ndarray]:
    # The check's point: L 1.0 um, VSB 0.3 V, VDS 1.0 V, the last VDS of either grid in the fixture.
    return {name: table.data[name][1, 1, -1].astype(np.float64).reshape(1, 1, 1, -1)
            for name in QUANTITIES + NOISE_QUANTITIES}


def test_same_run_difference_of_the_stored_sweep_is_zero():
    table = load_corner(FIXTURE)["hv_nmos"]
    assert check.same_run_difference(table, _separate(table)) == (0.0, "none")


def test_same_run_difference_names_the_perturbed_quantity():
    table = load_corner(FIXTURE)["hv_nmos"]
    separate = _separate(table)
    separate["cgd"] = separate["cgd"] * (1 + 1e-3)
    worst, where = check.same_run_difference(table, separate)
    assert worst == pytest.approx(1e-3, rel=2e-3)
    assert where.startswith("cgd at VGS ")


def test_same_run_difference_covers_the_noise():
    table = load_corner(FIXTURE)["hv_nmos"]
    separate = _separate(table)
    separate["flicker_noise"] = separate["flicker_noise"] * (1 + 1e-3)
    worst, where = check.same_run_difference(table, separate)
    assert worst == pytest.approx(1e-3, rel=2e-3)
    assert where.startswith("flicker_noise at VGS ")


# ---- the results block ------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("sat_i_a = 1.0000000000e-04", "sat_i_a = 1.00000x0000e-04", "unparsed line in results: 'sat_i_a"),
    ("step_points = 1.0000000000e-04\n", "", r"missing line\(s\) in results: step_points"),
])
def test_garbled_results_block_fails(old, new, message):
    text = "results begin\n" + "".join(f"{name} = 1.0000000000e-04\n" for name in check.RESULT_NAMES)
    text += "results end\n"
    assert old in text
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: ") + message):
        spice.parse_results(text.replace(old, new), LOG, check.RESULT_NAMES)


# ---- gds between VDS rows ---------------------------------------------------------------------

def _point(ratio: float, vds_v: float = 0.5, direct: float = 1e-7) -> check.GdsPoint:
    return check.GdsPoint("hv_nmos", "tt", 0.97, vds_v, direct * ratio, direct)


@pytest.mark.parametrize("ratio, passed", [
    (1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True),
])
def test_gds_point_at_the_edges_of_five_percent(ratio, passed):
    assert _point(ratio).passed is passed


def test_gds_verdict_fails_just_past_five_percent():
    points = [_point(1.0), _point(1.0501, vds_v=0.7)]
    with pytest.raises(PrasizeError, match=r"sky130: gds between VDS rows misses the direct run by more than 5%: "
                                           r"hv_nmos tt VDS 0\.7 V ratio 1\.0501$"):
        check.gds_verdict(points, "sky130")


def test_gds_verdict_passes_just_inside_five_percent():
    check.gds_verdict([_point(1.0499), _point(0.9501, vds_v=0.7)], "sky130")


@pytest.mark.parametrize("direct", [math.nan, 0.0, -1e-7], ids=["nan", "zero", "negative"])
def test_gds_verdict_fails_on_a_bad_direct_value(direct):
    point = check.GdsPoint("hv_pmos", "ss_hot", 1.03, 0.35, 1e-7, direct)
    assert point.passed is False
    with pytest.raises(PrasizeError, match="hv_pmos ss_hot VDS 0.35 V ratio"):
        check.gds_verdict([_point(1.0), point], "sky130")


def test_gds_verdict_without_points_fails():
    with pytest.raises(PrasizeError, match="sg13g2: no gds point was checked"):
        check.gds_verdict([], "sg13g2")


@pytest.mark.parametrize("first, second, pick", [
    (0.97, 1.02, 0.97), (1.02, 0.97, 0.97), (1.03, 0.98, 1.03), (0.98, 1.03, 1.03),
])
def test_worst_gds_is_the_furthest_in_either_order(first, second, pick):
    worst = check.worst_gds([_point(first, vds_v=0.35), _point(second, vds_v=0.5)])
    assert worst.ratio == pytest.approx(pick, rel=1e-12)


def test_worst_gds_on_a_tie_is_the_first():
    assert check.worst_gds([_point(1.02, vds_v=0.35), _point(0.98, vds_v=0.5)]).vds_v == 0.35


@pytest.mark.parametrize("direct", [math.nan, 0.0], ids=["nan", "zero"])
def test_worst_gds_is_a_bad_direct_value_in_either_order(direct):
    bad = check.GdsPoint("hv_pmos", "tt", 1.18, 0.35, 1e-7, direct)
    for points in ([_point(1.04), bad], [bad, _point(1.04)]):
        assert check.worst_gds(points) is bad


def _gds_values(polarity: int, middles: list[float]) -> dict[str, float]:
    out = {}
    for k, vds in enumerate(middles):
        out[f"vds_{k}"] = polarity * vds
        out[f"gds_{k}"] = 1e-6 / (k + 1)
    return out


@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_direct_gds_reads_each_finger(polarity):
    middles = [0.35, 0.5, 0.7]
    got = check.direct_gds(_gds_values(polarity, middles), polarity, middles, LOG)
    assert got == [1e-6, 5e-7, pytest.approx(1e-6 / 3)]


def test_direct_gds_at_another_vds_fails():
    middles = [0.35, 0.5]
    values = {**_gds_values(1, middles), "vds_1": 0.6}
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: finger 1 sits at VDS 0.6 V, expected 0.5 V")):
        check.direct_gds(values, 1, middles, LOG)


@pytest.mark.parametrize("old, new, message", [
    ("gds_1 = 1.0000000000e-07\n", "", r"missing line\(s\) in results: gds_1"),
    ("gds_1 = 1.0000000000e-07", "gds_1 = 1.0x00000000e-07", "unparsed line in results: 'gds_1"),
    ("gds_1 = 1.0000000000e-07", "gds_1 = nan", "'gds_1' is nan, not a finite number"),
], ids=["missing", "garbled", "nan"])
def test_garbled_gds_results_fail(old, new, message):
    names = check.gds_names(2)
    text = "results begin\n" + "".join(f"{name} = 1.0000000000e-07\n" for name in names) + "results end\n"
    assert old in text
    with pytest.raises(PrasizeError, match=re.escape(f"{LOG}: ") + message):
        spice.parse_results(text.replace(old, new), LOG, names)


def _saturated_table() -> DeviceTable:
    """A table whose gm/id is 10 /V at VGS 0.97 V and whose vdsat is 0.15 V, on the whole VDS axis."""
    axes = {"l_um": np.array([0.5, 1.0]), "vsb_v": np.array([0.0, 0.3]), "vds_v": np.array(VDS_V),
            "vgs_v": np.round(np.arange(0.9, 1.05, 0.01), 10)}
    shape = tuple(len(a) for a in axes.values())
    vgs = np.broadcast_to(axes["vgs_v"], shape)
    current = np.exp(10 * (vgs - 0.97)) * 1e-6 * np.exp(-(vgs - 0.97) ** 2)
    data = {"id": current.astype(np.float32), "gm": (current * (10 - 2 * (vgs - 0.97))).astype(np.float32),
            "vdsat": np.full(shape, 0.15, dtype=np.float32)}
    return DeviceTable(Path("saturated.npz"), "hv_nmos", "model", "tt", 6.0, axes, data)


def test_gds_bias_takes_every_interval_from_vdsat_plus_the_margin():
    vgs, vdsat, middles = check.gds_bias(_saturated_table())
    print(f"VGS {vgs:g} V, vdsat {vdsat:g} V, middles {middles}")
    assert vgs == pytest.approx(0.97, abs=1e-9)
    assert vdsat == pytest.approx(0.15)
    assert middles[0] == pytest.approx(0.35)
    assert len(middles) == len([v for v in VDS_V if v >= 0.25]) - 1


def test_gds_bias_without_an_interval_in_saturation_fails():
    # The fixture's VDS rows jump from 0.05 to 1 V, so no interval starts above vdsat.
    with pytest.raises(PrasizeError, match="no VDS interval lies above vdsat"):
        check.gds_bias(load_corner(FIXTURE)["hv_nmos"])


def test_gds_deck_holds_one_finger_at_each_middle():
    kit = load_kit("sky130")
    deck = check.gds_deck(kit, device(kit, "hv_pmos"), kit_corners(kit)[0], 1.18, [0.35, 0.5])
    print(deck)
    assert "set num_threads=1" in deck
    assert "VG g 0 -1.18" in deck
    assert "VD1 d1 0 -0.5" in deck
    assert "XG1 d1 g 0 b sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=1" in deck
    assert "let gds_1 = @m.xg1.msky130_fd_pr__pfet_g5v0d10v5[gds]" in deck
    printed = re.findall(r"^print (\w+)$", deck, re.M)
    assert printed == list(check.gds_names(2))
