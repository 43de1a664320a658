"""LDO sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from prasize.design import operating as op
from prasize.design.description import RESISTOR_UNITS, kit_section
from prasize.errors import PrasizeError
from prasize.gmid.table import DeviceTable, TableSet

# Nominal bias at which gm/ID choices are turned into fingers, at the typical corner.
SIZING_VDS_V = 0.5
SIZING_CORNER = "tt"
# The dropout row defines the point where VOUT is 1% below its value at the top of VIN.
VOUT_FRACTION = 0.99
# A resistor or capacitor made of whole units may miss its target by at most this share.
UNIT_TOLERANCE = 0.25


class BudgetMiss(PrasizeError):
    """A budget the sizer checks was missed; the message names it."""


@dataclass
class Sized:
    """The sized design: devices per cell, and what the predictions need besides."""
    kit: dict
    desc: dict
    vout_v: float
    vref_v: float
    cells: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def device(self, cell: str, name: str) -> dict:
        return self.cells[cell][name]

    def width(self, cell: str, name: str) -> float:
        d = self.cells[cell][name]
        return d["w_um"] * d["m"]


# ---- units -------------------------------------------------------------------------------------

def unit_specs(desc: dict, kit: dict) -> dict[str, dict]:
    """Every resistor and capacitor unit the design is built from."""
    passives = kit.get("passives")
    if not isinstance(passives, dict) or not {"resistor", "resistor_width_um", "capacitor"} <= set(passives):
        raise PrasizeError(f"{kit['_path']}: missing table 'passives' (resistor, resistor_width_um, capacitor)")
    resistor = {"kind": "resistor", "model": passives["resistor"], "w_um": float(passives["resistor_width_um"])}
    capacitor = {"kind": "capacitor", "model": passives["capacitor"]}
    comp, ctrl = desc["comp"], desc["ctrl"]
    lengths = kit_section(desc, kit)["resistor_unit_l_um"]
    units = {name: resistor | {"l_um": lengths[name]} for name in RESISTOR_UNITS}
    return units | {
        "cc": capacitor | {"w_um": comp["cc_unit_um"], "l_um": comp["cc_unit_um"]},
        "cff": capacitor | {"w_um": desc["divider"]["cff_unit_um"], "l_um": desc["divider"]["cff_unit_um"]},
        "replica_cc": capacitor | {"w_um": ctrl["replica_cc_unit_um"], "l_um": ctrl["replica_cc_unit_um"]},
        "cload": capacitor | {"w_um": desc["cload"]["unit_um"], "l_um": desc["cload"]["unit_um"]},
    }


def unit_count(target: float, unit: float, key: str, path: str) -> int:
    """Whole units nearest the target; a target that units cannot make is an error naming the key."""
    for name, value in (("target", target), ("unit", unit)):
        if not math.isfinite(value) or value <= 0:
            raise PrasizeError(f"{path}: key '{key}': {name} {value!r} is not a positive, finite value")
    count = max(1, round(target / unit))
    if abs(count * unit / target - 1) > UNIT_TOLERANCE:
        raise PrasizeError(f"{path}: key '{key}' asks for {target:.4g}, and units of {unit:.4g} give "
                           f"{count * unit:.4g} at best; change the unit length")
    return count


# ---- devices -----------------------------------------------------------------------------------

def _mos(kit: dict, role: str, l_um: float, fingers: int, tables: TableSet) -> dict:
    table = tables.get(role, SIZING_CORNER)
    lengths = [float(x) for x in table.axes["l_um"]]
    if not any(math.isclose(l_um, x) for x in lengths):
        raise PrasizeError(f"L = {l_um:g} um for {role} is not a length of the gm/ID tables "
                           f"({', '.join(f'{x:g}' for x in lengths)})")
    return {"model": kit["devices"][role], "role": role, "w_um": table.finger_w_um, "l_um": float(l_um),
            "nf": 1, "m": int(fingers)}


def fingers_for_gm_id(table: DeviceTable, gm_id: float, l_um: float, current_a: float, key: str, path: str) -> int:
    """Fingers that carry the current at the chosen gm/ID, at the typical corner."""
    try:
        density = table.value_at_gm_id("id", gm_id, l_um=l_um, vds_v=SIZING_VDS_V)
    except PrasizeError as exc:
        raise PrasizeError(f"{path}: key '{key}': {exc}") from None
    return max(1, round(current_a / (density * table.finger_w_um)))


def mirror_fingers(current_a: float, reference_a: float, diode_fingers: int, key: str, path: str) -> int:
    """Fingers of a mirror output; the ratio must be whole at the diode's finger count."""
    fingers = current_a / reference_a * diode_fingers
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
        raise PrasizeError(f"{path}: key '{key}' gives {fingers:g} mirror fingers, not a whole number")
    return round(fingers)


