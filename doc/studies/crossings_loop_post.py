"""Loop figures at the crossing corners"""

import sys
from pathlib import Path

from prasize.bench.data import environment, nominal_vout
from prasize.bench.loop import measure
from prasize.errors import PrasizeError

# Print the measured figures only
# The sizer predicts nothing at the crossing corners, so the project's post script stops at its look-up
# of predictions.csv. This one takes the same measurement and leaves out ugf_ratio and z1_ratio.
try:
    figures = measure(Path(environment("SIGNOFF_DIR")), nominal_vout(Path("netlist/sky130/sizes.json")))
except PrasizeError as error:
    print(f"crossings loop post: error: {error}", file=sys.stderr)
    sys.exit(1)
print(f"pm_deg = {figures.pm_deg:.4f}")
print(f"ugf_hz = {figures.ugf_hz:.6g}")
print(f"z1_hz = {figures.z1_hz:.6g}")
