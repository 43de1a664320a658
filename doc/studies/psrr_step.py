"""Supply rejection and undershoot by hand"""

import csv
import math
import sys
from pathlib import Path

from prasize.design.description import load_description

PREDICTIONS = Path("netlist/sky130/predictions.csv")
DESCRIPTION = Path("designs/ldo.toml")
CORNER = "tt"
VIN_V = 3.3
RIPPLE_HZ = 100e3
# Load step of the step bench, 0 to 2 mA in 1 us
STEP_A = 2e-3
RISE_S = 1e-6
LOADS_A = (0.0, 10e-6, 100e-6, 1e-3, 2e-3)
# Integrate the step to 3 us in steps of 0.1 ns
STEP_S = 0.1e-9
END_S = 3e-6


def point(rows: list[dict], load_a: float) -> dict:
    """The prediction at the study's corner and VIN for one load."""
    for row in rows:
        if row["corner"] == CORNER and float(row["vin_v"]) == VIN_V and float(row["iload_a"]) == load_a:
            return {key: float(value) for key, value in row.items() if key != "corner"}
    raise SystemExit(f"{PREDICTIONS}: no row at {CORNER}, VIN {VIN_V} V, {load_a:g} A")


def rejection_db(row: dict, beta: float, c_c: float, c_l: float, divider_ohm: float) -> float:
    """VIN over VOUT at the ripple frequency: (gm + gds + Y_L + G beta (gm Z_C - 1)) / (gm + gds)."""
    s = 2j * math.pi * RIPPLE_HZ
    gm, r_out = row["gm_pass_s"], row["r_out_ohm"]
    gds = 1.0 / r_out - 1.0 / divider_ohm
    z_c = row["r_c_ohm"] + 1.0 / (s * c_c)
    y_load = 1.0 / divider_ohm + s * c_l
    denominator = gm + gds + y_load + row["gm_ea_s"] * beta * (gm * z_c - 1.0)
    return 20.0 * math.log10(abs(denominator / (gm + gds)))


def undershoot_v(low: dict, high: dict, beta: float, c_c: float) -> tuple[float, float, float]:
    """VOUT's drop, the VSG step and tau, where the gate lags the needed VSG by tau = C_C / (G beta)."""
    step_vsg = (VIN_V - high["v_gate_v"]) - (VIN_V - low["v_gate_v"])
    tau = c_c / (low["gm_ea_s"] * beta)
    return step_vsg * tau / RISE_S * (1.0 - math.exp(-RISE_S / tau)), step_vsg, tau


def pass_current(points: list[tuple[float, float]], vsg: float) -> float:
    """The pass device's current at VSG, log-linear between the predicted points and past the last two."""
    pairs = list(zip(points, points[1:]))
    (v0, i0), (v1, i1) = next((pair for pair in pairs if vsg <= pair[1][0]), pairs[-1])
    share = (vsg - v0) / (v1 - v0)
    return math.exp(math.log(i0) + share * (math.log(i1) - math.log(i0)))


def undershoot_ode_v(rows: list[dict], beta: float, c_c: float, c_l: float, divider_a: float, slew_a: float) -> float:
    """VOUT's drop from C_L, C_C and the pass device's I(VSG), with the EA's current limited to its tail."""
    points = [(VIN_V - point(rows, load)["v_gate_v"], load + divider_a) for load in LOADS_A]
    gain = point(rows, 0.0)["gm_ea_s"] * beta
    vsg0 = points[0][0]
    drop, lag, deepest, time = 0.0, 0.0, 0.0, 0.0

    # Step VOUT's drop and the charge on C_C
    while time < END_S:
        load = STEP_A * min(time / RISE_S, 1.0) + divider_a
        current_ea = min(gain * max(drop, 0.0), slew_a)
        supplied = pass_current(points, vsg0 + drop + lag)
        drop += STEP_S * (load - supplied + current_ea) / c_l
        lag += STEP_S * current_ea / c_c
        deepest = max(deepest, drop)
        time += STEP_S
    return deepest


def main() -> int:
    print(f"reading {DESCRIPTION} and {PREDICTIONS}")
    desc = load_description(DESCRIPTION)
    with PREDICTIONS.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    vref, vout = desc["kit"]["sky130"]["vref_v"], desc["kit"]["sky130"]["vout_v"]
    beta = vref / vout
    c_c = desc["comp"]["cc_pf"] * 1e-12
    c_l = desc["cload"]["c_pf"] * 1e-12
    divider_ohm = vout / (desc["divider"]["current_ua"] * 1e-6)
    low, high = point(rows, 0.0), point(rows, STEP_A)

    print(f"supply rejection at {RIPPLE_HZ / 1e3:g} kHz, {CORNER}, VIN {VIN_V} V")
    for load_a, row in ((0.0, low), (STEP_A, high)):
        by_hand = rejection_db(row, beta, c_c, c_l, divider_ohm)
        z_c = row["r_c_ohm"] + 1.0 / (2j * math.pi * RIPPLE_HZ * c_c)
        short = 20.0 * math.log10(abs(1.0 + row["gm_ea_s"] * beta * z_c))
        print(f"  {load_a * 1e3:g} mA  expression {by_hand:.2f} dB  short form {short:.2f} dB  "
              f"nodal network {row['psrr_100k_db']:.2f} dB")

    print(f"undershoot, {CORNER}, VIN {VIN_V} V, 0 to {STEP_A * 1e3:g} mA in {RISE_S * 1e6:g} us")
    drop, step_vsg, tau = undershoot_v(low, high, beta, c_c)
    print(f"  VSG {VIN_V - low['v_gate_v']:.3f} V at 0 A, {VIN_V - high['v_gate_v']:.3f} V at {STEP_A * 1e3:g} mA")
    print(f"  VSG step {step_vsg:.3f} V  tau {tau * 1e6:.3f} us  first-order lag {drop * 1e3:.1f} mV")
    slew_a = desc["ea"]["tail_ua"] * 1e-6
    deepest = undershoot_ode_v(rows, beta, c_c, c_l, desc["divider"]["current_ua"] * 1e-6, slew_a)
    print(f"  with C_L and the pass device's I(VSG), EA current at most {slew_a * 1e6:g} uA: {deepest * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
