"""Letter's expressions against hand calculations"""

import math

import numpy as np
import pytest

from prasize.design import letter
from prasize.design.letter import LoopModel
from prasize.errors import PrasizeError

TOLERANCE = 1e-6
BAD_VALUES = [0.0, -1.0, math.nan, math.inf, "1e-12"]


# ---- expressions (2) to (4) ---------------------------------------------------------------------

def test_p1_by_hand():
    # 2e-3 S * 5e4 ohm * 2e6 ohm * 3e-12 F = 6e-4 s, so p1 = 1666.67 rad/s
    value = letter.p1(gm_pass=2e-3, r_out=5e4, r_out_ea=2e6, c_c=3e-12)
    assert value == pytest.approx(1666.6667, rel=TOLERANCE)
    assert value != pytest.approx(1666.6667 / 2, rel=TOLERANCE)


def test_z1_letter_by_hand():
    # 20e3 ohm * 3e-12 F = 6e-8 s, so z1 = 1.6667e7 rad/s
    value = letter.z1_letter(r_c=20e3, c_c=3e-12)
    assert value == pytest.approx(1.6666667e7, rel=TOLERANCE)
    assert value != pytest.approx(1.6666667e7 / 2, rel=TOLERANCE)


def test_z1_signed_by_hand_in_both_half_planes():
    # bound (1 + 0.6/3) / 2e-3 = 600 ohm; R_C 1000 ohm leaves 400 ohm, 1/(3e-12 * 400) = 8.3333e8 rad/s
    value = letter.z1_signed(r_c=1000.0, c_c=3e-12, c_gd=0.6e-12, gm_pass=2e-3)
    assert value == pytest.approx(8.3333333e8, rel=TOLERANCE)

    # show the sign of the 1/gm_pass term: 1/(3e-12 * 1600) = 2.0833e8 rad/s
    assert value != pytest.approx(2.0833333e8, rel=TOLERANCE)

    # show the C_gd/C_C term: without it 1/(3e-12 * 500) = 6.6667e8 rad/s
    assert value != pytest.approx(6.6666667e8, rel=TOLERANCE)

    # R_C 300 ohm leaves -300 ohm, 1/(3e-12 * -300) = -1.1111e9 rad/s, a right half-plane zero
    assert letter.z1_signed(r_c=300.0, c_c=3e-12, c_gd=0.6e-12, gm_pass=2e-3) == pytest.approx(
        -1.1111111e9, rel=TOLERANCE)


def test_a_coefficient_by_hand():
    # 20e3 * 0.6e-12 = 1.2e-8 s; (100e-12 / 2e-3) * (1 + 20e3/100e3) = 5e-8 * 1.2 = 6e-8 s; sum 7.2e-8 s
    value = letter.a_coefficient(r_c=20e3, c_gd=0.6e-12, c_l=100e-12, gm_pass=2e-3, r_2=100e3)
    assert value == pytest.approx(7.2e-8, rel=TOLERANCE)

    # show each term: without (1 + R_C/R_2) 6.2e-8 s, without R_C C_gd 6e-8 s, R_C C_gd doubled 8.4e-8 s
    for altered in (6.2e-8, 6e-8, 8.4e-8):
        assert value != pytest.approx(altered, rel=TOLERANCE)


# ---- expression (1) -----------------------------------------------------------------------------

def test_loop_gain_by_hand():
    # at w = 10: (1 + j) / ((1 + 10j)(1 + 0.1j)) = (1 + j) / 10.1j = (1 - j) / 10.1, times 100
    value = letter.loop_gain(LoopModel(a0=100.0, p1=1.0, z1=10.0, a=0.01), 10.0)
    assert value.real == pytest.approx(9.9009901, rel=TOLERANCE)
    assert value.imag == pytest.approx(-9.9009901, rel=TOLERANCE)


def test_z1_and_a_well_above_the_ugf():
    # A0 p1 = 1e5 rad/s, z1 = 1e7, 1/a = 1e8.
    # |L| = 1 is A u^2 + B u - C = 0 in u = w^2, A = a^2/p1^2 = 1e-18, B = 1/p1^2 + a^2 - A0^2/z1^2 = 0.009999,
    # C = A0^2 - 1 = 99999999. 4AC/B^2 = 4.0008e-6, so u = C/(B (1 + 1.0002e-6)) = 1.00009899e10, w = 100004.95.
    model = LoopModel(a0=1e4, p1=10.0, z1=1e7, a=1e-8)
    w = letter.ugf(model)
    assert w == pytest.approx(1e5, rel=0.01)
    assert w == pytest.approx(100004.95, rel=TOLERANCE)

    # 180 + atan(0.0100005) - atan(10000.495) - atan(0.00100005) = 180 + 0.572955 - 89.994271 - 0.057299 deg
    assert letter.phase_margin(model) == pytest.approx(90.52139, abs=1e-4)