def cascode_diode(table: DeviceTable, current_a: float, target_v: float, lengths: list[float]) -> tuple[float, int]:
    """The diode (L, fingers) whose VGS at the current comes nearest the target, at the typical corner."""
    best = None
    for l_um in lengths:
        for fingers in range(1, 9):
            vgs = op.diode_vgs(table, fingers * table.finger_w_um, l_um, current_a)
            miss = abs(vgs - target_v)
            if best is None or miss < best[0] - 1e-9:
                best = (miss, l_um, fingers)
    return best[1], best[2]


def size_devices(desc: dict, kit: dict, tables: TableSet, passives_tt: dict[str, float]) -> Sized:
    """Every device but the pass device's finger count, in the architecture's order."""
    path = desc["_path"]
    section = kit_section(desc, kit)
    sized = Sized(kit=kit, desc=desc, vout_v=section["vout_v"], vref_v=section["vref_v"])
    nmos, pmos = tables.get("hv_nmos", SIZING_CORNER), tables.get("hv_pmos", SIZING_CORNER)
    bias, ea, comp, ctrl = desc["bias"], desc["ea"], desc["comp"], desc["ctrl"]
    ibias = bias["ibias_ua"] * 1e-6
    branch = bias["branch_ua"] * 1e-6
    nl, nd = bias["n_mirror"]["l_um"], bias["n_mirror"]["diode_fingers"]
    pl, pd = bias["p_mirror"]["l_um"], bias["p_mirror"]["diode_fingers"]
    pmirror_ref = branch

    # Bias mirrors
    cells = sized.cells
    cells["ldo_bias"] = {
        "MN0": _mos(kit, "hv_nmos", nl, nd, tables),
        "MN1": _mos(kit, "hv_nmos", nl, mirror_fingers(branch, ibias, nd, "bias.branch_ua", path), tables),
        "MN2": _mos(kit, "hv_nmos", nl, mirror_fingers(branch, ibias, nd, "bias.branch_ua", path), tables),
        "MP0": _mos(kit, "hv_pmos", pl, pd, tables),
        "MP1": _mos(kit, "hv_pmos", pl, pd, tables),
        "MPS": _mos(kit, "hv_pmos", pl, pd, tables),
        "MPH": _mos(kit, "hv_pmos", bias["startup"]["hold_l_um"], bias["startup"]["hold_fingers"], tables),
        "MPSS": _mos(kit, "hv_pmos", bias["soft_start"]["source_l_um"], bias["soft_start"]["source_fingers"], tables),
    }

    # Error amplifier
    tail, fold = ea["tail_ua"] * 1e-6, ea["fold_ua"] * 1e-6
    sink = tail / 2 + fold
    ea_cell = {
        "MTAIL": _mos(kit, "hv_pmos", pl, mirror_fingers(tail, pmirror_ref, pd, "ea.tail_ua", path), tables),
        "MS1": _mos(kit, "hv_nmos", nl, mirror_fingers(sink, ibias, nd, "ea.fold_ua", path), tables),
    }
    pair = fingers_for_gm_id(pmos, ea["pair"]["gm_id"], ea["pair"]["l_um"], tail / 2, "ea.pair", path)
    top = fingers_for_gm_id(pmos, ea["top"]["gm_id"], ea["top"]["l_um"], fold, "ea.top", path)
    top_cascode = fingers_for_gm_id(pmos, ea["top_cascode"]["gm_id"], ea["top_cascode"]["l_um"], fold,
                                    "ea.top_cascode", path)
    sink_cascode = fingers_for_gm_id(nmos, ea["sink_cascode"]["gm_id"], ea["sink_cascode"]["l_um"], fold,
                                     "ea.sink_cascode", path)
    ea_cell["MS2"] = dict(ea_cell["MS1"])
    ea_cell["MIN1"] = _mos(kit, "hv_pmos", ea["pair"]["l_um"], pair, tables)
    ea_cell["MIN2"] = dict(ea_cell["MIN1"])
    # Give the soft-start input the pair's W/L at a shorter L. Its gate area then loads TAIL little, and FB
    # still follows SS with little offset of size.
    soft_l = ea["soft_start_l_um"]
    ea_cell["MSS"] = _mos(kit, "hv_pmos", soft_l, max(1, round(pair * soft_l / ea["pair"]["l_um"])), tables)
    ea_cell["MC1"] = _mos(kit, "hv_nmos", ea["sink_cascode"]["l_um"], sink_cascode, tables)
    ea_cell["MC2"] = dict(ea_cell["MC1"])
    ea_cell["MT1"] = _mos(kit, "hv_pmos", ea["top"]["l_um"], top, tables)
    ea_cell["MT2"] = dict(ea_cell["MT1"])
    ea_cell["MTC1"] = _mos(kit, "hv_pmos", ea["top_cascode"]["l_um"], top_cascode, tables)
    ea_cell["MTC2"] = dict(ea_cell["MTC1"])
    cells["ldo_ea"] = ea_cell

    # Cascode biases: a diode plus a resistor's drop, the drop chosen for the node under each cascode
    bn = op.diode_vgs(nmos, sized.width("ldo_bias", "MN0"), nl, ibias)
    node_x = nmos.value("vdsat", l_um=nl, vgs_v=bn, vds_v=SIZING_VDS_V) + bias["cascode_margin_v"]
    top_vsg = op.diode_vgs(pmos, sized.width("ldo_ea", "MT1"), ea["top"]["l_um"], fold)
    node_z = pmos.value("vdsat", l_um=ea["top"]["l_um"], vgs_v=top_vsg, vds_v=SIZING_VDS_V) + bias["cascode_margin_v"]
    for kind, table, cascode, node_v in (("N", nmos, "MC1", node_x), ("P", pmos, "MTC1", node_z)):
        device = ea_cell[cascode]
        diode = _mos(kit, device["role"], device["l_um"], 1, tables)
        gate_v = node_v + op.vgs_for(table, sized_width(device), device["l_um"], fold, SIZING_VDS_V, node_v)
        drop_ohm = (gate_v - op.diode_vgs(table, sized_width(diode), diode["l_um"], branch)) / branch
        if drop_ohm <= 0:
            raise PrasizeError(f"{path}: the EA's {cascode} needs its gate {gate_v:.3f} V from the rail, below "
                               f"its bias diode's own VGS; lower bias.cascode_margin_v or lengthen the cascode")
        cells["ldo_bias"][f"M{kind}3"] = diode
        cells["ldo_bias"][f"RB{kind}"] = _resistor(kit, desc, "cascode", drop_ohm, passives_tt, "bias.cascode_margin_v")
        sized.notes[f"node_{kind.lower()}_target_v"] = node_v

    # Start-up pull-down
    cells["ldo_bias"]["RS"] = _resistor(kit, desc, "startup", bias["startup"]["pull_down_kohm"] * 1e3,
                                        passives_tt, "bias.startup.pull_down_kohm")

    # Soft start
    cells["ldo_bias"]["RSS"] = _resistor(kit, desc, "startup", bias["soft_start"]["pull_down_kohm"] * 1e3,
                                         passives_tt, "bias.soft_start.pull_down_kohm")
    cells["ldo_bias"]["CSS"] = _capacitor(kit, desc, "cc", bias["soft_start"]["cap_pf"] * 1e-12, passives_tt,
                                          "bias.soft_start.cap_pf")

    # Control: A1 as the EA's folded cascode at a share of its currents
    share = ctrl["a1_current_share"]
    ctrl_cell = {}
    for name, device in ea_cell.items():
        # Leave out the soft-start input. The replica loop drives no load that a start-up could over-volt.
        if name == "MSS":
            continue
        fingers = device["m"] * share
        if name not in ("MTAIL", "MS1", "MS2"):
            # Round the gm/ID-sized devices; only the mirror outputs must keep the bias ratio exactly.
            fingers = max(1, round(fingers))
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
            raise PrasizeError(f"{path}: key 'ctrl.a1_current_share' = {share:g} gives {fingers:g} fingers "
                               f"for the EA's {name} ({device['m']}), not a whole number")
        ctrl_cell["A" + name] = dict(device, m=round(fingers))

    # Control: replica divider, Miller branch, A2
    ctrl_cell["RREPT"] = None
    ctrl_cell["RREPB"] = None
    ctrl_cell["CREP"] = _capacitor(kit, desc, "replica_cc", ctrl["replica_cc_pf"] * 1e-12, passives_tt,
                                   "ctrl.replica_cc_pf")
    ctrl_cell["RREPC"] = _resistor(kit, desc, "replica", ctrl["replica_rc_kohm"] * 1e3, passives_tt,
                                   "ctrl.replica_rc_kohm")
    a2_half = ctrl["a2_tail_ua"] * 1e-6 / 2
    ctrl_cell["M2SR"] = _mos(kit, "hv_nmos", nl, mirror_fingers(a2_half, ibias, nd, "ctrl.a2_tail_ua", path), tables)
    ctrl_cell["M2SG"] = dict(ctrl_cell["M2SR"])
    ctrl_cell["M2INR"] = _mos(kit, "hv_nmos", ctrl["a2_pair"]["l_um"], ctrl["a2_pair"]["fingers"], tables)
    ctrl_cell["M2ING"] = dict(ctrl_cell["M2INR"])
    ctrl_cell["M2D"] = _mos(kit, "hv_pmos", ctrl["a2_mirror"]["l_um"], ctrl["a2_mirror"]["fingers"], tables)
    ctrl_cell["M2O"] = dict(ctrl_cell["M2D"])
    ctrl_cell["R2S"] = _resistor(kit, desc, "a2", ctrl["a2_degeneration_kohm"] * 1e3, passives_tt,
                                 "ctrl.a2_degeneration_kohm")
    # Set A2's load for its gain: gain = R_L / (R_S + 2/gm) with a unity mirror.
    pair_w = sized_width(ctrl_cell["M2INR"])
    vgs = op.vgs_for(nmos, pair_w, ctrl["a2_pair"]["l_um"], a2_half, SIZING_VDS_V, 0.3)
    gm = op.small_signal(nmos, pair_w, ctrl["a2_pair"]["l_um"], vgs, SIZING_VDS_V, 0.3)["gm"]
    r_s = ctrl_cell["R2S"]["units"] * passives_tt["a2"]
    load_target = ctrl["a2_gain"] * (r_s + 2 / gm)
    ctrl_cell["R2L"] = _resistor(kit, desc, "a2", load_target, passives_tt, "ctrl.a2_gain")
    cells["ldo_ctrl"] = ctrl_cell
    sized.notes.update(a2_gm_s=gm)

    # Divider from equal units
    ratio = sized.vout_v / sized.vref_v - 1
    total = sized.vout_v / (desc["divider"]["current_ua"] * 1e-6)
    bottom_units = unit_count(total / (ratio + 1), passives_tt["divider"], "divider.current_ua", path)
    top_units = bottom_units * ratio
    if abs(top_units - round(top_units)) > 1e-6:
        raise PrasizeError(f"{path}: VOUT/VREF - 1 = {ratio:g} needs {top_units:g} top units for "
                           f"{bottom_units} bottom units; choose vref_v so that the ratio is whole")
    units = unit_specs(desc, kit)
    cells["ldo_div"] = {
        "R1": _unit_entry(units["divider"], round(top_units)),
        "R2": _unit_entry(units["divider"], bottom_units),
        "CFF": _capacitor(kit, desc, "cff", feedforward_f(sized, pmos, ratio + 1), passives_tt, "divider.cff_lead"),
    }
    replica = ctrl["replica_ratio"]
    replica_bottom = unit_count(total / (ratio + 1) * replica, passives_tt["replica"], "ctrl.replica_ratio", path)
    ctrl_cell["RREPT"] = _unit_entry(units["replica"], round(replica_bottom * ratio))
    ctrl_cell["RREPB"] = _unit_entry(units["replica"], replica_bottom)

    # Compensation and load
    cells["ldo_comp"] = {
        "CC": _capacitor(kit, desc, "cc", comp["cc_pf"] * 1e-12, passives_tt, "comp.cc_pf"),
        "RC1": _resistor(kit, desc, "rc1", comp["rc1"]["kohm"] * 1e3, passives_tt, "comp.rc1.kohm"),
        "RC2": _resistor(kit, desc, "rc2", comp["rc2"]["kohm"] * 1e3, passives_tt, "comp.rc2.kohm"),
        "MP2": _mos(kit, "hv_pmos", comp["mp2"]["l_um"], comp["mp2"]["fingers"], tables),
    }
    cells["ldo_cload"] = {
        "CL": _capacitor(kit, desc, "cload", desc["cload"]["c_pf"] * 1e-12, passives_tt, "cload.c_pf"),
    }
    return sized


