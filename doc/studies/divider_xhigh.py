"""Divider of res_xhigh_po units"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from prasize.bench import noise
from prasize.design.passives import passive_values
from prasize.kits import load_kit
from prasize.limits import corners, read_limits

ROOT = Path.cwd()
OUT = ROOT / "build" / "studies" / "divider_xhigh"
CONFIG = "signoff/ldo_sky130.toml"
JOBS = 3
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH = "sky130_fd_pr__res_high_po_0p35"
NODESET = ".nodeset v(vout)=1.8 v(xdut.fb)=0.6"
# Find the operating point by a transient from zero alone, with no Newton, gmin or source stepping
TRANSIENT_OP = "optran 0 0 0 100n 300u 0"
# Units of 41.5 kOhm at tt keep the divider's current at 5.67 uA where ngspice puts res_xhigh_po lowest,
# 0.85 of tt, under its 5.7 uA share of the ground current.
SHORT_UNIT_UM = 5.655
# Units of 124.5 kOhm, three times as long, hold 200 V before the body's term turns negative, against 83 V
LONG_UNIT_UM = 16.91

# Each attempt: the divider as (model, length, R1 units, R2 units), lines before the deck's .control,
# lines after it, and the benches it runs
ATTEMPTS = {
    "high_po": ((HIGH, 42.0, 6, 3), [], [], ["loop", "mc", "noise"]),
    "long_units": ((XHIGH, LONG_UNIT_UM, 2, 1), [], [], ["loop"]),
    "nodeset": ((XHIGH, SHORT_UNIT_UM, 6, 3), [NODESET], [], ["loop"]),
    "source_steps": ((XHIGH, SHORT_UNIT_UM, 6, 3), [NODESET, ".option gminsteps=0"], [], ["loop"]),
    "transient_op": ((XHIGH, SHORT_UNIT_UM, 6, 3), [], [TRANSIENT_OP], ["loop", "mc", "noise"]),
}


def divider(model: str, length: float, upper: int, lower: int) -> str:
    """ldo_div with R1 from SENSE to FB and R2 from FB to VSS, units in series."""
    names = [f"R1_{k}" for k in range(1, upper + 1)] + [f"R2_{k}" for k in range(1, lower + 1)]
    nodes = ["SENSE"] + names[:upper - 1] + ["FB"] + names[upper:-1] + ["VSS"]
    lines = [f"* ldo_div of {model} units, {length:g} um, for the divider study", "",
             ".subckt ldo_div SENSE FB VSS"]
    lines += [f"X{name} {a} {b} VSS {model} L={length:g} mult=1 m=1"
              for name, a, b in zip(names, nodes, nodes[1:])]
    return "\n".join(lines + [".ends ldo_div", ""])


def patched(deck: str, before: list[str], after: list[str]) -> str:
    """The deck with lines added before its .control section and at its start."""
    if deck.count("\n.control\n") != 1:
        raise SystemExit("a bench deck without exactly one .control section")
    head, tail = deck.split("\n.control\n")
    added = "".join(f"{line}\n" for line in before)
    label = "\n* the study's operating-point search\n" if before else "\n"
    return head + label + added + "\n.control\n" + "".join(f"{line}\n" for line in after) + tail


def copy_project(name: str, unit: tuple, before: list[str], after: list[str]) -> Path:
    """A scratch copy of the project with the attempt's divider and decks."""
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for part in ("signoff", "netlist", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    # Run the post scripts of this tree
    for part in ("prasize", ".venv"):
        (folder / part).symlink_to(ROOT / part)
    (folder / "netlist" / "sky130" / "ldo_div.spice").write_text(divider(*unit))
    for deck in (folder / "benches" / "sky130").glob("*.sp"):
        deck.write_text(patched(deck.read_text(), before, after))
    return folder


def mc_spread(runs: Path) -> str:
    """sigma/mean of VOUT over the samples that regulate, and the samples that do not."""
    values, off = [], []
    for path in sorted(runs.glob("*/mc_op.txt")):
        found = re.search(r"vout_v\s*=\s*(\S+)", path.read_text())
        if not found:
            off.append(f"{path.parent.name} (no value)")
            continue
        vout = float(found[1])
        if abs(vout - 1.8) <= 0.09:
            values.append(vout)
        else:
            off.append(f"{path.parent.name} at {vout:.4g} V")
    if len(values) < 2:
        return f"  mc: {len(values)} samples regulate, too few for a spread"
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))
    text = f"  mc: {len(values)} samples regulate, VOUT sigma/mean {sigma / mean:.4f}"
    return text + (f"; off regulation: {', '.join(off)}" if off else "")


