"""Output noise prediction"""

from __future__ import annotations

import math
from dataclasses import dataclass

from prasize.design import operating as op
from prasize.design import predict
from prasize.design.size import BudgetMiss, Sized, unit_specs
from prasize.errors import PrasizeError
from prasize.gmid.table import TableSet

# Band and load of the noise row, and the VIN ends it is judged at
BAND_HZ = (10.0, 100e3)
LOAD_A = 1e-3
VIN_V = (2.0, 3.6)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@dataclass(frozen=True)
class Contributor:
    """One device's share of VOUT's noise over the band."""
    device: str
    power_v2: float


@dataclass(frozen=True)
class NoisePoint:
    """VOUT's noise at one corner and VIN, every device listed."""
    corner: str
    vin_v: float
    contributors: list[Contributor]

    @property
    def total_uvrms(self) -> float:
        return math.sqrt(sum(c.power_v2 for c in self.contributors)) * 1e6


def band_power(thermal: float, flicker: float, exponent: float, band: tuple[float, float] = BAND_HZ) -> float:
    """Integral of thermal + flicker / f^exponent over the band."""
    low, high = band
    if abs(exponent - 1.0) < 1e-9:
        shaped = math.log(high / low)
    else:
        shaped = (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return thermal * (high - low) + flicker * shaped


def device_power(tables: TableSet, corner: str, device: dict, vgs_v: float, vds_v: float, vsb_v: float = 0.0) -> float:
    """Drain-current noise of a whole device over the band, A^2."""
    table = tables.get(device["role"], corner)
    point = dict(l_um=device["l_um"], vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v)
    width = device["w_um"] * device["m"]
    return width * band_power(table.value("thermal_noise", **point), table.value("flicker_noise", **point),
                              table.value("flicker_exponent", **point))


def check_corners(sized: Sized, corners: dict, corner_list: list) -> None:
    """Every corner of the limits file with its res and cap values, before anything is predicted."""
    units = unit_specs(sized.desc, sized.kit)
    for c in corner_list:
        passives = corners[c.name].passives if c.name in corners else {}
        missing = [f"{'res' if spec['kind'] == 'resistor' else 'cap'} unit '{name}'"
                   for name, spec in units.items() if name not in passives]
        if missing:
            raise PrasizeError(f"noise prediction: corner {c.name} (res {c.res}, cap {c.cap}) has no value for "
                               f"{', '.join(missing)}")


def ea_devices(sized: Sized, tables: TableSet, corner: predict.Corner, vin_v: float, gate_v: float) -> dict:
    """Bias, and the share of its drain noise that reaches the EA's output, of every EA device."""
    nmos, pmos = tables.get("hv_nmos", corner.name), tables.get("hv_pmos", corner.name)
    ea = sized.cells["ldo_ea"]
    fold = sized.desc["ea"]["fold_ua"] * 1e-6
    width = {name: d["w_um"] * d["m"] for name, d in ea.items()}
    point = predict.ea_point(sized, tables, corner, vin_v, gate_v)
    top_vsg = op.diode_vgs(pmos, width["MT1"], ea["MT1"]["l_um"], fold)
    bpc_v = vin_v - corner.bpc_drop_v
    pair_vsg = point["pair_vsg"]

    # Bias each side: side 1 ends in the mirror's gate, side 2 in GATE
    out = {}
    for side, drain_v in (("1", vin_v - top_vsg), ("2", gate_v)):
        node_x = op.cascode_source(nmos, width["MC" + side], ea["MC" + side]["l_um"], fold, corner.bnc_v,
                                   max(drain_v, 0.05))
        node_z = vin_v - op.cascode_source(pmos, width["MTC" + side], ea["MTC" + side]["l_um"], fold,
                                           corner.bpc_drop_v, max(vin_v - drain_v, 0.05))
        bias = {
            "MIN": (pair_vsg, point["tail_v"] - node_x, 0.0),
            "MS": (corner.bn_v, node_x, 0.0),
            "MC": (corner.bnc_v - node_x, drain_v - node_x, node_x),
            "MT": (top_vsg, vin_v - node_z, 0.0),
            "MTC": (node_z - bpc_v, node_z - drain_v, vin_v - node_z),
        }
        signal = {kind: op.small_signal(tables.get(ea[kind + side]["role"], corner.name), width[kind + side],
                                        ea[kind + side]["l_um"], *values)
                  for kind, values in bias.items()}

        # Degenerate each cascode by the node under it
        r_x = 1.0 / (signal["MS"]["gds"] + signal["MIN"]["gds"])
        r_z = 1.0 / signal["MT"]["gds"]
        share = {"MIN": 1.0, "MS": 1.0, "MT": 1.0,
                 "MC": 1.0 / (1.0 + (signal["MC"]["gm"] + signal["MC"]["gmb"] + signal["MC"]["gds"]) * r_x),
                 "MTC": 1.0 / (1.0 + (signal["MTC"]["gm"] + signal["MTC"]["gmb"] + signal["MTC"]["gds"]) * r_z)}
        for kind in bias:
            out[kind + side] = {"bias": bias[kind], "share": share[kind], "gm": signal[kind]["gm"]}
    out["gm_ea"] = point["gm"]
    out["tail_v"] = point["tail_v"]
    return out


def bias_powers(sized: Sized, tables: TableSet, corner: predict.Corner, vin_v: float, devices: dict) -> dict[str, float]:
    """Output-current noise of the bias devices that feed the EA's sinks and tail, A^2.

    Each reaches the folding nodes as a common-mode current, which the mirror returns to GATE only by
    the gm mismatch of its two halves.
    """
    nmos, pmos = tables.get("hv_nmos", corner.name), tables.get("hv_pmos", corner.name)
    bias, ea = sized.cells["ldo_bias"], sized.cells["ldo_ea"]
    desc = sized.desc
    branch = desc["bias"]["branch_ua"] * 1e-6
    bp_vsg = op.diode_vgs(pmos, sized.width("ldo_bias", "MP0"), bias["MP0"]["l_um"], branch)
    tail_vsd = vin_v - devices["tail_v"]

    points = {
        "ldo_bias.MN0": (nmos, bias["MN0"], corner.bn_v, corner.bn_v),
        "ldo_bias.MN1": (nmos, bias["MN1"], corner.bn_v, vin_v - bp_vsg),
        "ldo_bias.MP0": (pmos, bias["MP0"], bp_vsg, bp_vsg),
        "ldo_ea.MTAIL": (pmos, ea["MTAIL"], bp_vsg, tail_vsd),
    }
    gm = {name: op.small_signal(table, device["w_um"] * device["m"], device["l_um"], vgs_v, vds_v)["gm"]
          for name, (table, device, vgs_v, vds_v) in points.items()}
    gm_mn0, gm_mn1, gm_mp0, gm_tail = (gm[n] for n in points)
    gm_sink = devices["MS2"]["gm"]

    # Common-mode current into each folding node per unit of each device's drain noise
    to_node = {
        "ldo_bias.MN0": gm_sink / gm_mn0 - 0.5 * gm_tail * gm_mn1 / (gm_mn0 * gm_mp0),
        "ldo_bias.MN1": 0.5 * gm_tail / gm_mp0,
        "ldo_bias.MP0": 0.5 * gm_tail / gm_mp0,
        "ldo_ea.MTAIL": 0.5,
    }
    mismatch = abs(1.0 - devices["MT2"]["gm"] / devices["MT1"]["gm"])
    out = {}
    for name, (_, device, vgs_v, vds_v) in points.items():
        power = device_power(tables, corner.name, device, vgs_v, vds_v)
        out[name] = power * (to_node[name] * mismatch) ** 2
    return out


def predict_point(sized: Sized, tables: TableSet, corner: predict.Corner, temp_c: float, vin_v: float) -> NoisePoint:
    """VOUT's noise at 1 mA over the band, by device.

    The loop is taken as holding FB at VREF across the band, so every source reaches VOUT through the
    divider's gain. The bench's closed loop falls to 0.7 to 0.87 of that power gain at 100 kHz, so the
    white part reads a little high.
    """
    gate_v = predict.pass_point(sized, tables, corner, vin_v, LOAD_A)["gate_v"]
    devices = ea_devices(sized, tables, corner, vin_v, gate_v)
    r1, r2 = predict.divider(sized, corner)
    gain = (r1 + r2) / r2
    per_current = (gain / devices["gm_ea"]) ** 2

    # EA devices, each through its share into GATE
    contributors = []
    for name in sorted(sized.cells["ldo_ea"]):
        # Skip the tail, a common-mode source, and the soft-start input, off once SS has risen
        if name in ("MTAIL", "MSS"):
            continue
        entry = devices[name]
        power = device_power(tables, corner.name, sized.cells["ldo_ea"][name], *entry["bias"])
        contributors.append(Contributor(f"ldo_ea.{name}", power * entry["share"] ** 2 * per_current))

    # Bias devices through the common-mode path
    for name, power in bias_powers(sized, tables, corner, vin_v, devices).items():
        contributors.append(Contributor(name, power * per_current))

    # Divider, 4kTR of each resistor
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    width = BAND_HZ[1] - BAND_HZ[0]
    contributors.append(Contributor("ldo_div.R1", four_kt * r1 * width))
    contributors.append(Contributor("ldo_div.R2", four_kt * r2 * (r1 / r2) ** 2 * width))
    return NoisePoint(corner=corner.name, vin_v=vin_v, contributors=contributors)


def predict_noise(sized: Sized, tables: TableSet, corners: dict, corner_list: list) -> list[NoisePoint]:
    """VOUT's noise at every corner, with res at its corner, and at both VIN ends."""
    check_corners(sized, corners, corner_list)
    return [predict_point(sized, tables, corners[c.name], c.temp, vin_v) for c in corner_list for vin_v in VIN_V]


def check_noise(points: list[NoisePoint], desc: dict) -> None:
    """Stop when the worst point's noise exceeds budget.noise_max_uvrms."""
    limit = desc["budget"]["noise_max_uvrms"]
    worst = max(points, key=lambda p: p.total_uvrms)
    if worst.total_uvrms > limit:
        largest = max(worst.contributors, key=lambda c: c.power_v2)
        raise BudgetMiss(f"budget 'noise': {worst.total_uvrms:.2f} uVrms at VOUT at {worst.corner}, VIN "
                         f"{worst.vin_v:g} V, {LOAD_A * 1e3:g} mA, {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz "
                         f"exceeds budget.noise_max_uvrms = {limit:g} uVrms; largest {largest.device} "
                         f"{math.sqrt(largest.power_v2) * 1e6:.1f} uVrms")


def noise_csv(points: list[NoisePoint], command: str) -> str:
    lines = [f"# generated by `{command}`; do not edit", "corner,vin_v,device,uvrms,share"]
    for p in points:
        total = sum(c.power_v2 for c in p.contributors)
        for c in sorted(p.contributors, key=lambda c: (-c.power_v2, c.device)):
            lines.append(f"{p.corner},{p.vin_v:g},{c.device},{math.sqrt(c.power_v2) * 1e6:.4f},"
                         f"{c.power_v2 / total:.4f}")
        lines.append(f"{p.corner},{p.vin_v:g},total,{p.total_uvrms:.4f},1.0000")
    return "\n".join(lines) + "\n"


def noise_table(points: list[NoisePoint], count: int = 3) -> str:
    """Total per corner and VIN, with the largest contributors."""
    lines = ["", f"output noise at {LOAD_A * 1e3:g} mA, {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz, uVrms:"]
    for p in points:
        largest = sorted(p.contributors, key=lambda c: -c.power_v2)[:count]
        shown = ", ".join(f"{c.device} {math.sqrt(c.power_v2) * 1e6:.1f}" for c in largest)
        lines.append(f"  {p.corner:8s} VIN {p.vin_v:3.1f} V {p.total_uvrms:7.1f}   {shown}")
    return "\n".join(lines) + "\n"
