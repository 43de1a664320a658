"""Nodal loop gain and supply rejection"""

from __future__ import annotations

import cmath
import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

from prasize.errors import PrasizeError

# Search range of the UGF, rad/s, as the letter's
W_LOW = 1e-3
W_HIGH = 1e15
# Grid points per decade for counting crossings
POINTS_PER_DECADE = 50
# Solve ln(w) to 1e-12, about 1e-12 of the UGF
LOG_W_TOLERANCE = 1e-12
# Nodes of the network, in the order of the matrix. FB is none: the EA's input draws no current, so the divider
# enters as its ratio beta(s) and its admittance at VOUT.
NODES = ("GATE", "NCC", "NRC", "VOUT")

# Values that may be zero, values that may be infinite (an open resistor), and poles that may be infinite (no pole)
MAY_BE_ZERO = ("gds_pass", "c_gs", "c_gd", "c_c", "c_l", "c_ff", "c_fb")
MAY_BE_OPEN = ("r_up_ea", "r_down_ea", "r_var")
MAY_BE_ABSENT = ("p_fold_ea", "p_mirror_ea")


class CrossingCount(PrasizeError):
    """|T| crosses 1 other than exactly once, so the network has no single UGF and PM."""


@dataclass(frozen=True)
class Network:
    """The loop's small-signal elements: S, ohm, F and rad/s.

    The EA's output resistance has two parts, r_up_ea to VIN through the PMOS cascode mirror and r_down_ea to
    VSS through the NMOS cascode. Its transconductance from FB into GATE is gm_ea(s) = gm_ea F(s) (1 + M(s))/2,
    with F(s) = 1/(1 + s/p_fold_ea) and M(s) = 1/(1 + s/p_mirror_ea): each half of the pair's current passes a
    folding node, X1 or X2, and the half on FB's side passes on through the top mirror's gate node. A pole of inf
    is no pole. The pass device's source and body, and so C_gs, sit at VIN. The divider has C_FF across R1 from
    SENSE to FB, and FB carries c_fb to AC ground, the EA pair's input capacitance.
    """
    gm_ea: float
    r_up_ea: float
    r_down_ea: float
    p_fold_ea: float
    p_mirror_ea: float
    gm_pass: float
    gds_pass: float
    c_gs: float
    c_gd: float
    c_c: float
    r_c1: float
    r_var: float
    r_c2: float
    c_l: float
    r_1: float
    r_2: float
    c_ff: float
    c_fb: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise PrasizeError(f"{item.name} = {value!r}: expected a number")
            may_be_zero, may_be_open = item.name in MAY_BE_ZERO, item.name in MAY_BE_OPEN
            may_be_absent = item.name in MAY_BE_ABSENT
            above = value >= 0 if may_be_zero else value > 0
            below = value <= math.inf if may_be_open or may_be_absent else math.isfinite(value)
            if not (above and below):
                low = "zero or more" if may_be_zero else "positive"
                high = ("or inf for an open resistor" if may_be_open else "or inf for no pole" if may_be_absent
                        else "and finite")
                raise PrasizeError(f"{item.name} = {value!r}: expected a value {low} {high}")

    @property
    def r_out_ea(self) -> float:
        """The EA's output resistance, its two parts in parallel."""
        conductance = 1.0 / self.r_up_ea + 1.0 / self.r_down_ea
        return math.inf if conductance == 0.0 else 1.0 / conductance

    @property
    def r_c(self) -> float:
        """R_C1 in parallel with R_VAR, in series with R_C2."""
        return self.r_c2 + 1.0 / (1.0 / self.r_c1 + 1.0 / self.r_var)

    @property
    def beta(self) -> float:
        """The divider's ratio at DC."""
        return self.r_2 / (self.r_1 + self.r_2)


@dataclass(frozen=True)
class LoopFigures:
    """UGF and signed z1 in rad/s, PM in degrees."""
    ugf: float
    pm_deg: float
    z1: float


def ea_transconductance(network: Network, s: np.ndarray) -> np.ndarray:
    """gm_ea(s) = gm_ea F(s) (1 + M(s))/2 at each complex s: both halves through the folding pole, one through the
    mirror's too."""
    n = network
    # 1/inf is 0, so that an absent pole leaves its factor at 1. Let an overflow through to the callers' checks.
    with np.errstate(over="ignore", invalid="ignore"):
        fold = 1.0 / (1.0 + s * (1.0 / n.p_fold_ea))
        mirror = 1.0 / (1.0 + s * (1.0 / n.p_mirror_ea))
        return n.gm_ea * fold * (1.0 + mirror) / 2.0


