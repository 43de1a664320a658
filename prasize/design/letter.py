"""Letter's small-signal expressions"""

from __future__ import annotations

import cmath
import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from prasize.errors import PrasizeError

# Search range of the UGF, rad/s
UGF_LOW = 1e-3
UGF_HIGH = 1e15
# Grid points per decade for counting crossings
POINTS_PER_DECADE = 50
# Solve ln(w) to 1e-12, about 1e-12 of the UGF
LOG_W_TOLERANCE = 1e-12


def _number(name: str, value) -> float:
    """The value as a float, or an error naming the argument."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PrasizeError(f"{name} = {value!r}: expected a positive, finite value")
    return float(value)


def _positive(name: str, value) -> float:
    """The value if it is positive and finite, else an error naming the argument."""
    number = _number(name, value)
    if not (math.isfinite(number) and number > 0):
        raise PrasizeError(f"{name} = {value!r}: expected a positive, finite value")
    return number


def p1(gm_pass, r_out, r_out_ea, c_c) -> float:
    """Dominant pole of expression (4), rad/s."""
    gm_pass = _positive("gm_pass", gm_pass)
    r_out = _positive("r_out", r_out)
    r_out_ea = _positive("r_out_ea", r_out_ea)
    c_c = _positive("c_c", c_c)
    return 1.0 / (gm_pass * r_out * r_out_ea * c_c)


def z1_letter(r_c, c_c) -> float:
    """Zero of expression (3), rad/s."""
    r_c = _positive("r_c", r_c)
    c_c = _positive("c_c", c_c)
    return 1.0 / (r_c * c_c)


def z1_signed(r_c, c_c, c_gd, gm_pass) -> float:
    """Miller zero with its feed-forward term, rad/s; negative is a right half-plane zero."""
    r_c = _positive("r_c", r_c)
    c_c = _positive("c_c", c_c)
    c_gd = _positive("c_gd", c_gd)
    gm_pass = _positive("gm_pass", gm_pass)
    bound = (1.0 + c_gd / c_c) / gm_pass
    denominator = c_c * (r_c - bound)
    if denominator == 0.0 or not math.isfinite(1.0 / denominator):
        raise PrasizeError(f"r_c = {r_c!r}: at the bound (1 + c_gd/c_c)/gm_pass = {bound!r} ohm, "
                           "the zero is at infinity")
    return 1.0 / denominator


def a_coefficient(r_c, c_gd, c_l, gm_pass, r_2) -> float:
    """Non-dominant pole's time constant of expression (2), s."""
    r_c = _positive("r_c", r_c)
    c_gd = _positive("c_gd", c_gd)
    c_l = _positive("c_l", c_l)
    gm_pass = _positive("gm_pass", gm_pass)
    r_2 = _positive("r_2", r_2)
    return r_c * c_gd + (c_l / gm_pass) * (1.0 + r_c / r_2)


@dataclass(frozen=True)
class LoopModel:
    """Expression (1): DC gain, pole and signed zero in rad/s, and a in s."""
    a0: float
    p1: float
    z1: float
    a: float

    def __post_init__(self):
        _positive("a0", self.a0)
        _positive("p1", self.p1)
        _positive("a", self.a)
        z1 = _number("z1", self.z1)
        if not (math.isfinite(z1) and z1 != 0.0):
            raise PrasizeError(f"z1 = {self.z1!r}: expected a nonzero, finite value")


def loop_gain(model: LoopModel, w) -> complex:
    """Loop gain of expression (1) at w rad/s, without its leading minus."""
    w = _positive("w", w)
    gain = model.a0 * (1 + 1j * w / model.z1) / ((1 + 1j * w / model.p1) * (1 + 1j * model.a * w))
    if not cmath.isfinite(gain):
        raise PrasizeError(f"loop gain at w = {w!r} rad/s overflows for {model}")
    return gain


def _log_magnitude(model: LoopModel, log_w):
    """ln|L| at ln(w), summed term by term so that no ratio overflows."""
    def log_term(log_corner):
        # ln|1 + j w/corner| = ln(1 + (w/corner)^2) / 2
        return 0.5 * np.logaddexp(0.0, 2.0 * (log_w - log_corner))

    return (math.log(model.a0) + log_term(math.log(abs(model.z1)))
            - log_term(math.log(model.p1)) - log_term(-math.log(model.a)))


def _unity_crossings(log_magnitude) -> list[int]:
    """Indices i where ln|L| changes sign between grid points i and i + 1."""
    values = np.asarray(log_magnitude, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise PrasizeError(f"|L| on the grid has shape {values.shape}: expected at least two points")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise PrasizeError(f"|L| is not finite at grid point {int(bad[0])} ({values[bad[0]]!r})")
    above = values > 0.0
    return [int(i) for i in np.flatnonzero(above[1:] != above[:-1])]


def ugf(model: LoopModel) -> float:
    """Unity-gain frequency, rad/s: the single root of |L(jw)| = 1."""
    decades = math.log10(UGF_HIGH) - math.log10(UGF_LOW)
    log_w = np.linspace(math.log(UGF_LOW), math.log(UGF_HIGH), int(round(decades * POINTS_PER_DECADE)) + 1)
    crossings = _unity_crossings(_log_magnitude(model, log_w))

    # Solve each bracket, so that the error lists every crossing found
    roots = []
    for i in crossings:
        root, result = brentq(lambda x: float(_log_magnitude(model, x)), log_w[i], log_w[i + 1],
                              xtol=LOG_W_TOLERANCE, full_output=True, disp=False)
        if not result.converged:
            raise PrasizeError(f"UGF of {model}: root between {math.exp(log_w[i]):.4g} and "
                               f"{math.exp(log_w[i + 1]):.4g} rad/s did not converge ({result.flag})")
        roots.append(math.exp(root))

    if len(roots) != 1:
        found = ", ".join(f"{w:.4g}" for w in roots) or "none"
        raise PrasizeError(f"UGF of {model}: |L| crosses 1 {len(roots)} times on {UGF_LOW:g} .. {UGF_HIGH:g} "
                           f"rad/s (at {found} rad/s), expected exactly once")
    return roots[0]


def phase_margin(model: LoopModel) -> float:
    """Phase margin at the UGF, degrees, from the unwrapped angle of L."""
    w = ugf(model)
    angle = math.atan(w / model.z1) - math.atan(w / model.p1) - math.atan(model.a * w)
    return 180.0 + math.degrees(angle)
