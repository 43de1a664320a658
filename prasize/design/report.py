"""Sizer reports"""

from __future__ import annotations

import json
import math

from prasize.design import predict
from prasize.design.size import IQ_PARTS, SIZING_CORNER, Sized
from prasize.gmid.table import TableSet


def sizes_json(sized: Sized, command: str) -> str:
    """The committed view of every size; views and layout read this file only."""
    cells = {}
    for cell in sorted(sized.cells):
        cells[cell] = {}
        for name in sorted(sized.cells[cell]):
            entry = dict(sized.cells[cell][name])
            entry.pop("role", None)
            cells[cell][name] = entry
    data = {
        "generated": f"by `{command}` from {sized.desc['_path']}; do not edit",
        "kit": sized.kit["name"],
        "vout_v": sized.vout_v,
        "vref_v": sized.vref_v,
        "ibias_ua": sized.desc["bias"]["ibias_ua"],
        "cells": cells,
    }
    return json.dumps(data, indent=1) + "\n"


def budget_table(report: dict, desc: dict) -> str:
    """Each budget's worst figure and where it falls."""
    budget = desc["budget"]
    iq = max(report["iq"].items(), key=lambda item: item[1])
    headroom = min(report["headroom"].items(), key=lambda item: item[1])
    top = min(report["range"].items(), key=lambda item: item[1])
    gain = min(report["a1_gain"].items(), key=lambda item: item[1])
    hold = min(report["startup_hold"].items(), key=lambda item: item[1])
    soft = min(report["soft_start"].items(), key=lambda item: item[1])
    lhp = report["lhp"]
    r_var, r_c, needed, pm, vctrl = report["mp2"]
    lines = [
        "budgets met (worst case of each):",
        f"  iq            {iq[1]:8.2f} uA   at {iq[0][0]}, VIN {iq[0][1]:g} V; at most "
        f"{budget['iq_max_ua'] - budget['iq_margin_ua']:g} uA",
    ]
    for part in IQ_PARTS:
        (name, vin_v), parts = max(report["iq_parts"].items(), key=lambda item: item[1][part])
        lines.append(f"  iq_{part:11s}{parts[part]:8.2f} uA   at {name}, VIN {vin_v:g} V; at most "
                     f"{budget[f'iq_{part}_ua']:g} uA")
    lines += [
        f"  ea_headroom   {headroom[1] * 1e3:8.1f} mV   spare on the EA tail at {headroom[0]}, VIN {budget['headroom_vin_v']:g} V",
        f"  ea_range      {top[1] * 1e3:8.1f} mV   between the EA's top and the zero-load gate at {top[0][0]}, "
        f"VIN {top[0][1]:g} V",
        f"  a1_gain       {gain[1]:8.0f}      at {gain[0][0]}, VIN {gain[0][1]:g} V; at least {desc['ctrl']['a1_gain_min']:g}",
        f"  startup_hold  {hold[1]:8.2f} V    the pull-down's reach at {hold[0]}; above 1.2 times VIN",
        f"  soft_start    {soft[1] * 1e3:8.1f} mV   SS's final value above VREF at {soft[0]}, VIN "
        f"{budget['headroom_vin_v']:g} V; at least {budget['soft_start_margin_v'] * 1e3:g} mV",
        f"  lhp_zero      {lhp[0]:8.2f}      R_C over (1 + C_gd/C_C)/gm_pass at {lhp[1]}, VIN {lhp[2]:g} V, "
        f"{lhp[3] * 1e3:g} mA; at least {desc['comp']['lhp_margin']:g}",
        f"  mp2           {pm:8.1f} deg  at {budget['mp2_corner']}, VIN {budget['mp2_vin_v']:g} V, 2 mA with VCTRL "
        f"{vctrl:.3f} V, R_VAR {r_var:.0f} Ohm, R_C {r_c:.0f} Ohm; at least {budget['pm_target_deg']:g} deg",
    ]
    return "\n".join(lines) + "\n"


def units_table(passives: dict[str, dict[str, float]], units: dict) -> str:
    """Each passive unit at each corner, kOhm or pF."""
    names = list(passives)
    lines = ["passive units, kOhm or pF, at each corner's res, cap and temperature:",
             f"  {'unit':10s}" + "".join(f"{name:>9s}" for name in names)]
    for unit, spec in units.items():
        scale = 1e-3 if spec["kind"] == "resistor" else 1e12
        lines.append(f"  {unit:10s}" + "".join(f"{passives[name][unit] * scale:9.2f}" for name in names))
    return "\n".join(lines) + "\n"


def iq_table(report: dict, divider_a: dict) -> str:
    """Ground current at zero load per corner and VIN, with the divider's share."""
    vins = sorted({vin_v for _, vin_v in report["iq"]})
    head = "".join(f"{f'VIN {vin_v:g} V':>11s}" for vin_v in vins)
    lines = ["", "ground current at zero load, uA:", f"  {'corner':8s}{head} {'divider':>8s}"]
    for name, current_a in divider_a.items():
        row = "".join(f"{report['iq'][(name, vin_v)]:11.2f}" for vin_v in vins)
        lines.append(f"  {name:8s}{row} {current_a * 1e6:8.2f}")
    return "\n".join(lines) + "\n"