def divider_branches(network: Network, s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The admittances of the divider's upper branch, R1 parallel C_FF, and lower branch, R2 parallel C_FB."""
    n = network
    return 1.0 / n.r_1 + s * n.c_ff, 1.0 / n.r_2 + s * n.c_fb


def divider_ratio(network: Network, s: np.ndarray) -> np.ndarray:
    """beta(s) = V(FB)/V(VOUT) = (1/R1 + s C_FF)/(1/R1 + 1/R2 + s (C_FF + C_FB)) at each complex s."""
    upper, lower = divider_branches(network, s)
    return upper / (upper + lower)


def divider_admittance(network: Network, s: np.ndarray) -> np.ndarray:
    """The divider's admittance at VOUT, 1/(Z1 + Z2), with Z1 = R1 parallel C_FF and Z2 = R2 parallel C_FB."""
    upper, lower = divider_branches(network, s)
    return upper * lower / (upper + lower)


def admittance(network: Network, w) -> np.ndarray:
    """The nodal matrix at each w in rad/s, shape (len(w), 4, 4), with VIN and the EA's input at AC ground."""
    n = network
    s = 1j * np.atleast_1d(np.asarray(w, dtype=float))
    g_c1 = 1.0 / n.r_c1 + 1.0 / n.r_var
    g_c2 = 1.0 / n.r_c2
    y_out = n.gds_pass + divider_admittance(n, s)
    gate, ncc, nrc, vout = range(4)
    y = np.zeros((s.size, 4, 4), dtype=complex)

    # Stamp the EA's output and C_gs at GATE
    y[:, gate, gate] += 1.0 / n.r_up_ea + 1.0 / n.r_down_ea + s * n.c_gs

    # Stamp the two-terminal elements
    for a, b, value in ((gate, vout, s * n.c_gd), (gate, ncc, s * n.c_c), (ncc, nrc, g_c1), (nrc, vout, g_c2)):
        y[:, a, a] += value
        y[:, b, b] += value
        y[:, a, b] -= value
        y[:, b, a] -= value

    # Stamp the load, the divider and the pass device's gds at VOUT
    y[:, vout, vout] += y_out + s * n.c_l

    # Stamp the pass device, which pushes gm_pass times the gate's fall into VOUT
    y[:, vout, gate] += n.gm_pass
    return y


def node_voltages(network: Network, y: np.ndarray, drive: np.ndarray, where: str) -> np.ndarray:
    """The solution of y v = drive at each w, shape (len(w), 4); a singular system stops."""
    # Let an overflow through to the callers' checks, which name the point
    with np.errstate(over="ignore", invalid="ignore"):
        try:
            return np.linalg.solve(y, drive)[:, :, 0]
        except np.linalg.LinAlgError:
            raise PrasizeError(f"{where or 'network'}: the nodal system of {', '.join(NODES)} is singular "
                               f"({network})") from None


def loop_gain(network: Network, w, where: str = "") -> np.ndarray:
    """T at each w in rad/s, broken at the EA's input; positive at DC for negative feedback."""
    y = admittance(network, w)
    s = 1j * np.atleast_1d(np.asarray(w, dtype=float))
    drive = np.zeros((y.shape[0], 4, 1), dtype=complex)
    drive[:, 0, 0] = ea_transconductance(network, s)
    voltages = node_voltages(network, y, drive, where)
    ratio = divider_ratio(network, s)
    with np.errstate(over="ignore", invalid="ignore"):
        gain = -ratio * voltages[:, 3]
    if not np.all(np.isfinite(gain)):
        raise PrasizeError(f"{where or 'network'}: the nodal system of {', '.join(NODES)} gives a loop gain that "
                           f"is not finite ({network})")
    return gain


def supply_admittance(network: Network, w) -> np.ndarray:
    """The nodal matrix at each w in rad/s with the loop closed and VREF ideal."""
    y = admittance(network, w)
    s = 1j * np.atleast_1d(np.asarray(w, dtype=float))

    # Close the loop: the EA pushes gm_ea(s) beta(s) V(VOUT) into GATE
    y[:, 0, 3] -= ea_transconductance(network, s) * divider_ratio(network, s)
    return y


def supply_drive(network: Network, w) -> np.ndarray:
    """The currents that 1 V at VIN pushes into each node at each w in rad/s, shape (len(w), 4, 1)."""
    n = network
    s = 1j * np.atleast_1d(np.asarray(w, dtype=float))
    drive = np.zeros((s.size, 4, 1), dtype=complex)

    # Drive GATE through the EA's upper part and C_gs, and VOUT through the pass device
    drive[:, 0, 0] = 1.0 / n.r_up_ea + s * n.c_gs
    drive[:, 3, 0] = n.gm_pass + n.gds_pass
    return drive


def supply_gain(network: Network, w, where: str = "") -> np.ndarray:
    """VOUT/VIN at each w in rad/s with the loop closed and VREF ideal."""
    voltages = node_voltages(network, supply_admittance(network, w), supply_drive(network, w), where)
    gain = voltages[:, 3]
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise PrasizeError(f"{where or 'network'}: the nodal system of {', '.join(NODES)} gives a supply gain that "
                           f"is zero or not finite ({network})")
    return gain


def supply_rejection_db(network: Network, hz: float, where: str = "") -> float:
    """-20 log10 |VOUT/VIN| at hz."""
    return float(-20.0 * np.log10(np.abs(supply_gain(network, 2.0 * math.pi * hz, where)[0])))


def crossing(network: Network, where: str = "") -> tuple[float, float]:
    """UGF in rad/s, the single root of |T| = 1, and PM in degrees from the unwrapped angle of T."""
    label = where or "network"
    decades = math.log10(W_HIGH) - math.log10(W_LOW)
    log_w = np.linspace(math.log(W_LOW), math.log(W_HIGH), int(round(decades * POINTS_PER_DECADE)) + 1)
    gain = loop_gain(network, np.exp(log_w), where)

    # Unwrap the angle from the grid's low end, where T must still lie in the right half-plane
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) >= math.pi / 2:
        raise PrasizeError(f"{label}: T at {W_LOW:g} rad/s has angle {math.degrees(phase[0]):.2f} deg, outside "
                           f"+-90 deg, so its angle cannot be unwrapped from DC")

    # Solve each bracket, so that the error lists every crossing found
    log_magnitude = np.log(np.abs(gain))
    above = log_magnitude > 0.0
    roots = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        root = brentq(lambda x: float(np.log(np.abs(loop_gain(network, math.exp(x), where)[0]))),
                      log_w[i], log_w[i + 1], xtol=LOG_W_TOLERANCE)
        roots.append((math.exp(root), int(i)))
    if len(roots) != 1:
        found = ", ".join(f"{w:.4g}" for w, _ in roots) or "none"
        raise CrossingCount(f"{label}: |T| crosses 1 {len(roots)} times on {W_LOW:g} .. {W_HIGH:g} rad/s "
                            f"(at {found} rad/s), expected exactly once")

    # Take the angle at the root on the branch of the grid point below it
    w, i = roots[0]
    step = cmath.phase(loop_gain(network, w, where)[0] / gain[i])
    return w, 180.0 + math.degrees(phase[i] + step)


