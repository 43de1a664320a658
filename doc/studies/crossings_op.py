"""Compensation operating point of a loop run"""

import os
import re
import subprocess
import sys
from pathlib import Path

PASS = "@m.xdut.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5"
MP2 = "@m.xdut.xcomp.xmp2.msky130_fd_pr__pfet_g5v0d10v5"

# Rerun the operating point with the probes this study reads
# Each argument is a run folder of the loop bench under OUT/spec/loop/, and OUT/spice holds signoff's
# start-up file, so that ngspice runs in the same mode as signoff ran it.
for argument in sys.argv[1:]:
    folder = Path(argument).resolve()
    print(f"reading {folder.name}", flush=True)
    deck = (folder / "run.sp").read_text().split("\n.control")[0]
    cells = (folder / "cells.spice").read_text()
    rc1_length = re.search(r"^XRC1_1 .* l=(\S+)", cells, re.M | re.I)[1]
    rc2_length = re.search(r"^XRC2_1 .* l=(\S+)", cells, re.M | re.I)[1]
    deck += f"""
* measure one unit of R_C1 and of R_C2 at the run's corner
VUNIT1 unit1 0 0.01
XUNIT1 unit1 0 0 sky130_fd_pr__res_high_po_0p35 L={rc1_length} mult=1 m=1
VUNIT2 unit2 0 0.01
XUNIT2 unit2 0 0 sky130_fd_pr__res_high_po_0p35 L={rc2_length} mult=1 m=1

.control
op
let rc1_unit = -0.01/i(VUNIT1)
let rc2_unit = -0.01/i(VUNIT2)
let vctrl = v(xdut.vctrl)
let vout = v(vout)
let gm_pass = {PASS}[gm]
let gds_mp2 = {MP2}[gds]
let vsg_mp2 = {MP2}[vgs]
let vth_mp2 = {MP2}[vth]
print rc1_unit rc2_unit vctrl vout gm_pass gds_mp2 vsg_mp2 vth_mp2
.endc
.end
"""
    (folder / "op_study.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.parents[2] / "spice")}
    done = subprocess.run(["ngspice", "-b", "op_study.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", done.stdout, re.M)}
    if len(found) < 8:
        sys.exit(f"{folder}: ngspice printed {sorted(found)} only; see its output:\n{done.stdout[-2000:]}")

    # Combine R_C from its parts
    # M_P2 sits across both units of R_C1, and R_C2 lies in series with the pair.
    rc1 = 2 * found["rc1_unit"]
    rc = found["rc2_unit"] + 1 / (1 / rc1 + found["gds_mp2"])
    print(f"  VCTRL {found['vctrl']:.3f} V, VSG of M_P2 {found['vsg_mp2']:.3f} V against Vth {found['vth_mp2']:.3f} V, "
          f"R_VAR {1e-3 / found['gds_mp2']:.1f} kOhm")
    print(f"  R_C1 {rc1 * 1e-3:.1f} kOhm, R_C2 {found['rc2_unit'] * 1e-3:.2f} kOhm, R_C {rc * 1e-3:.1f} kOhm, "
          f"1/gm_pass {1e-3 / found['gm_pass']:.1f} kOhm, R_C gm_pass {rc * found['gm_pass']:.2f}")
