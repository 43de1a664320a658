"""Predictions per corner, VIN and load"""

from __future__ import annotations

import csv
import io
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, fsolve

from prasize.bench import psrr
from prasize.design import letter, nodal
from prasize.design import operating as op
from prasize.design.size import Sized
from prasize.errors import PrasizeError
from prasize.gmid.table import DeviceTable, TableSet

VIN_V = (2.0, 2.3, 3.3, 3.6)
LOAD_A = (0.0, 10e-6, 100e-6, 1e-3, 2e-3)
# M_P2 off: a conductance this small stands for an open R_VAR.
OPEN_OHM = 1e12


@dataclass
class Corner:
    """One corner's passives and bias voltages."""
    name: str
    passives: dict[str, float]
    bn_v: float
    bnc_v: float
    bpc_drop_v: float
    floor_v: float


def resistance(sized: Sized, corner: Corner, cell: str, name: str, unit: str) -> float:
    return sized.cells[cell][name]["units"] * corner.passives[unit]


def capacitance(sized: Sized, corner: Corner, cell: str, name: str, unit: str, scale: float = 1.0) -> float:
    return sized.cells[cell][name]["units"] * corner.passives[unit] * scale


def divider(sized: Sized, corner: Corner) -> tuple[float, float]:
    """R1 and R2 of the feedback divider at the corner."""
    return (resistance(sized, corner, "ldo_div", "R1", "divider"),
            resistance(sized, corner, "ldo_div", "R2", "divider"))


def feedback_capacitance(sized: Sized) -> float:
    """C_FB, the EA pair's input capacitance at FB, as the sizer noted it when it sized C_FF."""
    if "c_fb_f" not in sized.notes:
        raise PrasizeError("cannot predict the loop: the sized design has no note 'c_fb_f', the EA pair's input "
                           "capacitance at FB, which size_devices leaves when it sizes C_FF")
    return sized.notes["c_fb_f"]


def divider_current(sized: Sized, corner: Corner) -> float:
    r1, r2 = divider(sized, corner)
    return sized.vout_v / (r1 + r2)


def pass_point(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, load_a: float) -> dict:
    """The pass device carrying load and divider current with VOUT in regulation."""
    table = tables.get("hv_pmos", corner.name)
    device = sized.cells["ldo_pass"]["M1"]
    width = device["w_um"] * device["m"]
    current = load_a + divider_current(sized, corner)
    vsd = vin_v - sized.vout_v
    vsg = op.vgs_for(table, width, device["l_um"], current, vsd)
    if vin_v - vsg < corner.floor_v:
        raise PrasizeError(f"corner {corner.name}, VIN {vin_v:g} V, load {load_a * 1e3:g} mA: the pass gate must "
                           f"reach {vin_v - vsg:.3f} V, below the EA's floor {corner.floor_v:.3f} V")
    return {"vsg": vsg, "gate_v": vin_v - vsg, "current": current,
            **op.small_signal(table, width, device["l_um"], vsg, vsd)}


def replica_gate(sized: Sized, tables: TableSet, corner: Corner, vin_v: float) -> float:
    """VREF_GATE: the replica's gate when A1 holds its divider tap at VREF."""
    table = tables.get("hv_pmos", corner.name)
    device = sized.cells["ldo_ctrl"]["MP1"]
    r_total = (resistance(sized, corner, "ldo_ctrl", "RREPT", "replica")
               + resistance(sized, corner, "ldo_ctrl", "RREPB", "replica"))
    current = sized.vout_v / r_total
    vsg = op.vgs_for(table, device["w_um"] * device["m"], device["l_um"], current, vin_v - sized.vout_v)
    return vin_v - vsg