def feedforward_f(sized: Sized, pmos: DeviceTable, gain: float) -> float:
    """C_FF across R1 that puts FB's pole cff_lead times above its zero.

    The pair's input at FB carries half its gate-to-source and gate-to-body capacitance, because TAIL follows
    half the input, and all of its gate-to-drain capacitance. R1 C_FF over (R1 parallel R2)(C_FF + C_FB) is
    the lead, and gain is (R1 + R2)/R2.
    """
    ea, lead = sized.desc["ea"], sized.desc["divider"]["cff_lead"]
    if not 0.0 < lead < gain:
        raise PrasizeError(f"{sized.desc['_path']}: key 'divider.cff_lead' is {lead!r}, expected a value above 0 "
                           f"and below the divider's gain {gain:g}")
    device = sized.cells["ldo_ea"]["MIN1"]
    width, l_um = device["w_um"] * device["m"], device["l_um"]
    current = ea["tail_ua"] * 1e-6 / 2
    vgs = op.vgs_for(pmos, width, l_um, current, SIZING_VDS_V)
    caps = op.small_signal(pmos, width, l_um, vgs, SIZING_VDS_V)
    c_fb = 0.5 * (caps["cgg"] + caps["cgd"])
    sized.notes.update(c_fb_f=c_fb)
    return c_fb * lead / (gain - lead)


