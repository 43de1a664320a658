"""Nodal loop gain and supply rejection against ngspice and by hand"""

import math
import shutil
import subprocess
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest
import stand_in
from scipy.optimize import brentq

from prasize.bench import loop, psrr
from prasize.design import letter, nodal, predict
from prasize.design.report import letter_table, prediction_table
from prasize.design.size import Sized
from prasize.errors import PrasizeError

CASES = Path(__file__).resolve().parent / "cases" / "nodal"
# ngspice and the nodal solution agree to 1e-7 at every frequency; a changed term moves T by far more.
GAIN_TOLERANCE = 1e-5
UGF_TOLERANCE = 0.02
PM_TOLERANCE_DEG = 1.0
Z1_TOLERANCE = 1e-3
FIT_BAND_HZ = (1e3, 1e9)
SUPPLY = CASES / "supply.sp"
# The supply rejection within this of ngspice's at 100 kHz; every term that VIN drives, and the one that closes
# the loop, moves it by more when doubled or negated. C_FF and C_FB move it by under 0.5 dB there, so the supply
# gain over the band, to GAIN_TOLERANCE, is what holds them.
SUPPLY_BOUND_DB = 0.5

DECK = """* nodal network {name} by Tian's probe
.include {case}
X1 VOUT SENSE GATE network

* probe between VOUT and SENSE
VI SENSE VOUT dc 0 ac 1
II 0 VOUT dc 0 ac 0

* short VOUT to AC and drive GATE for the zero run only
CZ VOUT NZ 1e-18
VZ NZ 0 dc 0
IG 0 GATE dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* write 15 digits: behind the EA's poles T falls under 1e-8 at 1 GHz, where 9 digits leave it 1e-3 off
set numdgt=15

* inject voltage
ac dec 100 1 1e9
wrdata voltage.txt v(vout) v(sense)

* inject current
alter @VI[acmag] = 0
alter @II[acmag] = 1
ac dec 100 1 1e9
wrdata current.txt v(vout) i(vi)

* drive GATE with VOUT shorted
alter @II[acmag] = 0
alter @IG[acmag] = 1
alter @CZ[capacitance] = 1
ac dec 100 1 1e9
wrdata zero.txt i(vz) v(gate)
.endc
.end
"""


def network(case: str, **changes) -> nodal.Network:
    values = stand_in.case_values(CASES / f"{case}.spice")
    return nodal.Network(**dict(values, **changes))


def output_resistance(n: nodal.Network) -> float:
    return 1.0 / (n.gds_pass + 1.0 / (n.r_1 + n.r_2))