def a2_output(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, gate_v: float, ref_v: float) -> float:
    """VCTRL from A2's DC transfer: degenerated NMOS pair, unity PMOS mirror, load resistor."""
    nmos, pmos = tables.get("hv_nmos", corner.name), tables.get("hv_pmos", corner.name)
    ctrl = sized.cells["ldo_ctrl"]
    bias_l = sized.desc["bias"]["n_mirror"]["l_um"]
    pair, tail, diode = ctrl["M2INR"], ctrl["M2SR"], ctrl["M2D"]
    pair_w, tail_w = pair["w_um"] * pair["m"], tail["w_um"] * tail["m"]
    r_s = resistance(sized, corner, "ldo_ctrl", "R2S", "a2")
    r_l = resistance(sized, corner, "ldo_ctrl", "R2L", "a2")
    half = sized.desc["ctrl"]["a2_tail_ua"] * 1e-6 / 2
    diode_vsg = op.diode_vgs(pmos, diode["w_um"] * diode["m"], diode["l_um"], half)

    # Hold the trial sources' VSB within the tables' reach; the solution is checked against it below
    reach_v = op.vsb_reach_v(nmos)

    def currents(x):
        source_ref, source_gate = float(x[0]), float(x[1])
        body_ref, body_gate = (min(max(v, 0.0), reach_v) for v in (source_ref, source_gate))
        i_ref = op.body_current(nmos, pair_w, pair["l_um"], ref_v - source_ref, vin_v - source_ref, body_ref)
        drain_gate = max(vin_v - diode_vsg, source_gate + 0.05)
        i_gate = op.body_current(nmos, pair_w, pair["l_um"], gate_v - source_gate, drain_gate - source_gate,
                                 body_gate)
        i_tail_ref = op.current(nmos, tail_w, bias_l, corner.bn_v, source_ref)
        i_tail_gate = op.current(nmos, tail_w, bias_l, corner.bn_v, source_gate)
        through = (source_gate - source_ref) / r_s
        return i_ref, i_gate, i_tail_ref, i_tail_gate, through

    def residual(x):
        i_ref, i_gate, i_tail_ref, i_tail_gate, through = currents(x)
        return [(i_ref + through - i_tail_ref) * 1e6, (i_gate - through - i_tail_gate) * 1e6]

    # Start each source where its device alone carries half the tail current
    def follower(input_v: float) -> float:
        def excess(source_v: float) -> float:
            return op.body_current(nmos, pair_w, pair["l_um"], input_v - source_v, vin_v - source_v, source_v) - half

        top_v = min(input_v, reach_v)
        if excess(0.0) <= 0:
            return 0.0
        return top_v if excess(top_v) >= 0 else brentq(excess, 0.0, top_v, xtol=1e-6)

    start = [follower(ref_v), follower(gate_v)]
    solution, info, status, message = fsolve(residual, start, full_output=True, xtol=1e-9)
    if status != 1 or max(abs(v) for v in residual(solution)) > 1e-4:
        raise PrasizeError(f"corner {corner.name}, VIN {vin_v:g} V: A2's operating point did not converge ({message})")
    if max(solution) > reach_v:
        raise PrasizeError(f"corner {corner.name}, VIN {vin_v:g} V: A2's pair sources sit at {solution[0]:.3f} and "
                           f"{solution[1]:.3f} V, above the {reach_v:g} V of VSB that the tables reach")
    i_gate = currents(solution)[1]
    return mirror_output(sized, tables, corner, vin_v, i_gate, r_l)


def mirror_output(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, diode_a: float, r_load: float) -> float:
    """VCTRL where the mirror's output device, at its own VSD, carries VCTRL/R2L."""
    pmos = tables.get("hv_pmos", corner.name)
    ctrl = sized.cells["ldo_ctrl"]
    diode, output = ctrl["M2D"], ctrl["M2O"]
    diode_w, output_w = diode["w_um"] * diode["m"], output["w_um"] * output["m"]

    # Scale a diode current within the device's leakage at VSG 0, for which the table holds no VSG
    if diode_a <= mirror_leakage_a(pmos, diode):
        return output_w / diode_w * diode_a * r_load

    # Solve VCTRL on the output device's current at VSD = VIN - VCTRL
    # Its VSD exceeds the diode's by up to 1.6 V at VIN 3.6 V, which adds about 14% of current at L 2 um.
    vsg = op.diode_vgs(pmos, diode_w, diode["l_um"], diode_a)

    def excess(vctrl_v: float) -> float:
        return op.current(pmos, output_w, output["l_um"], vsg, vin_v - vctrl_v) * r_load - vctrl_v

    return brentq(excess, 0.0, vin_v, xtol=1e-7)


def mirror_leakage_a(pmos: DeviceTable, diode: dict) -> float:
    """The diode's current at VSG 0 with the most VSD the table holds, its largest leakage."""
    return diode["w_um"] * diode["m"] * pmos.value("id", l_um=diode["l_um"], vgs_v=0.0,
                                                   vds_v=float(pmos.axes["vds_v"][-1]))