def sized_width(device: dict) -> float:
    return device["w_um"] * device["m"]


def _unit_entry(unit: dict, count: int) -> dict:
    entry = {"model": unit["model"], "w_um": float(unit["w_um"]), "l_um": float(unit["l_um"]), "units": int(count)}
    return entry


def _resistor(kit: dict, desc: dict, unit: str, target_ohm: float, passives_tt: dict, key: str) -> dict:
    spec = unit_specs(desc, kit)[unit]
    return _unit_entry(spec, unit_count(target_ohm, passives_tt[unit], key, desc["_path"]))


def _capacitor(kit: dict, desc: dict, unit: str, target_f: float, passives_tt: dict, key: str) -> dict:
    spec = unit_specs(desc, kit)[unit]
    return _unit_entry(spec, unit_count(target_f, passives_tt[unit], key, desc["_path"]))


def cascode_gate(sized: Sized, tables: TableSet, corner: str, passives: dict, kind: str) -> float:
    """BNC above VSS (kind N), or BPC's drop below VIN (kind P), at a corner."""
    table = tables.get("hv_nmos" if kind == "N" else "hv_pmos", corner)
    diode = sized.cells["ldo_bias"][f"M{kind}3"]
    branch = sized.desc["bias"]["branch_ua"] * 1e-6
    drop = branch * sized.cells["ldo_bias"][f"RB{kind}"]["units"] * passives["cascode"]
    return op.diode_vgs(table, sized_width(diode), diode["l_um"], branch) + drop