def fault_predictions(sized: Sized, tables: TableSet, corners: dict, corner_list: list, choice: dict) -> list[dict]:
    """Dropout at W and W/2, PM at 0 A with C_C and C_C/4, per corner."""
    rows = []
    for c in corner_list:
        row = {"corner": c.name, "dropout_mv": choice["at_n"][c.name], "dropout_half_mv": choice["at_half"][c.name]}
        for vin_v in (min(predict.VIN_V), max(predict.VIN_V)):
            row[f"pm_{vin_v:g}"] = predict.predict_point(sized, tables, corners[c.name], vin_v, 0.0).pm_deg
            row[f"pm_quarter_{vin_v:g}"] = predict.predict_point(sized, tables, corners[c.name], vin_v, 0.0,
                                                                 cc_scale=0.25).pm_deg
        rows.append(row)
    return rows


def dropout_csv(corner_list: list, corners: dict, divider_a: dict, choice: dict, command: str) -> str:
    """The EA's floor, the divider current and the predicted dropout per corner, for `prasize pass-check`."""
    lines = [f"# generated by `{command}`; do not edit",
             "corner,floor_v,divider_a,drain_v,fingers,dropout_mv,dropout_half_mv"]
    for c in corner_list:
        lines.append(f"{c.name},{corners[c.name].floor_v:.5f},{divider_a[c.name]:.6e},{choice['drain_v']:.5f},"
                     f"{choice['fingers']},{choice['at_n'][c.name]:.2f},{choice['at_half'][c.name]:.2f}")
    return "\n".join(lines) + "\n"


def fault_csv(rows: list[dict], command: str) -> str:
    head = list(rows[0])
    lines = [f"# generated by `{command}`; do not edit", ",".join(head)]
    for r in rows:
        lines.append(",".join(r["corner"] if k == "corner" else f"{r[k]:.2f}" for k in head))
    return "\n".join(lines) + "\n"


def fault_table(rows: list[dict], limit_mv: float) -> str:
    lines = ["", f"planted faults, predicted (dropout limit {limit_mv:g} mV, PM at 0 A):",
             f"  {'corner':8s} {'dropout W':>10s} {'dropout W/2':>12s} {'PM 2.0V':>8s} {'PM/4 2.0V':>10s} "
             f"{'PM 3.6V':>8s} {'PM/4 3.6V':>10s}"]
    for r in rows:
        lines.append(f"  {r['corner']:8s} {r['dropout_mv']:10.1f} {r['dropout_half_mv']:12.1f} {r['pm_2']:8.1f} "
                     f"{r['pm_quarter_2']:10.1f} {r['pm_3.6']:8.1f} {r['pm_quarter_3.6']:10.1f}")
    return "\n".join(lines) + "\n"


def prediction_table(rows) -> str:
    lines = ["", "predictions (nodal equations; UGF by root):",
             f"  {'corner':8s} {'VIN':>4s} {'load':>7s} {'GATE':>6s} {'VCTRL':>6s} {'R_VAR':>9s} {'R_C':>8s} "
             f"{'UGF kHz':>8s} {'z1 kHz':>9s} {'PM':>6s}"]
    for r in rows:
        lines.append(f"  {r.corner:8s} {r.vin_v:4.1f} {r.load_a * 1e3:5.2f}mA {r.gate_v:6.3f} {r.vctrl_v:6.3f} "
                     f"{r.r_var_ohm:9.3g} {r.r_c_ohm:8.0f} {r.ugf_hz / 1e3:8.1f} {r.z1_hz / 1e3:9.1f} "
                     f"{r.pm_deg:6.1f}")
    return "\n".join(lines) + "\n"


def letter_table(rows, corner: str = SIZING_CORNER, vins: tuple[float, ...] = (2.0, 3.6)) -> str:
    """The letter's H(s) beside the nodal equations at one corner, with the gm_pass R_OUT the letter takes as large."""
    lines = ["", f"letter's H(s) against the nodal equations at {corner}:",
             f"  {'VIN':>4s} {'load':>7s} {'gm R_OUT':>9s} {'UGF letter':>11s} {'UGF nodal':>10s} {'ratio':>6s} "
             f"{'PM letter':>10s} {'PM nodal':>9s}"]
    for r in rows:
        if r.corner != corner or not any(math.isclose(r.vin_v, v) for v in vins):
            continue
        lines.append(f"  {r.vin_v:4.1f} {r.load_a * 1e3:5.2f}mA {r.gm_pass_s * r.r_out_ohm:9.2f} "
                     f"{r.ugf_letter_hz / 1e3:7.1f} kHz {r.ugf_hz / 1e3:6.1f} kHz "
                     f"{r.ugf_letter_hz / r.ugf_hz:6.2f} {r.pm_letter_deg:6.1f} deg {r.pm_deg:5.1f} deg")
    return "\n".join(lines) + "\n"