@pytest.mark.parametrize("k, w_hand, ratio, pm_hand", [
    # sqrt(3) * 1e5 * (1 - 3.6e-9) rad/s; 180 + 60 - (90 - 0.0033080) - 30 deg
    (3.0, 173205.080, 0.58, 120.003308),
    # sqrt(10) * 1e5 rad/s; 180 + 72.451599 - (90 - 0.0018119) - 17.548401 deg
    (10.0, 316227.766, 0.32, 144.905011),
])
def test_z1_at_a0_p1_crosses_at_root_k(k, w_hand, ratio, pm_hand):
    # A0 p1 = z1 = 1e5 rad/s and 1/a = k A0 p1. In A u^2 + B u - C = 0 the A0^2/z1^2 term cancels 1/p1^2,
    # so B = a^2, A = a^2/p1^2 and u = (p1^2/2)(sqrt(1 + 4C/(a p1)^2) - 1), which is k (A0 p1)^2 within 1e-8.
    model = LoopModel(a0=1e4, p1=10.0, z1=1e5, a=1.0 / (k * 1e5))
    w = letter.ugf(model)
    assert w == pytest.approx(w_hand, rel=TOLERANCE)
    assert round(1e5 / w, 2) == ratio
    assert letter.phase_margin(model) == pytest.approx(pm_hand, abs=1e-5)


def test_right_half_plane_zero_lowers_the_margin():
    # |L| depends on z1^2 only, so both share the UGF. A = 4e-14, B = 0.01 - 0.0025 = 0.0075, C = 99999999,
    # u = 2C/(B + sqrt(B^2 + 4AC)) = 2e8/(0.0075 + 0.0085) = 1.25e10, w = 111803.40 rad/s.
    left = LoopModel(a0=1e4, p1=10.0, z1=2e5, a=2e-6)
    right = LoopModel(a0=1e4, p1=10.0, z1=-2e5, a=2e-6)
    assert letter.ugf(left) == pytest.approx(111803.40, rel=TOLERANCE)
    assert letter.ugf(right) == pytest.approx(111803.40, rel=TOLERANCE)

    # 180 + atan(0.559017) - atan(11180.34) - atan(0.223607) = 180 + 29.205932 - 89.994875 - 12.604382 deg
    assert letter.phase_margin(left) == pytest.approx(106.606675, abs=1e-5)

    # less by 2 atan(0.559017) = 58.411864 deg
    assert letter.phase_margin(right) == pytest.approx(48.194810, abs=1e-5)
    assert letter.phase_margin(left) - letter.phase_margin(right) == pytest.approx(58.411864, abs=1e-5)


def test_phase_below_minus_180_stays_unwrapped():
    # A = 4e-14, B = 0.01 - 1e8/4e8 = -0.24, C = 99999999,
    # u = (0.24 + sqrt(0.0576 + 1.6e-5))/8e-14 = 6.0004166e12, w = 2.4495748e6 rad/s
    model = LoopModel(a0=1e4, p1=10.0, z1=-2e4, a=2e-6)
    assert letter.ugf(model) == pytest.approx(2.4495748e6, rel=TOLERANCE)

    # 180 - atan(122.479) - atan(244957) - atan(4.89915) = 180 - 89.532209 - 89.999766 - 78.463431 deg
    assert letter.phase_margin(model) == pytest.approx(-77.995405, abs=1e-5)


# ---- the UGF's search range and crossing count --------------------------------------------------

@pytest.mark.parametrize("p1, ugf_hand", [(1.1e-7, 1.1e-3), (0.9e11, 0.9e15)])
def test_ugf_just_inside_the_range(p1, ugf_hand):
    # A0 p1 with z1 and 1/a far away from it
    model = LoopModel(a0=1e4, p1=p1, z1=1e30, a=1e-30)
    assert letter.ugf(model) == pytest.approx(ugf_hand, rel=0.01)


@pytest.mark.parametrize("p1", [0.9e-7, 1.1e11])
def test_ugf_just_outside_the_range_fails(p1):
    model = LoopModel(a0=1e4, p1=p1, z1=1e30, a=1e-30)
    with pytest.raises(PrasizeError, match=r"crosses 1 0 times .*\(at none rad/s\)"):
        letter.ugf(model)