def r_var(sized: Sized, tables: TableSet, corner: Corner, vctrl_v: float) -> float:
    """M_P2's resistance at VDS 0: its source and well sit at VOUT, its gate at VCTRL."""
    table = tables.get("hv_pmos", corner.name)
    device = sized.cells["ldo_comp"]["MP2"]
    vsg = max(sized.vout_v - vctrl_v, 0.0)
    conductance = device["w_um"] * device["m"] * table.conductance_at_zero_vds(l_um=device["l_um"], vgs_v=vsg)
    return OPEN_OHM if conductance <= 1.0 / OPEN_OHM else 1.0 / conductance


def ea_point(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, gate_v: float) -> dict:
    """The EA's transconductance and output resistance, whole and in its parts to VIN and VSS, at GATE."""
    nmos, pmos = tables.get("hv_nmos", corner.name), tables.get("hv_pmos", corner.name)
    ea = sized.cells["ldo_ea"]
    desc = sized.desc
    tail, fold = desc["ea"]["tail_ua"] * 1e-6, desc["ea"]["fold_ua"] * 1e-6
    width = {name: d["w_um"] * d["m"] for name, d in ea.items()}
    pair_vsg = op.vgs_for(pmos, width["MIN2"], ea["MIN2"]["l_um"], tail / 2, 0.8)
    tail_v = sized.vref_v + pair_vsg
    node_x = op.cascode_source(nmos, width["MC2"], ea["MC2"]["l_um"], fold, corner.bnc_v, max(gate_v, 0.05))
    pair = op.small_signal(pmos, width["MIN2"], ea["MIN2"]["l_um"], pair_vsg, tail_v - node_x)
    sink = op.small_signal(nmos, width["MS2"], ea["MS2"]["l_um"], corner.bn_v, node_x)
    down = op.small_signal(nmos, width["MC2"], ea["MC2"]["l_um"], corner.bnc_v - node_x, gate_v - node_x, node_x)
    # Top branch: the cascode's source sits where the mirror device carries the folding current.
    top_vsg = op.diode_vgs(pmos, width["MT1"], ea["MT1"]["l_um"], fold)
    bpc_v = vin_v - corner.bpc_drop_v
    node_z = vin_v - op.cascode_source(pmos, width["MTC2"], ea["MTC2"]["l_um"], fold, vin_v - bpc_v,
                                       max(vin_v - gate_v, 0.05))
    top = op.small_signal(pmos, width["MT2"], ea["MT2"]["l_um"], top_vsg, vin_v - node_z)
    up = op.small_signal(pmos, width["MTC2"], ea["MTC2"]["l_um"], node_z - bpc_v, node_z - gate_v, vin_v - node_z)
    r_x = 1.0 / (sink["gds"] + pair["gds"])
    r_down = r_x + (1.0 + (down["gm"] + down["gmb"]) * r_x) / down["gds"]
    r_z = 1.0 / top["gds"]
    r_up = r_z + (1.0 + (up["gm"] + up["gmb"]) * r_z) / up["gds"]
    up_saturation = pmos.value("vdsat", l_um=ea["MTC2"]["l_um"], vgs_v=min(max(node_z - bpc_v, 0.0), 3.6),
                               vds_v=0.5, vsb_v=min(vin_v - node_z, 1.8))
    poles = ea_poles(sized, tables, corner, vin_v, pair, sink, down, top, node_x, node_z, top_vsg)
    return {"gm": pair["gm"], "r_out": r_up * r_down / (r_up + r_down), "r_up": r_up, "r_down": r_down,
            "tail_v": tail_v, "node_x_v": node_x, "node_z_v": node_z, "pair_vsg": pair_vsg,
            "top_v": node_z - up_saturation, **poles}