def letter_model(n: nodal.Network) -> letter.LoopModel:
    """The letter's H(s) for the same elements."""
    r_out = output_resistance(n)
    return letter.LoopModel(a0=n.beta * n.gm_ea * n.r_out_ea * n.gm_pass * r_out,
                            p1=letter.p1(n.gm_pass, r_out, n.r_out_ea, n.c_c),
                            z1=letter.z1_signed(n.r_c, n.c_c, n.c_gd, n.gm_pass),
                            a=letter.a_coefficient(n.r_c, n.c_gd, n.c_l, n.gm_pass, n.r_2))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """ngspice's loop gain and zero fit of each case, run once."""
    ngspice = shutil.which("ngspice")
    runs = {}

    def run(case: str) -> dict:
        if case in runs:
            return runs[case]
        assert ngspice is not None, "ngspice not on PATH"
        folder = tmp_path_factory.mktemp(case)
        (folder / "nodal.sp").write_text(DECK.format(name=case, case=CASES / f"{case}.spice"))
        print(f"ngspice: {case} in {folder}")
        done = subprocess.run([ngspice, "-b", "nodal.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        frequency, v_out, v_sense = loop.read_ac(folder / "voltage.txt", ("v(vout)", "v(sense)"))
        _, _, i_probe = loop.read_ac(folder / "current.txt", ("v(vout)", "i(vi)"))
        zero_frequency, i_short, v_gate = loop.read_ac(folder / "zero.txt", ("i(vz)", "v(gate)"))
        runs[case] = {"frequency": frequency, "gain": loop.tian(v_out, v_sense, 1 + i_probe, -i_probe),
                      "zero": loop.signed_zero(zero_frequency, i_short / v_gate, case, FIT_BAND_HZ)}
        return runs[case]

    return run


def deviation(n: nodal.Network, run: dict) -> float:
    """Largest relative difference of the nodal T from ngspice's over the run's frequencies."""
    gain = nodal.loop_gain(n, 2 * math.pi * run["frequency"])
    return float(np.max(np.abs(gain / run["gain"] - 1)))


# ---- the network against ngspice ---------------------------------------------------------------

@pytest.mark.parametrize("case, gm_r_out", [("triode", 0.3), ("saturated", 14.0), ("unstable", 14.0)])
def test_loop_gain_against_ngspice(simulated, case, gm_r_out):
    n = network(case)
    assert n.gm_pass * output_resistance(n) == pytest.approx(gm_r_out, rel=1e-3)
    largest = deviation(n, simulated(case))
    print(f"{case}: T differs from ngspice's by at most {largest:.2g} from 1 Hz to 1 GHz")
    assert largest < GAIN_TOLERANCE


@pytest.mark.parametrize("case", ["triode", "saturated", "unstable"])
def test_ugf_and_pm_against_ngspice(simulated, case):
    n = network(case)
    run = simulated(case)
    measured = loop.crossing(run["frequency"], run["gain"], case)
    solved = nodal.figures(n, case)
    model = letter_model(n)
    letter_ugf_hz = letter.ugf(model) / (2 * math.pi)
    print(f"{case}: gm_pass R_OUT {n.gm_pass * output_resistance(n):.2f}; "
          f"UGF nodal {solved.ugf / (2 * math.pi):.5g} Hz, ngspice {measured.ugf_hz:.5g} Hz, "
          f"letter {letter_ugf_hz:.5g} Hz; "
          f"PM nodal {solved.pm_deg:.3f}, ngspice {measured.pm_deg:.3f}, letter {letter.phase_margin(model):.3f} deg")
    assert solved.ugf / (2 * math.pi) == pytest.approx(measured.ugf_hz, rel=UGF_TOLERANCE)
    assert solved.pm_deg == pytest.approx(measured.pm_deg, abs=PM_TOLERANCE_DEG)


def test_letter_misses_in_triode_only():
    # The letter's p1 takes the Miller factor as gm_pass R_OUT, which holds only while it is much larger than 1.
    # Its EA is a flat gm, so the network's EA poles are left out.
    ratios = {}
    for case in ("triode", "saturated"):
        n = network(case, p_fold_ea=math.inf, p_mirror_ea=math.inf)
        ratios[case] = letter.ugf(letter_model(n)) / nodal.crossing(n)[0]
        print(f"{case}: letter's UGF over the nodal one {ratios[case]:.3f}")
    assert ratios["triode"] > 1.5
    assert ratios["saturated"] == pytest.approx(1.0, abs=0.2)


def test_negative_margin_stays_unwrapped():
    # A wrapped angle would read 346 deg here
    solved = nodal.figures(network("unstable"))
    assert -20 < solved.pm_deg < -5
    assert solved.z1 < 0


@pytest.mark.parametrize("case", ["triode", "saturated", "unstable"])
def test_z1_against_ngspice(simulated, case):
    n = network(case)
    fit = simulated(case)["zero"]
    z1_hz = nodal.z1_signed(n.gm_pass, n.c_gd, n.c_c, n.r_c) / (2 * math.pi)
    print(f"{case}: z1 nodal {z1_hz:.6g} Hz, ngspice fit {fit.z1_hz:.6g} Hz (residue {fit.residue:.2g}), "
          f"letter 1/(R_C C_C) {1 / (2 * math.pi * n.r_c * n.c_c):.6g} Hz")
    assert z1_hz == pytest.approx(fit.z1_hz, rel=Z1_TOLERANCE)


# ---- every term of the matrix ------------------------------------------------------------------

GATE, NCC, NRC, VOUT = range(4)


def divider_admittance_by_hand(n: nodal.Network, s):
    """1/(Z1 + Z2) with Z1 = R1 parallel C_FF and Z2 = R2 parallel C_FB."""
    return 1 / (1 / (1 / n.r_1 + s * n.c_ff) + 1 / (1 / n.r_2 + s * n.c_fb))


def divider_ratio_by_hand(n: nodal.Network, s):
    """beta(s) = (1/R1 + s C_FF)/(1/R1 + 1/R2 + s (C_FF + C_FB))."""
    return (1 / n.r_1 + s * n.c_ff) / (1 / n.r_1 + 1 / n.r_2 + s * (n.c_ff + n.c_fb))


def ea_by_hand(n: nodal.Network, s):
    """gm_ea(s): half of gm_ea behind the folding pole, the other half behind it and the mirror's pole."""
    fold = 1 / (1 + s / n.p_fold_ea)
    return n.gm_ea / 2 * fold + n.gm_ea / 2 * fold / (1 + s / n.p_mirror_ea)


def two_terminal(a: int, b: int) -> list[tuple[int, int, int]]:
    return [(a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)]


# Each element's admittance, and the entries it enters with their signs
TERMS = {
    "1/r_up_ea": (lambda n, s: 1 / n.r_up_ea + 0 * s, [(GATE, GATE, 1)]),
    "1/r_down_ea": (lambda n, s: 1 / n.r_down_ea + 0 * s, [(GATE, GATE, 1)]),
    "s c_gs": (lambda n, s: s * n.c_gs, [(GATE, GATE, 1)]),
    "s c_gd": (lambda n, s: s * n.c_gd, two_terminal(GATE, VOUT)),
    "s c_c": (lambda n, s: s * n.c_c, two_terminal(GATE, NCC)),
    "1/r_c1 + 1/r_var": (lambda n, s: 1 / n.r_c1 + 1 / n.r_var + 0 * s, two_terminal(NCC, NRC)),
    "1/r_c2": (lambda n, s: 1 / n.r_c2 + 0 * s, two_terminal(NRC, VOUT)),
    "gds_pass": (lambda n, s: n.gds_pass + 0 * s, [(VOUT, VOUT, 1)]),
    "1/(Z1 + Z2)": (lambda n, s: divider_admittance_by_hand(n, s), [(VOUT, VOUT, 1)]),
    "s c_l": (lambda n, s: s * n.c_l, [(VOUT, VOUT, 1)]),
    "gm_pass": (lambda n, s: n.gm_pass + 0 * s, [(VOUT, GATE, 1)]),
}
MUTATIONS = [(term, i, j, sign, factor) for term, (_, entries) in TERMS.items() for i, j, sign in entries
             for factor in (2.0, -1.0)]


def largest_deviation(simulated) -> float:
    """The loop gain's largest move from ngspice over the triode and saturated cases; inf where one fails."""
    largest = 0.0
    for case in ("triode", "saturated"):
        try:
            largest = max(largest, deviation(network(case), simulated(case)))
        except PrasizeError:
            largest = math.inf
    return largest


@pytest.mark.parametrize("term, i, j, sign, factor", MUTATIONS)
def test_changed_term_is_caught(simulated, monkeypatch, term, i, j, sign, factor):
    value, _ = TERMS[term]
    original = nodal.admittance

    def changed(n, w):
        y = original(n, w)
        y[:, i, j] += (factor - 1) * sign * value(n, 1j * np.atleast_1d(np.asarray(w, dtype=float)))
        return y

    monkeypatch.setattr(nodal, "admittance", changed)
    largest = largest_deviation(simulated)
    print(f"{term} at ({nodal.NODES[i]}, {nodal.NODES[j]}) times {factor:g}: T moves by {largest:.3g}")
    assert largest > GAIN_TOLERANCE


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_scaled_loop_gain_is_caught(simulated, scale):
    # A factor of 2 in gm_ea or beta, or a swapped sign of T
    run = simulated("triode")
    gain = scale * nodal.loop_gain(network("triode"), 2 * math.pi * run["frequency"])
    assert np.max(np.abs(gain / run["gain"] - 1)) > GAIN_TOLERANCE


# Each element of the divider, in the branch whose admittance it enters; a change there moves both beta(s) and
# the divider's admittance at VOUT
DIVIDER_TERMS = {"1/r_1": (0, lambda n, s: 1 / n.r_1 + 0 * s), "s c_ff": (0, lambda n, s: s * n.c_ff),
                 "1/r_2": (1, lambda n, s: 1 / n.r_2 + 0 * s), "s c_fb": (1, lambda n, s: s * n.c_fb)}


def changed_divider(monkeypatch, term: str, factor: float) -> None:
    branch, value = DIVIDER_TERMS[term]
    original = nodal.divider_branches

    def changed(n, s):
        branches = list(original(n, s))
        branches[branch] = branches[branch] + (factor - 1) * value(n, s)
        return tuple(branches)

    monkeypatch.setattr(nodal, "divider_branches", changed)


@pytest.mark.parametrize("term, factor", [(term, factor) for term in DIVIDER_TERMS for factor in (2.0, -1.0)])
def test_changed_divider_term_is_caught(simulated, monkeypatch, term, factor):
    changed_divider(monkeypatch, term, factor)
    largest = largest_deviation(simulated)
    print(f"{term} in the divider times {factor:g}: T moves by {largest:.3g}")
    assert largest > GAIN_TOLERANCE


def test_divider_by_hand():
    n = network("saturated")
    s = 1j * 2 * math.pi * np.logspace(0, 9, 91)
    assert np.max(np.abs(nodal.divider_ratio(n, s) / divider_ratio_by_hand(n, s) - 1)) < 1e-12
    assert np.max(np.abs(nodal.divider_admittance(n, s) / divider_admittance_by_hand(n, s) - 1)) < 1e-12
    assert nodal.divider_ratio(n, np.array([0j]))[0] == pytest.approx(n.beta, rel=1e-15)
    assert nodal.divider_admittance(n, np.array([0j]))[0] == pytest.approx(1 / (n.r_1 + n.r_2), rel=1e-15)


@pytest.mark.parametrize("part", ["divider_ratio", "divider_admittance"])
def test_divider_at_dc_only_is_caught(simulated, monkeypatch, part):
    # The plain ratio R2/(R1 + R2), or the load 1/(R1 + R2), in place of the divider with its capacitors
    at_dc = {"divider_ratio": lambda n, s: n.beta + 0 * s,
             "divider_admittance": lambda n, s: 1 / (n.r_1 + n.r_2) + 0 * s}
    monkeypatch.setattr(nodal, part, at_dc[part])
    largest = deviation(network("saturated"), simulated("saturated"))
    print(f"{part} at DC only: T moves by {largest:.3g}")
    assert largest > GAIN_TOLERANCE


def test_divider_capacitors_move_the_figures():
    n = network("saturated")
    solved, without = nodal.figures(n), nodal.figures(replace(n, c_ff=0.0, c_fb=0.0))
    print(f"saturated: UGF {solved.ugf / (2 * math.pi):.5g} Hz and PM {solved.pm_deg:.2f} deg, without C_FF and "
          f"C_FB {without.ugf / (2 * math.pi):.5g} Hz and {without.pm_deg:.2f} deg")
    assert solved.pm_deg - without.pm_deg > PM_TOLERANCE_DEG


# ---- the EA's transconductance ----------------------------------------------------------------

def test_ea_transconductance_by_hand():
    n = network("saturated")
    s = 1j * 2 * math.pi * np.logspace(0, 9, 91)
    assert np.max(np.abs(nodal.ea_transconductance(n, s) / ea_by_hand(n, s) - 1)) < 1e-12
    assert nodal.ea_transconductance(n, np.array([0j]))[0] == n.gm_ea
    # Far above both poles the mirror's half is gone and the other half falls as p_fold_ea/s
    w = 1e12
    assert nodal.ea_transconductance(n, np.array([1j * w]))[0] == pytest.approx(n.gm_ea / 2 * n.p_fold_ea / (1j * w),
                                                                                 rel=1e-5)


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
def test_absent_pole_leaves_its_factor_at_one(name):
    n = network("saturated", **{name: math.inf})
    s = 1j * 2 * math.pi * np.logspace(0, 12, 121)
    if name == "p_fold_ea":
        expected = n.gm_ea / 2 * (1 + 1 / (1 + s / n.p_mirror_ea))
    else:
        expected = n.gm_ea / (1 + s / n.p_fold_ea)
    assert np.max(np.abs(nodal.ea_transconductance(n, s) / expected - 1)) < 1e-12
    flat = network("saturated", p_fold_ea=math.inf, p_mirror_ea=math.inf)
    assert np.all(nodal.ea_transconductance(flat, s) == flat.gm_ea)


# The EA's transconductance in other forms
EA_FORMS = {
    "flat gm_ea": lambda n, s: n.gm_ea + 0 * s,
    "the folding pole alone": lambda n, s: n.gm_ea / (1 + s / n.p_fold_ea),
    "the mirror's pole on the whole gm_ea": lambda n, s: n.gm_ea / ((1 + s / n.p_fold_ea) * (1 + s / n.p_mirror_ea)),
    "the two poles swapped": lambda n, s: ea_by_hand(replace(n, p_fold_ea=n.p_mirror_ea, p_mirror_ea=n.p_fold_ea), s),
}


@pytest.mark.parametrize("form", EA_FORMS)
def test_other_ea_form_is_caught(simulated, supply_run, monkeypatch, form):
    monkeypatch.setattr(nodal, "ea_transconductance", EA_FORMS[form])
    largest = max(deviation(network(case), simulated(case)) for case in ("triode", "saturated", "unstable"))
    gain = nodal.supply_gain(supply_network(), 2 * math.pi * supply_run["frequency"])
    supply_largest = float(np.max(np.abs(gain / supply_run["gain"] - 1)))
    moved_db = nodal.supply_rejection_db(supply_network(), psrr.FIGURE_HZ) - supply_run["figure_db"]
    print(f"{form}: T moves by {largest:.3g}, VOUT/VIN by {supply_largest:.3g}, the figure at 100 kHz by "
          f"{moved_db:+.2f} dB")
    assert largest > GAIN_TOLERANCE
    assert supply_largest > GAIN_TOLERANCE


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
@pytest.mark.parametrize("case", ["triode", "saturated", "unstable"])
def test_doubled_ea_pole_is_caught(simulated, case, name):
    n = network(case)
    doubled = replace(n, **{name: 2 * getattr(n, name)})
    run = simulated(case)
    measured = loop.crossing(run["frequency"], run["gain"], case)
    solved = nodal.figures(doubled, case)
    ugf_moved = solved.ugf / (2 * math.pi) / measured.ugf_hz - 1
    pm_moved = solved.pm_deg - measured.pm_deg
    largest = deviation(doubled, run)
    print(f"{case}, {name} doubled: T moves by {largest:.3g}, the UGF by {ugf_moved:+.2%}, the PM by "
          f"{pm_moved:+.2f} deg")
    assert largest > GAIN_TOLERANCE
    assert abs(pm_moved) > PM_TOLERANCE_DEG
    # The unstable case's poles sit far above its UGF, so they move its phase only
    if case != "unstable":
        assert abs(ugf_moved) > UGF_TOLERANCE


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
def test_doubled_ea_pole_moves_the_supply_figure(supply_run, name):
    n = supply_network()
    doubled = replace(n, **{name: 2 * getattr(n, name)})
    gain = nodal.supply_gain(doubled, 2 * math.pi * supply_run["frequency"])
    largest = float(np.max(np.abs(gain / supply_run["gain"] - 1)))
    moved_db = nodal.supply_rejection_db(doubled, psrr.FIGURE_HZ) - supply_run["figure_db"]
    print(f"{name} doubled: VOUT/VIN moves by {largest:.3g}, the figure at 100 kHz by {moved_db:+.2f} dB")
    assert largest > GAIN_TOLERANCE
    assert abs(moved_db) > SUPPLY_BOUND_DB


@pytest.mark.parametrize("name", ["r_c1", "r_var", "r_c2"])
def test_changed_branch_resistor_moves_z1(simulated, name):
    n = network("saturated")
    fit = simulated("saturated")["zero"]
    doubled = replace(n, **{name: 2 * getattr(n, name)})
    z1_hz = nodal.z1_signed(doubled.gm_pass, doubled.c_gd, doubled.c_c, doubled.r_c) / (2 * math.pi)
    assert z1_hz != pytest.approx(fit.z1_hz, rel=Z1_TOLERANCE)


# ---- z1 by hand --------------------------------------------------------------------------------

def zeros_by_hand(gm_pass, c_gd, c_c, r_c) -> list[float]:
    """Signed zeros of s^2 C_gd R_C C_C + s (C_C + C_gd - gm R_C C_C) - gm, least magnitude first."""
    roots = np.roots([c_gd * r_c * c_c, c_c + c_gd - gm_pass * r_c * c_c, -gm_pass])
    return [float(-root.real) for root in sorted(roots, key=abs)]


@pytest.mark.parametrize("r_c, c_gd", [(5e3, 0.1e-12), (500.0, 0.1e-12), (20e3, 0.3e-12), (1e6, 2e-12),
                                       (1100.0 * 1.001, 1e-12), (1100.0 * 0.999, 1e-12)])
def test_z1_against_the_quadratic(r_c, c_gd):
    z1 = nodal.z1_signed(gm_pass=1e-3, c_gd=c_gd, c_c=10e-12, r_c=r_c)
    by_hand = zeros_by_hand(1e-3, c_gd, 10e-12, r_c)
    print(f"R_C {r_c:g} ohm, C_gd {c_gd:g} F: z1 {z1:.6g} rad/s, by hand {by_hand[0]:.6g} rad/s")
    assert z1 == pytest.approx(by_hand[0], rel=1e-9)
    assert math.copysign(1, by_hand[0]) != math.copysign(1, by_hand[1])


def test_z1_without_c_gd_is_the_letters():
    # 1/(10e-12 * (5e3 - 1e3)) = 2.5e7 rad/s
    assert nodal.z1_signed(gm_pass=1e-3, c_gd=0.0, c_c=10e-12, r_c=5e3) == pytest.approx(2.5e7, rel=1e-12)
    assert nodal.z1_signed(gm_pass=1e-3, c_gd=1e-15, c_c=10e-12, r_c=5e3) == pytest.approx(
        letter.z1_signed(5e3, 10e-12, 1e-15, 1e-3), rel=1e-3)


def test_z1_either_side_of_the_bound():
    # C_gd/C_C = 0.25 and 1/gm_pass = 2^10, so the bound is exactly 1280 ohm and b = 0 there.
    # Either side the zeros are near +-sqrt(gm/(C_gd R_C C_C)) = +-2^36/sqrt(1280) = +-1.92077e9 rad/s.
    c_c, c_gd, gm_pass = 2.0**-40, 2.0**-42, 2.0**-10
    above = nodal.z1_signed(gm_pass, c_gd, c_c, 1280.0 * (1 + 1e-6))
    below = nodal.z1_signed(gm_pass, c_gd, c_c, 1280.0 * (1 - 1e-6))
    assert above == pytest.approx(1.92077e9, rel=1e-5)
    assert below == pytest.approx(-1.92077e9, rel=1e-5)
    with pytest.raises(PrasizeError, match=r"R_C = 1280\.0 ohm .*equal magnitude"):
        nodal.z1_signed(gm_pass, c_gd, c_c, 1280.0, "corner tt")


def test_no_zero_without_a_branch():
    with pytest.raises(PrasizeError, match=r"no zero"):
        nodal.z1_signed(gm_pass=1e-3, c_gd=0.0, c_c=0.0, r_c=5e3)


# ---- bounds of the search ----------------------------------------------------------------------

@pytest.mark.parametrize("end", ["W_LOW", "W_HIGH"])
def test_ugf_at_each_end_of_the_range(monkeypatch, end):
    # The angle at the UGF must lie within +-90 deg for the range to start there, so the EA's poles are left out
    n = network("triode", p_fold_ea=math.inf, p_mirror_ea=math.inf)
    ugf, pm_deg = nodal.crossing(n)
    inside, outside = (0.999, 1.001) if end == "W_LOW" else (1.001, 0.999)
    print(f"{end}: UGF {ugf:.6g} rad/s; range end at {inside:g} and {outside:g} times it")
    monkeypatch.setattr(nodal, end, ugf * inside)
    assert nodal.crossing(n) == pytest.approx((ugf, pm_deg), rel=1e-9)
    monkeypatch.setattr(nodal, end, ugf * outside)
    with pytest.raises(PrasizeError, match=r"crosses 1 0 times .*\(at none rad/s\)"):
        nodal.crossing(n)


def test_angle_at_the_low_end(monkeypatch):
    # Two poles without a Miller capacitor: the angle passes -90 deg well above |T| = 1
    n = network("saturated", c_c=0.0, c_gs=1e-9)
    ugf, pm_deg = nodal.crossing(n)
    w90 = math.exp(brent_angle(n, -math.pi / 2, math.log(1.0), math.log(ugf)))
    print(f"angle -90 deg at {w90:.6g} rad/s, UGF {ugf:.6g} rad/s, PM {pm_deg:.2f} deg")
    monkeypatch.setattr(nodal, "W_LOW", w90 * 0.999)
    assert nodal.crossing(n) == pytest.approx((ugf, pm_deg), rel=1e-9)
    monkeypatch.setattr(nodal, "W_LOW", w90 * 1.001)
    with pytest.raises(PrasizeError, match=r"angle -90\.0\d deg, outside \+-90 deg"):
        nodal.crossing(n)


def brent_angle(n: nodal.Network, target: float, low: float, high: float) -> float:
    return brentq(lambda x: float(np.angle(nodal.loop_gain(n, math.exp(x))[0])) - target, low, high, xtol=1e-12)


def test_gain_under_one_has_no_crossing():
    with pytest.raises(PrasizeError, match=r"crosses 1 0 times"):
        nodal.crossing(network("triode", gm_ea=1e-9), "corner tt, VIN 2 V, load 2 mA")


def test_two_crossings_fail_and_are_listed(monkeypatch):
    # The letter's case: A0 0.5 with a zero at 1 rad/s below a pole at 100 rad/s crosses at 1.732 and 4.999e5 rad/s
    def gain(n, w, where=""):
        s = 1j * np.atleast_1d(np.asarray(w, dtype=float))
        return 0.5 * (1 + s) / ((1 + s / 100) * (1 + 1e-4 * s))

    monkeypatch.setattr(nodal, "loop_gain", gain)
    with pytest.raises(nodal.CrossingCount, match=r"crosses 1 2 times .*at 1\.732, 4\.999e\+05 rad/s"):
        nodal.crossing(network("triode"))


def test_singular_system_stops():
    # GATE has no element to ground or to another node
    n = network("triode", r_up_ea=math.inf, r_down_ea=math.inf, c_gs=0.0, c_gd=0.0, c_c=0.0)
    with pytest.raises(PrasizeError, match=r"^corner ss_hot, VIN 2 V, load 2 mA: the nodal system .* is singular"):
        nodal.figures(n, "corner ss_hot, VIN 2 V, load 2 mA")


def test_overflowing_gain_stops():
    # 1e308 S into 10 Mohm overflows at GATE; 1e290 S leaves T near 1e296, which is still finite
    assert np.all(np.isfinite(nodal.loop_gain(network("triode", gm_ea=1e290), [1.0, 1e6])))
    with pytest.raises(PrasizeError, match=r"^corner tt, VIN 2 V, load 2 mA: .* not finite"):
        nodal.loop_gain(network("triode", gm_ea=1e308), [1.0, 1e6], "corner tt, VIN 2 V, load 2 mA")


def test_nearly_floating_gate_solves():
    n = network("triode", r_up_ea=math.inf, r_down_ea=math.inf, c_gs=0.0, c_gd=0.0, c_c=1e-18)
    assert np.all(np.isfinite(nodal.loop_gain(n, [1.0, 1e6, 1e12])))


# ---- the supply rejection against ngspice ------------------------------------------------------

@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    """ngspice's VOUT/VIN of the supply case and its figure at 100 kHz, run once."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not on PATH"
    folder = tmp_path_factory.mktemp("supply")
    print(f"ngspice: {SUPPLY.name} in {folder}")
    done = subprocess.run([ngspice, "-b", str(SUPPLY)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, v_out, v_in = loop.read_ac(folder / "supply.txt", ("v(vout)", "v(vin)"))
    return {"frequency": frequency, "gain": v_out / v_in,
            "figure_db": psrr.rejection_db(frequency, v_out, v_in, str(SUPPLY))}


def supply_network(**changes) -> nodal.Network:
    return nodal.Network(**dict(stand_in.case_values(SUPPLY), **changes))


def test_supply_gain_against_ngspice(supply_run):
    n = supply_network()
    gain = nodal.supply_gain(n, 2 * math.pi * supply_run["frequency"])
    largest = float(np.max(np.abs(gain / supply_run["gain"] - 1)))
    figure_db = nodal.supply_rejection_db(n, psrr.FIGURE_HZ)
    print(f"VOUT/VIN differs from ngspice's by at most {largest:.2g} from 1 Hz to 1 GHz; at 100 kHz "
          f"{figure_db:.4f} dB, ngspice {supply_run['figure_db']:.4f} dB")
    assert largest < GAIN_TOLERANCE
    assert figure_db == pytest.approx(supply_run["figure_db"], abs=SUPPLY_BOUND_DB)


# What VIN drives into each node, and the term that closes the loop, with their places
SUPPLY_TERMS = {
    "1/r_up_ea into GATE": (lambda n, s: 1 / n.r_up_ea + 0 * s, "supply_drive", GATE, 0),
    "s c_gs into GATE": (lambda n, s: s * n.c_gs, "supply_drive", GATE, 0),
    "gm_pass into VOUT": (lambda n, s: n.gm_pass + 0 * s, "supply_drive", VOUT, 0),
    "gds_pass into VOUT": (lambda n, s: n.gds_pass + 0 * s, "supply_drive", VOUT, 0),
    "gm_ea(s) beta(s) from VOUT into GATE": (lambda n, s: -ea_by_hand(n, s) * divider_ratio_by_hand(n, s),
                                             "supply_admittance", GATE, VOUT),
}


@pytest.mark.parametrize("term, factor", [(term, factor) for term in SUPPLY_TERMS for factor in (2.0, -1.0)])
def test_changed_supply_term_is_caught(supply_run, monkeypatch, term, factor):
    value, function, i, j = SUPPLY_TERMS[term]
    original = getattr(nodal, function)

    def changed(n, w):
        out = original(n, w)
        out[:, i, j] += (factor - 1) * value(n, 1j * np.atleast_1d(np.asarray(w, dtype=float)))
        return out

    monkeypatch.setattr(nodal, function, changed)
    moved_db = nodal.supply_rejection_db(supply_network(), psrr.FIGURE_HZ) - supply_run["figure_db"]
    print(f"{term} times {factor:g}: the figure at 100 kHz moves by {moved_db:+.2f} dB")
    assert abs(moved_db) > SUPPLY_BOUND_DB


@pytest.mark.parametrize("term, factor", [(term, factor) for term in ("s c_ff", "s c_fb") for factor in (2.0, -1.0)])
def test_changed_divider_capacitor_moves_the_supply_gain(supply_run, monkeypatch, term, factor):
    # Both sit far above 100 kHz in the divider, so the gain over the band holds them, not the figure
    changed_divider(monkeypatch, term, factor)
    gain = nodal.supply_gain(supply_network(), 2 * math.pi * supply_run["frequency"])
    largest = float(np.max(np.abs(gain / supply_run["gain"] - 1)))
    moved_db = nodal.supply_rejection_db(supply_network(), psrr.FIGURE_HZ) - supply_run["figure_db"]
    print(f"{term} times {factor:g}: VOUT/VIN moves by {largest:.3g}, the figure at 100 kHz by {moved_db:+.2f} dB")
    assert largest > GAIN_TOLERANCE


def test_swapped_split_is_caught(supply_run):
    n = supply_network()
    swapped = replace(n, r_up_ea=n.r_down_ea, r_down_ea=n.r_up_ea)
    moved_db = nodal.supply_rejection_db(swapped, psrr.FIGURE_HZ) - supply_run["figure_db"]
    print(f"r_up_ea and r_down_ea swapped: the figure at 100 kHz moves by {moved_db:+.2f} dB")
    assert abs(moved_db) > SUPPLY_BOUND_DB


def test_split_moves_only_the_supply_gain():
    # 20 and 20 Mohm, and 30 and 15 Mohm, are both 10 Mohm in parallel
    even, uneven = network("saturated"), network("saturated", r_up_ea=30e6, r_down_ea=15e6)
    assert even.r_out_ea == pytest.approx(10e6, rel=1e-15)
    assert uneven.r_out_ea == pytest.approx(10e6, rel=1e-15)
    w = 2 * math.pi * np.logspace(0, 9, 91)
    assert np.max(np.abs(nodal.loop_gain(uneven, w) / nodal.loop_gain(even, w) - 1)) < 1e-12
    assert nodal.figures(uneven) == nodal.figures(even)
    low = np.abs(nodal.supply_gain(uneven, w[:1]) / nodal.supply_gain(even, w[:1]))[0]
    print(f"at 1 Hz the uneven split's VOUT/VIN is {low:.4f} times the even one's")
    assert abs(low - 1) > 0.1


def test_open_split_stands_alone():
    assert network("triode", r_up_ea=math.inf).r_out_ea == 20e6
    assert network("triode", r_up_ea=math.inf, r_down_ea=math.inf).r_out_ea == math.inf


def test_supply_gain_that_is_not_finite_stops():
    with pytest.raises(PrasizeError, match=r"^corner tt, VIN 2 V, load 2 mA: .* supply gain that is zero or not "):
        nodal.supply_gain(network("triode", gm_pass=1e308, gds_pass=1e308), [1.0, 1e6], "corner tt, VIN 2 V, load 2 mA")
    # 5e-324 S into 1e10 F underflows to zero at 1e6 rad/s
    underflow = network("triode", gm_pass=5e-324, gds_pass=0.0, r_up_ea=math.inf, c_gs=0.0, c_l=1e10)
    with pytest.raises(PrasizeError, match=r"supply gain that is zero or not finite"):
        nodal.supply_rejection_db(underflow, 1e6 / (2 * math.pi))


# ---- values ------------------------------------------------------------------------------------

BAD = [(item.name, value) for item in fields(nodal.Network)
       for value in ([-1.0, math.nan, "1e-12", True]
                     + ([] if item.name in nodal.MAY_BE_ZERO else [0.0])
                     + ([] if item.name in nodal.MAY_BE_OPEN + nodal.MAY_BE_ABSENT else [math.inf]))]


@pytest.mark.parametrize("name, value", BAD)
def test_bad_value_is_named(name, value):
    with pytest.raises(PrasizeError, match=rf"^{name} = "):
        network("triode", **{name: value})


@pytest.mark.parametrize("name", nodal.MAY_BE_ZERO)
def test_zero_is_allowed(name):
    assert getattr(network("triode", **{name: 0.0}), name) == 0.0


@pytest.mark.parametrize("name", nodal.MAY_BE_OPEN)
def test_open_resistor_is_allowed(name):
    assert getattr(network("triode", **{name: math.inf}), name) == math.inf


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
def test_absent_pole_is_allowed(name):
    assert getattr(network("triode", **{name: math.inf}), name) == math.inf


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
@pytest.mark.parametrize("value", [0.0, -5e-324, math.nan, -math.inf])
def test_pole_just_past_its_bounds(name, value):
    with pytest.raises(PrasizeError, match=rf"^{name} = .*: expected a value positive or inf for no pole"):
        network("triode", **{name: value})


@pytest.mark.parametrize("name", nodal.MAY_BE_ABSENT)
def test_missing_pole_is_named(name):
    values = stand_in.case_values(CASES / "saturated.spice")
    del values[name]
    with pytest.raises(TypeError, match=rf"missing 1 required .*'{name}'"):
        nodal.Network(**values)


@pytest.mark.parametrize("name", ["r_up_ea", "r_down_ea"])
@pytest.mark.parametrize("value", [0.0, -5e-324, math.nan])
def test_split_just_past_its_bounds(name, value):
    with pytest.raises(PrasizeError, match=rf"^{name} = .*: expected a value positive or inf for an open resistor"):
        network("triode", **{name: value})


@pytest.mark.parametrize("name", ["r_up_ea", "r_down_ea"])
def test_split_at_its_bounds(name):
    assert getattr(network("triode", **{name: 5e-324}), name) == 5e-324
    assert getattr(network("triode", **{name: math.inf}), name) == math.inf


@pytest.mark.parametrize("name", ["r_up_ea", "r_down_ea"])
def test_missing_split_is_named(name):
    values = stand_in.case_values(CASES / "triode.spice")
    del values[name]
    with pytest.raises(TypeError, match=rf"missing 1 required .*'{name}'"):
        nodal.Network(**values)


@pytest.mark.parametrize("name", ["c_ff", "c_fb"])
def test_missing_divider_capacitor_is_named(name):
    values = stand_in.case_values(CASES / "saturated.spice")
    del values[name]
    with pytest.raises(TypeError, match=rf"missing 1 required .*'{name}'"):
        nodal.Network(**values)


def test_whole_output_resistance_is_no_field():
    values = stand_in.case_values(CASES / "triode.spice")
    values["r_out_ea"] = values.pop("r_up_ea")
    with pytest.raises(TypeError, match=r"'r_out_ea'"):
        nodal.Network(**values)


def test_smallest_positive_value_is_allowed():
    assert network("triode", gm_pass=5e-324).gm_pass == 5e-324


# ---- the sizer's point -------------------------------------------------------------------------

PASSIVES = {"divider": 40e3, "rc1": 40e3, "rc2": 3.5e3, "cc": 1.25e-12, "cff": 0.15e-12, "cload": 1.8e-12}
CELLS = {"ldo_div": {"R1": {"units": 6}, "R2": {"units": 3}, "CFF": {"units": 2}},
         "ldo_comp": {"RC1": {"units": 2}, "RC2": {"units": 1}, "CC": {"units": 8}},
         "ldo_cload": {"CL": {"units": 55}}}


@pytest.fixture
def point(monkeypatch):
    """predict_point on fixed operating points: the pass device in triode at 2 mA."""
    pass_values = {"gate_v": 0.45, "gm": 3.66e-3, "gds": 7.73e-3, "cgs": 0.217e-12, "cgd": 0.127e-12,
                   "cgg": 0.352e-12}
    monkeypatch.setattr(predict, "pass_point", lambda sized, tables, corner, vin_v, load_a: dict(pass_values))
    monkeypatch.setattr(predict, "replica_gate", lambda sized, tables, corner, vin_v: 1.16)
    monkeypatch.setattr(predict, "a2_output", lambda *args: 0.0004)
    monkeypatch.setattr(predict, "r_var", lambda sized, tables, corner, vctrl_v: 1193.0)
    # Split the EA's 10 Mohm unequally, so that a swap shows
    monkeypatch.setattr(predict, "ea_point",
                        lambda *args: {"gm": 57e-6, "r_out": 10e6, "r_up": 30e6, "r_down": 15e6, "p_fold": 2.2e8,
                                       "p_mirror": 3.8e7})
    sized = Sized(kit={}, desc={}, vout_v=1.8, vref_v=0.6, cells=CELLS, notes={"c_fb_f": 0.2e-12})
    corner = predict.Corner(name="tt", passives=PASSIVES, bn_v=0.7, bnc_v=1.0, bpc_drop_v=1.2, floor_v=0.3)
    expected = nodal.Network(gm_ea=57e-6, r_up_ea=30e6, r_down_ea=15e6, p_fold_ea=2.2e8, p_mirror_ea=3.8e7,
                             gm_pass=3.66e-3, gds_pass=7.73e-3,
                             c_gs=0.225e-12, c_gd=0.127e-12, c_c=10e-12, r_c1=80e3, r_var=1193.0, r_c2=3.5e3,
                             c_l=99e-12, r_1=240e3, r_2=120e3, c_ff=0.3e-12, c_fb=0.2e-12)
    return sized, corner, expected, pass_values


def test_point_takes_the_nodal_figures(point):
    sized, corner, expected, _ = point
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3)
    solved = nodal.figures(expected)
    print(f"UGF nodal {p.ugf_hz:.5g} Hz, letter {p.ugf_letter_hz:.5g} Hz; PM nodal {p.pm_deg:.2f}, "
          f"letter {p.pm_letter_deg:.2f} deg; z1 {p.z1_hz:.5g} Hz")
    assert p.c_gs_f == pytest.approx(0.225e-12, rel=1e-9)
    assert p.ugf_hz == pytest.approx(solved.ugf / (2 * math.pi), rel=1e-9)
    assert p.pm_deg == pytest.approx(solved.pm_deg, abs=1e-9)
    assert p.z1_hz == pytest.approx(solved.z1 / (2 * math.pi), rel=1e-9)
    assert p.ugf_letter_hz == pytest.approx(letter.ugf(letter_model(expected)) / (2 * math.pi), rel=1e-9)
    assert p.ugf_letter_hz > 2 * p.ugf_hz


def test_point_takes_the_supply_rejection(point):
    sized, corner, expected, _ = point
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3)
    swapped = replace(expected, r_up_ea=expected.r_down_ea, r_down_ea=expected.r_up_ea)
    print(f"supply rejection at 100 kHz {p.psrr_100k_db:.4f} dB, with the EA's split swapped "
          f"{nodal.supply_rejection_db(swapped, psrr.FIGURE_HZ):.4f} dB")
    assert p.psrr_100k_db == pytest.approx(nodal.supply_rejection_db(expected, psrr.FIGURE_HZ), abs=1e-9)
    assert p.psrr_100k_db != pytest.approx(nodal.supply_rejection_db(swapped, psrr.FIGURE_HZ), abs=1e-6)


def test_point_with_c_gs_from_cgs_alone_differs(point):
    # The body sits at VIN too, so C_gs is cgg - cgd; cgs alone leaves out C_gb
    sized, corner, expected, _ = point
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3)
    without_body = nodal.figures(replace(expected, c_gs=0.217e-12))
    assert p.pm_deg != pytest.approx(without_body.pm_deg, abs=1e-6)


@pytest.mark.parametrize("changes", [{"c_ff": 0.0}, {"c_fb": 0.0}, {"c_ff": 0.6e-12}])
def test_point_with_another_divider_differs(point, changes):
    # C_FF from two units of the corner's cff, C_FB from the sizer's note
    sized, corner, expected, _ = point
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3)
    other = replace(expected, **changes)
    print(f"PM {p.pm_deg:.4f} deg, with {changes} {nodal.figures(other).pm_deg:.4f} deg")
    assert p.pm_deg != pytest.approx(nodal.figures(other).pm_deg, abs=1e-6)
    assert p.psrr_100k_db != pytest.approx(nodal.supply_rejection_db(other, psrr.FIGURE_HZ), abs=1e-6)


@pytest.mark.parametrize("changes", [{"p_fold_ea": math.inf}, {"p_mirror_ea": math.inf}, {"p_fold_ea": 1.1e8},
                                     {"p_mirror_ea": 1.9e7}])
def test_point_takes_the_ea_poles(point, changes):
    # Both poles from ea_point, in rad/s, and in Hz in the prediction
    sized, corner, expected, _ = point
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3)
    other = replace(expected, **changes)
    print(f"PM {p.pm_deg:.4f} deg, with {changes} {nodal.figures(other).pm_deg:.4f} deg")
    assert p.p_fold_ea_hz == pytest.approx(2.2e8 / (2 * math.pi), rel=1e-12)
    assert p.p_mirror_ea_hz == pytest.approx(3.8e7 / (2 * math.pi), rel=1e-12)
    assert p.pm_deg != pytest.approx(nodal.figures(other).pm_deg, abs=1e-6)


def test_point_without_the_fb_note_stops(point):
    sized, corner, _, _ = point
    sized.notes.clear()
    with pytest.raises(PrasizeError, match=r"no note 'c_fb_f'"):
        predict.predict_point(sized, None, corner, 2.0, 2e-3)


def test_point_scales_the_branch_to_a_given_r_c(point):
    sized, corner, expected, _ = point
    r_c = 2 * expected.r_c
    p = predict.predict_point(sized, None, corner, 2.0, 2e-3, r_c_ohm=r_c)
    solved = nodal.figures(replace(expected, r_c1=2 * expected.r_c1, r_var=2 * expected.r_var,
                                   r_c2=2 * expected.r_c2))
    assert p.r_c_ohm == pytest.approx(r_c, rel=1e-12)
    assert p.pm_deg == pytest.approx(solved.pm_deg, abs=1e-9)


def test_point_singular_names_the_point(point, monkeypatch):
    sized, corner, _, pass_values = point
    monkeypatch.setattr(predict, "ea_point",
                        lambda *args: {"gm": 57e-6, "r_out": math.inf, "r_up": math.inf, "r_down": math.inf,
                                       "p_fold": 2.2e8, "p_mirror": 3.8e7})
    monkeypatch.setattr(predict, "pass_point",
                        lambda *args: dict(pass_values, cgg=0.0, cgd=0.0, cgs=0.0))
    with pytest.raises(PrasizeError, match=r"^corner tt, VIN 2 V, load 2 mA: the nodal system"):
        predict.predict_point(sized, None, corner, 2.0, 2e-3, cc_scale=0.0)


def test_tables_print_both(point):
    sized, corner, _, _ = point
    rows = [predict.predict_point(sized, None, corner, vin_v, 2e-3) for vin_v in (2.0, 2.3, 3.6)]
    text = prediction_table(rows) + letter_table(rows)
    print(text)
    assert "nodal equations" in text
    assert text.count(" 2.3 ") == 1
    assert f"{rows[0].ugf_letter_hz / 1e3:7.1f} kHz {rows[0].ugf_hz / 1e3:6.1f} kHz" in text