def divider_noise(runs: Path) -> list[str]:
    """The divider's share of VOUT's noise over the band in each run, with the total."""
    lines = []
    for folder in sorted(p for p in runs.iterdir() if (p / noise.SPECTRUM).is_file()):
        frequency, columns = noise.read_spectrum(folder / noise.SPECTRUM)
        spectra = noise.device_spectra(columns, str(folder))
        power = sum(noise.band_power(frequency, density) for device, density in spectra.items()
                    if device.startswith("xdut.xdiv."))
        total = noise.band_power(frequency, columns[noise.TOTAL_NAME])
        lines.append(f"  noise {folder.name}: divider {math.sqrt(power) * 1e6:.2f} of "
                     f"{math.sqrt(total) * 1e6:.2f} uVrms")
    return lines


def units() -> None:
    """One unit of each divider at each corner, as ngspice gives it, against tt."""
    limits = ROOT / "signoff" / "ldo_sky130.limits.toml"
    measured = {"xhigh": {"kind": "resistor", "model": XHIGH, "l_um": SHORT_UNIT_UM},
                "high_po": {"kind": "resistor", "model": HIGH, "l_um": 42.0}}
    values = passive_values(load_kit("sky130"), corners(read_limits(limits), limits), measured, OUT / "units",
                            JOBS)
    print("== units: kOhm, and against tt", flush=True)
    for name in measured:
        shares = [f"{corner} {value[name] / 1e3:.3f} ({value[name] / values['tt'][name]:.3f})"
                  for corner, value in values.items()]
        print(f"  {name:8s}  " + "  ".join(shares))


def run(name: str) -> None:
    unit, before, after, benches = ATTEMPTS[name]
    folder = copy_project(name, unit, before, after)
    print(f"== {name}: {unit[2]} and {unit[3]} units of {unit[0]}, {unit[1]:g} um; "
          f"{' '.join(before + after) or 'benches as committed'}", flush=True)
    for bench in benches:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "-j", str(JOBS)], cwd=folder,
                              capture_output=True, text=True, env=os.environ)
        lines = done.stdout.replace(f"{folder}/", "").splitlines()
        runs = [line for line in lines if line.startswith(f"{bench} ")]
        figures = [line for line in runs if re.search(r": [a-z_0-9]+=\S", line)]
        # The mc bench prints one line for all its samples
        if bench != "mc":
            print(f"  {bench}: {len(figures)} of {len(runs)} runs gave figures", flush=True)
        for line in runs:
            if line not in figures:
                print(f"    {line[:240]}")
        for line in lines:
            if line.startswith("row "):
                print(f"    {line[:240]}")
        spec = folder / "build" / "signoff" / f"ldo_sky130.sim.{bench}" / "spec" / bench
        if bench == "mc":
            print(mc_spread(spec))
        if bench == "noise":
            print("\n".join(divider_noise(spec)))


if __name__ == "__main__":
    if not (ROOT / CONFIG).is_file():
        sys.exit(f"run from the project's root: no {CONFIG} here")
    for step in sys.argv[1:] or ["units", *ATTEMPTS]:
        if step != "units" and step not in ATTEMPTS:
            sys.exit(f"unknown step {step!r}; steps are units, {', '.join(ATTEMPTS)}")
        if step == "units":
            units()
        else:
            run(step)