def ea_poles(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, pair: dict, sink: dict, down: dict,
             top: dict, node_x: float, node_z: float, top_vsg: float) -> dict[str, float]:
    """The poles of the EA's transconductance from FB, rad/s, from the devices at the folding and mirror nodes.

    p_fold: a folding node X1 or X2 sees the NMOS cascode's source, gm + gmb + gds, beside the sink's and the
    pair's gds, and holds the sink's and the pair's cgd and the cascode's cgs. p_mirror: the mirror's gate node
    Y1 sees MT1's gm through its cascode, and holds the cgg of MT1 and MT2 and the cgd of MTC1 and MC1, whose
    drains sit there. The tables hold no junction capacitance, so neither node has its drains' and sources'.
    """
    nmos, pmos = tables.get("hv_nmos", corner.name), tables.get("hv_pmos", corner.name)
    ea = sized.cells["ldo_ea"]
    width = {name: d["w_um"] * d["m"] for name, d in ea.items()}
    g_x = down["gm"] + down["gmb"] + down["gds"] + sink["gds"] + pair["gds"]
    c_x = sink["cgd"] + pair["cgd"] + down["cgs"]

    # MT1 and MT2 share their bias; MC1 and MTC1 are at Y1, MT1's gate and drain side
    node_y = vin_v - top_vsg
    bpc_v = vin_v - corner.bpc_drop_v
    left_down = op.small_signal(nmos, width["MC1"], ea["MC1"]["l_um"], corner.bnc_v - node_x, node_y - node_x,
                                node_x)
    left_up = op.small_signal(pmos, width["MTC1"], ea["MTC1"]["l_um"], node_z - bpc_v, node_z - node_y,
                              vin_v - node_z)
    c_y = 2.0 * top["cgg"] + left_down["cgd"] + left_up["cgd"]
    return {"p_fold": g_x / c_x, "p_mirror": top["gm"] / c_y, "g_x": g_x, "c_x": c_x, "g_y": top["gm"], "c_y": c_y}


@dataclass
class Prediction:
    corner: str
    vin_v: float
    load_a: float
    gate_v: float
    vref_gate_v: float
    vctrl_v: float
    r_var_ohm: float
    r_c_ohm: float
    gm_pass_s: float
    r_out_ohm: float
    gm_ea_s: float
    r_out_ea_ohm: float
    p_fold_ea_hz: float
    p_mirror_ea_hz: float
    c_gs_f: float
    c_gd_f: float
    a0: float
    p1_hz: float
    z1_letter_hz: float
    z1_first_order_hz: float
    a_s: float
    ugf_letter_hz: float
    pm_letter_deg: float
    z1_hz: float
    ugf_hz: float
    pm_deg: float
    psrr_100k_db: float


