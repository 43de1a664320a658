"""Sizer command"""

from __future__ import annotations

from pathlib import Path

from prasize import spice
from prasize.design import noise, predict
from prasize.design.description import kit_section, load_description
from prasize.design.passives import passive_values
from prasize.design.report import (budget_table, dropout_csv, fault_csv, fault_predictions, fault_table, iq_table,
                                   letter_table, prediction_table, sizes_json, units_table)
from prasize.design.size import (SIZING_CORNER, add_replica, build_corners, check_budgets, choose_pass, size_devices,
                                 unit_specs)
from prasize.errors import PrasizeError
from prasize.gmid.table import load_tables
from prasize.kits import load_kit
from prasize.limits import corners as limit_corners, dropout_row, read_limits, vin_max
from prasize.templates import write_whole


def main_cli(args) -> None:
    kit = load_kit(args.kit)
    sizes_path = Path(args.out) / "netlist" / kit["name"] / "sizes.json"
    # Keep the loop predictions beside sizes.json, so that a copy rebuilt from it reads the same file.
    predictions_path = sizes_path.with_name("predictions.csv")
    report_dir = Path(args.build) / kit["name"]
    noise_path = sizes_path.with_name("noise.csv")
    outputs = [sizes_path, predictions_path, noise_path, report_dir / "fault_predictions.csv",
               report_dir / "dropout_predictions.csv"]
    # A stopped run must leave no result behind, not even an old one.
    for old in outputs:
        old.unlink(missing_ok=True)

    desc = load_description(args.design)
    section = kit_section(desc, kit)
    command = f"prasize size --kit {kit['name']}"
    limits_path = Path(kit["limits"])
    limits = read_limits(limits_path)
    corner_list = limit_corners(limits, limits_path)
    row = dropout_row(limits, limits_path)
    vin_top_v = vin_max(limits, limits_path)

    # Characterise the passives
    print(f"prasize size: {kit['name']}, VOUT {section['vout_v']:g} V, VREF {section['vref_v']:g} V")
    tables = load_tables(kit)
    units = unit_specs(desc, kit)
    measured = {name: {k: v for k, v in unit.items() if not (unit["kind"] == "resistor" and k == "w_um")}
                for name, unit in units.items()}
    passives = passive_values(kit, corner_list, measured, Path(args.build), args.jobs or spice.default_jobs())
    if SIZING_CORNER not in passives:
        raise PrasizeError(f"{limits_path}: no corner named '{SIZING_CORNER}', where gm/ID choices are sized")
    print(units_table(passives, units), end="")

    # Size every device, then the pass device against the EA's floor
    sized = size_devices(desc, kit, tables, passives[SIZING_CORNER])
    corners = build_corners(sized, tables, corner_list, passives)
    divider_a = {}
    for c in corner_list:
        divider_ohm = sum(sized.cells["ldo_div"][n]["units"] for n in ("R1", "R2")) * passives[c.name]["divider"]
        divider_a[c.name] = sized.vout_v / divider_ohm
    choice = choose_pass(sized, tables, corner_list, {n: c.floor_v for n, c in corners.items()}, divider_a, row,
                         vin_top_v)
    add_replica(sized, tables)
    print(f"prasize size: pass device {choice['fingers']} fingers; dropout target {choice['target_mv']:g} mV")
    for c in corner_list:
        print(f"  {c.name:8s} floor {corners[c.name].floor_v:.3f} V  BN {corners[c.name].bn_v:.3f} V  "
              f"BNC {corners[c.name].bnc_v:.3f} V  dropout {choice['at_n'][c.name]:.1f} mV, "
              f"at {choice['fingers'] // 2} fingers {choice['at_half'][c.name]:.1f} mV")

    # Check the budgets
    report = check_budgets(sized, tables, corners, vin_top_v)
    print(budget_table(report, desc), end="")
    print(iq_table(report, divider_a), end="")

    # Predict the output noise at 1 mA
    noise_points = noise.predict_noise(sized, tables, corners, corner_list)
    print(noise.noise_table(noise_points), end="")
    noise.check_noise(noise_points, desc)

    # Predict every corner, VIN and load
    rows = [predict.predict_point(sized, tables, corners[c.name], vin_v, load_a)
            for c in corner_list for vin_v in predict.VIN_V for load_a in predict.LOAD_A]
    fault_rows = fault_predictions(sized, tables, corners, corner_list, choice)
    write_whole(sizes_path, sizes_json(sized, command))
    write_whole(predictions_path, predict.predictions_csv(rows, command))
    write_whole(noise_path, noise.noise_csv(noise_points, command))
    write_whole(report_dir / "fault_predictions.csv", fault_csv(fault_rows, command))
    write_whole(report_dir / "dropout_predictions.csv", dropout_csv(corner_list, corners, divider_a, choice, command))
    print(prediction_table(rows), end="")
    print(letter_table(rows), end="")
    print(fault_table(fault_rows, row.limit_mv), end="")
    for path in outputs:
        print(f"prasize size: wrote {path}")