# ---- the pass device ---------------------------------------------------------------------------

def ea_floor(sized: Sized, tables: TableSet, corner: str, passives: dict) -> float:
    """The GATE voltage where the EA's output branch still sinks its share of the folding current."""
    nmos = tables.get("hv_nmos", corner)
    ea, bias = sized.desc["ea"], sized.desc["bias"]
    ibias = bias["ibias_ua"] * 1e-6
    cells = sized.cells
    bn = op.diode_vgs(nmos, sized.width("ldo_bias", "MN0"), bias["n_mirror"]["l_um"], ibias)
    bnc = cascode_gate(sized, tables, corner, passives, "N")
    fed = ea["tail_ua"] * 1e-6 / 2

    def stack(output_v: float) -> float:
        return op.stack_current(nmos, sized.width("ldo_ea", "MS2"), bias["n_mirror"]["l_um"], bn,
                                nmos, sized.width("ldo_ea", "MC2"), cells["ldo_ea"]["MC2"]["l_um"], bnc,
                                fed, output_v)

    return op.output_floor(ea["floor_current_fraction"], stack)


def dropout_mv(table: DeviceTable, fingers: int, l_um: float, finger_w_um: float, current_a: float,
               floor_v: float, drain_v: float, vout_v: float, vin_top_v: float) -> float:
    """VIN - 0.99 VOUT where the pass device first carries the current with its gate at the floor."""
    width = fingers * finger_w_um

    def short(vin_v: float) -> float:
        return op.current(table, width, l_um, vin_v - floor_v, vin_v - drain_v) - current_a

    if short(vin_top_v) < 0:
        return math.inf
    vin = brentq(short, drain_v + 1e-4, vin_top_v, xtol=1e-6)
    return (vin - VOUT_FRACTION * vout_v) * 1000.0