def predict_point(sized: Sized, tables: TableSet, corner: Corner, vin_v: float, load_a: float,
                  cc_scale: float = 1.0, r_c_ohm: float | None = None) -> Prediction:
    """UGF, PM, z1 and supply rejection from the nodal equations at one point, with the letter's figures."""
    pas = pass_point(sized, tables, corner, vin_v, load_a)
    ref = replica_gate(sized, tables, corner, vin_v)
    vctrl = a2_output(sized, tables, corner, vin_v, pas["gate_v"], ref)
    var = r_var(sized, tables, corner, vctrl)
    r1, r2 = divider(sized, corner)
    rc1 = resistance(sized, corner, "ldo_comp", "RC1", "rc1")
    rc2 = resistance(sized, corner, "ldo_comp", "RC2", "rc2")
    c_c = capacitance(sized, corner, "ldo_comp", "CC", "cc", cc_scale)
    c_l = capacitance(sized, corner, "ldo_cload", "CL", "cload")
    c_ff = capacitance(sized, corner, "ldo_div", "CFF", "cff")
    c_fb = feedback_capacitance(sized)
    ea = ea_point(sized, tables, corner, vin_v, pas["gate_v"])
    r_out = 1.0 / (pas["gds"] + 1.0 / (r1 + r2))
    beta = r2 / (r1 + r2)

    # Scale the branch's resistors to the R_C asked for, as only their total enters the loop
    branch = rc2 + rc1 * var / (rc1 + var)
    scale = 1.0 if r_c_ohm is None else r_c_ohm / branch
    r_c = branch * scale

    # Solve the nodal equations
    # The gate's capacitance to VIN is cgg - cgd, since the pass device's source and body both sit at VIN.
    network = nodal.Network(gm_ea=ea["gm"], r_up_ea=ea["r_up"], r_down_ea=ea["r_down"], p_fold_ea=ea["p_fold"],
                            p_mirror_ea=ea["p_mirror"], gm_pass=pas["gm"], gds_pass=pas["gds"],
                            c_gs=pas["cgg"] - pas["cgd"], c_gd=pas["cgd"], c_c=c_c,
                            r_c1=rc1 * scale, r_var=var * scale, r_c2=rc2 * scale, c_l=c_l, r_1=r1, r_2=r2,
                            c_ff=c_ff, c_fb=c_fb)
    where = f"corner {corner.name}, VIN {vin_v:g} V, load {load_a * 1e3:g} mA"
    solved = nodal.figures(network, where)
    psrr_db = nodal.supply_rejection_db(network, psrr.FIGURE_HZ, where)

    # Evaluate the letter's H(s)
    a0 = beta * ea["gm"] * ea["r_out"] * pas["gm"] * r_out
    p1 = letter.p1(pas["gm"], r_out, ea["r_out"], c_c)
    z1 = letter.z1_signed(r_c, c_c, pas["cgd"], pas["gm"])
    a = letter.a_coefficient(r_c, pas["cgd"], c_l, pas["gm"], r2)
    model = letter.LoopModel(a0=a0, p1=p1, z1=z1, a=a)
    two_pi = 2 * math.pi
    return Prediction(corner=corner.name, vin_v=vin_v, load_a=load_a, gate_v=pas["gate_v"], vref_gate_v=ref,
                      vctrl_v=vctrl, r_var_ohm=var, r_c_ohm=r_c, gm_pass_s=pas["gm"], r_out_ohm=r_out,
                      gm_ea_s=ea["gm"], r_out_ea_ohm=ea["r_out"], p_fold_ea_hz=ea["p_fold"] / two_pi,
                      p_mirror_ea_hz=ea["p_mirror"] / two_pi, c_gs_f=network.c_gs, c_gd_f=pas["cgd"], a0=a0,
                      p1_hz=p1 / two_pi, z1_letter_hz=letter.z1_letter(r_c, c_c) / two_pi,
                      z1_first_order_hz=z1 / two_pi, a_s=a, ugf_letter_hz=letter.ugf(model) / two_pi,
                      pm_letter_deg=letter.phase_margin(model), z1_hz=solved.z1 / two_pi,
                      ugf_hz=solved.ugf / two_pi, pm_deg=solved.pm_deg, psrr_100k_db=psrr_db)


CSV_COLUMNS = ["corner", "vin_v", "iload_a", "v_gate_v", "vref_gate_v", "vctrl_v", "r_var_ohm", "r_c_ohm",
               "gm_pass_s", "r_out_ohm", "gm_ea_s", "r_out_ea_ohm", "p_fold_ea_hz", "p_mirror_ea_hz", "c_gs_f",
               "c_gd_f", "a0", "p1_hz", "z1_letter_hz", "z1_first_order_hz", "a_s", "ugf_letter_hz", "pm_letter_deg",
               "z1_hz", "ugf_hz", "pm_deg", "psrr_100k_db"]


def predictions_csv(rows: list[Prediction], command: str) -> str:
    buffer = io.StringIO()
    buffer.write(f"# generated by `{command}`; do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for r in rows:
        writer.writerow([r.corner, f"{r.vin_v:g}", f"{r.load_a:g}", f"{r.gate_v:.4f}", f"{r.vref_gate_v:.4f}",
                         f"{r.vctrl_v:.4f}", f"{r.r_var_ohm:.4g}", f"{r.r_c_ohm:.4g}", f"{r.gm_pass_s:.4g}",
                         f"{r.r_out_ohm:.4g}", f"{r.gm_ea_s:.4g}", f"{r.r_out_ea_ohm:.4g}", f"{r.p_fold_ea_hz:.4g}",
                         f"{r.p_mirror_ea_hz:.4g}", f"{r.c_gs_f:.4g}", f"{r.c_gd_f:.4g}", f"{r.a0:.4g}",
                         f"{r.p1_hz:.4g}", f"{r.z1_letter_hz:.4g}", f"{r.z1_first_order_hz:.4g}", f"{r.a_s:.4g}",
                         f"{r.ugf_letter_hz:.4g}", f"{r.pm_letter_deg:.2f}", f"{r.z1_hz:.4g}", f"{r.ugf_hz:.4g}",
                         f"{r.pm_deg:.2f}", f"{r.psrr_100k_db:.2f}"])
    return buffer.getvalue()


def finite(values) -> bool:
    return bool(np.all(np.isfinite(np.asarray(values, dtype=float))))