def z1_signed(gm_pass: float, c_gd: float, c_c: float, r_c: float, where: str = "") -> float:
    """Zero of least magnitude of the pass stage with its Miller branch, rad/s; negative in the right half-plane.

    The current into a shorted VOUT is y21 V(GATE) with y21 = -gm_pass + s C_gd + s C_C/(1 + s R_C C_C), whose
    numerator is s^2 C_gd R_C C_C + s (C_C + C_gd - gm_pass R_C C_C) - gm_pass. Its two zeros are real and of
    opposite sign.
    """
    a = c_gd * r_c * c_c
    b = c_c + c_gd - gm_pass * r_c * c_c
    if a == 0.0 and b == 0.0:
        raise PrasizeError(f"{where or 'network'}: with C_gd = {c_gd!r} F and C_C = {c_c!r} F the pass stage has "
                           f"no zero")
    if b == 0.0:
        raise PrasizeError(f"{where or 'network'}: R_C = {r_c!r} ohm sits at (1 + C_gd/C_C)/gm_pass, where the "
                           f"two zeros have equal magnitude and opposite sign")

    # Take the small root as c/q, so that no difference cancels
    q = -0.5 * (b + math.copysign(math.sqrt(b * b + 4.0 * a * gm_pass), b))
    return gm_pass / q


def figures(network: Network, where: str = "") -> LoopFigures:
    """UGF, PM and z1 of the network."""
    ugf, pm_deg = crossing(network, where)
    z1 = z1_signed(network.gm_pass, network.c_gd, network.c_c, network.r_c, where)
    return LoopFigures(ugf=ugf, pm_deg=pm_deg, z1=z1)