def choose_pass(sized: Sized, tables: TableSet, corners: list, floors: dict[str, float], divider_a: dict[str, float],
                row, vin_top_v: float) -> dict:
    """The least finger count whose dropout meets the row less the margin at the weakest corner."""
    p = sized.desc["pass"]
    path = sized.desc["_path"]
    role = p["role"]
    if role not in sized.kit["devices"]:
        raise PrasizeError(f"{path}: key 'pass.role' is '{role}', not a device role of kit '{sized.kit['name']}' "
                           f"({', '.join(sorted(sized.kit['devices']))})")
    target_mv = row.limit_mv - p["dropout_margin_v"] * 1000.0
    drain_v = VOUT_FRACTION * sized.vout_v + p["metal_drop_v"]
    finger_w = tables.get(role, SIZING_CORNER).finger_w_um

    def figures(fingers: int) -> dict[str, float]:
        return {c.name: dropout_mv(tables.get(role, c.name), fingers, p["l_um"], finger_w,
                                   row.iload_a + divider_a[c.name], floors[c.name], drain_v, sized.vout_v, vin_top_v)
                for c in corners}

    for fingers in range(2, p["max_fingers"] + 1):
        at_n = figures(fingers)
        if max(at_n.values()) <= target_mv:
            break
    else:
        raise BudgetMiss(f"budget 'dropout': no pass device up to pass.max_fingers = {p['max_fingers']} meets "
                         f"{target_mv:g} mV at every corner")
    half = figures(fingers // 2)
    sized.cells["ldo_pass"] = {"M1": _mos(sized.kit, role, p["l_um"], fingers, tables)}
    return {"fingers": fingers, "target_mv": target_mv, "drain_v": drain_v, "at_n": at_n, "at_half": half}


# ---- replica and budgets -----------------------------------------------------------------------

def add_replica(sized: Sized, tables: TableSet) -> None:
    """M_P1: pass fingers over the replica ratio, the pass device's own finger."""
    ratio = sized.desc["ctrl"]["replica_ratio"]
    pass_device = sized.cells["ldo_pass"]["M1"]
    fingers = max(1, round(pass_device["m"] / ratio))
    sized.cells["ldo_ctrl"]["MP1"] = dict(pass_device, m=fingers)


# Parts of the ground current, each with its own budget
IQ_PARTS = ("bias", "ea", "ctrl", "divider")


def soft_start_point(sized: Sized, tables: TableSet, corner, vin_v: float) -> tuple[float, float]:
    """SS's final voltage and the current its source drives through the pull-down, V and A."""
    pmos = tables.get("hv_pmos", corner.name)
    bias = sized.cells["ldo_bias"]
    branch = sized.desc["bias"]["branch_ua"] * 1e-6
    bp_vsg = op.diode_vgs(pmos, sized.width("ldo_bias", "MP0"), bias["MP0"]["l_um"], branch)
    pull_down_ohm = bias["RSS"]["units"] * corner.passives["startup"]

    def excess(ss_v: float) -> float:
        return op.current(pmos, sized.width("ldo_bias", "MPSS"), bias["MPSS"]["l_um"], bp_vsg, vin_v - ss_v) \
            - ss_v / pull_down_ohm

    ss_v = brentq(excess, 0.0, vin_v, xtol=1e-6)
    return ss_v, ss_v / pull_down_ohm


def budget_iq(sized: Sized, corner, vin_v: float, vctrl_v: float, soft_start_a: float) -> dict[str, float]:
    """Ground current at zero load by branch, uA."""
    desc = sized.desc
    ibias = desc["bias"]["ibias_ua"]
    branch = desc["bias"]["branch_ua"]
    startup_ohm = sized.cells["ldo_bias"]["RS"]["units"] * corner.passives["startup"]
    ctrl = sized.cells["ldo_ctrl"]
    r_load = ctrl["R2L"]["units"] * corner.passives["a2"]
    replica_ohm = (ctrl["RREPT"]["units"] + ctrl["RREPB"]["units"]) * corner.passives["replica"]
    divider_ohm = sum(sized.cells["ldo_div"][n]["units"] for n in ("R1", "R2")) * corner.passives["divider"]
    ea = desc["ea"]["tail_ua"] + 2 * desc["ea"]["fold_ua"]
    return {
        "bias": ibias + 3 * branch + min(branch, vin_v / startup_ohm * 1e6) + soft_start_a * 1e6,
        "ea": ea,
        "ctrl": ea * desc["ctrl"]["a1_current_share"] + desc["ctrl"]["a2_tail_ua"] + vctrl_v / r_load * 1e6
        + sized.vout_v / replica_ohm * 1e6,
        "divider": sized.vout_v / divider_ohm * 1e6,
    }


def check_budgets(sized: Sized, tables: TableSet, corners: dict, vin_top_v: float) -> dict:
    """Every budget the sizer checks; the first missed stops it with a message naming the budget."""
    from prasize.design import nodal, predict

    desc, path = sized.desc, sized.desc["_path"]
    budget = desc["budget"]
    report = {"iq": {}, "iq_parts": {}, "headroom": {}, "range": {}, "lhp": None, "mp2": None}

    # Ground current at zero load
    limit = budget["iq_max_ua"] - budget["iq_margin_ua"]
    for name, corner in corners.items():
        for vin_v in (min(predict.VIN_V), vin_top_v):
            point = predict.pass_point(sized, tables, corner, vin_v, 0.0)
            ref = predict.replica_gate(sized, tables, corner, vin_v)
            vctrl = predict.a2_output(sized, tables, corner, vin_v, point["gate_v"], ref)
            parts = budget_iq(sized, corner, vin_v, vctrl, soft_start_point(sized, tables, corner, vin_v)[1])
            total = sum(parts.values())
            report["iq"][(name, vin_v)] = total
            report["iq_parts"][(name, vin_v)] = parts
            for part, current_ua in parts.items():
                if current_ua > budget[f"iq_{part}_ua"]:
                    raise BudgetMiss(f"budget 'iq_{part}': {current_ua:.2f} uA at {name}, VIN {vin_v:g} V exceeds "
                                     f"budget.iq_{part}_ua = {budget[f'iq_{part}_ua']:g} uA")
            if total > limit:
                raise BudgetMiss(f"budget 'iq': {total:.2f} uA at {name}, VIN {vin_v:g} V "
                                 f"({', '.join(f'{k} {v:.2f}' for k, v in parts.items())}) exceeds "
                                 f"budget.iq_max_ua - budget.iq_margin_ua = {limit:g} uA")

    # EA input headroom
    vin_low = budget["headroom_vin_v"]
    for name, corner in corners.items():
        pmos = tables.get("hv_pmos", name)
        ea = sized.cells["ldo_ea"]
        tail = desc["ea"]["tail_ua"] * 1e-6
        pair_vsg = op.vgs_for(pmos, sized.width("ldo_ea", "MIN2"), ea["MIN2"]["l_um"], tail / 2, 0.8)
        tail_node = sized.vref_v + pair_vsg
        bp_vsg = op.diode_vgs(pmos, sized.width("ldo_bias", "MP0"), sized.cells["ldo_bias"]["MP0"]["l_um"],
                              desc["bias"]["branch_ua"] * 1e-6)
        saturation = pmos.value("vdsat", l_um=ea["MTAIL"]["l_um"], vgs_v=bp_vsg, vds_v=0.5)
        left = vin_low - tail_node
        report["headroom"][name] = left - saturation
        if left < saturation:
            raise BudgetMiss(f"budget 'ea_headroom': at {name}, VIN {vin_low:g} V the tail has {left * 1e3:.0f} mV "
                             f"across it and needs {saturation * 1e3:.0f} mV (VREF {sized.vref_v:g} V + pair VSG "
                             f"{pair_vsg:.3f} V)")

    # EA output range against the gate range
    for name, corner in corners.items():
        for vin_v in predict.VIN_V:
            gate_v = predict.pass_point(sized, tables, corner, vin_v, 0.0)["gate_v"]
            top_v = predict.ea_point(sized, tables, corner, vin_v, gate_v)["top_v"]
            report["range"][(name, vin_v)] = top_v - gate_v
            if gate_v > top_v:
                raise BudgetMiss(f"budget 'ea_range': at {name}, VIN {vin_v:g} V, zero load the gate must reach "
                                 f"{gate_v:.3f} V, above the EA's top {top_v:.3f} V")

    # A1's gain at the replica gate
    for name, corner in corners.items():
        for vin_v in (min(predict.VIN_V), vin_top_v):
            ref = predict.replica_gate(sized, tables, corner, vin_v)
            point = predict.ea_point(sized, tables, corner, vin_v, ref)
            gain = point["gm"] * point["r_out"]
            report.setdefault("a1_gain", {})[(name, vin_v)] = gain
            if gain < desc["ctrl"]["a1_gain_min"]:
                raise BudgetMiss(f"budget 'a1_gain': A1's DC gain is {gain:.0f} at {name}, VIN {vin_v:g} V with "
                                 f"VREF_GATE at {ref:.3f} V, under ctrl.a1_gain_min = {desc['ctrl']['a1_gain_min']:g}")

    # Start-up hold off once biased
    for name, corner in corners.items():
        reach = desc["bias"]["branch_ua"] * 1e-6 * sized.cells["ldo_bias"]["RS"]["units"] * corner.passives["startup"]
        report.setdefault("startup_hold", {})[name] = reach
        if reach < 1.2 * vin_top_v:
            raise BudgetMiss(f"budget 'startup_hold': at {name} the pull-down's {reach:.2f} V at the branch current "
                             f"does not exceed 1.2 times VIN {vin_top_v:g} V, so the hold device stays on")

    # Soft start ends above VREF
    margin = budget["soft_start_margin_v"]
    for name, corner in corners.items():
        ss_v = soft_start_point(sized, tables, corner, vin_low)[0]
        report.setdefault("soft_start", {})[name] = ss_v - sized.vref_v
        if ss_v - sized.vref_v < margin:
            raise BudgetMiss(f"budget 'soft_start': at {name}, VIN {vin_low:g} V SS ends at {ss_v:.3f} V, "
                             f"{(ss_v - sized.vref_v) * 1e3:.0f} mV above VREF {sized.vref_v:g} V, under "
                             f"budget.soft_start_margin_v = {margin:g} V")

    # Left-half-plane zero at every point
    margin = desc["comp"]["lhp_margin"]
    worst = None
    for name, corner in corners.items():
        for vin_v in predict.VIN_V:
            for load_a in predict.LOAD_A:
                p = predict.predict_point(sized, tables, corner, vin_v, load_a)
                c_c = predict.capacitance(sized, corner, "ldo_comp", "CC", "cc")
                bound = (1 + p.c_gd_f / c_c) / p.gm_pass_s
                share = p.r_c_ohm / bound
                if worst is None or share < worst[0]:
                    worst = (share, name, vin_v, load_a, p.r_c_ohm, bound)
    report["lhp"] = worst
    if worst[0] < margin:
        raise BudgetMiss(f"budget 'lhp_zero': at {worst[1]}, VIN {worst[2]:g} V, load {worst[3] * 1e3:g} mA R_C is "
                         f"{worst[4]:.0f} Ohm, {worst[0]:.2f} times the bound (1 + C_gd/C_C)/gm_pass = "
                         f"{worst[5]:.0f} Ohm, under comp.lhp_margin = {margin:g}")

    # M_P2 at A2's floor
    name = budget["mp2_corner"]
    if name not in corners:
        raise PrasizeError(f"{path}: key 'budget.mp2_corner' is '{name}', not a corner ({', '.join(corners)})")
    corner = corners[name]
    vin_v, load_a = budget["mp2_vin_v"], max(predict.LOAD_A)
    p = predict.predict_point(sized, tables, corner, vin_v, load_a)
    needed = None
    for r_c in sorted({float(x) for x in [p.r_c_ohm * 2 ** (k / 4) for k in range(-40, 41)]}):
        # Where C_C lets go of GATE, |T| can graze 1 more than once in the search; such an R_C has no one PM
        try:
            trial = predict.predict_point(sized, tables, corner, vin_v, load_a, r_c_ohm=r_c)
        except nodal.CrossingCount:
            continue
        if trial.pm_deg >= budget["pm_target_deg"]:
            needed = r_c
    report["mp2"] = (p.r_var_ohm, p.r_c_ohm, needed, p.pm_deg, p.vctrl_v)
    if p.pm_deg < budget["pm_target_deg"]:
        shown = f"{needed:.0f} Ohm" if needed is not None else "none in the range searched"
        raise BudgetMiss(f"budget 'mp2': at {name}, VIN {vin_v:g} V, {load_a * 1e3:g} mA, VCTRL {p.vctrl_v:.3f} V "
                         f"(A2's floor) gives R_VAR {p.r_var_ohm:.0f} Ohm and R_C {p.r_c_ohm:.0f} Ohm, PM "
                         f"{p.pm_deg:.1f} deg; the largest R_C that meets {budget['pm_target_deg']:g} deg: {shown}")
    return report


def build_corners(sized: Sized, tables: TableSet, corner_list: list, passives: dict) -> dict:
    """Bias voltages, the EA's floor and the passives of each corner."""
    from prasize.design.predict import Corner

    bias = sized.desc["bias"]
    out = {}
    for c in corner_list:
        nmos = tables.get("hv_nmos", c.name)
        bn = op.diode_vgs(nmos, sized.width("ldo_bias", "MN0"), bias["n_mirror"]["l_um"], bias["ibias_ua"] * 1e-6)
        bnc = cascode_gate(sized, tables, c.name, passives[c.name], "N")
        out[c.name] = Corner(name=c.name, passives=passives[c.name], bn_v=bn, bnc_v=bnc,
                             bpc_drop_v=cascode_gate(sized, tables, c.name, passives[c.name], "P"),
                             floor_v=ea_floor(sized, tables, c.name, passives[c.name]))
    return out