def test_gain_under_one_has_no_crossing():
    model = LoopModel(a0=0.5, p1=10.0, z1=1e7, a=1e-8)
    with pytest.raises(PrasizeError, match=r"crosses 1 0 times"):
        letter.ugf(model)
    with pytest.raises(PrasizeError, match=r"crosses 1 0 times"):
        letter.phase_margin(model)


def test_two_crossings_fail_and_are_listed():
    # A0 < 1 with z1 below p1: A = 1e-12, B = 1e-4 - 0.25 = -0.2499, C = 1 - 0.25 = 0.75 > 0 gives two roots,
    # u = C/|B| = 3.0012 (w = 1.732) and u = |B|/A = 2.499e11 (w = 4.999e5)
    model = LoopModel(a0=0.5, p1=100.0, z1=1.0, a=1e-4)
    with pytest.raises(PrasizeError, match=r"crosses 1 2 times .*at 1\.732, 4\.999e\+05 rad/s"):
        letter.ugf(model)


def test_crossing_counter_on_a_magnitude_array():
    assert letter._unity_crossings([1.0, 0.5, -0.5, -1.0]) == [1]
    assert letter._unity_crossings([-1.0, 0.5, -0.5, 1.0]) == [0, 1, 2]
    assert letter._unity_crossings([-1.0, -0.5]) == []


@pytest.mark.parametrize("values", [[1.0, math.nan, -1.0], [1.0, -math.inf], [1.0], np.zeros((2, 2))])
def test_crossing_counter_refuses_a_garbled_array(values):
    with pytest.raises(PrasizeError, match=r"\|L\|"):
        letter._unity_crossings(values)


# ---- the right/left half-plane boundary ---------------------------------------------------------

def test_z1_signed_either_side_of_the_bound():
    # C_gd/C_C = 2^-42/2^-40 = 0.25 and 1/gm_pass = 2^10, so the bound is exactly 1280 ohm.
    # 1280 (1 +- 1e-6) leaves +-0.00128 ohm, z1 = +-2^40/0.00128 = +-8.589934592e14 rad/s.
    c_c, c_gd, gm_pass = 2.0**-40, 2.0**-42, 2.0**-10
    above = letter.z1_signed(r_c=1280.0 * (1 + 1e-6), c_c=c_c, c_gd=c_gd, gm_pass=gm_pass)
    below = letter.z1_signed(r_c=1280.0 * (1 - 1e-6), c_c=c_c, c_gd=c_gd, gm_pass=gm_pass)
    assert above == pytest.approx(8.589934592e14, rel=1e-6)
    assert below == pytest.approx(-8.589934592e14, rel=1e-6)
    with pytest.raises(PrasizeError, match=r"r_c = 1280\.0: .*infinity"):
        letter.z1_signed(r_c=1280.0, c_c=c_c, c_gd=c_gd, gm_pass=gm_pass)


# ---- bad input ----------------------------------------------------------------------------------

GOOD_ARGUMENTS = {
    letter.p1: dict(gm_pass=2e-3, r_out=5e4, r_out_ea=2e6, c_c=3e-12),
    letter.z1_letter: dict(r_c=20e3, c_c=3e-12),
    letter.z1_signed: dict(r_c=20e3, c_c=3e-12, c_gd=0.6e-12, gm_pass=2e-3),
    letter.a_coefficient: dict(r_c=20e3, c_gd=0.6e-12, c_l=100e-12, gm_pass=2e-3, r_2=100e3),
    LoopModel: dict(a0=1e4, p1=10.0, z1=1e7, a=1e-8),
}
BAD_CASES = [(function, name, value) for function, arguments in GOOD_ARGUMENTS.items()
             for name in arguments for value in BAD_VALUES
             if not (function is LoopModel and name == "z1" and value == -1.0)]


@pytest.mark.parametrize("function, name, value", BAD_CASES)
def test_bad_argument_is_named(function, name, value):
    arguments = dict(GOOD_ARGUMENTS[function], **{name: value})
    with pytest.raises(PrasizeError, match=rf"^{name} = "):
        function(**arguments)


def test_negative_z1_is_a_valid_model():
    assert LoopModel(a0=1e4, p1=10.0, z1=-1e7, a=1e-8).z1 == -1e7


@pytest.mark.parametrize("value", BAD_VALUES)
def test_bad_frequency_is_named(value):
    with pytest.raises(PrasizeError, match=r"^w = "):
        letter.loop_gain(LoopModel(a0=1e4, p1=10.0, z1=1e7, a=1e-8), value)
